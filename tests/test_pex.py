"""Parasitic extraction (klayout-pex 2.5D RC) of every block, the inductor stitched back in,
the extracted netlists simulated, and the open cascode gate caught by the extracted gain.

Extractions are cached in build/pex by layout digest (olta.verify.pex.run), so a flow
that already extracted the same layouts makes these tests cheap; cold, they take about
5 min on 2 cores (bias_mirror ~25 s, cr_lm ~60 s, cs_ld ~70 s, the faulted cs_ld ~70 s)."""
from pathlib import Path

import pytest

from olta import benches as B
from olta import pdk, spec
from olta.layout.blocks import build
from olta.netlist import parse
from olta.verify import pex
from olta.verify.pexnet import KpexNetlist, components, net_parasitics, resistance

BLOCKS = ("bias_mirror", "cs_ld", "cr_lm")


@pytest.fixture(scope="module")
def extracted() -> dict[str, tuple[str, dict]]:
    """block -> (bench netlist, run info); layouts rebuilt from the one source."""
    pex.setup()
    out = {}
    for b in BLOCKS:
        pex.run(b, build(b))
        out[b] = (pex.netlist_for(b), pex.info(b))
    return out


def _subckt_line(text: str, block: str) -> list[str]:
    return [ln.split()[2:] for ln in text.splitlines() if ln.startswith(f".subckt {block} ")][0]


@pytest.mark.parametrize("block", BLOCKS)
def test_extraction_has_parasitics_and_schematic_pins(block, extracted):
    text, info = extracted[block]
    for view in ("full", "reduced"):
        assert info["stats"][view]["Cext"] > 0 and info["stats"][view]["Rext"] > 0, info["stats"]
    assert _subckt_line(text, block) == parse(block).pins
    assert "* unassigned MOS fingers: 0" in text, "a MOS finger fits no schematic device"


def test_inductor_geometry_from_the_kit_extraction(extracted):
    ind = extracted["cs_ld"][1]["inductors"]
    assert len(ind) == 1 and ind[0]["lvs_match"], ind
    sch = [d for d in parse("cs_ld").devices if d.kind == "inductor"][0].params
    m = ind[0]["model_m"]
    assert m["nr"] == int(sch["nr"])
    for k, ref in (("w", sch["w"]), ("s", sch["s"]), ("d_outer", sch["d"])):
        assert abs(m[k] / ref - 1) < 2e-3, (k, m[k], ref)


def test_inductor_leads_carry_r_and_c(extracted):
    """The lead ends (the cut) are nodes of the vdd / out RC networks: R from them to the
    block pin and to the tank capacitor CD, and C on their nets, nothing shorted."""
    info = extracted["cs_ld"][1]
    kn = KpexNetlist.read(Path(info["raw"]))
    comp = components(kn)
    la, lb = info["inductors"][0]["ports"]
    ld = [d for d in parse("cs_ld").devices if d.name == "LD"][0]
    cd = [e for e in kn.elements if e.kind == "cap_cmim" and {comp[n] for n in e.nodes} == {comp[la], comp[lb]}]
    assert len(cd) == 1, "tank capacitor CD not found between the two inductor nets"
    for port, pin in ((la, ld.nodes[0]), (lb, ld.nodes[1])):
        p = net_parasitics(kn, port)
        assert pin in p["net"].split("|") and p["n_R"] > 0 and p["C_fF"] > 0, p
        assert resistance(kn, port, pin) > 0.1
        plate = [n for n in cd[0].nodes if comp[n] == comp[port]][0]
        assert resistance(kn, port, plate) > 0.1
    text = extracted["cs_ld"][0]
    assert any(ln.split()[:3] == ["XLD", la, lb] for ln in text.splitlines()), "inductor model not stitched"


def test_extracted_mirror_simulates(extracted):
    r = B.mirror(B.Setup("bias_mirror", pdk.TT, dut_netlist=extracted["bias_mirror"][0], tag="extracted"))
    assert abs(r["ratio"] / 5 - 1) < 0.05, r["ratio"]


def test_open_cascode_gate_fails_extracted_gain(tmp_path, extracted):
    """Planted fault end to end: layout with M2's gate stub missing -> extraction -> benches ->
    checker: the gain row fails on a measured value, and the gain is well below the good
    layout's extracted gain (so the test tells the fault apart even while the good layout's
    extracted gain itself is short of the limit)."""
    good = B.gain_noise(B.Setup("cs_ld", pdk.TT, dut_netlist=extracted["cs_ld"][0], tag="extracted"))
    gds = build("cs_ld", tmp_path, fault="open_cascode_gate")
    ex = pex.extract(gds, "cs_ld", tmp_path / "pex")
    s = B.Setup("cs_ld", pdk.TT, dut_netlist=ex.netlist.read_text(), tag="fault_open_cascode_gate")
    fig = B.gain_noise(s) | B.sp(s)
    rows = {c.parameter: c for c in spec.check("cs_ld", {("extracted", "tt"): fig})}
    gain = rows["gain"]
    assert gain.value is not None and not gain.passed, gain
    assert gain.value < good["gain_min_dB"] - 3.0, (gain.value, good["gain_min_dB"])


def test_resize_changes_only_the_named_passive(extracted):
    """Back-annotated tuning: CD_W resized on the extracted cs_ld netlist changes the one
    drawn MIM of Cd and nothing else; an ambiguous or non-passive knob is refused."""
    from olta.netlist import load_params
    from olta.verify.pexnet import resize
    from olta import OltaError
    text = extracted["cs_ld"][0]
    p = load_params("cs_ld")
    new = resize(text, "cs_ld", {"CD_W": p["CD_W"] * 0.9})
    diff = [(a, b) for a, b in zip(text.splitlines(), new.splitlines()) if a != b]
    assert len(diff) == 1 and "cap_cmim" in diff[0][1], diff
    assert f"w={p['CD_W'] * 0.9:.6g}" in diff[0][1] and f"w={p['CD_W']:.6g}" not in diff[0][1]
    assert resize(text, "cs_ld", {"LG_OFF": 1e-9}) == text.rstrip("\n") + "\n"   # bench part only
    with pytest.raises(OltaError, match="cannot be resized"):
        resize(text, "cs_ld", {"M1_W": p["M1_W"] * 0.5})
    with pytest.raises(OltaError, match="ambiguous"):      # CG and CDEC are drawn the same size
        resize(extracted["cr_lm"][0], "cr_lm", {"CG_W": 20e-6})
