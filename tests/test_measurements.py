"""The measurements themselves: two-tone processing, IM3 sides, -3 dB edges, noise shares,
the mirror where each LNA uses it, stability over the models' validity, the FOMs."""
import math
from pathlib import Path

import numpy as np
import pytest

from olta import benches as B
from olta import flow, netlist, passives, spec
from olta.pdk import TT, Corner
from olta.spice import read_table, run

CASES = Path(__file__).parent / "cases"
T0_C = B.T0 - 273.15          # the noise reference temperature in degC


# --- two-tone: exact integral, no false IM3, a known cubic ----------------------------
def test_fourier_pwl_is_exact_for_a_piecewise_linear_wave():
    """A triangle wave is piecewise linear between its vertices, so two points per period on
    an uneven grid must give its Fourier series exactly: 8A/(pi^2 k^2) at odd k, 0 at even k."""
    f, amp, n = 20e6, 0.3, 7
    period = 1 / f
    vert = np.arange(0, 2 * n + 1) * period / 2
    t = np.sort(np.concatenate((vert, np.random.default_rng(1).uniform(0, n * period, 50))))
    tri = lambda x: amp * (1 - 4 * np.abs(((x / period) % 1) - 0.5))     # vertices at k T/2
    x = tri(t)
    for k, want in ((1, 8 * amp / math.pi ** 2), (2, 0.0), (3, 8 * amp / (9 * math.pi ** 2))):
        got = abs(B.fourier_pwl(t, x, k * f, 0.0, 3 * period))
        assert got == pytest.approx(want, abs=1e-12), k


def test_linear_two_tone_shows_no_false_im3():
    """A linear stand-in through the whole two-tone path (cs_ld's bench parts, transient,
    processing): both IM3 products at least 120 dB below the tones."""
    dut = (CASES / "linear_lna.sp").read_text()
    for pin in (-40.0, -25.0):
        lv = B._two_tone(B.Setup("cs_ld", TT, dut_netlist=dut, tag="linear", code=0), pin)
        fund = min(lv["fund_lo"], lv["fund_hi"])
        assert max(lv["im3_lo"], lv["im3_hi"]) - fund < -120, lv


CUBIC_SETTLE_S = 100e-9     # s: the cubic stand-in has no memory; any whole window would do


def _cubic_levels(tmp_path, pin: float, a1: float, a3: float) -> dict:
    deck = [f"* cubic two-tone {pin} dBm", f".param A1={a1!r} A3={a3!r}", (CASES / "cubic_amp.sp").read_text(),
            *B.two_tone_source(pin), "Xa p1 out cubic_amp", ".control", "set wr_vecnames",
            "set wr_singlescale", *B.two_tone_control(CUBIC_SETTLE_S), ".endc", ".end"]
    wd, _ = run("\n".join(deck) + "\n", "cubic", f"{pin:g}", tmp_path / f"p{pin:g}")
    t = read_table(wd / "tran.txt", "cubic", f"{pin:g}")
    return {"pin_dBm": pin, **B.tone_levels(t["time"], t["v(out)"], CUBIC_SETTLE_S)}


@pytest.mark.parametrize("iip3_dbm", [-10.0, -20.0])
def test_iip3_of_a_known_cubic(tmp_path, iip3_dbm):
    """v(out) = A1 v + A3 v^3 with v = EMF/2: A_ip3^2 = 4/3 A1/|A3| at v, available power
    P = (2 A_ip3)^2 / (8 * 50 ohm). The bench's processing finds it within 0.1 dB, slope 3."""
    a1 = 10.0
    a_ip3 = math.sqrt(10 ** (iip3_dbm / 10) * 1e-3 * 8 * 50) / 2
    a3 = -4 / 3 * a1 / a_ip3 ** 2
    lo, hi = iip3_dbm - 30, iip3_dbm - 25
    r = B.iip3_from(_cubic_levels(tmp_path, lo, a1, a3), _cubic_levels(tmp_path, hi, a1, a3))
    assert r["IIP3_dBm"] == pytest.approx(iip3_dbm, abs=0.1), r
    assert r["IIP3_lo_dBm"] == pytest.approx(r["IIP3_hi_dBm"], abs=0.05)   # memoryless: equal sides
    assert r["IM3_slope"] == pytest.approx(3.0, abs=0.05) and r["slope_ok"]
    assert r["gain_tone_dB"] == pytest.approx(20 * math.log10(a1), abs=0.05)


def test_iip3_reports_the_worse_im3_side():
    """IM3 2 dB higher on the lower side: the reported IIP3 is that side's (1 dB below the
    other), with that side's slope; the mean of the two sides would read 0.5 dB high."""
    a = {"pin_dBm": -40.0, "fund_lo": -20.0, "fund_hi": -20.0, "im3_lo": -78.0, "im3_hi": -80.0}
    b = {"pin_dBm": -35.0, "fund_lo": -15.0, "fund_hi": -15.0, "im3_lo": -63.5, "im3_hi": -65.0}
    r = B.iip3_from(a, b)
    assert r["IM3_worse_side"] == "lo"
    assert r["IIP3_dBm"] == pytest.approx(-40 + 58 / 2) and r["IIP3_hi_dBm"] == pytest.approx(-40 + 60 / 2)
    assert r["IM3_slope"] == pytest.approx(2.9) and r["IM3_slope_hi"] == pytest.approx(3.0)
    swapped = B.iip3_from(*({**x, "im3_lo": x["im3_hi"], "im3_hi": x["im3_lo"]} for x in (a, b)))
    assert swapped["IM3_worse_side"] == "hi" and swapped["IIP3_dBm"] == r["IIP3_dBm"]


# --- bandwidth: interpolated edges ---------------------------------------------------------
def test_band_edges_interpolate_between_samples():
    """A tank-like response on the short form's 20 MHz grid: both -3 dB edges within 1 MHz
    of the closed form, where the outermost samples inside were up to a step short."""
    f = np.linspace(0.1e9, 5e9, 246)
    f0, half = 2.4537e9, 0.1893e9
    g = 20 - 10 * np.log10(1 + ((f - f0) / half) ** 2)   # -3.01 dB at f0 +/- half
    edge = half * math.sqrt(10 ** 0.3 - 1)
    lo, hi = B.band_edges(f, g)
    assert lo == pytest.approx(f0 - edge, abs=1e6) and hi == pytest.approx(f0 + edge, abs=1e6)
    assert math.isnan(B.band_edges(f, -f)[0])           # peak at the sweep start: no lower edge


def _fine_edges(s: B.Setup) -> tuple[float, float]:
    """-3 dB edges of a 1 MHz ac sweep, nearest sample to the crossing (no interpolation)."""
    ctl = ["ac lin 1201 1.8g 3.0g", "wrdata fine.txt vm(out)"]
    wd, _ = run(B._deck(s, ["Vs vs 0 dc 0 ac 1", "Rs vs p1 50"], [f"Cl out 0 {B.C_NEXT}"], ctl),
                "ac_fine", s.name)
    t = read_table(wd / "fine.txt")
    f, g = t["frequency"], 20 * np.log10(t["vm(out)"])
    inside = f[g >= g.max() - 3]
    return float(inside.min()), float(inside.max())


@pytest.mark.parametrize("block,corner", [("cr_lm", Corner("ss", 85.0, 1.08)), ("cs_ld", TT)])
def test_bandwidth_within_1pct_of_a_fine_sweep(block, corner):
    s = B.Setup(block, corner, tag="bw")
    g = B.gain_noise(s)
    lo, hi = _fine_edges(s)
    assert g["BW_3dB_MHz"] == pytest.approx((hi - lo) / 1e6, rel=0.01), (g["BW_3dB_MHz"], lo, hi)
    assert g["f_3dB_lo_GHz"] == pytest.approx(lo / 1e9, abs=2e-3)
    assert g["f_3dB_hi_GHz"] == pytest.approx(hi / 1e9, abs=2e-3)


# --- noise shares --------------------------------------------------------------------------
def test_noise_shares_are_power_fractions():
    """At 290 K the source resistor's share of the output noise power is 1/F; every device's
    share adds to 1. (ngspice's per-device figures are rms volts: their plain sum gave the
    source 33 % where it is 56 %.)"""
    g = B.gain_noise(B.Setup("cs_ld", Corner("tt", T0_C, 1.2), tag="t0"))
    nz = g["noise"]
    assert nz["sum_all"] == pytest.approx(1.0, abs=0.01)
    assert sum(nz["shares"].values()) == pytest.approx(nz["sum_all"], rel=1e-9)
    # 1/F over the band: F(f) weighted by the source's own output noise, which goes as gain^2
    fb = np.array(g["curves"]["f_band"])
    gain2 = 10 ** (np.interp(fb, g["curves"]["f"], g["curves"]["gain_dB"]) / 10)
    F = 10 ** (np.array(g["curves"]["NF_dB"]) / 10)
    inv_f = np.trapezoid(gain2, fb) / np.trapezoid(F * gain2, fb)
    assert nz["shares"]["rs"] == pytest.approx(inv_f, rel=0.01)


# --- the mirror in use ---------------------------------------------------------------------
def test_mirror_users_and_their_rows():
    """Every block that instantiates the mirror is a user, and the mirror's datasheet holds
    its ratio and compliance where that user sets the output."""
    users = B.mirror_users()
    assert set(users) == {b for b in netlist.BLOCK_NAMES
                          if any(d.kind == B.MIRROR for d in netlist.devices(b))} and users
    measures = {r["measure"] for r in spec.load(B.MIRROR)["parameters"]}
    for u in users:
        assert {f"ratio_in_{u}", f"comp_margin_in_{u}_V"} <= measures, u


def test_mirror_in_use_voltage_and_ratio(tmp_path):
    """The output voltage the mirror bench reads in each LNA is the node its op table implies
    (both LNAs: their MB diode's VGS), and the ratio read off the
    sweep there matches a separate .op with the output held at that voltage."""
    c = Corner("ss", 85.0, 1.08)
    fig = B.mirror(B.Setup(B.MIRROR, c, tag="use"))
    ops = {b: B.op(B.Setup(b, c, tag="use"))["devices"] for b in ("cs_ld", "cr_lm")}
    assert fig["V_use_cs_ld"] == pytest.approx(ops["cs_ld"]["xmb"]["vgs"], abs=2e-3)
    assert fig["V_use_cr_lm"] == pytest.approx(ops["cr_lm"]["xmb"]["vgs"], abs=2e-3)
    for u in ("cs_ld", "cr_lm"):
        v = fig[f"V_use_{u}"]
        deck = [f"* ratio at {v}", *c.lib_lines(), f".temp {c.temp_c}", netlist.render(B.MIRROR),
                f"Xm vdd iref iout 0 {B.MIRROR}", f"Vdd vdd 0 {c.vdd}", f"Iref iref 0 {B.IREF}",
                f"Vout iout 0 {v!r}", ".control", B.control_header(), "op",
                "print i(vout) > i.txt", ".endc", ".end"]
        wd, _ = run("\n".join(deck) + "\n", "mirror_op", u, tmp_path / u)
        ratio = float((wd / "i.txt").read_text().split("=")[-1].split()[0]) / B.IREF
        assert fig[f"ratio_in_{u}"] == pytest.approx(ratio, rel=2e-3), u
    assert fig["V_comp_min"] <= fig["V_use_cs_ld"] <= fig["V_comp_max"]


def test_compliance_edges_interpolate():
    """A ratio falling by 3 per volt from 5 at 0.8 V crosses 5 % at 0.8833 V, between the
    10 mV steps' samples; a range that reaches the sweep end ends there."""
    v = np.round(np.arange(0, 1.2001, 0.01), 6)
    ratio = np.where(v < 0.8, 5.0, 5.0 - 3.0 * (v - 0.8))
    lo, hi = B.compliance_edges(v, ratio, 5.0)
    assert lo == 0.0 and hi == pytest.approx(0.8 + 0.25 / 3, abs=1e-9)
    ratio2 = np.where(v < 0.8, 5.0, 5.0 - 0.5 * (v - 0.8) - 5.0 * (v - 0.8) ** 2)
    hi2 = B.compliance_edges(v, ratio2, 5.0)[1]
    assert abs(5.0 - float(np.interp(hi2, v, ratio2))) / 5 == pytest.approx(B.RATIO_TOL, abs=2e-4)


# --- stability over the models' validity, the FOMs -------------------------------------
def test_stability_band_is_the_models_validity():
    """mu, K and |Delta| are swept where the fixed-frequency loss models hold, and the
    datasheets state that same band."""
    lo, hi = passives.validity_band()
    assert (lo, hi) == (passives.F_REF / 4, passives.F_REF * 4)
    text = f"{lo / 1e9:.2f}-{hi / 1e9:.1f} GHz"
    for b in flow.LNAS:
        rows = {r["measure"]: r for r in spec.load(b)["parameters"]}
        for m in ("mu_min", "K_min", "delta_max"):
            assert text in rows[m]["description"] and text in rows[m]["brief"], (b, m)


def test_stability_figures_agree(ci_results):
    """mu > 1 exactly when K > 1 and |Delta| < 1; all three come from one sweep."""
    for b in flow.LNAS:
        for (view, corner), fig in ci_results[b].items():
            if view == "schematic":
                assert fig["stability_band_GHz"] == pytest.approx([x / 1e9 for x in passives.validity_band()])
                assert (fig["mu_min"] > 1) == (fig["K_min"] > 1 and fig["delta_max"] < 1), (b, corner)


def test_fom_uses_the_measured_f0_and_both_gains(ci_results):
    for b in flow.LNAS:
        f = ci_results[b][("schematic", "tt_27C_1.2V")]
        F = 10 ** (f["NF_f0_dB"] / 10)
        for key, gain in (("FOM", f["gain_tone_dB"]), ("FOM_50", f["S21_f0_dB"])):
            want = 10 ** ((f["IIP3_dBm"] + gain) / 10) * f["f_peak_GHz"] / ((F - 1) * f["P_mW"])
            assert f[key] == pytest.approx(want, rel=1e-12), (b, key)
        assert f["FOM"] / f["FOM_50"] == pytest.approx(10 ** ((f["gain_tone_dB"] - f["S21_f0_dB"]) / 10))
