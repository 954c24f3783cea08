"""The tank trim: one bank code per die, chosen once at the trim's temperature and supply.

A die is one process: a process corner of a view (its 9 temperature/supply corners share it),
a spiral-error die (tt with the tank spiral's L scaled), or one Monte Carlo sample (its seed).
The LNA's datasheet states the rule as data (conditions.trim): at trim.temp_C / trim.vdd_V on
the die's own process, the code whose gain peak lies nearest the target is the die's code. The
gain around f0 is swept code by code, the code sources altered between ac sweeps (the gain
bench's own deck: 50 ohm source, 100 fF load, the code pins driven by CMOS-level sources), in
two or three ngspice runs that find the nearest code without sweeping them all (search: f0
falls with the code; every code where it does not). Within window_MHz of the
target the trim is met; a die with no code inside the window keeps its nearest code, fails its
`trim` row and says why: never a silent nearest code. Every bench of the die then runs at that
code (olta.benches.code_sources), and every result carries it.

The bank adds C with the code (olta.benches.bank), so f0 falls as the code rises.
"""
import hashlib
import re
import threading
from dataclasses import replace

import numpy as np

from . import NotMeasured, OltaError
from . import benches as B
from .pdk import Corner

def condition(block: str) -> dict | None:
    """The block's trim condition (datasheet conditions.trim), None for a block without one."""
    from .spec import load
    return load(block)["conditions"].get("trim")


def die_corner(corner: Corner, cond: dict) -> Corner:
    """Where a die is trimmed: its own process (MOS and passive corner, mismatch or process
    draw, spiral scale) at the trim's temperature and supply."""
    return replace(corner, temp_c=float(cond["temp_C"]), vdd=float(cond["vdd_V"]))


def spiral_dies(cond: dict) -> list[Corner]:
    """tt at 27 C/1.2 V with the tank spiral's L at -/+ spiral_error of its model."""
    e = cond["spiral_error"]
    return [Corner(spiral_scale=round(1 - e, 6)), Corner(spiral_scale=round(1 + e, 6))]


def scale_spiral(dut: str, block: str, spiral: str, scale: float) -> str:
    """A copy of the netlist text with the series L of the tank spiral's model (subckt
    ind_<block>_<spiral>, or its _ext twin in an extracted netlist) scaled: the model's stated
    L error as a die of its own. No such model: OltaError (the die would not be the one named)."""
    head = re.compile(rf"^\.subckt ind_{block}_{spiral}(_ext)?\s", re.I)
    out, inside, hits = [], False, 0
    for line in dut.splitlines():
        if head.match(line):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("L1 "):
            name, a, b, val = line.split()
            line, hits = f"{name} {a} {b} {float(val) * scale:.6g}", hits + 1
        out.append(line)
    if hits == 0:
        raise OltaError(f"{block}: no model ind_{block}_{spiral} with an L1 line to scale by {scale}")
    return "\n".join(out) + "\n"


def sweep(s: B.Setup, cond: dict, codes: list[int]) -> np.ndarray:
    """Gain-peak frequency (GHz) of each code at the die's trim corner: one ngspice run, the
    code sources altered between ac sweeps. nan where the peak sits on a sweep end (f0 outside
    the sweep: that code cannot be the nearest)."""
    bits = B.code_bits(s.block)
    die = replace(s, corner=die_corner(s.corner, cond), code=codes[0])
    lo, hi = cond["sweep_GHz"]
    ctl = []
    for c in codes:
        ctl += [f"alter v{b} dc = {die.corner.vdd if c >> i & 1 else 0}" for i, b in enumerate(bits)]
        ctl += [f"ac lin {cond['sweep_points']} {lo}g {hi}g", f"wrdata g_{c}.txt vm(out)"]
    deck = B._deck(die, ["Vs vs 0 dc 0 ac 1", "Rs vs p1 50"], [f"Cl out 0 {B.C_NEXT}"], ctl)
    wd, _ = B.run(deck, "trim", die.name)
    f0 = []
    for c in codes:
        t = B.read_table(wd / f"g_{c}.txt", "trim", die.name)
        f, g = t["frequency"], 20 * np.log10(2 * t["vm(out)"])
        ipk = int(np.argmax(g))
        f0.append(np.nan if ipk in (0, len(g) - 1) else B.peak_frequency(f, g, ipk) / 1e9)
    return np.array(f0)


COARSE_STEP = 8     # codes: the first run sweeps every eighth code and the last
NEAR_CODES = 2      # codes each side of the code interpolated from the first run, swept next


def search(codes: list[int], f0_of, target_GHz: float) -> tuple[np.ndarray, int]:
    """f0 (GHz) per code, nan for a code not swept or whose peak sits on a sweep end, found with
    a fraction of the runs of a full sweep, and the number of codes swept. f0_of(list of codes)
    -> their f0 (sweep below, one ngspice run).

    The bank's C rises with the code, so f0 falls with it, and |f0 - target| falls to its least
    and rises after: where the nearest code swept has both neighbours swept, no code left out
    can be nearer. So: every COARSE_STEP-th code, then NEAR_CODES each side of the code
    interpolated to the target, then the missing neighbours of the nearest until it has both.
    Wherever the finite f0 swept do not fall strictly with the code, or none is finite, every
    code is swept (the full sweep's answer, whatever the bank does)."""
    n = len(codes)
    f0, swept = np.full(n, np.nan), np.zeros(n, bool)

    def take(idx) -> None:
        idx = sorted({i for i in idx if 0 <= i < n and not swept[i]})
        if idx:
            f0[idx] = f0_of([codes[i] for i in idx])
            swept[idx] = True

    def full() -> tuple[np.ndarray, int]:
        return np.asarray(f0_of(list(codes)), float), n

    take(list(range(0, n, COARSE_STEP)) + [n - 1])
    fin = np.flatnonzero(swept & np.isfinite(f0))
    if len(fin) == 0 or np.any(np.diff(f0[fin]) >= 0):
        return full()
    guess = int(round(float(np.interp(target_GHz, f0[fin][::-1], fin[::-1]))))
    take(range(guess - NEAR_CODES, guess + NEAR_CODES + 1))
    for _ in range(n):                      # each pass sweeps at least one more code
        fin = np.flatnonzero(swept & np.isfinite(f0))
        if np.any(np.diff(f0[fin]) >= 0):
            return full()
        i = int(fin[np.argmin(np.abs(f0[fin] - target_GHz))])
        missing = [j for j in (i - 1, i + 1) if 0 <= j < n and not swept[j]]
        if not missing:
            return f0, int(swept.sum())
        take(missing)
    return full()


def choose(codes, f0_GHz, target_GHz: float, window_MHz: float) -> dict:
    """The code whose f0 lies nearest the target, and whether it is within the window. Codes
    with no f0 (nan) are never chosen; none at all is a failed trim with its reason. spare_lo
    and spare_hi: codes left below and above the chosen one (the range's reserve on that die)."""
    codes, f0 = np.asarray(codes, int), np.asarray(f0_GHz, float)
    if codes.ndim != 1 or codes.shape != f0.shape or len(codes) == 0:
        raise OltaError(f"trim: expected one f0 per code, got {codes.shape} codes and {f0.shape} f0")
    n_codes = 2 ** int(np.ceil(np.log2(codes.max() + 1))) if codes.max() > 0 else 1
    ok = np.isfinite(f0)
    if not ok.any():
        return {"trim_code": np.nan, "trim_f0_GHz": np.nan, "trim_ok": 0.0,
                "trim_reason": f"no code's gain peak inside the sweep ({len(codes)} codes swept)"}
    i = int(np.argmin(np.where(ok, np.abs(f0 - target_GHz), np.inf)))
    off_MHz = (f0[i] - target_GHz) * 1e3
    met = abs(off_MHz) <= window_MHz + FLOAT_MHZ
    reason = "" if met else (f"no code within {window_MHz} MHz of {target_GHz} GHz: nearest is code {codes[i]} "
                             f"at {f0[i]:.5f} GHz ({off_MHz:+.1f} MHz)")
    return {"trim_code": int(codes[i]), "trim_f0_GHz": float(f0[i]), "trim_ok": float(met),
            "trim_offset_MHz": float(off_MHz), "trim_spare_lo": int(codes[i]),
            "trim_spare_hi": int(n_codes - 1 - codes[i]), "trim_reason": reason}


FLOAT_MHZ = 1e-9     # GHz-to-MHz rounding: an f0 on the window's edge is inside it (limits are inclusive)


def all_codes(block: str) -> list[int]:
    return list(range(2 ** len(B.code_bits(block))))


# one trim per die and process: the benches of one die (and the threads measuring its
# temperature/supply corners side by side) share it; the key is the die's trim deck itself
_DONE: dict[str, dict] = {}
_LOCKS: dict[str, threading.Lock] = {}
_GUARD = threading.Lock()


def _key(s: B.Setup, cond: dict) -> str:
    die = replace(s, corner=die_corner(s.corner, cond), code=0)
    deck = B._deck(die, [], [], [])
    return hashlib.sha1(f"{deck}{sorted(cond.items())}{s.seed}".encode()).hexdigest()


def trim(s: B.Setup) -> dict:
    """The die's trim (choose's figures plus the f0 of every code swept, None for a code not
    swept): search's codes, once per die and process."""
    cond = condition(s.block)
    if cond is None:
        raise OltaError(f"{s.block}: no trim condition in its datasheet")
    key = _key(s, cond)
    with _GUARD:
        lock = _LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _DONE:
            codes = all_codes(s.block)
            f0, n_swept = search(codes, lambda cs: sweep(s, cond, cs), cond["target_GHz"])
            _DONE[key] = choose(codes, f0, cond["target_GHz"], cond["window_MHz"]) | {
                "trim_codes_swept": n_swept,
                "trim_f0_by_code_GHz": [None if np.isnan(x) else float(x) for x in f0]}
    return _DONE[key]


def code_for(s: B.Setup) -> int:
    """The die's code (its nearest, also when the trim failed: the failure is its row's)."""
    t = trim(s)
    if not np.isfinite(t["trim_code"]):
        raise NotMeasured(f"{s.name}: {t['trim_reason']}")
    return int(t["trim_code"])


def figures(s: B.Setup) -> dict:
    """The trim figures a result of the die carries (the f0 per code left out)."""
    return {k: v for k, v in trim(s).items() if k != "trim_f0_by_code_GHz"}


def dies(block: str) -> list[Corner]:
    """The corner views' dies of a trimmed block: each MOS corner (with its passive corner) and
    the spiral-error dies, at the trim's temperature and supply."""
    from .pdk import MOS_CORNERS
    cond = condition(block)
    return [die_corner(Corner(m), cond) for m in MOS_CORNERS] + spiral_dies(cond)


def table(block: str, view: str, jobs: int, dut: str | None = None) -> list[dict]:
    """Every die's trim of one view (dut: the extracted netlist), side by side: [{die, figures}]."""
    from .spice import parallel
    from .flow import sim_tag
    ds = dies(block)
    res = parallel(lambda c: trim(B.Setup(block, c, dut_netlist=dut, tag=sim_tag(view, dut))), ds, jobs,
                   f"trim {block} {view}")
    return [{"die": c.name} | {k: v for k, v in r.items() if k != "trim_f0_by_code_GHz"} for c, r in zip(ds, res)]


def table_text(block: str, view: str, rows: list[dict]) -> str:
    lines = [f"{block} {view}: die, code, f0 at trim (GHz), offset (MHz), spare below/above, met"]
    for r in rows:
        met = "yes" if r["trim_ok"] else f"NO: {r['trim_reason']}"
        lines.append(f"  {r['die']:<22} {r['trim_code']:>3}  {r['trim_f0_GHz']:.4f}  {r.get('trim_offset_MHz', float('nan')):+6.1f}"
                     f"  {r.get('trim_spare_lo', '-')}/{r.get('trim_spare_hi', '-')}  {met}")
    return "\n".join(lines)
