"""Cascode stack of a degenerated device as dual-gate fingers: the common-source device A and its
cascode B share one Activ per instance, each A finger followed by a B finger,
so the internal node (A drain = B source) is a bare diffusion strip X between
the two gates. The signal current crosses X in silicon; X needs no metal but
one contact per strip and a thin Metal3 line joining the strips (LVS: one net;
the line carries no current). Little metal on X keeps its C (cascode noise)
and its sidewall C to the source and the drain low.

Used where A's source is an RF node (CS-LD's src: inductive degeneration), since
the S strips cross A's gate bus: that C lies across C_ex, where it is harmless.
With A's source on a supply (CR-LM) the same crossing loads the input, so those
stacks stay separate devices (olta.layout.stack).

Finger order along x: S gA X gB D gB X gA S gA X gB D ... (S: A source,
D: B drain; ng units per instance, m instances side by side, own Activ each).

Stack (y up), each bus the whole width of the row of instances:
  * A source bus: Metal2..Metal4 plate (low R: the degeneration node); the S
    strips reach it on Metal2 from their lower halves, across the A gate bus;
  * A gate bus: poly bar below Activ, Metal1 + Metal4 + Metal5 (Metal2/Metal3
    via pads between the S strips): low gate R (noise), little C to the strips;
  * X line: Metal3 across the middle of Activ;
  * B gate bus: poly bar above Activ, Metal1 (its R adds next to no noise:
    through the small X capacitance the cascode gate barely reaches the output);
  * B drain bus: thin Metal2 above it, fed by the D strips' upper halves
    (only the tank's high impedance is in series: its R costs nothing, its C does).
Pads brought to Metal4 for the channel stubs: A source (lower left, outermost),
A gate (left), B gate (right), B drain (centre, straight up).
"""
from dataclasses import dataclass

from ..netlist import Device
from .geom import Box, Canvas
from .layers import rule, snap
from .mos import draw_tap_ring, finger_width, sd_inner_width, sd_outer_width, via_column
from .stack import PAD, StackTerms

INST_GAP = 0.6        # Activ gap between instances (um)
SRC_H = 3.0           # A source bus height (um): Metal2..Metal4
GATE_A_H = 2.0        # A gate bus height (um): Metal4 + Metal5
GATE_A_M1_H = 0.8     # its Metal1 part (um), along the top over the poly bars
GATE_B_H = 1.0        # B gate bus height (um): Metal1 only (cascode gate R adds next to no noise)
DRAIN_H = 0.6         # B drain bus height (um): Metal2 only
BUS_SP = 0.3          # space between buses (um): above the wide-metal spaces M1.e, Mn.e
SRC_GAP = 1.5         # source bus to A gate bus (um): their sidewall C over the stack width
VPAD_W, VPAD_H = 0.5, 0.8   # Metal2 via pad on a gate bus (um): 2 Via1 + 2 Via2
VPAD_SP = 0.5         # via pad to a crossing strip, at least (um)
X_LINE_H = 0.3        # X line height (um)
STRIP_W = snap(rule("V1_a") + 2 * rule("V1_c"))   # S/D/X Metal1 + Metal2 width (um): Via1 with its side
# enclosure only (endcaps at the strip ends): narrow strips, little sidewall C
SPLIT = 0.45          # S strips take Via1 below SPLIT * finger width, D strips above 1 - SPLIT
POLY_BAR_H = rule("Cnt_a") + 2 * rule("Cnt_d")   # contacted poly bar height (um)


@dataclass
class DualPorts:
    activ: Box
    s: list[Box]          # Metal1 S strips
    d: list[Box]          # Metal1 D strips
    x: list[float]        # X strip centres (um)
    gates: list[tuple[str, float]]   # ("A" | "B", poly x0)


def _fingers(x: float, l: float, ng: int) -> tuple[list, list, float]:
    """Strip centres [(kind, x)] and gates [(A|B, x0)] of one instance; returns
    them and the Activ width (um). Outer S/D contacts sit Cnt.c off the Activ edge."""
    sdo, sdi = sd_outer_width(), sd_inner_width(l)
    edge = rule("Cnt_c") + rule("Cnt_a") / 2
    strips, gates, xs = [("S", x + edge)], [], x + sdo
    for k in range(ng):
        first, second = ("A", "B") if k % 2 == 0 else ("B", "A")
        gates.append((first, xs))
        strips.append(("X", xs + l + sdi / 2))
        gates.append((second, xs + l + sdi))
        xs += 2 * l + sdi
        kind = "D" if k % 2 == 0 else "S"
        if k < ng - 1:
            strips.append((kind, xs + sdi / 2))
            xs += sdi
        else:
            strips.append((kind, xs + sdo - edge))
            xs += sdo
    return [(k, snap(c)) for k, c in strips], [(g, snap(c)) for g, c in gates], snap(xs - x)


def _instance(cv: Canvas, kind: str, x: float, ya: float, h: float, h_nom: float,
              l: float, ng: int, bars: tuple[float, float]) -> DualPorts:
    """One dual-gate instance, Activ (height h) centred on the nominal one
    (bottom ya, height h_nom); poly fingers run to the A bar below (top bars[0])
    and the B bar above (bottom bars[1])."""
    strips, gates, aw = _fingers(x, l, ng)
    y0 = snap(ya + (h_nom - h) / 2)
    act = cv.rect("Activ", Box(x, y0, x + aw, y0 + h))
    if kind == "p":
        cv.rect("pSD", act.grow(rule("pSD_i")))
    for g, gx in gates:
        lo, hi = (bars[0] - POLY_BAR_H, act.y1 + rule("Gat_c")) if g == "A" else \
                 (act.y0 - rule("Gat_c"), bars[1] + POLY_BAR_H)
        cv.rect("GatPoly", Box(gx, snap(lo), gx + l, snap(hi)))
    for g, y_bar in (("A", bars[0] - POLY_BAR_H), ("B", bars[1])):
        xs = [gx for k, gx in gates if k == g]
        bar = cv.rect("GatPoly", Box(min(xs), y_bar, max(xs) + l, y_bar + POLY_BAR_H))
        cv.via_array("Cont", bar, enc=rule("Cnt_d"))
    ports = DualPorts(act, [], [], [], gates)
    for k, cx in strips:
        if k == "X":
            ports.x.append(cx)
            continue
        b = _sd_strip(cv, cx, act)
        (ports.s if k == "S" else ports.d).append(b)
    return ports


def _sd_strip(cv: Canvas, cx: float, act: Box) -> Box:
    """Metal1 strip over a contact column along the whole finger width."""
    c, e = rule("Cnt_c"), rule("M1_c1")
    cv.via_array("Cont", Box(cx - rule("Cnt_a") / 2, act.y0 + c, cx + rule("Cnt_a") / 2, act.y1 - c), enc=0.0)
    return cv.rect("Metal1", Box(snap(cx - STRIP_W / 2), act.y0 + c - e, snap(cx - STRIP_W / 2) + STRIP_W, act.y1 - c + e))


def _x_tap(cv: Canvas, cx: float, ym: float) -> None:
    """One contact on X, stacked Via1 and Via2 up to the X line (Metal1/Metal2
    pads of minimum area, side enclosure only)."""
    hw = STRIP_W / 2
    cv.rect("Metal1", Box(cx - hw, ym - 0.225, cx + hw, ym + 0.225))
    cv.rect("Metal2", Box(cx - hw, ym - 0.35, cx + hw, ym + 0.35))
    for via, s in (("Cont", rule("Cnt_a")), ("Via1", rule("V1_a")), ("Via2", rule("Vn_a"))):
        cv.rect(via, Box(snap(cx - s / 2), snap(ym - s / 2), snap(cx - s / 2) + s, snap(ym - s / 2) + s))


def _via_pads(cv: Canvas, strips: list[Box], x0: float, x1: float, cy: float, vias: tuple) -> None:
    """Small Metal2 pads with `vias` (Metal1 -> Metal3) in the gaps between the
    Metal2 strips that cross a bus (x0..x1), each pad mid-gap: little sidewall C
    to the strips (full-gap islands gave ~20 fF gate-source)."""
    edges = [x0] + [v for s in sorted(strips, key=lambda b: b.x0) for v in (s.x0, s.x1)] + [x1]
    for a, b in zip(edges[0::2], edges[1::2]):
        if b - a >= VPAD_W + 2 * VPAD_SP:
            c = snap((a + b) / 2)
            pad = cv.rect("Metal2", Box(snap(c - VPAD_W / 2), snap(cy - VPAD_H / 2), snap(c + VPAD_W / 2), snap(cy + VPAD_H / 2)))
            if "Via3" in vias:
                cv.rect("Metal3", pad)
            for v in vias:
                cv.via_array(v, pad)


def draw_dual_stack(cv: Canvas, kind: str, x: float, y: float, a: Device, b: Device, m: int,
               fault: str | None) -> StackTerms:
    """A and B (same size) as m dual-gate instances; x = Activ left of instance 0,
    y = bottom of the A source bus. fault: 'wrong_width' (instance 0 at 0.8 w),
    'open_gate' (no B gate pad)."""
    w, l, ng = a.params["w"] * 1e6, snap(a.params["l"] * 1e6), int(a.params["ng"])
    h = finger_width(w, ng)
    aw = _fingers(0.0, l, ng)[2]
    sp = rule("Gat_c") + rule("Gat_b")      # poly bar to Activ: the other gate's end cap + poly space
    src = Box(snap(x - 2 * PAD - 1.6), y, snap(x + m * aw + (m - 1) * INST_GAP), snap(y + SRC_H))
    ga = Box(snap(x - PAD - 0.4), snap(src.y1 + SRC_GAP), src.x1, snap(src.y1 + SRC_GAP + GATE_A_H))
    bar_a = snap(ga.y1 + rule("Cnt_d") - rule("M1_c1"))          # A poly bar top: contacts under the bus
    ya = snap(bar_a + sp)
    bar_b = snap(ya + h + sp)
    gb = Box(x, snap(bar_b - rule("Cnt_d") + rule("M1_c1")), snap(src.x1 + PAD + 0.4),
             snap(bar_b - rule("Cnt_d") + rule("M1_c1") + GATE_B_H))
    ps = []
    for i in range(m):
        hi = finger_width(w * (0.8 if fault == "wrong_width" and i == 0 else 1.0), ng)
        ps.append(_instance(cv, kind, snap(x + i * (aw + INST_GAP)), ya, hi, h, l, ng, (bar_a, bar_b)))
    s_m2 = _source_strips(cv, ps, src, ya, h)
    cv.stack(src, "Metal2", "Metal4")          # no Metal1: nearest the substrate, least conductance
    g_pad = _gate_a_bus(cv, ga, s_m2)
    _x_line(cv, [cx for p in ps for cx in p.x], snap(ya + h / 2))
    db = _drain_bus(cv, [d for p in ps for d in p.d], snap(ya + (1 - SPLIT) * h), snap(gb.y1 + BUS_SP))
    cv.rect("Metal1", gb)
    gb_pad = cv.stack(Box(gb.x1 - PAD, gb.y0, gb.x1, gb.y1), "Metal1", "Metal4")
    d_pad = cv.stack(Box(snap(db.cx - 1.5), db.y0, snap(db.cx + 1.5), db.y1), "Metal2", "Metal4")
    terms = [(a.nodes[2], Box(src.x0, src.y0, src.x0 + PAD, src.y1), None), (a.nodes[1], g_pad, None),
             (b.nodes[0], d_pad, None)]
    if fault != "open_gate":
        terms.append((b.nodes[1], gb_pad, None))
    return _ring(cv, kind, Box(src.x0, src.y0, gb.x1, db.y1), x, terms, a.nodes[3])


def _gate_a_bus(cv: Canvas, ga: Box, s_m2: list[Box]) -> Box:
    """Metal4 + Metal5 over the bus (two levels above the S strips' Metal2 that
    cross it: little gate-source C), Metal1 only along its top over the poly bars,
    joined by via pads (Metal2 and Metal3 only there) between the S strips; the
    Metal4 pad at the left end."""
    m1 = cv.rect("Metal1", Box(ga.x0, snap(ga.y1 - GATE_A_M1_H), ga.x1, ga.y1))
    cv.rect("Metal4", ga)
    cv.rect("Metal5", ga)
    cv.via_array("Via4", ga)
    pad = cv.stack(Box(ga.x0, ga.y0, ga.x0 + PAD, ga.y1), "Metal1", "Metal4")
    _via_pads(cv, s_m2, pad.x1, ga.x1, m1.cy, ("Via1", "Via2", "Via3"))
    return pad


def _x_line(cv: Canvas, xs: list[float], ym: float) -> None:
    """X: one tap per strip, joined by the Metal3 line."""
    for cx in xs:
        _x_tap(cv, cx, ym)
    cv.rect("Metal3", Box(snap(xs[0] - STRIP_W / 2), snap(ym - X_LINE_H / 2), snap(xs[-1] + STRIP_W / 2),
                          snap(ym + X_LINE_H / 2)))


def _drain_bus(cv: Canvas, ds: list[Box], y_via: float, y0: float) -> Box:
    """Via1 on the upper part of each D strip, Metal2 from there up into the thin drain bus at y0."""
    db = cv.rect("Metal2", Box(ds[0].x0, y0, ds[-1].x1, snap(y0 + DRAIN_H)))
    for d in ds:
        via_column(cv, "Via1", Box(d.x0, y_via, d.x1, d.y1))
        cv.rect("Metal2", Box(d.x0, y_via, d.x1, db.y1))
    return db


def _source_strips(cv: Canvas, ps: list[DualPorts], src: Box, ya: float, h: float) -> list[Box]:
    """Via1 on the lower part of each S strip, Metal2 from there down into the source bus."""
    out = []
    for s in (s for p in ps for s in p.s):
        top = snap(ya + SPLIT * h)
        via_column(cv, "Via1", Box(s.x0, s.y0, s.x1, top))
        out.append(cv.rect("Metal2", Box(s.x0, snap(src.y1 - 1.0), s.x1, top)))
    return out


def _ring(cv: Canvas, kind: str, core: Box, x: float, terms: list, bulk: str) -> StackTerms:
    """Tap ring (and n-well for pmos) around the stack, with the bulk tie pad."""
    ring = draw_tap_ring(cv, core.grow(1.0), "p" if kind == "n" else "n")
    outer = cv.rect("NWell", ring.grow(max(rule("NW_e"), rule("NW_c")))) if kind == "p" \
        else ring.grow(rule("pSD_c1"))
    tx = snap(x + 3.0)                 # tie stub clear of the left and centre stubs
    tie = cv.stack(Box(tx - 0.3, ring.y1 - 0.3, tx + 0.3, ring.y1), "Metal1", "Metal4")
    return StackTerms(terms + [(bulk, tie, False)], outer)
