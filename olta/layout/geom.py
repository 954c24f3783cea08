"""Drawing canvas over a gdstk cell: rectangles, via arrays, via stacks and pins.

All coordinates are micrometres on the 5 nm project grid. A `Box` is
(x0, y0, x1, y1) in um. Rule values come from `layers.rule`.
A canvas may hold child cells (Canvas.child: a device drawn as its own cell, as the
kit's spiral inductor is, so that its port labels name only that cell's nets);
write_gds writes them with it, in the order they were made.
"""
import datetime
import math
import os
from dataclasses import dataclass

import gdstk

from .. import OltaError
from .layers import LABEL_DT, METALS, PIN_DT, PORT_ORDER_ATTR, VIAS, layer, rule, snap, snap_up

# written into every GDS olta writes (BGNLIB/BGNSTR) in place of the time of writing, so one
# layout drawn twice is one file byte for byte
GDS_TIMESTAMP = datetime.datetime(2000, 1, 1)


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise OltaError(f"inverted box {self}")

    @property
    def w(self) -> float:
        return self.x1 - self.x0

    @property
    def h(self) -> float:
        return self.y1 - self.y0

    @property
    def cx(self) -> float:
        return 0.5 * (self.x0 + self.x1)

    @property
    def cy(self) -> float:
        return 0.5 * (self.y0 + self.y1)

    def grow(self, dx: float, dy: float | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def move(self, dx: float, dy: float) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, o: "Box") -> "Box":
        return Box(min(self.x0, o.x0), min(self.y0, o.y0), max(self.x1, o.x1), max(self.y1, o.y1))


def box_at(cx: float, cy: float, w: float, h: float) -> Box:
    return Box(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)


# via layer -> (size, space, enclosure by lower metal, enclosure by upper metal), um
def via_rules(via: str) -> tuple[float, float, float, float]:
    end = max(rule("M1_c1"), rule("Vn_c1"))   # use endcap enclosure on all sides
    if via == "Cont":
        return rule("Cnt_a"), rule("Cnt_b1"), rule("Cnt_c"), rule("M1_c1")
    if via == "Via1":
        return rule("V1_a"), rule("V1_b1"), end, end
    if via in ("Via2", "Via3", "Via4"):
        return rule("Vn_a"), rule("Vn_b1"), end, end
    if via == "TopVia1":
        return rule("TV1_a"), rule("TV1_b"), rule("TV1_c"), rule("TV1_d")
    if via == "TopVia2":
        return rule("TV2_a"), rule("TV2_b"), rule("TV2_c"), rule("TV2_d")
    raise OltaError(f"no via rules for {via}")


def min_width(metal: str) -> float:
    return {"Metal1": rule("M1_a"), "TopMetal1": rule("TM1_a"),
            "TopMetal2": rule("TM2_a")}.get(metal, rule("Mn_a"))


def min_area(metal: str) -> float:
    """Minimum metal area (um^2); TopMetal levels have none in the deck."""
    return {"Metal1": rule("M1_d"), "TopMetal1": 0.0, "TopMetal2": 0.0}.get(metal, rule("Mn_d"))


def min_space(metal: str) -> float:
    """Conservative space (um): the wide-line value of the metal."""
    return {"Metal1": rule("M1_e"), "TopMetal1": rule("TM1_b"),
            "TopMetal2": rule("TM2_b")}.get(metal, rule("Mn_e"))


class Canvas:
    """A gdstk cell with rule-aware drawing helpers (um units)."""

    def __init__(self, name: str):
        self.cell = gdstk.Cell(name)
        self.ports: dict[str, list[tuple[str, Box]]] = {}
        self.children: list["Canvas"] = []

    # -- hierarchy ------------------------------------------------------
    def child(self, name: str, draw, x: float, y: float):
        """Draw a child cell `name` and place it at (x, y) (a grid point): `draw(canvas)`
        draws into a scratch canvas in this canvas's coordinates; its shapes and labels are
        moved by (-x, -y) into the child cell, whose instance at (x, y) puts them back where
        they were drawn (grid points stay grid points: flattened, the same geometry).
        Returns what `draw` returns."""
        if name in self.names():
            raise OltaError(f"cell name '{name}' used twice in {self.cell.name}")
        kid = Canvas(name)
        out = draw(kid)
        x, y = snap(x), snap(y)
        for poly in kid.cell.polygons:
            poly.translate(-x, -y)
        for lab in kid.cell.labels:
            lx, ly = lab.origin
            lab.origin = (lx - x, ly - y)
        if kid.cell.references:
            raise OltaError(f"child cell '{name}': nested cells are not moved")
        self.children.append(kid)
        self.cell.add(gdstk.Reference(kid.cell, (x, y)))
        return out

    def place(self, kid: "Canvas", x: float, y: float, mirror: bool = False):
        """Instance a canvas drawn at its own origin (a block's own layout, e.g. a tank bank) at
        (x, y) (a grid point), mirrored about its y axis (x -> -x) if `mirror`. Returns the map
        of a box in the kid's coordinates to this canvas's (um)."""
        if kid.cell.name in self.names():
            raise OltaError(f"cell name '{kid.cell.name}' used twice in {self.cell.name}")
        x, y = snap(x), snap(y)
        self.children.append(kid)
        # x_reflection flips y; turned by 180 degrees it is the mirror about the y axis
        self.cell.add(gdstk.Reference(kid.cell, (x, y), rotation=math.pi if mirror else 0.0,
                                      x_reflection=mirror))
        if mirror:
            return lambda b: Box(snap(x - b.x1), snap(y + b.y0), snap(x - b.x0), snap(y + b.y1))
        return lambda b: Box(snap(b.x0 + x), snap(b.y0 + y), snap(b.x1 + x), snap(b.y1 + y))

    def names(self) -> list[str]:
        """This cell's name and every descendant's, children in the order they were made."""
        return [self.cell.name] + [n for k in self.children for n in k.names()]

    def cells(self) -> list[gdstk.Cell]:
        """This cell and every descendant (children in the order they were made)."""
        return [self.cell] + [c for k in self.children for c in k.cells()]

    def polygons(self) -> list[gdstk.Polygon]:
        """Every polygon of the cell and its children, flattened (copies, um)."""
        return self.cell.get_polygons() if self.children else list(self.cell.polygons)

    # -- raw shapes -----------------------------------------------------
    def rect(self, lay: str, b: Box, datatype: int | None = None) -> Box:
        ln, dt = layer(lay)
        b = Box(snap(b.x0), snap(b.y0), snap(b.x1), snap(b.y1))
        if b.w <= 0 or b.h <= 0:
            raise OltaError(f"empty {lay} rectangle {b}")
        self.cell.add(gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1), layer=ln,
                                      datatype=dt if datatype is None else datatype))
        return b

    def poly(self, lay: str, pts: list[tuple[float, float]], datatype: int | None = None) -> None:
        ln, dt = layer(lay)
        pts = [(snap(x), snap(y)) for x, y in pts]
        self.cell.add(gdstk.Polygon(pts, layer=ln, datatype=dt if datatype is None else datatype))

    def text(self, lay: str, s: str, x: float, y: float, datatype: int = 0) -> None:
        ln, _ = layer(lay)
        self.cell.add(gdstk.Label(s, (snap(x), snap(y)), layer=ln, texttype=datatype))

    def pin(self, net: str, lay: str, b: Box) -> None:
        """Pin shape (metal/2) with the LVS label (metal/25) at its centre."""
        self.rect(lay, b)
        self.rect(lay, b, datatype=PIN_DT)
        self.text(lay, net, b.cx, b.cy, datatype=LABEL_DT)
        self.ports.setdefault(net, []).append((lay, b))

    def record_port_order(self, order: list[str]) -> None:
        """Write the port order the layout was drawn for onto every pin label of this cell (GDS
        property PORT_ORDER_ATTR), so the LVS step can hold it to the block's declared order:
        the kit's LVS pairs top-level pins by name and never sees the order."""
        labels = [lab for lab in self.cell.labels if lab.texttype == LABEL_DT and lab.text in order]
        if missing := set(order) - {lab.text for lab in labels}:
            raise OltaError(f"{self.cell.name}: no pin label for port(s) {', '.join(sorted(missing))}")
        for lab in labels:
            lab.set_gds_property(PORT_ORDER_ATTR, " ".join(order))

    # -- vias -----------------------------------------------------------
    def via_array(self, via: str, b: Box, enc: float | None = None) -> int:
        """Fill box b (the overlap of both metals) with cuts of `via`; returns count."""
        size, space, e_lo, e_hi = via_rules(via)
        e = max(e_lo, e_hi) if enc is None else enc
        nx = int(math.floor((b.w - 2 * e + space) / (size + space) + 1e-6))
        ny = int(math.floor((b.h - 2 * e + space) / (size + space) + 1e-6))
        if nx < 1 or ny < 1:
            raise OltaError(f"{via}: box {b} too small for one cut")
        pitch = size + space
        x0 = snap(b.cx - (nx * pitch - space) / 2)
        y0 = snap(b.cy - (ny * pitch - space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(via, Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))
        return nx * ny

    def stack(self, b: Box, lo: str, hi: str, grow: str = "x") -> Box:
        """Via stack from metal `lo` up to metal `hi` over box b (each metal >= b,
        grown to the level's minimum width). Returns the top-metal box."""
        i0, i1 = METALS.index(lo), METALS.index(hi)
        if i1 <= i0:
            raise OltaError(f"stack {lo}->{hi}: hi must be above lo")
        for i in range(i0, i1 + 1):
            m = METALS[i]
            mb = self._min_box(b, m, i0, i1, grow)
            self.rect(m, mb)
            if i < i1:
                nxt = self._min_box(b, METALS[i + 1], i0, i1, grow)
                ov = Box(max(mb.x0, nxt.x0), max(mb.y0, nxt.y0), min(mb.x1, nxt.x1), min(mb.y1, nxt.y1))
                self.via_array(VIAS[i], ov)
        return self._min_box(b, hi, i0, i1, grow)

    def _min_box(self, b: Box, metal: str, i0: int, i1: int, grow: str = "x") -> Box:
        """Metal box for a stack level: >= b and big enough for one via below/above."""
        need = min_width(metal)
        for k in (METALS.index(metal) - 1, METALS.index(metal)):
            if i0 <= k < i1:
                size, _, e_lo, e_hi = via_rules(VIAS[k])
                need = max(need, size + 2 * max(e_lo, e_hi))
        w, h = max(b.w, snap_up(need)), max(b.h, snap_up(need))
        area = min_area(metal)
        if w * h < area:
            if grow == "x":
                w = snap_up(area / h)
            else:
                h = snap_up(area / w)
        x0, y0 = snap(b.cx - w / 2), snap(b.cy - h / 2)
        return Box(x0, y0, x0 + w, y0 + h)

    # -- wires ----------------------------------------------------------
    def hwire(self, lay: str, x0: float, x1: float, y: float, w: float) -> Box:
        return self.rect(lay, Box(min(x0, x1), y - w / 2, max(x0, x1), y + w / 2))

    def vwire(self, lay: str, x: float, y0: float, y1: float, w: float) -> Box:
        return self.rect(lay, Box(x - w / 2, min(y0, y1), x + w / 2, max(y0, y1)))


def write_gds(canvas: Canvas, path) -> None:
    """Write the cell and its children as a GDS library (um units, 1 nm precision; cells
    in a fixed order, dated GDS_TIMESTAMP, so the same layout gives the same file). Written
    beside `path` and renamed onto it, so a check reading `path` while another run redraws it
    never sees half a file."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(*canvas.cells())
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}")
    lib.write_gds(str(tmp), timestamp=GDS_TIMESTAMP)
    os.replace(tmp, path)
