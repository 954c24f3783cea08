"""Cascode stack: a common-source device A and its cascode B, each drawn as m
instances side by side (abutted, one Activ each), B directly above A, both in
one tap ring. Internal node (A drain = B source) never leaves the stack.

Stack (y up), every bus running the whole width of its row of instances:
  * A source bus: Metal1..Metal3 plate below A (low R: the degeneration node);
  * A gate bus: Metal1+Metal2 over the joined gate bars (low gate R: noise);
  * d1 straps: per instance a Metal3 strap from A's drain bar up to a
    Metal1..Metal3 landing under B's source bar (a few um: little C, no track);
  * B gate bus: Metal1+Metal2 above B;
  * B drain bus: Metal3+Metal4 over B's drain strips (lean: Metal3 alone, Metal4 only
    at the centre pad, for a high-impedance drain: less C to B's gate bus and source strips).
Pads brought to Metal4 for the channel stubs: A source (lower left, outermost),
A gate (left), B gate (right), B drain (centre, straight up).
"""
from dataclasses import dataclass

from ..netlist import Device
from .geom import Box, Canvas
from .layers import rule, snap
from .mos import MosPorts, draw_mos, draw_tap_ring, mos_size, via_column

INST_GAP = 0.6        # Activ gap between abutted instances (um): M1 strips >= M1.e apart
SRC_H = 2.0           # A source bus height (um)
GATE_H = 2.0          # gate bus height (um): M1+M2, ~2 ohm end to end for 50 um
LAND_H = 0.8          # d1 landing below B's source bar (um)
BUS_GAP = 1.5         # A gate bus -> d1 landing (um): sidewall C rfin-d1 (Miller) over the stack width
STRAP_W = 1.5         # d1 Metal3 strap width per instance (um): narrow over the rfin bus (Miller C)
PAD = 3.0             # pad width for a Metal4 stack (um): many cuts per level (kpex: ~9 ohm per cut)


@dataclass
class StackTerms:
    terms: list[tuple[str, Box, bool | None]]   # (net, Metal4 pad, heavy override)
    outer: Box                                  # ring / well outline (um)
    src_bus: Box | None = None                  # A source bus (Metal1..Metal3 plate, um)


def _row(cv: Canvas, kind: str, x: float, y: float, d: Device, m: int) -> list[MosPorts]:
    """m instances side by side from (x, y), INST_GAP apart."""
    w, l, ng = d.params["w"] * 1e6, d.params["l"] * 1e6, int(d.params["ng"])
    aw = mos_size(w, l, ng)[0]
    return [draw_mos(cv, kind, snap(x + i * (aw + INST_GAP)), snap(y), w, l, ng, slim=True) for i in range(m)]


def _dbars(cv: Canvas, ps: list[MosPorts]) -> list[Box]:
    """Metal3 drain bar per instance over its drain strips (Via2 on every strip)."""
    out = []
    for p in ps:
        d0 = p.drains[0]
        out.append(cv.rect("Metal3", Box(d0.x0, d0.y0, p.drains[-1].x1, d0.y1)))
        for s in p.drains:
            via_column(cv, "Via2", s)
    return out


def _gate_bus(cv: Canvas, ps: list[MosPorts], x0: float, x1: float, m2: bool = True) -> Box:
    """Gate bus over the joined gate bars: Metal1+Metal2, or Metal1 alone if not `m2`."""
    y0 = max(p.gate.y0 for p in ps)
    b = Box(x0, y0, x1, y0 + GATE_H)
    cv.rect("Metal1", b)
    if m2:
        cv.rect("Metal2", b)
        cv.via_array("Via1", Box(max(x0, ps[0].activ.x0), y0, min(x1, ps[-1].activ.x1), y0 + GATE_H))
    for p in ps:                                   # join each gate bar (lower if narrowed)
        cv.rect("Metal1", Box(p.gate.x0, p.gate.y0, p.gate.x1, y0 + 0.3))
    return b


def _drain_bus(cv: Canvas, db: list[Box], lean: bool) -> tuple[Box, Box]:
    """B drain bus over the drain bars and its centre pad (PAD wide, um). Metal3+Metal4 over
    the whole bus, or if `lean` Metal3 alone with Metal4 (Via3) only at the pad: Metal3's
    ~0.1 ohm/sq over half a stack width adds well under an ohm, while the Metal4 plate added
    C to the B gate bus and to the substrate (kpex: ~1.5 fF per stack on CR-LM's out)."""
    dbus = cv.rect("Metal3", Box(db[0].x0, max(d.y0 for d in db), db[-1].x1, min(d.y1 for d in db)))
    pad = Box(snap(dbus.cx - PAD / 2), dbus.y0, snap(dbus.cx + PAD / 2), dbus.y1)
    top = pad if lean else dbus
    cv.rect("Metal4", top)
    cv.via_array("Via3", top)
    return dbus, pad


def _src_offset(kind: str, d: Device) -> float:
    """Activ y0 - source bar y0 of one instance (um)."""
    p = draw_mos(Canvas("probe"), kind, 0.0, 0.0, d.params["w"] * 1e6, d.params["l"] * 1e6, int(d.params["ng"]))
    return -p.source.y0


def draw_stack(cv: Canvas, kind: str, x: float, y: float, a: Device, b: Device, m: int,
               lean: bool = False) -> StackTerms:
    """A (bottom) and B (top) with m instances each; (x, y) = lower-left of the
    A source bus.
    lean: B drain bus on Metal3 only (_drain_bus), B gate bus on Metal1 only."""
    src_off = _src_offset(kind, a)
    ya = snap(y + SRC_H + src_off)
    pa = _row(cv, kind, x, ya, a, m)
    ax0, ax1 = pa[0].activ.x0, pa[-1].activ.x1
    # A source bus: plate below the joined source bars, pad on its left end
    sb = min(p.source.y0 for p in pa)
    bus = Box(snap(ax0 - 2 * PAD - 1.6), snap(y), ax1, sb)   # pads 1.2 um apart
    cv.stack(bus, "Metal1", "Metal3")
    for p in pa:
        cv.rect("Metal1", Box(p.source.x0, bus.y1 - 0.1, p.source.x1, p.source.y1))
    src_pad = cv.stack(Box(bus.x0, bus.y0, bus.x0 + PAD, bus.y1 - 0.3), "Metal3", "Metal4")
    # A gate bus, pad on its left end (right of the source stub)
    ga = _gate_bus(cv, pa, snap(ax0 - PAD - 0.4), ax1)
    g_pad = cv.stack(Box(ga.x0, ga.y0, ga.x0 + PAD, ga.y1), "Metal2", "Metal4")
    # B above: its source bar sits LAND_H + BUS_GAP above A's gate bus
    yb = snap(ga.y1 + BUS_GAP + LAND_H + src_off)
    pb = _row(cv, kind, x, yb, b, m)
    land = cv.rect("Metal1", Box(ax0, snap(ga.y1 + BUS_GAP), ax1, min(p.source.y0 for p in pb)))
    for p, d in zip(pa, _dbars(cv, pa)):       # Metal2/3 only at the straps: little C to the gate bus
        sx0, sx1 = snap(p.activ.cx - STRAP_W / 2), snap(p.activ.cx + STRAP_W / 2)
        cv.stack(Box(sx0, land.y0, sx1, land.y1), "Metal1", "Metal3")
        cv.rect("Metal3", Box(sx0, d.y0, sx1, land.y1))
    # B drain bus Metal3+Metal4, B gate bus with its pad at the right end
    dbus, d_pad = _drain_bus(cv, _dbars(cv, pb), lean)
    # lean: B's gate bus on Metal1 alone (an AC-grounded cascode gate: a few ohms more cost
    # nothing, its Metal2 sat next to the Metal3 drain bus)
    gb = _gate_bus(cv, pb, pb[0].activ.x0, snap(ax1 + PAD + 0.4), m2=not lean)
    gb_pad = cv.stack(Box(gb.x1 - PAD, gb.y0, gb.x1, gb.y1), "Metal2" if not lean else "Metal1", "Metal4")
    dn, gn, sn, bn = a.nodes
    terms = [(sn, src_pad, None), (gn, g_pad, None), (b.nodes[0], d_pad, None), (b.nodes[1], gb_pad, None)]
    inner = Box(bus.x0, bus.y0, gb.x1, gb.y1).grow(1.0)
    ring = draw_tap_ring(cv, inner, "p" if kind == "n" else "n")
    outer = cv.rect("NWell", ring.grow(max(rule("NW_e"), rule("NW_c")))) if kind == "p" \
        else ring.grow(rule("pSD_c1"))
    tx = snap(ax0 + 3.0)                 # tie stub clear of the left and centre stubs
    tie = cv.stack(Box(tx - 0.3, ring.y1 - 0.3, tx + 0.3, ring.y1), "Metal1", "Metal4")
    terms.append((bn, tie, False))
    return StackTerms(terms, outer, bus)
