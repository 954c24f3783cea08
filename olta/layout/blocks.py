"""Block layouts, one function per block; `build()` is the API the CLI calls.

build(block, out_dir) -> Path of <out_dir>/<block>.gds (top cell = block name). Sizes
come only from olta.netlist (blocks/<b>/<b>.sp + params.yaml). The generators draw the
design and nothing else: a planted fault for a check's own test is a patch or script under
tests/faults/ that the test applies to a copy.
current(block) -> Path: the same into build/layout/<block>.gds, what every check reads
(drawn again each time: a GDS left on disk is never checked stale).
"""
import threading
from pathlib import Path

from .. import BUILD, OltaError
from ..netlist import parse
from .bank_unit import draw_bank_unit as draw_bank
from .geom import Canvas, write_gds
from .lna import draw_lna
from .mirror import draw_bias_mirror


def layout_bias_mirror() -> Canvas:
    sub = parse("bias_mirror")
    cv = Canvas("bias_mirror")
    ports = draw_bias_mirror(cv, 0.0, 0.0, sub.devices)
    for net in ("vdd", "iref", "iout"):
        cv.pin(net, "Metal4", ports.pins[net])
    cv.pin("vss", "Metal1", ports.pins["vss"])
    return cv


def layout_cs_ld() -> Canvas:
    return draw_lna("cs_ld")


def layout_cr_lm() -> Canvas:
    return draw_lna("cr_lm")


def layout_tank_bank_cs_ld() -> Canvas:
    return draw_bank("tank_bank_cs_ld")


def layout_tank_bank_cr_lm() -> Canvas:
    return draw_bank("tank_bank_cr_lm")


BUILDERS = {"bias_mirror": layout_bias_mirror, "cs_ld": layout_cs_ld, "cr_lm": layout_cr_lm,
            "tank_bank_cs_ld": layout_tank_bank_cs_ld, "tank_bank_cr_lm": layout_tank_bank_cr_lm}


def die_area_um2(gds: Path, cell: str) -> float:
    """Area (um^2) of the bounding box of `cell` in `gds`: the die the block occupies."""
    import gdstk
    lib = gdstk.read_gds(str(gds))
    top = next((c for c in lib.cells if c.name == cell), None)
    if top is None:
        raise OltaError(f"{gds}: no cell '{cell}'")
    (x0, y0), (x1, y1) = top.bounding_box()
    return (x1 - x0) * (y1 - y0) * (lib.unit / 1e-6) ** 2


# the LNA generator keeps its per-block net classes in module-level sets while it draws
# (olta.layout.lna.draw_lna): two drawings side by side in one process would mix them
_DRAW = threading.Lock()


def build(block: str, out_dir: Path | None = None) -> Path:
    """Generate the layout of `block`; returns the GDS path. One drawing at a time per
    process (threads side by side: the LVS faults, the extractions)."""
    if block not in BUILDERS:
        raise OltaError(f"no layout generator for block '{block}'")
    path = Path(out_dir or BUILD / "layout") / f"{block}.gds"
    with _DRAW:
        cv = BUILDERS[block]()
        cv.record_port_order(parse(block).pins)
        write_gds(cv, path)
    return path


def current(block: str) -> Path:
    """build/layout/<block>.gds drawn now from the one source (under 1 s; the GDS is
    deterministic, so olta.verify.pex's digest cache still hits): what DRC, LVS, the ring
    check and the extraction read, never a file left there by an earlier run."""
    return build(block, BUILD / "layout")
