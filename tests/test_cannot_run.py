"""A check that cannot run fails (issue 25, item 4): the kit DRC with a rule-deck file gone,
a report empty or garbled, the runner exiting non-zero; the ring check on a missing or
garbled GDS; the extraction reading a kpex netlist without parasitics, garbled or cut short.
Each broken input must raise one OltaError line; each good input must still pass.

Kit DRC runs here: the tiny clean layout and the one-marker layout (--mp=1, about 15 s each),
and the deck copy with a table file removed (--mp=2, the mode that used to print "clean";
about a minute). The other DRC cases edit a copy of the clean run's directory."""
import os
import random
import shutil
from pathlib import Path

import pytest

from olta import OltaError
from olta.layout.layers import LAYERS
from olta.pdk import klayout_tech
from olta.verify import drc, ringcheck
from olta.verify.pexnet import KpexNetlist

RANDOM_SEED = 8665     # fixed bytes for the garbled-report cases: the same input on every run

TOP = "tiny"
GOOD_M1_UM = (0.0, 0.0, 1.0, 1.0)     # a Metal1 square well above every Metal1 rule
NARROW_M1_UM = (0.0, 0.0, 0.1, 2.0)   # 0.1 um wide: below M1.a (0.16 um), one marker
REMOVED_TABLE = "rule_decks/beol/5_16_metal1.drc"
MERGED = f"{TOP}_{TOP}_{drc.MERGED}.lyrdb"


def _gds(path: Path, box=GOOD_M1_UM, top=TOP) -> Path:
    """A one-rectangle Metal1 layout drawn here (independent of the layout generators)."""
    import gdstk
    lib = gdstk.Library()
    cell = lib.new_cell(top)
    layer, dt = LAYERS["Metal1"]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=dt))
    lib.write_gds(str(path))
    return path


def _one_line(e: pytest.ExceptionInfo) -> str:
    msg = str(e.value)
    assert msg and "\n" not in msg, msg
    return msg


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    """One kit DRC run (--mp=1) of the tiny clean layout: its result and GDS."""
    d = tmp_path_factory.mktemp("drc_clean")
    gds = _gds(d / f"{TOP}.gds")
    return drc.run(gds, TOP, jobs=1, run_dir=d / "run"), gds


@pytest.fixture
def run_copy(clean_run, tmp_path):
    """A copy of the clean run's directory to break (the GDS path stays the clean run's)."""
    res, gds = clean_run
    return shutil.copytree(res.run_dir, tmp_path / "run"), gds


# ---------------------------------------------------------------- DRC
def test_drc_clean_tiny_layout_passes(clean_run):
    """Good input: a runner that finished (exit 0, both decks' logs closed, merged report with
    categories) on a clean layout gives a clean result: the gate is not always-fail."""
    res, _ = clean_run
    assert res.clean, res.summary
    assert res.report == res.run_dir / MERGED
    assert drc.read_run(res.run_dir, clean_run[1], TOP, 1, drc.RC_CLEAN) == (res.report, {})


def test_drc_marker_is_a_result_not_a_runner_failure(tmp_path):
    """Good input with a marker: the runner exits 1 and logs its verdict at ERROR level; the
    gate must read that as markers (M1.a), not as a run that did not finish."""
    gds = _gds(tmp_path / "narrow.gds", NARROW_M1_UM, "narrow")
    res = drc.run(gds, "narrow", jobs=1, run_dir=tmp_path / "run")
    assert res.violations == {"M1.a": 1}, res.summary


def test_drc_removed_table_file_fails(tmp_path, monkeypatch):
    """Broken: a copy of the kit's drc folder without one table file. Every table deck then
    fails to include it while the maximal deck runs and the runner exits 0 (this printed
    "clean" before); the DRC step must fail with a line naming the file."""
    deck = shutil.copytree(klayout_tech() / "drc", tmp_path / "drc")
    (deck / REMOVED_TABLE).unlink()
    monkeypatch.setattr(drc, "run_drc_script", lambda: deck / "run_drc.py")
    with pytest.raises(OltaError) as e:
        drc.run(_gds(tmp_path / f"{TOP}.gds"), TOP, jobs=2, run_dir=tmp_path / "run")
    msg = _one_line(e)
    assert Path(REMOVED_TABLE).name in msg and "reports not run to the end" in msg, msg


def test_drc_expected_reports_follow_the_deck_folder(tmp_path):
    """The expected report set is read from the runner's own rule-deck folder: a table file
    removed there drops out of it (so a missing file cannot pass as one report fewer to
    check); --mp=1 expects the runner's single 'main' report."""
    deck = shutil.copytree(klayout_tech() / "drc", tmp_path / "drc")
    full = drc.expected_reports(deck / "run_drc.py", 2)
    assert "metal1" in full and full[-1] == drc.EXTRA_DECK
    (deck / REMOVED_TABLE).unlink()
    assert drc.expected_reports(deck / "run_drc.py", 2) == [t for t in full if t != "metal1"]
    assert drc.expected_reports(deck / "run_drc.py", 1) == [drc.SINGLE_TABLE, drc.EXTRA_DECK]


def _report(d: Path) -> Path:
    return d / MERGED


@pytest.mark.parametrize("damage,words", [
    (lambda d: _report(d).write_bytes(b""), "unreadable"),
    (lambda d: _report(d).write_bytes(random.Random(RANDOM_SEED).randbytes(512)), "unreadable"),
    (lambda d: _report(d).write_text(_report(d).read_text()[:4000]), "unreadable"),
    (lambda d: _report(d).write_text('<?xml version="1.0"?><report-database><categories/>'
                                     '<cells/><items/></report-database>'), "no rule category"),
    (lambda d: _report(d).unlink(), "missing"),
    (lambda d: _report(d).write_text('<?xml version="1.0"?><netlist><categories/></netlist>'), "unreadable"),
], ids=["empty", "random_bytes", "truncated", "no_category", "missing", "other_xml"])
def test_drc_bad_report_fails(run_copy, damage, words):
    """Broken: the merged report empty, random bytes (seeded), cut short, without a rule
    category, gone, or XML of another kind; reading the run must fail naming the report."""
    d, gds = run_copy
    damage(d)
    with pytest.raises(OltaError) as e:
        drc.read_run(d, gds, TOP, 1, drc.RC_CLEAN)
    msg = _one_line(e)
    assert words in msg and MERGED in msg, msg


def test_drc_unfinished_deck_fails(run_copy):
    """Broken: the maximal deck's log without its closing line (the deck stopped before it
    wrote its report); reading the run must fail naming that report."""
    d, gds = run_copy
    log = d / f"{TOP}_{TOP}_{drc.EXTRA_DECK}.log"
    log.write_text("".join(ln for ln in log.read_text().splitlines(True) if not drc.DECK_DONE.search(ln)))
    with pytest.raises(OltaError) as e:
        drc.read_run(d, gds, TOP, 1, drc.RC_CLEAN)
    assert f"1 of 2 reports not run to the end: {drc.EXTRA_DECK}" in _one_line(e)


def test_drc_unmerged_part_fails(run_copy):
    """Broken: a per-table report left beside the merged one (the runner did not merge it);
    reading the run must fail naming it."""
    d, gds = run_copy
    shutil.copy(_report(d), d / f"{TOP}_{TOP}_{drc.SINGLE_TABLE}.lyrdb")
    with pytest.raises(OltaError) as e:
        drc.read_run(d, gds, TOP, 1, drc.RC_CLEAN)
    assert f"reports left unmerged: {TOP}_{TOP}_{drc.SINGLE_TABLE}.lyrdb" in _one_line(e)


def test_drc_runner_error_line_fails(run_copy):
    """Broken: an error line in the runner's output (a deck call that raised) although the
    reports are all there; reading the run must fail quoting it."""
    d, gds = run_copy
    with (d / drc.RUNNER_OUT).open("a") as f:
        f.write("subprocess.CalledProcessError: Command 'klayout' returned non-zero exit status 1.\n")
    with pytest.raises(OltaError) as e:
        drc.read_run(d, gds, TOP, 1, drc.RC_CLEAN)
    assert "runner error" in (msg := _one_line(e)) and "CalledProcessError" in msg, msg


@pytest.mark.parametrize("rc", [1, 2, -9])
def test_drc_runner_exit_code_fails(run_copy, rc):
    """Broken: every report there and clean, but the runner exited non-zero (1 is its code for
    markers, which the report does not hold; others are crashes or signals); reading the run
    must fail as undecided."""
    d, gds = run_copy
    with pytest.raises(OltaError) as e:
        drc.read_run(d, gds, TOP, 1, rc)
    assert f"exited {rc}" in _one_line(e)


def test_drc_runner_exiting_non_zero_fails(clean_run, tmp_path, monkeypatch):
    """Broken: a runner that writes the clean run's files and then exits 3; drc.run must fail
    on the exit code (the reports alone would read clean)."""
    res, gds = clean_run
    fake = tmp_path / "run_drc.py"
    fake.write_text("import shutil, sys\n"
                    "run_dir = [a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir=')][0]\n"
                    f"shutil.copytree({str(res.run_dir)!r}, run_dir, dirs_exist_ok=True)\n"
                    "sys.exit(3)\n")
    monkeypatch.setattr(drc, "run_drc_script", lambda: fake)
    with pytest.raises(OltaError) as e:
        drc.run(gds, TOP, jobs=1, run_dir=tmp_path / "run")
    assert "exited 3" in _one_line(e)


def test_drc_runner_that_writes_nothing_fails(tmp_path, monkeypatch):
    """Broken: a runner that exits 0 without writing anything; drc.run must fail naming the
    reports that never ran."""
    fake = tmp_path / "run_drc.py"
    fake.write_text("import sys\nsys.exit(0)\n")
    monkeypatch.setattr(drc, "run_drc_script", lambda: fake)
    with pytest.raises(OltaError) as e:
        drc.run(_gds(tmp_path / f"{TOP}.gds"), TOP, jobs=1, run_dir=tmp_path / "run")
    assert f"2 of 2 reports not run to the end: {drc.SINGLE_TABLE}, {drc.EXTRA_DECK}" in _one_line(e)


# ---------------------------------------------------------------- ring check
def _garble(path: Path, how: str) -> Path:
    if how == "random_bytes":
        path.write_bytes(random.Random(RANDOM_SEED).randbytes(512))
    elif how == "truncated":
        good = _gds(path.with_name("good.gds")).read_bytes()
        path.write_bytes(good[:len(good) // 2])
    elif how == "empty":
        path.write_bytes(b"")
    return path


@pytest.mark.parametrize("how", ["missing", "random_bytes", "truncated", "empty"])
def test_ringcheck_unreadable_gds_fails(tmp_path, how):
    """Broken: the GDS is missing, random bytes, cut short or empty; ringcheck.check must fail
    with one OltaError line naming the file (not a KLayout traceback)."""
    gds = _garble(tmp_path / "x.gds", how)
    with pytest.raises(OltaError) as e:
        ringcheck.check(gds, TOP)
    msg = _one_line(e)
    assert "ring check" in msg and str(gds) in msg, msg


def test_ringcheck_readable_gds_is_read(tmp_path):
    """Good input: a readable GDS passes the read and gets a verdict (here 'devices': a Metal1
    square holds no mirror); the mirror layouts themselves are held in test_layout.py."""
    res = ringcheck.check(_gds(tmp_path / "x.gds"), TOP)
    assert res.failed == {"devices"}, res.summary


# ---------------------------------------------------------------- extraction
GOOD_NETLIST = """\
* made up in kpex's form: one pmos finger, its wiring R and C
.SUBCKT blk vdd out vss
X$1 out.P0.pSD vdd.P0.GatPoly vdd.P1.pSD vdd sg13_lv_pmos w=2e-06 l=1e-06
+ as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06
Rext_1 out out.P0.pSD 17
Rext_2 vdd vdd.P1.pSD 0.136551724138
Cext_1 out vss 1.5e-16
Cext_2 out.P0.pSD vdd 2e-17
.ENDS blk
"""


def _netlist(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "blk_k25d_pex_netlist.spice"
    p.write_text(text)
    return p


def test_extracted_netlist_good_passes(tmp_path):
    """Good input: a whole netlist with R and C is read (2 R, 2 C, one device)."""
    kn = KpexNetlist.read(_netlist(tmp_path, GOOD_NETLIST))
    assert kn.stats()["Rext"] == 2 and kn.stats()["Cext"] == 2 and len(kn.elements) == 5


def _drop(prefix: str) -> str:
    return "".join(ln for ln in GOOD_NETLIST.splitlines(True) if not ln.startswith(prefix))


@pytest.mark.parametrize("text,words", [
    (_drop("Rext"), "parasitics missing: no resistor"),
    (_drop("Cext"), "parasitics missing: no capacitor"),
    (GOOD_NETLIST.replace("Rext_2 vdd vdd.P1.pSD 0.136551724138", "Rext_2 vdd vdd.P1.pSD"), ":6: cannot parse"),
    (GOOD_NETLIST.replace("Cext_1 out vss 1.5e-16", "Cext_1 out vss 1.5e-16 ?junk"), ":7: cannot parse"),
    (GOOD_NETLIST.replace("Cext_2 out.P0.pSD vdd 2e-17", "@@ garbled @@"), ":8: cannot parse"),
    (GOOD_NETLIST.replace("sg13_lv_pmos", "mystery_model"), ":3: cannot parse"),
    (GOOD_NETLIST.replace("w=2e-06", "w=two"), ":3: cannot parse"),
    (GOOD_NETLIST[:GOOD_NETLIST.index("Cext_2")], "no .ENDS (truncated)"),
    (GOOD_NETLIST[:GOOD_NETLIST.index("Cext_2") + 12], "no .ENDS (truncated)"),
    (GOOD_NETLIST + "Rext_9 a b 1\n", "text after .ENDS"),
    (GOOD_NETLIST.split("\n", 1)[1].replace(".SUBCKT blk vdd out vss\n", ""), "no .SUBCKT"),
    ("", "no .SUBCKT"),
], ids=["no_R", "no_C", "R_without_value", "extra_token", "garbled_line", "unknown_model",
        "param_not_a_number", "truncated_at_line", "truncated_mid_line", "after_ends", "no_subckt", "empty"])
def test_extracted_netlist_broken_fails(tmp_path, text, words):
    """Broken: kpex's netlist without R or without C (parasitics lost), with a line that does
    not parse, or cut short; reading it must fail with one line naming the file and what is
    missing (or the line)."""
    p = _netlist(tmp_path, text)
    with pytest.raises(OltaError) as e:
        KpexNetlist.read(p)
    msg = _one_line(e)
    assert str(p) in msg and words in msg, msg


def test_extracted_netlist_not_text_or_missing_fails(tmp_path):
    """Broken: the netlist is binary garbage, or absent; reading it must fail naming the file."""
    p = tmp_path / "bin.spice"
    p.write_bytes(b"\xff\xfe\x00garbage" + random.Random(RANDOM_SEED).randbytes(64))
    for path, words in ((p, "is not text"), (tmp_path / "none.spice", "missing")):
        with pytest.raises(OltaError) as e:
            KpexNetlist.read(path)
        msg = _one_line(e)
        assert str(path) in msg and words in msg, msg
