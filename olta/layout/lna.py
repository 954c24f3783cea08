"""Whole-LNA layout from the one-source netlist: compact device row + short channel.

Floorplan (um, y up):
  * a row of devices left to right: the bias mirror, bias-only devices, then the
    RF devices in signal-flow order (each cascode pair as one stack, olta.layout.stack:
    abutted instances, internal node never leaves it), then supply decoupling
    (AC grounds: where their length does not matter); terminals on Metal4 pads;
  * above the row a channel with one horizontal track per net (TopMetal2 for
    heavy nets, Metal3 for light ones); every row terminal reaches its track by
    a vertical Metal4(+Metal5) stub (the high-impedance out net: Metal5 alone;
    MIM top plates on rfin, the first track: a TopMetal2 strap);
  * heavy nets' pins sit on their own tracks; above the channel the light nets'
    pin pads, each placed over its net's stubs, and the tank inductor with its
    tank cap right under its leads (direct TopMetal joins: the tank loop carries
    no routing); light pads drop on Metal4, the tank on TopMetal1 risers.
  * CR-LM's input side: gp has no track (BLOCK_LOCAL, _route_gp: Cc plates, Rf's
    bottom head and the Mp gate joined on Metal5 inside the row, the bridge along the
    plates' bottom edge), rfin is a narrow (2 um) TopMetal2 track 2 um above the row
    (BLOCK_NARROW) that stops at the MIMs, its MIM top plates TopMetal1 only, the Cc
    instances chained plate to plate and the last plate joined to the Mn gate pad by a
    TopMetal1 jumper (_jumper).
  * CR-LM's output side: out's track is the second (BLOCK_LOW), right above the row, so its
    three row stubs stay short and the tank's one Metal5 stub crosses the channel;
    out is lean (BLOCK_LEAN: Metal3-only stack drain bus, Metal1-only cascode gate bus,
    one-column track landings).
  * a source-degeneration spiral (CR-LM's LS: between a cascode stack's common-source
    device's source and a supply) sits under the row, leads up, its source lead
    straight under the stack's source bus (Metal3 down through the tap ring onto a
    via-stack landing, one TopMetal2 strap: the source node has no track); its
    supply lead jogs to a free slot left in the row and rises on TopMetal2 + TopMetal1
    onto its own track, where that net's pin sits. Both spirals' leads thus meet their
    own transistor terminals, and the row and channel keep them >= IND_GAP_UM apart.
  * the tank bank (a sub-block instance: Xbank out vss b0..b5) beside the tank cap on its
    top-plate lead's side, its out bar joined to that lead by one TopMetal2 plate, its vss
    strapped down onto the vss track (the vss pin there), its code pins on Metal2 lines under
    it out to the die's nearer side edge; the tank lifted to make room (see _place_bank).
Vertical stubs never share an x position, tracks never share a y, so the only
contacts are the intended vias at stub/track crossings.
Hierarchy: everything is drawn in the top cell but the spirals, each a cell of its own
(<block>_<instance>, olta.layout.passive.place_inductor), as the kit's inductor is: its
LA/LB labels must not name the block nets its leads land on (the kit's strict-port LVS);
and the tank bank, one cell named as its block and drawn by the bank block's own generator
(olta.layout.bank_unit.draw_bank_unit), mirrored when it sits right of the tank.
"""
import math
from dataclasses import dataclass, field

from .. import OltaError
from ..netlist import Device, parse
from ..passives import geometry_of
from .bank import bank_of
from .bank_unit import draw_bank_unit
from .geom import Box, Canvas
from .layers import layer, rule, snap, snap_up
from .mirror import draw_bias_mirror
from .mos import draw_mos, draw_tap_ring
from .passive import draw_cap_cmim, draw_inductor, draw_rppd, place_inductor
from .stack import draw_stack

STUB_W = 0.6          # Metal4 stub width (um)
TRACK_W = 1.0         # Metal3 channel track width (um)
TRACK_PITCH = 2.0     # um
DEV_GAP = 3.0         # gap between row items (um)
PAD_UM = 10.0         # TopMetal2 pin pad (um)
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "inductor")


@dataclass
class Term:
    net: str
    pad: Box          # Metal4 pad (stack top) the stub starts from
    heavy: bool | None = None   # None: by net (heavy()); False: carries no current (tap ties)
    rf: bool = False            # a transistor's own terminal: where a heavy net's pin goes
    strap: bool = False         # pad is TopMetal2 under the first track: joined by a TopMetal2 strap
    joined: bool = False        # joined in the row (TopMetal1 jumper from a MIM plate): no stub


@dataclass
class Row:
    x: float = 0.0
    terms: list[Term] = field(default_factory=list)
    y_top: float = 0.0
    # tops aligned: pass 1 records each item's top, pass 2 lifts every item by
    # dys[k] so that all tops meet the channel (short stubs: less R and C)
    tops: list[float] = field(default_factory=list)
    dys: list[float] | None = None
    plates: dict = field(default_factory=dict)   # device name -> last instance's top plate (chained Cc)
    bare: dict = field(default_factory=dict)     # net -> last bare (TopMetal1) top plate on that net
    buses: dict = field(default_factory=dict)    # source net -> (source bus, outline) of its cascode stack
    slot_x: float | None = None                  # centre of the free slot the degeneration return rises in

    def dy(self) -> float:
        return self.dys[len(self.tops)] if self.dys is not None else 0.0

    def done(self, top: float) -> None:
        self.tops.append(top)
        self.y_top = max(self.y_top, top)


def _stack_to_m4(cv: Canvas, b: Box, lo: str) -> Box:
    if lo == "Metal4":
        return cv.rect("Metal4", b)
    if lo in ("Metal5", "TopMetal1", "TopMetal2"):
        cv.stack(b, "Metal4", lo)
        return b
    return cv.stack(b, lo, "Metal4")


# ---------------------------------------------------------------- devices
def place_mos(cv: Canvas, row: Row, d: Device, kind: str) -> None:
    p = draw_mos(cv, kind, row.x + 2.0, 2.0 + row.dy(), d.params["w"] * 1e6, d.params["l"] * 1e6, int(d.params["ng"]))
    a = p.activ
    # terminal pads wide enough for via arrays (1.2 um: 2 x 2 cuts per level),
    # clear of the S/D strips (0.4 um from Activ, gate pad above, source pad below)
    gext = cv.rect("Metal1", Box(a.x0 - 1.6, p.gate.y0, p.gate.x1, p.gate.y1))
    sext = cv.rect("Metal1", Box(p.source.x0, p.source.y0, a.x1 + 1.6, p.source.y1))
    gpad = cv.rect("Metal1", Box(gext.x0, gext.y0, gext.x0 + 1.2, gext.y0 + 1.2))
    spad = cv.rect("Metal1", Box(sext.x1 - 1.2, sext.y1 - 1.2, sext.x1, sext.y1))
    # drain bar on Metal3 over the full drain strip height, Via2 array on every strip
    d0 = p.drains[0]
    dbar = cv.rect("Metal3", Box(d0.x0, d0.y0, p.drains[-1].x1, d0.y1))
    for s in p.drains:
        cv.via_array("Via2", s)
    dn, gn, sn, bn = d.nodes
    dh = max(0.3, min(0.6, snap(a.w / 2 + 0.4 - rule("Mn_e") - 0.05)))   # narrow devices: narrower drain pad
    terms = [(gn, _stack_to_m4(cv, gpad, "Metal1")),
             (sn, _stack_to_m4(cv, spad, "Metal1")),
             (dn, _stack_to_m4(cv, Box(a.cx - dh, dbar.y0, a.cx + dh, dbar.y1), "Metal3"))]
    inner = Box(gext.x0, p.bbox.y0, sext.x1, p.bbox.y1).grow(1.5)
    ring = draw_tap_ring(cv, inner, "p" if kind == "n" else "n")
    if kind == "p":
        nw = cv.rect("NWell", ring.grow(max(rule("NW_e"), rule("NW_c"))))
        ring_box = nw
    else:
        ring_box = ring.grow(rule("pSD_c1"))
    tie = Box(ring.x1 - 0.9, ring.y1 - 0.3, ring.x1 - 0.3, ring.y1)
    row.terms += [Term(n, b) for n, b in terms]
    row.terms.append(Term(bn, _stack_to_m4(cv, tie, "Metal1"), heavy=False))
    row.x = snap(ring_box.x1 + DEV_GAP)
    row.done(ring_box.y1)


def place_stack(cv: Canvas, row: Row, a: Device, b: Device, kind: str) -> None:
    """Cascode pair as one compact item (olta.layout.stack)."""
    st = draw_stack(cv, kind, row.x + 6.5, 2.0 + row.dy(), a, b, int(a.params.get("m", 1)),
                    lean=b.nodes[0] in _lean)
    gate = a.nodes[1]
    plate = row.bare.get(gate) if gate in _narrow else None
    row.terms += [Term(n, bx, h, rf=h is None, joined=plate is not None and n == gate and bx.x0 >= plate.x1)
                  for n, bx, h in st.terms]
    for t in (t for t in row.terms[-len(st.terms):] if t.joined):
        _jumper(cv, plate, t.pad)
    row.buses[a.nodes[2]] = (st.src_bus, st.outer)
    row.x = snap(st.outer.x1 + DEV_GAP)
    row.done(st.outer.y1)


def _jumper(cv: Canvas, plate: Box, pad: Box) -> None:
    """A narrow net's common-source gate pad joined to the bare TopMetal1 top plate of the MIM
    just west of it (CR-LM: the last chained Cc plate on rfin) by a TopMetal1 run at the pad's
    height, TopVia1 down onto the pad: the first track then stops at the MIMs (its run on to
    the gate and the gate's stub up to it were ~4 fF of the input's C, kpex)."""
    if not (plate.y0 <= pad.y0 and pad.y1 <= plate.y1):
        raise OltaError(f"jumper: gate pad {pad} outside the plate's height {plate}")
    cv.stack(pad, "Metal4", "TopMetal1")
    cv.rect("TopMetal1", Box(plate.x1 - 1.0, pad.y0, pad.x1, pad.y1))


def place_cap(cv: Canvas, row: Row, d: Device, mirror: bool = False) -> None:
    """MIM with its exits on Metal4 pads: bottom plate (second net) on the left,
    top plate on the right, or the other way round if `mirror`."""
    w, l = d.params["w"] * 1e6, d.params["l"] * 1e6
    local = d.nodes[1] in _local
    bare = d.nodes[0] in _narrow          # TopMetal1 top plate only: no TopMetal2 over it (fringe C)
    p = draw_cap_cmim(cv, row.x + 1.0, 5.0 + row.dy(), w, l, tab=None if local else "s", top2=not bare)
    top = p.top
    base = d.name.rsplit("_", 1)[0]
    prev = row.plates.get(base)
    if bare and local and prev is not None and abs(prev.y0 - top.y0) < 1e-6:
        # next instance of a chained Cc: its TopMetal1 plate joins the previous one's
        # edge to edge (no tab, strap or track run of its own)
        cv.rect("TopMetal1", Box(prev.x1, snap(top.cy - 2.0), top.x0, snap(top.cy + 2.0)))
        row.plates[base] = top
        row.bare[d.nodes[0]] = top
        row.terms.append(Term(d.nodes[1], p.bottom))
        row.x = snap(p.bbox.x1 + DEV_GAP)
        row.done(snap(top.y1 + rule("Mim_c") + 6.0))
        return
    row.plates[base] = top
    if mirror and top.w >= MIRROR_MIN_W:
        pad_b = Box(p.bottom.x1 - 3.5, p.bottom.y0, p.bottom.x1 - 0.5, p.bottom.y1)
        tab = cv.rect("TopMetal2", Box(top.x0, top.y1, top.x0 + 3.0, top.y1 + rule("Mim_c") + 6.0))
        px0 = top.x0
    else:
        pad_b = Box(p.bottom.x0 + 0.5, p.bottom.y0, p.bottom.x0 + 3.5, p.bottom.y1)
        px0 = max(top.x1 - 3.0, pad_b.x1 + 1.0)          # keep the two stubs apart on small caps
        tab = cv.rect("TopMetal2", Box(top.x1 - 3.0, top.y1, px0 + 3.0, top.y1 + rule("Mim_c") + 6.0))
    pad_t = Box(px0, tab.y1 - 3.0, px0 + 3.0, tab.y1)
    if bare:                              # the tab reaches onto the TopMetal1 plate: TopVia2 there
        cv.rect("TopMetal2", Box(tab.x0, max(top.y0, top.y1 - 3.0), tab.x1, top.y1))
        cv.via_array("TopVia2", Box(max(tab.x0, top.x0), max(top.y0, top.y1 - 3.0), min(tab.x1, top.x1), top.y1))
    strap = _first_track(d.nodes[0])
    if not strap:
        _stack_to_m4(cv, pad_t, "TopMetal2")
    if local:
        pad_b = p.bottom           # the whole Metal5 plate: _route_gp joins it at its edge
    else:
        _stack_to_m4(cv, pad_b, "Metal5")
    row.terms += [Term(d.nodes[0], pad_t, strap=strap), Term(d.nodes[1], pad_b)]
    row.x = snap(max(p.bbox.x1, tab.x1) + DEV_GAP)
    row.done(tab.y1)


def _first_track(net: str) -> bool:
    """The net's TopMetal2 track is the channel's first (_order: rfin): a top plate
    on that net reaches it by a TopMetal2 strap, no via stack and Metal4/Metal5
    stub (less C on the input, less R)."""
    return net == "rfin" and heavy(net)


MIRROR_MIN_W = 10.0    # narrower MIMs keep their exits apart only in the plain orientation (um)


def _cap_mirror(row: Row, d: Device) -> bool:
    """Top-plate net already placed (to the left), bottom net still to come: the
    exits go towards their other terminals (CR-LM's Cc: rfin left, gp right)."""
    seen = {t.net for t in row.terms}
    return d.nodes[0] in seen and d.nodes[1] not in seen


def place_rppd(cv: Canvas, row: Row, d: Device) -> None:
    x = row.x + 2.0
    p = draw_rppd(cv, x, 3.0 + row.dy(), d.params["w"] * 1e6, d.params["l"] * 1e6, int(d.params.get("b", 0)))
    a_ext = cv.rect("Metal1", Box(p.a.x0 - 1.2, p.a.y0, p.a.x1, p.a.y1))
    pad_a = _stack_to_m4(cv, Box(a_ext.x0, a_ext.y0, a_ext.x0 + 0.6, a_ext.y1), "Metal1")
    b_ext = cv.rect("Metal1", Box(p.b.x0, p.b.y0, p.b.x1 + 1.2, p.b.y1))
    pad_b = _stack_to_m4(cv, Box(b_ext.x1 - 0.6, b_ext.y0, b_ext.x1, b_ext.y1), "Metal1")
    na, nb = d.nodes[0], d.nodes[1]
    if nb in _local:          # local net at the bottom head (next to the row's local route), other net on top
        na, nb = nb, na
    row.terms += [Term(na, pad_a), Term(nb, pad_b)]
    row.x = snap(max(p.bbox.x1, b_ext.x1) + DEV_GAP + 1.0)
    row.done(p.bbox.y1)


def place_mirror(cv: Canvas, row: Row, bias: Device) -> None:
    """The bias mirror's own layout (olta.layout.mirror)."""
    sub = parse("bias_mirror")
    ports = draw_bias_mirror(cv, row.x + 4.0, 6.0 + row.dy(), sub.devices)
    netmap = dict(zip(sub.pins, bias.nodes))
    for pin in ("vdd", "iref", "iout"):
        row.terms.append(Term(netmap[pin], ports.pins[pin]))
    g = ports.guard_outer
    tie = Box(g.x1 - 1.0, g.y1 - 0.3, g.x1 - 0.4, g.y1)
    row.terms.append(Term(netmap["vss"], _stack_to_m4(cv, tie, "Metal1")))
    row.x = snap(g.x1 + DEV_GAP)
    row.done(max(b.y1 for b in ports.pins.values()))


# ---------------------------------------------------------------- routing
def _instances(d: Device) -> list[Device]:
    m = int(d.params.get("m", 1))
    return [Device(f"{d.name}_{i}", d.kind, d.nodes, {k: v for k, v in d.params.items() if k != "m"})
            for i in range(m)]


def draw_lna(block: str) -> Canvas:
    sub = parse(block)
    _light.clear()
    _light.update(LIGHT_NETS | BLOCK_LIGHT.get(block, frozenset()))
    _narrow.clear()
    _narrow.update(BLOCK_NARROW.get(block, frozenset()))
    _local.clear()
    _local.update(BLOCK_LOCAL.get(block, frozenset()))
    _low.clear()
    _low.update(BLOCK_LOW.get(block, frozenset()))
    _lean.clear()
    _lean.update(BLOCK_LEAN.get(block, frozenset()))
    probe = Row()
    _place_row(Canvas(block), probe, sub, block)
    cv = Canvas(block)
    row = Row(dys=[snap(probe.y_top - t) for t in probe.tops])
    inductors = _place_row(cv, row, sub, block)
    plan = _bank_plan(sub)
    if plan is not None and not heavy(plan.vss):
        raise OltaError(f"{block}: the bank returns its RF current through {plan.vss}, drawn light")
    cv.bank = None                   # BankPlaced, set by _route: where the bank went, its out route
    _route(cv, sub, row, inductors, plan)
    if cv.bank is not None:
        _code_lines(cv, cv.bank)
    return cv


def _stacked(d: Device) -> bool:
    """The schematic inductor's TopMetal1 underlay (olta.passives.geometry_of)."""
    return geometry_of(d.params).stack


def _shielded(d: Device) -> bool:
    """The schematic inductor's Metal1 ground shield (olta.passives.geometry_of)."""
    return geometry_of(d.params).shield


def _shield_tie(cv: Canvas, d: Device, p, low: list[Box]) -> list[tuple[str, float, float, bool]]:
    """The shield's tie end (p.shield, Metal1) taken to Metal4: one stub down to the track of
    the inductor's substrate net (its third node, the block's ground), clear of the tank's
    lead and cap shapes `low` (um)."""
    if p.shield is None:
        return []
    if any(_gap(p.shield, b) < CLEAR for b in low):
        raise OltaError(f"{d.name}: the shield's tie comes within {CLEAR} um of the tank's leads or cap")
    top = cv.stack(p.shield, "Metal1", "Metal4")
    return [(d.nodes[2], snap(top.cx), top.y0, False)]


def _spiral_cell(cv: Canvas, d: Device) -> str:
    """Name of the child cell of spiral instance `d` (e.g. cs_ld_LD_0)."""
    return f"{cv.cell.name}_{d.name}"


def _place_row(cv: Canvas, row: Row, sub, block: str) -> list[Device]:
    """Bias mirror, then bias-only devices, then the RF devices (netlist order, so
    RB, CEX, the cascode stack and the tank cap sit side by side: short RF
    tracks), then the supply decoupling (its nets are AC grounds)."""
    inductors = []
    for d in sub.devices:
        if d.kind == "bias_mirror":
            place_mirror(cv, row, d)
    tops, bottoms = _stacks(sub)
    tanks = _tank_caps(sub)
    flow = _flow(sub)
    seq = sorted((d for d in sub.devices if d.name not in bottoms),
                 key=lambda d: (_rank(d, sub.pins), flow(d), _local_first(d)))
    slot = _slot_after(seq, sub)
    for d in seq:
        if _is_bank(d):
            continue                          # drawn beside its tank (_place_bank)
        if d.name in tops:
            b = tops[d.name]
            kind = "n" if d.kind.endswith("nmos") else "p"
            place_stack(cv, row, d, b, kind)
            _slot(row, slot, d)
            continue
        mirror = _cap_mirror(row, d)
        for inst in _instances(d):
            if d.kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
                place_mos(cv, row, inst, "n" if d.kind.endswith("nmos") else "p")
            elif d.kind == "cap_cmim" and d.name in tanks:
                continue                      # drawn with its inductor (_tank)
            elif d.kind == "cap_cmim":
                place_cap(cv, row, inst, mirror)
            elif d.kind == "rppd":
                place_rppd(cv, row, inst)
            elif d.kind == "inductor":
                inductors.append(inst)
            elif d.kind != "bias_mirror":
                raise OltaError(f"{block}: no layout for device kind {d.kind}")
        _slot(row, slot, d)
    return inductors


def _slot(row: Row, slot: tuple[str, float] | None, d: Device) -> None:
    """After the slot's anchor device: leave the return riser's slot free in the row."""
    if slot is not None and d.name == slot[0]:
        row.slot_x = snap(row.x + slot[1] / 2)
        row.x = snap(row.x + slot[1])


SUPPLIES = frozenset({"vdd", "vss"})


def _tank_caps(sub) -> dict[str, Device]:
    """MIM cap (m = 1) across an inductor's two nets -> drawn under that inductor,
    its plates joined straight to the leads (tank loop R: gain and Q)."""
    out = {}
    for ind in (d for d in sub.devices if d.kind == "inductor"):
        for c in sub.devices:
            if c.kind == "cap_cmim" and set(c.nodes[:2]) == set(ind.nodes[:2]) \
                    and int(c.params.get("m", 1)) == 1 and c.name not in out:
                out[c.name] = ind
                break
    return out


def _flow(sub):
    """Signal-flow position of a device: the mean over its RF nets of their
    distance (device hops) from rfin, a cascode stack counted as one device
    (its internal node left out). Sorting the RF devices by it puts each device
    next to the ones it shares nets with (CR-LM: Mn, then Cc, then Mp: short
    rfin and gp tracks); ties keep netlist order."""
    tops, bottoms = _stacks(sub)
    nets = {}
    for d in sub.devices:
        if d.name in bottoms:
            continue
        ns = set(d.nodes[:2] if d.kind in ("cap_cmim", "rppd", "inductor") else d.nodes)
        if d.name in tops:
            ns = (ns | set(tops[d.name].nodes)) - {d.nodes[0]}
        nets[d.name] = ns - SUPPLIES - BIAS_NETS
    level, front = {"rfin": 0}, {"rfin"}
    while front:
        nxt = {n for ns in nets.values() if ns & front for n in ns} - set(level)
        level.update({n: level[next(iter(front))] + 1 for n in nxt})
        front = nxt
    far = max(level.values()) + 1

    def key(d: Device) -> float:
        ns = nets.get(d.name, set())
        return sum(level.get(n, far) for n in ns) / len(ns) if ns else far
    return key


def _local_first(d: Device) -> int:
    """Tie-break: a resistor on a local net (CR-LM's Rf on gp) before the transistors of
    equal flow, so it sits between the Cc plates and the Mp stack (_route_gp)."""
    return 0 if d.kind == "rppd" and set(d.nodes[:2]) & _local else 1


def _rank(d: Device, pins: list[str]) -> int:
    """0: bias only (light nets and supplies), 1: touches an RF net, 2: supplies only."""
    nets = set(d.nodes[:2] if d.kind in ("cap_cmim", "rppd", "inductor") else d.nodes)
    if nets <= SUPPLIES:
        return 2
    return 1 if nets - SUPPLIES - _light else 0


def _stacks(sub) -> tuple[dict[str, Device], set[str]]:
    """Cascode pairs A -> B: same kind and size, A's drain is B's source and that
    node is internal (no other device, not a pin). Returns ({A name: B}, B names)."""
    mos = [d for d in sub.devices if d.kind in ("sg13_lv_nmos", "sg13_lv_pmos")]
    use: dict[str, int] = {}
    for d in sub.devices:
        for n in set(d.nodes):
            use[n] = use.get(n, 0) + 1
    tops = {}
    for a in mos:
        for b in mos:
            same = a.kind == b.kind and all(a.params.get(k) == b.params.get(k) for k in ("w", "l", "ng", "m"))
            n = a.nodes[0]
            if a is not b and same and n == b.nodes[2] and use[n] == 2 and n not in sub.pins:
                tops[a.name] = b
    return tops, {b.name for b in tops.values()}


# Nets that carry the signal/bias current or the RF signal are routed heavy:
# a wide TopMetal2 track (far above the stubs that cross it: little C) over the
# Metal3 track, fed by wide Metal4+Metal5 stubs (Via4 at both ends) through a
# TopMetal1 landing with TopVia1/TopVia2 arrays at each crossing.
# Bias/reference nets and tap ties stay on the thin Metal3/Metal4 channel; so
# does CR-LM's gp: heavy, its wider stubs and TopMetal2 track added ~6 fF to an input
# node whose C the L-match cannot absorb (CSH already at its minimum; retuned at
# tt: S11 -10 dB heavy vs -13 dB thin, for 0.36 dB more NF). CS-LD's vss was light
# (bias current only: M1's current leaves through src) until its tank bank: the bank
# returns the tank's RF current through vss, so vss is heavy in both LNAs.
BIAS_NETS = frozenset({"iref", "ib", "vcn", "vcp"})
LIGHT_NETS = BIAS_NETS | {"gp"}
BLOCK_LIGHT: dict[str, frozenset] = {}      # per block, further light nets (none now)
HEAVY_W = 4.8         # TopMetal2 track width (um): below the 5 um wide-TM2 space rule
HIGH_Z_W = 2.0        # TopMetal2 track width of a high-impedance net (um): TM2.a, one TopVia2 row
HEAVY_STUB_W = 2.4    # Metal4+Metal5 stub width of a heavy net (um): TopVia1 columns at the track
HEAVY_GAP = 5.0       # track-to-track space next to a heavy track (um): sidewall coupling
STUB_GAP = 1.0        # wanted space from a heavy stub to its neighbours (um): coupling
_light = set(LIGHT_NETS)   # set per block by draw_lna
# nets joined locally in the row (no channel track or stubs): CR-LM's gp, whose every
# fF to ground loads the input through Cc (see _route_gp)
BLOCK_LOCAL = {"cr_lm": frozenset({"gp"})}
_local: set[str] = set()


def heavy(net: str) -> bool:
    return net not in _light


def _order(nets: set[str]) -> list[str]:
    """Track order: rfin first and out last, the others in between, so the RF
    input and output tracks are never neighbours (Miller feedback); a _low net
    (CR-LM's out) comes right after rfin instead (_check_low keeps them apart in x)."""
    low = [n for n in ("out",) if n in nets and n in _low]
    mid = sorted(n for n in nets if n not in ("rfin", "out"))
    return [n for n in ("rfin",) if n in nets] + low + mid + [n for n in ("out",) if n in nets and n not in low]


# per block, nets whose track runs right above the first one: CR-LM's out, whose three row
# terminals (the two stack drains and Rf's head) sit side by side, so its row stubs stay a
# few um long and only the tank's one stub crosses the channel (the three stubs up to a top
# track were ~9 fF of Metal5 on the tank node, kpex); the first track (rfin) must not share
# its x span (_check_low: Miller C)
BLOCK_LOW = {"cr_lm": frozenset({"out"})}
_low: set[str] = set()
# per block, lean nets: cascode drain bus on Metal3 alone and cascode gate bus on Metal1 alone
# (stack._drain_bus), track landings one TopVia2 column wide (kpex: each fF on CR-LM's tank)
BLOCK_LEAN = {"cr_lm": frozenset({"out"})}
_lean: set[str] = set()


def _check_low(span: dict[str, tuple[float, float]], first: str) -> None:
    """A _low track and the first track must not overlap in x (they are neighbours in y)."""
    a = span.get(first)
    for net in (n for n in _low if n in span and a is not None):
        lo, hi = span[net]
        if lo - CLEAR < a[1] and a[0] < hi + CLEAR:
            raise OltaError(f"track of {net} overlaps the first track ({first}) in x: {span[net]} vs {a} um")


MIN_HEAVY_STUB_W = 0.65   # narrowest Metal5 stub that still takes a TopVia1 (0.42 + 2 x 0.1)
# high-impedance RF nets (the tank node): stubs at MIN_HEAVY_STUB_W, since a few
# ohms in series with the cascode drain cost nothing while every fF detunes the tank
HIGH_Z = frozenset({"out"})
NARROW_FIRST_GAP = 2.0   # row top to a narrow first track (um): TM2.b to the strap tabs
# per block, nets drawn like HIGH_Z (narrow TopMetal2 track, narrow Metal5 stubs): CR-LM's
# rfin carries only the input's RF current (gate, MIM plates) while its every fF adds
# to the input C the L-match has to absorb
BLOCK_NARROW = {"cr_lm": frozenset({"rfin"})}
_narrow: set[str] = set()


def _hz(net: str) -> bool:
    return net in HIGH_Z or net in _narrow


def _stub_w0(net: str, below: bool) -> float:
    """Wanted width of a heavy stub (um): high-impedance nets narrow, except a lean net's
    stub down from above (CR-LM's tank exit, ~50 um across the channel on Metal5 alone:
    at MIN_HEAVY_STUB_W it put ~10 ohm between the tank and the drains, kpex)."""
    if _hz(net) and not (net in _lean and not below):
        return MIN_HEAVY_STUB_W
    return HEAVY_STUB_W


def _stub_widths(stubs: list) -> list[float]:
    """Stub width per stub: heavy nets get HEAVY_STUB_W, narrowed (about the
    stub's centre) where a neighbouring stub or pad is closer than Mn.e; thin
    stubs and heavy ones that cannot keep MIN_HEAVY_STUB_W get STUB_W."""
    space = rule("Mn_e")
    w = [_stub_w0(st[0], st[3]) if st[5] else STUB_W for st in stubs]

    def extent(i: int, wi: float) -> tuple[float, float]:
        _, x, _, _, pad, _ = stubs[i]
        a, b = x - wi / 2, x + wi / 2
        if pad is not None:
            a, b = min(a, pad.x0), max(b, pad.x1)
        return snap(a), snap(b)

    for _ in range(4):
        for i, (n, x, *_r) in enumerate(stubs):
            if w[i] == STUB_W:
                continue
            room = HEAVY_STUB_W / 2
            for j in range(len(stubs)):
                if j == i:
                    continue
                a, b = extent(j, w[j])
                if b <= x:
                    room = min(room, x - b - max(space, STUB_GAP))
                elif a >= x:
                    room = min(room, a - x - max(space, STUB_GAP))
                else:
                    room = -1.0
            wi = math.floor(2 * room / 0.01) * 0.01
            w[i] = round(min(w[i], wi), 3) if wi >= MIN_HEAVY_STUB_W else STUB_W
    spans = sorted(extent(i, wi) for i, wi in enumerate(w))
    close = [(a, b) for a, b in zip(spans, spans[1:]) if b[0] - a[1] < space - 1e-6]
    if close:
        raise OltaError(f"routing: Metal4/Metal5 stubs/pads too close at {close[:3]} um")
    return w


def _track_w(net: str) -> float:
    return (HIGH_Z_W if _hz(net) else HEAVY_W) if heavy(net) else TRACK_W


def _track_layout(nets: list[str], y0: float) -> tuple[dict, dict, float]:
    """y centre and TopMetal width (0 = thin only) of every net's track; returns the top."""
    ys, ws, y = {}, {}, y0
    prev = None
    for n in nets:
        w = _track_w(n)
        if prev is None:
            y = y0 + w / 2
        else:
            gap = HEAVY_GAP if (heavy(n) or heavy(prev)) else TRACK_PITCH - TRACK_W
            y = y + ws_prev / 2 + gap + w / 2
        ys[n], ws[n] = snap(y), w
        prev, ws_prev = n, w
    return ys, ws, snap(y + ws_prev / 2)


def _ends(b: Box, h: float) -> list[Box]:
    """The two end pieces (height h) of a vertical box, or the box itself if short."""
    if b.h < 1.0:
        return []
    if b.h <= 2 * h + 1.0:
        return [b]
    return [Box(b.x0, b.y0, b.x1, b.y0 + h), Box(b.x0, b.y1 - h, b.x1, b.y1)]


def _route(cv: Canvas, sub, row: Row, inductors: list[Device], bank: "BankPlan | None") -> None:
    degen = _degenerations(sub)           # source net -> spiral drawn under the row (no track)
    under = {d.name for d in degen.values()}
    low = [d for d in inductors if d.name.rsplit("_", 1)[0] in under]
    inductors = [d for d in inductors if d not in low]
    returns = {n: row.slot_x for d in low for n in d.nodes[:2] if n not in degen}
    y_floor = snap(cv.cell.bounding_box()[0][1]) if low else 0.0    # the row's lowest shape
    pins = [p for p in sub.pins if bank is None or p not in bank.codes]   # code pins: _code_lines
    nets = _order({t.net for t in row.terms if t.net not in _local and t.net not in degen}
                  | {n for d in inductors for n in d.nodes[:2]} | set(pins) | set(returns))
    # a narrow first track (CR-LM's rfin) right above the row: its straps and stubs shrink
    y0 = snap(row.y_top + (NARROW_FIRST_GAP if nets and nets[0] in _narrow else 4.0))
    track_y, track_w, y_top = _track_layout(nets, y0)
    y_above = snap(y_top + 4.0)
    below = [(t.net, t.pad.cx) for t in row.terms if t.net not in degen] + list(returns.items())
    by_name = {d.name: d for d in sub.devices}
    caps = {ind.name: by_name[c] for c, ind in _tank_caps(sub).items()}
    upper, leads, placed = _inductors(cv, inductors, y_above, below, caps, nets, bank)
    cv.bank = placed
    upper += _pads(cv, [p for p in pins if not heavy(p)], y_above, below, upper, leads)
    stubs = [(t.net, t.pad.cx, t.pad.y0, True, t.pad, heavy(t.net) if t.heavy is None else t.heavy)
             for t in row.terms if not t.strap and not t.joined and t.net not in _local and t.net not in degen]
    stubs += [(n, x, y, False, None, heavy(n)) for n, x, y, top in upper if not (top and heavy(n))]
    widths = _stub_widths(stubs)
    risers = [(n, x, y) for n, x, y, top in upper if top and heavy(n)]
    # a Metal3 track only for nets with a thin stub: under a TopMetal2 track it adds C, not conductance
    thin = {st[0] for st, sw in zip(stubs, widths) if not (heavy(st[0]) and sw >= MIN_HEAVY_STUB_W)}
    span, xs, land = {}, {}, {}     # land: (net, x) -> TopMetal1 landing half width (um)
    for (net, x, y, below_, pad, _), sw in zip(stubs, widths):
        ty, hw = track_y[net], max(track_w[net], TRACK_W) / 2
        y_lo, y_hi = (y, ty + hw) if below_ else (ty - hw, y)
        stub = Box(x - sw / 2, y_lo, x + sw / 2, y_hi)
        wide = heavy(net) and sw >= MIN_HEAVY_STUB_W
        if net in thin:
            cv.stack(Box(x - sw / 2, ty - TRACK_W / 2, x + sw / 2, ty + TRACK_W / 2), "Metal3", "Metal4")
        if wide:
            cv.rect("Metal5", stub)
            # Via4 along the stub, kept 0.3 um off the end stacks' own Via4 arrays
            v = Box(stub.x0, pad.y1 + 0.3, stub.x1, stub.y1) if below_ else Box(stub.x0, stub.y0, stub.x1, y - 0.3)
            ends = _ends(v, 3.0)          # M4 || M5 joined at both ends only (via count)
            if _hz(net) and below_ and ends:
                # Metal5 alone carries the run (farther from the substrate: less C; the
                # R costs nothing here), Metal4 only where it meets the pad
                ends = ends[:1]
                stub = Box(stub.x0, stub.y0, stub.x1, ends[0].y1)
            elif _hz(net) and not below_:
                ends, stub = [], None     # Metal5 alone, abutting its owner's via stack
            for vb in ends:
                cv.via_array("Via4", vb)
        if stub is not None:
            cv.rect("Metal4", stub)
        if wide:
            e = rule("TV1_d") - rule("TV1_c")      # TopMetal1 enclosure beyond the Metal5 one
            cv.via_array("TopVia1", Box(x - sw / 2, ty - hw + e, x + sw / 2, ty + hw - e), enc=rule("TV1_c"))
            xs.setdefault(net, set()).add(x)
            land[net, x] = max(LEAN_LAND_HALF, sw / 2 + e) if net in _lean else LAND_HALF
        lo, hi = span.get(net, (x, x))
        span[net] = (min(lo, x), max(hi, x))
    for t in (t for t in row.terms if t.strap):
        p = t.pad
        cv.rect("TopMetal2", Box(p.x0, p.y0, p.x1, track_y[t.net]))
        lo, hi = span.get(t.net, (p.cx, p.cx))
        span[t.net] = (min(lo, p.cx), max(hi, p.cx))
    for net, x, y in risers:            # TopMetal1 riser from the track up to its owner's TopMetal1
        cv.rect("TopMetal1", Box(x - RISER_W / 2, track_y[net] - track_w[net] / 2, x + RISER_W / 2, y))
        xs.setdefault(net, set()).add(x)
        lo, hi = span.get(net, (x, x))
        span[net] = (min(lo, x), max(hi, x))
    if placed is not None:              # the bank's vss strap lands on its track like a riser
        x, half = _vss_strap(cv, placed, track_y, track_w, xs, land)
        xs.setdefault(placed.plan.vss, set()).add(x)
        land[placed.plan.vss, x] = half
        lo, hi = span.get(placed.plan.vss, (x, x))
        span[placed.plan.vss] = (min(lo, x - half), max(hi, x + half))
        returns = {placed.plan.vss: x} | returns      # its pin there, unless a degeneration return has it
    for net, (lo, hi) in span.items():
        if net in thin:
            cv.hwire("Metal3", lo - STUB_W / 2, hi + STUB_W / 2, track_y[net], TRACK_W)
        if heavy(net) and xs.get(net):
            ext = HEAVY_STUB_W / 2 + 0.5
            t1 = cv.hwire("TopMetal2", lo - ext, hi + ext, track_y[net], track_w[net])
            runs = []                       # TopMetal1 landings (TopVia1 below, TopVia2 above)
            for x in sorted(xs[net]):
                half = land.get((net, x), LAND_HALF)
                a, b = max(t1.x0, x - half), min(t1.x1, x + half)
                if runs and a <= runs[-1][1] + 2.0:
                    runs[-1][1] = b
                else:
                    runs.append([a, b])
            for a, b in runs:
                cv.via_array("TopVia2", cv.rect("TopMetal1", Box(a, t1.y0, b, t1.y1)))
    _check_low(span, nets[0])
    _track_pins(cv, [p for p in pins if heavy(p)], row.terms, track_y, track_w, span, returns)
    for net in sorted(_local):
        _route_gp(cv, [t for t in row.terms if t.net == net], [t for t in row.terms if t.net != net])
    channel = min(track_y[n] - max(track_w[n], TRACK_W) / 2 for n in nets)     # lowest track's bottom
    for d in low:
        _degeneration(cv, d, row, set(degen), (track_y, track_w), channel, y_floor)


GP_M5_W = 1.0          # Metal5 width of the local gp route (um)
GP_EDGE = 0.5          # bridge to the Cc plates' bottom edge, and to pads above it (um)


def _route_gp(cv: Canvas, terms: list[Term], others: list[Term]) -> None:
    """CR-LM's gp without a channel track or tabs, all on Metal5 in the row: the Cc
    bottom plates (drawn without tab) joined edge to edge by a Metal5 bridge along the
    plates' bottom edge, which runs on east (under the Mn stack's source landing, not over
    its source bus: gp-sn C) to under the Mp gate pad and straight up over it (Via4 onto
    the pad); Rf's gp
    end (its bottom head: place_rppd) joins the bridge straight over or under it, by a
    Metal5 run from a Via4 landing on its Metal4 pad riser."""
    caps = sorted((t for t in terms if not t.rf and t.pad.h > 3.0 and t.pad.w > 3.0), key=lambda t: t.pad.cx)
    gate = [t for t in terms if t.rf]
    res = [t for t in terms if t not in caps and t not in gate]
    if len(gate) != 1 or not caps or len(res) != 1:
        raise OltaError(f"gp local route: unexpected terminals {[(t.net, t.pad) for t in terms]}")
    g, r = gate[0].pad, res[0].pad
    c0, c1 = caps[0].pad, caps[-1].pad
    hw = GP_M5_W / 2
    if not c1.x1 < r.cx < g.cx:
        raise OltaError("gp local route: expected caps, Rf, Mp gate west to east")
    block = [t.pad for t in others if t.pad.x1 > c1.x1 - 1e-6 and t.pad.x0 < g.x1 + 1.0]
    yb0 = snap(max(c.pad.y0 for c in caps) + GP_EDGE)
    yb1 = snap(yb0 + GP_M5_W)
    if yb1 > min([o.y0 for o in block] + [c1.y1]) - GP_EDGE:
        raise OltaError("gp local route: no room for the bridge under the row's pads")
    if any(yb0 < c.pad.y0 or yb1 > c.pad.y1 for c in caps):
        raise OltaError("gp local route: bridge outside the cap plates")
    cv.rect("Metal5", Box(c0.x1 - 0.5, yb0, snap(g.cx + hw), yb1))      # plate to plate, on east
    cv.rect("Metal5", Box(snap(g.cx - hw), yb0, snap(g.cx + hw), g.y1))    # up over the gate pad
    cv.rect("Metal5", g)
    cv.via_array("Via4", g)
    lw = snap(rule("TV1_a") + 2 * rule("TV1_d") + 0.4)                  # Via4 landing (um)
    land = Box(snap(r.cx - lw / 2), r.y0, snap(r.cx + lw / 2), snap(r.y0 + lw))
    cv.rect("Metal4", Box(r.x0, r.y0, r.x1, land.y1))
    cv.rect("Metal4", land)
    cv.rect("Metal5", land)
    cv.via_array("Via4", land)
    # Rf's gp end straight onto the bridge (over or under it): shorter than an L back west to the
    # last plate's corner (~50 um of Metal5 on gp, ~3.6 fF kpex, for the long Rf)
    x0, x1 = snap(r.cx - hw), snap(r.cx + hw)
    cv.rect("Metal5", Box(x0, min(yb0, land.y0), x1, max(yb1, land.y1)))


def _track_pins(cv: Canvas, pins: list[str], terms: list[Term], track_y: dict, track_w: dict,
                span: dict, at: dict[str, float] | None = None) -> None:
    """Pin of a heavy net: a square of its track width on its own TopMetal2 track, over the
    transistor's terminal stub if it has one (shortest path from the pin to the
    device), else over the track's middle; `at` (net -> x, um) overrides both (the
    degeneration return: the pin where the source spiral's current reaches the track).
    No pad and no riser: the bench models the bond pad itself, and a drawn pad only
    added C (rfin, out)."""
    for net in pins:
        xs = [t.pad.cx for t in terms if t.net == net and t.rf and not t.joined]
        x = (at or {}).get(net, xs[0] if xs else snap(sum(span[net]) / 2))
        h = track_w[net] / 2
        cv.pin(net, "TopMetal2", Box(x - h, track_y[net] - h, x + h, track_y[net] + h))


LAND_HALF = 2.5        # TopMetal1 landing half width about a heavy stub on its track (um)
LEAN_LAND_HALF = 1.0   # the same for a lean net: one TopVia2 column (0.9 + 2 x 0.5 enclosure)
CLEAR = HEAVY_STUB_W + STUB_GAP + 0.1   # stub centre to stub centre (um): heavy stubs keep their width
RISER_W = 3.0          # TopMetal1 riser of a TopMetal-level terminal (pad, tank) to its track (um)
JOIN_H = 3.0           # riser's TopMetal1 landing on its owner (um), with TopVia2 or TopVia1
# a riser clears other nets' stubs and their TopMetal1 track landings (+-2.5 um) by TM1.b
RISER_CLEAR = RISER_W / 2 + 2.5 + 1.7


def _free(x: float, taken: list[float], clear: float = CLEAR) -> bool:
    return all(abs(x - t) >= clear for t in taken)


def _riser_join(cv: Canvas, x: float, y: float, via: str) -> None:
    """TopMetal1 landing (RISER_W x JOIN_H, lower edge y) with a `via` array to its owner."""
    cv.via_array(via, cv.rect("TopMetal1", Box(x - RISER_W / 2, y, x + RISER_W / 2, y + JOIN_H)))


def _near(target: float, ok) -> float:
    """Grid point nearest `target` (0.5 um steps, either side) for which ok(x)."""
    for k in range(4000):
        x = snap(target + (k + 1) // 2 * 0.5 * (1 if k % 2 else -1))
        if ok(x):
            return x
    raise OltaError(f"no free position near x = {target} um")


def _target(net: str, stubs: list[tuple[str, float]], default: float) -> float:
    xs = [x for n, x in stubs if n == net]
    return sum(xs) / len(xs) if xs else default


def _pads(cv: Canvas, pins: list[str], y: float, below: list, upper: list,
          leads: list[tuple[float, float]]) -> list[tuple[str, float, float, bool]]:
    """TopMetal2 pin pads above the channel for light nets (heavy ones: _track_pins),
    each over its net's stubs (short track) where its own stub (a TopMetal1 riser
    for heavy nets, else Metal4) clears every other net's stub and every pad."""
    out, boxes = [], list(leads)
    stubs = list(below) + [(n, x) for n, x, _, _ in upper]
    gap = rule("TM2_b") + 1.0
    allx = [x for _, x in below]
    for net in pins:
        t = _target(net, stubs, sum(allx) / len(allx))
        others = [x for n, x in stubs if n != net or not heavy(net)]
        clear = RISER_CLEAR if heavy(net) else CLEAR
        x = _near(t, lambda x: _free(x, others, clear) and all(
            x + PAD_UM / 2 + gap <= a or x - PAD_UM / 2 - gap >= b for a, b in boxes))
        pad = Box(x - PAD_UM / 2, y, x + PAD_UM / 2, y + PAD_UM)
        cv.pin(net, "TopMetal2", pad)
        if heavy(net):
            _riser_join(cv, x, y, "TopVia2")
        else:
            cv.stack(Box(x - 1.5, y, x + 1.5, y + 3.0), "Metal4", "TopMetal2")
        out.append((net, x, y, heavy(net)))
        stubs.append((net, x))
        boxes.append((pad.x0, pad.x1))
    return out


def _inductors(cv: Canvas, inductors: list[Device], y: float, below: list[tuple[str, float]],
               caps: dict[str, Device], order: list[str], bank: "BankPlan | None" = None) \
        -> tuple[list[tuple[str, float, float]], list, "BankPlaced | None"]:
    """Tank inductors above the channel, each with its tank cap (if any) right under
    its leads, placed so that the signal stub lands over that net's stubs (short
    track) with every stub clear of the stubs from the device row; the bank beside the
    tank whose cap's top plate is on the bank's out net (_place_bank), that tank lifted to
    make room for it. Returns the stubs (net, x, y), the blocked x spans (leads, caps,
    bank) for the pin pads and the placed bank."""
    out, blocked, x_min, placed = [], [], -1e9, None
    for d in inductors:
        name = d.name.rsplit("_", 1)[0]            # instance name M_k -> device name
        cap = caps.get(name)
        mine = bank if bank is not None and cap is not None and cap.nodes[0] == bank.out else None
        y_t = y if mine is None else _lifted(d, cap, mine, y)
        draw = lambda c, x: _tank(c, d, cap, x, y_t)[:2]
        stubs0, box0 = draw(Canvas("probe"), 0.0)
        sig = [(n, x) for n, x, _, _ in stubs0 if n in HIGH_Z] or \
            [(n, x) for n, x, _, _ in stubs0 if n not in SUPPLIES] or [(n, x) for n, x, _, _ in stubs0]
        t = sum(_target(n, below, 0.0) - x for n, x in sig) / len(sig)
        half = d.params["d"] * 1e6 / 2 + d.params["s"] * 1e6      # IND marker half width
        cx = _near(max(t, x_min + half), lambda c: c - half >= x_min
                   and all(_free(c + x, _taken(below, n, top, order), RISER_CLEAR if top else CLEAR)
                           for n, x, _, top in stubs0))
        stubs, box, node = _tank(cv, d, cap, cx, y_t)
        out += stubs
        blocked.append(box)
        if mine is not None:
            placed = _place_bank(cv, mine, node, box, y)
            b = placed.box
            blocked.append((b.x0 - BANK_CLEAR, b.x1 + BANK_CLEAR))
            box = (box[0], max(box[1], b.x1))
        x_min = snap(max(box[1], cx + d.params["d"] * 1e6 / 2 + d.params["s"] * 1e6) + DEV_GAP)
    if bank is not None and placed is None:
        raise OltaError(f"{bank.dev.name}: no tank cap with its top plate on {bank.out} to draw the bank beside")
    return out, blocked, placed


def _taken(below: list[tuple[str, float]], net: str, riser: bool, order: list[str]) -> list[float]:
    """Row stub x positions a tank exit of `net` must clear. A heavy net's
    TopMetal1 riser starts at its own track, so it only crosses the landings of
    the tracks above (`order`: tracks bottom to top): it may drop straight over
    its own net's stubs and over those of the tracks below (no track run: no C, no R)."""
    if not (riser and heavy(net)):
        return [x for _, x in below]
    return [x for n, x in below if n in order and order.index(n) > order.index(net)]


@dataclass(frozen=True)
class TankNode:
    """Where a tank's cap-top-plate net (the tank node) is drawn (um)."""
    tp: Box              # the spiral's port on that net (TopMetal2 lead down onto the top plate)
    bp: Box              # its other port
    ind: Box             # the spiral's IND marker
    tab: Box             # the TopMetal2 tab under the top plate, where the net's exit leaves
    riser: bool          # the exit is a TopMetal1 riser (else a Metal5 stub from Metal4 at the tab)


def _tank(cv: Canvas, d: Device, cap: Device | None, cx: float, y: float):
    """Inductor centred at cx; without a cap its two ports drop to Metal4 stubs.
    With a cap (MIM top plate on one inductor net, bottom on the other): the
    MIM sits under the leads, the lead of the top-plate net runs on TopMetal2
    straight onto the top plate, the other lead's TopMetal1 underpass lands on a
    Metal5 extension of the bottom plate through a TopVia1 array; each net then
    leaves by one Metal4 stub below the cap. Returns stubs, the x span (um) and, with a cap,
    the tank node (TankNode)."""
    w, s, dd, nr = d.params["w"] * 1e6, d.params["s"] * 1e6, d.params["d"] * 1e6, int(d.params["nr"])
    lead = 10.0
    if cap is None:
        cy = snap(y + 2 * lead + w + dd / 2 + 10.0)
        p = place_inductor(cv, _spiral_cell(cv, d), cx, cy, w, s, dd, nr, lead, stack=_stacked(d),
                           shield=_shielded(d))
        stubs = []
        for net, port in ((d.nodes[0], p.left), (d.nodes[1], p.right)):
            b = Box(port.cx - 1.5, port.y0 - 5.5, port.cx + 1.5, port.y0 - 2.5)
            cv.rect("TopMetal2", Box(b.x0, b.y0, b.x1, port.y0 + 0.5))
            cv.stack(b, "Metal4", "TopMetal2")
            stubs.append((net, b.cx, b.y0, False))
        stubs += _shield_tie(cv, d, p, [p.left, p.right])
        x0 = min(p.left.x0, p.right.x0, p.shield.x0 if p.shield else p.left.x0)
        return stubs, (x0 - 1.5, max(p.left.x1, p.right.x1) + 1.5), None
    wc = snap(cap.params["w"] * 1e6)
    m5 = rule("Mim_c")
    tab_h = m5 + 6.0                          # top-plate tab below the Metal5 plate
    y_mim = snap(y + tab_h + 3.0)
    y_port = snap(y_mim + wc + 3.0)           # port bottoms (um)
    cy = snap(y_port + w + 2 * lead + dd / 2)
    p = place_inductor(cv, _spiral_cell(cv, d), cx, cy, w, s, dd, nr, lead, stack=_stacked(d),
                       shield=_shielded(d))
    # the cap's top-plate net on the outer (TopMetal2) lead when possible
    top_net, bot_net = cap.nodes[0], cap.nodes[1]
    ports = {d.nodes[0]: p.left, d.nodes[1]: p.right}
    tp, bp = ports[top_net], ports[bot_net]
    # MIM: right edge under the right port if the top net is there, else left edge; a MIM
    # wider than the lead spacing reaches out past its own port instead (the other lead's
    # TopMetal1 riser passes beside it)
    gap = rule("TM1_b")
    mx0 = snap(max(tp.x1 - wc, bp.x1 + gap)) if tp is p.right else snap(min(tp.x0, bp.x0 - gap - wc))
    c = draw_cap_cmim(cv, mx0, y_mim, wc, wc, tab="s")
    cv.rect("TopMetal2", Box(tp.x0, snap(y_mim + wc - 3.0), tp.x1, tp.y1))     # lead onto the top plate
    # bottom plate: Metal5 extension under the other port, TopVia1 to its TopMetal1 riser
    if not (bp.x1 + rule("TM1_b") <= mx0 or bp.x0 >= mx0 + wc + rule("TM1_b")):
        raise OltaError(f"{d.name}: tank cap {cap.name} too wide for the lead spacing")
    ext = cv.rect("Metal5", Box(min(bp.x0 - 0.5, mx0 - m5), c.bottom.y0,
                                max(bp.x1 + 0.5, mx0 + wc + m5), snap(y_mim + 6.0)))
    riser = cv.rect("TopMetal1", Box(bp.x0, ext.y0, bp.x1, bp.y1))
    cv.via_array("TopVia1", Box(riser.x0, ext.y0, riser.x1, ext.y1), enc=rule("TV1_d"))
    if bp is p.right:                         # outer lead is TopMetal2 only: join the riser
        cv.via_array("TopVia2", bp)
    # exits: TopMetal1 risers down to the tracks, from the top-plate tab (TopVia2)
    # and from the bottom-plate riser (already on TopVia1)
    tx = snap(tp.cx)
    tab = cv.rect("TopMetal2", Box(tx - RISER_W / 2, snap(y_mim - tab_h), tx + RISER_W / 2, y_mim + 1.0))
    if top_net in _low and _hz(top_net):
        # its track lies low (BLOCK_LOW): down to Metal4 here, a Metal5 stub (_stub_w0) crosses
        # the channel (a 3 um TopMetal1 riser there: ~0.13 fF/um on the tank node, kpex)
        cv.stack(Box(tab.x0, tab.y0, tab.x1, snap(tab.y0 + JOIN_H)), "Metal4", "TopMetal2")
        top_exit = (top_net, tx, tab.y0, False)
    else:
        _riser_join(cv, tx, tab.y0, "TopVia2")
        top_exit = (top_net, tx, tab.y0, True)
    stubs = [top_exit, (bot_net, snap(bp.cx), riser.y0, True)]
    low = [c.bbox, ext, riser, tab, tp, bp]          # what reaches down to the pad row
    stubs += _shield_tie(cv, d, p, low)
    if p.shield is not None:
        low.append(p.shield)
    node = TankNode(tp, bp, p.ind, tab, top_exit[3])
    return stubs, (min(b.x0 for b in low), max(b.x1 for b in low)), node


# ---------------------------------------------------------------- source degeneration
# The degeneration spiral (CR-LM's LS) sits under the device row, its source lead straight
# below the common-source device's source bus, which runs along the cascode stack's bottom:
# the source node is a few um of Metal3, a via-stack landing and one TopMetal2 (+TopMetal1)
# strap, with no channel track. The tank spiral keeps its place above the channel over the output stubs, so both
# spirals' leads meet their own transistor terminals; side by side above the channel one of
# the two nets would need a track of about a spiral's width plus the gap (~400 um): unmodelled
# L in series with a spiral and C on the tank node or the source.
IND_GAP_UM = 100.0      # minimum edge-to-edge distance between IND markers (um): the magnetic
#                         coupling between the tank spiral and the source spiral is not modelled
SPIRAL_LEAD_UM = 10.0   # lead length from the IND marker edge to the port (um), as the tank's
PORT_CLEAR = 3.0        # the source spiral's ports below the row's lowest shape (um): > TM2.b
LAND_H = 6.0            # source landing height (um): three rows of TopVia2 (the via stack is
#                         most of the source route's R)
STRAP_W_MAX = 2.0       # source strap width at most this many spiral trace widths (more: C, little R)
LAND_CLEAR = 2.0        # landing to any other metal below the stack (um): >= TM2.b, every level


def _degenerations(sub) -> dict[str, Device]:
    """Source-degeneration inductors: between the source of a cascode stack's common-source
    device and a supply. Source net -> inductor device."""
    tops, _ = _stacks(sub)
    srcs = {d.nodes[2] for d in sub.devices if d.name in tops}
    out = {}
    for d in (d for d in sub.devices if d.kind == "inductor"):
        a, b = d.nodes[:2]
        for src, sup in ((a, b), (b, a)):
            if src in srcs and sup in SUPPLIES:
                out[src] = d
    return out


def _slot_after(seq: list[Device], sub) -> tuple[str, float] | None:
    """(anchor device, slot width um) of the row slot the degeneration return rises in: right
    after the degenerated stack, or after the last device on an in-row local net to its east
    (CR-LM's gp: the riser must not cross the Metal5 gp route), so the slot is empty
    from the row's bottom to the channel. Its width keeps the riser (the spiral's trace width)
    clear of other nets' stubs and their track landings (RISER_CLEAR)."""
    degen = _degenerations(sub)
    if not degen:
        return None
    if len(degen) > 1:
        raise OltaError(f"{sub.name}: {len(degen)} source-degeneration spirals; the row has one return slot")
    src, ind = next(iter(degen.items()))
    tops, _ = _stacks(sub)
    at = next(i for i, d in enumerate(seq) if d.name in tops and d.nodes[2] == src)
    local = [i for i, d in enumerate(seq) if i > at and set(d.nodes) & BLOCK_LOCAL.get(sub.name, frozenset())]
    anchor = seq[max(local, default=at)]
    return anchor.name, snap(_return_w(ind) + 2 * (RISER_CLEAR - RISER_W / 2))


def _return_w(ind: Device) -> float:
    """Width of the degeneration return (um): the spiral's own trace width."""
    return snap(ind.params["w"] * 1e6)


def _ind_boxes(cv: Canvas) -> list[Box]:
    """IND markers already drawn (um), the spiral cells' included."""
    ln, dt = layer("IND")
    return [Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cv.polygons()
            if p.layer == ln and p.datatype == dt]


def _gap(a: Box, b: Box) -> float:
    """Edge-to-edge distance of two boxes (um)."""
    dx = max(0.0, a.x0 - b.x1, b.x0 - a.x1)
    dy = max(0.0, a.y0 - b.y1, b.y0 - a.y1)
    return math.hypot(dx, dy)


def _inside(a: Box, b: Box) -> bool:
    """a lies within b (1 nm tolerance)."""
    g = b.grow(1e-3)
    return g.x0 <= a.x0 and g.y0 <= a.y0 and a.x1 <= g.x1 and a.y1 <= g.y1


def _obstacles(cv: Canvas, side: dict[str, float], x0: float, x1: float, below: float) -> list[Box]:
    """Shapes on the layers of `side` (layer -> lateral clearance, um) that come within that
    clearance of the x span [x0, x1] and whose bottom lies below y = `below` (the spiral
    cells' shapes included)."""
    nums = {layer(n): c for n, c in side.items()}
    out = []
    for p in cv.polygons():
        c = nums.get((p.layer, p.datatype))
        (a, b), (e, f) = p.bounding_box()
        if c is not None and b < below - 1e-6 and e > x0 - c and a < x1 + c:
            out.append(Box(a, b, e, f))
    return out


def _side_clear() -> dict[str, float]:
    """Lateral clearance per landing level (um): the space rule, at least 0.5 um."""
    side = {m: max(0.5, rule("Mn_e")) for m in ("Metal2", "Metal3", "Metal4", "Metal5")}
    return side | {"TopMetal1": rule("TM1_b"), "TopMetal2": rule("TM2_b")}


def _source_landing(cv: Canvas, bus: Box, outer: Box) -> Box:
    """The source bus carried down out of the stack: Metal3 over the full bus width through
    the tap ring (Metal3, not Metal2: less C to the ring) and under any Metal5 route along
    the stack's bottom, onto a Metal3..TopMetal2 landing LAND_CLEAR below everything else
    there. Returns the landing (um)."""
    x0, x1, side = bus.x0, bus.x1, _side_clear()
    obst = _obstacles(cv, side, x0, x1, bus.y0)
    top = snap(outer.y0 - LAND_CLEAR)
    moved = True
    while moved:
        moved = False
        for o in obst:
            if o.y1 > top - LAND_H - LAND_CLEAR and o.y0 < top + LAND_CLEAR:
                top, moved = snap(o.y0 - LAND_CLEAR), True
    land = Box(x0, snap(top - LAND_H), x1, top)
    thin = [o for o in _obstacles(cv, {"Metal3": side["Metal3"]}, x0, x1, bus.y0)
            if o.y1 > land.y0 - side["Metal3"]]
    if thin:
        raise OltaError(f"source landing: Metal3 in the way under the stack at {thin[:2]}")
    cv.rect("Metal3", Box(x0, land.y0, x1, bus.y1))
    cv.stack(land, "Metal3", "TopMetal2")
    return land


def _source_spiral(cv: Canvas, ind: Device, src: str, land: Box, y_floor: float) -> tuple[Box, Box, Box]:
    """Degeneration spiral below the row with its leads up (draw_inductor up=True), centred
    so that its source lead rises straight into the landing (_source_strap); ports
    PORT_CLEAR below the row, and the IND marker at least IND_GAP_UM from every other one.
    Returns (return port, source strap, IND marker) in um."""
    w, s, dd = (ind.params[k] * 1e6 for k in ("w", "s", "d"))
    nr = int(ind.params["nr"])
    left = ind.nodes[0] == src
    if not left and ind.nodes[1] != src:
        raise OltaError(f"{ind.name}: no lead on the source net {src}")
    probe = draw_inductor(Canvas("probe"), 0.0, 0.0, w, s, dd, nr, SPIRAL_LEAD_UM, up=True)
    sp = probe.left if left else probe.right
    cx = snap(land.cx - sp.cx)
    cy = snap(y_floor - PORT_CLEAR - max(probe.left.y1, probe.right.y1))
    for other in _ind_boxes(cv):
        if _gap(probe.ind.move(cx, cy), other) < IND_GAP_UM:
            cy = snap(min(cy, other.y0 - IND_GAP_UM - probe.ind.y1))
    if _shielded(ind):
        raise OltaError(f"{ind.name}: a shield under the source spiral is not drawn by this generator")
    p = place_inductor(cv, _spiral_cell(cv, ind), cx, cy, w, s, dd, nr, SPIRAL_LEAD_UM, up=True,
                       stack=_stacked(ind))
    sp, rp = (p.left, p.right) if left else (p.right, p.left)
    return rp, _source_strap(cv, sp, land, min(snap(STRAP_W_MAX * w), land.w), p.ind.y1), p.ind


def _source_strap(cv: Canvas, port: Box, land: Box, ws: float, ind_top: float) -> Box:
    """TopMetal2 strap (width ws) from the source port up into the landing, TopMetal1 under
    it: the source lead leaves the spiral on its TopMetal1 underpass, which so runs on
    without a TopVia2 array in series. The TopMetal1 stops LAND_CLEAR short of other nets'
    Metal5 on the way (CR-LM's gp route under the Mn stack: TopMetal1 right over it would
    couple the two), where a TopVia2 array hands over to the TopMetal2 alone. Returns the strap."""
    strap = Box(snap(port.cx - ws / 2), port.y0, snap(port.cx - ws / 2) + ws, land.y1)
    side = {m: rule(r) for m, r in (("TopMetal1", "TM1_b"), ("TopMetal2", "TM2_b"))}
    near = [o for o in _obstacles(cv, side, strap.x0, strap.x1, land.y0)       # the spiral's own excepted
            if o.y1 > strap.y0 - rule("TM2_b") and o.y0 > ind_top and not _inside(o, port)]
    if near:
        raise OltaError(f"TopMetal in the source strap's way at {near[:2]}")
    m5 = [o for o in _obstacles(cv, {"Metal5": 0.0}, strap.x0, strap.x1, land.y0) if o.y1 > strap.y0]
    top = snap(min([o.y0 - LAND_CLEAR for o in m5] + [land.y1]))
    if top >= port.y1 + JOIN_H:
        cv.rect("TopMetal1", Box(strap.x0, port.y0, strap.x1, top))
        if top < land.y0:                   # short of the landing: hand over to the TopMetal2
            cv.via_array("TopVia2", Box(strap.x0, snap(top - JOIN_H), strap.x1, top))
    return cv.rect("TopMetal2", strap)


def _degeneration(cv: Canvas, d: Device, row: Row, sources: set[str], tracks: tuple[dict, dict],
                  channel: float, y_floor: float) -> None:
    """The source spiral `d` under the row: landing under its stack's source bus, the spiral
    and its source strap, the return up the row slot onto its channel track (um)."""
    track_y, track_w = tracks
    src = next(n for n in d.nodes[:2] if n in sources)
    ret = next(n for n in d.nodes[:2] if n != src)
    land = _source_landing(cv, *row.buses[src])
    port, strap, _ = _source_spiral(cv, d, src, land, y_floor)
    hw = track_w[ret] / 2
    track = Box(row.slot_x - hw, track_y[ret] - hw, row.slot_x + hw, track_y[ret] + hw)
    _return_riser(cv, port, row.slot_x, _return_w(d), snap(channel - rule("TM2_b") - 1.0), track, strap)


def _return_riser(cv: Canvas, port: Box, x: float, wr: float, tm2_top: float, track: Box, keep: Box) -> None:
    """The degeneration return: a TopMetal2 jog from the return port to the row slot at x,
    then up the slot on TopMetal2 + TopMetal1 (joined by TopVia2 at both ends) to just
    under the first channel track, and on TopMetal1 alone under the tracks up onto its own
    (TopVia2 there). `keep`: the source strap, which the jog must not cross."""
    r = Box(snap(x - wr / 2), port.y0, snap(x - wr / 2) + wr, track.y1)
    jog = Box(min(port.x0, r.x0), port.y0, max(port.x1, r.x1), port.y1)
    if jog.x0 < keep.x1 + rule("TM2_b") and jog.x1 > keep.x0 - rule("TM2_b"):
        raise OltaError("degeneration return: the jog to the slot would cross the source strap")
    cv.rect("TopMetal2", jog)
    cv.rect("TopMetal2", Box(r.x0, r.y0, r.x1, tm2_top))
    cv.rect("TopMetal1", r)
    for b in (Box(r.x0, port.y0, r.x1, port.y1), Box(r.x0, snap(tm2_top - JOIN_H), r.x1, tm2_top),
              Box(r.x0, track.y0, r.x1, track.y1)):
        cv.via_array("TopVia2", b)


# ---------------------------------------------------------------- tank bank
# The tank's switched-MIM bank (a sub-block instance, e.g. Xbank out vss b0..b5 tank_bank_cs_ld) is
# its own layout (olta.layout.bank_unit.draw_bank_unit, the bank block's drawing) placed as one
# child cell beside the tank cap, on the side of the cap's top-plate lead (the tank node), its out
# bar facing that lead (mirrored if the lead is the right one) BANK_CLEAR from every tank shape.
# One TopMetal2 plate joins the lead, the tab under the top plate and the bar over the bar's whole
# length: the tank node reaches the bank across the BANK_CLEAR gap (an earlier try put the bank
# 140-171 um away on a 2 um TopMetal2 run, ~3.2 ohm, and the bank was ~3x lossier inside the LNA
# than alone). The tank is lifted until the bank fits between the pad row and the spiral's IND
# marker (BANK_CLEAR below it): the tank's exits to the channel grow by the lift. The bank's vss:
# its bottom bus (TopMetal1) straight down onto its net's TopMetal2 track by a TopMetal1 strap as
# wide as the bus, that net's pin there (_vss_strap); its code pins on Metal2 lines under the bank
# out to the die's nearer side edge, where the LNA's code pins sit (_code_lines).
BANK_CLEAR = 5.0        # bank to anything but its own wires (um)
CODE_W = 1.0            # Metal2 code line (um): as the bank's own gate side lines
CODE_S = 0.5            # between code lines (um)
CODE_CLR = 0.5          # bank's bottom edge (its code pins) to the first code line (um)
CODE_PIN_UM = 1.0       # code pin length along its line, at the die edge (um)
TM2_OHM_SQ = 0.011      # TopMetal2 sheet resistance (ohm/sq): RPSQ of the kit's sg13g2_typ.itf
STRAP_FINGER_UM = 24.0  # widest finger of the vss strap (um): under Slt.c (30 um without a slit)


@dataclass(frozen=True)
class BankPlan:
    """The bank instance and its own layout (bank coordinates, um)."""
    dev: Device
    canvas: Canvas          # top cell = the bank's block name
    out: str                # LNA nets on the bank's out and vss pins
    vss: str
    codes: tuple[str, ...]  # LNA nets on its code pins, b0 first
    bar: Box                # TopMetal2 out bar (its pin's bar)
    bus: Box                # TopMetal1 of its bottom bus (vss)
    pins: dict              # LNA code net -> the bank's Metal2 code pin


@dataclass(frozen=True)
class OutRoute:
    """The TopMetal2 plate from the tank node's spiral port down to the bank's out bar: the
    length from the port's bottom edge to the bar's centre (its pin), its width and the
    estimated R (TM2_OHM_SQ x length / width, the crossing of the gap to the bar left out:
    gap / bar length squares, < 0.1 here)."""
    length_um: float
    width_um: float
    ohm: float


@dataclass
class BankPlaced:
    """The bank as placed in the LNA (LNA coordinates, um)."""
    plan: BankPlan
    box: Box                # its cell's bounding box
    bar: Box
    bus: Box
    pins: dict              # LNA code net -> its code pin
    plate: Box              # the TopMetal2 plate tank node -> bar
    route: OutRoute
    strap: Box | None = None


def _is_bank(d: Device) -> bool:
    """A sub-block instance other than the bias mirror: a tank bank (bank_of checks it)."""
    return d.kind not in KIT_DEVICES and d.kind != "bias_mirror"


def _bank_plan(sub) -> BankPlan | None:
    """The block's bank instance with its own layout drawn, or None."""
    banks = [d for d in sub.devices if _is_bank(d)]
    if not banks:
        return None
    if len(banks) > 1:
        raise OltaError(f"{sub.name}: {len(banks)} banks; one is drawn beside its tank")
    d = banks[0]
    bank = bank_of(d.kind)
    netmap = dict(zip(parse(d.kind).pins, d.nodes))
    codes = tuple(netmap[b.b] for b in bank.bits)
    shared = [n for n in codes if any(n in o.nodes for o in sub.devices if o is not d)]
    if shared:
        raise OltaError(f"{sub.name}: code net(s) {shared} reach more than the bank")
    bcv = draw_bank_unit(d.kind)
    pin = bcv.ports[bank.out][0][1]
    bars = [b for b in _boxes(bcv, "TopMetal2") if _inside(pin, b)]
    vss_x = bcv.ports[bank.vss][0][1].cx
    buses = [b for b in _boxes(bcv, "TopMetal1") if b.x0 <= vss_x <= b.x1]
    if not bars or not buses:
        raise OltaError(f"{d.kind}: no out bar round its out pin or no TopMetal1 bottom bus over its vss pin")
    return BankPlan(d, bcv, netmap[bank.out], netmap[bank.vss], codes, max(bars, key=lambda b: b.h),
                    min(buses, key=lambda b: b.y0), {netmap[b.b]: bcv.ports[b.b][0][1] for b in bank.bits})


def _boxes(cv: Canvas, lay: str) -> list[Box]:
    """Bounding boxes of the canvas's own polygons on a drawing layer (um)."""
    ln, dt = layer(lay)
    return [Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cv.cell.polygons
            if p.layer == ln and p.datatype == dt]


def _bank_bbox(plan: BankPlan) -> Box:
    (x0, y0), (x1, y1) = plan.canvas.cell.bounding_box()
    return Box(x0, y0, x1, y1)


def _code_foot(plan: BankPlan) -> float:
    """Room under the bank for its code lines (um)."""
    return snap(CODE_CLR + len(plan.codes) * (CODE_W + CODE_S))


def _lifted(d: Device, cap: Device, plan: BankPlan, y: float) -> float:
    """Base height of the tank (um) that puts its IND marker BANK_CLEAR above the bank, whose
    bottom sits its code lines' room above y (the pad row)."""
    node = _tank(Canvas("probe"), d, cap, 0.0, y)[2]
    top = y + _code_foot(plan) + _bank_bbox(plan).h
    return snap(max(y, y + top + BANK_CLEAR - node.ind.y0))


def _place_bank(cv: Canvas, plan: BankPlan, node: TankNode, span: tuple[float, float], y: float) -> BankPlaced:
    """The bank's cell beside the tank (span: the tank's x extent below its marker), its bottom
    the code lines' room above y, its out bar facing the tank node's lead; the TopMetal2 plate
    from the lead over to the bar (and TopVia2 down onto a TopMetal1 exit riser beside it)."""
    bb = _bank_bbox(plan)
    right = node.tp.cx > node.bp.cx
    y0 = snap(y + _code_foot(plan) - bb.y0)
    x0 = snap(span[1] + BANK_CLEAR + bb.x1) if right else snap(span[0] - BANK_CLEAR - bb.x1)
    to = cv.place(plan.canvas, x0, y0, mirror=right)
    box, bar = to(bb), to(plan.bar)
    if box.y1 > node.ind.y0 - BANK_CLEAR + 1e-6:
        raise OltaError(f"{plan.dev.name}: bank top {box.y1} um within {BANK_CLEAR} um of the IND marker")
    tp, tab = node.tp, node.tab
    top = min(tp.y1, max(bar.y1, snap(tab.y0 + JOIN_H)))
    plate = cv.rect("TopMetal2", Box(tp.x0, bar.y0, bar.x1, top) if right else Box(bar.x0, bar.y0, tp.x1, top))
    if node.riser and plate.y0 < tab.y0 - JOIN_H:     # the exit riser (TopMetal1) joined along the plate
        cv.via_array("TopVia2", Box(tab.x0, plate.y0, tab.x1, tab.y0))
    length = max(0.0, tp.y0 - bar.cy)
    route = OutRoute(round(length, 3), round(plate.w, 3), round(TM2_OHM_SQ * length / plate.w, 4))
    return BankPlaced(plan, box, bar, to(plan.bus), {n: to(b) for n, b in plan.pins.items()}, plate, route)


def _vss_strap(cv: Canvas, placed: BankPlaced, track_y: dict, track_w: dict, xs: dict, land: dict) \
        -> tuple[float, float]:
    """TopMetal1 strap from the bank's bottom bus straight down onto its vss net's TopMetal2
    track, as wide as the bus less what keeps it TM1.b clear of the TopMetal1 landings on the
    tracks it crosses, in fingers of at most STRAP_FINGER_UM TM1.b apart. Returns its centre
    and half width (um) for the track's landing (one across the fingers)."""
    vss = placed.plan.vss
    if vss not in track_y or not heavy(vss):
        raise OltaError(f"bank vss {vss}: no TopMetal2 track to land on")
    ty, hw = track_y[vss], track_w[vss] / 2
    gap = rule("TM1_b")
    taken = [(x - land.get((n, x), LAND_HALF) - gap, x + land.get((n, x), LAND_HALF) + gap)
             for n, pos in xs.items() if n != vss and track_y[n] > ty for x in pos]
    x0, x1 = _widest_free(placed.bus.x0, placed.bus.x1, taken)
    if x1 - x0 < RISER_W:
        raise OltaError(f"bank vss strap: {x1 - x0:.2f} um free under the bus, less than {RISER_W} um")
    strap = Box(x0, snap(ty - hw), x1, placed.bus.y1)
    n = math.ceil((strap.w + gap) / (STRAP_FINGER_UM + gap))       # fingers, gap apart: no slit needed
    fw = -snap_up(-((strap.w + gap) / n - gap))
    for k in range(n):
        a = snap(x0 + k * (fw + gap))
        cv.rect("TopMetal1", Box(a, strap.y0, snap(a + fw), strap.y1))
    placed.strap = strap
    return snap(strap.cx), strap.w / 2


def _widest_free(lo: float, hi: float, taken: list[tuple[float, float]]) -> tuple[float, float]:
    """Widest sub-interval of [lo, hi] outside every taken interval (um, on the grid)."""
    best, a = (lo, lo), lo
    for t0, t1 in sorted(taken) + [(hi, hi)]:
        b = min(t0, hi)
        if b - a > best[1] - best[0]:
            best = (a, b)
        a = max(a, t1)
        if a >= hi:
            break
    return snap_up(best[0]), -snap_up(-best[1])


def _code_lines(cv: Canvas, placed: BankPlaced) -> None:
    """The bank's code pins out to the die's nearer side edge on Metal2 lines under the bank,
    the LNA's code pins at their ends. The pin nearest that edge takes the line nearest the
    bank, so no line crosses another pin's drop."""
    (dx0, _), (dx1, _) = cv.cell.bounding_box()
    box = placed.box
    right = dx1 - box.x1 <= box.x0 - dx0
    edge = snap(dx1 if right else dx0)
    order = sorted(placed.pins, key=lambda n: placed.pins[n].cx, reverse=right)
    for k, net in enumerate(order):
        p = placed.pins[net]
        top = snap(box.y0 - CODE_CLR - k * (CODE_W + CODE_S))
        cv.rect("Metal2", Box(p.x0, snap(top - CODE_W), p.x1, p.y1))
        run = Box(p.x0, snap(top - CODE_W), edge, top) if right else Box(edge, snap(top - CODE_W), p.x1, top)
        cv.rect("Metal2", run)
        end = Box(snap(edge - CODE_PIN_UM), run.y0, edge, run.y1) if right else \
            Box(edge, run.y0, snap(edge + CODE_PIN_UM), run.y1)
        cv.pin(net, "Metal2", end)
