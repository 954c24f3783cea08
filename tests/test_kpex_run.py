"""olta.verify.kpex_run: klayout-pex with its summary computed once, its small-capacitance merge
made linear and its Voronoi clipping limited to the half-planes that can cut each cell. The
merge must leave kpex's results as they are and the clipping each cell's area within rounding:
both against kpex's own functions on made-up inputs full of ties (a copy with one of them
broken is seen). The whole run against kpex's own command on a real layout (the mirror) is
olta.validate's kpex_launcher row (olta.verify.kpex_check); its comparisons are held here on
made-up netlists."""
import subprocess
import sys
from pathlib import Path

from olta.tools import python_env
from olta.verify import pex

KPEX_PY = str(pex.KPEX_VENV / "bin" / "python")

# run by the kpex venv's Python: kpex's merge against ours on random capacitances (fixed seed,
# by count) with many equal values, so the first-among-equals choice is exercised
MERGE_CHECK = r"""
import random, sys
sys.path.insert(0, sys.argv[1])
import kpex_run as K
er = K.er
rng = random.Random(5)
for trial in range(400):
    nets = ["a", "b", "c", "vss"][:rng.randint(2, 4)]
    nodes = {f"{n}_P{i}_M{j}": n for n in nets for i in range(rng.randint(1, 6)) for j in range(2)}
    names = list(nodes) + nets
    caps = {}
    for _ in range(rng.randint(1, 80)):
        a, b = rng.sample(names, 2)
        caps[er.NetCoupleKey(a, b).normed()] = rng.choice([5e-4, 2e-3, 2e-3, 1e-4, rng.random() * 0.01, 3e-3])
    want, got = K.ORIGINAL(caps, nodes, 1e-3), K.merged_small_capacitances(caps, nodes, 1e-3)
    if list(want.items()) != list(got.items()):
        sys.exit(f"trial {trial}: differs")
print("merge agrees: 400 trials")
"""


def _check(script: str, where: Path) -> subprocess.CompletedProcess:
    """Run a check script in the kpex venv's Python with kpex_run imported from `where`."""
    pex.setup()
    return subprocess.run([KPEX_PY, "-c", script, str(where)], capture_output=True, text=True, env=python_env())


def test_merge_is_kpex_own_on_made_up_ties():
    r = _check(MERGE_CHECK, pex.KPEX_RUN.parent)
    assert r.returncode == 0 and "merge agrees: 400 trials" in r.stdout, r.stdout + r.stderr


def _broken_copy(tmp_path: Path, line: str, broken: str, script: str) -> str:
    """Run a check script against a copy of kpex_run with one line broken; its output after it
    failed (the line must occur once in kpex_run, so the break cannot miss)."""
    pex.setup()
    src = pex.KPEX_RUN.read_text()
    assert src.count(line) == 1, line
    head = ("# DELIBERATE TEST BUG, written by tests/test_kpex_run.py: one line of olta's kpex_run\n"
            f"# changed so the check run against this copy must fail: {line!r} -> {broken!r}\n")
    (tmp_path / "kpex_run.py").write_text(head + src.replace(line, broken))
    r = _check(script, tmp_path)
    assert r.returncode != 0, r.stdout + r.stderr
    return r.stdout + r.stderr


def test_a_broken_merge_is_seen(tmp_path):
    """The check above fails a copy of kpex_run whose merge keeps the last of equal capacitances
    instead of the first (one sign changed)."""
    first = "rank = lambda i: (capacitances[large[i]], -i)"
    assert "differs" in _broken_copy(tmp_path, first, first.replace("-i)", "i)"), MERGE_CHECK)


# test_whole_run_is_kpex_own_on_the_mirror: moved to olta.validate (kpex_launcher/bias_mirror), run by make validate; CI holds its digest (tests/test_validation.py)

# a made-up kpex SPICE netlist: two devices (one continued on a + line), R and C on
# device-terminal nodes numbered by the device order
MADE_UP = ["* Date: now", ".subckt m a b vss", "X$1 a.P1.GatPoly b vss vss sg13_lv_nmos", "+ w=1u l=0.13u",
           "X$2 b.P2.GatPoly a vss vss sg13_lv_nmos w=2u l=0.13u", "R1 a a.P1.GatPoly 5.5",
           "C1 b.P2.GatPoly vss 1e-16", ".ends m"]
# the same netlist with its devices in the other order and numbered by it
REORDERED = ["* Date: now", ".subckt m a b vss", "X$1 b.P1.GatPoly a vss vss sg13_lv_nmos w=2u l=0.13u",
             "X$2 a.P2.GatPoly b vss vss sg13_lv_nmos", "+ w=1u l=0.13u", "R1 a a.P2.GatPoly 5.5",
             "C1 b.P1.GatPoly vss 1e-16", ".ends m"]


def test_renamed_leaves_only_what_a_device_order_does_not_move():
    """kpex_check.renamed: the made-up netlist and its devices reordered (names and terminal
    node numbers moved) agree; one value, one node or one device line changed, or a line
    removed, is seen."""
    from olta.verify.kpex_check import renamed
    assert renamed(MADE_UP) == renamed(REORDERED)
    for broken in ([ln.replace("5.5", "5.6") for ln in MADE_UP], [ln.replace("C1 b.", "C1 a.") for ln in MADE_UP],
                   [ln.replace("w=2u", "w=3u") for ln in MADE_UP], MADE_UP[:-2] + MADE_UP[-1:]):
        assert renamed(broken) != renamed(REORDERED)


def test_device_lines_apart_holds_all_but_the_device_order_and_names():
    """kpex_check.device_lines_apart and compare: the made-up netlist with its device lines
    swapped and renamed (their nodes kept) agrees; a device on another node, or an R or C
    renumbered (what the LVS's device order moves), is seen; so is a CSV line changed or removed."""
    from olta.verify.kpex_check import compare, device_lines_apart
    swapped = MADE_UP[:2] + ["X$9 b.P2.GatPoly a vss vss sg13_lv_nmos w=2u l=0.13u",
                             "X$8 a.P1.GatPoly b vss vss sg13_lv_nmos", "+ w=1u l=0.13u"] + MADE_UP[5:]
    assert device_lines_apart(MADE_UP) == device_lines_apart(swapped)
    assert device_lines_apart(MADE_UP) != device_lines_apart([ln.replace("X$2 b.P2.GatPoly a", "X$2 b.P2.GatPoly b")
                                                              for ln in MADE_UP])
    assert device_lines_apart(MADE_UP) != device_lines_apart(REORDERED)
    csv = ["a,b,1e-16", "b,vss,2e-16"]
    run = lambda spice, c=csv: {"spice": spice, "csv": c}
    assert compare(run(REORDERED), run(MADE_UP), run(swapped)) == []
    assert any("SPICE netlist's" in p for p in compare(run(MADE_UP), run(MADE_UP), run(REORDERED)))
    assert any("without element names" in p for p in compare(run([ln.replace("5.5", "5.6") for ln in MADE_UP]),
                                                             run(MADE_UP), run(MADE_UP)))
    for other in (["a,b,1e-16", "b,vss,3e-16"], csv[:1]):
        assert any("CSV netlist" in p for p in compare(run(MADE_UP), run(MADE_UP), run(MADE_UP, other)))
    assert compare(run(MADE_UP), run([], []), run(MADE_UP)), "an empty netlist passed"


# run by the kpex venv's Python: devices_by_name on made-up devices given in two orders (and
# each device's terminals, regions and shapes reversed) gives one order
ORDER_CHECK = r"""
import sys
sys.path.insert(0, sys.argv[1])
import kpex_run as K
from klayout_pex_protobuf.kpex.layout import device_pb2


def device(name, x):
    d = device_pb2.Device(device_name=name, device_class_name="sg13_lv_nmos")
    for tid, tname in enumerate("SGDB"):
        t = d.terminals.add(terminal_id=tid, name=tname, net_name=f"n{tid}")
        for lname in ("Metal1", "GatPoly"):
            r = t.region_by_layer.add()
            r.layer.canonical_layer_name = lname
            for k in range(2):
                sh = r.region.shapes.add()
                sh.box.lower_left.x, sh.box.lower_left.y = x + 10 * tid + k, k
                sh.box.upper_right.x, sh.box.upper_right.y = x + 10 * tid + k + 5, k + 5
    return d


def reversed_inside(d):
    for t in d.terminals:
        for r in t.region_by_layer:
            K._sort_repeated(r.region.shapes, lambda s: -s.box.lower_left.x)
        K._sort_repeated(t.region_by_layer, lambda r: r.layer.canonical_layer_name[::-1])
    K._sort_repeated(d.terminals, lambda t: -t.terminal_id)
    return d


class Ctx:
    pass


def run(devs):
    K.ORIGINAL_DEVICES_BY_NAME = lambda self: {d.device_name: d for d in devs}
    out = K.devices_by_name(Ctx())
    return [(d.device_name, d.SerializeToString()) for d in out.values()]


a = run([device("$1", 0), device("$2", 100), device("$3", 50)])
b = run([reversed_inside(device("$3", 50)), reversed_inside(device("$2", 100)), reversed_inside(device("$1", 0))])
if [n for n, _ in a] != ["$1", "$3", "$2"]:
    sys.exit(f"not in the order of their place: {[n for n, _ in a]}")
if a != b:
    sys.exit("differs with the input order")
print("device order agrees")
"""


def test_device_order_is_the_layout_order():
    r = _check(ORDER_CHECK, pex.KPEX_RUN.parent)
    assert r.returncode == 0 and "device order agrees" in r.stdout, r.stdout + r.stderr


def test_a_device_order_left_to_the_lvs_is_seen(tmp_path):
    """A copy of kpex_run whose devices_by_name keeps the LVS order fails the check above."""
    keep = "return dict(sorted(dd.items(), key=lambda kv: key(kv[1])))"
    assert "not in the order" in _broken_copy(tmp_path, keep, "return dd", ORDER_CHECK)


# run by the kpex venv's Python: kpex's Voronoi clipping of an area against ours, random areas
# (rectangles and L shapes) and sites (random, on a grid: bisectors through vertices, and many:
# up to 400, where ours applies a few of the n half-planes): the part of each site, by its area,
# within AREA_TOL of the area's whole (ours may differ from kpex's in the last bits of a vertex)
CLIP_CHECK = r"""
import random, sys
sys.path.insert(0, sys.argv[1])
import kpex_run as K
cd = K.cd
AREA_TOL = 1e-9
class Origin:
    def __init__(self, x, y):
        self.x, self.y = x, y
rng = random.Random(3)
n = 0
for trial in range(240):
    polys = []
    for _ in range(rng.randint(1, 4)):
        x0, y0, w, h = rng.randint(-5000, 5000), rng.randint(-5000, 5000), rng.randint(10, 4000), rng.randint(10, 4000)
        pts = [(x0, y0), (x0 + w, y0), (x0 + w, y0 + h), (x0, y0 + h)]
        if rng.random() < 0.3:
            pts = [(x0, y0), (x0 + w, y0), (x0 + w, y0 + h // 2), (x0 + w // 2, y0 + h // 2), (x0 + w // 2, y0 + h), (x0, y0 + h)]
        polys.append((pts, 1.0))
    area = cd.Area(polys)
    whole = sum(abs(cd.signed_area(p)) for p, _ in polys)
    sites = [cd.NodeSite(rng.uniform(-8000, 8000), rng.uniform(-8000, 8000), f"n{k}") for k in range(rng.randint(2, 40))]
    if rng.random() < 0.3:
        sites = [cd.NodeSite(float(500 * (k % 6)), float(500 * (k // 6)), f"g{k}") for k in range(rng.randint(2, 30))]
    if trial >= 200:
        sites = [cd.NodeSite(float(250 * (k % 20) - 2500), float(250 * (k // 20) - 2500), f"m{k}") for k in range(400)]
        sites = sites[:rng.randint(100, 400)] + [cd.NodeSite(rng.uniform(-6000, 6000), rng.uniform(-6000, 6000), f"r{k}") for k in range(40)]
    o = Origin(rng.randint(-10, 10), rng.randint(-10, 10))
    for i in range(len(sites)):
        want = K.ORIGINAL_CLIPPED_TO_CELL(area, sites, i, o).area()
        got = K.clipped_to_cell(area, sites, i, o).area()
        if abs(want - got) > AREA_TOL * whole:
            sys.exit(f"trial {trial} site {i}: differs: {got} against {want} of {whole}")
        n += 1
print(f"clipping agrees: {n} cells")
"""


def test_clipping_is_kpex_own_on_made_up_areas():
    r = _check(CLIP_CHECK, pex.KPEX_RUN.parent)
    assert r.returncode == 0 and "clipping agrees" in r.stdout, r.stdout + r.stderr


def test_a_clipping_that_skips_too_much_is_seen(tmp_path):
    """A copy of kpex_run whose skip test lets through a half-plane that cuts the box fails the
    check above."""
    test = "return worst < -CLIP_MARGIN * (scale + 1.0)"
    assert "differs" in _broken_copy(tmp_path, test, "return worst < 0.5 * abs(c)", CLIP_CHECK)


def test_a_clipping_that_stops_too_near_is_seen(tmp_path):
    """A copy of kpex_run that stops taking sites at the polygon's reach instead of twice it
    (it misses bisectors that cut the cell) fails the check above."""
    stop = "if d2j > 4.0 * reach2 * (1.0 + CLIP_MARGIN) + CLIP_MARGIN:"
    assert "differs" in _broken_copy(tmp_path, stop, stop.replace("4.0 * reach2", "1.0 * reach2"), CLIP_CHECK)



# run by the kpex venv's Python: the chunked order of _cutting_sites (_nearest_first) against
# the whole stable sort, on made-up squared distances full of ties (grid sites), fixed seed
NEAREST_CHECK = r"""
import random, sys
sys.path.insert(0, sys.argv[1])
import numpy as np
import kpex_run as K
rng = random.Random(9)
for trial in range(400):
    n = rng.choice([1, 2, 15, 16, 17, 18, 70, 300, 2000])
    if trial % 2:
        d2 = np.array([float(rng.randint(0, 12) ** 2 + rng.randint(0, 12) ** 2) for _ in range(n)])
    else:
        d2 = np.array([rng.uniform(0, 1e6) for _ in range(n)])
    want = np.argsort(d2, kind="stable").tolist()
    got = [j for j, _ in K._nearest_first(d2)]
    vals = [v for _, v in K._nearest_first(d2)]
    if got != want or vals != d2[want].tolist():
        sys.exit(f"trial {trial} (n {n}): differs")
print("nearest-first agrees: 400 trials")
"""


def test_nearest_first_is_the_stable_sort():
    r = _check(NEAREST_CHECK, pex.KPEX_RUN.parent)
    assert r.returncode == 0 and "nearest-first agrees: 400 trials" in r.stdout, r.stdout + r.stderr


def test_a_chunk_that_drops_a_tie_is_seen(tmp_path):
    """A copy of kpex_run whose chunks stop below their largest value (a tie at the edge of a
    chunk lost) fails the check above."""
    line = "part = np.flatnonzero((d2 > done) & (d2 <= top))"
    assert "differs" in _broken_copy(tmp_path, line, "part = np.flatnonzero((d2 > done) & (d2 < top))", NEAREST_CHECK)
