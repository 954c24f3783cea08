"""Layout generators and our own mirror checks (fast: no kit deck runs)."""
import itertools
import math

import gdstk
import pytest

from olta.layout.blocks import build
from olta.layout.geom import Canvas
from olta.layout.layers import DBU_UM, GRID_UM, LAYERS, rule
from olta.layout.lna import IND_GAP_UM
from olta.layout.mirror import mirror_rows
from olta.layout.passive import draw_inductor
from olta.netlist import parse
from olta.verify import ringcheck
from olta.verify.cdl import flatten, write_cdl

BLOCKS = ("bias_mirror", "cs_ld", "cr_lm")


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


@pytest.mark.parametrize("block", BLOCKS)
def test_ring_centroid_dummies_pass(block, tmp_path):
    gds = build(block, tmp_path)
    res = ringcheck.check(gds, block)
    assert res.ok, res.summary
    assert res.n_dummy > 0 and res.n_ref > 0 and res.n_out == 5 * res.n_ref
    assert res.n_tap == _taps(block), res.summary


def _ind_markers(gds) -> list[tuple[float, float, float, float]]:
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    return [(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons
            if (p.layer, p.datatype) == LAYERS["IND"]]


@pytest.mark.parametrize("block", ("cs_ld", "cr_lm"))
def test_one_ind_marker_per_spiral_and_apart(block, tmp_path):
    """One IND marker per schematic inductor, every two at least IND_GAP_UM apart edge to
    edge (the coupling between two spirals is not modelled)."""
    boxes = _ind_markers(build(block, tmp_path))
    assert len(boxes) == sum(d.kind == "inductor" for d in parse(block).devices)
    for a, b in itertools.combinations(boxes, 2):
        gap = math.hypot(max(0.0, a[0] - b[2], b[0] - a[2]), max(0.0, a[1] - b[3], b[1] - a[3]))
        assert gap >= IND_GAP_UM, (a, b, gap)


def test_fault_no_guard_ring_fails_ringcheck(tmp_path):
    gds = build("bias_mirror", tmp_path, fault="no_guard_ring")
    res = ringcheck.check(gds, "bias_mirror")
    assert not res.ok and "guard ring" in res.summary


@pytest.mark.parametrize("block", ("cs_ld", "cr_lm"))
def test_cdl_is_flat_elements(block, tmp_path):
    text = write_cdl(block, tmp_path / f"{block}.cdl").read_text()
    body = [l for l in text.splitlines() if l and not l.startswith(("*", "."))]
    assert body and all(l[0] in "MCRL" for l in body)
    assert len(flatten(parse(block))) > len(parse(block).devices)   # mirror expanded


SPIRAL_S_UM = 2.0       # turn spacing of both LNAs' spirals (um)


@pytest.mark.parametrize("w_um,d_um,nr", [(8.0, 200.0, 5), (9.0, 250.0, 4), (10.0, 300.0, 5), (8.0, 300.0, 3),
                                         (10.0, 200.0, 5)])
def test_spiral_turns_keep_their_spacing(w_um, d_um, nr):
    """Over the spiral sizes the LNAs are sized in, the spiral is drawn (the jumpers narrow
    where the inner opening is small) and no two TopMetal2 turns come closer than the drawn
    s anywhere, also on the 45-degree edges after their vertices are put on the grid; no two
    TopMetal1 jumpers closer than TM1.b."""
    import klayout.db as kdb
    cv = Canvas("spiral")
    draw_inductor(cv, 0.0, 0.0, w_um, SPIRAL_S_UM, d_um, nr)
    for metal, space in (("TopMetal2", SPIRAL_S_UM), ("TopMetal1", rule("TM1_b"))):
        region = kdb.Region()
        for p in cv.cell.polygons:
            if (p.layer, p.datatype) == LAYERS[metal]:
                region.insert(kdb.Polygon([kdb.Point(round(x / DBU_UM), round(y / DBU_UM)) for x, y in p.points]))
        close = region.merged().space_check(round(space / DBU_UM))
        assert region.count() and close.count() == 0, (metal, [str(e) for e in close.each()][:3])
