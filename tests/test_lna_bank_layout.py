"""The tank bank inside each LNA's layout (olta.layout.lna._place_bank): one child cell drawn by the
bank block's own generator, clear of everything but its own wires, its out route short and wide,
its code pins b0..b5 top-level pins of the LNA in port order (fast: no kit deck runs; the kit DRC
and LVS of the LNAs, and the planted unlabelled code pin, run in tests/test_drc_lvs.py)."""
import math

import gdstk
import pytest

from olta.layout import lna
from olta.layout.blocks import BUILDERS, build
from olta.layout.layers import LABEL_DT, LAYERS, PORT_ORDER_ATTR
from olta.netlist import SUBBLOCKS, parse

import planted

LNAS = ("cs_ld", "cr_lm")
OUT_ROUTE_MAX_OHM = 0.1     # tank node -> bank out pin (an earlier placement: ~3.2 ohm, 2 um x 140-171 um)
OUT_ROUTE_MIN_W_UM = 10.0   # the plate's width: no narrow run between the tank and the bank
EPS = 1e-3


def _bank(block: str) -> str:
    return next(b for b in SUBBLOCKS[block] if b.startswith("tank_bank"))


def _top(gds, block: str) -> gdstk.Cell:
    return next(c for c in gdstk.read_gds(str(gds)).cells if c.name == block)


def _box(poly) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = poly.bounding_box()
    return x0, y0, x1, y1


def _gap(a, b) -> float:
    return math.hypot(max(0.0, a[0] - b[2], b[0] - a[2]), max(0.0, a[1] - b[3], b[1] - a[3]))


def _inside(a, b) -> bool:
    return b[0] - EPS <= a[0] and b[1] - EPS <= a[1] and a[2] <= b[2] + EPS and a[3] <= b[3] + EPS


def _shapes(cell: gdstk.Cell) -> tuple[list, list]:
    """The cell's own polygons and labels (layer, datatype, vertices / text, nm), sorted."""
    nm = lambda v: round(v / 1e-3)
    polys = sorted((p.layer, p.datatype, tuple((nm(x), nm(y)) for x, y in p.points)) for p in cell.polygons)
    labels = sorted((t.layer, t.texttype, t.text, nm(t.origin[0]), nm(t.origin[1])) for t in cell.labels)
    return polys, labels


@pytest.mark.parametrize("block", LNAS)
def test_bank_is_one_child_cell_drawn_as_the_bank_alone(block, tmp_path):
    """The LNA instances the bank once, as a cell named as its block whose shapes and labels
    are those of the bank block's own layout (blocks.layout_tank_bank_<lna>), and nothing else
    of the bank is drawn in the top cell (no MIM there)."""
    bank = _bank(block)
    top = _top(build(block, tmp_path), block)
    refs = [r for r in top.references if r.cell.name == bank]
    assert len(refs) == 1 and not refs[0].cell.references
    alone = _top(build(bank, tmp_path / "alone"), bank)
    assert _shapes(refs[0].cell) == _shapes(alone)
    mim = LAYERS["MIM"]
    n_mim = sum(int(d.params.get("m", 1)) for d in parse(block).devices if d.kind == "cap_cmim")
    assert sum((p.layer, p.datatype) == mim for p in top.polygons) == n_mim      # the LNA's own MIMs alone


@pytest.mark.parametrize("block", LNAS)
def test_code_pins_are_top_level_pins_in_port_order_on_an_edge(block, tmp_path):
    """b0..b5 are pin labels of the LNA's top cell, each recording the block's port order (the
    .subckt line: b0..b5 after iref), each at the end of its Metal2 line on a side edge of the die."""
    pins = parse(block).pins
    codes = [p for p in pins if p.startswith("b") and p[1:].isdigit()]
    assert codes == [f"b{i}" for i in range(6)] and pins.index("b0") == pins.index("iref") + 1
    top = _top(build(block, tmp_path), block)
    (x0, _), (x1, _) = top.bounding_box()
    m2 = LAYERS["Metal2"][0]
    for net in codes:
        labels = [t for t in top.labels if t.text == net and t.texttype == LABEL_DT]
        assert len(labels) == 1 and labels[0].layer == m2, net
        assert labels[0].get_gds_property(PORT_ORDER_ATTR).rstrip("\0") == " ".join(pins), net   # GDS pads to even length
        assert min(abs(labels[0].origin[0] - x0), abs(labels[0].origin[0] - x1)) <= lna.CODE_PIN_UM, net


@pytest.mark.parametrize("block", LNAS)
def test_bank_clear_of_everything_but_its_own_wires(block, tmp_path):
    """Every shape of the top cell and of the spiral cells that comes within BANK_CLEAR of the
    bank's cell is one of the bank's own wires: the out plate, the vss strap or a code line
    (Metal2 under the bank); every IND marker is at least BANK_CLEAR away."""
    cv = BUILDERS[block]()
    placed = cv.bank
    b = placed.box
    box = (b.x0, b.y0, b.x1, b.y1)
    own = [(w.x0, w.y0, w.x1, w.y1) for w in (placed.plate, placed.strap)]
    m2 = LAYERS["Metal2"][0]
    shapes = list(cv.cell.polygons) + [p for r in cv.cell.references if r.cell.name != _bank(block)
                                       for p in r.get_polygons()]
    near = [(p.layer, p.datatype, _box(p)) for p in shapes if _gap(_box(p), box) < lna.BANK_CLEAR - EPS]
    foreign = [s for s in near if not any(_inside(s[2], o) for o in own)
               and not (s[0] == m2 and s[2][3] <= b.y0 + lna.CODE_PIN_UM + EPS)]
    assert not foreign, foreign[:5]
    ind = [_box(p) for r in cv.cell.references for p in r.get_polygons(layer=LAYERS["IND"][0],
                                                                     datatype=LAYERS["IND"][1])]
    assert ind and all(_gap(i, box) >= lna.BANK_CLEAR - EPS for i in ind)


@pytest.mark.parametrize("block", LNAS)
def test_out_route_short_and_wide(block, tmp_path):
    """The tank node reaches the bank's out bar on one TopMetal2 plate at least OUT_ROUTE_MIN_W_UM
    wide whose R estimate (lna.OutRoute: sheet R x length / width) is below OUT_ROUTE_MAX_OHM; the
    plate in the GDS is the one the estimate used, and touches the bar across BANK_CLEAR."""
    cv = BUILDERS[block]()
    r, plate, bar = cv.bank.route, cv.bank.plate, cv.bank.bar
    assert r.ohm <= OUT_ROUTE_MAX_OHM and r.width_um >= OUT_ROUTE_MIN_W_UM, r
    assert r.ohm == pytest.approx(lna.TM2_OHM_SQ * r.length_um / r.width_um, abs=1e-4)
    tm2 = LAYERS["TopMetal2"]
    top = _top(build(block, tmp_path), block)
    found = [_box(p) for p in top.polygons if (p.layer, p.datatype) == tm2
             and _gap(_box(p), (bar.x0, bar.y0, bar.x1, bar.y1)) == 0.0 and _box(p)[2] - _box(p)[0] > bar.w + EPS]
    assert len(found) == 1 and found[0] == pytest.approx((plate.x0, plate.y0, plate.x1, plate.y1), abs=EPS)
    assert plate.w - bar.w >= lna.BANK_CLEAR and plate.w == pytest.approx(r.width_um)


@pytest.mark.parametrize("block", LNAS)
def test_unlabelled_code_pin_is_planted_for_lvs(block, tmp_path):
    """The planted fault (tests/faults/gds/unlabelled_code_pin.py) is one of the LVS cases of
    tests/test_drc_lvs.py for both LNAs, where LVS must fail it on the pin finding; on a copy of the
    drawn GDS it removes b3's label from the top cell alone (the bank's cell keeps its own)."""
    assert (block, "unlabelled_code_pin", "pin", None) in planted.plain("lvs")
    gds = planted.draw(block, "unlabelled_code_pin", tmp_path)
    top = _top(gds, block)
    assert "b3" not in {t.text for t in top.labels}
    assert {f"b{i}" for i in range(6) if i != 3} <= {t.text for t in top.labels}
    bank = next(r.cell for r in top.references if r.cell.name == _bank(block))
    assert "b3" in {t.text for t in bank.labels}
