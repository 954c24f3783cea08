"""DRC with the kit's KLayout deck: full deck (main + extra "maximal" rules),
no density (a block is not a finished tile). Pass = the run finished and its report
holds zero markers.

A run counts only if it ran to the end (read_run): the runner exited 0 (no marker) or 1
(markers: its own verdict), every report it must write for our options ran to its end
(its log's closing line: the runner merges the reports into one and deletes the parts),
the merged report loads and holds categories, and the runner's output has no error line.
Anything else is one OltaError line, never "clean".

run() checks one layout; run_batch() checks several in one run of the deck, side by side,
each marker counted for the layout it lies in (`olta drc` and CI use it: the deck costs
about a minute per run before it looks at a shape)."""
import importlib.util
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, OltaError, cost
from ..pdk import kit_runner
from ..tools import python_env

RUNNER_OUT = "run_drc.out"          # the runner's stdout and stderr, kept in the run dir
EXTRA_DECK = "sg13g2_maximal"       # runs unless --disable_extra_rules (we do not pass it)
SINGLE_TABLE = "main"               # --mp=1: every table in one deck call, named "main"
MERGED = "full"                     # >1 report: merged into <stem>_<top>_full.lyrdb, parts deleted
# the runner's table switches (get_list_of_tables) as our options leave them: all on
TABLE_SWITCHES = {k: "false" for k in ("no_feol", "no_beol", "no_forbidden", "no_pin", "no_offgrid", "no_angle")}
RC_CLEAN, RC_MARKERS = 0, 1         # the runner's exit codes: no marker / markers found
DECK_DONE = re.compile(r"KLayout DRC run for .* completed in")   # last line of each deck's log
TROUBLE = re.compile(r"\bERROR\b|Error\b|Traceback|Exception")
# the runner's own ERROR-level lines when it finds markers: its verdict, not trouble
VERDICT_LINE = re.compile(r"\| ERROR +\| (=+|.*DRC Check Failed: Violations were detected.*|Violated rules are : .*)$")
SHOW_CHARS = 400                    # of a quoted runner line
SHOW_NAMES = 6                      # missing reports named in the message


@dataclass
class DrcResult:
    block: str
    gds: Path
    run_dir: Path
    violations: dict[str, int] = field(default_factory=dict)   # rule -> marker count
    seconds: float = 0.0
    report: Path | None = None                                  # the run's merged report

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


REPORT_HEAD_BYTES = 200     # the XML declaration and the root element's opening tag


def count_markers(lyrdb: Path) -> dict[str, int]:
    """Markers per rule (category name) in one KLayout report database. A missing or
    unreadable report, or one with no category (the deck writes one per rule it ran, markers
    or not), is an OltaError: no report is not a clean report."""
    import klayout.rdb as rdb
    lyrdb = Path(lyrdb)
    if not lyrdb.is_file():
        raise OltaError(f"DRC report missing: {lyrdb}")
    head = lyrdb.read_bytes()[:REPORT_HEAD_BYTES].lstrip()
    if not head.startswith(b"<?xml") or b"<report-database" not in head:
        # KLayout's loader also takes other vendors' marker formats, and took a random byte
        # string as an empty one once (CI at 8665fd7): the kit's deck writes only this XML form.
        raise OltaError(f"DRC report unreadable: {lyrdb}: not a KLayout XML report database")
    db = rdb.ReportDatabase("drc")
    try:
        db.load(str(lyrdb))
    except RuntimeError as e:
        raise OltaError(f"DRC report unreadable: {lyrdb}: {_first_line(e)}") from None
    cats = list(db.each_category())
    if not cats:
        raise OltaError(f"DRC report holds no rule category (no rule ran): {lyrdb}")
    counts: dict[str, int] = {}
    for cat in cats:
        _walk(cat, counts)
    return counts


def _first_line(e: Exception) -> str:
    return (str(e).splitlines() or [type(e).__name__])[0][:SHOW_CHARS]


def _walk(cat, counts: dict[str, int]) -> None:
    n = cat.num_items()
    if n and not any(True for _ in cat.each_sub_category()):
        counts[cat.name()] = counts.get(cat.name(), 0) + n
    for sub in cat.each_sub_category():
        _walk(sub, counts)


def expected_reports(script: Path, jobs: int) -> list[str]:
    """The reports the runner writes for our options (--no_density, no --antenna, no
    --disable_extra_rules): with --mp=1 one "main" deck call, else one per table as the
    runner lists them from its own rule-deck folder (its get_list_of_tables), each
    followed by the extra maximal deck."""
    if jobs == 1:
        return [SINGLE_TABLE, EXTRA_DECK]
    return [*_runner_tables(Path(script)), EXTRA_DECK]


def _runner_tables(script: Path) -> list[str]:
    """The runner's own table list (its function, on its folder): the same files it runs."""
    try:
        spec = importlib.util.spec_from_file_location("olta_kit_run_drc", script)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        tables = mod.get_list_of_tables(str(script.parent), dict(TABLE_SWITCHES))
    except Exception as e:       # any failure to read the list leaves the run undecided
        raise OltaError(f"DRC: cannot read the table list of {script}: {type(e).__name__}: {_first_line(e)}") from None
    if not tables:
        raise OltaError(f"DRC: {script.parent}/rule_decks lists no table")
    return list(tables)


def runner_errors(text: str) -> list[tuple[int, str]]:
    """(line number, line) of each line of the runner's output that signals trouble: an
    ERROR, an exception, a traceback; the runner's verdict lines on markers are not."""
    return [(i, ln.strip()) for i, ln in enumerate(text.splitlines(), 1)
            if TROUBLE.search(ln) and not VERDICT_LINE.search(ln.rstrip())]


def _unfinished(run_dir: Path, prefix: str, names: list[str]) -> list[str]:
    """Reports whose deck did not reach its closing log line."""
    bad = []
    for name in names:
        log = run_dir / f"{prefix}_{name}.log"
        if not (log.is_file() and DECK_DONE.search(log.read_text(errors="replace"))):
            bad.append(name)
    return bad


def _problems(run_dir: Path, prefix: str, names: list[str], report: Path) -> list[str]:
    """What shows the run did not finish: an error line in the runner's output, a report
    whose deck did not close its log, a report left beside the merged one."""
    out, problems = run_dir / RUNNER_OUT, []
    errs = runner_errors(out.read_text(errors="replace")) if out.is_file() else [(0, f"no {RUNNER_OUT}")]
    if errs:
        n, line = errs[0]
        problems.append(f"runner error ({RUNNER_OUT}:{n}): {line[:SHOW_CHARS]}"
                        + (f" (+{len(errs) - 1} more error lines)" if len(errs) > 1 else ""))
    missing = _unfinished(run_dir, prefix, names)
    if missing:
        more = f" +{len(missing) - SHOW_NAMES} more" if len(missing) > SHOW_NAMES else ""
        problems.append(f"{len(missing)} of {len(names)} reports not run to the end: "
                        f"{', '.join(missing[:SHOW_NAMES])}{more}")
    parts = sorted(p.name for p in run_dir.glob("*.lyrdb") if p != report)
    if parts:
        problems.append(f"reports left unmerged: {', '.join(parts[:SHOW_NAMES])}")
    return problems


def read_run(run_dir: Path, gds: Path, top: str, jobs: int, rc: int) -> tuple[Path, dict[str, int]]:
    """The merged report of a finished runner run and its markers per rule; OltaError (one
    line naming what is missing, garbled or wrong) unless the run finished (module doc)."""
    run_dir = Path(run_dir)
    names = expected_reports(run_drc_script(), jobs)
    prefix = f"{Path(gds).stem}_{top}"       # the runner's <layout stem>_<topcell>_<table>
    report = run_dir / f"{prefix}_{MERGED if len(names) > 1 else names[0]}.lyrdb"
    see = run_dir / RUNNER_OUT
    problems = _problems(run_dir, prefix, names, report)
    if problems:
        raise OltaError(f"DRC of {top} did not finish (exit {rc}; see {see}): {'; '.join(problems)}")
    counts = count_markers(report)
    if rc != (RC_MARKERS if counts else RC_CLEAN):
        raise OltaError(f"DRC of {top}: the runner exited {rc} with {sum(counts.values())} markers in "
                        f"{report.name}: undecided (see {see})")
    return report, counts


def run(gds: Path, block: str, jobs: int = 2, run_dir: Path | None = None) -> DrcResult:
    """Run the kit DRC on `gds` (top cell `block`) and count markers per rule."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise OltaError(f"GDS not found: {gds}")
    jobs = max(1, int(jobs))
    run_dir = Path(run_dir or BUILD / "drc" / block).resolve()
    if run_dir.exists():            # a report or log of an earlier run must not pass for this one
        for f in [*run_dir.glob("*.lyrdb"), *run_dir.glob("*.log"), run_dir / RUNNER_OUT]:
            f.unlink(missing_ok=True)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, str(run_drc_script()), f"--path={gds}", f"--topcell={block}",
           f"--run_dir={run_dir}", "--run_mode=deep", "--no_density", f"--mp={jobs}"]
    t0 = time.time()
    # one stream: the runner's error lines stay in order with the deck output that caused them
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=python_env())
    cost.record("kit_drc")
    (run_dir / RUNNER_OUT).write_text(proc.stdout)
    report, counts = read_run(run_dir, gds, block, jobs, proc.returncode)
    return DrcResult(block, gds, run_dir, counts, time.time() - t0, report)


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
    from ..layout.geom import GDS_TIMESTAMP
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
    lib.write_gds(str(out), timestamp=GDS_TIMESTAMP)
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
    for k, counts in markers_by_frame(whole.report, frames).items():
        for rule, n in counts.items():
            per[k][rule] = per[k].get(rule, 0) + n
    if sum(sum(v.values()) for v in per.values()) != sum(whole.violations.values()):
        raise OltaError("DRC batch: the markers attributed to the layouts do not add up to the run's")
    return {k: DrcResult(k, Path(layouts[k][0]), whole.run_dir, per[k], whole.seconds, whole.report) for k in layouts}
