"""A spiral's drawn options (olta.passives.SpiralGeometry.stack/.shield): the generator draws
them, the extraction reads them back from the cut cell (olta.verify.pexcut.drawn_options), and
the shield holds what the model assumes of it (one grounded piece, no closed loop). No kit deck
runs here: the kit DRC and LVS of drawn spirals with options are in tests/test_drc_lvs.py."""
import gdstk
import pytest

from olta import OltaError
from olta.layout.geom import Box, Canvas, write_gds
from olta.layout.layers import LAYERS
from olta.layout.passive import SHIELD_FRAME, SHIELD_SLOT, draw_inductor
from olta.verify import pexcut

SPIRAL = (0.0, 0.0, 10.0, 2.0, 300.0, 5)     # cx, cy, w, s, d (um), nr: the LNAs' tank spiral


def _write(cv: Canvas, tmp_path) -> tuple:
    gds = tmp_path / f"{cv.cell.name}.gds"
    write_gds(cv, gds)
    return gds, cv.cell.name


@pytest.mark.parametrize("stack", (False, True))
@pytest.mark.parametrize("shield", (False, True))
def test_drawn_options_read_back(stack, shield, tmp_path):
    cv = Canvas("spiral")
    p = draw_inductor(cv, *SPIRAL, stack=stack, shield=shield)
    assert (p.shield is not None) == shield
    assert pexcut.drawn_options(*_write(cv, tmp_path)) == {"stack": stack, "shield": shield}


def test_stacked_underlay_covers_the_turns(tmp_path):
    """TopMetal1 lies under all but the crossings of TopMetal2 (>= 97 %), joined by TopVia2
    along three sides of each turn."""
    import klayout.db as kdb
    cv = Canvas("spiral")
    draw_inductor(cv, *SPIRAL, stack=True)
    gds, name = _write(cv, tmp_path)
    ly, top = pexcut._flat_top(gds, name)
    reg = lambda n: kdb.Region(top.shapes(pexcut._li(ly, n))).merged()
    tm2 = reg("TopMetal2")
    assert (tm2 & reg("TopMetal1")).area() / tm2.area() >= 0.97
    assert reg("TopVia2").count() > 3 * SPIRAL[-1] * 10


# synthetic cells: an IND marker of 100 x 100 um, TopMetal2 of 50 x 10 um, TopMetal1 under a
# share of it, Metal1 over a share of the marker: each share just inside and just past the
# thresholds of drawn_options
def _cell(tmp_path, tm1_share: float, m1_share: float, ind: bool = True, tm2: bool = True):
    cv = Canvas("cut")
    if ind:
        cv.rect("IND", Box(0, 0, 100, 100))
    if tm2:
        cv.rect("TopMetal2", Box(10, 10, 60, 20))
    if tm1_share:
        cv.rect("TopMetal1", Box(10, 10, 10 + 50 * tm1_share, 20))
    if m1_share:
        cv.rect("Metal1", Box(0, 30, 100, 30 + 70 * m1_share / 0.7))
    return _write(cv, tmp_path)


@pytest.mark.parametrize("tm1,m1,want", [
    (pexcut.PLAIN_MAX - 0.01, 0, {"stack": False, "shield": False}),
    (pexcut.STACK_MIN + 0.01, 0, {"stack": True, "shield": False}),
    (0, pexcut.SHIELD_MIN + 0.01, {"stack": False, "shield": True}),
    (pexcut.PLAIN_MAX + 0.01, 0, "neither stacked"),
    (pexcut.STACK_MIN - 0.01, 0, "neither stacked"),
    (0, pexcut.SHIELD_MIN - 0.01, "neither a shield"),
])
def test_drawn_options_thresholds(tm1, m1, want, tmp_path):
    cell = _cell(tmp_path, tm1, m1)
    if isinstance(want, str):
        with pytest.raises(OltaError, match=want):
            pexcut.drawn_options(*cell)
    else:
        assert pexcut.drawn_options(*cell) == want


@pytest.mark.parametrize("what,words", [("ind", "no IND marker"), ("tm2", "no TopMetal2")])
def test_drawn_options_without_its_input_fails(what, words, tmp_path):
    with pytest.raises(OltaError, match=words):
        pexcut.drawn_options(*_cell(tmp_path, 0, 0, **{what: False}))


def test_drawn_options_of_a_garbled_file_fails(tmp_path):
    gds = tmp_path / "cut.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbled" * 20)
    with pytest.raises(Exception):
        pexcut.drawn_options(gds, "cut")


def _shielded(tmp_path, extra: Box | None):
    cv = Canvas("spiral")
    draw_inductor(cv, *SPIRAL, shield=True)
    if extra is not None:
        cv.rect("Metal1", extra)
    return _write(cv, tmp_path)


def test_shield_closed_at_its_open_corner_fails(tmp_path):
    """Metal1 bridging the shield's open corner (top right) closes a ring round the spiral."""
    h = SPIRAL[4] / 2
    c = h - SHIELD_FRAME - SHIELD_SLOT - 0.5
    bridge = Box(c, c, h, h)
    with pytest.raises(OltaError, match="closes a loop"):
        pexcut.drawn_options(*_shielded(tmp_path, bridge))


def test_shield_piece_apart_fails(tmp_path):
    """A Metal1 island under the spiral's centre, joined to nothing: the shield in two pieces."""
    with pytest.raises(OltaError, match="2 pieces"):
        pexcut.drawn_options(*_shielded(tmp_path, Box(-0.2, -0.2, 0.2, 0.2)))
