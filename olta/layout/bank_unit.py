"""Switched-MIM tank bank drawn as a unit-cell array (tank_bank_cs_ld, tank_bank_cr_lm): every
MIM cell sits over its own switch unit, so a cell's RF current runs plate -> via stack ->
drain -> channel -> source -> vss grid inside its own slot. Sizes from the block's netlist
(olta.layout.bank.bank_of); the bit of every slot from bank.ARRAY_MAP (check_slots). Same
pins as olta.layout.bank: out (TopMetal2), vss (Metal1, on the tap ring's bottom side),
b0..b5 (Metal2, on the bottom edge).

Floorplan (x right, y up), one slot per ARRAY_MAP entry, 8 x 8:

                        gate collectors (Metal3), one per bit, above the ring
      rppd   | s     |  p+ tap ring round the switch array                     | b lines | TopMetal2
      column | coll. |  slot = [vss strap | gate zone | switch unit + its MIM] | (Metal2)| bar (out)
      (s ends| (M5)  |  Metal1 row bus under every row; Metal4 s lines in the   | down to |
      at the |       |  gaps between MIM rows                                  | the b   |
      bottom)|       |  bottom bus (Metal1..TopMetal1, stacked whole), vss pin | pins    |

Slot, left to right: a vss strap (Metal1+Metal2+Metal3 with Via1/Via2 arrays along its whole
length, its Metal3 widened over the gate zone up to M3_PLATE_CLR short of the plates), the gate zone (one vertical Metal2 line per
bit present in the column), the switch unit (one drawn sg13_lv_nmos of the netlist's w, l,
ng). The cell's MIM is centred on the unit; each drain strip goes straight up to the cell's
Metal5 bottom plate (a Via2 column, then Metal3/Metal4 risers with Via3/Via4 arrays, all under
the plate). Sources sit on the Metal1 row bus, which joins the straps; the straps run from the
bottom bus to a top bus; inner straps carry a p+ substrate tie (LU.b). The gate bar reaches
its bit's line in the gate zone on Metal1 (one Via1 cut). Gate lines leave upward to their
collectors, which reach the pins by lines down the ring's right side: nothing crosses the
bottom bus, so it is stacked whole and the vss current reaches Metal1 at the pin through
full via arrays.

s lines: rows pair up (0-1, 2-3, ...) about the gap between them; there one thin Metal4 line
per bit serves that bit's cells of both rows (each plate's Metal5 tab reaches it with one
Via4 cut: up tabs left of the cell centre, down tabs right). Bits of at most LONE_CELLS cells
(bits 0 and 1 here) use their row's other gap, where no other bit has a line. A gap's lines
spread evenly across it. Each line runs left out of the ring to its bit's Metal5 collector,
which goes down to its rppd's s head (a Metal2 jog). The s lines carry DC only.

Out: every top plate (TopMetal1) takes one TopVia2 cut at its centre from a TopMetal2 stripe
along its row; the stripes meet on a TopMetal2 bar at the right edge (pin).

What couples to what (the s node of a cell: its Metal5 plate, tab and drain stack): the
plate faces the substrate, its own unit (Metal1 and poly: vss and gate), the widened Metal3
strap and the gate lines (Metal2) under its overhang, and the out stripe above its margin;
no vss metal is drawn on Metal4 or Metal5 over the unit rows. Plates of neighbouring cells
(other bits) face each other across the gate zone and strap (x) and across the gaps (y).
The s lines run beside the plates bordering their gap and beside the other bits' lines in
a shared gap, cross the other bits' tabs, the straps' Metal3 and the gate lines. Such a
coupling between two bits' switch nodes makes one bit's step depend on the other's state;
ARRAY_MAP clusters the bits so that few cells of two bits are neighbours (olta.layout.bank).

Matched for every cell whatever its bit: its unit, drain stack, TopVia2 cut and stripe, tab
width, and the metal round it (the strap and gate zone of its column, the row bus below).
Not matched (stated): each bit's s lines, collector and jog (a fixed C per bit that differs
from bit to bit); the tab length and the gate reach (set by the rank of the cell's bit among
the bits of its gap / column) and the tab side (up in even rows, down in odd ones, the other
way for the lone bits); the cells of the array's edge columns and rows see the ring and
buses where inner cells see a neighbour; the spare slot holds nothing (no unit, no plate).
"""
from dataclasses import dataclass

from .bank import Bank, bank_of, check_slots
from .geom import Box, Canvas, via_rules
from .layers import rule, snap, snap_up
from .mos import MosPorts, draw_mos, draw_tap_ring, tap_width, via_column
from .passive import draw_cap_cmim, draw_rppd

# ---- vss grid (um)
STRAP_W = 1.20          # vss strap (Metal1-Metal3) in each column gap: two Via1/Via2 cut columns
BUS_H = 0.80            # Metal1 row bus under each row: the source bars sit on it
BAR_OVERLAP = 0.10      # a unit's source bar reaches this far into its row bus
BUS_GAP = 0.30          # gate bar (and its extension) -> the row bus above (M1.e with margin)
BOTTOM_H = 2.50         # bottom bus's Metal4..TopMetal1 part below row 0's bus (TM1.a, TopVia1 rows)
CUT_CLR = 0.25          # a via array's box kept off a neighbouring array's box (cuts >= V1.b1 apart)
VSS_PIN_W = 2.0         # vss pin: a piece of the ring's bottom side, at its centre, on the bottom bus

# ---- gate lines (um)
GATE_W = 0.40           # vertical Metal2 gate line: one Via1 cut with 0.1 um side enclosure
GATE_S = 0.28           # between gate lines (Mn.e 0.24 with margin)
ZONE_CLR = 0.30         # gate zone edge -> strap metal / unit (Mn.e with margin)
UNIT_CLR = 0.40         # unit Activ -> the next column's strap
M3_PLATE_CLR = 0.30     # widened Metal3 strap stops this far short of the plates' edge. Widened up to
                        # the unit (under the plates, beside the risers) it raised the s nodes' C to
                        # vss by 0.8-2.0 fF per cell, bit 5 to bit 0 (CS-LD, kpex; that run also moved
                        # the gate lines and stacked the bottom bus) and the range fell below 0.9x
COLL_W = 1.00           # Metal3 gate collector above the ring, one per bit
COLL_S = 0.50           # between collectors
COLL_GAP = 0.80         # ring -> first collector
SIDE_W = 1.00           # Metal2 line from a collector down the ring's right side to its pin
SIDE_S = 0.50           # between those lines
SIDE_GAP = 1.00         # ring -> first side line
EDGE_GAP = 1.00         # ring's bottom -> the block's bottom edge (the b pins)
PIN_H = 1.0             # pin length along its line

# ---- drain stack and s lines (um)
RISER_W = 0.77          # Metal3/Metal4 drain riser: two Via3/Via4 cut columns with the endcap
                        # enclosure (kpex: 9 ohm per cut; two columns halve the level's R)
STACK_INSET = 0.10      # Metal4 drain riser kept this far inside the plate (s lines run outside it)
S_W = 0.21              # Metal4 s line: DC only, little C; one Via4 cut with 0.01 um each side
                        # (V4.c 0.005 holds after the cut's centre is put on the grid)
S_S_MIN = 0.30          # least space between s lines; they spread evenly over their gap
LINE_CLR = 0.30         # plate edge -> nearest s line
LONE_CELLS = 2          # bits of at most this many cells take the gap their row shares with no
                        # other row: their lines run alone there, clear of every other bit's line
TAB_W = 0.30            # Metal5 tab: one Via4 cut with its enclosure
TAB_DX = 0.50           # tab off the cell centre, up tabs left, down tabs right: the two tabs of
                        # one column that reach into a shared gap pass each other M5.b apart
ENDCAP = 0.05           # via endcap enclosure (V*.c1)
S_COLL_W = 0.30         # Metal5 s collector: one Via4 cut wide
S_COLL_PITCH = 1.60     # collectors apart: the s-s coupling of two parallel collectors falls with it
S_COLL_GAP = 1.0        # ring -> nearest collector

# ---- resistors and out (um)
RES_PITCH = 2.0         # rppd column pitch (as bank.py: SalBlock / implant spaces with margin)
RES_GAP = 2.0           # rppd column -> farthest collector
JOG_H = 0.30            # Metal2 jog
HEAD_TO_JOG = 0.60      # jog centre -> rppd body bottom (the head's Metal1 pad spans it)
VSS_W = 0.50            # Metal1 vss bar over the rppds' top heads and its return to the ring
VSS_GAP = 0.60          # Metal1 vss bar -> the heads below it
STRIPE_H = 2.0          # TopMetal2 out stripe (TM2.a): inside the smallest top plate
OUT_GAP = 2.0           # gate side lines -> out bar
OUT_BAR_W = 4.0         # TopMetal2 bar joining the stripes


@dataclass(frozen=True)
class Geo:
    """Slot geometry common to every cell (um); slot (row, col) starts at (col*px, row*py).
    Gap g lies between the plates of rows g-1 and g (gap 0 below row 0, gap `rows` above the
    top row); the s lines run in the gaps."""
    px: float
    py: float
    zone: float                  # gate zone width
    unit_dx: float               # slot x0 -> unit Activ x0
    unit_w: float                # unit Activ width
    activ_dy: float              # slot y0 -> unit Activ y0
    cy0: float                   # slot y0 -> cell (unit and MIM) centre
    plate_max: float             # largest Metal5 plate side
    col_bits: tuple[tuple[int, ...], ...]   # bits of each column, nearest the unit first
    gap_bits: tuple[tuple[int, ...], ...]   # bits with an s line in each gap, bottom up
    lone: frozenset[int]         # bits of at most LONE_CELLS cells
    rows: int
    cols: int

    def unit_x(self, col: int) -> float:
        return snap(col * self.px + self.unit_dx)

    def unit_y(self, row: int) -> float:
        return snap(row * self.py + self.activ_dy)

    def strap(self, k: int) -> tuple[float, float]:
        """x extent of the k-th strap (k = cols: the one right of the last column)."""
        return snap(k * self.px), snap(k * self.px + STRAP_W)

    def gate_line(self, col: int, bit: int) -> tuple[float, float]:
        """x extent of the column's gate line of `bit`."""
        x1 = self.unit_x(col) - ZONE_CLR - self.col_bits[col].index(bit) * (GATE_W + GATE_S)
        return snap(x1 - GATE_W), snap(x1)

    def gap(self, row: int, bit: int) -> int:
        return _gap(row, bit in self.lone)

    def s_line(self, g: int, bit: int) -> tuple[float, float]:
        """y extent of the s line of `bit` in gap g: the gap's lines spread evenly between the
        largest plates on either side (one line: the gap's middle)."""
        lo = (g - 1) * self.py + self.cy0 + self.plate_max / 2
        step = (self.py - self.plate_max) / (len(self.gap_bits[g]) + 1)
        y0 = snap(lo + (self.gap_bits[g].index(bit) + 1) * step - S_W / 2)
        return y0, snap(y0 + S_W)


def _gap(row: int, lone: bool) -> int:
    """The gap of a cell's s line: rows pair up (0-1, 2-3, ...) about the gap between them,
    so one line serves a bit's cells of both rows; a lone bit (LONE_CELLS) takes its row's
    other gap, which no paired line uses."""
    pair, other = (row + 1, row) if row % 2 == 0 else (row, row + 1)
    return other if lone else pair


@dataclass
class Cell:
    bit: int
    row: int
    col: int
    mos: MosPorts
    plate: Box                   # Metal5 bottom plate
    tab_x: float                 # centre of its Metal5 tab


# ------------------------------------------------------------------ top level
def draw_bank_unit(block: str) -> Canvas:
    """The bank's layout (top cell = block name), pins out (TopMetal2), vss (Metal1, ring's
    bottom side), b<i> (Metal2, bottom edge)."""
    bank = bank_of(block)
    table = check_slots(bank)
    geo = _geometry(bank, table)
    cv = Canvas(block)
    cells = [_cell(cv, geo, bank, b.i, r, c) for b in bank.bits for r, c in table[b.i]]
    inner = _vss_grid(cv, geo)
    ring = draw_tap_ring(cv, inner, "p")
    t = tap_width()
    x_pin = snap(ring.cx - VSS_PIN_W / 2)
    cv.pin(bank.vss, "Metal1", Box(x_pin, ring.y0, x_pin + VSS_PIN_W, ring.y0 + t))
    x_side = _gate_lines(cv, geo, bank, cells, ring)
    colls = _s_lines(cv, geo, bank, cells, ring)
    _resistors(cv, bank, colls, ring)
    _out(cv, geo, cells, ring, x_side, bank.out)
    return cv


def _probe(bank: Bank) -> MosPorts:
    """The switch unit drawn at the origin (its shapes' offsets)."""
    w, l, ng = bank.sw
    return draw_mos(Canvas("probe"), "n", 0.0, 0.0, w, l, ng, slim=True)


def _geometry(bank: Bank, table) -> Geo:
    rows = 1 + max(r for cells in table.values() for r, _ in cells)
    cols = 1 + max(c for cells in table.values() for _, c in cells)
    desc = sorted((b.i for b in bank.bits), reverse=True)
    lone = frozenset(b.i for b in bank.bits if b.units <= LONE_CELLS)
    col_bits = tuple(tuple(b for b in desc if any(c == k for _, c in table[b])) for k in range(cols))
    gap_bits = tuple(tuple(b for b in desc if any(_gap(r, b in lone) == g for r, _ in table[b]))
                     for g in range(rows + 1))
    p = _probe(bank)
    zone = snap(2 * ZONE_CLR + max(map(len, col_bits)) * (GATE_W + GATE_S) - GATE_S)
    unit_dx = snap(STRAP_W + zone)
    plate_max = snap(max(b.cell for b in bank.bits) + 2 * rule("Mim_c"))
    # MIMs in a row apart by the TopMetal1 plate space (the plates themselves are farther)
    px = snap_up(max(unit_dx + p.activ.w + UNIT_CLR, plate_max - 2 * rule("Mim_c") + rule("TM1_b")))
    activ_dy = snap(BUS_H - BAR_OVERLAP - p.source.y0)
    unit_h = activ_dy + p.gate.y1 + BUS_GAP
    # a gap of n lines: n + 1 even steps, each a line and S_S_MIN, and LINE_CLR + half a line
    gap = (max(map(len, gap_bits)) + 1) * max(S_W + S_S_MIN, LINE_CLR + S_W / 2)
    py = snap_up(max(unit_h, plate_max + gap))
    cy0 = snap(activ_dy + p.activ.h / 2)
    return Geo(px, py, zone, unit_dx, p.activ.w, activ_dy, cy0, plate_max, col_bits, gap_bits, lone, rows, cols)


# ------------------------------------------------------------------ one cell
def _cell(cv: Canvas, geo: Geo, bank: Bank, bit: int, row: int, col: int) -> Cell:
    """The unit, its drain stack, its MIM (centred on the unit), the gate bar's reach to its
    line, the tab to its s line and the TopVia2 cut."""
    w, l, ng = bank.sw
    m = draw_mos(cv, "n", geo.unit_x(col), geo.unit_y(row), w, l, ng, slim=True)
    side = next(b.cell for b in bank.bits if b.i == bit)
    cx, cy = snap(m.activ.cx), snap(m.activ.cy)
    cap = draw_cap_cmim(cv, snap(cx - side / 2), snap(cy - side / 2), side, side, tab=None, top2=False)
    plate = cap.bottom
    for d in m.drains:
        _drain_stack(cv, d, plate)
    # gate bar -> its bit's line in the column's gate zone (Metal1, one Via1 cut on the line)
    gx0, gx1 = geo.gate_line(col, bit)
    g = m.gate
    via = _cut_box("Via1", (gx0 + gx1) / 2, g.cy)
    cv.rect("Metal1", Box(snap(via.x0 - ENDCAP), g.y0, g.x1, g.y1))
    cv.rect("Via1", via)
    # tab across the plate's edge facing its gap to the s line (one Via4 cut)
    g = geo.gap(row, bit)
    sy0, sy1 = geo.s_line(g, bit)
    tx = snap(cx - TAB_DX if g > row else cx + TAB_DX)
    x0 = snap(tx - TAB_W / 2)
    if g > row:
        tab = Box(x0, plate.y1 - TAB_W, x0 + TAB_W, snap(sy1 + ENDCAP))
    else:
        tab = Box(x0, snap(sy0 - ENDCAP), x0 + TAB_W, plate.y0 + TAB_W)
    cv.rect("Metal5", tab)
    cv.rect("Via4", _cut_box("Via4", tab.cx, (sy0 + sy1) / 2))
    cv.rect("TopVia2", _cut_box("TopVia2", cx, cy))
    return Cell(bit, row, col, m, plate, tab.cx)


def _drain_stack(cv: Canvas, d: Box, plate: Box) -> None:
    """Drain strip (Metal2) up to the plate: Metal3 over the whole strip, Metal4 inside the
    plate; one Via2 column (the strip's width), Via3/Via4 arrays over the Metal4."""
    x0 = snap(d.cx - RISER_W / 2)
    cv.rect("Metal3", Box(x0, d.y0, x0 + RISER_W, d.y1))
    via_column(cv, "Via2", d)
    m4 = cv.rect("Metal4", Box(x0, max(d.y0, plate.y0 + STACK_INSET), x0 + RISER_W,
                               min(d.y1, plate.y1 - STACK_INSET)))
    cv.via_array("Via3", m4)
    cv.via_array("Via4", m4)


def _cut_box(via: str, cx: float, cy: float) -> Box:
    size = via_rules(via)[0]
    x0, y0 = snap(cx - size / 2), snap(cy - size / 2)
    return Box(x0, y0, x0 + size, y0 + size)


# ------------------------------------------------------------------ vss
def _vss_grid(cv: Canvas, geo: Geo) -> Box:
    """Row buses (Metal1, one under every row and one above the top row), a strap in every
    column gap and right of the last column (Metal1-Metal3, via arrays its whole length; the
    Metal3 widened over the gate zone beside it, clear of the plates), and the bottom bus. Returns the tap ring's
    inner edge."""
    x1 = geo.strap(geo.cols)[1]
    y_top = snap(geo.rows * geo.py + BUS_H)
    for r in range(1, geo.rows + 1):
        cv.rect("Metal1", Box(0.0, snap(r * geo.py), x1, snap(r * geo.py + BUS_H)))
    for k in range(geo.cols + 1):
        a, b = geo.strap(k)
        s = Box(a, -BOTTOM_H, b, y_top)
        cv.rect("Metal1", s)
        cv.rect("Metal2", s)
        m3 = b if k == geo.cols else max(b, snap(geo.unit_x(k) + geo.unit_w / 2 - geo.plate_max / 2 - M3_PLATE_CLR))
        cv.rect("Metal3", Box(a, s.y0, m3, s.y1))
        cuts = Box(a, snap(BUS_H + CUT_CLR), b, y_top)        # the bottom bus has its own
        cv.via_array("Via1", cuts)
        cv.via_array("Via2", cuts)
        if 0 < k < geo.cols:
            _tap_strip(cv, s)
    _bottom_bus(cv, x1)
    return Box(0.0, -BOTTOM_H, x1, y_top)


def _tap_strip(cv: Canvas, strap: Box) -> None:
    """A p+ substrate tie down the middle of an inner strap, contacts all along it: every
    unit lies within LU.b of a tie (the ring alone leaves the array's centre too far)."""
    t = tap_width()
    x0 = snap(strap.cx - t / 2)
    act = cv.rect("Activ", Box(x0, strap.y0, x0 + t, strap.y1))
    # its ends merge into the ring: cuts kept Cnt.b clear of the ring's own
    cv.via_array("Cont", act.grow(0, -rule("Cnt_b1")), enc=rule("Cnt_c"))
    cv.rect("pSD", act.grow(rule("pSD_c1")))


def _bottom_bus(cv: Canvas, x1: float) -> None:
    """Row 0's bus grown down by BOTTOM_H, stacked Metal1..Metal3 over its whole height and
    Metal4..TopMetal1 below row 0's bus (clear of the row 0 plates), every via level full of
    cuts: the straps' vss current meets here and goes down to Metal1 at the pin."""
    whole = Box(0.0, -BOTTOM_H, x1, BUS_H)
    low = Box(0.0, -BOTTOM_H, x1, 0.0)
    for metal in ("Metal1", "Metal2", "Metal3"):
        cv.rect(metal, whole)
    for metal in ("Metal4", "Metal5", "TopMetal1"):
        cv.rect(metal, low)
    for via, box in (("Via1", whole), ("Via2", whole), ("Via3", low), ("Via4", low), ("TopVia1", low)):
        cv.via_array(via, box)


# ------------------------------------------------------------------ gates
def _gate_lines(cv: Canvas, geo: Geo, bank: Bank, cells: list[Cell], ring: Box) -> float:
    """Per column one Metal2 line per bit of the column, from its lowest unit up through the
    top bus and the ring to its bit's Metal3 collector above the ring; a Metal2 line from each
    collector down the ring's right side to the pin on the bottom edge. They leave upward so
    that nothing crosses the bottom bus, which is then stacked whole. Returns the right edge
    of the side lines."""
    bits = sorted((b.i for b in bank.bits), reverse=True)     # bit 5 nearest the ring
    coll_y = {b: snap(ring.y1 + COLL_GAP + k * (COLL_W + COLL_S)) for k, b in enumerate(bits)}
    side_x = {b: snap(ring.x1 + SIDE_GAP + k * (SIDE_W + SIDE_S)) for k, b in enumerate(bits)}
    y_edge = snap(ring.y0 - EDGE_GAP)
    name = {b.i: b.b for b in bank.bits}
    xs: dict[int, list[float]] = {b: [side_x[b], snap(side_x[b] + SIDE_W)] for b in bits}
    for col in range(geo.cols):
        for bit in geo.col_bits[col]:
            low = min(c.mos.gate.y0 for c in cells if c.col == col and c.bit == bit)
            x0, x1 = geo.gate_line(col, bit)
            y0 = coll_y[bit]
            cv.rect("Metal2", Box(x0, low, x1, snap(y0 + COLL_W)))
            cv.via_array("Via2", Box(x0, y0, x1, snap(y0 + COLL_W)))
            xs[bit] += [x0, x1]
    for bit in bits:
        y0, x0 = coll_y[bit], side_x[bit]
        cv.rect("Metal3", Box(min(xs[bit]), y0, max(xs[bit]), snap(y0 + COLL_W)))
        side = cv.rect("Metal2", Box(x0, y_edge, snap(x0 + SIDE_W), snap(y0 + COLL_W)))
        cv.via_array("Via2", Box(side.x0, y0, side.x1, side.y1))
        cv.pin(name[bit], "Metal2", Box(side.x0, y_edge, side.x1, snap(y_edge + PIN_H)))
    return max(x for v in xs.values() for x in v)


# ------------------------------------------------------------------ s lines
def _s_lines(cv: Canvas, geo: Geo, bank: Bank, cells: list[Cell], ring: Box) -> dict[int, Box]:
    """Per gap one Metal4 s line per bit whose cells reach it, from its rightmost tab left out
    of the ring to the bit's Metal5 collector (one Via4 cut). Returns each collector's x
    extent from its lowest line (y0) to its highest (y1); the jogs are not yet added."""
    bits = sorted((b.i for b in bank.bits))                      # bit 0 nearest the ring
    xs = {b: snap(ring.x0 - S_COLL_GAP - S_COLL_W - k * S_COLL_PITCH) for k, b in enumerate(bits)}
    ys: dict[int, list[float]] = {b: [] for b in bits}
    for g, gbits in enumerate(geo.gap_bits):
        for bit in gbits:
            y0, y1 = geo.s_line(g, bit)
            x1 = max(c.tab_x for c in cells if c.bit == bit and geo.gap(c.row, bit) == g) + TAB_W / 2
            cv.rect("Metal4", Box(xs[bit], y0, snap(x1), y1))
            cv.rect("Via4", _cut_box("Via4", xs[bit] + S_COLL_W / 2, (y0 + y1) / 2))
            ys[bit] += [y0, y1]
    return {b: Box(xs[b], min(ys[b]), snap(xs[b] + S_COLL_W), snap(max(ys[b]) + ENDCAP)) for b in bits}


# ------------------------------------------------------------------ resistors
def _resistors(cv: Canvas, bank: Bank, colls: dict[int, Box], ring: Box) -> None:
    """The rppd column left of the collectors (bit 5 leftmost), each s head (bottom) on a
    Metal2 jog at the height of its bit's lowest s line, to its collector (stacked up to Metal5
    there; the collector then runs only from that line up to the bit's highest): bit 0's lone
    line needs no collector length at all. The rppds' bottoms differ by bit; their vss heads
    (top) meet on a Metal1 bar with a return to the ring."""
    w, l, nb = bank.res
    order = sorted(bank.bits, key=lambda b: -b.i)               # left to right
    left = min(c.x0 for c in colls.values())
    x_col = snap(left - RES_GAP - (len(order) - 1) * RES_PITCH - w)
    tops = []
    for p, b in enumerate(order):
        x = snap(x_col + p * RES_PITCH)
        yj = snap(colls[b.i].y0 + S_W / 2)                     # its lowest line's centre
        r = draw_rppd(cv, x, snap(yj + HEAD_TO_JOG), w, l, nb)
        c = colls[b.i]
        jog = Box(r.a.x0, snap(yj - JOG_H / 2), c.x1, snap(yj - JOG_H / 2) + JOG_H)
        cv.rect("Metal1", Box(r.a.x0, jog.y0, r.a.x1, r.a.y1))
        cv.via_array("Via1", Box(r.a.x0, jog.y0, r.a.x1, jog.y1))
        cv.rect("Metal2", jog)
        pad = cv.stack(Box(c.x0, jog.y0, c.x1, jog.y1), "Metal2", "Metal5", grow="x")
        cv.rect("Metal5", Box(c.x0, min(pad.y0, c.y0), c.x1, c.y1))
        tops.append(r.b)
    y_bar = snap(max(t.y1 for t in tops) + VSS_GAP)
    for t in tops:
        cv.rect("Metal1", Box(t.x0, t.y0, t.x1, y_bar + VSS_W))
    t = tap_width()
    cv.rect("Metal1", Box(min(t_.x0 for t_ in tops), y_bar, ring.x0 + t, y_bar + VSS_W))
    cv.rect("Metal1", Box(ring.x0, ring.y1 - t, ring.x0 + t, y_bar + VSS_W))


# ------------------------------------------------------------------ out
def _out(cv: Canvas, geo: Geo, cells: list[Cell], ring: Box, x_side: float, out: str) -> None:
    """A TopMetal2 stripe along every row through the cells' TopVia2 cuts, a bar right of the
    gate side lines joining them, the pin on the bar."""
    x0 = min(c.plate.x0 for c in cells)
    bar_x0 = snap(x_side + OUT_GAP)
    ys = []
    for row in range(geo.rows):
        mine = [c for c in cells if c.row == row]
        cy = snap(mine[0].mos.activ.cy)
        s = cv.rect("TopMetal2", Box(x0, snap(cy - STRIPE_H / 2), bar_x0, snap(cy - STRIPE_H / 2) + STRIPE_H))
        ys += [s.y0, s.y1]
    bar = cv.rect("TopMetal2", Box(bar_x0, min(ys), snap(bar_x0 + OUT_BAR_W), max(ys)))
    cv.pin(out, "TopMetal2", Box(bar.x0, snap(bar.cy - PIN_H), bar.x1, snap(bar.cy + PIN_H)))
