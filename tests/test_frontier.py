"""CR-LM's Rf frontier (olta.frontier): the shared-match S11 of both views against S12.

The short sweep runs two Rf lengths on the schematic and on the drawn layout's extraction
(cached by layout digest, shared with test_pex and test_signoff)."""
import math

import pytest

from conftest import JOBS
from olta import benches as B
from olta import frontier as F
from olta import spec
from olta.pdk import TT

RF_SHORT = (15e-6, 50e-6)      # m: under a third of the drawn Rf (51 um) and about it


def _fig(rin: float, cin_ff: float, s12: float) -> dict:
    return {"Rin_par_ohm": rin, "Cin_par_fF": cin_ff, "S12_max_dB": s12}


def test_point_is_the_view_distance_of_the_two_inputs():
    """A die equal to its schematic loses nothing; 57 fF more on a 1.8 kohm input is the
    drawn CR-LM's case: the shared match is the hyperbolic midpoint of the two admittances."""
    same = F.point(20e-6, {("schematic", TT.name): _fig(1800, 220, -33), ("extracted", TT.name): _fig(1800, 220, -34),
                           ("schematic", "ff_85C_1.32V"): _fig(1800, 220, -31)})
    assert same["S11_shared_dB"] < -200 and same["S12_worst_dB"] == -31
    p = F.point(20e-6, {("schematic", TT.name): _fig(1800, 220, -33), ("extracted", TT.name): _fig(1800, 277, -34)})
    y1, y2 = (1 / 1800 + 2j * math.pi * B.F0 * c * 1e-15 for c in (220, 277))
    rho = abs((y1 - y2) / (y1.conjugate() + y2))
    assert p["S11_die_on_sch_match_dB"] == pytest.approx(20 * math.log10(rho))
    assert p["S11_shared_dB"] == pytest.approx(20 * math.log10(math.tanh(math.atanh(rho) / 2)))
    assert p["S11_shared_dB"] < p["S11_die_on_sch_match_dB"] < -3


def test_feasible_holds_both_rows_from_the_datasheet(monkeypatch):
    ok = {"S11_shared_dB": -12.0, "S12_worst_dB": -31.0}
    assert F.feasible(ok)
    assert not F.feasible(ok | {"S12_worst_dB": -29.0})
    assert not F.feasible(ok | {"S11_shared_dB": -9.0})
    # the limits are the datasheet's: a tighter S12 row turns the same point infeasible
    real = spec.load

    def tighter(block):
        d = real(block)
        for r in d["parameters"]:
            if r["measure"] == "S12_max_dB":
                r["max"] = -35
        return d
    monkeypatch.setattr(spec, "load", tighter)
    assert not F.feasible(ok)


@pytest.fixture(scope="module")
def short_sweep(extractions):
    return F.sweep(RF_SHORT, jobs=JOBS, write=False)


def test_rf_trades_match_against_isolation(short_sweep):
    """Measured on both views: a smaller Rf lowers Rin (schematic and extracted), so the
    layout's input C detunes the match less (better shared S11), and opens the reverse path
    (worse S12). With the source-degenerated Mn most of the input's real part is gm Ls/Cgs, so
    Rf moves Rin by far less than the feedback-only design's >15 % over the same range, and
    near the drawn Rf both rows hold at once (the frontier no longer blocks the match). The
    sweep holds every point against both rows."""
    lo, hi = sorted(short_sweep, key=lambda p: p["RF_L_m"])
    for v in ("schematic", "extracted"):
        r_lo, r_hi = (p["views"][f"{v}/{TT.name}"]["Rin_par_ohm"] for p in (lo, hi))
        assert 0.75 * r_hi < r_lo < 0.97 * r_hi, (v, r_lo, r_hi)
    assert lo["S11_shared_dB"] < hi["S11_shared_dB"] - 0.5
    assert lo["S12_worst_dB"] > hi["S12_worst_dB"] + 1.0
    assert hi["feasible"], hi
    assert all(p["feasible"] == F.feasible(p) for p in short_sweep)
    assert len(F.table(short_sweep)) == 2 + len(RF_SHORT)
