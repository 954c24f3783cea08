"""The brief as data (brief.yaml): its specification table, which every LNA datasheet holds
equal or tighter, and the list of what it asks to be built, each item built or listed in
unmet.yaml (not_built)."""
import importlib
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

from . import ROOT, OltaError, load_yaml

BRIEF = ROOT / "brief.yaml"
KINDS = ("block", "row", "layout_check", "planted_fault")


def load(path: Path | None = None) -> dict:
    d = load_yaml(path or BRIEF)
    if not isinstance(d, dict) or set(d) != {"table", "items"}:
        raise OltaError(f"{path or BRIEF}: expected the keys table and items")
    return d


def items(path: Path | None = None) -> list[dict]:
    """Every item of the brief's list: the listed ones, then one row item per table row and
    LNA (id row/<block>/<row>)."""
    d = load(path)
    t = d["table"]
    rows = [{"id": f"row/{b}/{r['name']}", "kind": "row", "block": b, "row": r["name"],
             "what": f"{b}: {r['brief']}"} for b in t["applies_to"] for r in t["rows"]]
    out = d["items"] + rows
    ids = [i["id"] for i in out]
    if dup := sorted({i for i in ids if ids.count(i) > 1}):
        raise OltaError(f"{path or BRIEF}: duplicate item id(s) {', '.join(dup)}")
    if bad := [i["id"] for i in out if i.get("kind") not in KINDS]:
        raise OltaError(f"{path or BRIEF}: item(s) {', '.join(bad)} of unknown kind (one of {', '.join(KINDS)})")
    return out


def _block_built(block: str) -> bool:
    from .netlist import BLOCK_NAMES, block_dir
    return block in BLOCK_NAMES and (block_dir(block) / "spec.yaml").is_file()


@lru_cache
def collected(test_file: str) -> frozenset[str]:
    """pytest node ids collected from one test file (a file that does not collect: none)."""
    from .tools import python_env
    r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        test_file], cwd=ROOT, capture_output=True, text=True, env=python_env())
    return frozenset(ln.strip() for ln in r.stdout.splitlines() if "::" in ln)


def built(item: dict) -> bool:
    """Whether the item stands in the project now (see brief.yaml for each kind's test)."""
    kind = item["kind"]
    if kind == "block":
        return _block_built(item["block"])
    if kind == "row":
        from . import spec
        return _block_built(item["block"]) and any(
            r["name"] == item["row"] for r in spec.load(item["block"])["parameters"])
    if kind == "layout_check":
        from .verify import LAYOUT_CHECKS
        target = LAYOUT_CHECKS.get(item["check"])
        if target is None:
            return False
        module, fn = target.split(":")
        return callable(getattr(importlib.import_module(module), fn, None))
    test_file = item["test"].split("::")[0]
    return (ROOT / test_file).is_file() and any(
        n == item["test"] or n.startswith(item["test"] + "[") for n in collected(test_file))


def audit(not_built: list[dict]) -> list[str]:
    """One line per item of the brief that is built and still listed as not built (stale), or
    neither built nor listed. Empty when the list holds exactly what is not built."""
    listed = {r["item"] for r in not_built}
    out = []
    for it in items():
        done = built(it)
        if done and it["id"] in listed:
            out.append(f"{it['id']}: built, and still listed in unmet.yaml not_built (stale)")
        elif not done and it["id"] not in listed:
            out.append(f"{it['id']}: not built, and not listed in unmet.yaml not_built ({it['what']})")
    return out


def eased(sheet: dict, path: Path | None = None) -> list[str]:
    """What a datasheet (spec.load's data) eases or lacks against the brief's table, one line
    each: a missing row, another unit, a side without its limit or one looser than the
    brief's, another supply. Empty when every row is equal or tighter."""
    t = load(path)["table"]
    rows = {r["name"]: r for r in sheet["parameters"]}
    out = []
    if sheet["conditions"]["vdd_V"] != t["vdd_V"]:
        out.append(f"vdd_V {sheet['conditions']['vdd_V']} is not the brief's {t['vdd_V']} V")
    for b in t["rows"]:
        r = rows.get(b["name"])
        if r is None:
            out.append(f"row {b['name']}: missing (brief: {b['brief']})")
            continue
        if r["unit"] != b["unit"]:
            out.append(f"row {b['name']}: unit '{r['unit']}', the brief's is '{b['unit']}'")
        for side, looser in (("min", lambda x, y: x < y), ("max", lambda x, y: x > y)):
            if side not in b:
                continue
            if r.get(side) is None:
                out.append(f"row {b['name']}: no {side} limit (brief: {b['brief']})")
            elif looser(r[side], b[side]):
                out.append(f"row {b['name']}: {side} {r[side]:g} eases the brief's {b[side]:g} {b['unit']}")
    return out
