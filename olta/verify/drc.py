"""DRC with the kit's KLayout deck: full deck (main + extra "maximal" rules),
no density (a block is not a finished tile). Pass = zero markers in every
.lyrdb the run writes; the runner's exit code is not used for the verdict."""
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, OltaError
from ..pdk import kit_runner


@dataclass
class DrcResult:
    block: str
    gds: Path
    run_dir: Path
    violations: dict[str, int] = field(default_factory=dict)   # rule -> marker count
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return not self.violations

    @property
    def summary(self) -> str:
        if self.clean:
            return f"{self.block}: DRC clean ({self.seconds:.0f} s)"
        rules = ", ".join(f"{k}={v}" for k, v in sorted(self.violations.items()))
        return f"{self.block}: DRC {sum(self.violations.values())} violations ({rules}) ({self.seconds:.0f} s)"


def run_drc_script() -> Path:
    return kit_runner("drc")


def count_markers(lyrdb: Path) -> dict[str, int]:
    """Markers per rule (category name) in one KLayout report database."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("drc")
    db.load(str(lyrdb))
    counts: dict[str, int] = {}
    for cat in db.each_category():
        _walk(cat, counts)
    return counts


def _walk(cat, counts: dict[str, int]) -> None:
    n = cat.num_items()
    if n and not any(True for _ in cat.each_sub_category()):
        counts[cat.name()] = counts.get(cat.name(), 0) + n
    for sub in cat.each_sub_category():
        _walk(sub, counts)


def run(gds: Path, block: str, jobs: int = 2, run_dir: Path | None = None) -> DrcResult:
    """Run the kit DRC on `gds` (top cell `block`) and count markers per rule."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise OltaError(f"GDS not found: {gds}")
    run_dir = Path(run_dir or BUILD / "drc" / block).resolve()
    if run_dir.exists():
        for f in run_dir.glob("*.lyrdb"):
            f.unlink()
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, str(run_drc_script()), f"--path={gds}", f"--topcell={block}",
           f"--run_dir={run_dir}", "--run_mode=deep", "--no_density", f"--mp={max(1, int(jobs))}"]
    t0 = time.time()
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(proc.stdout + proc.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise OltaError(f"DRC wrote no report (exit {proc.returncode}); see {run_dir}/run_drc.out")
    res = DrcResult(block, gds, run_dir, seconds=time.time() - t0)
    for db in dbs:
        for k, v in count_markers(db).items():
            res.violations[k] = res.violations.get(k, 0) + v
    return res
