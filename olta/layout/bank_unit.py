"""Switched-MIM tank bank drawn as a unit-cell array (tank_bank_cs_ld, tank_bank_cr_lm): every
MIM cell sits over its own switch unit, so a cell's RF current runs plate -> via stack ->
drain -> channel -> source -> vss grid inside its own slot. Sizes from the block's netlist
(olta.layout.bank.bank_of); the bit of every slot from bank.ARRAY_MAP (check_slots).

Floorplan (x right, y up), one slot per ARRAY_MAP entry, 8 x 8:

      rppd   | s    |  p+ tap ring round the switch array                          | TopMetal2
      column | coll.|  slot = [vss strap | gate lines | switch unit under its MIM]  | bar (out)
      (s end |(M5)  |  M1 row bus under every row, M4 s lines above every row's MIMs |
      at the |      |  bottom bus (M1..TopMetal1) on the ring's bottom side, vss pin |
      bottom)|      |  gate collectors (Metal3) below the ring, b0..b5 pins on the bottom edge

Slot, left to right: a vss strap (Metal1+Metal2+Metal3, via arrays along its whole length),
the gate zone (one vertical Metal2 line per bit present in the column), the switch unit
(one drawn sg13_lv_nmos of the netlist's w, l, ng). The cell's MIM is centred on the unit;
the unit's drain strips go straight up to the cell's Metal5 bottom plate (Via2/Via3/Via4
columns, one cut column per drain strip per level, all under the plate). Sources sit on the
Metal1 row bus, which joins the straps of every column gap; the straps run from the bottom
bus to a top bus. The gate bar reaches its bit's line in the gate zone on Metal1 (Via1).
Each plate's Metal5 tab rises into the gap above its row to its bit's thin Metal4 s line
(one Via4 cut); the row's s lines run left out of the array to one Metal5 collector per bit,
which goes down to its rppd's s head (a Metal2 jog). Out: every top plate (TopMetal1) takes
one TopVia2 cut at its centre from a TopMetal2 stripe along its row; the stripes meet on a
TopMetal2 bar right of the array (pin).

What couples to what (the s node of a cell, i.e. its Metal5 plate and drain stack): the
plate faces the substrate, the unit (Metal1 and poly, vss and gate) and, far below, parts
of the vss strap's Metal3 and of the gate lines (Metal2) under its overhang; no vss metal is
drawn on Metal4 or Metal5 inside the array. Plates of neighbouring cells face each other
across the gate zone and strap (x) and across the s-line gap (y). The s lines (Metal4, DC
only) cross the straps' Metal3 and the gate lines, and run beside the other bits' s lines.

Matched for every cell whatever its bit: its unit, drain stack, tab width, TopVia2 cut and
stripe, and the metal round it (the strap and gate zone of its column, the row bus below).
Not matched (stated): the s line of each bit in each row, its collector and jog (a fixed C
per bit that differs from bit to bit); the tab length and the gate connection's length
(set by the rank of the cell's bit among the bits of its row / column); the cells of the
array's edge columns and rows see the ring and buses where inner cells see a neighbour;
the spare slot holds nothing (no unit, no plate), so its four neighbours see a gap there.
"""
from dataclasses import dataclass

from .. import OltaError
from .bank import Bank, Bit, bank_of, check_slots
from .geom import Box, Canvas, via_rules
from .layers import rule, snap, snap_up
from .mos import MosPorts, draw_mos, draw_tap_ring, tap_width, via_column
from .passive import draw_cap_cmim, draw_rppd

# ---- vss grid (um)
STRAP_W = 1.20          # vss strap (Metal1-Metal3) in each column gap: ~4 Via1/Via2 cuts across
BUS_H = 0.80            # Metal1 row bus under each row: the source bars sit on it
BAR_OVERLAP = 0.10      # a unit's source bar reaches this far into its row bus
BUS_GAP = 0.30          # gate bar (and its extension) -> the row bus above (M1.e with margin)
BOTTOM_H = 2.50         # bottom bus's Metal4..TopMetal1 part below row 0's bus (TM1.a, TopVia1 rows)
CUT_CLR = 0.25          # a via array's box kept off a neighbouring array's box (cuts >= V1.b1 apart)
VSS_PIN_W = 2.0         # vss pin: a piece of the ring's bottom side under a fully stacked stretch

# ---- gate lines (um)
GATE_W = 0.40           # vertical Metal2 gate line: one Via1 cut with 0.1 um side enclosure
GATE_S = 0.28           # between gate lines (Mn.e 0.24 with margin)
ZONE_CLR = 0.30         # gate zone edge -> strap metal / unit (Mn.e with margin)
UNIT_CLR = 0.40         # unit Activ -> the next column's strap
COLL_W = 1.00           # Metal3 gate collector under the ring, one per bit
COLL_S = 0.50           # between collectors
COLL_GAP = 0.80         # ring -> first collector
STUB_W = 0.60           # Metal2 pin stub from a collector down to the bottom edge
PIN_H = 1.0             # pin length along its line

# ---- drain stack and s lines (um)
RISER_W = 0.29          # Metal3/Metal4 drain strip: one Via cut column with the endcap enclosure
STACK_INSET = 0.10      # Metal4 drain strip kept this far inside the plate (lines run outside it)
S_W = 0.21              # Metal4 s line: DC only, little C; one Via4 cut with 0.01 um each side
                        # (V4.c 0.005 holds after the cut's centre is put on the grid)
S_S = 0.30              # between s lines
LINE_CLR = 0.30         # plate edge -> nearest s line
TAB_W = 0.30            # Metal5 tab: one Via4 cut with its enclosure
ENDCAP = 0.05           # via endcap enclosure (V*.c1)
S_COLL_W = 0.30         # Metal5 s collector: one Via4 cut wide
S_COLL_PITCH = 0.80     # collectors apart: their Metal3/Metal4 jog pads (0.48 um) stay Mn.e clear
S_COLL_GAP = 1.0        # ring -> nearest collector

# ---- resistors and out (um)
RES_PITCH = 2.0         # rppd column pitch (as bank.py: SalBlock / implant spaces with margin)
RES_GAP = 2.0           # rppd column -> farthest collector
RES_STAGGER = 0.80      # jogs one step apart in y: each collector's jog pads clear the others' jogs
JOG_H = 0.30            # Metal2 jog
HEAD_TO_JOG = 0.60      # jog centre -> rppd body bottom (the head's Metal1 pad spans it)
VSS_W = 0.50            # Metal1 vss bar over the rppds' top heads and its return to the ring
VSS_GAP = 0.60          # Metal1 vss bar -> the heads below it
STRIPE_H = 2.0          # TopMetal2 out stripe (TM2.a): inside the smallest top plate
OUT_GAP = 2.0           # ring -> out bar
OUT_BAR_W = 4.0         # TopMetal2 bar joining the stripes


@dataclass(frozen=True)
class Geo:
    """Slot geometry common to every cell (um); slot (row, col) starts at (col*px, row*py)."""
    px: float
    py: float
    zone: float                  # gate zone width
    unit_dx: float               # slot x0 -> unit Activ x0
    activ_dy: float              # slot y0 -> unit Activ y0
    plate_max: float             # largest Metal5 plate side
    col_bits: tuple[tuple[int, ...], ...]   # bits of each column, nearest the unit first
    row_bits: tuple[tuple[int, ...], ...]   # bits of each row, nearest the plates first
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

    def s_line(self, row: int, bit: int, plate_top: float) -> tuple[float, float]:
        """y extent of the row's s line of `bit` (plate_top: top of the row's largest plate)."""
        y0 = plate_top + LINE_CLR + self.row_bits[row].index(bit) * (S_W + S_S)
        return snap(y0), snap(y0 + S_W)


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
    x_pin = snap(geo.unit_x(geo.cols // 2) + _probe(bank).activ.w / 2 - VSS_PIN_W / 2)
    cv.pin(bank.vss, "Metal1", Box(x_pin, ring.y0, x_pin + VSS_PIN_W, ring.y0 + t))
    y_edge = _gate_lines(cv, geo, bank, cells, ring)
    colls = _s_lines(cv, geo, bank, cells, ring)
    _resistors(cv, bank, colls, ring)
    _out(cv, geo, cells, ring, bank.out)
    if y_edge > ring.y0:
        raise OltaError("bank_unit: gate pins above the ring's bottom")
    return cv


def _probe(bank: Bank) -> MosPorts:
    """The switch unit drawn at the origin (its shapes' offsets)."""
    w, l, ng = bank.sw
    return draw_mos(Canvas("probe"), "n", 0.0, 0.0, w, l, ng, slim=True)


def _geometry(bank: Bank, table) -> Geo:
    rows = 1 + max(r for cells in table.values() for r, _ in cells)
    cols = 1 + max(c for cells in table.values() for _, c in cells)
    desc = sorted((b.i for b in bank.bits), reverse=True)
    col_bits = tuple(tuple(b for b in desc if any(c == k for _, c in table[b])) for k in range(cols))
    row_bits = tuple(tuple(b for b in desc if any(r == k for r, _ in table[b])) for k in range(rows))
    p = _probe(bank)
    zone = snap(2 * ZONE_CLR + max(map(len, col_bits)) * (GATE_W + GATE_S) - GATE_S)
    unit_dx = snap(STRAP_W + zone)
    plate_max = snap(max(b.cell for b in bank.bits) + 2 * rule("Mim_c"))
    # MIMs in a row apart by the TopMetal1 plate space (the plates themselves are farther)
    px = snap_up(max(unit_dx + p.activ.w + UNIT_CLR, plate_max - 2 * rule("Mim_c") + rule("TM1_b")))
    activ_dy = snap(BUS_H - BAR_OVERLAP - p.source.y0)
    unit_h = activ_dy + p.gate.y1 + BUS_GAP
    lines = max(map(len, row_bits)) * (S_W + S_S) - S_S
    py = snap_up(max(unit_h, plate_max + 2 * LINE_CLR + lines))
    return Geo(px, py, zone, unit_dx, activ_dy, plate_max, col_bits, row_bits, rows, cols)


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
    # tab up to the s line (one Via4 cut)
    top = snap(cy + geo.plate_max / 2)
    sy0, sy1 = geo.s_line(row, bit, top)
    tab = Box(snap(cx - TAB_W / 2), plate.y1 - TAB_W, snap(cx - TAB_W / 2) + TAB_W, snap(sy1 + ENDCAP))
    cv.rect("Metal5", tab)
    cv.rect("Via4", _cut_box("Via4", cx, (sy0 + sy1) / 2))
    cv.rect("TopVia2", _cut_box("TopVia2", cx, cy))
    return Cell(bit, row, col, m, plate, cx)


def _drain_stack(cv: Canvas, d: Box, plate: Box) -> None:
    """Drain strip (Metal2) up to the plate: Metal3 over the whole strip, Metal4 inside the
    plate; one column of cuts per level along each."""
    x0 = snap(d.cx - RISER_W / 2)
    cv.rect("Metal3", Box(x0, d.y0, x0 + RISER_W, d.y1))
    via_column(cv, "Via2", d)
    m4 = cv.rect("Metal4", Box(x0, max(d.y0, plate.y0 + STACK_INSET), x0 + RISER_W,
                               min(d.y1, plate.y1 - STACK_INSET)))
    via_column(cv, "Via3", m4)
    via_column(cv, "Via4", m4)


def _cut_box(via: str, cx: float, cy: float) -> Box:
    size = via_rules(via)[0]
    x0, y0 = snap(cx - size / 2), snap(cy - size / 2)
    return Box(x0, y0, x0 + size, y0 + size)


# ------------------------------------------------------------------ vss
def _vss_grid(cv: Canvas, geo: Geo) -> Box:
    """Row buses (Metal1, one under every row and one above the top row), a strap in every
    column gap and right of the last column (Metal1-Metal3, via arrays its whole length), and
    the bottom bus. Returns the tap ring's inner edge."""
    x1 = geo.strap(geo.cols)[1]
    y_top = snap(geo.rows * geo.py + BUS_H)
    for r in range(1, geo.rows + 1):
        cv.rect("Metal1", Box(0.0, snap(r * geo.py), x1, snap(r * geo.py + BUS_H)))
    for k in range(geo.cols + 1):
        a, b = geo.strap(k)
        s = Box(a, -BOTTOM_H, b, y_top)
        for metal in ("Metal1", "Metal2", "Metal3"):
            cv.rect(metal, s)
        cv.via_array("Via1", s)
        cv.via_array("Via2", s)
        if 0 < k < geo.cols:
            _tap_strip(cv, s)
    _bottom_bus(cv, geo, x1)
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


def _bottom_bus(cv: Canvas, geo: Geo, x1: float) -> None:
    """Row 0's bus grown down by BOTTOM_H: Metal1 and Metal3 whole, Metal2 under the unit
    columns only (the gate lines pass in the gate zones; the straps hold their own Metal2),
    Metal4..TopMetal1 below row 0's bus only (clear of the row 0 plates), every via level
    full of cuts: the vss current of every strap meets here."""
    whole = Box(0.0, -BOTTOM_H, x1, BUS_H)
    low = Box(0.0, -BOTTOM_H, x1, 0.0)
    cv.rect("Metal1", whole)
    cv.rect("Metal3", whole)
    for k in range(geo.cols):
        piece = cv.rect("Metal2", Box(geo.unit_x(k), whole.y0, geo.strap(k + 1)[0], whole.y1))
        cuts = Box(piece.x0, piece.y0, snap(piece.x1 - CUT_CLR), piece.y1)   # clear of the strap's cuts
        cv.via_array("Via1", cuts)
        cv.via_array("Via2", cuts)
    for metal in ("Metal4", "Metal5", "TopMetal1"):
        cv.rect(metal, low)
    for via in ("Via3", "Via4", "TopVia1"):
        cv.via_array(via, low)


# ------------------------------------------------------------------ gates
def _gate_lines(cv: Canvas, geo: Geo, bank: Bank, cells: list[Cell], ring: Box) -> float:
    """Per column one Metal2 line per bit of the column, from its highest unit down through
    the bottom bus and the ring to its bit's Metal3 collector; a Metal2 stub from each
    collector to the pin on the bottom edge (under a unit column, clear of every gate line).
    Returns the bottom edge."""
    bits = sorted((b.i for b in bank.bits), reverse=True)
    coll_y = {b: snap(ring.y0 - COLL_GAP - k * (COLL_W + COLL_S)) for k, b in enumerate(bits)}
    y_edge = snap(min(coll_y.values()) - COLL_W - 1.0)
    name = {b.i: b.b for b in bank.bits}
    spans: dict[int, list[float]] = {b: [] for b in bits}
    for col in range(geo.cols):
        for bit in geo.col_bits[col]:
            top = max(c.mos.gate.y1 for c in cells if c.col == col and c.bit == bit)
            x0, x1 = geo.gate_line(col, bit)
            y1 = coll_y[bit]
            line = cv.rect("Metal2", Box(x0, snap(y1 - COLL_W), x1, top))
            cv.via_array("Via2", Box(x0, snap(y1 - COLL_W), x1, y1))
            spans[bit] += [line.x0, line.x1]
    p = _probe(bank)
    for k, bit in enumerate(sorted(bits)):
        col = 1 + k * (geo.cols - 2) // max(1, len(bits) - 1)
        sx = snap(geo.unit_x(col) + p.activ.w / 2 - STUB_W / 2)
        stub = Box(sx, y_edge, snap(sx + STUB_W), coll_y[bit])
        cv.rect("Metal2", stub)
        y1 = coll_y[bit]
        xs = spans[bit] + [stub.x0, stub.x1]
        cv.rect("Metal3", Box(min(xs), snap(y1 - COLL_W), max(xs), y1))
        cv.via_array("Via2", Box(stub.x0, snap(y1 - COLL_W), stub.x1, y1))
        cv.pin(name[bit], "Metal2", Box(stub.x0, y_edge, stub.x1, snap(y_edge + PIN_H)))
    return y_edge


# ------------------------------------------------------------------ s lines
def _s_lines(cv: Canvas, geo: Geo, bank: Bank, cells: list[Cell], ring: Box) -> dict[int, Box]:
    """Per row one Metal4 s line per bit of the row, from its rightmost tab left out of the
    ring to the bit's Metal5 collector (one Via4 cut); returns the collectors' x extent and
    their lowest line (y0) and highest line (y1), jogs not yet added."""
    bits = sorted((b.i for b in bank.bits))                      # bit 0 nearest the ring
    xs = {b: snap(ring.x0 - S_COLL_GAP - S_COLL_W - k * S_COLL_PITCH) for k, b in enumerate(bits)}
    ys: dict[int, list[float]] = {b: [] for b in bits}
    for row in range(geo.rows):
        mine = [c for c in cells if c.row == row]
        if not mine:
            continue
        top = snap(mine[0].mos.activ.cy + geo.plate_max / 2)
        for bit in geo.row_bits[row]:
            y0, y1 = geo.s_line(row, bit, top)
            x1 = max(c.tab_x for c in mine if c.bit == bit) + TAB_W / 2
            cv.rect("Metal4", Box(xs[bit], y0, snap(x1), y1))
            cv.rect("Via4", _cut_box("Via4", xs[bit] + S_COLL_W / 2, (y0 + y1) / 2))
            ys[bit] += [y0, y1]
    return {b: Box(xs[b], min(ys[b]), snap(xs[b] + S_COLL_W), snap(max(ys[b]) + ENDCAP)) for b in bits}


# ------------------------------------------------------------------ resistors
def _resistors(cv: Canvas, bank: Bank, colls: dict[int, Box], ring: Box) -> None:
    """The rppd column left of the collectors (bit 5 leftmost), each s head (bottom) on a
    Metal2 jog to its collector (stacked up to Metal5 there), the collector drawn from the jog
    to its highest s line; the vss heads (top) on a Metal1 bar with a return to the ring."""
    w, l, nb = bank.res
    order = sorted(bank.bits, key=lambda b: -b.i)               # left to right
    left = min(c.x0 for c in colls.values())
    x_col = snap(left - RES_GAP - (len(order) - 1) * RES_PITCH - w)
    y_base = snap(ring.y0 + JOG_H)
    tops = []
    for p, b in enumerate(order):
        x = snap(x_col + p * RES_PITCH)
        yj = snap(y_base + (len(order) - 1 - p) * RES_STAGGER)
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
def _out(cv: Canvas, geo: Geo, cells: list[Cell], ring: Box, out: str) -> None:
    """A TopMetal2 stripe along every row through the cells' TopVia2 cuts, a bar right of the
    ring joining them, the pin on the bar."""
    x0 = min(c.plate.x0 for c in cells)
    bar_x0 = snap(ring.x1 + OUT_GAP)
    ys = []
    for row in range(geo.rows):
        mine = [c for c in cells if c.row == row]
        cy = snap(mine[0].mos.activ.cy)
        s = cv.rect("TopMetal2", Box(x0, snap(cy - STRIPE_H / 2), bar_x0, snap(cy - STRIPE_H / 2) + STRIPE_H))
        ys += [s.y0, s.y1]
    bar = cv.rect("TopMetal2", Box(bar_x0, min(ys), snap(bar_x0 + OUT_BAR_W), max(ys)))
    cv.pin(out, "TopMetal2", Box(bar.x0, snap(bar.cy - PIN_H), bar.x1, snap(bar.cy + PIN_H)))
