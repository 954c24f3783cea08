"""Schematic sign-off at the CI corners, Monte Carlo, checker, planted faults."""
import math

import pytest

from olta import OltaError, flow, rank, spec
from olta.benches import Setup, gain_noise, iip3, sp
from olta.netlist import BLOCK_NAMES
from olta.pdk import TT, Corner
from olta.tune import figures

import planted

BRIEF_ROWS = ("gain", "NF", "S11", "IIP3", "power", "mu")


def rows(block, results, view=None):
    res = {k: v for k, v in results.items() if view is None or k[0] == view}
    return spec.check(block, res)


def test_every_block_meets_every_row_at_ci_corners(ci_results):
    from olta.netlist import BLOCK_NAMES
    for b in BLOCK_NAMES:
        checks = rows(b, ci_results[b], "schematic") + rows(b, ci_results[b], "mmmc")
        assert checks, b
        assert not spec.gate(checks), (b, spec.gate(checks))     # failures only as listed in unmet.yaml
        corners = {c.corner for c in checks if c.view == "schematic"}
        assert corners == {c.name for c in flow.with_dies(b, flow.CI_CORNERS)}, (b, corners)
        assert len(corners) == (5 if b in flow.LNAS else 3)     # the LNAs' two spiral-error dies
        assert_rows_per_corner(b, checks, "schematic")


def assert_rows_per_corner(block, checks, view):
    """Every corner row at each PVT CI corner; at a spiral-error die every row but the two-tone's
    (flow.two_tone_runs: IIP3 and the IM3 slope run there in the documented sign-off only)."""
    from olta.benches import TWO_TONE_FIGURES
    rows = [r for r in spec.load(block)["parameters"] if spec.applies(r, view)]
    pvt = {c.name for c in flow.CI_CORNERS}
    for corner in {c.corner for c in checks if c.view == view}:
        got = sorted(c.parameter for c in checks if c.view == view and c.corner == corner)
        want = sorted(r["name"] for r in rows if corner in pvt or r["measure"] not in TWO_TONE_FIGURES)
        assert got == want, (block, view, corner, set(got) ^ set(want))


def test_cr_lm_gain_peaks_in_band_not_below(ci_results):
    """The output tank puts CR-LM's gain peak in the ISM band: without it the cascoded
    high-impedance output peaked below 0.5 GHz (the f0 row failed at every corner)."""
    for (view, corner), fig in ci_results["cr_lm"].items():
        if view == "schematic":
            f, g = fig["curves"]["f"], fig["curves"]["gain_dB"]
            low = max(gi for fi, gi in zip(f, g) if fi <= 1.0e9)
            assert fig["gain_peak_dB"] - low > 3, (corner, low, fig["gain_peak_dB"])


def test_verdict_from_numbers(ci_results):
    s = rank.summary("schematic")
    assert set(s) == {"cs_ld", "cr_lm"} and all(s[b]["view"] == "schematic" for b in s)
    v = rank.verdict(s)
    best = min(s, key=lambda b: (len(s[b]["fails"]), -s[b]["worst"]["FOM"]))
    assert v.startswith(f"Start from {best.upper().replace('_', '-')}")
    for b in s:
        f = s[b]["tt"]
        want = 10 ** ((f["IIP3_dBm"] + f["gain_tone_dB"]) / 10) * f["f_peak_GHz"] / ((10 ** (f["NF_f0_dB"] / 10) - 1) * f["P_mW"])
        assert f["FOM"] == pytest.approx(want)


REPEAT_RUNS = 3     # samples run again: each sample is repeatable on its own (flow.run_mc), so the
                    # first three stand for the twenty (issue 48: one fact, established once)


def test_mc_short_fixed_seed_repeatable(ci_results, monkeypatch):
    """The first REPEAT_RUNS samples of the CI MC of the mirror and CS-LD (seeds 1-3), run again
    by ngspice (no run taken from the cache), give the same figures to the last digit."""
    monkeypatch.setenv("OLTA_SIM_CACHE", "0")       # ngspice runs each sample again
    again = flow.run_mc(["bias_mirror", "cs_ld"], REPEAT_RUNS, 2, seed0=1, view="repeat")
    for b in ("bias_mirror", "cs_ld"):
        first = {k: v[:REPEAT_RUNS] for k, v in ci_results["mc"][b]["samples"].items()}
        assert again[b]["samples"] == first and again[b]["runs"] == REPEAT_RUNS
        assert ci_results["mc"][b]["runs"] == 20
    s = ci_results["mc"]["cs_ld"]["samples"]["gain_min_dB"]
    assert len(set(s)) > 10                      # mismatch really varies the samples
    assert ci_results["mc"]["bias_mirror"]["ratio_sigma_pct"] > 0.05


def test_nf_noise_vs_sp_cross_check():
    """NF from .noise at f0 against the NF vector of the .sp noise analysis (port 2 differs:
    the .sp output is a 50 ohm port, .noise a 100 fF load) -> agree within 0.5 dB."""
    from olta import benches as B
    s = Setup("cs_ld", TT, tag="nfx")
    nf_noise = gain_noise(s)["NF_f0_dB"]
    src = ["Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50"]
    load = [f"Cl out 0 {B.C_NEXT}", "Xcb2 out p2 cblock", "Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50"]
    wd, _ = B.run(B._deck(s, src, load, ["sp lin 3 2.449g 2.451g 1", "wrdata nf.txt real(NF)"]), "spnf", "tt")
    nf_sp = float(B.read_table(wd / "nf.txt")["real(NF)"][1])
    assert nf_sp == pytest.approx(nf_noise, abs=0.5)


def test_unmeasured_figure_fails():
    row = {"name": "gain", "measure": "gain_min_dB", "min": 15, "unit": "dB", "brief": ">= 15 dB"}
    assert not spec.check_one("cs_ld", "schematic", "tt", row, {"gain_min_dB": math.nan}).passed
    assert not spec.check_one("cs_ld", "schematic", "tt", row, {}).passed
    assert spec.check_one("cs_ld", "schematic", "tt", row, {"gain_min_dB": 15.5}).passed


def test_broken_netlist_names_bench_and_corner():
    s = Setup("cs_ld", Corner("ss", 85, 1.08), dut_netlist=".subckt cs_ld a b\nXbad a b nosuchmodel\n.ends\n", code=0)
    with pytest.raises(OltaError, match=r"ac_noise @ cs_ld/ss_85C_1.08V"):
        gain_noise(s)


@pytest.mark.parametrize("block,fault,finding,arg", planted.cases("schematic"))
def test_planted_half_width_input_fails_s11(block, fault, finding, arg, tmp_path, monkeypatch):
    """Each LNA's RF input transistor (CS-LD M1, CR-LM Mn) at half its width in a patched copy of
    its netlist (tests/faults/netlist/): the schematic S11 row fails at tt. The patch writes the
    width as a number, so the test first holds it to half the device's width in use (what its
    header says)."""
    from olta import netlist
    def input_w(sub):
        return [d.params["w"] for d in sub.devices if d.kind.startswith("sg13_lv") and d.nodes[1] == "rfin"]
    good = input_w(netlist.parse(block))
    planted.patched(planted.by_name(fault), tmp_path / "tree")
    planted.read_netlists_from(tmp_path, monkeypatch)
    assert input_w(netlist.parse(block)) == pytest.approx([w / 2 for w in good], rel=1e-9)
    checks = spec.check(block, {("schematic", "tt"): figures(block, {}, TT, tag=f"fault_{fault}")})
    row = next(c for c in checks if c.parameter == finding)
    assert row.value is not None and not row.passed, row


def test_mismatch_sample_35_converges_to_the_physical_point():
    """cs_ld mismatch sample 35 (setseed 35): a bare Newton operating point landed on a non-physical
    solution (0.3 A from 1.2 V, VDS ~ 70 V) and gave 8.6 dB gain in the 200-run MC; the
    benches start from gmin stepping, and a non-physical supply current is 'not measured'."""
    fig = flow.mc_figures("cs_ld", 35)
    assert 0.3 < fig["P_mW"] < 1.0 and fig["gain_min_dB"] > 15, fig
    from olta.benches import _plausible_idd
    from olta import NotMeasured
    with pytest.raises(NotMeasured, match="non-physical"):
        _plausible_idd(0.3, Setup("cs_ld", TT))


def test_peak_frequency_interpolates_between_samples():
    """f0 from the 20 MHz short sweep is refined by the parabola through the peak sample and
    its neighbours: a resonance between two samples is found to well under a step."""
    import numpy as np
    from olta.benches import peak_frequency
    f = np.linspace(0.1e9, 5e9, 246)
    for f0 in (2.4537e9, 2.561e9):
        g = 20 - 30 * np.log10(1 + ((f - f0) / 0.4e9) ** 2)     # a tank-like peak, not a parabola
        assert abs(peak_frequency(f, g, int(np.argmax(g))) - f0) < 2e6
    g = -f                                                       # peak at the sweep edge: the edge
    assert peak_frequency(f, g, 0) == f[0]


def _l_match_gamma(y_aim: complex, y_load: complex) -> float:
    """|S11| from 50 ohm of y_load behind the shunt-B / series-X L-match that matches y_aim."""
    g, b0 = y_aim.real, y_aim.imag
    b = -b0 + math.sqrt(g / 50 - g * g)            # Re(1 / (y_aim + jB)) = 50 ohm
    x = -(1 / (y_aim + 1j * b)).imag
    z = 1 / (y_load + 1j * b) + 1j * x
    return abs((z - 50) / (z + 50))


def test_view_distance_is_the_s11_on_the_other_views_match():
    """A die (y2) on the L-match made for another (y1) shows |S11| = view_distance(y1, y2), and a
    common on-chip shunt C added to both leaves it unchanged (Csh cannot absorb layout C)."""
    from olta.benches import F0, view_distance
    w = 2 * math.pi * F0
    y1, y2 = 1 / 1837 + 1j * w * 219e-15, 1 / 1180 + 1j * w * 308e-15
    assert _l_match_gamma(y1, y1) < 1e-9
    rho = view_distance(y1, y2)
    assert _l_match_gamma(y1, y2) == pytest.approx(rho, rel=1e-9)
    dc = 1j * w * 150e-15
    assert view_distance(y1 + dc, y2 + dc) == pytest.approx(rho, rel=1e-12)
    assert view_distance(y1, y1 * 1.3) > 0.1      # a real change is seen


def test_shared_match_gamma_is_the_best_any_l_match_does_for_two_dies():
    """Over a grid of match targets, the best worst-of-two |S11| meets the closed form and never
    beats it (the bound the report uses against CR-LM)."""
    import numpy as np
    from olta.benches import F0, shared_match_gamma, view_distance
    w = 2 * math.pi * F0
    y1, y2 = 1 / 1837 + 1j * w * 219e-15, 1 / 1180 + 1j * w * 308e-15
    bound = shared_match_gamma(view_distance(y1, y2))
    best = min(max(_l_match_gamma(complex(g, b), y1), _l_match_gamma(complex(g, b), y2))
               for g in np.geomspace(1 / 3000, 1 / 600, 120) for b in np.linspace(2e-3, 6e-3, 120))
    assert bound <= best + 1e-9
    assert best == pytest.approx(bound, abs=0.01)


def test_input_network_sees_a_planted_input_capacitor():
    """The 0 V probe reads the block's own input: 50 fF planted on CR-LM's rfin inside the block
    shows as +50 fF of Cin (parallel equivalent at f0) with Rin and A unchanged."""
    from olta import netlist
    code = 32          # both at one code: the planted C moves f0, and so the die's own trim
    base = gain_noise(Setup("cr_lm", tag="pin_base", code=code))
    txt = netlist.render("cr_lm").replace(".ends cr_lm", "Cplant rfin vss 50f\n.ends cr_lm")
    planted = gain_noise(Setup("cr_lm", dut_netlist=txt, tag="pin_plant", code=code))
    assert planted["Cin_par_fF"] - base["Cin_par_fF"] == pytest.approx(50.0, abs=1.0)
    assert planted["Rin_par_ohm"] == pytest.approx(base["Rin_par_ohm"], rel=0.02)
    assert planted["A_stage"] == pytest.approx(base["A_stage"], rel=0.02)


# test_two_tone_settles_in_its_stated_time: moved to olta.validate (settle/<lna>), run by make validate; CI holds its digest (tests/test_validation.py)


def _two_tone_figs(iip3_dbm: float, slope: float) -> dict:
    return {"IIP3_dBm": iip3_dbm, "IM3_slope": slope}


@pytest.mark.parametrize("d_iip3,d_slope,ok", [
    (+0.0099, 0.0099, True), (-0.0099, -0.0099, True),     # IIP3 within 0.01 dB either way, slope within 0.01
    (+0.0101, 0.0, False),                                   # IIP3 higher after the settling: never the safe side
    (-0.0999, 0.0199, True), (-0.1001, 0.0, False),         # lower by at most 0.1 dB, its slope within 0.02
    (0.0, 0.0101, False), (0.0, -0.0101, False), (-0.05, 0.0201, False), (-0.05, -0.0201, False)])
def test_settle_rule_just_inside_passes_just_past_fails(d_iip3, d_slope, ok):
    """validate.settle_rule (the settle row's rule): the two-tone after the stated settling
    against after twice it, each figure just inside and just past its tolerance on each side."""
    from olta import validate as V
    longer = _two_tone_figs(-5.0, 2.95)
    got = V.settle_rule(_two_tone_figs(-5.0 + d_iip3, 2.95 + d_slope), longer)
    assert (got == []) is ok, got


@pytest.mark.parametrize("garble", [lambda d: d.pop("IIP3_dBm"), lambda d: d.__setitem__("IM3_slope", math.nan),
                                    lambda d: d.__setitem__("IIP3_dBm", None)])
@pytest.mark.parametrize("side", (0, 1))
def test_settle_rule_refuses_missing_or_garbled_figures(garble, side):
    from olta import validate as V
    pair = [_two_tone_figs(-5.0, 2.95), _two_tone_figs(-5.0, 2.95)]
    garble(pair[side])
    assert V.settle_rule(*pair), "a missing or garbled figure passed"


def test_a_settle_row_that_cannot_run_fails_alone(monkeypatch):
    """validate's settle runner (no simulation: each LNA's check replaced): an OltaError in one
    LNA's check fails that row with its message; the other row keeps its result."""
    from olta import validate as V

    def check(block):
        if block == "cr_lm":
            raise OltaError("made up: no two-tone settling time")
        return True, "made up"
    monkeypatch.setattr(V, "settle_check", check)
    got = V._settle(2)
    assert got["settle/cs_ld"] == (True, "made up")
    assert got["settle/cr_lm"] == (False, "OltaError: made up: no two-tone settling time")
