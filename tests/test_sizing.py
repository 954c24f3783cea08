"""Hand sizing (olta.sizing): the figures of the design in LNA Design, round-input cases against
closed forms evaluated in Python, the CLI contract, bad input."""
import json
import math

import pytest

from conftest import ROOT, olta
from olta import OltaError, sizing

PAPER = ROOT / "tests" / "fixtures" / "lna_design_paper.yaml"
CASE1 = ROOT / "tests" / "cases" / "hand_case1.yaml"
CONTRACT = ("Rin_fet", "wT", "C_pad", "Cg_total", "Lg", "Cd_total")


def rel(a, b):
    return abs(a / b - 1)


def test_paper_numbers_within_half_percent():
    r = sizing.size("cs-ld", sizing.load_input(PAPER))
    # LNA Design, section IV steps 2, 3, 5: 486.14 ohm, 90.63 fF, 40.77 nH, 422 fF (wT: 77.37 GHz
    # * 2 pi; its step 2 "4.86e10 rad/s" is a typo for 4.86e11, its own Fi = 77.37 GHz says so)
    for key, want in (("Rin_fet", 486.1), ("C_pad", 90.63e-15), ("Lg", 40.77e-9), ("Cd_total", 422e-15),
                      ("wT", 2 * math.pi * 77.37e9)):
        assert rel(r[key], want) < 0.005, (key, r[key], want)
    assert rel(r["Cg_total"], 101e-15) < 0.005


def test_round_input_case_closed_forms():
    """Expected values: see the closed forms and the script note in hand_case1.yaml."""
    r = sizing.size("cs-ld", sizing.load_input(CASE1))
    w0 = 2 * math.pi * 2.45e9
    assert rel(r["wT"], 1e11) < 1e-9
    assert rel(r["Rin_fet"], 100.0) < 1e-9
    assert rel(r["C_pad"], 100e-15) < 1e-9
    assert rel(r["Cg_total"], 200e-15) < 1e-9
    assert rel(r["Lg"], 1 / (w0 ** 2 * 200e-15) - 1e-9) < 1e-9
    assert rel(r["Lg"], 20.099e-9) < 1e-3
    assert rel(r["Cd_total"], 843.99e-15) < 1e-3


def test_step6_reproduces_paper_rd_total():
    """LNA Design, section IV step 6: Rd_total = 308 ohm for 20 dB with its Vout/Vs gain; ours
    is Vout/(Vs/2), so the same tank gives 6 dB more and needs half the resistance for 20 dB."""
    r = sizing.size("cs-ld", sizing.load_input(PAPER))
    assert rel(2 * r["step6"]["Rd_total_needed"], 308) < 0.005


def test_cli_contract_json():
    for case in (PAPER, CASE1):
        rc, out, err = olta("size", "cs-ld", "--input", str(case), "--json")
        assert rc == 0, err
        d = json.loads(out)
        assert all(k in d for k in CONTRACT)
        assert d["defaults_used"]                    # defaults are stated, not hidden
    rc, out, err = olta("size", "cr-lm", "--input", str(CASE1), "--json")
    assert rc == 0, err
    assert "Lg" in json.loads(out)


@pytest.mark.parametrize("args, needle", [
    (("size", "cs-ld", "--input", "tests/cases/missing_key.yaml", "--json"), "misses key"),
    (("size", "cs-ld", "--input", "tests/cases/negative_L.yaml", "--json"), "must be positive"),
    (("size", "lna-x", "--input", "tests/fixtures/lna_design_paper.yaml"), "unknown topology"),
    (("size", "cs-ld", "--input", "tests/cases/nonexistent.yaml"), "not found"),
])
def test_bad_input_one_line_error(args, needle):
    rc, out, err = olta(*args)
    assert rc != 0
    lines = [ln for ln in err.splitlines() if ln.strip()]
    assert len(lines) == 1 and needle in lines[0], err


def test_no_kit_found():
    rc, out, err = olta("char", env={"PDK_ROOT": "/tmp/nokit"})
    assert rc != 0
    assert "kit not found" in err and len(err.strip().splitlines()) == 1


def test_negative_rin_is_refused():
    with pytest.raises(OltaError):
        sizing.step2_c_pad(gm=1e-3, Cgs=100e-15, Ls=1e-9, Rs=50.0)   # Rin_fet = 10 ohm < 50


CR_DEG = ROOT / "tests" / "cases" / "cr_lm_degenerated.yaml"


def test_degenerated_gate_closed_form():
    """Z = 1/(jw Cgs) + jw Ls + wT Ls: 10 mS, 100 fF, 1 nH at 2.45 GHz -> 100 - j634.2 ohm
    (computed in Python from this closed form: see cr_lm_degenerated.yaml)."""
    g = sizing.cr_lm_degenerated_gate(10e-3, 100e-15, 1e-9, 0.0, 2.45e9)
    assert g["Z_gate"].real == pytest.approx(100.0, rel=1e-9)
    assert g["Z_gate"].imag == pytest.approx(-634.2, abs=0.1)
    assert g["G"] == pytest.approx(100 / (100 ** 2 + 634.2 ** 2), rel=1e-3)
    # R_Ls adds to the real part in series
    assert sizing.cr_lm_degenerated_gate(10e-3, 100e-15, 1e-9, 7.0, 2.45e9)["R_series"] == pytest.approx(107.0)


def test_best_ls_maximises_the_gate_conductance():
    """Ls_best = 1/(w Cgs sqrt(wT^2 + w^2)) = 6.42 nH here, where G = G_max ~ w Cgs/2; less or
    more Ls gives less G (the bound that asks for a wider device, not more Ls)."""
    gm, cgs, f0 = 10e-3, 100e-15, 2.45e9
    b = sizing.cr_lm_ls_best(gm, cgs, f0)
    assert b["Ls_best"] == pytest.approx(6.42e-9, rel=2e-3)
    g = lambda ls: sizing.cr_lm_degenerated_gate(gm, cgs, ls, 0.0, f0)["G"]
    assert g(b["Ls_best"]) == pytest.approx(b["G_max"], rel=1e-9)
    assert g(0.8 * b["Ls_best"]) < b["G_max"] and g(1.25 * b["Ls_best"]) < b["G_max"]
    w = 2 * math.pi * f0
    assert b["G_max"] == pytest.approx(w * cgs / 2 * (1 + w * cgs / gm), rel=0.02)   # w Cgs/2, first order in w/wT


def test_cr_lm_input_target_split_between_degeneration_and_rf():
    """With Ls the degenerated gate gives G and Rf only the rest: (1 + A)/Rf + G = 1/R_in;
    the L-match then works onto R_in."""
    r = sizing.size("cr-lm", sizing.load_input(CR_DEG))
    deg, st = r["degeneration"], r["stage"]
    assert deg["G"] == pytest.approx(100 / (100 ** 2 + 634.2 ** 2), rel=1e-3)
    assert (1 + st["A_stage"]) / st["Rf"] + deg["G"] == pytest.approx(1 / 700.0, rel=1e-6)
    assert r["R_high"] == 700.0
    assert r["lmatch"]["Q_match"] == pytest.approx(math.sqrt(700 / 50 - 1))
    no_ls = sizing.size("cr-lm", {k: v for k, v in sizing.load_input(CR_DEG).items() if k != "Ls_n"})
    assert "degeneration" not in no_ls and no_ls["stage"]["Rf"] < st["Rf"]     # feedback does it all
    with pytest.raises(OltaError, match="degeneration alone"):
        sizing.size("cr-lm", sizing.load_input(CR_DEG) | {"R_in": 5000.0})
