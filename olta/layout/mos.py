"""Multi-finger MOS transistor and tap rings (own geometry, kit rules from JSON).

Transistor geometry (origin = lower-left corner of Activ):
  * vertical GatPoly fingers of length l over a horizontal Activ strip of height
    w/ng (finger width), joined above Activ by a poly bar with contacts and an
    M1 gate bar;
  * one contact column per source/drain strip, M1 strips 0.29 um wide;
  * sources (even strips) run down into an M1 source bar below Activ;
  * drains (odd strips) carry a Via1 column and an M2 strip of the same size,
    so an M3 track crossing the device at any height can tap the drain.
nmos: plain Activ outside pSD (nSD is implied; drawing nSD or Substrate would
break device recognition). pmos: pSD over Activ; the NWell is drawn by the
caller around the device group and its n-well tie ring.
"""
import math
from dataclasses import dataclass, field

from .. import OltaError
from .geom import Box, Canvas, via_rules
from .layers import rule, snap, snap_up

STRIP_W = 0.29    # S/D M1 strip: Via1 0.19 + 2 x 0.05 endcap enclosure (um)
# slim strips (RF devices): enclosure only at the strip ends (endcap rules M1.c1,
# V1.c1, Vn.c1), so the strips narrow and the S/D sidewall C (d1-src, d1-out) falls
SLIM_SRC_W = 0.16   # source strip: Cont 0.16, M1.c = 0 at its sides (um)
SLIM_DRN_W = 0.21   # drain strip: Via1/Via2 0.19 + 2 x 0.01 (V1.c) at its sides (um)
BAR_W = 0.30      # M1 gate / source bar height (um)


@dataclass
class MosPorts:
    """Terminal shapes of a drawn transistor (absolute um)."""
    gate: Box                   # M1 gate bar
    source: Box                 # M1 source bar
    drains: list[Box]           # M2 drain strips
    activ: Box
    bbox: Box                   # everything drawn incl. implants
    gate_poly: list[Box] = field(default_factory=list)


def finger_width(w_um: float, ng: int) -> float:
    """Drawn finger width (um) on the 5 nm grid: the value LVS will see."""
    return snap(w_um / ng)


def sd_inner_width(l_um: float) -> float:
    """S/D width between two gates (um): contact + Cnt.f each side, and M1 strips
    spaced by the wide-line rule M1.e."""
    return snap_up(max(rule("Cnt_a") + 2 * rule("Cnt_f"), STRIP_W + rule("M1_e") - l_um))


def sd_outer_width() -> float:
    return snap_up(rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f"))


def mos_size(w_um: float, l_um: float, ng: int) -> tuple[float, float]:
    """Activ (width, height) in um."""
    pitch = l_um + sd_inner_width(l_um)
    return snap(2 * sd_outer_width() + ng * l_um + (ng - 1) * sd_inner_width(l_um)), finger_width(w_um, ng)


def draw_mos(cv: Canvas, kind: str, x: float, y: float, w_um: float, l_um: float, ng: int,
             slim: bool = False) -> MosPorts:
    """Draw one transistor of total width w_um (ng fingers) with Activ's
    lower-left corner at (x, y). kind: 'n' or 'p'. slim: narrow S/D strips
    (SLIM_SRC_W / SLIM_DRN_W); their drain strips take Via2 only through via_column."""
    if kind not in ("n", "p"):
        raise OltaError(f"mos kind must be 'n' or 'p', not {kind}")
    ng = int(ng)
    wf, l_um = finger_width(w_um, ng), snap(l_um)
    if wf < rule("Cnt_a") + 2 * rule("Cnt_c"):
        raise OltaError(f"finger width {wf} um too small for a contact")
    aw, ah = mos_size(w_um, l_um, ng)
    act = cv.rect("Activ", Box(x, y, x + aw, y + ah))
    sdo, sdi = sd_outer_width(), sd_inner_width(l_um)
    gx = [snap(x + sdo + i * (l_um + sdi)) for i in range(ng)]
    polys = _gates(cv, gx, l_um, act)
    gate_bar = _gate_bar(cv, gx, l_um, act)
    centers = [x + sdo / 2 + 0.5 * (rule("Cnt_c") - rule("Cnt_f"))] + [g + l_um + sdi / 2 for g in gx[:-1]]
    centers.append(gx[-1] + l_um + sdo - sdo / 2 - 0.5 * (rule("Cnt_c") - rule("Cnt_f")))
    widths = [(SLIM_DRN_W if k % 2 else SLIM_SRC_W) if slim else STRIP_W for k in range(len(centers))]
    strips = [_sd_strip(cv, snap(c), act, sw) for c, sw in zip(centers, widths)]
    src_bar = _source_bar(cv, strips[0::2], act)
    drains = [_drain_m2(cv, s) for s in strips[1::2]]
    bbox = Box(act.x0, src_bar.y0, act.x1, gate_bar.y1)
    if kind == "p":
        e = rule("pSD_i")
        bbox = bbox.union(cv.rect("pSD", act.grow(e)))
    return MosPorts(gate_bar, src_bar, drains, act, bbox, polys)


def _gates(cv: Canvas, gx: list[float], l_um: float, act: Box) -> list[Box]:
    top = act.y1 + _poly_bar_offset()
    return [cv.rect("GatPoly", Box(g, act.y0 - rule("Gat_c"), g + l_um, top)) for g in gx]


def _poly_bar_offset() -> float:
    """Distance Activ top -> poly bar bottom (um): M1 gate bar clears the S/D
    strips' top (cont top + endcap) by the M1 wide-line space."""
    strip_top_gap = rule("Cnt_c") - rule("M1_c1")           # strip top below Activ top
    cont_bottom = -strip_top_gap + rule("M1_e") + rule("M1_c1")
    return snap_up(max(cont_bottom - rule("Cnt_d"), rule("Cnt_e") - rule("Cnt_d"), rule("Gat_d")))


def _gate_bar(cv: Canvas, gx: list[float], l_um: float, act: Box) -> Box:
    y0 = act.y1 + _poly_bar_offset()
    h = rule("Cnt_a") + 2 * rule("Cnt_d")
    x0, x1 = gx[0], gx[-1] + l_um
    if x1 - x0 < h:
        c = 0.5 * (x0 + x1)
        x0, x1 = snap(c - h / 2), snap(c - h / 2) + snap_up(h)
    bar = cv.rect("GatPoly", Box(x0, y0, x1, y0 + h))
    cv.via_array("Cont", bar, enc=rule("Cnt_d"))
    m1 = Box(x0, y0 + rule("Cnt_d") - rule("M1_c1"), x1, y0 + rule("Cnt_d") - rule("M1_c1") + BAR_W)
    m1 = Box(min(m1.x0, bar.x0 - 0), m1.y0, max(m1.x1, bar.x1), m1.y1)
    return cv.rect("Metal1", m1)


def _sd_strip(cv: Canvas, cx: float, act: Box, sw: float = STRIP_W) -> Box:
    c = rule("Cnt_c")
    cbox = Box(cx - rule("Cnt_a") / 2, act.y0 + c, cx + rule("Cnt_a") / 2, act.y1 - c)
    cv.via_array("Cont", cbox.grow(0, 0), enc=0.0)
    e = rule("M1_c1")
    return cv.rect("Metal1", Box(snap(cx - sw / 2), act.y0 + c - e, snap(cx - sw / 2) + sw, act.y1 - c + e))


def _source_bar(cv: Canvas, strips: list[Box], act: Box) -> Box:
    top = snap(strips[0].y0 - rule("M1_e"))
    bar = cv.rect("Metal1", Box(strips[0].x0, top - BAR_W, strips[-1].x1, top))
    for s in strips:
        cv.rect("Metal1", Box(s.x0, bar.y0, s.x1, s.y1))
    return bar


def _drain_m2(cv: Canvas, strip: Box) -> Box:
    via_column(cv, "Via1", strip)
    return cv.rect("Metal2", strip)


def via_column(cv: Canvas, via: str, strip: Box) -> int:
    """One column of `via` cuts centred in a vertical strip: the metals enclose
    by the endcap value (0.05 um) at the strip ends only, the strip sides may
    be as tight as the side rule (V1.c / Vn.c). Returns the cut count."""
    size, space, e_lo, e_hi = via_rules(via)
    side = rule("V1_c") if via == "Via1" else rule("Vn_c")
    if strip.w < size + 2 * side - 1e-6:
        raise OltaError(f"{via}: strip {strip} too narrow for a cut")
    e = max(e_lo, e_hi)
    n = int(math.floor((strip.h - 2 * e + space) / (size + space) + 1e-6))
    if n < 1:
        raise OltaError(f"{via}: strip {strip} too short for a cut")
    x0 = snap(strip.cx - size / 2)
    y0 = snap(strip.cy - (n * (size + space) - space) / 2)
    for j in range(n):
        y = y0 + j * (size + space)
        cv.rect(via, Box(x0, y, x0 + size, y + size))
    return n


# --------------------------------------------------------------------------
def tap_width() -> float:
    """Activ width of a tap ring (um): one contact row with Activ enclosure."""
    return snap_up(rule("Cnt_a") + 2 * rule("Cnt_c"))


def draw_tap_ring(cv: Canvas, inner: Box, kind: str) -> Box:
    """Tap ring whose Activ inner edge is `inner`. kind 'p' = substrate tie
    (p+ in PWell, pSD), 'n' = n-well tie (n+ Activ; caller draws the NWell).
    Returns the outer Activ box. M1 covers the ring; contacts on all four sides."""
    t = tap_width()
    outer = inner.grow(t)
    sides = [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
             Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
    for i, s in enumerate(sides):
        cv.rect("Activ", s)
        cv.rect("Metal1", s)
        cb = s if i < 2 else Box(s.x0, s.y0 + rule("Cnt_b1"), s.x1, s.y1 - rule("Cnt_b1"))
        cv.via_array("Cont", cb, enc=rule("Cnt_c"))
    if kind == "p":
        e = rule("pSD_c1")
        for s in sides:
            cv.rect("pSD", s.grow(e))
    return outer
