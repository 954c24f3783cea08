"""Block layouts, one function per block; `build()` is the API the CLI calls.

build(block, out_dir, fault=None) -> Path of build/layout/<block>.gds (top cell
= block name). Sizes come only from olta.netlist (blocks/<b>/<b>.sp +
params.yaml). `fault` plants one layout error for the checks' own tests.
"""
from pathlib import Path

from .. import BUILD, OltaError
from ..netlist import parse
from .geom import Canvas, write_gds
from .lna import draw_lna
from .mirror import draw_bias_mirror

FAULTS = {
    "bias_mirror": ("no_guard_ring",),
    "cs_ld": ("open_cascode_gate", "short_net", "open_net", "spacing", "wrong_width"),
    "cr_lm": ("short_net", "open_net", "spacing", "wrong_width"),
}


def layout_bias_mirror(fault: str | None = None) -> Canvas:
    sub = parse("bias_mirror")
    cv = Canvas("bias_mirror")
    ports = draw_bias_mirror(cv, 0.0, 0.0, sub.devices, fault=fault)
    for net in ("vdd", "iref", "iout"):
        cv.pin(net, "Metal4", ports.pins[net])
    cv.pin("vss", "Metal1", ports.pins["vss"])
    return cv


def layout_cs_ld(fault: str | None = None) -> Canvas:
    return draw_lna("cs_ld", fault)


def layout_cr_lm(fault: str | None = None) -> Canvas:
    return draw_lna("cr_lm", fault)


BUILDERS = {"bias_mirror": layout_bias_mirror, "cs_ld": layout_cs_ld, "cr_lm": layout_cr_lm}


def die_area_um2(gds: Path, cell: str) -> float:
    """Area (um^2) of the bounding box of `cell` in `gds`: the die the block occupies."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    top = next((c for c in lib.cells if c.name == cell), None)
    if top is None:
        raise OltaError(f"{gds}: no cell '{cell}'")
    (x0, y0), (x1, y1) = top.bounding_box()
    return (x1 - x0) * (y1 - y0) * (lib.unit / 1e-6) ** 2


def build(block: str, out_dir: Path | None = None, fault: str | None = None) -> Path:
    """Generate the layout of `block`; returns the GDS path."""
    if block not in BUILDERS:
        raise OltaError(f"no layout generator for block '{block}'")
    if fault is not None and fault not in FAULTS.get(block, ()):
        raise OltaError(f"fault '{fault}' not available for {block} (one of {', '.join(FAULTS[block])})")
    cv = BUILDERS[block](fault=fault)
    out_dir = Path(out_dir or BUILD / "layout")
    name = block if fault is None else f"{block}__{fault}"
    path = out_dir / f"{name}.gds"
    write_gds(cv, path)
    return path
