"""Same commit, same files: one layout drawn twice is one GDS byte for byte, and the mirror
extracted twice is one full and one reduced netlist byte for byte, whatever Python's string-hash
seed of the process that runs olta.

Held here: every GDS olta writes carries a fixed date (olta.layout.geom.GDS_TIMESTAMP, or zero
where KLayout writes it: olta.verify.pexcut), and every Python child olta starts runs with
PYTHONHASHSEED fixed (olta.tools.python_env; each call site checked with subprocess.run stood
in for). The drawing and the extraction run twice each, in two child processes side by side,
started with two hash seeds. The LVS inside kpex (KLayout) extracts the devices in an order that
can change under load; kpex is handed them in the order of their place in the layout
(olta.verify.kpex_run, 4.) and olta.verify.pexnet orders every element by its nodes, so the
netlists do not depend on it.
"""
import datetime
import os
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from olta import ROOT, brief, tools
from olta.layout.blocks import build
from olta.layout.geom import GDS_TIMESTAMP
from olta.verify import drc, lvs, pex, pexcut

BLOCKS = ("bias_mirror", "cs_ld", "cr_lm")
SEEDS = ("1", "3")                       # the children's hash seeds: two, so olta's own must not matter
OTHER_SEED = "7"                         # this process's seed in the call-site cases: not the fixed one
DATED = (0x0102, 0x0502)                 # GDS record types BGNLIB, BGNSTR: 12 date fields each
DRAW = ("import sys; from pathlib import Path; from olta.layout.blocks import build\n"
        "for b in sys.argv[2:]: build(b, Path(sys.argv[1]))")
EXTRACT = ("import sys; from pathlib import Path; from olta.verify.pex import extract\n"
           "extract(Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3]))")


# ---------------------------------------------------------------- helpers
def gds_dates(path: Path) -> list[tuple[int, ...]]:
    """The date fields (modified, then accessed: year, month, day, hour, minute, second) of every
    BGNLIB and BGNSTR record of a GDS file."""
    data, i, out = Path(path).read_bytes(), 0, []
    while i + 4 <= len(data):
        n, rtype = struct.unpack(">HH", data[i:i + 4])
        if n < 4:
            break
        if rtype in DATED:
            out.append(struct.unpack(">12h", data[i + 4:i + n]))
        i += n
    return out


def fields(t: datetime.datetime) -> tuple[int, ...]:
    """The date fields gdstk writes for t (the year less 1900), modified and accessed alike."""
    return (t.year - 1900, t.month, t.day, t.hour, t.minute, t.second) * 2


def children(code: str, args_per_seed: list[list[str]], side_by_side: bool = True) -> list[str]:
    """Run `python -c code args` once per SEEDS entry, side by side (or one after the other),
    each with its own PYTHONHASHSEED; their output, after every one exited 0."""
    procs, outs = [], []
    for seed, args in zip(SEEDS, args_per_seed):
        procs.append(subprocess.Popen([sys.executable, "-c", code, *args], cwd=ROOT, text=True,
                                      env=dict(os.environ, PYTHONHASHSEED=seed),
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT))
        if not side_by_side:
            outs.append(procs[-1].communicate()[0])
    outs = outs or [p.communicate()[0] for p in procs]
    for seed, p, out in zip(SEEDS, procs, outs):
        assert p.returncode == 0, f"PYTHONHASHSEED={seed}: exit {p.returncode}\n{out[-2000:]}"
    return outs


def first_difference(a: str, b: str) -> str:
    """The first line where two texts part, for a failure message."""
    for n, (x, y) in enumerate(zip(a.splitlines(), b.splitlines()), 1):
        if x != y:
            return f"line {n}: {x!r} against {y!r}"
    return f"{len(a.splitlines())} lines against {len(b.splitlines())}"


# ---------------------------------------------------------------- the env of every Python child
def test_python_env_fixes_seed(monkeypatch):
    monkeypatch.setenv("PYTHONHASHSEED", OTHER_SEED)
    monkeypatch.setenv("OLTA_REPEATABLE_PROBE", "kept")
    env = tools.python_env(PDK="ihp-sg13g2")
    assert tools.HASH_SEED == "0" and env["PYTHONHASHSEED"] == "0"
    assert env["OLTA_REPEATABLE_PROBE"] == "kept" and env["PDK"] == "ihp-sg13g2"
    assert tools.python_env(PYTHONHASHSEED=OTHER_SEED)["PYTHONHASHSEED"] == "0"


class Called(Exception):
    """Raised by the stand-in for subprocess.run once it holds the call's environment."""


@pytest.fixture
def child_env(monkeypatch):
    """subprocess.run replaced by a stand-in that records each call's env and stops the caller;
    this process runs with PYTHONHASHSEED=OTHER_SEED, which a child left to inherit would get."""
    monkeypatch.setenv("PYTHONHASHSEED", OTHER_SEED)
    seen = []

    def run(cmd, *a, **kw):
        seen.append(kw.get("env"))
        raise Called(cmd[0])
    monkeypatch.setattr(subprocess, "run", run)
    return seen


def _kpex(tmp_path, monkeypatch):
    monkeypatch.setattr(pex, "setup", lambda: Path("kpex"))
    pex._kpex(tmp_path / "x.gds", "bias_mirror", tmp_path)


def _kpex_setup(tmp_path, monkeypatch):
    monkeypatch.setattr(pex, "kpex_exe", lambda: tmp_path / "no_kpex")
    monkeypatch.setattr(pex, "find_python312", lambda: Path(sys.executable))
    pex.setup()


def _gds(tmp_path) -> Path:
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")        # no runner starts (subprocess.run is stood in for): drc.run checks only that it exists
    return gds


CALL_SITES = {
    "kpex": _kpex,
    "kpex_reduce": lambda tmp_path, mp: pex._reduce(tmp_path / "raw.spice", ["ind0_LA"]),
    "kpex_setup": _kpex_setup,
    "drc": lambda tmp_path, mp: drc.run(_gds(tmp_path), "x", 1, tmp_path / "run"),
    "lvs": lambda tmp_path, mp: lvs.run_with_cdl(_gds(tmp_path), "x", tmp_path / "x.cdl", tmp_path),
    "python312_probe": lambda tmp_path, mp: tools._minor(sys.executable),
    "brief_collect": lambda tmp_path, mp: brief.collected.__wrapped__("tests/test_brief.py"),
}


@pytest.mark.parametrize("site", CALL_SITES)
def test_call_site_fixes_seed(site, child_env, tmp_path, monkeypatch):
    with pytest.raises(Called):
        CALL_SITES[site](tmp_path, monkeypatch)
    env = child_env[-1]
    assert env is not None, f"{site}: the child inherits this process's PYTHONHASHSEED={OTHER_SEED}"
    assert env["PYTHONHASHSEED"] == tools.HASH_SEED
    if site == "kpex":
        assert env["PDK"] == "ihp-sg13g2"      # the call's own setting kept beside the seed


# ---------------------------------------------------------------- GDS
def test_layout_drawn_twice_same_bytes(tmp_path):
    """Every block drawn in two processes of different hash seeds: the same bytes, dated
    GDS_TIMESTAMP (checked on its own: two drawings within one second match even when dated
    by the clock)."""
    dirs = [tmp_path / f"seed{s}" for s in SEEDS]
    children(DRAW, [[str(d), *BLOCKS] for d in dirs])
    for b in BLOCKS:
        a, c = (d / f"{b}.gds" for d in dirs)
        assert gds_dates(a) and set(gds_dates(a)) == {fields(GDS_TIMESTAMP)}, b
        assert a.read_bytes() == c.read_bytes(), f"{b}: two drawings differ"


def test_cut_layouts_zero_dates(tmp_path):
    """The extraction's cut layouts (pexcut, KLayout's writer): zero dates, the same bytes twice."""
    gds = build("cs_ld", tmp_path)
    out = []
    for k in (1, 2):
        rest, cuts, _ = pexcut.write_rest(gds, "cs_ld", tmp_path / f"rest{k}.gds", ["tank_bank_cs_ld"])
        cells = [pexcut.write_cell(gds, "cs_ld", c, tmp_path / f"ind{c.index}_{k}.gds", f"cs_ld_ind{c.index}")
                 for c in cuts]
        out.append([rest, *cells])
    assert len(out[0]) == 2                              # the rest and cs_ld's one spiral
    for a, c in zip(*out):
        assert gds_dates(a) and set(gds_dates(a)) == {(0,) * 12}, a.name
        assert a.read_bytes() == c.read_bytes(), a.name


def test_drc_batch_dated(tmp_path):
    gds = build("bias_mirror", tmp_path)
    out = tmp_path / "batch.gds"
    drc.write_batch({"m": (gds, "bias_mirror")}, out)
    assert gds_dates(out) and set(gds_dates(out)) == {fields(GDS_TIMESTAMP)}


# ---------------------------------------------------------------- extraction
def test_extraction_twice_same_netlists(tmp_path):
    """The mirror extracted twice, side by side, in processes of hash seeds 1 and 3, each into
    its own run folder, so nothing one wrote answers the other: the full and the reduced
    netlists agree byte for byte. Side by side is where the LVS inside kpex changed its device
    order (one pair in the CI run at 1fbbcb2; before olta.verify.kpex_run's item 4: 1 of 24
    with eight at a time on two cores, none of 24 after it in issue 38)."""
    pex.setup()
    gds = build("bias_mirror", tmp_path)
    runs = [tmp_path / f"run_seed{s}" for s in SEEDS]
    children(EXTRACT, [[str(gds), "bias_mirror", str(r)] for r in runs])
    for name in ("bias_mirror_ext.sp", "bias_mirror_red.sp"):
        a, b = ((r / name).read_text() for r in runs)
        assert a == b, f"{name}: {first_difference(a, b)}"


# ---------------------------------------------------------------- LVS numbering
BANK = "tank_bank_cs_ld"


def bank_kpex(net_ids: list[int], order_seed: int) -> str:
    """A made-up kpex netlist of the CS-LD bank's switches: bit i's 2^i units of two fingers on
    an unlabelled switch node `$<net_ids[i]>`, with one R and one C on it; the device lines in
    an order shuffled by `order_seed` and numbered in that order, as the LVS inside kpex may."""
    import random
    fingers = []
    for i, nid in enumerate(net_ids):
        for u in range(2 ** i):
            for f in range(2):                       # two fingers sharing the unit's drain
                fingers.append(f"\\${nid}.P{u}.nSD b{i}.P{2 * u + f}.GatPoly vss.P{100 * i + 2 * u + f}.nSD vss "
                               "sg13_lv_nmos w=5.16e-06 l=1.3e-07")
    random.Random(order_seed).shuffle(fingers)
    lines = [".SUBCKT tank_bank_cs_ld out vss b0 b1 b2 b3 b4 b5"]
    lines += [f"X${k} {f}" for k, f in enumerate(fingers, 1)]
    for i, nid in enumerate(net_ids):
        lines += [f"Rext_{i} \\${nid}.P0.nSD \\${nid}.$1.Metal1 {1.5 + i}",
                  f"Cext_{i} \\${nid}.$1.Metal1 vss {0.5 + i}f"]
    return "\n".join(lines + [".ENDS tank_bank_cs_ld", ""])


def test_lvs_numbering_leaves_the_converted_netlist(tmp_path):
    """Two kpex netlists of one layout that differ only where the LVS inside kpex numbers
    (device order and names, unlabelled net numbers) convert to one netlist byte for byte, its
    switch nodes named after the schematic's s0..s5; one whose bit-2 node carries another R
    converts to another netlist."""
    from olta.verify.pexnet import KpexNetlist, convert
    texts = []
    for k, (ids, seed) in enumerate((([8, 9, 10, 11, 12, 13], 1), ([40, 7, 22, 5, 31, 17], 2))):
        p = tmp_path / f"k{k}.spice"
        p.write_text(bank_kpex(ids, seed))
        texts.append(convert(KpexNetlist.read(p), BANK, []))
    assert texts[0] == texts[1], first_difference(*texts)
    for i in range(6):
        assert f"\nxs{i} s{i}_" in texts[0] and f"\nRext_{i} s{i}_P0_nSD s{i}__1_Metal1 " in texts[0]
    assert "$" not in texts[0]
    other = tmp_path / "other.spice"
    other.write_text(bank_kpex([8, 9, 10, 11, 12, 13], 1).replace("Rext_2 \\$10.P0.nSD \\$10.$1.Metal1 3.5",
                                                                  "Rext_2 \\$10.P0.nSD \\$10.$1.Metal1 9.5"))
    assert "9.5" in other.read_text() and convert(KpexNetlist.read(other), BANK, []) != texts[0]


def test_a_renamed_net_that_meets_a_label_fails(tmp_path):
    """Bit 2's switch node labelled `s5` in the layout (a wrong label) and bit 5's left
    unlabelled: renaming bit 5's net after the schematic would give two nets one name, which
    the conversion refuses."""
    from olta import OltaError
    from olta.verify.pexnet import KpexNetlist, convert
    p = tmp_path / "k.spice"
    p.write_text(bank_kpex([8, 9, 10, 11, 12, 13], 1).replace("\\$10.", "s5."))
    with pytest.raises(OltaError, match="both named s5"):
        convert(KpexNetlist.read(p), BANK, [])
