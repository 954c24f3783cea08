"""LVS with the kit's KLayout deck against a CDL written from the one source.

run_lvs.py exits 0 even when the netlists differ, so the verdict is taken from
the .lvsdb (klayout.db.LayoutVsSchematic), the comparison's log in it and the kit's own
verdict, each finding with its kind (LvsResult.kinds); any finding fails:
  xref  a circuit, net, device, pin or subcircuit pair that is not a match;
  pin   a schematic pin with no layout pin: a missing pin label leaves the pin pair
        "Match" with its layout side empty, so the status alone misses it;
  port  an error the deck's strict port mode (flag_missing_ports: success = compare &&
        flag_missing_ports) writes into the comparison's log, which the Python API does not
        expose: read from the .lvsdb text (LvsResult.port_errors). E.g. "Port mismatch
        'LA,vdd' vs. 'VDD'": a spiral's LA/LB labels drawn in the top cell also name the
        block net its lead lands on (so the spirals are cells of their own,
        olta.layout.passive.place_inductor); a missing pin label shows here too
        ("Port mismatch '$3' vs. 'IOUT'") besides its pin finding;
  kit   the kit's own verdict (run_lvs.py's, from the same log signatures: "Congratulations!
        Netlists match." / "ERROR : Netlists don't match") is not a match, whatever else
        was read: the kit saying FAIL is never a pass here;
  size  a MOS whose drawn W or L is so large that the kit's compare tolerance would let a
        one-grid-step error pass (never for the present sizes; see below).
A layout pin with no schematic pin is not a finding in itself (KLayout pairs it with
nothing, and the kit's port check passes it).
MOS sizes: the kit deck compares W and L with KLayout's default relative tolerance (no
tolerance of its own for MOS; custom_devices.lvs sets 5 % for inductors, 1 % for diodes).
A probe in an earlier session (bias_mirror, MO's W or L in the CDL scaled by 1 + r; no test
or recorded command repeats it) found r = 1e-6 still matching and r = 3e-6 not; no test yet
sits just past this tolerance (unmet.yaml, fault/lvs/w_or_l_past_tolerance). If that holds,
one grid step is caught while it is more than KIT_MOS_REL_TOL of the device's (combined) W
and of its L, i.e. for W and L below GRID_UM / KIT_MOS_REL_TOL (1.7 mm), which
mos_resolution checks for every device of the CDL.
"""
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD, OltaError
from ..layout.layers import GRID_UM
from ..netlist import Device, parse
from ..pdk import kit_runner
from .cdl import MOS_MODELS, drawn_mos_width_m, flatten, is_null_device, write_cdl

KINDS = ("xref", "pin", "port", "kit", "size")     # LvsResult.kinds, each a failing finding
KIT_MOS_REL_TOL = 3e-6     # probed once (above): a relative W or L error this large failed the kit LVS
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
    kinds: set[str] = field(default_factory=set)      # xref, pin, port, kit, size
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
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        return [("xref", "no cross-reference in lvsdb (comparison did not run)")]
    out: list[tuple[str, str]] = []
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        out.append(("xref", "no circuit pairs"))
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
    for msg in mos_resolution(flatten(sub, params)):
        res.match = False
        res.kinds.add("size")
        res.problems.append(msg)
    return res


def run_with_cdl(gds: Path, block: str, cdl: Path, run_dir: Path) -> LvsResult:
    cmd = [sys.executable, str(run_lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--run_dir={run_dir}", f"--topcell={block}", "--run_mode=deep"]
    t0 = time.time()
    proc = subprocess.run(cmd, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / "run_lvs.out").write_text(log)
    res = LvsResult(block, Path(gds), run_dir, seconds=time.time() - t0, kit_status=kit_status(log))
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        res.kinds = {"kit"}
        res.problems = [f"LVS wrote no .lvsdb (exit {proc.returncode}); see {run_dir}/run_lvs.out"]
        return res
    res.port_errors = log_errors(dbs[0])
    found = read_findings(dbs[0]) + port_findings(res.port_errors)
    if res.kit_status != "PASS":
        found.append(("kit", f"the kit's LVS verdict is {res.kit_status} (see {run_dir}/run_lvs.out)"))
    res.match, res.problems, res.kinds = not found, [m for _, m in found], {k for k, _ in found}
    return res
