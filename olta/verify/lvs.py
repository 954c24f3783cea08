"""LVS with the kit's KLayout deck against a CDL written from the one source.

run_lvs.py exits 0 even when the netlists differ, so the verdict is taken from
the .lvsdb (klayout.db.LayoutVsSchematic), the comparison's log in it and the kit's own
verdict, each finding with its kind (LvsResult.kinds); any finding fails:
  xref  a circuit, net, device, pin or subcircuit pair that is not a match;
  pin   a schematic pin with no layout pin: a missing pin label leaves the pin pair
        "Match" with its layout side empty, so the status alone misses it; and a declared port
        with no label in the layout's top cell, read from the GDS itself: the kit passed the
        mirror with its vss label removed (its vss, the guard ring, has no device in the
        schematic, so the comparison has nothing to pair), issue 25;
  port  an error the deck's strict port mode (flag_missing_ports: success = compare &&
        flag_missing_ports) writes into the comparison's log, which the Python API does not
        expose: read from the .lvsdb text (LvsResult.port_errors). E.g. "Port mismatch
        'LA,vdd' vs. 'VDD'": a spiral's LA/LB labels drawn in the top cell also name the
        block net its lead lands on (so the spirals are cells of their own,
        olta.layout.passive.place_inductor); a missing pin label shows here too
        ("Port mismatch '$3' vs. 'IOUT'") besides its pin finding;
  order the block's port order (its datasheet's pins, olta.spec.port_order) differs from the
        .SUBCKT line of the CDL that LVS reads, from a sub-block's own .subckt line, or from the
        order the layout records on its pin labels (PORT_ORDER_ATTR): the kit pairs top-level
        pins by name, so two swapped ports pass it while every user of the block, connecting by
        position, is miswired (a probe in issue 25: the mirror with iref and iout swapped
        passed the kit LVS, alone and inside CS-LD);
  kit   the kit's own verdict (run_lvs.py's, from the same log signatures: "Congratulations!
        Netlists match." / "ERROR : Netlists don't match") is not a match, whatever else
        was read: the kit saying FAIL is never a pass here;
  size  a MOS whose drawn W or L is so large that the setup's compare tolerance would let a
        one-grid-step error pass (never for the present sizes; see below).
A layout pin with no schematic pin is not a finding in itself (KLayout pairs it with
nothing, and the kit's port check passes it).
Compare tolerances of the LVS setup (the kit deck, as this step runs it), LVS_REL_TOL: every
parameter the CDL writes is compared. The deck sets its own tolerance only for the spiral
(custom_devices.lvs: 5 % on w, s, d); every other parameter keeps KLayout's default relative
tolerance of 1e-6, the MIM through its area and perimeter (the kit compares A and P, not W and
L, so a MIM drawn with W and L exchanged would match: the same capacitor), integers (rppd B, spiral
NR_R) exactly. Measured in issue 25 by a bisection from a run folder (312 kit LVS runs of
run_with_cdl on copies of each block's CDL with one number scaled by 1 + r; the script was not
kept): r = +/-0.99e-6 matched and +/-1.01e-6 failed on MOS W and L (2 um to 140 um, L 0.13 and
1 um), MIM W and L and rppd W and L; the spiral's edge sits at 5 % of the mean of the two values
(W +5.06 % matched, +5.13 % failed). CI holds each device kind (each MOS model, the MIM, the
rppd, the spiral) once, on the smallest block layout that draws it: each compared parameter at
1.5 times its tolerance on each side and at half of it (the MIM's W alone: its A and P take W
and L alike), each integer moved by one either way (tests/test_drc_lvs.py -k tolerance: a copy
of the CDL, one device scaled by tests/faults/cdl/scale_param.py). One grid step is caught
while it is more than the MOS tolerance of the device's (combined) W and of its L, i.e. for W
and L below GRID_UM / KIT_MOS_REL_TOL (5 mm), which mos_resolution checks for every device of
the CDL.
"""
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, OltaError, cost
from ..layout.layers import GRID_UM, LABEL_DT, PORT_ORDER_ATTR
from ..netlist import SUBBLOCKS, Device, parse
from ..pdk import kit_runner
from ..tools import python_env
from . import read_layout
from .cdl import MOS_MODELS, drawn_mos_width_m, flatten, is_null_device, write_cdl

KINDS = ("xref", "pin", "port", "order", "kit", "size")     # LvsResult.kinds, each a failing finding
# (device kind, CDL parameter) -> relative tolerance of the LVS setup's compare (docstring)
LVS_REL_TOL = {("mos", "W"): 1e-6, ("mos", "L"): 1e-6, ("cap_cmim", "W"): 1e-6, ("cap_cmim", "L"): 1e-6,
               ("rppd", "W"): 1e-6, ("rppd", "L"): 1e-6,
               ("inductor", "W"): 0.05, ("inductor", "S"): 0.05, ("inductor", "D"): 0.05}
LVS_EXACT = {("rppd", "B"), ("inductor", "NR_R")}      # integers: any step fails
KIT_MOS_REL_TOL = LVS_REL_TOL[("mos", "W")]
LOG_ERROR = re.compile(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)")    # short-form .lvsdb error entry
KIT_PASS = "Congratulations! Netlists match."     # the kit's run_lvs.py reads its verdict from these
KIT_FAIL = "ERROR : Netlists don't match"


@dataclass
class LvsResult:
    block: str
    gds: Path
    run_dir: Path
    match: bool = False
    problems: list[str] = field(default_factory=list)
    kinds: set[str] = field(default_factory=set)      # KINDS
    port_errors: list[str] = field(default_factory=list)   # the kit's strict-port log errors (port findings)
    kit_status: str = "UNKNOWN"                        # the kit's own verdict: PASS, FAIL or UNKNOWN
    seconds: float = 0.0

    @property
    def summary(self) -> str:
        if self.match:
            return f"{self.block}: LVS match (kit {self.kit_status}, {self.seconds:.0f} s)"
        shown = "; ".join(self.problems[:8]) + (" ..." if len(self.problems) > 8 else "")
        return f"{self.block}: LVS MISMATCH ({len(self.problems)} issues: {shown}) ({self.seconds:.0f} s)"


def run_lvs_script() -> Path:
    return kit_runner("lvs")


def _status_ok(status) -> bool:
    import klayout.db as kdb
    x = kdb.NetlistCrossReference
    return status in (x.Match, x.MatchWithWarning, x.Skipped)


def _name(obj) -> str:
    if obj is None:
        return "-"
    for attr in ("expanded_name", "name"):
        if hasattr(obj, attr):
            v = getattr(obj, attr)
            v = v() if callable(v) else v
            if v:
                return str(v)
    return "?"


def read_findings(lvsdb: Path) -> list[tuple[str, str]]:
    """(kind, message) of every finding in a KLayout LVS database; none = a match."""
    import klayout.db as kdb
    if not Path(lvsdb).read_text().strip():
        raise OltaError(f"{lvsdb}: empty LVS database (the comparison did not run)")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as e:          # a truncated or garbled database: the check did not run
        raise OltaError(f"{lvsdb}: garbled LVS database ({str(e).splitlines()[0]})") from None
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    if not pairs:
        raise OltaError(f"{lvsdb}: no cross-reference in the LVS database (the comparison did not run)")
    out: list[tuple[str, str]] = []
    for cp in pairs:
        cname = f"{_name(cp.first())}/{_name(cp.second())}"
        if not _status_ok(cp.status()):
            out.append(("xref", f"circuit {cname}: {cp.status()}"))
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                if not _status_ok(p.status()):
                    out.append(("xref", f"{kind} {_name(p.first())}<>{_name(p.second())}: {p.status()}"))
                elif kind == "pin" and p.first() is None:
                    out.append(("pin", f"schematic pin {_name(p.second())} has no layout pin (label)"))
    return out


def log_errors(lvsdb: Path) -> list[str]:
    """Error messages of the .lvsdb's logs (the kit writes the short form, 'J(' at the top)."""
    text = lvsdb.read_text()
    if not re.search(r"^J\(", text, re.M):
        raise OltaError(f"{lvsdb}: not a short-form lvsdb; its log errors cannot be read")
    return [m.replace("\\'", "'") for m in LOG_ERROR.findall(text)]


def kit_status(log: str) -> str:
    """The kit's verdict from its LVS log text, as its run_lvs.py takes it: PASS, FAIL or
    UNKNOWN (neither signature: the comparison did not finish)."""
    if KIT_FAIL in log:
        return "FAIL"
    return "PASS" if KIT_PASS in log else "UNKNOWN"


def port_findings(errors: list[str]) -> list[tuple[str, str]]:
    """('port', message) of each error of the kit's strict-port log (log_errors)."""
    return [("port", f"kit port log: {e}") for e in errors]


def mos_resolution(devices: list[Device]) -> list[str]:
    """MOS whose W (summed over the instances the kit combines: same model, L and nets) or
    L is so large that one grid step is within the kit's compare tolerance."""
    total: dict[tuple, float] = {}
    for d in devices:
        if d.kind in MOS_MODELS and not is_null_device(d):
            dn, g, sn, b = d.nodes
            key = (d.kind, round(d.params["l"], 12), g, b, frozenset((dn, sn)))
            total[key] = total.get(key, 0.0) + drawn_mos_width_m(d) * int(d.params.get("m", 1))
    limit_m = GRID_UM / KIT_MOS_REL_TOL * 1e-6
    return [f"{k[0]} on {k[2]}: W {w * 1e6:.1f} um or L {k[1] * 1e6:.3f} um >= {limit_m * 1e6:.0f} um, "
            f"a one-grid-step error would pass the kit LVS" for k, w in total.items() if max(w, k[1]) >= limit_m]


def run(gds: Path, block: str, run_dir: Path | None = None, params: dict | None = None) -> LvsResult:
    """LVS of `gds` (top cell `block`) against the CDL of the one source."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise OltaError(f"GDS not found: {gds}")
    run_dir = Path(run_dir or BUILD / "lvs" / block).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in run_dir.glob("*.lvsdb"):
        f.unlink()
    cdl = write_cdl(block, run_dir / f"{block}.cdl", params)
    res = run_with_cdl(gds, block, cdl, run_dir)
    sub = parse(block, params=(params or {}).get(block))
    found = [("size", m) for m in mos_resolution(flatten(sub, params))] + interface_findings(gds, block, cdl)
    for kind, msg in found:
        res.match = False
        res.kinds.add(kind)
        res.problems.append(msg)
    return res


def cdl_port_order(cdl: Path, block: str) -> list[str]:
    """Ports of the CDL's `.SUBCKT <block>` line, in order."""
    for ln in Path(cdl).read_text().splitlines():
        tok = ln.split()
        if len(tok) >= 2 and tok[0].upper() == ".SUBCKT" and tok[1] == block:
            return tok[2:]
    raise OltaError(f"{cdl}: no .SUBCKT {block} line")


def top_labels(gds: Path, block: str) -> list[tuple[str, str | None]]:
    """(text, recorded port order or None) of every label on a label datatype (LABEL_DT) in the
    top cell: the net names LVS reads and the order the layout records on them (PORT_ORDER_ATTR)."""
    import klayout.db as kdb
    ly = read_layout(gds, "LVS")
    top = ly.cell(block)
    if top is None:
        raise OltaError(f"{gds}: no cell {block}")
    out = []
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype == LABEL_DT:
            for s in top.shapes(li).each(kdb.Shapes.STexts):
                v = s.property(PORT_ORDER_ATTR)
                out.append((s.text_string, None if v is None else str(v)))
    return out


def layout_port_orders(labels: list[tuple[str, str | None]]) -> list[list[str]]:
    """The distinct port orders the labels record, in the order first seen; [] if none does."""
    seen: list[list[str]] = []
    for _, v in labels:
        if v is not None and v.split() not in seen:
            seen.append(v.split())
    return seen


def interface_findings(gds: Path, block: str, cdl: Path) -> list[tuple[str, str]]:
    """('order', message) for each place whose port order differs from the block's declared one
    (the CDL's .SUBCKT line, each sub-block's .subckt line, the layout's pin labels), and ('pin',
    message) for each declared port with no label in the layout's top cell."""
    from ..spec import port_order
    want = port_order(block)
    labels = top_labels(gds, block)
    named = {text for text, _ in labels}
    pins = [("pin", f"{block}: port {p} has no label in the layout's top cell") for p in want if p not in named]
    out = []
    if (got := cdl_port_order(cdl, block)) != want:
        out.append(f"{block}: the CDL's .SUBCKT line has ports {' '.join(got)}; its datasheet declares {' '.join(want)}")
    for sb in SUBBLOCKS[block]:
        if (got := parse(sb).pins) != (sb_want := port_order(sb)):
            out.append(f"sub-block {sb}: its .subckt line has ports {' '.join(got)}; its datasheet declares "
                       f"{' '.join(sb_want)}")
    if (drawn := layout_port_orders(labels)) != [want]:
        shown = " | ".join(" ".join(o) for o in drawn) or "none"
        out.append(f"{block}: the layout's pin labels record the port order {shown}; its datasheet declares "
                   f"{' '.join(want)}")
    return [("order", m) for m in out] + pins


def run_with_cdl(gds: Path, block: str, cdl: Path, run_dir: Path) -> LvsResult:
    cmd = [sys.executable, str(run_lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir}", f"--topcell={block}", "--run_mode=deep"]
    t0 = time.time()
    proc = subprocess.run(cmd, capture_output=True, text=True, env=python_env())
    cost.record("kit_lvs")
    log = proc.stdout + proc.stderr
    (run_dir / "run_lvs.out").write_text(log)
    res = LvsResult(block, Path(gds), run_dir, seconds=time.time() - t0, kit_status=kit_status(log))
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if proc.returncode or len(dbs) != 1:   # the runner exits 0 on a mismatch: anything else did not run
        raise OltaError(f"LVS of {block} did not run: runner exit {proc.returncode}, {len(dbs)} .lvsdb "
                        f"written (1 expected); see {run_dir}/run_lvs.out")
    found = read_findings(dbs[0])           # first: a garbled database is named as such
    res.port_errors = log_errors(dbs[0])
    found += port_findings(res.port_errors)
    if res.kit_status != "PASS":
        found.append(("kit", f"the kit's LVS verdict is {res.kit_status} (see {run_dir}/run_lvs.out)"))
    res.match, res.problems, res.kinds = not found, [m for _, m in found], {k for k, _ in found}
    return res
