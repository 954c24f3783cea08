"""DRC with the kit's KLayout deck: full deck (main + extra "maximal" rules),
no density (a block is not a finished tile). Pass = zero markers in every
.lyrdb the run writes; the runner's exit code is not used for the verdict.

run() checks one layout; run_batch() checks several in one run of the deck, side by side,
each marker counted for the layout it lies in (`olta drc` and CI use it: the deck costs
about a minute per run before it looks at a shape)."""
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


# ---------------------------------------------------------------- several layouts in one run
BATCH_TOP = "drc_batch"
BATCH_GAP_UM = 50.0      # between two layouts' frames: beyond every spacing rule of the deck
                         # (the widest, TopMetal2's, is a few um), so no check spans two layouts
BATCH_SEP = "~"          # cell `<key>~<name>`: no layout key holds it


def write_batch(layouts: dict[str, tuple[Path, str]], out: Path) -> dict[str, tuple[float, float, float, float]]:
    """One GDS whose top cell BATCH_TOP places each layout (key -> (gds, top cell)) side by
    side, BATCH_GAP_UM apart, every cell renamed `<key>~<name>` so that layouts of one block
    (a clean one and a planted fault) do not share cell names and a marker the deck reports in
    a layout's own cell names its layout. Returns each layout's frame (x0, y0, x1, y1) in um in
    the batch."""
    import gdstk
    lib = gdstk.Library(BATCH_TOP)
    top, x, frames = gdstk.Cell(BATCH_TOP), 0.0, {}
    for key, (gds, cell) in layouts.items():
        if BATCH_SEP in key:
            raise OltaError(f"DRC batch: layout key {key!r} holds {BATCH_SEP!r}")
        src = gdstk.read_gds(str(gds))
        if abs(src.unit - lib.unit) > 1e-12 or abs(src.precision - lib.precision) > 1e-15:
            raise OltaError(f"DRC batch: {gds} has units {src.unit}/{src.precision}, not {lib.unit}/{lib.precision}")
        cells = {c.name: c for c in src.cells}
        if cell not in cells:
            raise OltaError(f"DRC batch: no cell {cell} in {gds}")
        for c in src.cells:
            c.name = f"{key}{BATCH_SEP}{c.name}"
            lib.add(c)
        bb = cells[cell].bounding_box()
        if bb is None:
            raise OltaError(f"DRC batch: cell {cell} of {gds} is empty")
        (bx0, by0), (bx1, by1) = bb
        top.add(gdstk.Reference(cells[cell], (x - bx0, -by0)))
        frames[key] = (x, 0.0, x + bx1 - bx0, by1 - by0)
        x += bx1 - bx0 + BATCH_GAP_UM
    lib.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return frames


def _marker_box(item):
    """Bounding box (x0, y0, x1, y1) in um of one report item's geometry, None if it has none."""
    boxes = []
    for v in item.each_value():
        for is_kind, get in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                             ("is_edge", "edge"), ("is_path", "path")):
            if getattr(v, is_kind)():
                b = getattr(v, get)().bbox()
                boxes.append((b.left, b.bottom, b.right, b.top))
                break
    if not boxes:
        return None
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def markers_by_frame(lyrdb: Path, frames: dict[str, tuple]) -> dict[str, dict[str, int]]:
    """Markers per rule of each layout of a batch. The deck reports a marker in the cell it
    found it in (deep mode): a layout's own cell (`<key>~...`, its coordinates local to that
    cell) names the layout; a marker in the batch's top cell goes to the frame that holds its
    whole geometry. A marker in an unknown cell, with no geometry, or outside every frame (in
    a gap, or spanning two) makes the run undecided: OltaError."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("drc")
    db.load(str(lyrdb))
    out: dict[str, dict[str, int]] = {k: {} for k in frames}
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        cell = db.cell_by_id(item.cell_id()).name()
        box = _marker_box(item)
        if cell != BATCH_TOP:
            home = [k for k in frames if cell.startswith(k + BATCH_SEP)]
        else:
            home = [k for k, f in frames.items()
                    if box and f[0] <= box[0] and box[2] <= f[2] and f[1] <= box[1] and box[3] <= f[3]]
        if len(home) != 1:
            raise OltaError(f"DRC batch: a {rule} marker in cell {cell} at {box} lies in no single "
                            f"layout's frame ({lyrdb.name}): the batch cannot tell whose it is")
        out[home[0]][rule] = out[home[0]].get(rule, 0) + 1
    return out


def run_batch(layouts: dict[str, tuple[Path, str]], jobs: int = 2, run_dir: Path | None = None) -> dict[str, DrcResult]:
    """The kit DRC (the same deck and options as run()) once over several layouts placed side
    by side (write_batch): each run of the deck costs about a minute before it looks at any
    shape, so CI shares one run between the clean blocks, the planted DRC faults and the
    one-marker case. Returns one DrcResult per layout, its markers those inside its frame."""
    run_dir = Path(run_dir or BUILD / "drc" / BATCH_TOP).resolve()
    frames = write_batch(layouts, run_dir / f"{BATCH_TOP}.gds")
    whole = run(run_dir / f"{BATCH_TOP}.gds", BATCH_TOP, jobs, run_dir / "run")
    per: dict[str, dict[str, int]] = {k: {} for k in layouts}
    for db in sorted(whole.run_dir.glob("*.lyrdb")):
        for k, counts in markers_by_frame(db, frames).items():
            for rule, n in counts.items():
                per[k][rule] = per[k].get(rule, 0) + n
    if sum(sum(v.values()) for v in per.values()) != sum(whole.violations.values()):
        raise OltaError("DRC batch: the markers attributed to the layouts do not add up to the run's")
    return {k: DrcResult(k, Path(layouts[k][0]), whole.run_dir, per[k], whole.seconds) for k in layouts}
