"""Each LNA's tank bank cut out of its layout for extraction and stitched back (olta.verify.pex,
pexcut, pexnet.inline_subckt): the cut's ports, the check that the LNA's bank cell is the bank's
own layout, the stamp that follows the bank, the inlining, the port-net check, and on the
session's extractions (conftest.extractions) the stitched netlists: the bank on the LNA's nets in
its pin order, the net names the schematic's, the substrate on vss.

The layout edits below are deliberate test faults, each applied to a copy of a GDS drawn now."""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from olta import OltaError
from olta.layout.blocks import build
from olta.layout.layers import LABEL_DT, layer
from olta.netlist import Device, parse
from olta.verify import pex, pexcut, pexmim
from olta.verify.pexnet import Element, KpexNetlist, inline_subckt

LNAS = ("cs_ld", "cr_lm")


def _bank(lna: str) -> Device:
    (d,) = [d for d in parse(lna).devices if d.kind.startswith("tank_bank_")]
    return d


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> dict[str, Path]:
    out = tmp_path_factory.mktemp("drawn")
    return {b: build(b, out) for b in LNAS + tuple(_bank(b).kind for b in LNAS)}


# ---------------------------------------------------------------- the cut
@pytest.mark.parametrize("lna", LNAS)
def test_cut_gives_one_port_per_bank_pin(lna, drawn, tmp_path):
    kind = _bank(lna).kind
    assert pexcut.differences(drawn[lna], kind, drawn[kind], kind) == []
    rest, inds, (cut, *more) = pexcut.write_rest(drawn[lna], lna, tmp_path / "rest.gds", [kind])
    assert not more and cut.block == kind
    assert sorted(p.pin for p in cut.ports) == sorted(parse(kind).pins)
    assert all(p.label == f"{p.pin}_sb0" for p in cut.ports)
    ly = kdb.Layout()
    ly.read(str(rest))
    top = ly.cell(lna)
    assert [ly.cell(i.cell_index).name for i in top.each_inst()] == [], "the rest is flat, the bank gone"
    labels = {s.text.string for li in ly.layer_indexes() if ly.get_info(li).datatype == LABEL_DT
              for s in top.shapes(li).each(kdb.Shapes.STexts)}
    assert {p.label for p in cut.ports} <= labels and not any(lab in labels for lab in parse(kind).pins
                                                             if lab not in parse(lna).pins)


def _copy_with(gds: Path, out: Path, edit) -> Path:
    """A copy of the GDS with `edit(layout)` applied (a deliberate test fault)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    edit(ly)
    ly.write(str(out))
    return out


OUTSIDE = kdb.Box(200000, 0, 201000, 1000)     # dbu: beside either bank, in its cell's coordinates


def _add_box(cell_name: str, metal: str, box: kdb.Box):
    return lambda ly: ly.cell(cell_name).shapes(ly.layer(*layer(metal))).insert(box)


def test_a_changed_bank_cell_is_refused(drawn, tmp_path):
    """A shape added inside the bank cell of an LNA copy: it is no longer the bank's own layout,
    so the bank's own extraction cannot stand for it."""
    kind = _bank("cs_ld").kind
    bad = _copy_with(drawn["cs_ld"], tmp_path / "cs_ld.gds", _add_box(kind, "Metal3", OUTSIDE))
    diff = pexcut.differences(bad, kind, drawn[kind], kind)
    assert len(diff) == 1 and diff[0].startswith("layer 30/0"), diff
    with pytest.raises(OltaError, match="not tank_bank_cs_ld's own layout"):
        pex.subblock(kind, bad, extract=False)


def _internal_shape(ly: kdb.Layout, cell: kdb.Cell, metal: str) -> kdb.Box:
    """A shape of the cell on `metal` whose net has no pin label."""
    l2n, regs = pexcut.cell_nets(ly, cell)
    for poly in regs[metal].each():
        net = l2n.probe_net(regs[metal], poly.bbox().center())
        if net is not None and not net.name and poly.inside(poly.bbox().center()):
            return poly.bbox()
    raise AssertionError(f"no unnamed {metal} shape in {cell.name}")


def test_a_contact_on_a_bank_internal_net_fails(drawn, tmp_path):
    """A Metal4 patch of the LNA's own on one of the bank's s lines (an internal net)."""
    kind = _bank("cs_ld").kind

    def edit(ly):
        top, child = ly.cell("cs_ld"), ly.cell(kind)
        inst = next(i for i in top.each_inst() if i.cell_index == child.cell_index())
        box = _internal_shape(ly, child, "Metal4").transformed(inst.cplx_trans)
        top.shapes(ly.layer(*layer("Metal4"))).insert(box)
    bad = _copy_with(drawn["cs_ld"], tmp_path / "cs_ld.gds", edit)
    with pytest.raises(OltaError, match="touches tank_bank_cs_ld's nets \\[''\\]"):
        pexcut.write_rest(bad, "cs_ld", tmp_path / "rest.gds", [kind])


def test_a_bank_pin_left_unwired_fails(drawn, tmp_path):
    """The LNA's Metal2 line to the bank's b3 pin cut back off the bank: no port b3."""
    kind = _bank("cs_ld").kind
    _, _, (cut,) = pexcut.write_rest(drawn["cs_ld"], "cs_ld", tmp_path / "rest0.gds", [kind])
    (b3,) = [p for p in cut.ports if p.pin == "b3"]

    def edit(ly):
        sh = ly.cell("cs_ld").shapes(ly.layer(*layer(b3.metal)))
        keep = kdb.Region(sh) - b3.region.sized(10)
        sh.clear()
        sh.insert(keep)
    bad = _copy_with(drawn["cs_ld"], tmp_path / "cs_ld.gds", edit)
    _, _, subs = pexcut.write_rest(bad, "cs_ld", tmp_path / "rest.gds", [kind])
    assert "b3" not in {p.pin for p in subs[0].ports}
    with pytest.raises(OltaError, match="cell pins .* its schematic's"):
        pex._subblocks(bad, "cs_ld", subs)


# ---------------------------------------------------------------- the stamp
def test_stamp_follows_the_bank(drawn, tmp_path, monkeypatch):
    """The LNA's stamp holds its bank's: the same for the bank drawn again, another for one
    shape added to the bank's layout, for another bank netlist and for other merge code."""
    kind = _bank("cs_ld").kind
    bank_gds = {"now": drawn[kind]}
    monkeypatch.setattr(pex, "_drawn", lambda block, out_dir=None: bank_gds["now"] if block == kind
                        else build(block, out_dir or tmp_path))
    base = pex._stamp(drawn["cs_ld"], "cs_ld")
    bank_gds["now"] = build(kind, tmp_path / "again")
    assert pex._stamp(drawn["cs_ld"], "cs_ld") == base
    (tmp_path / "b").mkdir()
    bank_gds["now"] = _copy_with(drawn[kind], tmp_path / "b" / f"{kind}.gds",
                                 _add_box(kind, "Metal3", OUTSIDE))
    assert pex._stamp(drawn["cs_ld"], "cs_ld") != base
    bank_gds["now"] = drawn[kind]
    from olta import netlist
    render = netlist.render
    monkeypatch.setattr(netlist, "render", lambda b, **kw: render(b, **kw) + ("* other\n" if b == kind else ""))
    assert pex._stamp(drawn["cs_ld"], "cs_ld") != base
    monkeypatch.setattr(netlist, "render", render)
    monkeypatch.setattr(pex, "SUBBLOCK_CODE", ("pexmim.py",))
    assert pex._stamp(drawn["cs_ld"], "cs_ld") != base


# ---------------------------------------------------------------- inlining and ports
SUB = """* made-up sub-block netlist
.subckt sb a gnd c
Xm1 a c n1 gnd sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 m=2
xc1 n1 gnd cap_cmim w=3e-06 l=3e-06 m=4
Rred_0 n1 a 10
Cred_0 n1 gnd 1f
.ends sb
"""


def test_inline_names_devices_as_the_schematic_and_maps_pins():
    dev = Device("bank", "sb", ["out", "vss", "b0"])
    got = inline_subckt(SUB, dev, ["out_sb0", "vss_sb0", "b0_sb0"], {"out", "vss"})
    assert got[0].startswith("* Xbank out_sb0 vss_sb0 b0_sb0 sb_ext:")
    assert got[1:] == ["Xbank.xm1 out_sb0 b0_sb0 bank_n1 vss_sb0 sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 m=2",
                       "Xbank.xc1 bank_n1 vss_sb0 cap_cmim w=3e-06 l=3e-06 m=4",
                       "Rbank_red_0 bank_n1 out_sb0 10", "Cbank_red_0 bank_n1 vss_sb0 1f"]


@pytest.mark.parametrize("text,ports,taken,match", [
    (SUB, ["p", "q"], set(), "2 ports for sb's 3 pins"),
    (SUB, ["p", "q", "r"], {"bank_n1"}, "are nodes of the block itself"),
    (SUB.replace(".ends sb\n", ""), ["p", "q", "r"], set(), "no .ends"),
    (SUB.replace(".subckt", "*"), ["p", "q", "r"], set(), "no .subckt"),
    (SUB.replace("Rred_0", "Qred_0"), ["p", "q", "r"], set(), "unexpected line"),
])
def test_inline_refuses(text, ports, taken, match):
    with pytest.raises(OltaError, match=match):
        inline_subckt(text, Device("bank", "sb", ["out", "vss", "b0"]), ports, taken)


def _kn(lna: str, port_net: dict[str, str]) -> KpexNetlist:
    """A made-up kpex netlist of an LNA's rest: each port label on the kpex net of the LNA
    pin `port_net` names, joined to that pin by a resistor."""
    pins = parse(lna).pins
    els = []
    for k, (lab, net) in enumerate(port_net.items()):
        node = f"{net}|{lab}.$1.Metal2"
        els += [Element(f"R{k}a", "R", [lab, node], value="1"), Element(f"R{k}b", "R", [node, net], value="1"),
                Element(f"C{k}", "C", [node, "vss"], value="1f")]
    return KpexNetlist(lna, pins + list(port_net), els)


def test_ports_must_land_on_the_schematic_nets():
    dev = _bank("cs_ld")
    pins = parse(dev.kind).pins
    labels = [f"{p}_sb0" for p in pins]
    subs = [(dev, labels, None)]
    right = dict(zip(labels, dev.nodes))
    pex.check_subblock_ports(_kn("cs_ld", right), "cs_ld", subs)
    crossed = right | {"b3_sb0": "b4", "b4_sb0": "b3"}            # two code lines swapped
    with pytest.raises(OltaError, match="b3_sb0 lands on net b4, the schematic's is b3"):
        pex.check_subblock_ports(_kn("cs_ld", crossed), "cs_ld", subs)


# ---------------------------------------------------------------- the session's extractions
def _rnets(text: str) -> dict[str, str]:
    """node -> its net root (nodes joined by the R lines) of the block's (last) subckt."""
    parent: dict[str, str] = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            n = parent[n]
        return n
    body = text[text.rindex("\n.subckt "):]
    for ln in body.splitlines():
        t = ln.split()
        if len(t) == 4 and t[0][0] in "Rr":
            parent[find(t[1])] = find(t[2])
    return {n: find(n) for n in parent}


@pytest.mark.parametrize("lna", LNAS)
def test_stitched_bank_on_the_lna_nets_in_its_pin_order(lna, extractions):
    """The full netlist: the bank's instance comment names its ports in the bank's pin order,
    each port joined by resistors to the LNA's own pin of the net the schematic instance puts
    that pin on (out, vss, b0..b5), and every device of the compact bank inlined as Xbank.<name>,
    its pins on those ports; the reduced netlist keeps every Xbank device."""
    dev = _bank(lna)
    info = pex.info(lna)
    full, red = pex.full_netlist_for(lna), pex.netlist_for(lna)
    bank_pins = parse(dev.kind).pins
    ports = [f"{p}_sb0" for p in bank_pins]
    assert info["subblocks"][dev.name]["ports"] == ports
    assert f"* X{dev.name} {' '.join(ports)} {dev.kind}_ext:" in full
    nets = _rnets(full)
    for port, lna_net in zip(ports, dev.nodes):
        assert nets[port] == nets[lna_net], f"{port} is not on the LNA's {lna_net}"
    assert len({nets[n] for n in dev.nodes}) == len(dev.nodes), "two bank pins on one LNA net"
    compact = Path(info["subblocks"][dev.name]["netlist"]).read_text()
    sub_devs = [ln.split() for ln in compact.split(f".subckt {dev.kind} ", 1)[1].splitlines() if ln[:1] in "Xx"]
    pin_port = dict(zip(bank_pins, ports))
    full_devs = {ln.split()[0]: ln.split() for ln in full.splitlines() if ln.startswith(f"X{dev.name}.")}
    assert len(full_devs) == len(sub_devs)
    for tok in sub_devs:
        got = full_devs[f"X{dev.name}.{tok[0].lower()}"]
        want = [pin_port.get(n, f"{dev.name.lower()}_{n}") for n in tok[1:] if "=" not in n][:-1]
        assert got[1:1 + len(want)] == want, (got, want)
    assert {ln.split()[0] for ln in red.splitlines() if ln.startswith(f"X{dev.name}.")} == set(full_devs)


@pytest.mark.parametrize("lna", LNAS)
def test_net_names_are_the_schematic_s(lna, extractions):
    """The converted netlist's pins are the schematic's; kpex's joint node of the ground net
    (`vss|vss_sb0`, where it puts the substrate's capacitances) comes out as vss itself, so no
    node is named after a pin and a port together; no MOS finger is left unassigned (the bank's
    devices are not asked of the rest)."""
    info = pex.info(lna)
    full = pex.full_netlist_for(lna)
    head = [ln for ln in full.splitlines() if ln.startswith(f".subckt {lna} ")]
    assert head == [f".subckt {lna} {' '.join(parse(lna).pins)}"]
    raw = KpexNetlist.read(Path(info["raw"]))
    joint = [n for e in raw.elements for n in e.nodes if "." not in n and "vss" in n.split("|") and "|" in n]
    assert joint, "kpex wrote no joint node of the ground net (a cut port on vss names it with vss)"
    body = full[full.rindex(f"\n.subckt {lna} "):].splitlines()
    caps_on_vss = sum(ln[:1] == "C" and "vss" in ln.split()[1:3] for ln in body)
    assert caps_on_vss > 0
    nodes = {t for ln in body if ln[:1] in "RC" for t in ln.split()[1:3]}
    assert not [n for n in nodes if re.fullmatch(r"(\w+_)?vss_vss_sb\d+", n)], "ground joint node not vss"
    assert "* unassigned MOS fingers: 0" in full


def test_joint_pin_node_becomes_the_pin():
    from olta.verify.pexnet import joint_pins
    kn = KpexNetlist("x", ["vss", "vss_sb0", "out", "ind0_LB"], [
        Element("C1", "C", ["vss|vss_sb0", "a.$1.Metal1"], value="1f"),
        Element("C2", "C", ["ind0_LB|out", "vss|vss_sb0.$3.Metal1"], value="1f"),
        Element("C3", "C", ["ind0_LB|vss|vss_sb0", "q"], value="1f"),
        Element("C4", "C", ["out|p", "q"], value="1f")])
    assert joint_pins(kn, ["vss", "out"]) == {"vss|vss_sb0": "vss", "ind0_LB|out": "out", "ind0_LB|vss|vss_sb0": "vss"}


@pytest.mark.parametrize("lna", LNAS)
def test_bank_compacted_in_the_lna(lna, extractions):
    """The bank inlined is the compact one: one MIM device per schematic MIM."""
    dev = _bank(lna)
    full = pex.full_netlist_for(lna)
    mims = [ln for ln in full.splitlines() if ln.startswith(f"X{dev.name}.") and "cap_cmim" in ln]
    sch = [d for d in parse(dev.kind).devices if d.kind == pexmim.MIM]
    assert len(mims) == len(sch)
    print(f"{lna}: stitched extraction stages (s) {pex.info(lna)['seconds']}")
