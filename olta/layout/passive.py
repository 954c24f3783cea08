"""MIM capacitor, p+ poly resistor and octagonal spiral inductor (own geometry).

cap_cmim: MIM of w x l on a Metal5 bottom plate (enclosure MIM.c), Vmim cuts
  (MIM.d enclosure), TopMetal1 top plate over the cuts; the top plate is taken
  to TopMetal2 by TopVia2, the bottom plate leaves on a Metal5 tab.
rppd: vertical GatPoly strip; body w x l exactly under PolyRes, covered by
  SalBlock (Rppd.c contact distance), pSD and EXTBlock; contact heads at both ends.
inductor: nr concentric octagonal TopMetal2 rings of width w and pitch w+s,
  each cut once on its bottom side; ring k's left end and ring k+1's right end
  are joined by a short radial TopMetal1 jumper, so the trace is one spiral and
  TopMetal2 forms nr pieces (the deck's turn count nr_r). The outer ring's lead
  and the inner ring's TopMetal1 underpass leave through the bottom edge of the
  IND marker, where the IND pins sit. The deck measures d as the inner
  "distance in the centre" = outer diameter - 2*nr*w - 2*(nr-1)*s.
  place_inductor draws it as its own cell (spiral, leads, IND marker, IND pins and their
  LA/LB labels, the inductor2 text), instanced at the spiral's centre, as the kit's
  inductor is a cell of its own: its LA/LB labels then name that cell's nets only, not
  the block's nets the leads land on (flat, the kit's strict-port LVS sees 'LA,vdd' as the
  layout name of the block pin vdd and fails).
"""
import math
from dataclasses import dataclass

import gdstk

from .. import OltaError
from .geom import Box, Canvas
from .layers import GRID_UM, LABEL_DT, PIN_DT, layer, rule, snap, snap_up


# ------------------------------------------------------------------ MIM
@dataclass
class CapPorts:
    top: Box        # TopMetal2 over the top plate
    bottom: Box     # Metal5 tab of the bottom plate
    bbox: Box


def draw_cap_cmim(cv: Canvas, x: float, y: float, w_um: float, l_um: float, tab: str | None = "s",
                  top2: bool = True) -> CapPorts:
    """MIM w x l (um) with lower-left corner at (x, y); bottom-plate tab on side
    `tab` ('s' south or 'n' north), or none (tab=None: the plate itself is the port,
    for a net joined on Metal5 straight at the plate's edge)."""
    w, l = snap(w_um), snap(l_um)
    if w * l > rule("Mim_g"):
        raise OltaError(f"MIM {w}x{l} um exceeds the per-device area limit MIM.g")
    mim = cv.rect("MIM", Box(x, y, x + w, y + l))
    bot = cv.rect("Metal5", mim.grow(rule("Mim_c")))
    enc = max(rule("Mim_d"), rule("TV1_d"))
    _vmim_array(cv, mim.grow(-enc))
    top1 = cv.rect("TopMetal1", mim)
    if not top2:            # TopMetal1 plate only (less fringe C); the caller joins it by TopVia2
        return CapPorts(top1, bot, bot) if tab is None else CapPorts(top1, *_tab(cv, bot, tab))
    top2 = cv.rect("TopMetal2", mim)
    cv.via_array("TopVia2", top1)
    if tab is None:
        return CapPorts(top2, bot, bot)
    return CapPorts(top2, *_tab(cv, bot, tab))


def _tab(cv: Canvas, bot: Box, tab: str) -> tuple[Box, Box]:
    tab_len = 2.0                        # um, bottom-plate tab beyond the Metal5 plate
    if tab == "s":
        t = cv.rect("Metal5", Box(bot.x0, bot.y0 - tab_len, bot.x1, bot.y0))
    else:
        t = cv.rect("Metal5", Box(bot.x0, bot.y1, bot.x1, bot.y1 + tab_len))
    return t, bot.union(t)


def _vmim_array(cv: Canvas, b: Box) -> None:
    size, space = rule("TV1_a"), 2 * rule("TV1_b")
    nx = int((b.w + space) // (size + space))
    ny = int((b.h + space) // (size + space))
    if nx < 1 or ny < 1:
        raise OltaError("MIM too small for one Vmim cut")
    p = size + space
    x0, y0 = snap(b.cx - (nx * p - space) / 2), snap(b.cy - (ny * p - space) / 2)
    for i in range(nx):
        for j in range(ny):
            cv.rect("Vmim", Box(x0 + i * p, y0 + j * p, x0 + i * p + size, y0 + j * p + size))


# ------------------------------------------------------------------ rppd
@dataclass
class ResPorts:
    a: Box          # Metal1 of the bottom head (netlist node 1)
    b: Box          # Metal1 of the top head (node 2)
    bbox: Box


def draw_rppd(cv: Canvas, x: float, y: float, w_um: float, l_um: float, bends: int = 0) -> ResPorts:
    """Straight rppd, body w x l (um), body lower-left corner at (x, y)."""
    if bends:
        raise OltaError("rppd with bends is not drawn by this generator (b must be 0)")
    w, l = snap(w_um), snap(l_um)
    if w < rule("Rppd_a"):
        raise OltaError(f"rppd width {w} um below Rppd.a")
    body = Box(x, y, x + w, y + l)
    c, sal = rule("Cnt_a"), rule("Rppd_c")
    head = snap_up(sal + c + rule("Cnt_d"))
    poly = cv.rect("GatPoly", Box(x, y - head, x + w, y + l + head))
    cv.rect("PolyRes", body)
    cv.rect("SalBlock", Box(x - rule("Sal_c"), y, x + w + rule("Sal_c"), y + l))
    imp = poly.grow(rule("Rppd_b"))
    cv.rect("pSD", imp)
    cv.rect("EXTBlock", imp)
    ports = []
    for cy0 in (y - sal - c, y + l + sal):
        cb = Box(x + rule("Cnt_d"), cy0, x + w - rule("Cnt_d"), cy0 + c)
        cv.via_array("Cont", cb, enc=0.0)
        e = rule("M1_c1")
        ports.append(cv.rect("Metal1", Box(x, cy0 - e, x + w, cy0 + c + e)))
    return ResPorts(ports[0], ports[1], imp)


# ------------------------------------------------------------------ inductor
@dataclass
class IndPorts:
    left: Box       # TopMetal2 landing of the left port (inner end, underpass)
    right: Box      # TopMetal2 landing of the right port (outer end)
    ind: Box        # IND marker
    bbox: Box
    shield: Box | None = None     # the shield's Metal1 tie end below the marker (to ground)


def _octagon(a: float, c: float | None = None) -> list[tuple[float, float]]:
    """Regular octagon of apothem a (um) about the origin, vertices on the grid; its 45-degree
    edges lie on |x| + |y| = c (default: a sqrt 2 on the grid)."""
    c = snap(a * math.sqrt(2)) if c is None else c
    b = snap(c - a)                      # half side length; a + b on grid
    return [(-b, -a), (b, -a), (a, -b), (a, b), (b, a), (-b, a), (-a, b), (-a, -b)]


def _diagonals(radii: list[float], w: float, s: float) -> list[list[float]]:
    """Per ring the 45-degree edge constants c (|x| + |y| = c, um) of its outer and inner
    octagon, each the grid point nearest the ideal a sqrt 2; where that rounding would bring
    two rings' diagonal edges closer than s (their distance is the difference of the c over
    sqrt 2), the inner ring's outer edge moves in by grid steps."""
    c = [[snap((r + w / 2) * math.sqrt(2)), snap((r - w / 2) * math.sqrt(2))] for r in radii]
    need = s * math.sqrt(2) - 1e-9
    for k in range(1, len(c)):
        while c[k - 1][1] - c[k][0] < need:
            c[k][0] = snap(c[k][0] - GRID_UM)
    return c


def _ring(cx: float, cy: float, r: float, w: float, diag: list[float]):
    out = gdstk.Polygon(_octagon(r + w / 2, diag[0])).translate(cx, cy)
    inn = gdstk.Polygon(_octagon(r - w / 2, diag[1])).translate(cx, cy)
    return gdstk.boolean(out, inn, "not", precision=1e-3)


def inductor_layout_params(w_um: float, s_um: float, d_um: float, nr: int) -> tuple[float, float, float]:
    """(w, s, d) as drawn: snapped to 10 nm so every ring edge lands on the grid."""
    q = 2 * 0.005
    return round(round(w_um / q) * q, 4), round(round(s_um / q) * q, 4), round(round(d_um / q) * q, 4)


def draw_inductor(cv: Canvas, cx: float, cy: float, w_um: float, s_um: float, d_um: float,
                  nr: int, lead: float = 10.0, up: bool = False, stack: bool = False,
                  shield: bool = False) -> IndPorts:
    """Spiral of outer diameter d centred at (cx, cy); ports below it, or above it if
    `up` (the same spiral mirrored about y = cy: leads, IND pins and their left/right
    order as drawn, so LA stays the left port). `stack`: TopMetal1 under every turn
    (_underlay); `shield`: a patterned Metal1 ground shield under it (_shield)."""
    if up:
        scratch = Canvas("flip")
        return _mirrored(cv, cy, draw_inductor(scratch, cx, cy, w_um, s_um, d_um, nr, lead, stack=stack,
                                               shield=shield), scratch)
    w, s, d = inductor_layout_params(w_um, s_um, d_um, nr)
    nr = int(nr)
    if nr < 1:
        raise OltaError("inductor needs nr >= 1")
    if s < max(rule("TM2_b"), rule("TM1_b")) or w < rule("TM2_a"):
        raise OltaError(f"inductor w={w} s={s} um below TopMetal width/space rules")
    p = w + s
    radii = [d / 2 - w / 2 - k * p for k in range(nr)]
    g = snap_up(max(s, rule("TM1_b"), rule("TM2_b")))
    c_min = snap_up(rule("TV2_a") + 2 * max(rule("TV2_c"), rule("TV2_d")))   # one TopVia2 column
    # jumper (and underpass) width: half the trace, or what the inner opening's bottom side
    # takes for all nr side by side (1 um clear of its corners)
    inner_half = (radii[-1] - w / 2) * math.tan(math.pi / 8)
    room = math.floor((((inner_half - 1.0) * 2 - w) / nr - g) / GRID_UM + 1e-6) * GRID_UM
    c = min(snap_up(max(c_min, w / 2)), snap(room))
    if c < c_min:
        raise OltaError(f"inductor too small for its {nr} jumpers (d_in too small)")
    span = nr * (g + c) + w
    x_left = snap(cx - span / 2)
    xj = [snap(x_left + (nr - 1 - k) * (g + c)) for k in range(nr)]   # jumper k at [xj, xj+c]
    r_out = xj[0] + c + g                                            # ring 0 right end
    ln2, _ = layer("TopMetal2")
    diag = _diagonals(radii, w, s)
    for k, r in enumerate(radii):
        gap = Box(xj[k] + c, cy - r - w, (xj[k - 1] if k else r_out), cy - r + w)
        ring = gdstk.boolean(_ring(cx, cy, r, w, diag[k]), gdstk.rectangle((gap.x0, gap.y0), (gap.x1, gap.y1)),
                             "not", precision=1e-3)
        for poly in ring:
            cv.poly("TopMetal2", [tuple(pt) for pt in poly.points])
        if stack:
            _underlay(cv, ring, cx, cy, r, w, diag[k], cross=None if k == nr - 1 else
                      Box(xj[-1] - g, cy - r - w, xj[-1] + c + g, cy - r + w))
    for k in range(nr - 1):   # TopMetal1 jumpers ring k -> ring k+1
        band_k = Box(xj[k], cy - radii[k] - w / 2, xj[k] + c, cy - radii[k] + w / 2)
        band_n = Box(xj[k], cy - radii[k + 1] - w / 2, xj[k] + c, cy - radii[k + 1] + w / 2)
        cv.rect("TopMetal1", band_k.union(band_n))
        cv.via_array("TopVia2", band_k)
        cv.via_array("TopVia2", band_n)
    y_ind = snap(cy - d / 2 - lead)
    y_end = snap(y_ind - lead)
    # inner end: TopMetal1 underpass down through the IND edge, then up to TopMetal2
    ub = Box(xj[-1], cy - radii[-1] - w / 2, xj[-1] + c, cy - radii[-1] + w / 2)
    cv.via_array("TopVia2", ub)
    cv.rect("TopMetal1", Box(ub.x0, y_end - w, ub.x1, ub.y1))
    left = cv.rect("TopMetal2", Box(ub.x0, y_end - w, ub.x1, y_end))
    cv.via_array("TopVia2", left)
    # outer end: TopMetal2 lead
    right = cv.rect("TopMetal2", Box(r_out, y_end - w, r_out + w, cy - radii[0]))
    right = Box(right.x0, right.y0, right.x1, y_end)
    ind = cv.rect("IND", Box(cx - d / 2 - s, y_ind, cx + d / 2 + s, cy + d / 2 + s))
    for name, b in (("LA", Box(ub.x0, y_ind - 1, ub.x1, y_ind + 1)), ("LB", Box(r_out, y_ind - 1, r_out + w, y_ind + 1))):
        cv.rect("IND", b, datatype=PIN_DT)
        cv.text("IND", name, b.cx, y_ind + 0.5, datatype=LABEL_DT)
    cv.text("TEXT", "inductor2", cx, cy)
    tie = _shield(cv, cx, cy, d, snap(ub.x0 - SHIELD_TIE_GAP - SHIELD_TIE), y_end - w) if shield else None
    return IndPorts(left, right, ind, Box(ind.x0, y_end - w, ind.x1, ind.y1), tie)


# Patterned ground shield (Yue & Wong, IEEE JSSC 1998, section IV) on Metal1, the lowest metal:
# four quadrants split along the diagonals, each of strips across the turns above it (no
# strip runs along the current) joined by a frame bar on the square's edge; the four bars meet
# at three corners and leave the fourth open, so no loop encloses the spiral's flux.
SHIELD_STRIP = 1.0      # strip width (um): no eddy current across it at 2.45 GHz
SHIELD_SLOT = 0.5       # slot between strips (um), >= M1.e (wide-metal space)
SHIELD_DIAG = 1.0       # each strip's end kept this far (um, along its axis) off the diagonal
SHIELD_FRAME = 2.0      # frame bar width (um)
SHIELD_TIE = 3.0        # the tie's width (um): from the bottom frame bar down past the marker
SHIELD_TIE_GAP = 12.0   # the tie's right edge this far left of the inner lead (um): its via
#                         stack and ground stub clear the leads' stubs and the tank cap under them


def _shield(cv: Canvas, cx: float, cy: float, d: float, x_tie: float, y_tie: float) -> Box:
    """Shield under the spiral's d x d square; returns the tie's end box (Metal1 from x_tie,
    below the IND marker's bottom edge, at y_tie)."""
    h, f = snap(d / 2), SHIELD_FRAME
    pitch = SHIELD_STRIP + SHIELD_SLOT
    n = int((2 * h - 2 * (f + SHIELD_SLOT) + SHIELD_SLOT) // pitch)
    x_first = snap(-(n * pitch - SHIELD_SLOT) / 2)
    bottom = []                            # bottom quadrant's strips about the origin
    for i in range(n):
        x0 = snap(x_first + i * pitch)
        x1 = snap(x0 + SHIELD_STRIP)
        top = snap(-max(abs(x0), abs(x1)) - SHIELD_DIAG)
        if top - (-h) >= f + 1.0:         # shorter strips would only touch the frame
            bottom.append((x0, -h, x1, top))
    for quarter in range(4):               # rotate by 90 degrees: exact on the grid
        for x0, y0, x1, y1 in bottom:
            pts = [_turn(x, y, quarter) for x, y in ((x0, y0), (x1, y1))]
            xs, ys = sorted(p[0] for p in pts), sorted(p[1] for p in pts)
            cv.rect("Metal1", Box(cx + xs[0], cy + ys[0], cx + xs[1], cy + ys[1]))
    gap = f + SHIELD_SLOT                  # the open corner (top right)
    for b in (Box(-h, -h, h, -h + f), Box(-h, -h, -h + f, h), Box(-h, h - f, h - gap, h),
              Box(h - f, -h, h, h - gap)):
        cv.rect("Metal1", b.move(cx, cy))
    tie = cv.rect("Metal1", Box(x_tie, y_tie, snap(x_tie + SHIELD_TIE), cy - h + f))
    return Box(tie.x0, tie.y0, tie.x1, snap(tie.y0 + SHIELD_TIE))


def _turn(x: float, y: float, quarter: int) -> tuple[float, float]:
    """(x, y) turned by quarter x 90 degrees about the origin."""
    for _ in range(quarter):
        x, y = -y, x
    return x, y


def _underlay(cv: Canvas, ring, cx: float, cy: float, r: float, w: float, diag: list[float],
              cross: Box | None) -> None:
    """TopMetal1 under one TopMetal2 turn (the same polygons, the ring's gap kept), cut where
    the inner end's TopMetal1 underpass crosses it (`cross`, grown by its spacing), joined to
    the turn by TopVia2 along the left, right and top sides (the bottom side holds the gap,
    the jumpers with their own cuts and the crossing)."""
    tm1 = ring if cross is None else gdstk.boolean(
        ring, gdstk.rectangle((cross.x0, cross.y0), (cross.x1, cross.y1)), "not", precision=1e-3)
    for poly in tm1:
        cv.poly("TopMetal1", [tuple(pt) for pt in poly.points])
    half = snap(diag[1] - (r - w / 2))       # half length of the inner edge's straight sides
    x_in, x_out = r - w / 2, r + w / 2
    for side in (Box(cx + x_in, cy - half, cx + x_out, cy + half),
                 Box(cx - x_out, cy - half, cx - x_in, cy + half),
                 Box(cx - half, cy + x_in, cx + half, cy + x_out)):
        cv.via_array("TopVia2", Box(snap(side.x0), snap(side.y0), snap(side.x1), snap(side.y1)))


def place_inductor(cv: Canvas, name: str, cx: float, cy: float, w_um: float, s_um: float, d_um: float,
                   nr: int, lead: float = 10.0, up: bool = False, stack: bool = False,
                   shield: bool = False) -> IndPorts:
    """draw_inductor as child cell `name` of cv, instanced at the spiral's centre (cx, cy);
    ports in cv's coordinates (um)."""
    return cv.child(name, lambda kid: draw_inductor(kid, cx, cy, w_um, s_um, d_um, nr, lead, up, stack, shield),
                    cx, cy)


def _flip(b: Box, cy: float) -> Box:
    return Box(b.x0, snap(2 * cy - b.y1), b.x1, snap(2 * cy - b.y0))


def _mirrored(cv: Canvas, cy: float, p: IndPorts, scratch: Canvas) -> IndPorts:
    """Copy the scratch cell's shapes and labels into cv mirrored about y = cy (on the grid:
    cy is a grid point, so every mirrored vertex is one too)."""
    for poly in scratch.cell.polygons:
        pts = [(snap(x), snap(2 * cy - y)) for x, y in poly.points]
        cv.cell.add(gdstk.Polygon(pts, layer=poly.layer, datatype=poly.datatype))
    for lab in scratch.cell.labels:
        x, y = lab.origin
        lab.origin = (x, snap(2 * cy - y))
        cv.cell.add(lab)
    return IndPorts(*(_flip(b, cy) for b in (p.left, p.right, p.ind, p.bbox)),
                    shield=None if p.shield is None else _flip(p.shield, cy))
