"""klayout-pex's command line with three costs taken out, its results unchanged but for
rounding (3.), and its device order fixed: run by the kpex venv's Python (3.12) in place of its `kpex` script
(olta.verify.pex._kpex), same arguments.

1. Its summary of the extraction (every capacitance distributed onto the nodes of the resistor
networks, the Voronoi clipping of klayout_pex.rcx25.capacitance_distributor) is computed anew
by each of its three readers (the CSV netlist, the SPICE netlist, the report). `summarize` below
computes it once per extraction and hands each reader its own deep copy (a reader that changed
its copy would change no other's).

2. klayout-pex 0.6.12 merges each node-level capacitance below MIN_NODE_CAPACITANCE into the
largest one between the same two nets that shares a node with it
(klayout_pex.rcx25.extraction_results.merged_small_capacitances). For every small capacitance
it scans every large one of the same net pair, so a net pair with n node-level capacitances
costs n^2 set operations. `merged_small_capacitances` below gives the same dictionary, key for
key, value for value and in the same order (the same sums in the same order), in linear time:
for each node it keeps the largest capacitance on it (the first in the original order among
equals), and the largest neighbour of a key is the larger of its two nodes'.

3. Its distribution clips each area into the Voronoi cell of every candidate node, by every
other candidate's half-plane in turn (Area.clipped_to_cell): n^2 clips for an area with n
candidates, where the large plates of a MIM bank have hundreds. `clipped_to_cell` below
applies only the half-planes that can cut the cell inside the area's bounding box, found by
cutting the box with the nearest sites first (_cutting_sites), in kpex's order, and skips one
that holds the contours' whole bounding box. The part of the area is the same point set; its
vertices can differ from kpex's in the last bits, and where two capacitances were exactly
equal (mirror-image geometry) kpex's merge of small ones (2.) can then pick the other of
the two: on CS-LD's tank bank (issue 39, one run each, the same GDS) 12 of the CSV
netlist's 76,350 capacitor lines differ, each a pair of values exchanged between two
neighbouring vss nodes; the run took 3.3 min instead of 15 min (kpex_run before this item).

4. kpex numbers each net's device-terminal nodes (`iref.P3.GatPoly`) in the order of its devices,
which is the order the LVS inside it (KLayout, deep mode) extracted them in; that order changed
from run to run under load (issue 38: 1 of 24 mirror extractions, eight at a time on two cores;
one pair in a CI run), and so did the node names and, through them, olta's netlists.
`devices_by_name` below hands kpex its devices, each terminal's regions and shapes, in the order
of their place in the layout (device class, then each terminal's shapes as coordinates). Device
names (`X$5`) stay the LVS's; olta.verify.pexnet names devices by the schematic and orders every
element by its nodes.

tests/test_kpex_run.py holds 2 to kpex's own function on made-up inputs full of ties, 3 to
kpex's own clipping by the area of each cell (within 1e-9 of the area's whole) and 4 on
made-up devices given in two orders, and 3's order of the sites taken a chunk at a time to the
whole sort on made-up distances full of ties; olta.validate's kpex_launcher row (`make validate`, its
digest held by CI) holds the whole run to kpex's own command with 4 alone on the mirror (line
for line), and to kpex's own command once device names and terminal node numbers are taken
out. Nothing else of klayout-pex is changed.

Measured on CS-LD's tank bank in issue 38 (one extraction each, other runs beside them on the
machine): kpex's own command 18.5 min, with 1 and 2 9.7 min, with all three 5.6 min (3. then
only skipped the clips that change nothing), the same CSV and SPICE netlists but for kpex's
date line. Issue 39's bank layout, one core: 15 min with that item 3, 3.3 min with today's (3.).
Issue 48: 3.'s sites sorted a chunk at a time (_nearest_first) instead of all of them for each
cell: CS-LD's tank bank 7 min 48 s against 8 min 16 s (one run each, side by side on two cores
of a loaded machine), the same CSV and SPICE netlists but for kpex's date line.
"""
import copy
import sys
from collections import defaultdict
from functools import cached_property

import numpy as np
from klayout_pex.klayout.lvsdb_extractor import KLayoutExtractionContext
from klayout_pex.rcx25 import capacitance_distributor as cd
from klayout_pex.rcx25 import extraction_results as er


def merged_small_capacitances(capacitances, net_by_node, min_capacitance):
    keys_by_nets = defaultdict(list)
    for key in sorted(capacitances):
        nets = er.NetCoupleKey(net_by_node.get(key.net1, key.net1), net_by_node.get(key.net2, key.net2)).normed()
        keys_by_nets[nets].append(key)
    merged = {}
    for keys in keys_by_nets.values():
        large = [k for k in keys if capacitances[k] >= min_capacitance] or [max(keys, key=capacitances.get)]
        for key in large:
            merged[key] = capacitances[key]
        rank = lambda i: (capacitances[large[i]], -i)      # the larger, then the first in `large`
        best_by_node = {}
        for i, k in enumerate(large):
            for node in (k.net1, k.net2):
                if node not in best_by_node or rank(i) > rank(best_by_node[node]):
                    best_by_node[node] = i
        first_max = max(range(len(large)), key=rank)
        for key in keys:
            if key in merged:
                continue
            near = [best_by_node[n] for n in (key.net1, key.net2) if n in best_by_node]
            merged[large[max(near, key=rank) if near else first_max]] += capacitances[key]
    return merged


def _box(contours):
    """(x0, y0, x1, y1) of every point of the contours, None for none."""
    pts = [p for contour, _ in contours for p in contour]
    if not pts:
        return None
    xs, ys = [p[0] for p in pts], [p[1] for p in pts]
    return min(xs), min(ys), max(xs), max(ys)


def _keeps_all(box, nx, ny, c) -> bool:
    """Every point of the box strictly inside nx x + ny y <= c, by a margin far above the
    rounding of clip's own test: the clip would return each contour as it is."""
    x0, y0, x1, y1 = box
    worst = max(nx * x0, nx * x1) + max(ny * y0, ny * y1) - c
    scale = abs(nx) * max(abs(x0), abs(x1)) + abs(ny) * max(abs(y0), abs(y1)) + abs(c)
    return worst < -CLIP_MARGIN * (scale + 1.0)


CLIP_MARGIN = 1e-9      # relative: rounding in clip's dot products is ~1e-16 of their scale


def _clip_convex(poly, nx, ny, c):
    """The convex polygon cut to nx x + ny y <= c (cd.clip, Sutherland-Hodgman)."""
    return cd.clip(poly, nx, ny, c) if poly else poly


def _bisector(sx, sy, ox, oy):
    """kpex's half-plane of the points nearer to s than to o: nx x + ny y <= c."""
    return ox - sx, oy - sy, (ox * ox + oy * oy - sx * sx - sy * sy) / 2.0


def _cutting_sites(box, rel, xy, index) -> list[int]:
    """Indices of the sites whose bisector with site `index` can cut the site's Voronoi cell
    inside the box (x0, y0, x1, y1): the box, as a convex polygon, is cut by the sites in order
    of their distance from the site (ties: the lower index first), until the next site lies at
    least twice as far as the polygon's farthest vertex (its bisector then holds the whole
    polygon). A site whose half-plane held the polygon when its turn came is left out: the
    polygon only shrinks, so it holds the cell too. Rounding only ever adds a site
    (CLIP_MARGIN), never drops one. rel: the sites relative to the origin, xy the same as an
    (n, 2) array."""
    sx, sy = rel[index]
    x0, y0, x1, y1 = box
    poly = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
    far2 = lambda: max((px - sx) ** 2 + (py - sy) ** 2 for px, py in poly)
    reach2 = far2()
    d2 = (xy[:, 0] - sx) ** 2 + (xy[:, 1] - sy) ** 2
    cutting = []
    for j, d2j in _nearest_first(d2):
        if j == index:
            continue
        if d2j > 4.0 * reach2 * (1.0 + CLIP_MARGIN) + CLIP_MARGIN:
            break
        nx, ny, c = _bisector(sx, sy, *rel[j])
        if _keeps_all(_box([(poly, 1.0)]), nx, ny, c):
            continue
        cutting.append(j)
        poly = _clip_convex(poly, nx, ny, c)
        if len(poly) < 3:
            break
        reach2 = far2()
    return sorted(cutting)


NEAREST_CHUNK = 16      # sites sorted at first: the loop above seldom takes more


def _nearest_first(d2: np.ndarray):
    """(index, d2) of every site in increasing d2, ties in index order: np.argsort(d2,
    kind="stable") as the loop takes it, sorted a chunk at a time (the nearest NEAREST_CHUNK, then
    four times as many, ...). Each chunk holds every site up to its largest value, ties included,
    so the order is the whole sort's; a cell of a large area seldom needs more than the first."""
    n, done, k = len(d2), -np.inf, NEAREST_CHUNK
    while True:
        if k >= n - 1:
            part = np.flatnonzero(d2 > done)
        else:
            top = np.partition(d2, k)[k]
            part = np.flatnonzero((d2 > done) & (d2 <= top))
            done = top
        part = part[np.argsort(d2[part], kind="stable")]
        yield from zip(part.tolist(), d2[part].tolist())
        if k >= n - 1:
            return
        k *= 4


_SITES = {}     # the candidates of the area being cut, relative to its origin: kpex asks for
                # each of them in turn with the same list (Area.parts)


def _relative(sites, origin):
    """(list of (x, y), (n, 2) array) of the sites relative to the origin, kept for the list
    kpex passes for every cell of one area (held by reference, so its id is not reused)."""
    key = (id(sites), origin.x, origin.y)
    hit = _SITES.get("last")
    if hit is None or hit[0] != key or hit[1] is not sites:
        rel = [(s.x - origin.x, s.y - origin.y) for s in sites]
        hit = _SITES["last"] = (key, sites, rel, np.array(rel, dtype=float).reshape(-1, 2))
    return hit[2], hit[3]


def clipped_to_cell(self, sites, index, origin):
    """Area.clipped_to_cell, the same cell up to rounding: kpex clips the area by the bisector
    of the site with every other candidate, in their order (n^2 clips for an area with n
    candidate sites: CS-LD's tank bank spent 1570 of its 1750 s there in issue 39). Here only
    the half-planes that can cut the cell inside the area's bounding box (_cutting_sites) are
    applied, in kpex's order, each skipped while it holds the contours' bounding box; the rest
    hold the cell and the area inside it, so the part is the same point set. Its vertices can
    differ from kpex's in the last bits (a cut kpex makes first and a later one takes away
    moves where the later edge starts)."""
    rel, xy = _relative(sites, origin)
    sx, sy = rel[index]
    contours = self.contours
    box = _box(contours)
    if box is None:
        return cd.Area([])
    for j in _cutting_sites(box, rel, xy, index):
        if not contours:
            break
        nx, ny, c = _bisector(sx, sy, *rel[j])
        if _keeps_all(box, nx, ny, c):
            continue
        contours = [(clipped, sign) for contour, sign in contours
                    if len(clipped := cd.clip(contour, nx, ny, c)) >= 3]
        box = _box(contours)
    return cd.Area(contours)


ORIGINAL = er.merged_small_capacitances
ORIGINAL_CLIPPED_TO_CELL = cd.Area.clipped_to_cell
ORIGINAL_SUMMARIZE = er.ExtractionResults.summarize
SUMMARY_ATTR = "_olta_summary"


def summarize(self):
    """The extraction's summary, computed on the first call only; each call gets a deep copy."""
    if not hasattr(self, SUMMARY_ATTR):
        object.__setattr__(self, SUMMARY_ATTR, ORIGINAL_SUMMARIZE(self))
    return copy.deepcopy(getattr(self, SUMMARY_ATTR))


ORIGINAL_DEVICES_BY_NAME = KLayoutExtractionContext.devices_by_name.func


def _shape_key(sh) -> tuple:
    """A shape by its place: its box corners, then its hull points (database units)."""
    b = sh.box
    return (b.lower_left.x, b.lower_left.y, b.upper_right.x, b.upper_right.y,
            tuple((p.x, p.y) for p in sh.polygon.hull_points), sh.kind)


def _region_key(region) -> tuple:
    return tuple(sorted(_shape_key(sh) for sh in region.shapes))


def _sort_repeated(field, key) -> None:
    """Reorder a protobuf repeated message field in place."""
    items = []
    for x in sorted(field, key=key):
        c = type(x)()
        c.CopyFrom(x)
        items.append(c)
    del field[:]
    field.extend(items)


def _terminal_key(t) -> tuple:
    return t.terminal_id, tuple((r.layer.canonical_layer_name, _region_key(r.region)) for r in t.region_by_layer)


def devices_by_name(self):
    """kpex's devices, each terminal's shapes and the devices themselves in the order of their
    place in the layout, not in the order the LVS extracted them."""
    dd = ORIGINAL_DEVICES_BY_NAME(self)
    for d in dd.values():
        for t in d.terminals:
            for r in t.region_by_layer:
                _sort_repeated(r.region.shapes, _shape_key)
            _sort_repeated(t.region_by_layer, lambda r: (r.layer.canonical_layer_name, _region_key(r.region)))
        _sort_repeated(d.terminals, _terminal_key)
    key = lambda d: (d.device_class_name, tuple(_terminal_key(t) for t in d.terminals))
    return dict(sorted(dd.items(), key=lambda kv: key(kv[1])))


def patch_device_order() -> None:
    prop = cached_property(devices_by_name)
    prop.__set_name__(KLayoutExtractionContext, "devices_by_name")
    KLayoutExtractionContext.devices_by_name = prop


def patch() -> None:
    patch_device_order()
    er.merged_small_capacitances = merged_small_capacitances
    er.ExtractionResults.summarize = summarize
    cd.Area.clipped_to_cell = clipped_to_cell


def main() -> None:
    patch()
    from klayout_pex.__main__ import main as kpex_main
    sys.argv[0] = "kpex"
    kpex_main()


if __name__ == "__main__":
    main()
