"""Hand sizing: the paper's own numbers, a hand-checked case, the CLI contract, bad input."""
import json
import math

import pytest

from conftest import ROOT, olta
from olta import OltaError, sizing

PAPER = ROOT / "tests" / "fixtures" / "paper65.yaml"
CASE1 = ROOT / "tests" / "cases" / "hand_case1.yaml"
CONTRACT = ("Rin_fet", "wT", "C_pad", "Cg_total", "Lg", "Cd_total")


def rel(a, b):
    return abs(a / b - 1)


def test_paper_numbers_within_half_percent():
    r = sizing.size("cs-ld", sizing.load_input(PAPER))
    # seed 000 section IV: 486.14 ohm, 90.63 fF, 40.77 nH, 422 fF (wT: 77.37 GHz * 2 pi; the
    # paper's "4.86e10 rad/s" is a typo for 4.86e11, its own Fi = 77.37 GHz says so)
    for key, want in (("Rin_fet", 486.1), ("C_pad", 90.63e-15), ("Lg", 40.77e-9), ("Cd_total", 422e-15),
                      ("wT", 2 * math.pi * 77.37e9)):
        assert rel(r[key], want) < 0.005, (key, r[key], want)
    assert rel(r["Cg_total"], 101e-15) < 0.005


def test_hand_checked_case():
    r = sizing.size("cs-ld", sizing.load_input(CASE1))
    w0 = 2 * math.pi * 2.45e9
    assert rel(r["wT"], 1e11) < 1e-9
    assert rel(r["Rin_fet"], 100.0) < 1e-9
    assert rel(r["C_pad"], 100e-15) < 1e-9
    assert rel(r["Cg_total"], 200e-15) < 1e-9
    assert rel(r["Lg"], 1 / (w0 ** 2 * 200e-15) - 1e-9) < 1e-9
    assert rel(r["Lg"], 20.099e-9) < 1e-3
    assert rel(r["Cd_total"], 843.96e-15) < 1e-3


def test_step6_reproduces_paper_rd_total():
    """Seed step 6: Rd_total = 308 ohm for 20 dB with its Vout/Vs gain; ours is Vout/(Vs/2),
    so the same tank gives 6 dB more and needs half the resistance for 20 dB."""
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
    (("size", "lna-x", "--input", "tests/fixtures/paper65.yaml"), "unknown topology"),
    (("size", "cs-ld", "--input", "tests/cases/nonexistent.yaml"), "not found"),
])
def test_bad_input_one_line_error(args, needle):
    rc, out, err = olta(*args)
    assert rc != 0
    lines = [ln for ln in err.splitlines() if ln.strip()]
    assert len(lines) == 1 and needle in lines[0], err


def test_no_kit_found():
    rc, out, err = olta("char", env={"PDK_ROOT": "/nonexistent"})
    assert rc != 0
    assert "kit not found" in err and len(err.strip().splitlines()) == 1


def test_negative_rin_is_refused():
    with pytest.raises(OltaError):
        sizing.step2_c_pad(gm=1e-3, Cgs=100e-15, Ls=1e-9, Rs=50.0)   # Rin_fet = 10 ohm < 50
