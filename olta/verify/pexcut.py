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
All geometry is in database units of the source GDS (1 nm). Both are written with zero
time fields (KLayout's option), so one layout cut twice gives the same files.
"""
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import OltaError
from ..layout.layers import LABEL_DT, PIN_DT, layer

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


def _flat_top(gds: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise OltaError(f"{gds}: no cell '{cell}'")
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


def write_rest(gds: Path, cell: str, out: Path) -> tuple[Path, list[IndCut]]:
    """The layout without its inductors, lead ends as labelled ports."""
    ly, top = _flat_top(gds, cell)
    cuts = find_inductors(ly, top)
    area = kdb.Region([c.marker for c in cuts])
    _clip(ly, top, area, keep_inside=False)
    for dt in (0, PIN_DT, LABEL_DT):
        top.shapes(ly.layer(IND, dt)).clear()
    for c in cuts:
        for p in c.ports:
            _add_port(ly, top, p, p.label)
    _write(ly, out)
    return out, cuts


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
