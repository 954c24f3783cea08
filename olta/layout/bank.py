"""Switched-MIM tank bank (tank_bank_cs_ld, tank_bank_cr_lm): one generator for both, every
size from the block's netlist (olta.netlist.parse). Bit i: 2^i MIM cells out -> s<i> (top
plate out, Metal5 bottom plate s<i>), 2^i unit nmos switches s<i> -> vss (gate b<i>) and one
rppd s<i> -> vss.

Floorplan (x right, y up):

    rppd  | s spines | MIM array, 8 x 8 slots, rows paired on channels | TopMetal2 bar (out)
    column| (Metal5) | switch field, 4 rows of 16 units, p+ tap ring    | b4, b5 lines (Metal2)
    vss return, vss bar, the rppds' s ends below the ring; b0..b5 pins on the bottom edge

What a step needs: a bit's step is its cells' C in series with its switch node's C to ground
while the switch is off, so (1) every cell of every bit must see the same routing, (2) the
switch nodes must not couple to each other (a coupling C makes one bit's step depend on the
others' state: DNL), only to vss, and (3) the on path (cells, lines, switch, vss return to the
pin) must be low R for Q. Hence the vss shields below and the low-R vss buses.

MIM array. 64 slots on one pitch, set by the largest cell and a vss shield between cells.
Rows pair up about a shared routing channel: the lower row's cells put their Metal5 tab north,
the upper row's south; the channel holds one Metal4 track slot per bit, each between two
vss shield tracks. Bits are spread by ARRAY_MAP: bit 5 on a checkerboard, every other bit on
pairs of slots mirrored through the array centre, so each bit but bit 0 (one cell) has its
centroid on the centre; bit 0 sits at a centre slot and the spare slot is its mirror image.
The 28 edge slots go 14 to bit 5, 8 to bit 4, 4 to bit 3, 2 to bit 2 (about their share),
none to bits 0 and 1. The spare slot is left empty: no cell, no tab, nothing on any net.

Matched, for every cell whatever its bit: its MIM edge on the channel side sits on the row's
anchor line (cells of bits 0-4 are a little larger, on their far side); a vss Metal5 mesh
runs at one distance from every cell's plate on its three other sides (the array's edge and
the spare slot included), so no cell sees another cell; its bottom plate leaves by one Metal5
tab of one width and length that crosses every slot of the channel, with one Via4 cut onto
its own bit's track; its top plate takes one TopVia2 cut at the slot centre from a TopMetal2
stripe of one height inside the smallest plate, so the stripe covers the same 0.6 um Metal5
margin on each side of every cell. So the routing C and R of every cell are the same.
Not matched (stated): each bit's own lines (channel tracks, spine, switch-row track, the
rppd jog) are a fixed part of its switch node, each as short as its cells allow and as wide
as its current needs (the widths scale with the bit), so they differ from bit to bit; the
tabs cross the other bits' tracks (the same crossings for every cell, a small coupling).

Switch field. Units fill rows of ROW_UNITS from the top, largest bit first (b5, b5, b4, then
b3 b2 b1 b0 and one dummy, gate, drain and source on vss, that gives b0's unit a neighbour
and is purged by LVS). Each unit's drain rises on a Metal3 strip and lands by Via3 on its
bit's Metal4 track in the row, which runs left to the bit's spine (the bottom row's tracks
with vss shields between them). Gates of a row's group are joined on Metal1: single-bit rows
leave on the right (Metal2 lines down the ring's right side), the bottom row's groups by Metal2
lines straight down through the gaps between units. Sources: each row's Metal1 source bar
sits on a Metal1-Metal5 vss bus (one below every row, one above the top row), the buses are
joined by Metal5 + TopMetal1 straps over the field and tied to the p+ tap ring; the vss pin sits
on the ring's bottom side over the bottom bus's widest fully stacked stretch (every vss current
meets in Metal1 there). The spines of bits 3-5 carry a TopMetal1 strap too.

Resistors: a column left of the spines, the s end (bottom head) on a Metal2 jog into the spine
below the ring, staggered so the jogs pass under the other resistors; the vss ends (top) on
a Metal1 bar and a return line down to a vss bar that feeds the spine shields and the ring.
"""
import math
from dataclasses import dataclass

from .. import OltaError
from ..netlist import parse
from .geom import Box, Canvas, via_rules
from .layers import GRID_UM, rule, snap, snap_up
from .mos import MosPorts, draw_mos, draw_tap_ring, mos_size, tap_width, via_column
from .passive import draw_cap_cmim, draw_rppd

# Bit of every array slot, the top row first ('.' = the spare slot, left empty). Bit 5 on
# the checkerboard (row + column even); the other 32 slots in 16 pairs mirrored through the
# centre: bit 4 eight pairs, bit 3 four, bit 2 two, bit 1 one, bit 0 with the spare one.
ARRAY_MAP = (
    "55554444",
    "55554444",
    "55553333",
    "55550221",
    "122.5555",
    "33335555",
    "44445555",
    "44445555",
)
SPARE = "."

# ---- vss shields (Metal4 tracks and Metal5 lines between switch-node lines)
SHIELD_W = 0.30          # one Via4 cut with its enclosure where Metal4 and Metal5 shields cross
SHIELD_S = 0.50          # shield -> plate or line: a shield takes the coupling to vss, and at twice
                         # Mn.e its own C on the line stays about a third of the 0.3 um value's

# ---- MIM array (um)
TAB_W = 0.30             # Metal5 tab of a bottom plate: one Via4 cut with its enclosure
TAB_DX = 0.90            # tab off the slot centre: SHIELD_S clear of the channel's centre shield
TAB_GAP = 0.40           # plate -> first channel slot, and a tab's end -> the facing plate
TRACK_S_MIN = 0.30       # least track -> shield space in a switch row (more than Mn.e)
TRACK_W_MIN = 0.30       # a track holds one Via3/Via4 cut with its enclosure
TRACK_W_PER_UNIT = 0.15  # channel track width per cell whose current it carries (Metal4 R;
                         # wider, every other bit's tab crossing it couples more)
ROW_TRACK_W_PER_UNIT = 0.15  # the same in a switch row that holds several bits (they must fit
                         # the drain height); a row of one bit takes the whole drain height
ARRAY_GAP = 2.0          # tap ring -> the array's mesh
OUT_BAR_W = 4.0          # TopMetal2 bar joining the row stripes (out)
OUT_BAR_GAP = 2.0        # array mesh -> out bar

# ---- s spines (Metal5, one per bit, left of the array and the ring, shields between)
SPINE_W_MIN = 0.30       # one Via4 cut with its enclosure
SPINE_W_PER_UNIT = 0.20  # spine width per cell of the bit: its R falls as its current grows
TM1_SPINE_SHARE = 0.30   # a spine carrying this share of the full-code current or more (the MSB's)
                         # gets a TopMetal1 strap (a fifth of the R); not the others: thick
                         # TopMetal1 straps side by side would couple their switch nodes
SPINE_S = 1.0            # spine -> shield: the spines are the longest lines, so the widest space
SPINE_GAP = 1.0          # last shield -> ring / array

# ---- switch field
ROW_UNITS = 16           # 4 rows of 16: about the array's width, every unit < LU.b from the ring
UNIT_GAP = 0.60          # Activ gap between units: a Metal2 gate line passes in it
BUS_H = 1.20             # vss bus (Metal1-Metal5) below each row: many cuts per level
BOTTOM_BUS_H = 2.0       # the bottom bus also carries a TopMetal1 bar (TM1.a, TopVia1 enclosure):
                         # all vss current runs along it to the pin
BUS_SPACE = 0.30         # a row's gate bar and gate exits -> the vss bus above it
RING_MARGIN = 1.0        # devices and wiring -> tap ring (left and right)
STRAP5_W = 3.0           # Metal5 vss straps joining the buses over the field
STRAP5_PITCH = 5.0       # 60 % of the field: low R to the pin, far below Slt.c's 30 um
LINE_W = 0.30            # Metal2 gate lines and exits
EXIT_DX = 0.60           # a row's gate exit past its last unit
LINE_GAP = 1.0           # ring -> first gate line on the right
LINE_S = 0.60            # between gate lines
M3_STRIP_W = 0.29        # drain riser: Via2/Via3 with the endcap enclosure
STRAP_GAP = 0.30         # dummy's Activ -> its gate-to-source strap
STRAP_W = 0.30           # Metal1 strap: above M1.a, one wide-line width
BUS_CLEAR = 0.30         # a gate line through the bottom bus -> the bus's Metal2

# ---- resistors
RES_PITCH = 2.0          # rppd column pitch (SalBlock / implant spaces with margin)
RES_STAGGER = 0.8        # each rppd one step higher than its left neighbour
RES_GAP = 2.0            # rppd column -> first spine shield
JOG_CLEAR = 1.0          # the highest jog below the ring
JOG_H = 0.30             # Metal2 jog height
HEAD_TO_JOG = 0.60       # jog centre -> rppd body bottom (the head's Metal1 pad spans it)
VSS_W = 0.50             # Metal1 vss bars
VSS_GAP = 0.60           # Metal1 vss -> the rppd heads and jogs (M1.e with margin)
PIN_H = 1.0              # pin length along its line (um)
VSS_PIN_W = 2.0          # vss pin: a piece of the tap ring's bottom side


@dataclass(frozen=True)
class Bit:
    i: int
    units: int           # MIM cells and switch units
    cell: float          # MIM side (um, on the grid)
    s: str               # switch node
    b: str               # code pin


@dataclass(frozen=True)
class Bank:
    out: str
    vss: str
    bits: tuple[Bit, ...]
    sw: tuple[float, float, int]     # switch unit w, l (um), ng
    res: tuple[float, float, int]    # rppd w, l (um), b


@dataclass
class Track:
    bit: int
    box: Box             # Metal4


# ------------------------------------------------------------------ netlist
def bank_of(block: str) -> Bank:
    """The bank's bits and sizes read from the netlist by topology (no names assumed)."""
    sub = parse(block)
    kinds = {"cap_cmim": [], "sg13_lv_nmos": [], "rppd": []}
    for d in sub.devices:
        if d.kind not in kinds:
            raise OltaError(f"{block}: {d.name} is a {d.kind}; a bank holds MIMs, nmos switches and rppds")
        kinds[d.kind].append(d)
    caps, sws, ress = kinds["cap_cmim"], kinds["sg13_lv_nmos"], kinds["rppd"]
    outs = {c.nodes[0] for c in caps}
    vsss = {n for d in sws for n in d.nodes[2:]}
    if len(outs) != 1 or len(vsss) != 1:
        raise OltaError(f"{block}: MIM top plates on {sorted(outs)}, switch sources on {sorted(vsss)}: one net each")
    out, vss = outs.pop(), vsss.pop()
    sw_of = {d.nodes[0]: d for d in sws}
    res_of = {next(n for n in d.nodes[:2] if n != vss): d for d in ress}
    bits = [_bit(block, c, sw_of.get(c.nodes[1]), res_of.get(c.nodes[1]), vss) for c in caps]
    bits.sort(key=lambda b: b.i)
    if [b.i for b in bits] != list(range(len(bits))) or len(sws) != len(bits) or len(ress) != len(bits):
        raise OltaError(f"{block}: bits {[b.i for b in bits]} with {len(sws)} switches and {len(ress)} rppds")
    return Bank(out, vss, tuple(bits), _same(block, sws, ("w", "l", "ng")), _same(block, ress, ("w", "l", "b")))


def _bit(block: str, cap, sw, res, vss: str) -> Bit:
    m = int(cap.params.get("m", 1))
    if sw is None or res is None or m & (m - 1):
        raise OltaError(f"{block}: {cap.name} needs m = 2^i, a switch and an rppd on {cap.nodes[1]}")
    if int(sw.params.get("m", 1)) != m or res.nodes[2] != vss:
        raise OltaError(f"{block}: {sw.name} m or {res.name} bulk does not match {cap.name}")
    if abs(cap.params["w"] - cap.params["l"]) > 1e-12:
        raise OltaError(f"{block}: {cap.name} is not square; the array holds square cells")
    return Bit(m.bit_length() - 1, m, snap(cap.params["w"] * 1e6), cap.nodes[1], sw.nodes[1])


def _same(block: str, devs, keys: tuple[str, ...]) -> tuple:
    """The one size every device of the list shares (lengths in um)."""
    sizes = {tuple(d.params.get(k, 0) for k in keys) for d in devs}
    if len(sizes) != 1:
        raise OltaError(f"{block}: {', '.join(d.name for d in devs)} differ in {keys}")
    w, l, n = sizes.pop()
    return w * 1e6, l * 1e6, int(n)


# ------------------------------------------------------------------ slot table
def slots() -> dict[int | None, list[tuple[int, int]]]:
    """(row, column) of every slot per bit, row 0 at the bottom; the spare under None."""
    n = len(ARRAY_MAP)
    out: dict[int | None, list[tuple[int, int]]] = {}
    for k, line in enumerate(ARRAY_MAP):
        for c, ch in enumerate(line):
            out.setdefault(None if ch == SPARE else int(ch), []).append((n - 1 - k, c))
    return out


def centroid_offset(cells: list[tuple[int, int]]) -> tuple[float, float]:
    """Centroid of the cells minus the array centre, in slot pitches (row, column)."""
    mid = (len(ARRAY_MAP) - 1) / 2
    return (sum(r for r, _ in cells) / len(cells) - mid, sum(c for _, c in cells) / len(cells) - mid)


def check_slots(bank: Bank) -> dict[int | None, list[tuple[int, int]]]:
    """The table against the netlist: 2^i slots per bit, the rest spare, every bit of more
    than one cell centred (its cells in pairs mirrored through the centre)."""
    table = slots()
    for b in bank.bits:
        got = table.get(b.i, [])
        if len(got) != b.units:
            raise OltaError(f"ARRAY_MAP holds {len(got)} slots of bit {b.i}; the netlist has {b.units} cells")
        if b.units > 1 and centroid_offset(got) != (0.0, 0.0):
            raise OltaError(f"ARRAY_MAP: bit {b.i} is not centred ({centroid_offset(got)})")
    if set(table) - {b.i for b in bank.bits} - {None}:
        raise OltaError(f"ARRAY_MAP names bits the netlist lacks: {sorted(set(table) - {None})}")
    return table


# ------------------------------------------------------------------ top level
def draw_bank(block: str) -> Canvas:
    """The bank's layout (top cell = block name), pins out (TopMetal2), vss (Metal1),
    b<i> (Metal2, bottom edge)."""
    bank = bank_of(block)
    table = check_slots(bank)
    cv = Canvas(block)
    field = _switch_field(cv, bank)
    spines, shields = _spine_columns(bank, field.ring.x0 - SPINE_GAP)
    left = min(s.x0 for s in spines.values())
    tracks, bar = _array(cv, bank, table, field, spines, left)
    tracks += _row_tracks(cv, field, spines)
    jogs, y_edge = _resistors(cv, bank, spines, shields, field.ring)
    total = sum(b.units for b in bank.bits)
    _spines(cv, spines, shields, tracks, jogs, y_edge, {b.i for b in bank.bits if b.units >= TM1_SPINE_SHARE * total})
    _gate_lines(cv, bank, field, y_edge)
    cv.pin(bank.out, "TopMetal2", Box(bar.x0, snap(bar.cy - PIN_H), bar.x1, snap(bar.cy + PIN_H)))
    r, t = field.ring, tap_width()
    seg = max(field.segments, key=lambda b: b.w)          # all current meets there, in Metal1
    x = snap(seg.cx - VSS_PIN_W / 2)
    cv.pin(bank.vss, "Metal1", Box(x, r.y0, x + VSS_PIN_W, r.y0 + t))
    return cv


# ------------------------------------------------------------------ MIM array
@dataclass(frozen=True)
class Grid:
    """Array geometry common to every cell (um)."""
    x0: float            # left edge of column 0's slot (the mesh line's centre)
    y0: float            # bottom of the largest cell's plate in row 0
    px: float            # slot pitch along x
    pair: float          # pitch of a pair of rows
    wmax: float
    wmin: float
    widths: dict[int, float]   # channel track width per bit

    def cx(self, col: int) -> float:
        return snap(self.x0 + self.px / 2 + col * self.px)

    def anchor(self, row: int) -> float:
        """The row's anchor line: the channel-side edge of its MIMs."""
        base = self.y0 + (row // 2) * self.pair + rule("Mim_c") + self.wmax
        return snap(base if row % 2 == 0 else base + 2 * rule("Mim_c") + channel_h(self.widths))

    def slots(self, row: int) -> list[tuple[int | None, float, float]]:
        """(bit or None for a vss shield, y0, y1) of every slot of the row's pair's channel,
        bottom up: a shield, then each bit's track followed by a shield."""
        y = self.anchor(row - row % 2) + rule("Mim_c") + TAB_GAP
        out = []
        for bit, w in _channel_items(self.widths):
            out.append((bit, snap(y), snap(y + w)))
            y += w + SHIELD_S
        return out

    def slot_y(self, row: int, bit: int) -> tuple[float, float]:
        return next((y0, y1) for b, y0, y1 in self.slots(row) if b == bit)

    def mesh_ys(self) -> list[float]:
        """Centres of the horizontal mesh lines: below the array, between two pairs (in the
        gap between facing plates) and above it."""
        top = [self.anchor(r) + self.wmax + rule("Mim_c") for r in range(1, len(ARRAY_MAP), 2)]
        bottom = [self.anchor(r) - self.wmax - rule("Mim_c") for r in range(0, len(ARRAY_MAP), 2)]
        inner = [snap((t + b) / 2) for t, b in zip(top[:-1], bottom[1:])]
        d = SHIELD_S + SHIELD_W / 2
        return [snap(bottom[0] - d)] + inner + [snap(top[-1] + d)]


def _channel_items(widths: dict[int, float]) -> list[tuple[int | None, float]]:
    items: list[tuple[int | None, float]] = [(None, SHIELD_W)]
    for bit in sorted(widths):
        items += [(bit, widths[bit]), (None, SHIELD_W)]
    return items


def channel_h(widths: dict[int, float]) -> float:
    """Plate edge to facing plate edge across a channel: a tab gap each side, every slot (um)."""
    items = _channel_items(widths)
    return 2 * TAB_GAP + sum(w for _, w in items) + (len(items) - 1) * SHIELD_S


def _grid(bank: Bank, table, x0: float, y0: float) -> Grid:
    sides = [b.cell for b in bank.bits]
    wmax, wmin = max(sides), min(sides)
    stripe = _stripe_h()
    if wmin < stripe or wmin < rule("TV2_a") + 2 * rule("TV2_c"):
        raise OltaError(f"MIM side {wmin} um below the out stripe's {stripe} um")
    # MIM to MIM across a mesh line: Metal5 plates SHIELD_S off the line; TopMetal1 space
    gap = max(rule("TM1_b"), 2 * rule("Mim_c") + 2 * SHIELD_S + SHIELD_W)
    px = 2 * snap_up((wmax + gap) / 2)                               # centres on the grid
    per_pair = {b.i: max(sum(1 for r, _ in table[b.i] if r // 2 == k) for k in range(len(ARRAY_MAP) // 2))
                for b in bank.bits}
    widths = {i: max(TRACK_W_MIN, snap_up(TRACK_W_PER_UNIT * n)) for i, n in per_pair.items()}
    pair = snap_up(2 * wmax + 2 * rule("Mim_c") + channel_h(widths) + gap)
    return Grid(x0, y0, px, pair, wmax, wmin, widths)


def _stripe_h() -> float:
    """TopMetal2 stripe height: the metal's width rule, or one TopVia2 with its enclosure."""
    return snap_up(max(rule("TM2_a"), rule("TV2_a") + 2 * rule("TV2_d")))


def _array(cv: Canvas, bank: Bank, table, field: "Field", spines: dict[int, Box],
           left: float) -> tuple[list[Track], Box]:
    """Cells, tabs, channel tracks and shields, the vss mesh, the out stripes and bar.
    Returns the tracks and the bar."""
    x0 = field.ring.x0
    y0 = snap(field.ring.y1 + ARRAY_GAP + SHIELD_W + SHIELD_S)
    g = _grid(bank, table, x0, y0)
    by_bit = {b.i: b for b in bank.bits}
    tabs: dict[tuple[int, int], list[Box]] = {}           # (pair, bit) -> tabs
    for bit, cells in table.items():
        if bit is not None:
            for row, col in cells:
                tabs.setdefault((row // 2, bit), []).append(_cell(cv, g, by_bit[bit], row, col))
    tracks = []
    for (k, bit), ts in sorted(tabs.items()):
        y0t, y1t = g.slot_y(2 * k, bit)
        tracks.append(Track(bit, cv.rect("Metal4", Box(spines[bit].x0, y0t, max(t.x1 for t in ts), y1t))))
    verticals = _mesh(cv, g, field)
    for row in range(0, len(ARRAY_MAP), 2):
        chan = g.slots(row)
        h = SHIELD_W / 2
        centres = [cv.rect("Metal5", Box(g.cx(c) - h, chan[0][1], g.cx(c) + h, chan[-1][2]))
                   for c in range(len(ARRAY_MAP[0]))]
        for bit, ya, yb in chan:
            if bit is None:
                sh = cv.rect("Metal4", Box(left, ya, verticals[-1].x1, yb))
                for v in verticals + centres:
                    cv.via_array("Via4", Box(v.x0, sh.y0, v.x1, sh.y1))
    bar_x0 = snap(verticals[-1].x1 + OUT_BAR_GAP)
    stripes = [_stripe(cv, g, row, bar_x0 + OUT_BAR_W) for row in range(len(ARRAY_MAP))]
    bar = cv.rect("TopMetal2", Box(bar_x0, stripes[0].y0, bar_x0 + OUT_BAR_W, stripes[-1].y1))
    return tracks, bar


def _mesh(cv: Canvas, g: Grid, field: "Field") -> list[Box]:
    """The vss Metal5 mesh: a line between every two columns and round the array, a line in
    every gap between two pairs of rows and below and above the array (within a pair the
    channel's shields do it); the lines over the switch field run down onto its top vss bus.
    Returns the vertical lines."""
    ys = g.mesh_ys()
    h = SHIELD_W / 2
    xs = [snap(g.x0 + c * g.px) for c in range(len(ARRAY_MAP[0]) + 1)]
    for y in ys:
        cv.rect("Metal5", Box(xs[0] - h, y - h, xs[-1] + h, y + h))
    bus = field.buses[-1]
    out = []
    for x in xs:
        foot = bus.y0 if bus.x0 <= x - h and x + h <= bus.x1 else ys[0] - h
        out.append(cv.rect("Metal5", Box(x - h, foot, x + h, ys[-1] + h)))
    return out


def _stripe_cy(g: Grid, row: int) -> float:
    """Centre of the row's out stripe: the middle of the smallest cell, from the anchor."""
    a = g.anchor(row)
    return snap(a - g.wmin / 2 if row % 2 == 0 else a + g.wmin / 2)


def _stripe(cv: Canvas, g: Grid, row: int, x1: float) -> Box:
    h, cy = _stripe_h(), _stripe_cy(g, row)
    return cv.rect("TopMetal2", Box(g.x0, snap(cy - h / 2), x1, snap(cy - h / 2) + h))


def _cell(cv: Canvas, g: Grid, bit: Bit, row: int, col: int) -> Box:
    """One MIM cell in slot (row, col), its tab across the channel with one Via4 cut on its
    bit's track, and one TopVia2 cut at the slot centre. Returns the tab."""
    north = row % 2 == 0                  # lower row of a pair: channel above
    a, cx, w = g.anchor(row), g.cx(col), bit.cell
    p = draw_cap_cmim(cv, snap(cx - w / 2), a - w if north else a, w, w, tab=None, top2=False)
    chan = g.slots(row)
    tx = snap(cx - TAB_DX if north else cx + TAB_DX)
    span = (p.bottom.y1, chan[-1][2]) if north else (chan[0][1], p.bottom.y0)
    tab = cv.rect("Metal5", Box(snap(tx - TAB_W / 2), span[0], snap(tx - TAB_W / 2) + TAB_W, span[1]))
    ty = g.slot_y(row, bit.i)
    _cut(cv, "Via4", tab.cx, (ty[0] + ty[1]) / 2)
    _cut(cv, "TopVia2", cx, _stripe_cy(g, row))
    return tab


def _cut(cv: Canvas, via: str, cx: float, cy: float) -> Box:
    """One via cut centred on (cx, cy) (snapped so its edges stay on the grid)."""
    size = via_rules(via)[0]
    x0, y0 = snap(cx - size / 2), snap(cy - size / 2)
    return cv.rect(via, Box(x0, y0, x0 + size, y0 + size))


# ------------------------------------------------------------------ switch field
@dataclass
class Unit:
    bit: int | None      # None: the dummy
    mos: MosPorts


@dataclass
class Field:
    rows: list[list[Unit]]       # bottom row first
    ring: Box                    # tap ring, outer Activ edge
    inner: Box                   # tap ring, inner Activ edge
    buses: list[Box]             # vss buses, bottom first (the last above the top row)
    straps: list[Box]            # Metal5 vss straps over the field
    segments: list[Box]          # stretches of the bottom bus stacked Metal1-Metal5


def _fill(bank: Bank) -> list[list[int | None]]:
    """Bit of each unit slot, rows bottom first: rows of ROW_UNITS filled from the top,
    largest bit first, the leftover slots dummies (at the bottom row's right end)."""
    order = [b.i for b in sorted(bank.bits, key=lambda b: -b.i) for _ in range(b.units)]
    n = -(-len(order) // ROW_UNITS) * ROW_UNITS
    order += [None] * (n - len(order))
    rows = [order[k:k + ROW_UNITS] for k in range(0, n, ROW_UNITS)]
    for r in rows[:-1]:
        if len(set(r)) != 1:
            raise OltaError(f"switch row {r} holds more than one bit above the bottom row")
    return rows[::-1]


def _switch_field(cv: Canvas, bank: Bank) -> Field:
    w, l, ng = bank.sw
    aw = mos_size(w, l, ng)[0]
    probe = draw_mos(Canvas("probe"), "n", 0.0, 0.0, w, l, ng, slim=True)
    src_off, height = -probe.source.y0, probe.gate.y1 - probe.source.y0
    rows = []
    for r, bits in enumerate(_fill(bank)):
        y = snap(BOTTOM_BUS_H + r * (height + BUS_SPACE + BUS_H) + src_off)
        rows.append([Unit(b, draw_mos(cv, "n", snap(k * (aw + UNIT_GAP)), y, w, l, ng, slim=True))
                     for k, b in enumerate(bits)])
    x0, x1 = -RING_MARGIN, snap(_exit_x(rows) + LINE_W / 2 + RING_MARGIN)
    gates = [row[0].mos.gate.y1 for row in rows]
    buses = [Box(x0, 0.0, x1, rows[0][0].mos.source.y0)]
    buses += [Box(x0, snap(g + BUS_SPACE), x1, up[0].mos.source.y0) for g, up in zip(gates, rows[1:])]
    buses.append(Box(x0, snap(gates[-1] + BUS_SPACE), x1, snap(gates[-1] + BUS_SPACE + BUS_H)))
    inner = Box(x0, 0.0, x1, buses[-1].y1)
    for row in rows:
        _row_wiring(cv, row, inner)
    segments = _buses(cv, buses, _down_xs(rows[0]))
    straps = _straps(cv, inner, buses[0])
    ring = draw_tap_ring(cv, inner, "p")
    return Field(rows, ring, inner, buses, straps, segments)


def _down_xs(row: list[Unit]) -> list[float]:
    """x of the bottom row's gate lines: in the gap left of each group's first unit."""
    return [snap(g[0].mos.activ.x0 - UNIT_GAP / 2) for g in _groups(row) if g[0].bit is not None]


def _buses(cv: Canvas, buses: list[Box], down_xs: list[float]) -> list[Box]:
    """The vss buses, Metal1 to Metal5 with every via level full of cuts. The bottom bus
    lets the bottom row's gate lines (Metal2) through: its Metal2 level, and so its Via1 and
    Via2 cuts, stop BUS_CLEAR short of each. Returns the bottom bus's fully stacked stretches."""
    for bus in buses[1:]:
        cv.stack(bus, "Metal1", "Metal5")
    bottom = buses[0]
    cv.rect("Metal1", bottom)
    edges = [bottom.x0] + [e for x in sorted(down_xs) for e in (x - LINE_W / 2 - BUS_CLEAR, x + LINE_W / 2 + BUS_CLEAR)]
    edges.append(bottom.x1)
    segments = [Box(snap(a), bottom.y0, snap(b), bottom.y1) for a, b in zip(edges[::2], edges[1::2])
                if b - a >= 2 * via_rules("Via1")[0]]
    for seg in segments:
        cv.stack(seg, "Metal1", "Metal3")
    for metal in ("Metal3", "Metal4", "Metal5"):
        cv.rect(metal, bottom)
    cv.via_array("Via3", bottom)
    cv.via_array("Via4", bottom)
    _tm1_strap(cv, bottom)            # joins the straps' TopMetal1 along the bus to the pin
    return segments


def _straps(cv: Canvas, inner: Box, bottom: Box) -> list[Box]:
    """vss straps over the field from the bottom bus to the top one, evenly spread: Metal5
    with a TopMetal1 strap on it (a fifth of the sheet R); their TopVia1 cuts start above the
    bottom bus, which has its own."""
    n = max(1, int((inner.w - STRAP5_W) // STRAP5_PITCH) + 1)
    x = snap(inner.cx - ((n - 1) * STRAP5_PITCH + STRAP5_W) / 2)
    out = []
    for k in range(n):
        b = Box(snap(x + k * STRAP5_PITCH), inner.y0, snap(x + k * STRAP5_PITCH) + STRAP5_W, inner.y1)
        out.append(cv.rect("Metal5", b))
        _tm1_strap(cv, b, Box(b.x0, bottom.y1, b.x1, b.y1))
    return out


def _tm1_strap(cv: Canvas, b: Box, cuts: Box | None = None) -> None:
    """TopMetal1 over a Metal5 line, TopVia1 cuts all along `cuts` (default: the whole line;
    lines narrower than TM1.a: no strap)."""
    if b.w >= rule("TM1_a"):
        cv.rect("TopMetal1", b)
        cv.via_array("TopVia1", cuts or b)


def _exit_x(rows: list[list[Unit]]) -> float:
    """x of the gate exits on the right (Via1 centre), past the rows' last unit."""
    return snap(max(u.mos.activ.x1 for row in rows for u in row) + EXIT_DX)


def _groups(row: list[Unit]) -> list[list[Unit]]:
    """Runs of units of one bit, left to right (the dummy is a group of its own)."""
    out: list[list[Unit]] = []
    for u in row:
        if out and out[-1][0].bit == u.bit:
            out[-1].append(u)
        else:
            out.append([u])
    return out


def _row_wiring(cv: Canvas, row: list[Unit], inner: Box) -> None:
    """Source bar across the field (on the vss bus below it), each group's gates joined,
    drains up to Metal3, the dummy tied to vss."""
    s = row[0].mos.source
    cv.rect("Metal1", Box(inner.x0, s.y0, inner.x1, s.y1))
    for grp in _groups(row):
        if grp[0].bit is None:
            for u in grp:
                _tie_dummy(cv, u.mos)
            continue
        g0, g1 = grp[0].mos.gate, grp[-1].mos.gate
        cv.rect("Metal1", Box(g0.x0, g0.y0, g1.x1, g0.y1))
        for u in grp:
            for d, riser in zip(u.mos.drains, _risers(u)):
                via_column(cv, "Via2", d)
                cv.rect("Metal3", riser)


def _tie_dummy(cv: Canvas, m: MosPorts) -> None:
    """Gate and drain of a dummy unit on its source bar (vss): a null device."""
    sx = snap(m.activ.x1 + STRAP_GAP)
    cv.rect("Metal1", Box(m.gate.x0, m.gate.y0, sx + STRAP_W, m.gate.y1))
    cv.rect("Metal1", Box(sx, m.source.y0, sx + STRAP_W, m.gate.y1))
    for d in m.drains:
        cv.rect("Metal1", Box(d.x0, m.source.y1, d.x1, d.y0))


def _row_tracks(cv: Canvas, field: Field, spines: dict[int, Box]) -> list[Track]:
    """Per row one Metal4 track per bit across the drains (centred in their height), from the
    bit's spine to its last unit, a vss shield between two tracks (on the Metal5 straps);
    each unit's drain strip lands on its own track by Via3."""
    tracks = []
    for row in field.rows:
        groups = [g for g in _groups(row) if g[0].bit is not None]
        d = row[0].mos.drains[0]
        hs = [max(TRACK_W_MIN, snap_up(ROW_TRACK_W_PER_UNIT * len(g))) for g in groups]
        if len(groups) == 1:
            hs = [d.h]
        space = _row_space(d.h, hs)
        total = sum(hs) + (len(hs) - 1) * (SHIELD_W + 2 * space)
        y = snap(d.cy - total / 2)
        left = min(spines[g[0].bit].x0 for g in groups)
        x1 = max(m.x1 for u in row if u.bit is not None for m in _risers(u))
        for k, (grp, h) in enumerate(zip(groups, hs)):
            t = cv.rect("Metal4", Box(spines[grp[0].bit].x0, y, max(m.x1 for u in grp for m in _risers(u)), y + h))
            for u in grp:
                for m in _risers(u):
                    cv.via_array("Via3", Box(m.x0, t.y0, m.x1, t.y1))
            tracks.append(Track(grp[0].bit, t))
            y = snap(y + h + space)
            if k < len(groups) - 1:
                _row_shield(cv, Box(left, y, x1, y + SHIELD_W), field.straps)
                y = snap(y + SHIELD_W + space)
    return tracks


def _row_space(height: float, hs: list[float]) -> float:
    """Track -> shield space in a switch row: SHIELD_S where the drains are high enough,
    less down to TRACK_S_MIN (the tracks must lie within the drain strips, where the risers are)."""
    if len(hs) < 2:
        return SHIELD_S
    fit = (height - sum(hs) - (len(hs) - 1) * SHIELD_W) / (2 * (len(hs) - 1))
    space = min(SHIELD_S, math.floor(fit / GRID_UM) * GRID_UM)
    if space < TRACK_S_MIN:
        raise OltaError(f"switch drains {height} um high: too short for {len(hs)} tracks and their shields")
    return snap(space)


def _row_shield(cv: Canvas, b: Box, straps: list[Box]) -> None:
    """A Metal4 vss shield, Via4 onto every strap over it (where the cuts fit)."""
    sh = cv.rect("Metal4", b)
    size, _, enc, _ = via_rules("Via4")
    for s in straps:
        x0, x1 = max(s.x0, sh.x0), min(s.x1, sh.x1)
        if x1 - x0 >= size + 2 * enc:
            cv.via_array("Via4", Box(x0, sh.y0, x1, sh.y1))


def _risers(u: Unit) -> list[Box]:
    """The Metal3 drain strips of a unit (as _row_wiring draws them)."""
    return [Box(snap(d.cx - M3_STRIP_W / 2), d.y0, snap(d.cx - M3_STRIP_W / 2) + M3_STRIP_W, d.y1)
            for d in u.mos.drains]


# ------------------------------------------------------------------ spines, resistors
def _spine_columns(bank: Bank, x_right: float) -> tuple[dict[int, Box], list[Box]]:
    """x extent of each bit's spine and of the vss shields between and beside them (y filled
    in later), bit 0 nearest the array, spine widths growing with the bit."""
    spines, shields = {}, [Box(snap(x_right - SHIELD_W), 0.0, x_right, 0.0)]
    x = snap(x_right - SHIELD_W - SPINE_S)
    for b in bank.bits:
        w = max(SPINE_W_MIN, snap_up(SPINE_W_PER_UNIT * b.units))
        spines[b.i] = Box(snap(x - w), 0.0, x, 0.0)
        x = snap(x - w - SPINE_S)
        shields.append(Box(snap(x - SHIELD_W), 0.0, x, 0.0))
        x = snap(x - SHIELD_W - SPINE_S)
    return spines, shields


def _resistors(cv: Canvas, bank: Bank, spines: dict[int, Box], shields: list[Box],
               ring: Box) -> tuple[dict[int, Box], float]:
    """The rppd column (bit 5 leftmost, as the spines), each s end on a Metal2 jog to its
    spine, the vss ends joined and returned to the ring. Returns the Metal2 landing of each
    jog on its spine and the block's bottom edge."""
    w, l, nb = bank.res
    left = min(s.x0 for s in shields)
    order = sorted(bank.bits, key=lambda b: -b.i)                 # left to right
    x_col = snap(left - RES_GAP - (len(order) - 1) * RES_PITCH - w)
    y_top_jog = snap(ring.y0 - JOG_CLEAR)
    jogs, tops = {}, []
    for p, b in enumerate(order):
        x = snap(x_col + p * RES_PITCH)
        yj = snap(y_top_jog - (len(order) - 1 - p) * RES_STAGGER)
        r = draw_rppd(cv, x, snap(yj + HEAD_TO_JOG), w, l, nb)
        jog = Box(r.a.x0, snap(yj - JOG_H / 2), spines[b.i].x1, snap(yj - JOG_H / 2) + JOG_H)
        cv.rect("Metal1", Box(r.a.x0, jog.y0, r.a.x1, r.a.y1))
        cv.via_array("Via1", Box(r.a.x0, jog.y0, r.a.x1, jog.y1))
        cv.rect("Metal2", jog)
        jogs[b.i] = Box(spines[b.i].x0, jog.y0, spines[b.i].x1, jog.y1)
        tops.append(r.b)
    y_low = min(j.y0 for j in jogs.values())
    return jogs, _vss_return(cv, tops, x_col, y_low, ring)


def _vss_return(cv: Canvas, tops: list[Box], x_col: float, y_low: float, ring: Box) -> float:
    """The rppds' top heads on a Metal1 bar, a return line down the column's left side and a
    bar under the jogs into the tap ring's bottom-left corner. Returns the bar's bottom edge."""
    y_tb = snap(max(t.y1 for t in tops) + VSS_GAP)
    for t in tops:
        cv.rect("Metal1", Box(t.x0, t.y0, t.x1, y_tb + VSS_W))
    xr = snap(x_col - VSS_GAP - VSS_W)
    y_bb = snap(y_low - VSS_GAP - VSS_W)
    cv.rect("Metal1", Box(xr, y_tb, max(t.x1 for t in tops), y_tb + VSS_W))
    cv.rect("Metal1", Box(xr, y_bb, xr + VSS_W, y_tb + VSS_W))
    t = tap_width()
    cv.rect("Metal1", Box(xr, y_bb, ring.x0 + t, y_bb + VSS_W))
    cv.rect("Metal1", Box(ring.x0, y_bb, ring.x0 + t, ring.y0 + t))
    return y_bb


def _spines(cv: Canvas, spines: dict[int, Box], shields: list[Box], tracks: list[Track],
            jogs: dict[int, Box], y_edge: float, strapped: set[int]) -> None:
    """Each bit's Metal5 spine from its jog up to its highest track, Via4 on each of its tracks,
    the jog brought up to Metal5 by a via stack; the vss shields from the vss bar (a via stack
    at their foot) up to the highest spine's top."""
    top = max(t.box.y1 for t in tracks)
    for bit, col in spines.items():
        mine = [t.box for t in tracks if t.bit == bit]
        spine = cv.rect("Metal5", Box(col.x0, jogs[bit].y0, col.x1, max(t.y1 for t in mine)))
        if bit in strapped:
            _tm1_strap(cv, spine)
        for t in mine:
            cv.via_array("Via4", Box(col.x0, t.y0, col.x1, t.y1))
        cv.stack(jogs[bit], "Metal2", "Metal5")
    for sh in shields:
        foot = Box(sh.x0, y_edge, sh.x1, snap(y_edge + VSS_W))
        cv.stack(foot, "Metal1", "Metal5")
        cv.rect("Metal5", Box(sh.x0, y_edge, sh.x1, top))


# ------------------------------------------------------------------ gate lines and pins
def _gate_lines(cv: Canvas, bank: Bank, field: Field, y_edge: float) -> None:
    """Code lines on Metal2 to pins on the bottom edge: the bottom row's groups straight down
    through the gap left of their first unit, the single-bit rows out to the right and down
    the ring's right side (a lower row's bit nearer the ring, so no exit crosses a line)."""
    name = {b.i: b.b for b in bank.bits}
    for grp, x in zip([g for g in _groups(field.rows[0]) if g[0].bit is not None], _down_xs(field.rows[0])):
        _down_line(cv, name[grp[0].bit], x, grp[0].mos.gate, y_edge)
    x_exit = _exit_x(field.rows)
    lines: dict[int, float] = {}
    for row in field.rows[1:]:
        bit = row[0].bit
        if bit not in lines:
            lines[bit] = snap(field.ring.x1 + LINE_GAP + LINE_W / 2 + len(lines) * (LINE_W + LINE_S))
        g1 = row[-1].mos.gate
        cv.rect("Metal1", Box(g1.x1, g1.y0, snap(x_exit + LINE_W / 2), g1.y1))
        cv.via_array("Via1", Box(snap(x_exit - LINE_W / 2), g1.y0, snap(x_exit + LINE_W / 2), g1.y1))
        cv.rect("Metal2", Box(snap(x_exit - LINE_W / 2), g1.y0, snap(lines[bit] + LINE_W / 2), g1.y1))
    for bit, x in lines.items():
        top = max(row[0].mos.gate.y1 for row in field.rows[1:] if row[0].bit == bit)
        line = cv.rect("Metal2", Box(snap(x - LINE_W / 2), y_edge, snap(x - LINE_W / 2) + LINE_W, top))
        cv.pin(name[bit], "Metal2", Box(line.x0, y_edge, line.x1, y_edge + PIN_H))


def _down_line(cv: Canvas, net: str, x: float, gate: Box, y_edge: float) -> None:
    """A group's gate bar extended left to x, Via1, and a Metal2 line down to the pin."""
    x0 = snap(x - LINE_W / 2)
    cv.rect("Metal1", Box(x0, gate.y0, gate.x0, gate.y1))
    cv.via_array("Via1", Box(x0, gate.y0, x0 + LINE_W, gate.y1))
    cv.rect("Metal2", Box(x0, y_edge, x0 + LINE_W, gate.y1))
    cv.pin(net, "Metal2", Box(x0, y_edge, x0 + LINE_W, y_edge + PIN_H))
