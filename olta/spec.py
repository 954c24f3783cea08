"""The specification as data, and the one checker that holds every figure against it.

A datasheet (`blocks/<b>/spec.yaml`) is validated on every load: known keys only, numeric limits
(min < max), a resolution for every row's unit, structured bench conditions. Any error is one
line naming the file and the row. Each checked row has a status: 'pass', 'fail' (measured, past
a limit) or 'not measured' (no finite figure), which also fails.
"""
import json
import math
from dataclasses import dataclass, asdict
from pathlib import Path

from . import BUILD, ROOT, OltaError, load_yaml
from .netlist import BLOCK_NAMES, block_dir

TOP_KEYS = {"block", "description", "pins", "limits", "conditions", "parameters"}
# no "revision": a limit of the brief's table is never eased, so a datasheet has no key to ease it
ROW_KEYS = {"name", "description", "measure", "unit", "min", "max", "brief", "view", "note"}
ROW_REQUIRED = {"name", "measure", "unit", "brief"}
LIMITS_KEYS = {"convention", "resolution"}
ROW_VIEWS = {"mc"}              # a row's `view`: absent (every corner view) or mc (every MC view)
# bench conditions: key -> kind ('num', 'pair' of increasing numbers, 'map' of numbers or names,
# 'corners' list, 'text' map); the first set is what every bench needs
CONDITIONS = {"bench": "bench", "vdd_V": "num", "iref_uA": "num", "pvt": "pvt", "passive_corner": "map",
              "ci_corners": "corners", "source_ohm": "num", "load_fF": "num", "band_GHz": "pair",
              "stability_GHz": "pair", "bench_parts": "parts", "output": "map", "trim": "trim", "notes": "text",
              "two_tone": "two_tone"}
# IREF only where a bench sinks it (the LNAs, the mirror); a tank bank has no bias input
CONDITIONS_REQUIRED = {"bench", "vdd_V", "pvt", "passive_corner", "ci_corners"}
CORNER_KEYS = ("mos", "temp_C", "vdd_V")
BENCHES = ("lna", "mirror", "bank")     # conditions.bench: which benches measure the block (olta.flow)
# pins (CACE style): the block's interface, in port order (the .subckt line's order, which every
# user of the block connects by and olta.verify.lvs holds the netlist and the layout to)
PIN_KEYS = {"name", "description", "type", "direction"}
PIN_TYPES = {"signal", "power", "ground", "bias"}
PIN_DIRECTIONS = {"input", "output", "inout"}
STATUS = ("pass", "fail", "not measured")


def _num(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


class _Schema:
    """Collects nothing: the first error raises, one line naming the file and where."""

    def __init__(self, path: Path):
        self.path = path

    def fail(self, where: str, msg: str):
        raise OltaError(f"{self.path}: {where}: {msg}")

    def keys(self, where: str, d, known: set, required: set = frozenset()):
        if not isinstance(d, dict):
            self.fail(where, f"expected a mapping, got {type(d).__name__}")
        for k in d:
            if k not in known:
                self.fail(where, f"unknown key '{k}' (known: {', '.join(sorted(known))})")
        for k in sorted(required - set(d)):
            self.fail(where, f"missing key '{k}'")

    def limits(self, where: str, d: dict, need_one: bool = True):
        for side in ("min", "max"):
            if side in d and not _num(d[side]):
                self.fail(where, f"{side} must be a number, got {d[side]!r}")
        if need_one and "min" not in d and "max" not in d:
            self.fail(where, "no limit: give min and/or max")
        if "min" in d and "max" in d and not d["min"] < d["max"]:
            self.fail(where, f"min {d['min']} must be below max {d['max']}")


def validate(data, path: Path) -> dict:
    """The datasheet's data if it is well formed, else OltaError (one line)."""
    s = _Schema(path)
    s.keys("top level", data, TOP_KEYS, TOP_KEYS)
    if data["block"] != path.parent.name:
        s.fail("block", f"'{data['block']}' is not the folder's block '{path.parent.name}'")
    _pins(s, data["pins"])
    s.keys("limits", data["limits"], LIMITS_KEYS, LIMITS_KEYS)
    res = data["limits"]["resolution"]
    if not isinstance(res, dict) or not all(_num(v) and v > 0 for v in res.values()):
        s.fail("limits.resolution", "expected {unit: positive step}")
    _conditions(s, data["conditions"])
    rows = data["parameters"]
    if not isinstance(rows, list) or not rows:
        s.fail("parameters", "expected a non-empty list of rows")
    seen = set()
    for i, row in enumerate(rows):
        where = f"row {row.get('name', i + 1) if isinstance(row, dict) else i + 1}"
        s.keys(where, row, ROW_KEYS, ROW_REQUIRED)
        if row["name"] in seen:
            s.fail(where, "duplicate row name")
        seen.add(row["name"])
        s.limits(where, row)
        if row.get("view", None) is not None and row["view"] not in ROW_VIEWS:
            s.fail(where, f"view '{row['view']}' unknown (omit it, or one of {', '.join(ROW_VIEWS)})")
        if row["unit"] not in res:
            s.fail(where, f"unit '{row['unit']}' has no resolution in limits.resolution")
    return data


def _pins(s: _Schema, pins) -> None:
    if not isinstance(pins, list) or not pins:
        s.fail("pins", "expected a non-empty list of pins in port order")
    seen = set()
    for i, pin in enumerate(pins):
        where = f"pins[{i}]"
        s.keys(where, pin, PIN_KEYS, PIN_KEYS)
        if not isinstance(pin["name"], str) or not pin["name"] or pin["name"] in seen:
            s.fail(where, f"name {pin['name']!r} empty, not text or used twice")
        seen.add(pin["name"])
        if pin["type"] not in PIN_TYPES:
            s.fail(where, f"type '{pin['type']}' unknown (one of {', '.join(sorted(PIN_TYPES))})")
        if pin["direction"] not in PIN_DIRECTIONS:
            s.fail(where, f"direction '{pin['direction']}' unknown (one of {', '.join(sorted(PIN_DIRECTIONS))})")


def port_order(block: str) -> list[str]:
    """The block's ports in order, as its datasheet declares them (its interface)."""
    return [p["name"] for p in load(block)["pins"]]


def _conditions(s: _Schema, c) -> None:
    s.keys("conditions", c, set(CONDITIONS), CONDITIONS_REQUIRED)
    for k, v in c.items():
        where, kind = f"conditions.{k}", CONDITIONS[k]
        if kind == "bench" and v not in BENCHES:
            s.fail(where, f"'{v}' unknown (one of {', '.join(BENCHES)})")
        if kind == "num" and not _num(v):
            s.fail(where, f"expected a number, got {v!r}")
        elif kind == "pair" and not (isinstance(v, list) and len(v) == 2 and all(map(_num, v)) and v[0] < v[1]):
            s.fail(where, f"expected [low, high] numbers, low < high, got {v!r}")
        elif kind == "pvt":
            s.keys(where, v, set(CORNER_KEYS), set(CORNER_KEYS))
            if not all(isinstance(x, list) and x for x in v.values()):
                s.fail(where, "expected a non-empty list per key")
        elif kind == "corners":
            if not isinstance(v, list) or not v:
                s.fail(where, "expected a non-empty list of corners")
            for i, corner in enumerate(v):
                s.keys(f"{where}[{i}]", corner, set(CORNER_KEYS), set(CORNER_KEYS))
        elif kind == "map":
            s.keys(where, v, set(v) if isinstance(v, dict) else set())
        elif kind == "parts":
            s.keys(where, v, set(v) if isinstance(v, dict) else set())
            for part, vals in v.items():
                if not isinstance(vals, dict) or not all(map(_num, vals.values())):
                    s.fail(f"{where}.{part}", "expected {quantity_unit: number}")
        elif kind == "trim":
            _trim(s, where, v)
        elif kind == "two_tone":
            s.keys(where, v, {"settle_ns", "reason"}, {"settle_ns", "reason"})
            if not (_num(v["settle_ns"]) and v["settle_ns"] > 0):
                s.fail(f"{where}.settle_ns", f"expected a positive number, got {v['settle_ns']!r}")
        elif kind == "text" and not (isinstance(v, dict) and all(isinstance(x, str) for x in v.values())):
            s.fail(where, "expected {topic: text}")


TRIM_KEYS = {"code_pins", "spiral", "spiral_error", "target_GHz", "window_MHz", "temp_C", "vdd_V",
             "sweep_GHz", "sweep_points", "rule"}


def _trim(s: _Schema, where: str, v) -> None:
    """conditions.trim (olta.trim): every key, numbers where numbers go, the code pins b0..b<n-1>,
    a positive window and spiral error below 1, the target inside the sweep."""
    s.keys(where, v, TRIM_KEYS, TRIM_KEYS)
    pins = v["code_pins"]
    if not isinstance(pins, list) or not pins or pins != [f"b{i}" for i in range(len(pins))]:
        s.fail(f"{where}.code_pins", f"expected [b0, b1, ...] in bit order, got {pins!r}")
    for k in ("spiral_error", "target_GHz", "window_MHz", "temp_C", "vdd_V", "sweep_points"):
        if not _num(v[k]):
            s.fail(f"{where}.{k}", f"expected a number, got {v[k]!r}")
    if not (0 < v["window_MHz"] and 0 < v["spiral_error"] < 1 and v["vdd_V"] > 0):
        s.fail(where, "window_MHz, vdd_V and spiral_error must be positive, spiral_error below 1")
    if not (isinstance(v["sweep_points"], int) and v["sweep_points"] >= 3):
        s.fail(f"{where}.sweep_points", f"expected a whole number >= 3, got {v['sweep_points']!r}")
    sw = v["sweep_GHz"]
    if not (isinstance(sw, list) and len(sw) == 2 and all(map(_num, sw)) and sw[0] < v["target_GHz"] < sw[1]):
        s.fail(f"{where}.sweep_GHz", f"expected [low, high] around target_GHz {v['target_GHz']!r}, got {sw!r}")
    if not isinstance(v["spiral"], str) or not isinstance(v["rule"], str) or not v["rule"].strip():
        s.fail(where, "spiral (the tank spiral's instance name) and rule (text) must be text")


def load(block: str) -> dict:
    path = block_dir(block) / "spec.yaml"
    return validate(load_yaml(path), path)


def bench_kind(block: str) -> str:
    """What benches measure a block (its datasheet's conditions.bench): lna, mirror or bank."""
    return load(block)["conditions"]["bench"]


def limits(row: dict) -> tuple[float | None, float | None]:
    """The row's (min, max), None where it has no limit on that side."""
    return row.get("min"), row.get("max")


def resolution(block: str, row: dict) -> float:
    """The datasheet's resolution step for this row's unit (the convention in its header)."""
    return load(block)["limits"]["resolution"][row["unit"]]


@dataclass
class Check:
    block: str
    view: str
    corner: str
    parameter: str
    value: float | None
    min: float | None
    max: float | None
    unit: str
    brief: str
    margin: float | None
    status: str

    @property
    def passed(self) -> bool:
        return self.status == "pass"


def check_one(block: str, view: str, corner: str, row: dict, figures: dict) -> Check:
    """Inclusive limits (the datasheet header's convention). A figure that was not measured
    (missing or not finite) is 'not measured', which fails: nothing passes unmeasured."""
    lo, hi = limits(row)
    v = figures.get(row["measure"])
    measured = _num(v)
    margins = []
    if measured and lo is not None:
        margins.append(v - lo)
    if measured and hi is not None:
        margins.append(hi - v)
    margin = min(margins) if margins else None
    status = "not measured" if not measured else ("pass" if margin >= 0 else "fail")
    return Check(block, view, corner, row["name"], float(v) if measured else None, lo, hi,
                 row["unit"], str(row["brief"]), margin, status)


def is_mc(view: str) -> bool:
    """Monte Carlo result views: mmmc, statmc, extracted-mmmc, ... (schematic or extracted)."""
    return view.endswith("mc")


def applies(row: dict, view: str) -> bool:
    """A `view: mc` row applies to every MC view (schematic or extracted), the others to every
    corner view (schematic or extracted): the extracted view is held to the same datasheet."""
    return (row.get("view") == "mc") == is_mc(view)


def check(block: str, results: dict[tuple[str, str], dict], required=()) -> list[Check]:
    """results: {(view, corner): figures}. A view in `required` with no result at all gets one
    failing 'not measured' row per applicable datasheet row (corner '-'), so a sign-off whose
    extracted run is missing cannot pass. A result that names a bench it did not run
    (fig["not_run"]: a CI form's spiral-error die, olta.flow.two_tone_runs) gets no row for
    the figures that bench gives; the documented sign-off refuses such a result
    (flow.coverage_gaps), and the CI gates hold which rows each die keeps."""
    spec = load(block)
    out = []
    have = {v for v, _ in results}
    todo = sorted(results.items()) + [((v, "-"), {}) for v in required if v not in have]
    for (view, corner), fig in todo:
        not_run = set(fig.get("not_run", {}).get("figures", ()))
        for row in spec["parameters"]:
            if applies(row, view) and row["measure"] not in not_run:
                out.append(check_one(block, view, corner, row, fig))
    return out


def fmt(x, nd=3) -> str:
    return "-" if x is None else f"{x:.{nd}g}"


RESULT_WORD = {"pass": "pass", "fail": "FAIL", "not measured": "NOT MEASURED"}


def table(checks: list[Check]) -> str:
    head = f"{'block':<12}{'view':<16}{'corner':<18}{'parameter':<15}{'value':>10}{'limit':>16}  {'brief':<28}{'margin':>9}  result"
    lines = [head, "-" * len(head)]
    for c in checks:
        lim = f"{fmt(c.min)}..{fmt(c.max)}"
        lines.append(f"{c.block:<12}{c.view:<16}{c.corner:<18}{c.parameter:<15}{fmt(c.value, 4):>10}"
                     f"{lim:>16}  {c.brief[:28]:<28}{fmt(c.margin):>9}  {RESULT_WORD[c.status]}")
    return "\n".join(lines)


def write(block: str, checks: list[Check], out_dir=None) -> None:
    """<out_dir or build/results>/<block>.json: one row per block, view, corner, parameter."""
    path = Path(out_dir or BUILD / "results") / f"{block}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([asdict(c) | {"pass": c.passed} for c in checks], indent=1))


# --- the one list (unmet.yaml): figures not met, and what the brief asks for, not built ----
UNMET = ROOT / "unmet.yaml"
UNMET_SECTIONS = ("not_met", "not_built")
UNMET_KEYS = {"block", "view", "corner", "figure", "value", "limit", "reason"}
NOT_BUILT_KEYS = {"item", "reason"}
ANY_CORNER = "*"                # a listed row for every corner of its view
RESULT_VIEWS = ("schematic", "mmmc", "statmc", "extracted", "extracted-mmmc")   # olta.flow's views


def load_unmet_file(path: Path | None = None) -> dict[str, list[dict]]:
    """Both sections of the one list, validated: not_met (figures: block, view, corner or '*',
    figure = a datasheet row name, value, limit, reason) and not_built (item = an id of the
    brief's list, brief.yaml, and reason). A malformed entry is one OltaError line."""
    path = path or UNMET
    d = load_yaml(path)
    if not isinstance(d, dict) or set(d) != set(UNMET_SECTIONS):
        raise OltaError(f"{path}: expected exactly the sections {', '.join(UNMET_SECTIONS)}")
    for sec in UNMET_SECTIONS:
        d[sec] = d[sec] or []
        if not isinstance(d[sec], list):
            raise OltaError(f"{path}: {sec}: expected a list")
    for i, r in enumerate(d["not_met"], 1):
        _not_met_row(path, i, r)
    from .brief import items
    ids, seen = {it["id"] for it in items()}, set()
    for i, r in enumerate(d["not_built"], 1):
        where = f"{path}: not_built {i}"
        if not isinstance(r, dict) or set(r) != NOT_BUILT_KEYS:
            raise OltaError(f"{where}: expected exactly the keys {', '.join(sorted(NOT_BUILT_KEYS))}")
        if r["item"] not in ids:
            raise OltaError(f"{where}: '{r['item']}' is not an item of the brief's list (brief.yaml)")
        if r["item"] in seen:
            raise OltaError(f"{where}: '{r['item']}' listed twice")
        seen.add(r["item"])
        if not str(r["reason"]).strip():
            raise OltaError(f"{where}: an item not built needs its reason")
    return d


def _not_met_row(path: Path, i: int, r) -> None:
    where = f"{path}: not_met {i}"
    if not isinstance(r, dict) or set(r) != UNMET_KEYS:
        raise OltaError(f"{where}: expected exactly the keys {', '.join(sorted(UNMET_KEYS))}")
    if not str(r["reason"]).strip():
        raise OltaError(f"{where}: a figure not yet met needs its reason")
    if r["block"] not in BLOCK_NAMES:
        raise OltaError(f"{where}: block '{r['block']}' unknown (one of {', '.join(BLOCK_NAMES)})")
    if r["view"] not in RESULT_VIEWS:
        raise OltaError(f"{where}: view '{r['view']}' unknown (one of {', '.join(RESULT_VIEWS)})")
    row = next((p for p in load(r["block"])["parameters"] if p["name"] == r["figure"]), None)
    if row is None or not applies(row, r["view"]):
        raise OltaError(f"{where}: {r['block']} has no datasheet row '{r['figure']}' in view {r['view']}")


def load_unmet(path: Path | None = None) -> list[dict]:
    """The figures not yet met (the not_met section)."""
    return load_unmet_file(path)["not_met"]


def load_not_built(path: Path | None = None) -> list[dict]:
    """What the brief asks for and is not built or not shown yet (the not_built section)."""
    return load_unmet_file(path)["not_built"]


def _listed(row: dict, c: Check) -> bool:
    return (row["block"], row["view"], row["figure"]) == (c.block, c.view, c.parameter) \
        and row["corner"] in (c.corner, ANY_CORNER)


def reconcile(checks: list[Check], rows: list[dict]) -> tuple[list[Check], list[dict]]:
    """(failing checks the list does not hold, listed rows that were checked here and now pass
    at every corner they name: stale). Listed rows this run did not check are neither."""
    unlisted = [c for c in checks if not c.passed and not any(_listed(r, c) for r in rows)]
    stale = []
    for r in rows:
        hits = [c for c in checks if _listed(r, c)]
        if hits and all(c.passed for c in hits):
            stale.append(r)
    return unlisted, stale


def gate(checks: list[Check], rows: list[dict] | None = None) -> list[str]:
    """What fails the gate, one line each: a failing row the one list does not hold, a listed
    row that now passes (stale). Empty when every failure is listed and every listing true."""
    unlisted, stale = reconcile(checks, load_unmet() if rows is None else rows)
    return ([f"{c.block} {c.view} {c.corner} {c.parameter}: {c.status} ({fmt(c.value, 4)}, limit "
             f"{fmt(c.min)}..{fmt(c.max)}) is not in unmet.yaml" for c in unlisted]
            + [f"unmet.yaml lists {r['block']} {r['view']} {r['corner']} {r['figure']}, which now passes "
               "(stale row)" for r in stale])


def unmet_text(rows: list[dict], not_built: list[dict]) -> str:
    """Both sections of the one list, as CI prints them."""
    out = ["Figures not yet met (unmet.yaml, not_met):" + ("" if rows else " none")]
    out += [f"  {r['block']} {r['view']} {r['corner']} {r['figure']}: {r['value']} (limit {r['limit']}): "
            f"{' '.join(str(r['reason']).split())}" for r in rows]
    out.append("Asked for by the brief, not built yet (unmet.yaml, not_built):" + ("" if not_built else " none"))
    out += [f"  {r['item']}: {' '.join(str(r['reason']).split())}" for r in not_built]
    return "\n".join(out)
