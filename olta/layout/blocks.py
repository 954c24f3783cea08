"""Block layouts, one function per block; `build()` is the API the CLI calls.

build(block, out_dir, fault=None) -> Path of build/layout/<block>.gds (top cell
= block name). Sizes come only from olta.netlist (blocks/<b>/<b>.sp +
params.yaml). `fault` plants one layout error for the checks' own tests.
current(block) -> Path: the same into build/layout/<block>.gds, what every check reads
(drawn again each time: a GDS left on disk is never checked stale).
"""
from pathlib import Path

from .. import BUILD, OltaError
from ..netlist import parse
from .geom import Canvas, write_gds
from .lna import draw_lna
from .mirror import draw_bias_mirror

# Planted faults: block -> {fault: (check, finding)}, the check that must catch the fault
# and what it must report there:
#   ("ring", kind)  olta.verify.ringcheck fails on exactly that kind (RingResult.failed);
#   ("lvs", kind)   olta.verify.lvs finds no match, with that kind among its findings
#                   (LvsResult.kinds);
#   ("drc", rule)   the kit DRC reports a marker of a rule whose name starts with `rule`.
# The fault tests are generated from this table: a new block's faults need no new test.
MIRROR_RING_FAULTS = {"guard_ring_gap": ("ring", "guard_ring"), "nwell_ring_gap": ("ring", "nwell_ring"),
                      "centroid": ("ring", "centroid"), "missing_dummy": ("ring", "dummy")}
# LNA faults sit on devices found by role (olta.layout.lna._fault_targets) or on tracks
# flat_spiral: the spirals drawn in the top cell (as before issue 13), so their LA/LB labels
# also name the block pins their leads land on: the kit's strict-port log fails it
LNA_FAULTS = {"open_cascode_gate": ("lvs", "xref"), "short_net": ("lvs", "xref"), "open_net": ("lvs", "xref"),
              "spacing": ("drc", "M3."), "wrong_width": ("lvs", "xref"), "flat_spiral": ("lvs", "port")}
FAULTS = {
    "bias_mirror": {"no_guard_ring": ("ring", "guard_ring"), **MIRROR_RING_FAULTS,
                    "open_drain": ("lvs", "xref"), "w_grid": ("lvs", "xref"), "l_grid": ("lvs", "xref"),
                    "no_pin_label": ("lvs", "pin")},
    "cs_ld": {**LNA_FAULTS, **MIRROR_RING_FAULTS},
    "cr_lm": {**LNA_FAULTS, **MIRROR_RING_FAULTS},
}
CHECKS = ("ring", "lvs", "drc")


def faults(check: str) -> list[tuple[str, str, str]]:
    """(block, fault, finding) of every planted fault that `check` must catch."""
    if check not in CHECKS:
        raise OltaError(f"unknown check '{check}' (one of {', '.join(CHECKS)})")
    return [(b, f, finding) for b, fs in FAULTS.items() for f, (c, finding) in fs.items() if c == check]


def layout_bias_mirror(fault: str | None = None) -> Canvas:
    sub = parse("bias_mirror")
    cv = Canvas("bias_mirror")
    ports = draw_bias_mirror(cv, 0.0, 0.0, sub.devices, fault=fault)
    for net in ("vdd", "iref", "iout"):     # no_pin_label: the output pin keeps its shape, loses its label
        cv.pin(net, "Metal4", ports.pins[net], label=not (fault == "no_pin_label" and net == "iout"))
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


def current(block: str) -> Path:
    """build/layout/<block>.gds drawn now from the one source (under 1 s; the GDS is
    deterministic, so olta.verify.pex's digest cache still hits): what DRC, LVS, the ring
    check and the extraction read, never a file left there by an earlier run."""
    return build(block, BUILD / "layout")
