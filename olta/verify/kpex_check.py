"""kpex_run's whole run against kpex's own command on a real layout (olta.validate's
kpex_launcher row): the layout as olta extracts it (pexcut.write_rest) through three command
lines, each its own folder and process, one thread each:

- own: kpex's own command (`kpex`);
- ordered: kpex's own command with kpex_run's item 4 alone (devices in the order of their place);
- ours: kpex_run, as olta.verify.pex runs it.

ordered and ours give the same CSV netlist line for line and the same SPICE netlist but for the
order and names of its device lines (items 1-3 change no result; the LVS's device order is not
held: the CI run at d642172 saw it change); own and ours the same SPICE netlist once device
names and the numbers of device-terminal nodes are taken out (item 4 only reorders).
tests/test_kpex_run.py holds the comparisons (renamed, device_lines_apart) on made-up netlists."""
import re
import shutil
import subprocess
import time
from pathlib import Path

from .. import OltaError, cost
from ..tools import python_env
from . import pex, pexcut

# kpex's own command with kpex_run's item 4 alone (devices in the order of their place)
OWN_ORDERED = ("import sys\nsys.path.insert(0, sys.argv.pop(1))\nimport kpex_run as K\n"
               "K.patch_device_order()\nfrom klayout_pex.__main__ import main\nsys.argv[0] = 'kpex'\nmain()")
RUNS = ("own", "ordered", "ours")


def command_heads() -> dict[str, list[str]]:
    """The three command lines up to kpex's own arguments (RUNS)."""
    py = str(pex.KPEX_VENV / "bin" / "python")
    return {"own": [str(pex.kpex_exe())], "ordered": [py, "-c", OWN_ORDERED, str(pex.KPEX_RUN.parent)],
            "ours": [py, str(pex.KPEX_RUN)]}


def kpex_netlists(cmd_head: list[str], gds: Path, cell: str, out: Path) -> dict[str, list[str]]:
    """One kpex run of `cell` in `gds` into `out`: its SPICE and CSV netlists as lines, without
    the line that holds the run's date. A failed run, or not one netlist of each kind, is an
    OltaError."""
    cmd = [*cmd_head, "extract", *pex.KPEX_ARGS, "--gds", str(gds), "--cell", cell,
           "--threads", "1", "--out-dir", str(out)]
    r = subprocess.run(cmd, capture_output=True, text=True, env=python_env(PDK="ihp-sg13g2"))
    cost.record("kpex")         # a kpex run started here, not through olta.verify.pex
    if r.returncode:
        raise OltaError(f"kpex ({' '.join(cmd_head[:2])}...) failed on {gds} (exit {r.returncode}): "
                        f"{' '.join((r.stdout + r.stderr)[-300:].split())}")
    files = {ext: sorted(out.glob(f"*/{cell}_k25d_pex_netlist.{ext}")) for ext in ("spice", "csv")}
    if not all(len(f) == 1 for f in files.values()):
        raise OltaError(f"kpex run in {out}: expected one SPICE and one CSV netlist, found {files}")
    # kpex writes the time of the run into one comment line
    return {ext: [ln for ln in f[0].read_text().splitlines() if "Date:" not in ln] for ext, f in files.items()}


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


def _first_difference(a: list[str], b: list[str]) -> str:
    i = next((k for k, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    at = lambda xs: xs[i][:60] if i < len(xs) else "(none)"
    return f"{len(a)} against {len(b)} lines, first difference at {i + 1}: {at(a)!r} / {at(b)!r}"


def compare(own: dict, ordered: dict, ours: dict) -> list[str]:
    """The module docstring's three agreements on the three runs' netlists: one line per one
    that does not hold (an empty netlist is one)."""
    out = []
    if not ordered["spice"] or not ordered["csv"]:
        out.append("kpex's own command with item 4 wrote an empty netlist")
    if ordered["csv"] != ours["csv"]:
        out.append("CSV netlist, kpex's own with item 4 against kpex_run: "
                   + _first_difference(ordered["csv"], ours["csv"]))
    for part, a, b in zip(("statements but the devices", "device statements without names"),
                          device_lines_apart(ordered["spice"]), device_lines_apart(ours["spice"])):
        if a != b:
            out.append(f"SPICE netlist's {part}, kpex's own with item 4 against kpex_run: {_first_difference(a, b)}")
    if renamed(own["spice"]) != renamed(ours["spice"]):
        out.append("SPICE netlist without element names and terminal numbers, kpex's own against kpex_run: "
                   + _first_difference(renamed(own["spice"]), renamed(ours["spice"])))
    return out


def whole_run(block: str, work: Path, jobs: int) -> tuple[list[str], str]:
    """The three runs on `block`'s layout drawn now (into `work`, emptied first), side by side
    (`jobs` at a time): (problems, one line of what was compared and each run's wall time)."""
    from ..layout.blocks import build
    from ..spice import parallel
    pex.setup()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    rest, _, _ = pexcut.write_rest(build(block, work), block, work / f"{block}_rest.gds")
    heads = command_heads()

    def one(k):
        t0 = time.time()
        return kpex_netlists(heads[k], rest, block, work / k), time.time() - t0
    got = dict(zip(RUNS, parallel(one, list(RUNS), jobs, f"kpex's three runs on {block}")))
    nets = {k: v[0] for k, v in got.items()}
    line = (f"the three agreements hold on {len(nets['ours']['csv'])} CSV lines and "
            f"{len(device_lines_apart(nets['ours']['spice'])[1])} devices; wall time "
            + ", ".join(f"{k} {got[k][1]:.0f} s" for k in RUNS))
    return compare(nets["own"], nets["ordered"], nets["ours"]), line
