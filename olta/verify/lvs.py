"""LVS with the kit's KLayout deck against a CDL written from the one source.

run_lvs.py exits 0 even when the netlists differ, so the verdict is taken from
the .lvsdb cross-reference (klayout.db.LayoutVsSchematic): every circuit,
net, device and pin pair must be a match. The deck runs in strict port mode
(flag_missing_ports), so a missing or misplaced top-level pin label fails too.
"""
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, OltaError
from ..pdk import kit_runner
from .cdl import write_cdl


@dataclass
class LvsResult:
    block: str
    gds: Path
    run_dir: Path
    match: bool = False
    problems: list[str] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def summary(self) -> str:
        if self.match:
            return f"{self.block}: LVS match ({self.seconds:.0f} s)"
        shown = "; ".join(self.problems[:8]) + (" ..." if len(self.problems) > 8 else "")
        return f"{self.block}: LVS MISMATCH ({len(self.problems)} issues: {shown}) ({self.seconds:.0f} s)"


def run_lvs_script() -> Path:
    return kit_runner("lvs")


def _status_ok(status) -> bool:
    import klayout.db as kdb
    x = kdb.NetlistCrossReference
    return status in (x.Match, x.MatchWithWarning, x.Skipped)


def _name(obj) -> str:
    if obj is None:
        return "-"
    for attr in ("expanded_name", "name"):
        if hasattr(obj, attr):
            v = getattr(obj, attr)
            v = v() if callable(v) else v
            if v:
                return str(v)
    return "?"


def read_verdict(lvsdb: Path) -> tuple[bool, list[str]]:
    """(match, problems) from a KLayout LVS database."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        return False, ["no cross-reference in lvsdb (comparison did not run)"]
    problems: list[str] = []
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        problems.append("no circuit pairs")
    for cp in pairs:
        cname = f"{_name(cp.first())}/{_name(cp.second())}"
        if not _status_ok(cp.status()):
            problems.append(f"circuit {cname}: {cp.status()}")
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                if not _status_ok(p.status()):
                    problems.append(f"{kind} {_name(p.first())}<>{_name(p.second())}: {p.status()}")
    return not problems, problems


def run(gds: Path, block: str, run_dir: Path | None = None, params: dict | None = None) -> LvsResult:
    """LVS of `gds` (top cell `block`) against the CDL of the one source."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise OltaError(f"GDS not found: {gds}")
    run_dir = Path(run_dir or BUILD / "lvs" / block).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in run_dir.glob("*.lvsdb"):
        f.unlink()
    cdl = write_cdl(block, run_dir / f"{block}.cdl", params)
    return run_with_cdl(gds, block, cdl, run_dir)


def run_with_cdl(gds: Path, block: str, cdl: Path, run_dir: Path) -> LvsResult:
    cmd = [sys.executable, str(run_lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir}", f"--topcell={block}", "--run_mode=deep"]
    t0 = time.time()
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_lvs.out").write_text(proc.stdout + proc.stderr)
    res = LvsResult(block, Path(gds), run_dir, seconds=time.time() - t0)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        res.problems = [f"LVS wrote no .lvsdb (exit {proc.returncode}); see {run_dir}/run_lvs.out"]
        return res
    res.match, res.problems = read_verdict(dbs[0])
    return res
