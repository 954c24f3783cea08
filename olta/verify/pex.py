"""Parasitic extraction with klayout-pex (kpex), 2.5D engine, RC mode.

API
  setup() -> Path               the kpex executable in /work/main/.venv-kpex (Python 3.12)
  run(block) -> Path            extract the block's layout, drawn now into build/layout/<block>.gds
                                (never a stale file), into build/pex/<block>/; returns the
                                reduced netlist build/pex/<block>/<block>_red.sp (what the benches get)
  netlist_for(block) -> str     that netlist, for olta.benches.Setup(dut_netlist=...)
  full_netlist_for(block) -> str  the converted netlist before olta's reduction (<block>_ext.sp)
  extract(gds, block, run_dir) -> Extraction   the same for any GDS (a planted fault's copy)

Stages: cut -> sub-blocks (their own extraction, compacted) -> kpex -> kpex's own reduction
(0.1 ps TICER) -> sub-block port check -> inductor match and kit LVS -> conversion (olta.verify.pexnet: fingers merged into drawn instances; the "full" netlist) ->
olta.verify.pexreduce (instances merged into the schematic's m= devices, RC nodes eliminated;
the "reduced" netlist every post-layout bench runs on). tests/test_reduce.py holds every
figure of the reduced netlist against the full one at tt. kpex's netlist, before and after
its reduction, is read only if whole, every line parses and it holds R and C
(pexnet.KpexNetlist.read), else one OltaError line naming the file. kpex and its reduction
run with Python's string-hash seed fixed (olta.tools.python_env), with its devices in the
order of their place in the layout, not the order the LVS inside it extracted them in, which
can change under load (olta.verify.kpex_run, 4.); the conversion orders every element by its
nodes. The mirror extracted twice side by side gives the same full and reduced netlists byte
for byte (tests/test_repeatable.py).

The inductor: kpex 0.6.12 cannot extract it (olta.verify.pexcut), so the layout is
cut at each IND marker; the rest is extracted with the lead ends as ports ind<k>_LA/LB,
each cut is matched to its schematic inductor by the nets its ports land on in the
extracted netlist (a pin, or a transistor terminal through the finger assignment; the
kit LVS of the cut against each candidate decides where nets leave a choice; anything
but one one-to-one assignment fails), the inductor cell alone goes through the kit LVS
deck for its W/S/D/NR_R, and the geometry-tied pi model (olta.passives) is stitched in
between the two lead-end nodes.
The kit deck's D is the inner diameter; the model takes the outer one:
d_out = D + 2 nr w + 2 (nr-1) s.

Sub-blocks drawn as child cells of their own (each LNA's tank bank, tank_bank_<lna>): a flat
kpex of an LNA with its bank's 63 MIM cells and their via grids took 951 s (CS-LD) and
1225 s (CR-LM) in an earlier attempt, against 50-139 s without. So the bank's cell is cut out
(olta.verify.pexcut), its pins becoming ports <pin>_sb<k> of the rest, which is extracted as
above; the bank is extracted on its own (run(<bank>), cached by its own stamp) after a check
that the LNA's cell is the bank block's own layout (pexcut.differences), its MIM cells merged
into the schematic's m= devices and reduced (olta.verify.pexmim.compact), and inlined in the
LNA's subcircuit as its schematic instance (pexnet.inline_subckt: devices Xbank.<name> as the
schematic's xbank.<name>, nodes bank_<node>) on the port nodes. Each port must land on the
net the schematic instance puts that pin on (by pin or finger assignment, as the inductor
ports: port_nets), else the extraction fails. The schematic side of the rest's finger
assignment leaves the bank's devices out (the bank holds its own LVS). Not extracted: the
coupling between the bank's shapes and the LNA's wires over and beside it. The LNA's stamp
holds each cut sub-block's stamp and the merge and reduction code, so a changed bank
re-extracts the LNA.

Kept from kpex: every MOS finger (sg13_lv_nmos/pmos, w/l/as/ad/ps/pd, rfmode=1 added),
MIM caps and rppd as kit devices (--blackbox true), all Cext_*/Rext_*. Substrate:
caps to the substrate land on vss (the p-substrate is tied to vss by the ptap rings;
its own resistance is not modelled). The nwells are ideal (kpex has no sheet
resistance for them).

Gate resistance, counted once (issue 27): the kit's rfmode=1 PSP model holds the gate
electrode's R (RSHG over the fingers and RGO, 40 ohm per instance whatever its size: an ngspice
`show` of one 10-finger 20 um x 0.13 um instance at tt gives rg = 45.5 ohm), and kpex extracts
the same poly again from the contacts to each finger. The model's is kept, being the kit's
RF-measured figure, and the conversion shorts kpex's gate poly into each drawn instance's gate
node (olta.verify.pexnet.gate_poly); the poly contacts and the metal beyond stay, the layout's
own access. Before, both were counted: on CS-LD's layout at 613123f the change lowered the
extracted NF at ss/85 C/1.08 V from 3.948 to 3.916 dB (a probe, one run each).
"""
import contextlib
import fcntl
import hashlib
import itertools
import json
import os
import subprocess
import tempfile
import threading
import time
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, ROOT, OltaError, cost
from ..netlist import BLOCK_NAMES, Device, parse
from ..passives import SpiralGeometry, geometry_of, inductor_subckt
from ..tools import find_python312, python_env
from . import pexcut, pexmim, pexreduce
from .cdl import element_line
from .pexnet import MOS, KpexNetlist, assign_fingers, components, convert, net_names, net_of, schematic_mos

KPEX_VENV = ROOT / ".venv-kpex"
KPEX_PKG = "klayout-pex==0.6.12"       # the version whose limits this module is built around
TICER_TAU = "0.1p"
KPEX_ARGS = ["--pdk", "ihp-sg13g2", "--2.5D", "--mode", "RC", "--blackbox", "true",
             "--log-level", "warning", "--cache-lvs", "false"]


def kpex_exe() -> Path:
    return KPEX_VENV / "bin" / "kpex"


def setup() -> Path:
    """Create the Python 3.12 venv with klayout-pex (idempotent); the interpreter is found
    by olta.tools.find_python312."""
    exe = kpex_exe()
    if exe.is_file():
        return exe
    py312 = find_python312()
    py = KPEX_VENV / "bin" / "python"
    for cmd in ([str(py312), "-m", "venv", str(KPEX_VENV)],
                [str(py), "-m", "pip", "install", "-q", "uv"],
                [str(KPEX_VENV / "bin" / "uv"), "pip", "install", "-q", "--python", str(py), KPEX_PKG]):
        r = subprocess.run(cmd, capture_output=True, text=True, env=python_env())
        if r.returncode:
            raise OltaError(f"kpex setup failed: {' '.join(cmd)}\n{r.stderr[-2000:]}")
    return exe


@dataclass
class Inductor:
    """One inductor: schematic device, extracted kit parameters, model geometry (m)."""
    device: Device
    ports: tuple[str, str]                 # lead-end node labels (ind<k>_LA/LB) on the device's first, second node
    extracted: dict[str, float]            # kit LVS: w, s, d (inner), nr_r in um / turns
    geometry: SpiralGeometry               # outer-diameter form for olta.passives
    lvs_match: bool


@dataclass
class Extraction:
    block: str
    gds: Path
    run_dir: Path
    netlist: Path                          # bench-ready: the full netlist after olta.verify.pexreduce
    full: Path                             # converted kpex netlist before olta's reduction
    raw: Path                              # kpex SPICE output (full RC network)
    reduced: Path                          # the same after kpex's own reduction (input of the conversion)
    inductors: list[Inductor] = field(default_factory=list)
    subblocks: dict[str, dict] = field(default_factory=dict)   # instance -> its block, ports, netlist
    seconds: dict[str, float] = field(default_factory=dict)
    stats: dict = field(default_factory=dict)


# ---------------------------------------------------------------- inductors
def _inductor_geometry(p: dict[str, float]) -> SpiralGeometry:
    """Kit-extracted W/S/D(inner)/NR_R (um) and the drawn options (pexcut.drawn_options) ->
    SpiralGeometry with the outer diameter (m)."""
    w, s, nr = p["w"], p["s"], int(round(p["nr_r"]))
    return SpiralGeometry(w=w * 1e-6, s=s * 1e-6, d=(p["d"] + 2 * nr * w + 2 * (nr - 1) * s) * 1e-6, nr=nr,
                          stack=bool(p["stack"]), shield=bool(p["shield"]))


def _options_match(drawn: dict[str, bool], dev: Device) -> bool:
    """The drawn spiral's stack/shield are the schematic inductor's (geometry_of)."""
    g = geometry_of(dev.params)
    return drawn == {"stack": g.stack, "shield": g.shield}


def _lvs_inductor_cell(gds: Path, cell: str, dev: Device, run_dir: Path) -> tuple[dict, bool]:
    """Kit LVS of the lone inductor cell: (extracted parameters, match with the schematic device)."""
    import klayout.db as kdb
    from . import lvs
    cdl = run_dir / f"{cell}.cdl"
    cdl.write_text(f".SUBCKT {cell} LA LB\n"
                   f"{element_line(Device('1', 'inductor', ['LA', 'LB', 'sub'], dev.params))}\n.ENDS {cell}\n")
    res = lvs.run_with_cdl(gds, cell, cdl, run_dir)      # one .lvsdb or OltaError
    dbs = sorted(run_dir.glob("*.lvsdb"))
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(dbs[0]))
    devs = [d for c in l2n.netlist().each_circuit() for d in c.each_device()
            if d.device_class().name.lower().startswith("inductor")]
    if len(devs) != 1:
        raise OltaError(f"{cell}: kit LVS extracted {len(devs)} inductors, expected 1")
    d = devs[0]
    return {p.name.lower(): d.parameter(p.name) for p in d.device_class().parameter_definitions()}, res.match


def port_nets(kn: KpexNetlist, block: str, labels: list[str], subs=()) -> dict[str, str | None]:
    """Schematic net each cut port (`ind<k>_LA`, `out_sb<k>`...) lands on in the extracted
    netlist: a block pin that labels the same net, else the net the MOS finger assignment binds
    it to (a transistor terminal, e.g. CR-LM's sn), else None (a net of passives only, e.g. xo).
    `subs`: the names of the sub-block instances cut out (their MOS are not in the rest)."""
    pins = parse(block).pins
    comp = components(kn)
    _, bind = assign_fingers([e for e in kn.elements if e.kind in MOS], schematic_mos(block, cut=subs), pins)
    names: dict[str, set[str]] = {}        # every kpex net name on a net: after kpex's reduction a
    for n, c in comp.items():              # pin (`b0`) and a port (`b0_sb0`) may be joined by R alone
        names.setdefault(c, set()).update(net_names(net_of(n)))
    out = {}
    for lab in labels:
        if lab not in comp:
            raise OltaError(f"{block}: cut port {lab} is not a node of the extracted netlist")
        net = comp[lab]
        named = names[net] & set(pins)
        if len(named) > 1:
            raise OltaError(f"{block}: cut port {lab} lands on pins {sorted(named)} at once (short)")
        out[lab] = named.pop() if named else bind.get(net)
    return out


def _orientation(at: tuple[str | None, str | None], nodes: list[str]) -> tuple[int, int] | None:
    """Which schematic node each port (LA, LB) takes: (0, 1) or (1, 0), as far as the
    known port nets allow (LA on the first node when both do); None if neither fits."""
    for o in ((0, 1), (1, 0)):
        if all(n is None or n == nodes[k] for n, k in zip(at, o)):
            return o
    return None


def match_inductors(cuts: list, sch: list[Device], nets: dict[str, str | None],
                    fits: Callable[[object, Device], bool]) -> list[tuple[object, Device, tuple[int, int]]]:
    """Each IND cut to its schematic inductor: by the nets its lead ports land on, and where
    those leave more than one candidate, by `fits(cut, device)` (the kit LVS of the cut
    against the device: its geometry). Fails unless exactly one one-to-one assignment remains.
    Returns (cut, device, orientation) per cut."""
    cand = {}
    for c in cuts:
        at = tuple(nets[{p.pin: p.label for p in c.ports}[pin]] for pin in ("LA", "LB"))
        opts = {d.name: (d, o) for d in sch if (o := _orientation(at, d.nodes)) is not None}
        if len(opts) > 1:
            opts = {k: v for k, v in opts.items() if fits(c, v[0])} or opts
        cand[c.index] = opts
    ways = [perm for perm in itertools.permutations([d.name for d in sch], len(cuts))
            if all(name in cand[c.index] for c, name in zip(cuts, perm))]
    if len(ways) != 1:
        show = {c.index: sorted(cand[c.index]) for c in cuts}
        raise OltaError(f"inductor cuts to schematic inductors: {len(ways)} assignments fit "
                        f"(candidates per cut {show}, port nets {nets}): cannot tell the spirals apart")
    return [(c, *cand[c.index][name]) for c, name in zip(cuts, ways[0])]


def _inductors(gds: Path, block: str, cuts: list, kn: KpexNetlist, run_dir: Path, subs=()) -> list[Inductor]:
    """Match each cut to its schematic inductor (match_inductors), then the kit LVS of the
    cut alone against it gives the geometry the model is built from."""
    sch = [d for d in parse(block).devices if d.kind == "inductor"]
    if len(sch) != len(cuts):
        raise OltaError(f"{block}: {len(cuts)} IND markers in the layout, {len(sch)} inductors in the schematic")
    cells, lvs_runs = {}, {}

    def cell_lvs(cut, dev: Device) -> tuple[dict, bool]:
        if cut.index not in cells:
            sub = run_dir / f"ind{cut.index}"
            sub.mkdir(parents=True, exist_ok=True)
            cells[cut.index] = pexcut.write_cell(gds, block, cut, sub / f"{block}_ind{cut.index}.gds",
                                                 f"{block}_ind{cut.index}")
        key = (cut.index, dev.name)
        if key not in lvs_runs:
            sub = run_dir / f"ind{cut.index}" / dev.name
            sub.mkdir(parents=True, exist_ok=True)
            params, match = _lvs_inductor_cell(cells[cut.index], f"{block}_ind{cut.index}", dev, sub)
            drawn = pexcut.drawn_options(cells[cut.index], f"{block}_ind{cut.index}")
            lvs_runs[key] = ({**params, **drawn}, match and _options_match(drawn, dev))
        return lvs_runs[key]

    nets = port_nets(kn, block, [p.label for c in cuts for p in c.ports], subs)
    out = []
    for ind, dev, o in match_inductors(cuts, sch, nets, lambda c, d: cell_lvs(c, d)[1]):
        params, match = cell_lvs(ind, dev)
        by_pin = {p.pin: p.label for p in ind.ports}
        la_lb = (by_pin["LA"], by_pin["LB"])
        ports = (la_lb[o.index(0)], la_lb[o.index(1)])       # port on the device's first node, then second
        out.append(Inductor(dev, ports, params, _inductor_geometry(params), match))
    return out


# ---------------------------------------------------------------- kpex
KPEX_RUN = Path(__file__).with_name("kpex_run.py")   # kpex's command line, two of its costs taken out


def _kpex(gds: Path, block: str, out_dir: Path) -> Path:
    env = python_env(PDK="ihp-sg13g2")   # $PDK names sky130A on this machine
    setup()
    cmd = [str(KPEX_VENV / "bin" / "python"), str(KPEX_RUN), "extract", *KPEX_ARGS, "--gds", str(gds), "--cell", block,
           "--threads", str(len(os.sched_getaffinity(0))), "--out-dir", str(out_dir)]
    r = subprocess.run(cmd, capture_output=True, text=True, env=env)
    cost.record("kpex")
    (out_dir / "kpex.out").write_text(r.stdout + r.stderr)
    raw = sorted(out_dir.glob(f"*/{block}_k25d_pex_netlist.spice"))
    if r.returncode or not raw:
        tail = (r.stdout + r.stderr)[-1500:]
        raise OltaError(f"kpex failed on {gds} (exit {r.returncode}); see {out_dir}/kpex.out\n{tail}")
    return raw[0]


def _reduce(raw: Path, keep: list[str]) -> Path:
    """kpex's own reduction (floating islands, capacitor-only nodes, TICER at tau = 0.1 ps:
    below ~1 % per node up to 16 GHz); exact at DC, total C conserved. The full netlist
    stays next to it."""
    out = raw.with_name(raw.stem + "_reduced.spice")
    cmd = [str(KPEX_VENV / "bin" / "python"), "-m", "klayout_pex.netlist", "--log-level", "warning",
           "reduce", str(raw), "-o", str(out), "--ticer-tau", TICER_TAU]
    for k in keep:
        cmd += ["--keep", k]
    r = subprocess.run(cmd, capture_output=True, text=True, env=python_env())
    if r.returncode or not out.is_file():
        raise OltaError(f"kpex netlist reduce failed on {raw}:\n{(r.stdout + r.stderr)[-1500:]}")
    return out


def extract(gds: Path, block: str, run_dir: Path, log=print) -> Extraction:
    """Cut, extract, stitch, reduce: the bench-ready netlist of any layout of `block`. Each
    step prints one line with its wall time as it ends (`log`), so a long extraction shows
    where it is."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    t: dict[str, float] = {}

    def step(name: str, fn, *a):
        t0 = time.time()
        r = fn(*a)
        t[name] = time.time() - t0
        log(f"pex {block}: {name} {t[name]:.1f} s", flush=True)
        return r
    log(f"pex {block}: extracting {gds.name} (klayout-pex 2.5D RC, then olta's reduction)", flush=True)
    kinds = {d.kind for d in parse(block).devices if d.kind in BLOCK_NAMES}
    rest, cuts, sub_cuts = step("cut", pexcut.write_rest, gds, block, run_dir / f"{block}_rest.gds", kinds)
    subs = step("subblocks", _subblocks, gds, block, sub_cuts)
    raw = step("kpex", _kpex, rest, block, run_dir / "kpex")
    raw_kn = KpexNetlist.read(raw)
    reduced = step("reduce", _reduce, raw, [p.label for c in cuts for p in c.ports]
                   + [p.label for c in sub_cuts for p in c.ports])
    kn = KpexNetlist.read(reduced)
    step("subblock_ports", check_subblock_ports, kn, block, subs)
    names = {d.name for d, _, _ in subs}
    inds = step("inductor_match_and_lvs", _inductors, gds, block, cuts, kn, run_dir, names)
    text = step("convert", convert, kn, block,
                [(f"X{i.device.name}", (*i.ports, i.device.nodes[2]), _model(block, i)) for i in inds],
                [(d, ports, path.read_text()) for d, ports, path in subs])
    full = run_dir / f"{block}_ext.sp"
    full.write_text(text)
    out, red_stats = step("olta_reduce", reduce_stage, full)
    stats = {"full": raw_kn.stats(), "reduced": kn.stats(), "olta_reduce": red_stats}
    info = {d.name: {"block": d.kind, "ports": ports, "netlist": str(path)} for d, ports, path in subs}
    return Extraction(block, gds, run_dir, out, full, raw, reduced, inds, info, t, stats)


# ---------------------------------------------------------------- sub-blocks
def _drawn(block: str, out_dir: Path | None = None) -> Path:
    """The block's layout drawn now (olta.layout.blocks.build: one drawing at a time)."""
    from ..layout.blocks import build, current
    return build(block, out_dir) if out_dir else current(block)


@contextlib.contextmanager
def _lock(run_dir: Path):
    """One holder of a run folder at a time, across threads and processes (flock on a file beside
    it): an LNA's extraction needs its bank's while olta.flow.extract_all may be extracting the
    bank side by side."""
    run_dir.parent.mkdir(parents=True, exist_ok=True)
    with open(run_dir.parent / f"{run_dir.name}.lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        yield


SUBBLOCK_CODE = ("pexmim.py", "pexreduce.py")   # what turns a sub-block's extraction into its stitched netlist


def subblock(kind: str, parent_gds: Path | None = None, extract: bool = True) -> tuple[str, Path | None]:
    """A cut sub-block's (stamp, stitched netlist): its layout drawn now (for the stamp into a
    temporary folder, for the extraction into build/pex/<kind>/layout under its lock), its
    stamp (that of run(kind) with the merge and reduction code), and, with `extract`, its own extraction (run(kind), cached) with
    its MIM cells merged and reduced (pexmim.compact, cached). With `parent_gds`, the child cell
    <kind> in it must be that layout, else OltaError (the extraction could not stand for it)."""
    with tempfile.TemporaryDirectory() as tmp:        # a stamp waits for no extraction
        gds = _drawn(kind, Path(tmp))
        stamp = hashlib.sha256((_stamp(gds, kind) + code_digest(SUBBLOCK_CODE)).encode()).hexdigest()
        if parent_gds is not None:
            diff = pexcut.differences(Path(parent_gds), kind, gds, kind)
            if diff:
                raise OltaError(f"{Path(parent_gds).name}: its {kind} cell is not {kind}'s own layout "
                                f"(olta.layout.blocks.build): {'; '.join(diff[:3])}")
    if not extract:
        return stamp, None
    run_dir = BUILD / "pex" / kind
    with _lock(run_dir):
        full = _run(kind, _drawn(kind, run_dir / "layout"), False).parent / f"{kind}_ext.sp"
        return stamp, pexmim.compact(full, kind)[0]


def _subblocks(gds: Path, block: str, sub_cuts: list) -> list[tuple[Device, list[str], Path]]:
    """Each sub-block cell cut out -> (its schematic instance, its port labels in the sub-block's
    pin order, its stitched netlist). One schematic instance per cell of its kind, a port for
    every pin (pexcut gives at most one), and the cell its block's own layout, else OltaError."""
    devs = parse(block).devices
    out = []
    for sc in sub_cuts:
        mine = [d for d in devs if d.kind == sc.block]
        if len(mine) != 1 or sum(c.block == sc.block for c in sub_cuts) != 1:
            raise OltaError(f"{block}: {sum(c.block == sc.block for c in sub_cuts)} {sc.block} cells in the "
                            f"layout, {len(mine)} in the schematic: cannot tell them apart")
        pins, labels = parse(sc.block).pins, {p.pin: p.label for p in sc.ports}
        if sorted(labels) != sorted(pins):
            raise OltaError(f"{block}: {sc.block} cell pins {sorted(labels)}, its schematic's {sorted(pins)}")
        out.append((mine[0], [labels[p] for p in pins], subblock(sc.block, gds)[1]))
    return out


def check_subblock_ports(kn: KpexNetlist, block: str, subs: list) -> None:
    """Every sub-block port lands on the net its schematic instance puts that pin on."""
    labels = [lab for _, ports, _ in subs for lab in ports]
    nets = port_nets(kn, block, labels, {d.name for d, _, _ in subs})
    for dev, ports, _ in subs:
        for lab, want in zip(ports, dev.nodes):
            if nets[lab] != want:
                raise OltaError(f"{block}: X{dev.name}'s port {lab} lands on net {nets[lab]}, "
                                f"the schematic's is {want}")


def reduce_stage(full: Path) -> tuple[Path, dict]:
    """olta.verify.pexreduce on a converted netlist <block>_ext.sp -> <block>_red.sp beside it,
    with its stats in reduce.json; reused while the full netlist and pexreduce's code are
    unchanged (a change to the reduction never forces a new extraction)."""
    full = Path(full)
    out, rec = full.with_name(full.name.replace("_ext.sp", "_red.sp")), full.parent / "reduce.json"
    text = full.read_text()
    h = hashlib.sha256(text.encode())
    h.update((Path(__file__).parent / "pexreduce.py").read_bytes())
    if out.is_file() and rec.is_file():
        old = json.loads(rec.read_text())
        if old.get("stamp") == h.hexdigest():
            return out, old["stats"]
    red, stats = pexreduce.reduce_text(text)
    out.write_text(red)
    rec.write_text(json.dumps({"stamp": h.hexdigest(), "stats": stats}, indent=1))
    return out, stats


def _model(block: str, ind: Inductor) -> tuple[str, str]:
    name = f"ind_{block}_{ind.device.name}_ext"
    return name, inductor_subckt(name, ind.geometry)


# ---------------------------------------------------------------- cached block API
def gds_digest(gds: Path) -> str:
    """sha256 of a GDS without its BGNLIB/BGNSTR dates, so rebuilding the same layout
    gives the same digest."""
    data, h, i = gds.read_bytes(), hashlib.sha256(), 0
    while i + 4 <= len(data):
        n, rtype = int.from_bytes(data[i:i + 2], "big"), data[i + 2:i + 4]
        if n < 4:
            break
        h.update(data[i:i + 4] if rtype in (b"\x01\x02", b"\x05\x02") else data[i:i + n])
        i += n
    return h.hexdigest()


EXTRACTION_CODE = ("pex.py", "pexcut.py", "pexnet.py", "kpex_run.py")


def code_digest(files=EXTRACTION_CODE + SUBBLOCK_CODE) -> str:
    """sha256 of the code that turns a layout into a bench netlist (and the kpex version)."""
    h = hashlib.sha256(KPEX_PKG.encode())
    for f in files:
        h.update((Path(__file__).parent / f).read_bytes())
    return h.hexdigest()


def cut_subblocks(gds: Path, block: str) -> list[str]:
    """The block's sub-blocks (schematic instances of another block) drawn as child cells of
    their own in `gds`, by cell name: what the extraction cuts out."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(block)
    if top is None:
        raise OltaError(f"{gds}: no cell '{block}'")
    children = {ly.cell(i.cell_index).name for i in top.each_inst()}
    return sorted({d.kind for d in parse(block).devices if d.kind in BLOCK_NAMES and d.kind in children})


def _stamp(gds: Path, block: str) -> str:
    """What an extraction is reused for: the GDS, the extraction code, the block's schematic
    (the conversion assigns the extracted fingers to its devices) and each cut sub-block's
    stamp (subblock: its layout, its own stamp, the merge and reduction code)."""
    from ..netlist import render
    parts = [gds_digest(gds), code_digest(EXTRACTION_CODE), render(block)]
    parts += [f"{kind}:{subblock(kind, extract=False)[0]}" for kind in cut_subblocks(gds, block)]
    return hashlib.sha256("".join(parts).encode()).hexdigest()


def run(block: str, gds: Path | None = None, force: bool = False) -> Path:
    """Extract the block's layout drawn now (olta.layout.blocks.current: build/layout/<block>.gds,
    never a file left there by an earlier run), or `gds`, into build/pex/<gds stem>/;
    reused while the GDS (by gds_digest), its cut sub-blocks (_stamp) and this code are
    unchanged. One run per folder at a time (_lock). Returns the reduced netlist (the full one
    lies beside it)."""
    gds = Path(gds) if gds else _drawn(block)
    with _lock(BUILD / "pex" / gds.stem):
        return _run(block, gds, force)


def _run(block: str, gds: Path, force: bool) -> Path:
    """run() with its folder's lock held."""
    run_dir = BUILD / "pex" / gds.stem
    stamp_file, stamp = run_dir / "stamp.json", _stamp(gds, block)
    full = run_dir / f"{block}_ext.sp"
    if not force and full.is_file() and stamp_file.is_file() \
            and json.loads(stamp_file.read_text()).get("stamp") == stamp:
        return reduce_stage(full)[0]
    ex = extract(gds, block, run_dir)
    stamp_file.write_text(json.dumps({"stamp": stamp, "gds": str(gds), "raw": str(ex.raw), "full": str(ex.full),
                                      "reduced": str(ex.reduced), "seconds": ex.seconds, "stats": ex.stats,
                                      "inductors": [_ind_info(i) for i in ex.inductors],
                                      "subblocks": ex.subblocks}, indent=1))
    return ex.netlist


def _ind_info(i: Inductor) -> dict:
    g = i.geometry
    return {"device": i.device.name, "ports": i.ports, "kit_extracted_um": i.extracted,
            "model_m": {"w": g.w, "s": g.s, "d_outer": g.d, "nr": g.nr, "stack": g.stack, "shield": g.shield},
            "lvs_match": i.lvs_match}


def info(name: str) -> dict:
    """Timings, parasitic counts and inductor data of the last run() of build/layout/<name>.gds,
    with the reduction's stats (stats["olta_reduce"]) of its last reduce_stage."""
    d = json.loads((BUILD / "pex" / name / "stamp.json").read_text())
    rec = BUILD / "pex" / name / "reduce.json"
    if rec.is_file():
        d["stats"]["olta_reduce"] = json.loads(rec.read_text())["stats"]
    return d


def netlist_for(block: str) -> str:
    """Extracted netlist of a block for the benches: .subckt <block> <schematic pins>.
    The LNA layouts are flat but for their spirals (cells of their own, which the cut flattens)
    and their bank (a cell of its own, cut out and stitched back: module docstring), so their
    bias mirror is extracted inside them."""
    return run(block).read_text()


def full_netlist_for(block: str) -> str:
    """The same extraction before olta.verify.pexreduce: every drawn instance its own device and
    kpex's RC network as converted (the reference the reduced netlist is held against)."""
    return (run(block).parent / f"{block}_ext.sp").read_text()
