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
