"""The extracted netlist at cmax_rmax (olta.verify.pexrc): the kit's high-resistance corner
factors, each resistor's factor by its layers, every C +20 %, each spiral rebuilt at the
maximum sheet R; an input that is not an extracted LNA netlist fails."""
import re

import pytest

from olta import OltaError
from olta import passives as P
from olta.pdk import pdk_root
from olta.verify import pexrc


def _tech_value(section_mark: str, key: str) -> float:
    """A value read straight from Magic's tech text: the first `resist (allmK)/metalK` or
    `contact K` line after the section's comment line."""
    text = (pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    rest = text[text.index(section_mark):]
    m = re.search(rf"^\s*(?:resist \(all\w+\)/{key}|contact {key})\s+([\d.]+)", rest, re.M)
    return float(m.group(1))


@pytest.mark.parametrize("key,typ,hi", [("metal7", 11, 15), ("metal6", 18, 21), ("metal1", 110, 135),
                                        ("via1", 9000, 20000), ("via6", 1100, 2200), ("pc", 15000, 20000)])
def test_corner_factors_are_the_kits(key, typ, hi):
    assert _tech_value("variants (),(lvs)", key) == typ
    assert _tech_value("# High-end corner resistances", key) == hi
    assert pexrc.factor(key) == pytest.approx(hi / typ)


@pytest.mark.parametrize("a,b,keys", [
    ("Metal1", "Metal1", ["metal1"]), (None, "Metal3", ["metal3"]), ("TopMetal2", None, ["metal7"]),
    ("GatPoly", "Metal1", ["pc", "metal1"]), ("Metal1", "Metal2", ["metal1", "metal2", "via1"]),
    ("Metal2", "Metal1", ["metal1", "metal2", "via1"]), ("nSD", "Metal2", ["alldiffcont", "metal1", "metal2", "via1"]),
    ("nSD", "nSD", []), ("GatPoly", "GatPoly", []), ("MIM", "MIM", []), (None, None, [])])
def test_resistor_factor_by_its_layers(a, b, keys):
    """One metal: its factor; a net's own node: the other's; across layers: the largest of
    every metal and cut between them, whichever end is named first; poly, diffusion: 1."""
    want = max((pexrc.factor(k) for k in keys), default=1.0)
    assert pexrc.r_factor(a, b) == pytest.approx(want)


SPIRAL = P.SpiralGeometry(10e-6, 2e-6, 300e-6, 5, stack=True, shield=True)
NETLIST = (P.inductor_subckt("ind_x_LD_ext", SPIRAL) + ".subckt x a b vss\n"
           "XLD a b vss ind_x_LD_ext\n"
           "Rred_1 a_P1_Metal1 a__2_Metal1 10\n"
           "Rred_2 a__2_Metal1 a__3_Metal2 10\n"
           "Rred_3 b b_P0_nSD 10\n"
           "Cred_1 a vss 4.0e-05f\n"
           "Cred_2 b vss 2e-15\n"
           "xm1 a b vss vss sg13_lv_nmos w=2e-05 l=1.3e-07 ng=10 rfmode=1\n"
           ".ends x\n")


def _line(text: str, name: str) -> list[str]:
    return next(l.split() for l in text.splitlines() if l.split()[:1] == [name])


def test_scaled_netlist_by_hand():
    out = pexrc.scaled(NETLIST)
    assert out.startswith("* cmax_rmax")
    assert float(_line(out, "Rred_1")[3]) == pytest.approx(10 * pexrc.factor("metal1"), rel=1e-5)
    assert float(_line(out, "Rred_2")[3]) == pytest.approx(10 * pexrc.factor("via1"), rel=1e-5)
    assert float(_line(out, "Rred_3")[3]) == pytest.approx(10.0)
    assert float(_line(out, "Cred_1")[3]) == pytest.approx(4.0e-20 * 1.2, rel=1e-5)
    assert float(_line(out, "Cred_2")[3]) == pytest.approx(2.4e-15, rel=1e-5)
    assert _line(out, "xm1") == _line(NETLIST, "xm1")                  # the kit's devices untouched
    m = P.spiral_model(SPIRAL, rsh={"tm2": 0.015, "tm1": 0.021})
    assert float(_line(out, "R1")[3]) == pytest.approx(m.Rs, rel=1e-5)
    assert float(_line(out, "R1")[3]) > float(_line(NETLIST, "R1")[3]) * 1.1
    assert float(_line(out, "COXA")[3]) == pytest.approx(float(_line(NETLIST, "COXA")[3]) * 1.2, rel=1e-5)
    assert out.count(".subckt ind_x_LD_ext") == 1 and out.count(".ends") == 2


@pytest.mark.parametrize("damage,words", [
    (lambda t: re.sub(r"(?m)^\* ind_x_LD_ext:.*\n", "", t), "0 spirals"),       # no spiral header
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("Cred")), "0 C"),
    (lambda t: t.replace("Rred_1 a_P1_Metal1 a__2_Metal1 10", "Rred_1 a_P1_Metal1 a__2_Metal1 ten"), "cannot read"),
    (lambda t: "", "0 R"),
])
def test_scaled_refuses_what_it_cannot_scale(damage, words):
    with pytest.raises(OltaError, match=words):
        pexrc.scaled(damage(NETLIST))
