"""Parasitic extraction (klayout-pex 2.5D RC) of every block, the inductor stitched back in,
the extracted netlists simulated, and the open cascode gate caught by the extracted gain.

Extractions are cached in build/pex by layout digest (olta.verify.pex.run), so a flow
that already extracted the same layouts makes these tests cheap; cold, they take about
5 min on 2 cores (bias_mirror ~25 s, cr_lm ~60 s, cs_ld ~70 s, the faulted cs_ld ~70 s)."""
from collections import defaultdict
from pathlib import Path

import pytest

from olta import benches as B
from olta import pdk, spec
from olta.netlist import BLOCK_NAMES, Device, parse
from olta.verify import pex
from olta.verify.pexnet import MOS, KpexNetlist, components, islands, net_parasitics, resistance

from conftest import PEX_FAULTS

BLOCKS = BLOCK_NAMES


def _cut(k: int):
    from olta.verify.pexcut import IndCut, IndPort
    return IndCut(k, None, [IndPort(pin, f"ind{k}_{pin}", "TopMetal2", None) for pin in ("LA", "LB")])


def _spiral(name: str, a: str, b: str, nr: int) -> Device:
    return Device(name, "inductor", [a, b, "vss"], {"w": 10e-6, "s": 2e-6, "d": 300e-6, "nr": nr})


TANK, SOURCE = _spiral("LO", "out", "xo", 4), _spiral("LS", "sn", "vss", 5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_inductor_cuts_matched_by_port_nets(order):
    """Cuts matched to their schematic inductors by the nets their ports land on, whatever
    the cuts' order in the layout; a port on a passive-only net (xo) is left open."""
    cuts = [_cut(k) for k in order]
    nets = {"ind0_LA": "out", "ind0_LB": None, "ind1_LA": "sn", "ind1_LB": "vss"}
    got = pex.match_inductors(cuts, [TANK, SOURCE], nets, lambda c, d: pytest.fail("nets suffice"))
    assert {c.index: (d.name, o) for c, d, o in got} == {0: ("LO", (0, 1)), 1: ("LS", (0, 1))}


def test_inductor_cut_drawn_the_other_way_round():
    nets = {"ind0_LA": "vss", "ind0_LB": "sn"}
    (_, d, o), = pex.match_inductors([_cut(0)], [SOURCE], nets, lambda c, d: True)
    assert d is SOURCE and o == (1, 0)


def test_inductor_cuts_on_unknown_nets_told_apart_by_geometry():
    """Ports on nets no pin or transistor names: the kit LVS of each cut against each
    candidate (here: cut k fits the spiral of nr = 4 + k) decides."""
    nets = {f"ind{k}_{p}": None for k in (0, 1) for p in ("LA", "LB")}
    fits = lambda c, d: int(d.params["nr"]) == 4 + c.index
    got = pex.match_inductors([_cut(1), _cut(0)], [TANK, SOURCE], nets, fits)
    assert {c.index: d.name for c, d, _ in got} == {0: "LO", 1: "LS"}


def test_inductor_cuts_ambiguous_or_unmatched_fail():
    from olta import OltaError
    nets = {f"ind{k}_{p}": None for k in (0, 1) for p in ("LA", "LB")}
    twin = _spiral("LS", "sn", "vss", 4)                  # the tank's geometry: nothing tells them apart
    with pytest.raises(OltaError, match="2 assignments"):
        pex.match_inductors([_cut(0), _cut(1)], [TANK, twin], nets, lambda c, d: True)
    wrong = {"ind0_LA": "rfin", "ind0_LB": "vss"}          # a lead on a net no spiral has
    with pytest.raises(OltaError, match="0 assignments"):
        pex.match_inductors([_cut(0)], [SOURCE], wrong, lambda c, d: True)


@pytest.fixture(scope="module")
def extracted(extractions) -> dict:
    """block -> (bench netlist, run info); (block, fault) -> (its netlist, None): the session's
    extractions (conftest.extractions)."""
    out = {b: (pex.netlist_for(b), pex.info(b)) for b in BLOCKS}
    out |= {k: (extractions[k].read_text(), None) for k in PEX_FAULTS}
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


@pytest.mark.parametrize("block", ("cs_ld", "cr_lm"))
def test_inductor_geometry_from_the_kit_extraction(block, extracted):
    """Every spiral's model takes the geometry the kit LVS extracts from its own cut, and that
    is its schematic inductor's."""
    ind = extracted[block][1]["inductors"]
    sch = {d.name: d.params for d in parse(block).devices if d.kind == "inductor"}
    assert sorted(i["device"] for i in ind) == sorted(sch) and all(i["lvs_match"] for i in ind), ind
    for i in ind:
        m, ref = i["model_m"], sch[i["device"]]
        assert m["nr"] == int(ref["nr"])
        assert (m["stack"], m["shield"]) == (bool(ref.get("stack", 0)), bool(ref.get("shield", 0))), i
        for k, r in (("w", ref["w"]), ("s", ref["s"]), ("d_outer", ref["d"])):
            assert abs(m[k] / r - 1) < 2e-3, (i["device"], k, m[k], r)


@pytest.mark.parametrize("block", ("cs_ld", "cr_lm", "bias_mirror"))
def test_gate_resistance_counted_once(block, extracted):
    """One gate's R, counted once: every MOS runs the kit's RF model (rfmode=1, which holds the
    gate electrode's R), and no resistor of the full converted netlist joins a transistor's gate
    node to a GatPoly island that reaches that gate alone (kpex's poly of that electrode is
    shorted into the gate node by olta.verify.pexnet.gate_poly); an island reaching two or more
    gates (the mirror's shared iref poly, the bank switches' code poly) is interconnect between
    devices and stays. The LNAs' signal devices (gates on rfin, gp, vdd, vcn, vcp) keep no gate
    poly. The gate node still reaches its net through the poly contacts (resistors to Metal1).
    A stitched sub-block's resistors (the bank's, merged into m= devices for the stitch, where its
    instances' shared code-line poly reaches one gate node) are left out: its switch gates are
    DC code lines."""
    _gate_r_once(block, extracted[block][1])


def test_gate_resistance_check_fails_planted_poly_and_garbled_netlist(extracted, tmp_path):
    """The check above on copies of CS-LD's full extracted netlist: one 40 ohm GatPoly resistor
    planted on M1's gate (a poly island of that gate alone) fails it; so does a copy with its
    MOS lines gone."""
    info = extracted["cs_ld"][1]
    text = Path(info["full"]).read_text()
    gate = next(ln.split()[2] for ln in text.splitlines() if ln.lower().startswith("xm1 "))
    planted = tmp_path / "planted.sp"
    planted.write_text(text.replace(".ends", f"Rplanted {gate} {gate}_x_GatPoly 40\n.ends", 1))
    with pytest.raises(AssertionError, match="Rplanted"):
        _gate_r_once("cs_ld", info | {"full": str(planted)})
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("\n".join(ln for ln in text.splitlines() if not any(m in ln for m in MOS)))
    with pytest.raises(AssertionError):
        _gate_r_once("cs_ld", info | {"full": str(garbled)})


def _gate_r_once(block: str, info: dict) -> None:
    """test_gate_resistance_counted_once's check on one extraction record (its 'full' netlist)."""
    kinds = pex.cut_subblocks(Path(info["gds"]), block)
    stitched = tuple(d.name.lower() + "_" for d in parse(block).devices if d.kind in kinds)
    lines = [ln.split() for ln in Path(info["full"]).read_text().splitlines() if ln and ln[0] in "xXR"]
    if stitched:
        lines = [t for t in lines if not (t[0][0] == "R" and all(n.lower().startswith(stitched) for n in t[1:3]))]
    mos = [t for t in lines if any(m in t for m in MOS)]
    assert mos and all("rfmode=1" in t for t in mos), [" ".join(t) for t in mos if "rfmode=1" not in t][:3]
    gates = {t[2] for t in mos}
    res = [t for t in lines if t[0].startswith("R")]
    poly_r = [t for t in res if all(n.endswith("_GatPoly") for n in t[1:3])]
    island = islands((t[1], t[2]) for t in poly_r)
    reach = defaultdict(set)
    for n, root in island.items():
        if n in gates:
            reach[root].add(n)
    own = [t for t in poly_r if {t[1], t[2]} & gates and len(reach[island[t[1]]]) == 1]
    assert not own, [" ".join(t) for t in own][:5]
    signal = {g for g in gates if g.split("_P")[0].split("__")[0] in SIGNAL_GATES}
    assert not [t for t in poly_r if {t[1], t[2]} & signal], sorted(signal)
    contacts = [t for t in res if {t[1], t[2]} & gates and any(n.endswith("_Metal1") for n in t[1:3])]
    assert contacts, "no gate reaches Metal1 through a resistor: the gate poly was not extracted"


SIGNAL_GATES = {"rfin", "gp", "vdd", "vcn", "vcp"}    # the LNAs' signal devices' gate nets


NOT_SHORTED_OHM = 0.1     # a lead end joined to its net's far node by less than this is taken as shorted


def _tank_caps(block: str, ind: Device) -> int:
    """Drawn MIMs of the schematic capacitors across the spiral's two nets (CS-LD's CD, CR-LM's CO)."""
    return sum(int(d.params.get("m", 1)) for d in parse(block).devices
               if d.kind == "cap_cmim" and set(d.nodes[:2]) == set(ind.nodes[:2]))


def _lead_ends(kn: KpexNetlist, comp: dict, port: str, net: str, tank: list) -> dict[str, str | set[str]]:
    """Where a spiral's lead current goes, on its schematic net: the block pin, the tank MIM's
    plate across the spiral, and, on a net with neither (a degenerated source), the source
    terminals of the transistor on it. name -> node (or node set)."""
    ends: dict[str, str | set[str]] = {}
    if net in parse(kn.name).pins:
        ends[f"pin {net}"] = net
    for cap in tank:
        ends[f"{cap.name} plate"] = [n for n in cap.nodes[:2] if comp[n] == comp[port]][0]
    if not ends:
        ends["transistor terminals"] = {n for e in kn.elements if e.kind in MOS
                                        for n in (e.nodes[0], e.nodes[2]) if comp.get(n) == comp[port]}
    return ends


@pytest.mark.parametrize("block", ("cs_ld", "cr_lm"))
def test_inductor_leads_carry_r_and_c(block, extracted):
    """Every spiral's lead ends (the cut) are nodes of their nets' RC networks: R from each to
    its net's far end (the block pin, the tank MIM's plate across the spiral; CR-LM's LS: sn
    to the Mn source terminals, vss to the vss pin) and C on each lead's net, nothing
    shorted; the geometry-tied model stitched between the two lead ends."""
    text, info = extracted[block]
    kn = KpexNetlist.read(Path(info["raw"]))
    comp = components(kn)
    sch = {d.name: d for d in parse(block).devices if d.kind == "inductor"}
    assert sorted(i["device"] for i in info["inductors"]) == sorted(sch) and all(i["lvs_match"] for i in info["inductors"])
    for ind in info["inductors"]:
        dev, ports = sch[ind["device"]], ind["ports"]
        tank = [e for e in kn.elements if e.kind == "cap_cmim" and {comp[n] for n in e.nodes[:2]} == {comp[p] for p in ports}]
        assert len(tank) == _tank_caps(block, dev), f"{dev.name}: tank capacitor not found across its leads"
        assert comp[ports[0]] != comp[ports[1]], f"{dev.name}: its two leads on one net"
        for port, net in zip(ports, dev.nodes[:2]):
            p = net_parasitics(kn, port)
            assert p["n_R"] > 0 and p["C_fF"] > 0, p
            ends = _lead_ends(kn, comp, port, net, tank)
            assert ends and all(ends.values()), (dev.name, net, ends)
            for what, node in ends.items():
                r = resistance(kn, port, node)
                print(f"{block} {dev.name} {net}: R lead end -> {what} {r:.3f} ohm, C on the net {p['C_fF']:.1f} fF")
                assert r > NOT_SHORTED_OHM, (dev.name, net, what, r)
        assert any(ln.split()[:3] == [f"X{dev.name}", *ports] for ln in text.splitlines()), "inductor model not stitched"


def test_extracted_mirror_simulates(extracted):
    r = B.mirror(B.Setup("bias_mirror", pdk.TT, dut_netlist=extracted["bias_mirror"][0], tag="extracted"))
    assert abs(r["ratio"] / 5 - 1) < 0.05, r["ratio"]


@pytest.mark.parametrize("block,fault", PEX_FAULTS, ids=[b for b, _ in PEX_FAULTS])
def test_open_cascode_gate_fails_extracted_gain(block, fault, extracted):
    """Planted fault end to end on both LNAs (tests/faults/layout/lna_open_cascode_gate.diff on a
    copy: the gate pad of the cascode over the RF input left off) -> extraction -> benches ->
    checker: the gain row fails on a measured value, and the gain is well below the good
    layout's extracted gain (so the test tells the fault apart even while the good layout's
    extracted gain itself is short of the limit)."""
    good = B.gain_noise(B.Setup(block, pdk.TT, dut_netlist=extracted[block][0], tag="extracted"))
    s = B.Setup(block, pdk.TT, dut_netlist=extracted[(block, fault)][0], tag=f"fault_{fault}")
    fig = B.gain_noise(s) | B.sp(s)
    rows = {c.parameter: c for c in spec.check(block, {("extracted", "tt"): fig})}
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


def _poly_case():
    """Two instances' gate electrodes as kpex draws them: instance A's two finger gates and its
    poly bar joined by GatPoly resistors, contacts to Metal1; instance B's gate on a poly strip
    that also reaches C's gate (one poly island, two gates)."""
    from olta.verify.pexnet import Element, Merged
    R = lambda name, a, b: Element(name, "R", [a, b], value="10")
    els = [R("R1", "g.P1.GatPoly", "g.$2.GatPoly"), R("R2", "g.P2.GatPoly", "g.$2.GatPoly"),
           R("R3", "g.$2.GatPoly", "g.$3.Metal1"), R("R4", "g.$3.Metal1", "g"),
           R("R5", "h.P1.GatPoly", "h.$4.GatPoly"), R("R6", "h.$4.GatPoly", "h.P2.GatPoly"),
           R("R7", "h.$4.GatPoly", "h.$5.Metal1")]
    kn = KpexNetlist("x", ["g", "h"], els)
    merged = [Merged("a", None, ["d", "g.P1.GatPoly", "s", "b"], 2), Merged("b", None, ["d", "h.P1.GatPoly", "s", "b"], 1),
              Merged("c", None, ["d", "h.P2.GatPoly", "s", "b"], 1)]
    return kn, merged, {"g.P2.GatPoly": "g.P1.GatPoly"}     # A's second finger's gate: merged onto the first


def test_gate_poly_shorted_into_its_gate_alone():
    """A's poly bar collapses into A's gate (the finger-to-bar resistors drop out); its contact to
    Metal1 and the metal stay; the island shared by B and C is kept whole (which gate would it
    join?), and no Metal1 node is ever collapsed."""
    from olta.verify.pexnet import gate_poly
    kn, merged, collapse = _poly_case()
    out = gate_poly(kn, merged, collapse)
    assert out == {"g.$2.GatPoly": "g.P1.GatPoly"}


def test_gate_poly_of_one_gate_or_none():
    """An island with one merged gate is that gate's (B's strip, C not a transistor); poly
    resistors on an island that holds no merged gate (an unassigned finger, a poly resistor's
    head) are not touched."""
    from olta.verify.pexnet import gate_poly
    kn, merged, collapse = _poly_case()
    assert gate_poly(kn, merged[1:2], {}) == {"h.$4.GatPoly": "h.P1.GatPoly", "h.P2.GatPoly": "h.P1.GatPoly"}
    assert gate_poly(kn, [], collapse) == {}


@pytest.mark.parametrize("bank_sizes", [(100, 200), (200, 100)])
def test_extraction_order_starts_sub_blocks_first(bank_sizes, tmp_path):
    """flow.extraction_order on CI's seven items (made-up GDS files, sizes in bytes; each LNA
    places its bank, as drawn): the banks first, the larger first; then each LNA and its planted
    copy, the LNA whose bank is smaller first; the mirror last. Both orders of the banks' sizes,
    so a smallest-first or a largest-first slip shows. And on the layouts drawn now: each LNA
    places its bank and nothing else of Olta's blocks, the mirror and the banks nothing."""
    from olta import flow
    sizes = {"bias_mirror": 10, "cs_ld": 50, "cr_lm": 60, "tank_bank_cs_ld": bank_sizes[0],
             "tank_bank_cr_lm": bank_sizes[1], "cs_ld_fault": 50, "cr_lm_fault": 60}
    files = {}
    for name, n in sizes.items():
        files[name] = tmp_path / f"{name}.gds"
        files[name].write_bytes(b"x" * n)
    drawn = [(b.removesuffix("_fault"), files[b]) for b in sizes]
    order = flow.extraction_order(drawn, lambda gds, b: {f"tank_bank_{b}"} if b in ("cs_ld", "cr_lm") else set())
    cs_first = [3, 4, 2, 6, 1, 5, 0]                       # CR-LM's bank smaller: CR-LM first
    assert order == ([4, 3, 1, 5, 2, 6, 0] if bank_sizes == (100, 200) else cs_first), order
    from olta.layout.blocks import current
    from olta.verify import pexcut
    for b in BLOCK_NAMES:
        want = {f"tank_bank_{b}"} if b in ("cs_ld", "cr_lm") else set()
        assert pexcut.placed_blocks(current(b), b, BLOCK_NAMES) == want, b
