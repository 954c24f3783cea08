"""Kit DRC (full deck, no density) and LVS on every block, the planted faults (each a patch or
script under tests/faults/ applied to a copy, tests/planted.py; each must make the real check
fail), and the cases just past each limit: one DRC marker, one grid step of W or L, a missing
pin label, two ports swapped, a stale GDS on disk."""
import argparse
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from olta import BUILD, OltaError, cli
from olta.layout.blocks import BUILDERS, build, current, die_area_um2
from olta.layout.geom import Box, Canvas, write_gds
from olta.layout.layers import GRID_UM, rule
from olta.layout.passive import draw_inductor
from olta.netlist import BLOCK_NAMES, Device, parse
from olta.verify import drc, lvs, pex, ringcheck
from olta.verify.cdl import MOS_MODELS, element_line, flatten
from olta.verify.pex import gds_digest

import planted
from conftest import olta

JOBS = len(os.sched_getaffinity(0)) or 2
BLOCKS = BLOCK_NAMES
LAYOUT = BUILD / "layout"


def _one_space(out_dir) -> Path:
    """Two Metal3 squares one grid step closer than M3.b: exactly one marker."""
    cv = Canvas("one_space")
    gap = round(rule("Mn_b") - GRID_UM, 4)
    cv.rect("Metal3", Box(0.0, 0.0, 1.0, 1.0))
    cv.rect("Metal3", Box(1.0 + gap, 0.0, 2.0 + gap, 1.0))
    write_gds(cv, out_dir / "one_space.gds")
    return out_dir / "one_space.gds"


@pytest.fixture(scope="module")
def drc_batch(tmp_path_factory):
    """One kit DRC run (full deck, no density) over every block drawn now, every planted DRC
    fault and the one-marker case, side by side (drc.run_batch: each layout's markers are the
    ones inside its frame); each test below reads its own layout's result."""
    d = tmp_path_factory.mktemp("drc_batch")
    layouts = {b: (build(b, d), b) for b in BLOCKS}
    layouts |= {f"{b}__{f}": (planted.draw(b, f, d / f"{b}__{f}"), b) for b, f, _, _ in planted.plain("drc")}
    layouts["one_space"] = (_one_space(d), "one_space")
    layouts["spiral_options"] = (_lone_spiral(d), "spiral")
    layouts["cr_lm__spiral_options"] = (_spiral_options(d / "spiral_options"), "cr_lm")
    return drc.run_batch(layouts, JOBS, d / "run")


SPIRAL_OPTIONS = planted.ROOT / "tests" / "cases" / "spiral_options.diff"   # a design variant, not a fault


def _spiral_options(out: Path) -> Path:
    """CR-LM drawn with its tank spiral stacked and shielded and its source spiral stacked
    (tests/cases/spiral_options.diff applied to a copy under out/tree, which
    read_netlists_from(out) reads): the shield's tie through CR-LM's channel (CS-LD draws its
    own tank spiral with both)."""
    root = planted.copy_tree(out / "tree")
    r = subprocess.run(["git", "apply", str(SPIRAL_OPTIONS)], cwd=root, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return planted.build_in(root, "cr_lm", out)


def _lone_spiral(out: Path) -> Path:
    """The LNAs' tank spiral (10/2/300 um, 5 turns) alone, stacked and shielded, pins LA/LB."""
    cv = Canvas("spiral")
    p = draw_inductor(cv, 0.0, 0.0, 10.0, 2.0, 300.0, 5, stack=True, shield=True)
    for name, b in (("LA", p.left), ("LB", p.right)):
        cv.pin(name, "TopMetal2", b)
    write_gds(cv, out / "spiral.gds")
    return out / "spiral.gds"


def test_lone_spiral_with_options_drc_clean_and_lvs_match(drc_batch, tmp_path):
    """The stacked, shielded spiral alone: kit DRC clean; the kit LVS extracts the device with
    its W/S/D/NR_R (the options are not kit parameters: the extraction reads them back)."""
    r = drc_batch["spiral_options"]
    assert r.clean, r.summary
    dev = Device("1", "inductor", ["LA", "LB", "sub"], {"w": 10e-6, "s": 2e-6, "d": 300e-6, "nr": 5})
    cdl = tmp_path / "spiral.cdl"
    cdl.write_text(f".SUBCKT spiral LA LB\n{element_line(dev)}\n.ENDS spiral\n")
    res = lvs.run_with_cdl(r.gds, "spiral", cdl, tmp_path / "lvs")
    assert res.match and res.kit_status == "PASS", res.summary


def test_lna_with_spiral_options_drc_clean_lvs_match_and_read_back(drc_batch, tmp_path, monkeypatch):
    """CR-LM with the spiral options: kit DRC clean, LVS match against the variant's netlist, and
    the extraction's cut of each spiral reads its options back (pexcut.drawn_options: the tank
    spiral stacked and shielded, the source spiral stacked), the kit LVS of each cut matching
    its schematic spiral."""
    from olta.verify import pexcut
    block = "cr_lm"
    r = drc_batch[f"{block}__spiral_options"]
    assert r.clean, r.summary
    planted.read_netlists_from(r.gds.parent, monkeypatch)
    res = lvs.run(r.gds, block, run_dir=tmp_path / "lvs")
    assert res.match and res.kit_status == "PASS" and not res.port_errors, res.summary
    _, cuts, _ = pexcut.write_rest(r.gds, block, tmp_path / "rest.gds",
                                   [d.kind for d in parse(block).devices if d.kind in BLOCK_NAMES])
    want = {"LO": {"stack": True, "shield": True}, "LS": {"stack": True, "shield": False}}
    got = {}
    for c in cuts:
        name = f"{block}_ind{c.index}"
        cell = pexcut.write_cell(r.gds, block, c, tmp_path / f"{name}.gds", name)
        opts = pexcut.drawn_options(cell, name)
        dev = next(d for d in parse(block).devices if d.kind == "inductor" and pex._options_match(opts, d))
        (tmp_path / name).mkdir()
        _, match = pex._lvs_inductor_cell(cell, name, dev, tmp_path / name)
        assert match, (name, dev.name)
        got[dev.name] = opts
    assert got == want


@pytest.mark.parametrize("block", BLOCKS)
def test_block_drc_clean_and_lvs_match(block, tmp_path, drc_batch):
    gds = build(block, tmp_path)
    r = lvs.run(gds, block, run_dir=tmp_path / "lvs")
    assert r.match and r.kit_status == "PASS" and not r.port_errors, r.summary
    assert drc_batch[block].clean, drc_batch[block].summary


LVS_FAULTS = [c for c in planted.plain("lvs") if c[2] != "order"]   # order: its own test below


@pytest.fixture(scope="module")
def lvs_fault_runs(tmp_path_factory):
    """Each LVS fault of LVS_FAULTS drawn on its block and run through the LVS step, side by side
    (each case in its own folder; none of them changes this process's state): case -> LvsResult."""
    from concurrent.futures import ThreadPoolExecutor
    d = tmp_path_factory.mktemp("lvs_faults")

    def one(i_case):
        i, (block, fault, _, arg) = i_case
        gds = planted.draw(block, fault, d / f"case{i}", arg)
        return LVS_FAULTS[i], lvs.run(gds, block, run_dir=d / f"case{i}" / "lvs")

    with ThreadPoolExecutor(max(1, JOBS)) as ex:
        return dict(ex.map(one, enumerate(LVS_FAULTS)))


@pytest.mark.parametrize("case", LVS_FAULTS, ids=[f"{b}-{f}" + (f"-{a}" if a else "") for b, f, _, a in LVS_FAULTS])
def test_lvs_catches_planted_fault(case, lvs_fault_runs):
    """Every LVS fault on every block it is planted in: the mirror's open drain and W and L one
    grid step off (alone and inside each LNA), one pin's label removed on each block (the pin
    its header names: the mirror's vss, which the kit passes and olta's own label read fails,
    and each other block's first pin), both LNAs' open cascode gate, short, open net, wrong
    width and flattened spirals."""
    block, fault, finding, _ = case
    r = lvs_fault_runs[case]
    assert not r.match and finding in r.kinds, f"LVS missed fault {fault} in {block}: {r.summary}"


@pytest.mark.parametrize("block,fault,finding,arg", planted.cases("lvs", finding="order"))
def test_lvs_fails_two_ports_swapped(block, fault, finding, arg, tmp_path, monkeypatch):
    """A copy of a block's netlist with two ports swapped in its .subckt line (the block's own,
    or the bias mirror's inside each LNA), the layout drawn from that copy: the kit's own
    comparison passes it (it pairs top-level pins by name, and the LNA layouts follow the
    mirror's order), so only the port-order finding can fail it, and does."""
    gds = planted.draw(block, fault, tmp_path, arg)
    planted.read_netlists_from(tmp_path, monkeypatch)
    r = lvs.run(gds, block, run_dir=tmp_path / "lvs")
    assert not r.match and r.kinds == {"order"} and r.kit_status == "PASS", r.summary


def test_layout_drawn_for_another_port_order_fails_lvs(tmp_path):
    """The mirror's layout drawn from a copy with iref and iout swapped, checked against the
    repo's own netlist: the CDL and the datasheet agree, the kit matches (pins paired by name);
    only the order the layout records differs, and that alone fails. A layout that records no
    order (labels without the property) fails the same way."""
    import klayout.db as kdb
    gds = planted.draw("bias_mirror", "ports_swapped_bias_mirror", tmp_path)
    r = lvs.run(gds, "bias_mirror", run_dir=tmp_path / "lvs")
    assert not r.match and r.kinds == {"order"} and r.kit_status == "PASS", r.summary
    assert len(r.problems) == 1 and "layout's pin labels record the port order vdd iout iref vss" in r.problems[0]
    ly = kdb.Layout()
    ly.read(str(build("bias_mirror", tmp_path / "good")))
    for li in ly.layer_indexes():
        for s in ly.top_cell().shapes(li).each(kdb.Shapes.STexts):
            s.prop_id = 0
    ly.write(str(tmp_path / "bare.gds"))
    r = lvs.run(tmp_path / "bare.gds", "bias_mirror", run_dir=tmp_path / "lvs_bare")
    assert not r.match and r.kinds == {"order"} and "record the port order none" in r.problems[0], r.summary


@pytest.mark.parametrize("block", ("cs_ld", "cr_lm"))
def test_kit_strict_port_fail_is_an_lvs_fail(block, tmp_path):
    """The spirals drawn flat (flat_spiral: their LA/LB labels in the top cell, the LNAs as
    they were before issue 13): every net, device and pin pair matches, but the kit's strict
    port mode logs a port mismatch for each block pin a spiral lead lands on and the kit says
    FAIL: so does olta, on the port and kit findings alone."""
    r = lvs.run(planted.draw(block, "flatten_spirals", tmp_path), block, run_dir=tmp_path / "lvs")
    assert not r.match and r.kinds == {"port", "kit"} and r.kit_status == "FAIL", r.summary
    assert r.port_errors and all(e.startswith("Port mismatch 'L") for e in r.port_errors), r.port_errors


FAKE_RUNNER = """import sys
from pathlib import Path
run_dir = Path([a for a in sys.argv if a.startswith("--run_dir=")][0].split("=", 1)[1])
{body}
"""
RUNNER_FAULTS = {     # what a stand-in for the kit's run_lvs.py does -> words of the one-line error
    "writes no lvsdb": ("pass", "0 .lvsdb written"),
    "exits 1": ("sys.exit(1)", "runner exit 1"),
    "writes an empty lvsdb": ("(run_dir / 'x.lvsdb').write_text('')", "empty LVS database"),
    "writes a garbled lvsdb": ("(run_dir / 'x.lvsdb').write_text('#%LVSDB-klayout\\nJ(\\n  W(x\\n')",
                               "garbled LVS database"),
}


@pytest.mark.parametrize("fault", RUNNER_FAULTS)
def test_lvs_that_cannot_run_fails(fault, tmp_path, monkeypatch):
    """An LVS whose runner exits non-zero, writes no database, or an empty or garbled one did not
    run: one OltaError line naming what is missing, never a match or a traceback."""
    body, words = RUNNER_FAULTS[fault]
    runner = tmp_path / "run_lvs.py"
    runner.write_text(FAKE_RUNNER.format(body=body))
    monkeypatch.setattr(lvs, "run_lvs_script", lambda: runner)
    gds = build("bias_mirror", tmp_path)
    with pytest.raises(OltaError, match=words) as e:
        lvs.run(gds, "bias_mirror", run_dir=tmp_path / "lvs")
    assert "\n" not in str(e.value)


def test_lvs_database_truncated_is_garbled(tmp_path):
    """A real LVS database cut in half (the kit run killed while writing) is refused in one line."""
    gds = build("bias_mirror", tmp_path)
    good = lvs.run(gds, "bias_mirror", run_dir=tmp_path / "lvs")
    assert good.match, good.summary
    db = next((tmp_path / "lvs").glob("*.lvsdb"))
    half = tmp_path / "half.lvsdb"
    half.write_text(db.read_text()[: len(db.read_text()) // 2])
    with pytest.raises(OltaError, match="garbled LVS database"):
        lvs.read_findings(half)


def test_kit_status_read_as_the_kit_reads_it():
    """The kit's verdict from its log signatures (those of its run_lvs.py); neither is not a pass."""
    assert lvs.kit_status(f"x\n... INFO : {lvs.KIT_PASS}\n") == "PASS"
    assert lvs.kit_status(f"... {lvs.KIT_FAIL}\n") == "FAIL"
    assert lvs.kit_status(f"{lvs.KIT_PASS}\n{lvs.KIT_FAIL}\n") == "FAIL"
    assert lvs.kit_status("LVS Total Run time 1.3 seconds\n") == "UNKNOWN"


@pytest.mark.parametrize("block,fault,rule_prefix,arg", planted.cases("drc"))
def test_drc_catches_planted_fault(block, fault, rule_prefix, arg, drc_batch):
    d = drc_batch[f"{block}__{fault}"]
    assert not d.clean and any(k.startswith(rule_prefix) for k in d.violations), d.summary


def test_drc_one_marker_is_not_clean(drc_batch):
    """Clean means zero markers: two Metal3 squares one grid step closer than M3.b give
    exactly one marker, and that fails, while the clean blocks in the same run pass."""
    d = drc_batch["one_space"]
    assert d.violations == {"M3.b": 1} and not d.clean, d.summary
    assert all(drc_batch[b].clean for b in BLOCKS)


def test_drc_batch_frames_apart_and_markers_attributed(tmp_path):
    """The batch places each layout in its own frame, BATCH_GAP_UM from the next; a marker is
    counted for the frame that holds it, and one in a gap (or spanning two frames, or with no
    geometry) makes the run undecided, never a pass."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    a, b = _one_space(tmp_path), build("bias_mirror", tmp_path)
    frames = drc.write_batch({"a": (a, "one_space"), "b": (b, "bias_mirror")}, tmp_path / "batch.gds")
    assert frames["b"][0] - frames["a"][2] == pytest.approx(drc.BATCH_GAP_UM)
    ly = kdb.Layout()
    ly.read(str(tmp_path / "batch.gds"))
    assert {c.name for c in ly.top_cells()} == {drc.BATCH_TOP}
    assert {"a~one_space", "b~bias_mirror"} <= {c.name for c in ly.each_cell()}

    def db_with(*boxes, cell_name=drc.BATCH_TOP):
        db = rdb.ReportDatabase("drc")
        cat, cell = db.create_category("M3.b"), db.create_cell(cell_name)
        for box in boxes:
            item = db.create_item(cell.rdb_id(), cat.rdb_id())
            if box is not None:
                item.add_value(kdb.DBox(*box))
        path = tmp_path / f"m{len(list(tmp_path.glob('m*.lyrdb')))}.lyrdb"
        db.save(str(path))
        return path
    fa, fb = frames["a"], frames["b"]
    inside_b = (fb[0] + 1, fb[1] + 1, fb[0] + 2, fb[1] + 2)
    assert drc.markers_by_frame(db_with(inside_b), frames) == {"a": {}, "b": {"M3.b": 1}}
    gap = (fa[2] + 1, 0.1, fa[2] + 2, 0.2)
    across = (fa[2] - 0.5, 0.1, fb[0] + 0.5, 0.2)
    for bad in (gap, across, None):
        with pytest.raises(OltaError, match="no single layout's frame"):
            drc.markers_by_frame(db_with(inside_b, bad), frames)
    # a marker in a layout's own cell (local coordinates) names its layout; an unknown cell fails
    assert drc.markers_by_frame(db_with(gap, cell_name="a~one_space"), frames) == {"a": {"M3.b": 1}, "b": {}}
    with pytest.raises(OltaError, match="cell c~x"):
        drc.markers_by_frame(db_with(inside_b, cell_name="c~x"), frames)


# The tolerance cases: each device kind the LVS compares once (a MOS model is a kind of its own:
# the blocks draw both), on the smallest layout that draws one (by drawn area: die_area_um2, the
# top cell's bounding box, of the layouts drawn now), its first element in that block's CDL.
TOL_KINDS = MOS_MODELS + ("cap_cmim", "rppd", "inductor")
# the parameter each kind's cases change: its W, the rule's "one device's W or L" (a MOS's L one
# grid step off is held by the drawn fault mirror_l_grid; every parameter with a tolerance the
# kit compares is held by lvs.LVS_REL_TOL and test_kit_tolerance_below_one_grid_step)
TOL_PARAM = "W"
TOL_STEPS = ((1.5, False), (-1.5, False), (0.5, True))   # x tolerance -> must match?
INT_STEPS = ("+1", "-1")                                  # an integer moved by one: must fail


def _lvs_kind(kind: str) -> str:
    """The device kind LVS_REL_TOL and LVS_EXACT name: 'mos' for each MOS model."""
    return "mos" if kind in MOS_MODELS else kind


def _tolerance_cases() -> list[tuple]:
    """(device kind, parameter, change, must match) for each TOL_KINDS kind: its W (TOL_PARAM)
    times 1 +/- 1.5 tolerances and 1 + 0.5 tolerance, every integer LVS compares exactly moved by
    one either way."""
    out = []
    for kind in TOL_KINDS:
        k = _lvs_kind(kind)
        tol = lvs.LVS_REL_TOL[(k, TOL_PARAM)]
        out += [(kind, TOL_PARAM, f"x{1 + n * tol:.12g}", ok) for n, ok in TOL_STEPS]
        out += [(kind, p, step, False) for kk, p in sorted(lvs.LVS_EXACT) if kk == k for step in INT_STEPS]
    return out


TOL_CASES = _tolerance_cases()


def _cdl_elements(cdl: Path, kind: str) -> list[str]:
    """Names of the CDL's elements of model `kind` (the last token without '='), in its order."""
    rows = [t for t in map(str.split, cdl.read_text().splitlines()) if t and t[0][0] not in "*.+"]
    return [t[0] for t in rows if [x for x in t if "=" not in x][-1] == kind]


def _smallest_holding(kind: str, gds: dict, cdl: dict) -> tuple[str, str]:
    """(block, CDL element): of the blocks whose CDL holds a `kind` device, the one with the
    smallest drawn area (die_area_um2), and its first element of that kind."""
    holding = [b for b in gds if _cdl_elements(cdl[b], kind)]
    assert holding, f"no block's CDL holds a {kind}"
    block = min(holding, key=lambda b: die_area_um2(gds[b], b))
    return block, _cdl_elements(cdl[block], kind)[0]


def test_tolerance_cases_hold_every_kind_lvs_compares():
    """No kit run: the device kinds the blocks' CDLs hold are TOL_KINDS, and each has its W's
    three cases (past either way, half inside) and each integer LVS compares exactly its two."""
    assert {d.kind for b in BUILDERS for d in flatten(parse(b))} == set(TOL_KINDS)
    for kind in TOL_KINDS:
        k = _lvs_kind(kind)
        mine = [(p, ok) for kk, p, _, ok in TOL_CASES if kk == kind]
        assert mine.count((TOL_PARAM, False)) == 2 and mine.count((TOL_PARAM, True)) == 1, kind
        for kk, p in lvs.LVS_EXACT:
            assert kk != k or mine.count((p, False)) == 2, (kind, p)


@pytest.fixture(scope="module")
def tolerance_runs(tmp_path_factory):
    """The kit LVS of each TOL_KINDS kind's smallest layout (_smallest_holding, from every block
    drawn now) against a copy of its CDL with that kind's first device changed
    (tests/faults/cdl/scale_param.py), every case of TOL_CASES side by side:
    case -> (block, element, LvsResult)."""
    from concurrent.futures import ThreadPoolExecutor
    from olta.verify.cdl import write_cdl
    d = tmp_path_factory.mktemp("tolerance")
    gds = {b: build(b, d / b) for b in BLOCKS}
    cdl = {b: write_cdl(b, d / b / f"{b}.cdl") for b in BLOCKS}
    where = {k: _smallest_holding(k, gds, cdl) for k in TOL_KINDS}
    fault = planted.by_name("scale_param")
    assert {b for b, _ in where.values()} <= set(fault.blocks), where

    def one(i_case):
        i, (kind, param, change, _) = i_case
        (block, dev), run = where[kind], d / f"run{i}"
        bad = planted.run_script(fault, cdl[block], run / f"{block}.cdl", dev, param, change)
        return TOL_CASES[i], (block, dev, lvs.run_with_cdl(gds[block], block, bad, run / "lvs"))

    for i in range(len(TOL_CASES)):
        (d / f"run{i}").mkdir()
    with ThreadPoolExecutor(max(1, JOBS)) as ex:
        return dict(ex.map(one, enumerate(TOL_CASES)))


@pytest.mark.parametrize("case", TOL_CASES, ids=[f"{k}-{p}{c}" for k, p, c, _ in TOL_CASES])
def test_lvs_fails_w_or_l_just_past_tolerance(case, tolerance_runs):
    """One device's size in a copy of the CDL, each device kind LVS compares once (each MOS
    model, the MIM, the rppd, the spiral) on the smallest layout that draws it: its W (TOL_PARAM)
    at 1.5 times the LVS setup's tolerance (lvs.LVS_REL_TOL), on either side, fails on a device
    mismatch; at half of it (upwards) it matches
    (so the stated tolerance is the setup's, not a loose bound); an integer (rppd B, spiral NR_R)
    moved by one either way fails."""
    kind, param, change, ok = case
    block, dev, r = tolerance_runs[case]
    assert r.match is ok and (ok or "xref" in r.kinds), f"{block} {dev} ({kind}) {param} {change}: {r.summary}"


def test_kit_tolerance_below_one_grid_step_for_every_device():
    """The kit compares MOS W/L with a relative tolerance (lvs.KIT_MOS_REL_TOL, held just past and
    at half above): one grid step is caught on all drawn devices, and a device so big that it
    would not be is flagged (size) rather than passed."""
    for block in BUILDERS:
        assert lvs.mos_resolution(flatten(parse(block))) == [], block
    limit_m = GRID_UM * 1e-6 / lvs.KIT_MOS_REL_TOL
    def mos(w_m: float, m: int = 1) -> Device:
        return Device("MX", MOS_MODELS[0], ["d", "g", "s", "b"], {"w": w_m, "l": 1e-6, "ng": 1, "m": m})
    assert lvs.mos_resolution([mos(0.99 * limit_m)]) == []
    assert len(lvs.mos_resolution([mos(1.01 * limit_m)])) == 1
    assert len(lvs.mos_resolution([mos(0.6 * limit_m), mos(0.6 * limit_m)])) == 1   # combined by the kit


STALE = {"bias_mirror": "mirror_no_guard_ring", "cs_ld": "mirror_guard_ring_gap", "cr_lm": "mirror_guard_ring_gap"}


def _leave_stale(block: str, fault: str) -> str:
    """Put the block's layout with `fault` where an earlier run leaves build/layout/<block>.gds;
    returns the digest of what the generator draws now."""
    fresh = gds_digest(build(block, LAYOUT / "fresh"))
    shutil.copyfile(planted.draw(block, fault, LAYOUT / "stale" / fault), LAYOUT / f"{block}.gds")
    assert gds_digest(LAYOUT / f"{block}.gds") != fresh
    return fresh


def test_ring_check_runs_where_the_mirror_is_drawn(monkeypatch):
    """`olta drc` runs the ring check on the mirror and on every block that draws it, and not on
    a bank (no mirror there: the check would find no mirror devices and fail on that alone); a
    bank's kit DRC result is recorded all the same."""
    assert [b for b in BLOCKS if ringcheck.applies(b)] == ["bias_mirror", "cs_ld", "cr_lm"]
    from olta import netlist
    monkeypatch.setitem(netlist.SUBBLOCKS, "tank_bank_cs_ld", ["bias_mirror"])
    assert ringcheck.applies("tank_bank_cs_ld")
    monkeypatch.setitem(netlist.SUBBLOCKS, "tank_bank_cs_ld", [])
    recorded, rings = {}, []
    monkeypatch.setattr(drc, "run_batch", lambda layouts, jobs, run_dir=None: {
        k: drc.DrcResult(k, g, g.parent) for k, (g, _) in layouts.items()})
    monkeypatch.setattr(ringcheck, "check", lambda gds, b: rings.append(b) or ringcheck.RingResult())
    monkeypatch.setattr(cli, "_record", lambda b, key, ok, **kw: recorded.setdefault(b, {}).update({key: ok}))
    assert cli.cmd_drc(argparse.Namespace(blocks=list(BLOCKS), jobs=JOBS)) == 0
    assert rings == ["bias_mirror", "cs_ld", "cr_lm"]
    assert all(recorded[b]["drc_clean"] for b in BLOCKS) and "ring_ok" not in recorded["tank_bank_cs_ld"]


@pytest.fixture
def redraw():
    """Leaves every block's build/layout/<block>.gds as the generator draws it."""
    yield
    for b in BLOCKS:
        current(b)


def test_olta_lvs_checks_the_layout_drawn_now(redraw):
    """`olta lvs` with a build/layout/bias_mirror.gds left with an open output drain: the
    LVS runs on the layout drawn now, which matches."""
    fresh = _leave_stale("bias_mirror", "mirror_open_drain")
    rc, out, err = olta("lvs", "--blocks", "bias_mirror", "--jobs", str(JOBS))
    assert rc == 0 and "LVS bias_mirror: match" in out, out + err
    assert gds_digest(LAYOUT / "bias_mirror.gds") == fresh


def test_olta_drc_and_pex_check_the_layout_drawn_now(redraw, monkeypatch):
    """`olta drc` hands the kit DRC and the ring check, and the extraction hands kpex, the
    layout drawn now, not the faulty GDS on disk (ring check: it would fail on it); the ring
    check runs on every block. The kit DRC and kpex are stood in for by recorders."""
    seen, recorded = {}, {}

    def fake_drc(layouts, jobs, run_dir=None):
        for key, (gds, cell) in layouts.items():
            assert key == cell
            seen[("drc", key)] = gds_digest(gds)
        return {key: drc.DrcResult(key, gds, gds.parent) for key, (gds, _) in layouts.items()}

    class Seen(Exception):
        pass

    def fake_extract(gds, block, run_dir):
        seen[("pex", block)] = gds_digest(gds)
        raise Seen

    monkeypatch.setattr(drc, "run_batch", fake_drc)
    monkeypatch.setattr(pex, "extract", fake_extract)
    monkeypatch.setattr(cli, "_record", lambda b, key, ok, **kw: recorded.setdefault(b, {}).update({key: ok}))
    fresh = {b: _leave_stale(b, f) for b, f in STALE.items()}
    assert cli.cmd_drc(argparse.Namespace(blocks=list(STALE), jobs=JOBS)) == 0
    assert {b: recorded[b]["ring_ok"] for b in STALE} == {b: True for b in STALE}
    for b, f in STALE.items():
        _leave_stale(b, f)
        with pytest.raises(Seen):
            pex.run(b, force=True)
    assert seen == {(k, b): fresh[b] for k in ("drc", "pex") for b in STALE}
