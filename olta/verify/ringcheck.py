"""Our own layout checks on the pmos bias mirror (standalone or inside an LNA).

A small independent extraction (klayout.db.LayoutToNetlist, pmos fingers only,
Activ..Metal4 connectivity, no device combination) finds the mirror's units by
their connections, not by names:
  reference  = diode-connected (gate net == drain net),
  output     = gate on the reference gate net, drain on the mirror's output net (the one
               most such fingers drain into),
  tap        = gate on the reference gate net, drain on another net: a further output of
               the circuit drawn outside the array (CR-LM's MPT), reported, not checked,
  dummy      = gate, drain and source all on one net.
Checks:
  * a closed p+ substrate guard ring (pSD Activ outside NWell, with a hole)
    and a closed n-well tie ring (n+ Activ in NWell) enclose every mirror finger;
  * the W-weighted centroids of reference and output fingers coincide within
    CENTROID_TOL_UM;
  * every row of units has a dummy at both ends.
Each failure is recorded with its kind (RingResult.failed: devices, guard_ring,
nwell_ring, centroid, dummy), so a planted fault can be held to the one check it breaks.
"""
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import OltaError
from ..layout.layers import LAYERS
from . import read_layout

CENTROID_TOL_UM = 0.01     # 2 grid steps
KINDS = ("devices", "guard_ring", "nwell_ring", "centroid", "dummy")
MIRROR = "bias_mirror"
DUMMY_REACH_UM = 6.0       # a row-end dummy lies within this distance of the row's active units


@dataclass
class RingResult:
    ok: bool = True
    problems: list[str] = field(default_factory=list)
    failed: set[str] = field(default_factory=set)     # kinds of the failed checks (KINDS)
    centroid_ref: tuple[float, float] | None = None
    centroid_out: tuple[float, float] | None = None
    n_ref: int = 0
    n_out: int = 0
    n_dummy: int = 0
    n_tap: int = 0

    def fail(self, kind: str, msg: str) -> None:
        if kind not in KINDS:
            raise OltaError(f"unknown ring check kind '{kind}'")
        self.ok = False
        self.failed.add(kind)
        self.problems.append(msg)

    @property
    def summary(self) -> str:
        head = "ring/centroid/dummy checks pass" if self.ok else "ring check FAILED: " + "; ".join(self.problems)
        return (f"{head} (ref {self.n_ref}, out {self.n_out}, dummy {self.n_dummy} fingers, "
                f"{self.n_tap} tap fingers outside the array; "
                f"centroids ref {self.centroid_ref} out {self.centroid_out} um)")


def _extract(gds: Path, top: str):
    import klayout.db as kdb
    ly = read_layout(gds, "ring check")
    cell = ly.cell(top)
    if cell is None:
        raise OltaError(f"{gds}: no cell {top}")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lay = {n: l2n.make_polygon_layer(ly.layer(*LAYERS[n]), n) for n in
           ("Activ", "pSD", "NWell", "GatPoly", "PolyRes", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
            "Via3", "Metal4")}
    pact = lay["Activ"] & lay["pSD"]
    poly = lay["GatPoly"] - lay["PolyRes"]       # an rppd body is a resistor, not a wire
    pgate = pact & lay["GatPoly"] & lay["NWell"]
    psd = (pact & lay["NWell"]) - pgate
    for name, reg in (("pgate", pgate), ("psd", psd), ("poly", poly)):
        l2n.register(reg, name)
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": psd, "G": pgate, "P": poly, "W": lay["NWell"]})
    chain = [psd, lay["Cont"], lay["Metal1"], lay["Via1"], lay["Metal2"], lay["Via2"],
             lay["Metal3"], lay["Via3"], lay["Metal4"]]
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(poly, lay["Cont"])
    l2n.connect(lay["NWell"])
    for r in chain + [poly]:
        l2n.connect(r)
    l2n.extract_netlist()
    rings = {"ptap": (lay["Activ"] & lay["pSD"]) - lay["NWell"],
             "ntap": (lay["Activ"] - lay["pSD"]) & lay["NWell"]}
    return l2n, rings, ly.dbu


def _fingers(l2n, top_name: str):
    """(kind, x, y, W) of the mirror's pmos fingers (kind in ref/out/dummy) and the number
    of tap fingers, read from the top cell's circuit (by name: a child cell with no net on
    these layers, e.g. an LNA's spiral cell, is a top circuit of the netlist too)."""
    top = l2n.netlist().circuit_by_name(top_name)
    if top is None:
        raise OltaError(f"ring check: no circuit {top_name} extracted")
    out = []
    for d in top.each_device():
        nid = {t: d.net_for_terminal(t).cluster_id for t in ("S", "G", "D")}
        t = d.trans.disp
        out.append((nid, t.x, t.y, d.parameter("W")))
    diode = lambda n: n["G"] in (n["S"], n["D"]) and n["S"] != n["D"]
    groups: dict[int, int] = {}
    for n, *_ in out:
        if diode(n):
            groups[n["G"]] = sum(1 for m, *_ in out if m["G"] == n["G"])
    if not groups:
        return [], 0
    # the mirror is the diode-gate group with row-end dummies (then: the most fingers)
    gate = max(groups, key=lambda g: (len(_group(out, g, diode)[1]), groups[g]))
    core, dummies, taps = _group(out, gate, diode)
    return core + dummies, taps


def _output_net(n: dict, supply: set) -> int:
    """A finger's terminal net other than the reference's source (its drain)."""
    return n["S"] if n["D"] in supply else n["D"]


def _group(out, gate, diode):
    """(units on gate net `gate`, tied-off dummies in the same rows next to them, number of
    tap fingers: on that gate but draining into another net than the mirror's output)."""
    on = [(n, x, y, w) for n, x, y, w in out if n["G"] == gate]
    supply = {n["S"] if n["D"] == gate else n["D"] for n, *_ in on if diode(n)}
    drains = Counter(_output_net(n, supply) for n, *_ in on if not diode(n))
    main = drains.most_common(1)[0][0] if drains else None
    core = [(("ref" if diode(n) else "out"), x, y, w) for n, x, y, w in on
            if diode(n) or _output_net(n, supply) == main]
    taps = len(on) - len(core)
    x0, x1 = min(f[1] for f in core) - DUMMY_REACH_UM, max(f[1] for f in core) + DUMMY_REACH_UM
    rows = {round(f[2], 2) for f in core}
    dummies = [("dummy", x, y, w) for n, x, y, w in out
               if n["G"] == n["D"] == n["S"] and x0 <= x <= x1 and round(y, 2) in rows]
    return core, dummies, taps


def _enclosed(ring_region, points_region) -> bool:
    """True if some ring polygon's hole contains all points."""
    for poly in ring_region.merged().each():
        if poly.holes() == 0:
            continue
        import klayout.db as kdb
        hole = kdb.Region(poly).holes()
        if (points_region - hole).is_empty():
            return True
    return False


def mirror_fingers(gds: Path, top: str) -> list[tuple[str, float, float, float]]:
    """The mirror's fingers in `top` as (kind, x, y, W), um, kind in ref/out/dummy."""
    return _fingers(_extract(Path(gds), top)[0], top)[0]


def applies(block: str) -> bool:
    """The check runs where the mirror is drawn: the mirror itself and every block that uses it."""
    from ..netlist import SUBBLOCKS
    return block == MIRROR or MIRROR in SUBBLOCKS[block]


def check(gds: Path, top: str) -> RingResult:
    import klayout.db as kdb
    res = RingResult()
    l2n, rings, dbu = _extract(Path(gds), top)     # l2n owns the ring regions: keep it alive
    fingers, res.n_tap = _fingers(l2n, top)
    if not fingers:
        res.fail("devices", "no mirror devices found")
        return res
    pts = kdb.Region()
    for _, x, y, _ in fingers:
        ix, iy = int(round(x / dbu)), int(round(y / dbu))
        pts.insert(kdb.Box(ix - 1, iy - 1, ix + 1, iy + 1))
    for name, kind, label in (("ptap", "guard_ring", "p+ guard ring"), ("ntap", "nwell_ring", "n-well tie ring")):
        if not _enclosed(rings[name], pts):
            res.fail(kind, f"no closed {label} around all {len(fingers)} mirror fingers")
    check_centroids(res, fingers)
    _dummies(res, fingers)
    return res


def centroid(fingers, kind: str) -> tuple[float, float] | None:
    """W-weighted centroid (um, to 0.1 nm) of the fingers of `kind`; None if there are none."""
    sel = [(x, y, w) for k, x, y, w in fingers if k == kind]
    if not sel:
        return None
    wt = sum(w for *_, w in sel)
    return round(sum(x * w for x, _, w in sel) / wt, 4), round(sum(y * w for _, y, w in sel) / wt, 4)


def centroid_offset_um(fingers) -> float:
    """Distance (um) between the reference and output centroids."""
    (xr, yr), (xo, yo) = centroid(fingers, "ref"), centroid(fingers, "out")
    return ((xr - xo) ** 2 + (yr - yo) ** 2) ** 0.5


def check_centroids(res: RingResult, fingers) -> None:
    """Centroids of reference and output fingers; fails 'centroid' if they lie more than
    CENTROID_TOL_UM apart."""
    for kind in ("ref", "out"):
        c = centroid(fingers, kind)
        if c is None:
            res.fail("devices", f"no {kind} devices")
            return
        setattr(res, f"centroid_{kind}", c)
        setattr(res, f"n_{kind}", sum(1 for k, *_ in fingers if k == kind))
    dx = res.centroid_ref[0] - res.centroid_out[0]
    dy = res.centroid_ref[1] - res.centroid_out[1]
    if centroid_offset_um(fingers) > CENTROID_TOL_UM:
        res.fail("centroid", f"reference/output centroids differ by ({dx:.3f}, {dy:.3f}) um > {CENTROID_TOL_UM} um")


def _dummies(res: RingResult, fingers) -> None:
    res.n_dummy = sum(1 for k, *_ in fingers if k == "dummy")
    rows: dict[float, list] = {}
    for k, x, y, _ in fingers:
        rows.setdefault(round(y, 2), []).append((x, k))
    for y, row in rows.items():
        row.sort()
        if row[0][1] != "dummy" or row[-1][1] != "dummy":
            res.fail("dummy", f"row at y={y} um lacks a dummy at {'left' if row[0][1] != 'dummy' else 'right'} end")
