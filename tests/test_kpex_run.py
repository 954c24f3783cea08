"""olta.verify.kpex_run: klayout-pex with its summary computed once, its small-capacitance merge
made linear and its Voronoi clipping limited to the half-planes that can cut each cell. The
merge must leave kpex's results as they are and the clipping each cell's area within rounding:
both against kpex's own functions on made-up inputs full of ties (a copy with one of them
broken is seen), and the whole run against kpex's own command on a real layout (the mirror:
every netlist line but kpex's date the same)."""
import re
import subprocess
import sys
from pathlib import Path

from olta import cost
from olta.layout.blocks import build
from olta.tools import python_env
from olta.verify import pex, pexcut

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


def _kpex_netlists(cmd_head: list[str], gds: Path, out: Path) -> dict[str, list[str]]:
    env = python_env(PDK="ihp-sg13g2")
    cmd = [*cmd_head, "extract", *pex.KPEX_ARGS, "--gds", str(gds), "--cell", "bias_mirror",
           "--threads", "1", "--out-dir", str(out)]
    r = subprocess.run(cmd, capture_output=True, text=True, env=env)
    cost.record("kpex")         # a kpex extraction this test starts itself, not through olta.verify.pex
    assert r.returncode == 0, (r.stdout + r.stderr)[-1500:]
    files = {ext: sorted(out.glob(f"*/bias_mirror_k25d_pex_netlist.{ext}")) for ext in ("spice", "csv")}
    assert all(len(f) == 1 for f in files.values()), files
    # kpex writes the time of the run into one comment line
    return {ext: [ln for ln in f[0].read_text().splitlines() if "Date:" not in ln] for ext, f in files.items()}


# kpex's own command with kpex_run's item 4 alone (devices in the order of their place)
OWN_ORDERED = ("import sys\nsys.path.insert(0, sys.argv.pop(1))\nimport kpex_run as K\n"
               "K.patch_device_order()\nfrom klayout_pex.__main__ import main\nsys.argv[0] = 'kpex'\nmain()")


def renamed(lines: list[str]) -> list[str]:
    """A netlist with its element names and device-terminal node numbers taken out, its
    statements sorted: what stays when only devices are reordered (kpex numbers its R and C
    in the order of their nodes)."""
    text = re.sub(r"\n\+", " ", "\n".join(lines))
    return sorted(re.sub(r"\.P\d+\.", ".P.", re.sub(r"^([XRC])\S* ", r"\1 ", s)) for s in text.splitlines())


def device_lines_apart(lines: list[str]) -> tuple[list[str], list[str]]:
    """A kpex SPICE netlist as its statements but the devices, in order, and its device
    statements without their names, sorted: kpex writes the devices in the order, and under the
    names, the LVS inside it extracted them in, which can change under load (kpex_run, 4.); their
    nodes do not."""
    text = re.sub(r"\n\+", " ", "\n".join(lines))
    st = text.splitlines()
    return ([x for x in st if not x.startswith("X")],
            sorted(re.sub(r"^X\S* ", "X ", x) for x in st if x.startswith("X")))


def test_whole_run_is_kpex_own_on_the_mirror(tmp_path):
    """The mirror's layout as olta extracts it, through kpex's own command with kpex_run's item 4
    alone and through kpex_run: the same CSV netlist line for line and the same SPICE netlist
    but for the order and names of its device lines (items 1-3 change no result; the LVS's
    device order is not held: the CI run at d642172 saw it change). Against kpex's own command:
    the same netlist once device names and the numbers of device-terminal nodes are taken out
    (item 4 only reorders)."""
    pex.setup()
    rest, _, _ = pexcut.write_rest(build("bias_mirror", tmp_path), "bias_mirror", tmp_path / "bias_mirror_rest.gds")
    heads = {"own": [str(pex.kpex_exe())], "ordered": [KPEX_PY, "-c", OWN_ORDERED, str(pex.KPEX_RUN.parent)],
             "ours": [KPEX_PY, str(pex.KPEX_RUN)]}
    # the three runs side by side (each its own folder and process; one thread each)
    from conftest import JOBS
    from olta.spice import parallel
    own, ordered, ours = parallel(lambda k: _kpex_netlists(heads[k], rest, tmp_path / k), list(heads), JOBS)
    assert ordered["spice"] and ordered["csv"] == ours["csv"]
    assert device_lines_apart(ordered["spice"]) == device_lines_apart(ours["spice"])
    assert renamed(own["spice"]) == renamed(ours["spice"])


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
    stop = "if d2[j] > 4.0 * reach2 * (1.0 + CLIP_MARGIN) + CLIP_MARGIN:"
    assert "differs" in _broken_copy(tmp_path, stop, stop.replace("4.0 * reach2", "1.0 * reach2"), CLIP_CHECK)


