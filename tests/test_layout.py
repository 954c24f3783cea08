"""Layout generators and our own mirror checks (fast: no kit deck runs)."""
import itertools
import math

import gdstk
import pytest

from olta.layout.blocks import BUILDERS, build, die_area_um2
from olta.layout.geom import Canvas
from olta.layout.layers import DBU_UM, GRID_UM, LAYERS, rule
from olta.layout.lna import IND_GAP_UM
from olta.layout.mirror import mirror_rows
from olta.layout.passive import draw_inductor, place_inductor
from olta.netlist import BLOCK_NAMES, parse
from olta.verify import lvs, ringcheck
from olta.verify.cdl import flatten, write_cdl
from olta.verify.pex import gds_digest

import planted

BLOCKS = BLOCK_NAMES
MIRRORED = [b for b in BLOCKS if ringcheck.applies(b)]     # where the mirror is drawn: the ring check runs


def test_rules_read_from_kit():
    assert rule("grid") == GRID_UM
    assert rule("Cnt_a") > 0 and rule("TM2_b") > rule("M1_b")
    assert LAYERS["TopMetal2"] == (134, 0) and LAYERS["IND"] == (27, 0)


def test_mirror_pattern_common_centroid():
    rows = mirror_rows(parse("bias_mirror").devices)
    assert all(r[0] == "D" and r[-1] == "D" for r in rows)
    for unit in "RO":
        pos = [(i, k) for k, r in enumerate(rows) for i, c in enumerate(r) if c == unit]
        cx = sum(i for i, _ in pos) / len(pos)
        assert cx == pytest.approx((len(rows[0]) - 1) / 2)


def _taps(block: str) -> int:
    """Fingers of the block's own pmos on the mirror's reference gate (CR-LM's MPT): drawn
    outside the mirror array, so the ring check reports them as taps."""
    sub = parse(block)
    refs = {d.nodes[1] for d in sub.devices if d.kind == "bias_mirror"}
    return sum(int(d.params["ng"]) * int(d.params.get("m", 1)) for d in sub.devices
               if d.kind == "sg13_lv_pmos" and d.nodes[1] in refs)


@pytest.mark.parametrize("block", MIRRORED)
def test_ring_centroid_dummies_pass(block, tmp_path):
    gds = build(block, tmp_path)
    res = ringcheck.check(gds, block)
    assert res.ok, res.summary
    assert res.n_dummy > 0 and res.n_ref > 0 and res.n_out == 5 * res.n_ref
    assert res.n_tap == _taps(block), res.summary


def _ind_markers(gds) -> list[tuple[float, float, float, float]]:
    """IND markers of the top cell and the cells under it (um)."""
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    return [(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.get_polygons(layer=LAYERS["IND"][0],
                                                                                    datatype=LAYERS["IND"][1])]


@pytest.mark.parametrize("block", ("cs_ld", "cr_lm"))
def test_spirals_are_cells_of_their_own(block, tmp_path):
    """Each spiral is a cell of its own under the top cell (beside the tank bank's cell), as
    the kit's inductor is: the top cell holds no IND shape, pin or label, each spiral cell
    one IND marker, its two IND pins, the labels LA and LB and the inductor2 text (so LA/LB
    name only the spiral's nets, and the kit's strict-port LVS sees the block pins by their
    own names). The die (top cell bounding box) takes them in: the same as drawn flat."""
    lib = gdstk.read_gds(str(build(block, tmp_path)))
    top = next(c for c in lib.cells if c.name == block)
    ind = LAYERS["IND"][0]
    assert not [p for p in top.polygons if p.layer == ind] and not [t for t in top.labels if t.layer == ind]
    spirals = [r.cell for r in top.references if any(p.layer == ind for p in r.cell.polygons)]
    assert len(spirals) == sum(d.kind == "inductor" for d in parse(block).devices)
    assert {r.cell.name for r in top.references} - {c.name for c in spirals} == \
        {d.kind for d in parse(block).devices if d.kind.startswith("tank_bank")}     # and the bank
    for c in spirals:
        assert sorted((p.layer, p.datatype) for p in c.polygons if p.layer == ind) == \
            [LAYERS["IND"], (ind, 2), (ind, 2)], c.name
        assert sorted(t.text for t in c.labels) == ["LA", "LB", "inductor2"], c.name
        assert not c.references
    flat = planted.draw(block, "flatten_spirals", tmp_path / "flat")
    assert die_area_um2(build(block, tmp_path), block) == pytest.approx(die_area_um2(flat, block), abs=1e-6)


@pytest.mark.parametrize("block", ("cs_ld", "cr_lm"))
def test_one_ind_marker_per_spiral_and_apart(block, tmp_path):
    """One IND marker per schematic inductor, every two at least IND_GAP_UM apart edge to
    edge (the coupling between two spirals is not modelled)."""
    boxes = _ind_markers(build(block, tmp_path))
    assert len(boxes) == sum(d.kind == "inductor" for d in parse(block).devices)
    for a, b in itertools.combinations(boxes, 2):
        gap = math.hypot(max(0.0, a[0] - b[2], b[0] - a[2]), max(0.0, a[1] - b[3], b[1] - a[3]))
        assert gap >= IND_GAP_UM, (a, b, gap)


CHECKS = {"ring": set(ringcheck.KINDS), "lvs": set(lvs.KINDS), "drc": None, "schematic": {"S11"},
          "extracted": {"f0", "S11", "trim"}, "bank": {"monotonic", "range", "DNL"}, "trim": {"f0"},
          "reduction": {"agreement"}}


def test_planted_faults_are_files_with_their_header():
    """Every planted fault is a file under tests/faults/ (a patch or a script applied to a copy)
    whose header says it is a deliberate test bug, what it breaks, the check that must catch it
    (a check of CHECKS and a finding that check reports) and the blocks it is planted in; every
    block carries faults for the ring check (each of its findings) and for LVS."""
    faults = planted.all_faults()
    assert len({f.name for f in faults}) == len(faults)
    for f in faults:
        assert f.check in CHECKS and (CHECKS[f.check] is None or f.finding in CHECKS[f.check]), f
        assert set(f.blocks) <= set(BUILDERS) and f.breaks, f
    for b in BUILDERS:
        mine = [f for f in faults if b in f.blocks]
        ring = set(ringcheck.KINDS) if ringcheck.applies(b) else set()
        assert {f.finding for f in mine if f.check == "ring"} == ring, b
        assert {"xref", "pin", "order"} <= {f.finding for f in mine if f.check == "lvs"}, b
        assert any(f.check == "drc" for f in mine), b


def test_a_fault_file_without_its_header_is_refused(tmp_path):
    """A fault file whose first line is not the deliberate-test-bug banner, or whose header lacks
    the check that must catch it, is refused (the test that needs it fails, never skips); so is
    an `each` other than pin, a `pins` line without it or not one <block>:<pin> per block, and
    a pin not of the block's datasheet."""
    src = planted.by_name("mirror_centroid").path.read_text()
    for bad in (src.split("\n", 1)[1], src.replace("# caught by:", "# caught:")):
        d = tmp_path / "layout"
        d.mkdir(exist_ok=True)
        (d / "x.diff").write_text(bad)
        with pytest.raises(planted.PlantError):
            planted.read(d / "x.diff")
    pin = planted.by_name("remove_pin_label").path.read_text()
    line = next(ln for ln in pin.splitlines() if ln.startswith("# pins: "))
    (tmp_path / "gds").mkdir()
    x = tmp_path / "gds" / "x.py"
    for bad, words in ((pin.replace("# each: pin\n", "# each: every pin\n"), "each: 'every pin'"),
                       (pin.replace("# each: pin\n", ""), "without each"),
                       (pin.replace(line, line + " nokit_amp:vss"), "per block it is planted in"),
                       (pin.replace(line, line.replace(":vss", "")), "per block it is planted in")):
        x.write_text(bad)
        with pytest.raises(planted.PlantError, match=words):
            planted.read(x)
    x.write_text(pin.replace("bias_mirror:vss", "bias_mirror:vbias"))
    with pytest.raises(planted.PlantError, match="not one of its pins"):
        planted.pin_args(planted.read(x), "bias_mirror")


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    """A planted fault whose patch does not apply to the copy (its context changed) is an
    error, not a clean copy that passes every check."""
    f = planted.by_name("mirror_centroid")
    root = planted.copy_tree(tmp_path / "tree")
    (root / "olta/layout/mirror.py").write_text("# changed\n")
    with pytest.raises(planted.PlantError, match="does not apply"):
        planted.apply(f, root)


def test_the_product_takes_no_fault():
    """No name in olta/'s code (an argument, a variable, a table, a function) speaks of a fault
    ('default' aside; comments and strings are not code): what is drawn and simulated is the
    design alone."""
    import io
    import re
    import tokenize
    from olta import ROOT
    hits = [f"{p.relative_to(ROOT)}:{tok.start[0]} {tok.string}" for p in sorted((ROOT / "olta").rglob("*.py"))
            for tok in tokenize.generate_tokens(io.StringIO(p.read_text()).readline)
            if tok.type == tokenize.NAME and re.search(r"(?<!de)fault", tok.string, re.I)]
    assert not hits, hits


@pytest.mark.parametrize("block,fault,finding,arg", planted.cases("ring"))
def test_ringcheck_catches_planted_fault(block, fault, finding, arg, tmp_path):
    """Each planted ring/centroid/dummy fault fails our check on exactly its own finding (the
    one-grid-step ring gaps too: the narrowest gap there is, below what DRC allows)."""
    res = ringcheck.check(planted.draw(block, fault, tmp_path, arg), block)
    assert not res.ok and res.failed == {finding}, res.summary


@pytest.fixture(scope="module")
def mirror_fingers(tmp_path_factory):
    gds = build("bias_mirror", tmp_path_factory.mktemp("mirror"))
    return ringcheck.mirror_fingers(gds, "bias_mirror")


@pytest.mark.parametrize("axis", (0, 1))
@pytest.mark.parametrize("steps,passes", ((-1, True), (1, False)))
def test_centroid_tolerance_edges(mirror_fingers, axis, steps, passes):
    """One reference finger of the drawn mirror moved so the reference/output centroid
    offset is CENTROID_TOL_UM -/+ one grid step, along x and along y: inside passes, past fails."""
    assert ringcheck.centroid_offset_um(mirror_fingers) == 0.0
    refs = [k for k, f in enumerate(mirror_fingers) if f[0] == "ref"]
    w_ref = sum(mirror_fingers[k][3] for k in refs)
    k = refs[0]
    kind, x, y, w = mirror_fingers[k]
    shift = (ringcheck.CENTROID_TOL_UM + steps * GRID_UM) * w_ref / w
    moved = list(mirror_fingers)
    moved[k] = (kind, x + shift * (axis == 0), y + shift * (axis == 1), w)
    res = ringcheck.RingResult()
    ringcheck.check_centroids(res, moved)
    assert ringcheck.centroid_offset_um(moved) == pytest.approx(ringcheck.CENTROID_TOL_UM + steps * GRID_UM, abs=1e-4)
    assert res.ok is passes and res.failed == (set() if passes else {"centroid"}), res.problems


@pytest.mark.parametrize("block", BLOCKS)
def test_layout_is_deterministic(block, tmp_path):
    """Drawn twice, the same GDS (by the extraction cache's digest): rebuilding before every
    check costs no re-extraction."""
    assert gds_digest(build(block, tmp_path / "a")) == gds_digest(build(block, tmp_path / "b"))


def test_layouts_drawn_side_by_side_are_the_ones_drawn_alone(tmp_path):
    """Both LNAs drawn by four threads at once (as the LVS faults and the extractions draw
    them), each GDS the one drawn alone: the generator's per-block net classes do not leak
    from one drawing into another."""
    from concurrent.futures import ThreadPoolExecutor
    alone = {b: gds_digest(build(b, tmp_path / "alone")) for b in ("cs_ld", "cr_lm")}
    cases = [(b, tmp_path / f"t{i}") for i, b in enumerate(("cs_ld", "cr_lm") * 3)]
    with ThreadPoolExecutor(4) as ex:
        drawn = list(ex.map(lambda c: (c[0], gds_digest(build(*c))), cases))
    assert all(d == alone[b] for b, d in drawn), [b for b, d in drawn if d != alone[b]]


@pytest.mark.parametrize("block", ("cs_ld", "cr_lm"))
def test_cdl_is_flat_elements(block, tmp_path):
    text = write_cdl(block, tmp_path / f"{block}.cdl").read_text()
    body = [l for l in text.splitlines() if l and not l.startswith(("*", "."))]
    assert body and all(l[0] in "MCRL" for l in body)
    assert len(flatten(parse(block))) > len(parse(block).devices)   # mirror expanded


SPIRAL_S_UM = 2.0       # turn spacing of both LNAs' spirals (um)


@pytest.mark.parametrize("stack", (False, True))
@pytest.mark.parametrize("w_um,d_um,nr", [(8.0, 200.0, 5), (9.0, 250.0, 4), (10.0, 300.0, 5), (8.0, 300.0, 3),
                                         (10.0, 200.0, 5)])
def test_spiral_turns_keep_their_spacing(w_um, d_um, nr, stack):
    """Over the spiral sizes the LNAs are sized in, the spiral is drawn (the jumpers narrow
    where the inner opening is small) and no two TopMetal2 turns come closer than the drawn
    s anywhere, also on the 45-degree edges after their vertices are put on the grid; no two
    TopMetal1 jumpers closer than TM1.b, nor (stacked) two turns' TopMetal1 underlays, nor an
    underlay and the inner end's underpass where it crosses the turns."""
    import klayout.db as kdb
    cv = Canvas("spiral")
    draw_inductor(cv, 0.0, 0.0, w_um, SPIRAL_S_UM, d_um, nr, stack=stack)
    for metal, space in (("TopMetal2", SPIRAL_S_UM), ("TopMetal1", rule("TM1_b"))):
        region = kdb.Region()
        for p in cv.cell.polygons:
            if (p.layer, p.datatype) == LAYERS[metal]:
                region.insert(kdb.Polygon([kdb.Point(round(x / DBU_UM), round(y / DBU_UM)) for x, y in p.points]))
        close = region.merged().space_check(round(space / DBU_UM))
        assert region.count() and close.count() == 0, (metal, [str(e) for e in close.each()][:3])


def _shapes_nm(cell: gdstk.Cell) -> tuple[list, list]:
    """Polygons (layer, datatype, vertices in nm) and labels (layer, texttype, text, nm) of a
    cell flattened, sorted."""
    nm = lambda v: round(v / 1e-3)
    polys = sorted((p.layer, p.datatype, tuple((nm(x), nm(y)) for x, y in p.points)) for p in cell.get_polygons())
    flat = cell.copy(cell.name + "_flat").flatten()
    labels = sorted((t.layer, t.texttype, t.text, nm(t.origin[0]), nm(t.origin[1])) for t in flat.labels)
    return polys, labels


@pytest.mark.parametrize("up", (False, True))
def test_spiral_cell_flattens_to_the_spiral_drawn_flat(up):
    """place_inductor (the spiral as a child cell instanced at its centre) gives, flattened,
    every vertex and label where draw_inductor puts them drawn straight into the block (nm),
    and the same ports."""
    args = (123.455, -67.89, 9.998, SPIRAL_S_UM, 300.0, 4)
    flat, kid = Canvas("flat"), Canvas("top")
    p_flat = draw_inductor(flat, *args, up=up)
    p_kid = place_inductor(kid, "top_L1", *args, up=up)
    assert p_kid == p_flat
    assert [c.name for c in kid.cells()] == ["top", "top_L1"] and not kid.cell.polygons
    ref = kid.cell.references[0]
    assert (round(ref.origin[0], 6), round(ref.origin[1], 6)) == (123.455, -67.89)
    assert _shapes_nm(kid.cell) == _shapes_nm(flat.cell)
