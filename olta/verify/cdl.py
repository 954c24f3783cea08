"""LVS schematic (CDL) from the one-source netlist (olta.netlist).

Element lines as the kit LVS reader expects them (rule_decks/custom_reader.lvs):
  M<n> d g s b sg13_lv_nmos W=<total width of one instance, m> L=<m> M=<m>
  C<n> plus minus cap_cmim W= L= M=        (plus = TopMetal1 plate)
  R<n> a b bn rppd W= L= B=                 (bn = substrate)
  L<n> la lb sub inductor W= S= D= NR_R=    (D = inner "distance in the centre",
                                             the parameter the deck extracts)
Sub-block instances (X... bias_mirror) are flattened. Sizes are written as
drawn on the 5 nm grid (the same quantisation the layout generator applies).
"""
from pathlib import Path

from .. import OltaError
from ..layout.layers import snap
from ..layout.mos import finger_width
from ..netlist import Device, Subckt, parse
from ..passives import geometry_of

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def flatten(sub: Subckt, params: dict | None = None, prefix: str = "",
            netmap: dict[str, str] | None = None) -> list[Device]:
    """Kit devices of `sub` with sub-block instances expanded (nets renamed)."""
    netmap = netmap or {p: p for p in sub.pins}
    out: list[Device] = []
    for d in sub.devices:
        nodes = [netmap.get(n, prefix + n) for n in d.nodes]
        if d.kind in MOS_MODELS + ("cap_cmim", "rppd", "inductor"):
            out.append(Device(prefix + d.name, d.kind, nodes, dict(d.params)))
            continue
        child = parse(d.kind, params=(params or {}).get(d.kind))
        if len(child.pins) != len(nodes):
            raise OltaError(f"{sub.name}: X{d.name} has {len(nodes)} nodes, {d.kind} has {len(child.pins)} pins")
        out += flatten(child, params, prefix + d.name + "_", dict(zip(child.pins, nodes)))
    return out


def _um(x_m: float) -> float:
    """Metres -> um on the project grid."""
    return snap(x_m * 1e6)


def drawn_mos_width_m(d: Device) -> float:
    """Total drawn width of one instance (m): ng fingers of grid-snapped width."""
    ng = int(d.params.get("ng", 1))
    return ng * finger_width(d.params["w"] * 1e6, ng) * 1e-6


def inner_diameter_m(d: Device) -> float:
    g = geometry_of(d.params)
    return g.d_in


def element_line(d: Device) -> str:
    p, n = d.params, " ".join(d.nodes)
    m = int(p.get("m", 1))
    if d.kind in MOS_MODELS:
        return (f"M{d.name} {n} {d.kind} W={drawn_mos_width_m(d):.6g} "
                f"L={_um(p['l']) * 1e-6:.6g} M={m}")
    if d.kind == "cap_cmim":
        return f"C{d.name} {n} cap_cmim W={_um(p['w']) * 1e-6:.6g} L={_um(p['l']) * 1e-6:.6g} M={m}"
    if d.kind == "rppd":
        return f"R{d.name} {n} rppd W={_um(p['w']) * 1e-6:.6g} L={_um(p['l']) * 1e-6:.6g} B={int(p.get('b', 0))}"
    if d.kind == "inductor":
        return (f"L{d.name} {n} inductor W={_um(p['w']) * 1e-6:.6g} S={_um(p['s']) * 1e-6:.6g} "
                f"D={inner_diameter_m(d):.6g} NR_R={int(p['nr'])}")
    raise OltaError(f"no CDL form for device kind {d.kind}")


def is_null_device(d: Device) -> bool:
    """All terminals on one net (e.g. a tied-off dummy): the kit deck's netlist
    simplification purges such devices from the layout side, so they are left
    out of the CDL too (their presence is checked by olta.verify.ringcheck)."""
    return len(set(d.nodes)) == 1


def cdl_text(name: str, pins: list[str], devices: list[Device]) -> str:
    lines = [f"* LVS netlist of {name}, written by olta.verify.cdl from blocks/*/*.sp",
             f".SUBCKT {name} {' '.join(pins)}"]
    lines += [element_line(d) for d in devices if not is_null_device(d)]
    lines += [f"* {d.name}: all terminals on {d.nodes[0]}, omitted" for d in devices if is_null_device(d)]
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


def write_cdl(block: str, path: Path, params: dict | None = None) -> Path:
    sub = parse(block, params=(params or {}).get(block))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cdl_text(block, sub.pins, flatten(sub, params)))
    return path
