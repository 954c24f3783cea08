"""The specification as data, and the one checker that holds every figure against it."""
import json
import math
from dataclasses import dataclass, asdict
from pathlib import Path

import yaml

from . import BUILD, OltaError
from .netlist import block_dir


def load(block: str) -> dict:
    path = block_dir(block) / "spec.yaml"
    if not path.is_file():
        raise OltaError(f"{path} missing")
    return yaml.safe_load(path.read_text())


def limits(row: dict) -> tuple[float | None, float | None]:
    """Limit in use: a revision replaces the brief-derived limit, never silently."""
    rev = row.get("revision") or {}
    return rev.get("min", row.get("min")), rev.get("max", row.get("max"))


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
    passed: bool


def check_one(block: str, view: str, corner: str, row: dict, figures: dict) -> Check:
    """A figure that was not measured (missing or NaN) fails: nothing passes unmeasured."""
    lo, hi = limits(row)
    v = figures.get(row["measure"])
    measured = isinstance(v, (int, float)) and math.isfinite(v)
    margins = []
    if measured and lo is not None:
        margins.append(v - lo)
    if measured and hi is not None:
        margins.append(hi - v)
    margin = min(margins) if margins else None
    ok = measured and (margin is None or margin >= 0)
    return Check(block, view, corner, row["name"], float(v) if measured else None, lo, hi,
                 row.get("unit", ""), str(row.get("brief", "")), margin, bool(ok))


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
    extracted run is missing cannot pass."""
    spec = load(block)
    out = []
    have = {v for v, _ in results}
    todo = sorted(results.items()) + [((v, "-"), {}) for v in required if v not in have]
    for (view, corner), fig in todo:
        for row in spec["parameters"]:
            if applies(row, view):
                out.append(check_one(block, view, corner, row, fig))
    return out


def fmt(x, nd=3) -> str:
    return "-" if x is None else f"{x:.{nd}g}"


def table(checks: list[Check]) -> str:
    head = f"{'block':<12}{'view':<16}{'corner':<18}{'parameter':<15}{'value':>10}{'limit':>16}  {'brief':<28}{'margin':>9}  result"
    lines = [head, "-" * len(head)]
    for c in checks:
        lim = f"{fmt(c.min)}..{fmt(c.max)}"
        lines.append(f"{c.block:<12}{c.view:<16}{c.corner:<18}{c.parameter:<15}{fmt(c.value, 4):>10}"
                     f"{lim:>16}  {c.brief[:28]:<28}{fmt(c.margin):>9}  {'pass' if c.passed else 'FAIL'}")
    return "\n".join(lines)


def write(block: str, checks: list[Check], out_dir=None) -> None:
    """<out_dir or build/results>/<block>.json: one row per block, view, corner, parameter."""
    path = Path(out_dir or BUILD / "results") / f"{block}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([asdict(c) | {"pass": c.passed} for c in checks], indent=1))
