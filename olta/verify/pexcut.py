"""Split a block layout at its inductors for parasitic extraction.

klayout-pex 0.6.12 cannot extract a drawn inductor (RC mode stops on the IND
pin layer 27/2, CC mode has no model for the `inductor` device class), so the
layout is cut along each IND marker (27/0), the boundary of the kit's inductor
device:
  * rest:  every shape minus the IND area, the IND layers removed. Where each
           IND pin (27/2) crosses the marker edge, the lead metal just outside
           the marker gets a pin shape (metal/2) and a label (metal/25)
           `ind<k>_<pin>` (e.g. ind0_LA), so the lead ends become named nodes
           of the extracted RC network, distinct from the block pins.
  * cell:  the shapes inside the marker plus those lead stubs, with pins LA/LB,
           for the kit LVS deck to extract the device's W/S/D/NR_R.
Both start from the block's top cell flattened (the LNAs' spirals are cells of their own,
olta.layout.passive.place_inductor), so the cut is the same as of a flat layout.

A sub-block drawn as a child cell named after its block (an LNA's tank bank,
tank_bank_<lna>) is cut out too, before the flattening: its instance is deleted, and where the
rest touched it becomes a port of the rest. The rest may wire to a sub-block's net anywhere on
its metal, not only on its pin shape (CS-LD's vss strap lies on the bank's stacked bottom bus on
TopMetal1; the bank's vss pin is on Metal1), so a contact is any overlap or abutment of the
rest's metal with the sub-block's on one layer, or a via of one on the other's metal below or
above it. The sub-block's net at each contact is found by its own connectivity (metals and vias,
named by its pin labels: KLayout's LayoutToNetlist); a contact on a net of no pin, or touching
two nets, fails. Per pin, the rest's metal at its largest contact gets a pin shape and the label
`<pin>_sb<k>` (e.g. out_sb0), so the sub-block's terminals become named nodes of the rest's RC
network. A suffix, not a prefix: kpex names a net of several labels by the first in sorted
order (the LVS inside it joins them: `sb0_vss,vss`) and puts the substrate capacitances on that
node, which must stay the ground pin `vss` itself (a CS-LD rest labelled sb0_vss put them on
the port), and `vss` sorts before `vss_sb0`. The sub-block is extracted on its own layout
(olta.verify.pex); differences() says whether the child cell is that layout. What the cut
leaves out: the coupling between the rest's shapes and the sub-block's own (wires of the rest
that pass over or beside it), and the sub-block's own metal between a contact and its pin (its
pin node stands for its whole net).
All geometry is in database units of the source GDS (1 nm). Both are written with zero
time fields (KLayout's option), so one layout cut twice gives the same files.
"""
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import OltaError
from ..layout.layers import LABEL_DT, METALS, PIN_DT, VIAS, layer

IND = layer("IND")[0]
LEAD_METALS = ("TopMetal2", "TopMetal1")   # searched top down for the lead under an IND pin


@dataclass
class IndPort:
    pin: str            # kit pin name on the IND label (LA / LB)
    label: str          # node name in the cut layout, ind<k>_<pin>
    metal: str          # lead metal the port sits on
    box: kdb.Box        # lead stub just outside the marker (dbu)


@dataclass
class IndCut:
    index: int
    marker: kdb.Box                           # IND marker bbox (dbu)
    ports: list[IndPort] = field(default_factory=list)


@dataclass
class SubPort:
    pin: str            # the sub-block's pin (out, vss, b0, ...)
    label: str          # node name in the cut layout, <pin>_sb<k>
    metal: str          # the rest's layer the port sits on
    region: kdb.Region  # the rest's metal at the contact, in the top cell's coordinates (dbu)


@dataclass
class SubCut:
    index: int
    block: str                                # the sub-block: its child cell's name
    ports: list[SubPort] = field(default_factory=list)


@dataclass
class _Placed:
    """A sub-block instance cut out: its shapes in the top's coordinates and its own nets."""
    cut: SubCut
    shapes: dict[str, kdb.Region]             # layer name -> region (top coordinates)
    nets: "kdb.LayoutToNetlist"
    layers: dict[str, kdb.Region]             # layer name -> the l2n's region (cell coordinates)
    to_cell: kdb.ICplxTrans                   # top -> cell coordinates


def _read(gds: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise OltaError(f"{gds}: no cell '{cell}'")
    return ly, top


def _flat_top(gds: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly, top = _read(gds, cell)
    top.flatten(True)
    return ly, top


def _li(ly: kdb.Layout, name: str, dt: int | None = None) -> int:
    ln, d = layer(name)
    return ly.layer(ln, d if dt is None else dt)


def _texts(top: kdb.Cell, li: int) -> list[kdb.Text]:
    return [s.text for s in top.shapes(li).each(kdb.Shapes.STexts)]


def find_inductors(ly: kdb.Layout, top: kdb.Cell) -> list[IndCut]:
    """IND markers, left to right, with their pins and the lead stubs under them."""
    markers = sorted((p.bbox() for p in kdb.Region(top.shapes(_li(ly, "IND")))), key=lambda b: b.left)
    pins = kdb.Region(top.shapes(_li(ly, "IND", PIN_DT)))
    labels = _texts(top, _li(ly, "IND", LABEL_DT))
    cuts = []
    for k, m in enumerate(markers):
        cut = IndCut(k, m)
        for pb in (p.bbox() for p in pins if p.bbox().overlaps(m)):
            names = [t.string for t in labels if pb.contains(t.position())]
            if len(names) != 1:
                raise OltaError(f"IND pin at {pb} has labels {names}")
            stub = (kdb.Region(pb) - kdb.Region(m)).bbox()
            if stub.empty():
                raise OltaError(f"IND pin {names[0]} does not cross the marker edge")
            cut.ports.append(_port(ly, top, k, names[0], stub))
        if len(cut.ports) != 2:
            raise OltaError(f"inductor {k}: expected 2 IND pins, found {len(cut.ports)}")
        cuts.append(cut)
    return cuts


def _port(ly: kdb.Layout, top: kdb.Cell, k: int, pin: str, stub: kdb.Box) -> IndPort:
    for metal in LEAD_METALS:
        lead = kdb.Region(top.shapes(_li(ly, metal)))
        if (kdb.Region(stub) - lead).is_empty():
            return IndPort(pin, f"ind{k}_{pin}", metal, stub)
    raise OltaError(f"inductor {k} pin {pin}: no lead metal under {stub}")


def _add_port(ly: kdb.Layout, top: kdb.Cell, port: IndPort, label: str) -> None:
    top.shapes(_li(ly, port.metal, PIN_DT)).insert(port.box)
    top.shapes(_li(ly, port.metal, LABEL_DT)).insert(kdb.Text(label, kdb.Trans(port.box.center())))


def _inside(area: kdb.Region, pt: kdb.Point) -> bool:
    return not (area & kdb.Region(kdb.Box(pt, pt).enlarged(1))).is_empty()


def _clip(ly: kdb.Layout, top: kdb.Cell, area: kdb.Region, keep_inside: bool) -> None:
    """Keep the polygons and texts inside (or outside) `area` on every layer."""
    for li in ly.layer_indexes():
        sh = top.shapes(li)
        region = kdb.Region(sh)
        texts = [t for t in _texts(top, li) if _inside(area, t.position()) == keep_inside]
        sh.clear()
        sh.insert(region & area if keep_inside else region - area)
        for t in texts:
            sh.insert(t)


def _write(ly: kdb.Layout, out: Path) -> None:
    """GDS with zero BGNLIB/BGNSTR dates (GDSII's only dated records) in place of the time of
    writing."""
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), opt)


CONDUCTORS = METALS + VIAS
VIA_STACK = [(v, lo, hi) for v, lo, hi in zip(VIAS, METALS, METALS[1:])]


def cell_nets(ly: kdb.Layout, cell: kdb.Cell) -> tuple[kdb.LayoutToNetlist, dict[str, kdb.Region]]:
    """The cell's nets over its metals and vias, named by its metal/25 labels."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    regs = {m: l2n.make_layer(_li(ly, m), m) for m in CONDUCTORS}
    for m in METALS:
        l2n.connect(regs[m])
        l2n.connect(regs[m], l2n.make_text_layer(_li(ly, m, LABEL_DT), f"{m}_label"))
    for v, lo, hi in VIA_STACK:
        l2n.connect(regs[v])
        l2n.connect(regs[lo], regs[v])
        l2n.connect(regs[v], regs[hi])
    l2n.extract_netlist()
    return l2n, regs


def placed_blocks(gds: Path, cell: str, blocks) -> set[str]:
    """The names among `blocks` of the child cells placed in `cell`: the sub-blocks that
    cut_subblocks takes out (and olta.verify.pex extracts on their own first)."""
    ly, top = _read(gds, cell)
    return {ly.cell(i.cell_index).name for i in top.each_inst()} & set(blocks)


def cut_subblocks(ly: kdb.Layout, top: kdb.Cell, blocks) -> list[_Placed]:
    """Delete every instance in `top` of a child cell named after one of `blocks` (by cell name,
    then place); returns each with its shapes in `top`'s coordinates and its own nets."""
    insts = [i for i in top.each_inst() if ly.cell(i.cell_index).name in blocks]
    insts.sort(key=lambda i: (ly.cell(i.cell_index).name, i.bbox().left, i.bbox().bottom))
    out, cells = [], set()
    for k, inst in enumerate(insts):
        if inst.is_regular_array():
            raise OltaError(f"{top.name}: sub-block cell {ly.cell(inst.cell_index).name} placed as an array")
        child, t = ly.cell(inst.cell_index), inst.cplx_trans
        shapes = {m: kdb.Region(child.begin_shapes_rec(_li(ly, m))).transformed(t) for m in CONDUCTORS}
        out.append(_Placed(SubCut(k, child.name), shapes, *cell_nets(ly, child), t.inverted()))
        cells.add(inst.cell_index)
    for inst in insts:
        inst.delete()
    for ci in cells:
        if ly.cell(ci).parent_cells() == 0:
            ly.prune_cell(ci, -1)
    return out


def _inner_point(region: kdb.Region) -> kdb.Point:
    """A point inside the region (its first piece by place)."""
    for poly in sorted(region.each_merged(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        for piece in poly.decompose_trapezoids():
            if piece.inside(piece.bbox().center()):
                return piece.bbox().center()
    raise OltaError(f"no inner point in {region}")


def _contacts(rest: dict[str, kdb.Region], sub: dict[str, kdb.Region]) -> list[tuple[str, kdb.Region, str, kdb.Region]]:
    """Where the rest touches the sub-block: (rest layer, the rest's metal there, sub-block
    layer, the sub-block's shapes there), for metal on metal (overlap or abutment) and for a
    via of either on the other's metal below or above it."""
    out = []

    def add(rl, area, sl):
        for poly in (rest[rl] & area).each_merged():
            piece = kdb.Region(poly)
            out.append((rl, piece, sl, sub[sl].interacting(piece.sized(1))))
    for m in METALS:
        add(m, sub[m].sized(1), m)
    for v, lo, hi in VIA_STACK:
        add(hi, rest[v] & sub[lo], lo)       # the rest's via on the sub-block's metal below
        add(lo, rest[v] & sub[hi], hi)       # ... under the sub-block's metal above
        add(hi, sub[v], v)                   # the sub-block's via under the rest's metal
        add(lo, sub[v], v)                   # ... on the rest's metal
    return [c for c in out if not c[3].is_empty()]


def _net_at(placed: _Placed, layer_name: str, shapes: kdb.Region) -> set[str]:
    """The sub-block's net names (its pin labels; '' for an unnamed net) of the given shapes."""
    names = set()
    for poly in shapes.each_merged():
        pt = _inner_point(kdb.Region(poly).transformed(placed.to_cell))
        net = placed.nets.probe_net(placed.layers[layer_name], pt)
        names.add((net.name or "") if net else "")
    return names


def _sub_ports(ly: kdb.Layout, top: kdb.Cell, placed: _Placed) -> None:
    """Label the rest's metal at each sub-block pin's largest contact (module docstring)."""
    rest = {m: kdb.Region(top.shapes(_li(ly, m))) for m in CONDUCTORS}
    best: dict[str, tuple] = {}
    cut = placed.cut
    for rl, piece, sl, shapes in _contacts(rest, placed.shapes):
        names = _net_at(placed, sl, shapes)
        if len(names) != 1 or "" in names:
            raise OltaError(f"{top.name}: the rest's {rl} at {piece.bbox()} touches {cut.block}'s "
                            f"nets {sorted(names)}: a sub-block is wired on its pins' nets only, one per contact")
        pin = names.pop()
        key = (piece.area(), -piece.bbox().left, -piece.bbox().bottom)
        if pin not in best or key > best[pin][0]:
            best[pin] = (key, rl, piece)
    for pin in sorted(best):
        _, rl, piece = best[pin]
        port = SubPort(pin, f"{pin}_sb{cut.index}", rl, piece)
        top.shapes(_li(ly, rl, PIN_DT)).insert(piece)
        top.shapes(_li(ly, rl, LABEL_DT)).insert(kdb.Text(port.label, kdb.Trans(_inner_point(piece))))
        cut.ports.append(port)


def write_rest(gds: Path, cell: str, out: Path, subblocks=()) -> tuple[Path, list[IndCut], list[SubCut]]:
    """The layout without its inductors and without its sub-block cells named in `subblocks`,
    lead ends and sub-block pins as labelled ports."""
    ly, top = _read(gds, cell)
    placed = cut_subblocks(ly, top, set(subblocks))
    top.flatten(True)
    cuts = find_inductors(ly, top)
    area = kdb.Region([c.marker for c in cuts])
    _clip(ly, top, area, keep_inside=False)
    for dt in (0, PIN_DT, LABEL_DT):
        top.shapes(ly.layer(IND, dt)).clear()
    for c in cuts:
        for p in c.ports:
            _add_port(ly, top, p, p.label)
    for p in placed:
        _sub_ports(ly, top, p)
    _write(ly, out)
    return out, cuts, [p.cut for p in placed]


def write_cell(gds: Path, cell: str, cut: IndCut, out: Path, name: str) -> Path:
    """The inductor alone (marker area and lead stubs), pins named as the IND labels."""
    ly, top = _flat_top(gds, cell)
    area = kdb.Region(cut.marker) + kdb.Region([p.box for p in cut.ports])
    _clip(ly, top, area, keep_inside=True)
    for p in cut.ports:
        _add_port(ly, top, p, p.pin)
    top.name = name
    for c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        c.delete()
    _write(ly, out)
    return out


def _flat_layers(gds: Path, cell: str) -> tuple[dict[tuple[int, int], kdb.Region], set]:
    """A cell flattened: its region per (layer, datatype) and its texts as (layer, dt, string, x, y)."""
    ly, top = _flat_top(gds, cell)
    regions, texts = {}, set()
    for li in ly.layer_indexes():
        info = (ly.get_info(li).layer, ly.get_info(li).datatype)
        r = kdb.Region(top.shapes(li))
        if not r.is_empty():
            regions[info] = r
        texts |= {(*info, t.string, t.position().x, t.position().y) for t in _texts(top, li)}
    return regions, texts


def differences(gds: Path, cell: str, ref_gds: Path, ref_cell: str) -> list[str]:
    """Where cell `cell` of `gds` (flattened, in its own coordinates) differs from `ref_cell` of
    `ref_gds`: one line per layer whose shapes differ (XOR area) and per text on one side
    only. Empty: the same layout."""
    (a, ta), (b, tb) = _flat_layers(gds, cell), _flat_layers(ref_gds, ref_cell)
    out = []
    for info in sorted(set(a) | set(b)):
        x = a.get(info, kdb.Region()) ^ b.get(info, kdb.Region())
        if not x.is_empty():
            out.append(f"layer {info[0]}/{info[1]}: shapes differ over {x.area() * 1e-6:.6g} um2 at {x.bbox()}")
    out += [f"text {t[2]!r} on {t[0]}/{t[1]} at ({t[3]}, {t[4]}) only in {gds.name}" for t in sorted(ta - tb)]
    out += [f"text {t[2]!r} on {t[0]}/{t[1]} at ({t[3]}, {t[4]}) only in {ref_gds.name}" for t in sorted(tb - ta)]
    return out


# A drawn spiral's options (olta.passives.SpiralGeometry.stack/.shield), which the kit deck does
# not extract: read from the lone cell's layers inside its IND marker. Plain spirals hold
# TopMetal1 under TopMetal2 only at the jumpers' landings (~3 % of the turns' area) and no
# Metal1; a stacked one ~97 %, a shield covers most of the marker.
STACK_MIN, PLAIN_MAX = 0.8, 0.2        # TopMetal1 under TopMetal2, share of TopMetal2's area
SHIELD_MIN = 0.3                       # Metal1 inside the marker, share of the marker's area


def drawn_options(gds: Path, cell: str) -> dict[str, bool]:
    """{'stack': ..., 'shield': ...} of the spiral cell `cell` (write_cell's output); a share
    between the thresholds is no answer: it fails."""
    ly, top = _flat_top(gds, cell)
    marker = kdb.Region(top.shapes(_li(ly, "IND"))).merged()
    if marker.is_empty():
        raise OltaError(f"{cell}: no IND marker")
    # merged after the cut: KLayout's boolean output may draw a hole as a cut line (a keyhole)
    region = lambda name: (kdb.Region(top.shapes(_li(ly, name))) & marker).merged()
    tm2 = region("TopMetal2")
    if tm2.is_empty():
        raise OltaError(f"{cell}: no TopMetal2 inside the IND marker")
    stacked = (tm2 & region("TopMetal1")).area() / tm2.area()
    shielded = region("Metal1").area() / marker.area()
    if PLAIN_MAX < stacked < STACK_MIN:
        raise OltaError(f"{cell}: TopMetal1 under {stacked:.0%} of TopMetal2: neither stacked "
                        f"(>= {STACK_MIN:.0%}) nor plain (<= {PLAIN_MAX:.0%})")
    if 0 < shielded < SHIELD_MIN:
        raise OltaError(f"{cell}: Metal1 over {shielded:.0%} of the IND marker: neither a shield "
                        f"(>= {SHIELD_MIN:.0%}) nor none")
    if shielded:
        _shield_check(cell, region("Metal1"))
    return {"stack": stacked >= STACK_MIN, "shield": shielded >= SHIELD_MIN}


def _shield_check(cell: str, m1: kdb.Region) -> None:
    """The model's shield (olta.passives) is one grounded piece that encloses no loop: a closed
    ring of Metal1 would carry the spiral's induced current (loss the model does not hold), a
    piece apart from the rest floats."""
    if m1.count() != 1:
        raise OltaError(f"{cell}: the shield is {m1.count()} pieces of Metal1, not one")
    if next(m1.each()).holes():
        raise OltaError(f"{cell}: the shield's Metal1 closes a loop (it encloses a hole)")
