"""Common-centroid pmos current mirror (bias_mirror) from unit devices.

Units: reference R (diode), output O, dummy D. Rows are point-symmetric about
the array centre (row k+1 = row k reversed), so the centroids of R and of O
both fall on the array centre. Every row has a dummy at each end.

Per row three horizontal M3 tracks cross all units (bottom -> top: vdd, iout,
iref); each drain M2 strip taps the track of its net with a Via2. Gate bars of
R/O units join the iref track, source bars the vdd track; dummies tie gate,
drain and source to vdd. M4 spines collect the tracks of all rows. The array
sits in an n-well with an n+ tie ring (vdd) and a p+ substrate guard ring (vss).
"""
from dataclasses import dataclass

from .. import OltaError
from ..netlist import Device
from .geom import Box, Canvas
from .layers import rule, snap
from .mos import MosPorts, draw_mos, draw_tap_ring

UNIT_GAP = 0.6        # Activ gap between neighbouring units (um)
ROW_GAP = 0.6         # gap between rows' M1 bars (um)
TRACK_W = 0.30        # M3 track width (um)
SPINE_W = 0.50        # M4 spine width (um)
RING_MARGIN = 0.6     # devices/wiring -> n-tie ring (um)


@dataclass
class MirrorPorts:
    pins: dict[str, Box]          # M4 pin boxes of vdd, iref, iout; M1 box of vss
    nwell: Box
    guard_outer: Box
    rows: list[str]


def mirror_rows(devs: list[Device]) -> list[str]:
    """Unit pattern, one string per row, from the netlist's m of MR, MO, MD."""
    m = {d.name: int(d.params.get("m", 1)) for d in devs}
    if set(m) != {"MR", "MO", "MD"}:
        raise OltaError(f"bias_mirror needs MR, MO, MD; found {sorted(m)}")
    if m["MD"] % 2:
        raise OltaError("bias_mirror: MD m must be even (one dummy at each row end)")
    rows = m["MD"] // 2
    if m["MR"] % rows or m["MO"] % rows:
        raise OltaError(f"bias_mirror: MR m={m['MR']} and MO m={m['MO']} must split over {rows} rows")
    nr, no = m["MR"] // rows, m["MO"] // rows
    core = ["O"] * (nr + no)
    start = (nr + no) // 2 - nr // 2 + (0 if nr % 2 else 0)
    for i in range(nr):
        core[start + i] = "R"
    base = "".join(["D"] + core + ["D"])
    return [base if k % 2 == 0 else base[::-1] for k in range(rows)]


def draw_bias_mirror(cv: Canvas, x: float, y: float, devs: list[Device]) -> MirrorPorts:
    unit = {d.name: d for d in devs}["MR"].params
    for name in ("MO", "MD"):
        p = {d.name: d for d in devs}[name].params
        if any(abs(p[k] - unit[k]) > 1e-12 for k in ("w", "l", "ng")):
            raise OltaError("bias_mirror: MR, MO, MD must use the same unit size")
    w, l, ng = unit["w"] * 1e6, unit["l"] * 1e6, int(unit["ng"])
    rows = mirror_rows(devs)
    row_ports, y_row = [], y
    for pattern in rows:
        ports = _draw_row(cv, x, y_row, pattern, w, l, ng)
        row_ports.append((pattern, ports))
        y_row = snap(max(p.bbox.y1 for p in ports) + ROW_GAP + (ports[0].activ.y0 - ports[0].source.y0))
    return _wire_mirror(cv, row_ports)


def _draw_row(cv: Canvas, x: float, y: float, pattern: str, w: float, l: float, ng: int) -> list[MosPorts]:
    """Units of one row left to right, UNIT_GAP apart."""
    ports, xu = [], x
    for _ in pattern:
        p = draw_mos(cv, "p", xu, y, w, l, ng)
        ports.append(p)
        xu = snap(p.activ.x1 + UNIT_GAP)
    return ports


def _tracks(p: MosPorts) -> dict[str, float]:
    """Centre y of the three M3 tracks inside the drain strips (um)."""
    d = p.drains[0]
    pitch = d.h / 3
    if pitch - TRACK_W < rule("Mn_e"):
        raise OltaError(f"mirror finger width {p.activ.h} um too small for three M3 tracks")
    return {net: snap(d.y0 + (k + 0.5) * pitch) for k, net in enumerate(("vdd", "iout", "iref"))}


def _wire_mirror(cv: Canvas, row_ports) -> MirrorPorts:
    drawn = [p for _, ps in row_ports for p in ps]
    x_first = min(p.activ.x0 for p in drawn)
    x_last = max(p.activ.x1 for p in drawn)
    strap_l, strap_r = snap(x_first - 0.6), snap(x_last + 0.6)
    spine_x = {"vdd": snap(strap_l - 2.0), "iref": snap(strap_l - 1.0), "iout": snap(strap_r + 1.0)}
    ys = []
    for pattern, ports in row_ports:
        ys += _wire_row(cv, pattern, ports, strap_l, strap_r, spine_x)
    core = Box(spine_x["vdd"] - SPINE_W, min(p.source.y0 for p in drawn),
               spine_x["iout"] + SPINE_W, max(p.gate.y1 for p in drawn))
    ntap_outer = draw_tap_ring(cv, core.grow(RING_MARGIN), "n")
    nwell = cv.rect("NWell", ntap_outer.grow(max(rule("NW_e"), rule("NW_c"))))
    guard_outer = draw_tap_ring(cv, nwell.grow(rule("NW_f") + RING_MARGIN), "p")
    pins = _spines(cv, spine_x, ys, core, ntap_outer, guard_outer)
    pins["vss"] = Box(guard_outer.x0, snap(guard_outer.y1 - 0.3), guard_outer.x1, guard_outer.y1)
    return MirrorPorts(pins, nwell, guard_outer, [p for p, _ in row_ports])


def _wire_row(cv, pattern, ports, strap_l, strap_r, spine_x) -> list[tuple[str, float]]:
    """Source bar, gate bar, dummy ties, drain taps and the three M3 tracks of one row."""
    tr = _tracks(ports[0])
    src_y0, src_y1 = ports[0].source.y0, ports[0].source.y1
    cv.rect("Metal1", Box(strap_l, src_y0, strap_r, src_y1))          # vdd source bar
    active = [p for k, p in zip(pattern, ports) if k != "D"]
    cv.rect("Metal1", Box(active[0].gate.x0, active[0].gate.y0, active[-1].gate.x1, active[0].gate.y1))
    for side, k in (("l", 0), ("r", -1)):
        if pattern[k] == "D":
            _tie_dummy(cv, ports[k], strap_l if side == "l" else strap_r, side)
    for k, p in zip(pattern, ports):
        net = {"R": "iref", "O": "iout", "D": "vdd"}[k]
        for d in p.drains:
            cv.via_array("Via2", Box(d.x0, tr[net] - TRACK_W / 2, d.x1, tr[net] + TRACK_W / 2))
        if k != "D":
            _gate_and_source_taps(cv, p, tr)
    for net, yc in tr.items():
        x0 = spine_x[net] - SPINE_W / 2 if net != "iout" else strap_l
        x1 = spine_x[net] + SPINE_W / 2 if net == "iout" else strap_r
        cv.hwire("Metal3", x0, x1, yc, TRACK_W)
    return list(tr.items())


def _tie_dummy(cv: Canvas, p: MosPorts, strap_x: float, side: str) -> None:
    """M1 strap tying a row-end dummy's gate bar to the vdd source bar."""
    sx0, sx1 = (strap_x, strap_x + 0.3) if side == "l" else (strap_x - 0.3, strap_x)
    cv.rect("Metal1", Box(sx0, p.source.y0, sx1, p.gate.y1))
    gx0, gx1 = (sx0, p.gate.x1) if side == "l" else (p.gate.x0, sx1)
    cv.rect("Metal1", Box(gx0, p.gate.y0, gx1, p.gate.y1))


def _gate_and_source_taps(cv: Canvas, p: MosPorts, tr: dict[str, float]) -> None:
    """Gate bar -> iref track and source bar -> vdd track, over the first finger."""
    g = p.gate_poly[0]
    cx = g.cx
    top = cv.stack(Box(cx - 0.145, p.gate.y0, cx + 0.145, p.gate.y1), "Metal1", "Metal3")
    cv.rect("Metal3", Box(top.x0, tr["iref"] - TRACK_W / 2, top.x1, top.y1))
    bot = cv.stack(Box(cx - 0.145, p.source.y0, cx + 0.145, p.source.y1), "Metal1", "Metal3")
    cv.rect("Metal3", Box(bot.x0, bot.y0, bot.x1, tr["vdd"] + TRACK_W / 2))


def _spines(cv, spine_x, ys, core, ntap_outer, guard_outer) -> dict[str, Box]:
    """M4 spines joining the rows' tracks, running out above the guard ring to
    M4 pins; the vdd spine also ties the n-well ring (top side)."""
    pins = {}
    y_pin1 = snap(guard_outer.y1 + 2.0)
    for net, x in spine_x.items():
        ybot = min(y for n, y in ys if n == net) - TRACK_W / 2
        cv.rect("Metal4", Box(x - SPINE_W / 2, ybot, x + SPINE_W / 2, y_pin1))
        for n, y in ys:
            if n == net:
                cv.stack(Box(x - SPINE_W / 2, y - TRACK_W / 2, x + SPINE_W / 2, y + TRACK_W / 2), "Metal3", "Metal4")
        pins[net] = Box(x - SPINE_W / 2, snap(y_pin1 - 1.0), x + SPINE_W / 2, y_pin1)
    x = spine_x["vdd"]
    cv.stack(Box(x - SPINE_W / 2, snap(ntap_outer.y1 - 0.3), x + SPINE_W / 2, ntap_outer.y1), "Metal1", "Metal4")
    return pins
