"""Geometry-tied inductor model and bench-part models against hand computation."""
import math

import pytest

from olta import OltaError, passives as P


def test_wheeler_octagon_by_hand():
    # w=10 um, s=2 um, d=300 um, n=5: d_in = 300 - 2(5*10 + 4*2) = 184 um, d_avg = 242 um,
    # fill = 116/484; L = 1.07 mu0 n^2 d_avg / (1 + 3.29 fill) (Mohan 1999)
    g = P.SpiralGeometry(10e-6, 2e-6, 300e-6, 5)
    assert g.d_in == pytest.approx(184e-6)
    fill = 116 / 484
    L_hand = 1.07 * 4e-7 * math.pi * 25 * 242e-6 / (1 + 3.29 * fill)
    assert P.wheeler_L(g) == pytest.approx(L_hand, rel=1e-9)
    assert 4.0e-9 < L_hand < 5.0e-9


def test_series_resistance_and_skin_by_hand():
    g = P.SpiralGeometry(10e-6, 2e-6, 300e-6, 5)
    tk = P.tech()
    assert tk["rsh_tm2"] == pytest.approx(0.011)          # Magic extraction tech, 11 mOhm/sq
    assert tk["t_tm2"] == pytest.approx(3e-6)              # sg13g2_for_EM.xs
    length = 5 * 8 * math.tan(math.pi / 8) * 242e-6
    rho = 0.011 * 3e-6
    delta = math.sqrt(rho / (math.pi * 2.45e9 * 4e-7 * math.pi))
    k = 3e-6 / (delta * (1 - math.exp(-3e-6 / delta)))
    m = P.spiral_model(g)
    assert m.Rs == pytest.approx(0.011 * length / 10e-6 * k, rel=1e-9)
    assert 1.5 < k < 2.5                                   # skin depth ~1.85 um in 3 um Al
    assert 3 < m.q_at(2.45e9) < 12


def test_bad_geometry_refused():
    with pytest.raises(OltaError):
        P.spiral_model(P.SpiralGeometry(20e-6, 2e-6, 150e-6, 5))   # no hole left
    with pytest.raises(OltaError):
        P.offchip_L(-1e-9)
    with pytest.raises(OltaError):
        P.bondwire(0.0)


def test_bench_parts():
    lg = P.offchip_L(10e-9)
    assert lg["R"] == pytest.approx(2 * math.pi * 2.45e9 * 10e-9 / 40)
    srf = 1 / (2 * math.pi * math.sqrt(10e-9 * lg["C"]))
    assert 4e9 < srf < 6e9
    bw = P.bondwire(1.5e-9)
    assert bw["length"] == pytest.approx(1.5e-3) and 0.1 < bw["R"] < 1.0
    assert 20e-15 < P.pad_model()["C"] < 60e-15


# --- the spiral's options: TopMetal1 stacked under it, a Metal1 shield under it ---------------
LNA_SPIRAL = (10e-6, 2e-6, 300e-6, 5)      # both LNAs' tank spirals are drawn at w, s, d; nr 4-5


def _skin(t: float, rho: float, f: float = 2.45e9) -> float:
    delta = math.sqrt(rho / (math.pi * f * 4e-7 * math.pi))
    return t / (delta * (1 - math.exp(-t / delta)))


def test_stacked_series_resistance_by_hand():
    """Stacked: TopMetal2's and TopMetal1's traces in parallel, each its sheet R (Magic's
    extraction tech: 11 and 18 mOhm/sq) times its own skin factor (3 and 2 um thick)."""
    tk = P.tech()
    assert (tk["rsh_tm1"], tk["t_tm1"]) == (pytest.approx(0.018), pytest.approx(2e-6))
    plain = P.SpiralGeometry(*LNA_SPIRAL)
    stacked = P.SpiralGeometry(*LNA_SPIRAL, stack=True)
    n_sq = plain.length / plain.w
    r2 = 0.011 * n_sq * _skin(3e-6, 0.011 * 3e-6)
    r1 = 0.018 * n_sq * _skin(2e-6, 0.018 * 2e-6)
    assert P.spiral_model(plain).Rs == pytest.approx(r2, rel=1e-9)
    assert P.spiral_model(stacked).Rs == pytest.approx(r1 * r2 / (r1 + r2), rel=1e-9)
    assert 0.5 < P.spiral_model(stacked).Rs / r2 < 0.65          # TopMetal1 carries ~44 %
    assert P.spiral_model(stacked).L == P.spiral_model(plain).L   # the turns' L is the same


@pytest.mark.parametrize("stack,shield,magic_key", [(False, False, "ca_tm2"), (False, True, "ca_tm2_m1")])
def test_oxide_capacitance_is_magics_area_cap(stack, shield, magic_key):
    """Cox from eps_ox/h is, per unit area, Magic's own TopMetal2 area cap to the substrate
    (unshielded) and to Metal1 (shielded): an independent reading of the same stack."""
    g = P.SpiralGeometry(*LNA_SPIRAL, stack=stack, shield=shield)
    half = 0.5 * g.length * g.w
    assert P.spiral_model(g).Cox == pytest.approx(P.tech()[magic_key] * half, rel=0.01)


def test_stacked_cox_from_topmetal1_and_shield_ends_the_substrate_branch():
    tk = P.tech()
    assert tk["h_tm2"] - tk["h_tm1"] == pytest.approx((2.8 + 2.0) * 1e-6)    # TopVia2 + TM1 (xs)
    assert tk["h_m1_top"] == pytest.approx((0.4 + 0.64 + 0.42) * 1e-6)       # Activ + Cont + Metal1
    g = P.SpiralGeometry(*LNA_SPIRAL, stack=True, shield=True)
    m = P.spiral_model(g)
    half = 0.5 * g.length * g.w
    assert m.Cox == pytest.approx(half * P.EPS_OX / (tk["h_tm1"] - tk["h_m1_top"]), rel=1e-9)
    assert (m.Csi, m.Rsi) == (0.0, P.SHIELD_R)
    text = P.inductor_subckt("x", g)
    assert "CSI" not in text and text.count(f"sub {P.SHIELD_R:.6g}\n") == 2 and "stack shield" in text


def test_each_option_raises_q_and_both_most():
    """At both LNAs' spiral sizes: stacking and the shield each raise Q, both together the most
    (the shield's 1 ohm against the substrate's ~1 kOhm branch; stacking ~40 % less Rs)."""
    for nr in (4, 5):
        q = {(a, b): P.spiral_model(P.SpiralGeometry(*LNA_SPIRAL[:3], nr, stack=a, shield=b)).q_at(2.45e9)
             for a in (False, True) for b in (False, True)}
        assert q[False, False] < min(q[True, False], q[False, True])
        assert max(q[True, False], q[False, True]) < q[True, True]


def test_plain_spiral_model_text_is_unchanged():
    """A spiral without options gives the subcircuit as before the options (element order
    too): every existing netlist, and so every run's digest, stays the same."""
    text = P.inductor_subckt("ind_x", P.SpiralGeometry(*LNA_SPIRAL))
    names = [l.split()[0] for l in text.splitlines() if l and l[0] not in "*."]
    assert names == ["L1", "R1", "CS", "COXA", "CSIA", "RSIA", "COXB", "CSIB", "RSIB"]
    assert text.splitlines()[0].endswith("nr=5")


@pytest.mark.parametrize("params,ok", [({}, (False, False)), ({"stack": 1}, (True, False)),
                                       ({"shield": 1.0}, (False, True)), ({"stack": 2}, None),
                                       ({"shield": 0.5}, None)])
def test_geometry_of_reads_the_options(params, ok):
    base = dict(zip(("w", "s", "d", "nr"), LNA_SPIRAL))
    if ok is None:
        with pytest.raises(OltaError, match="0 or 1"):
            P.geometry_of(base | params)
    else:
        g = P.geometry_of(base | params)
        assert (g.stack, g.shield) == ok
