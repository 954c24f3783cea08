"""The run record's cost: every costly operation counted by kind, held to a budget by count.

record(kind) appends one JSON line {"kind": ..., "test": ...} to the file named by OLTA_COST_LOG
(nothing when it is unset), opened with O_APPEND for each line, so the threads of one process
and the `python -m olta.cli` children the tests start (they inherit the variable) write to one
log at once. `test` is pytest's current test (PYTEST_CURRENT_TEST, which children inherit too),
or absent outside pytest. The hooks sit right after the process returned (a process that ran,
whatever its outcome; a stand-in for subprocess.run starts none and counts none):
  kpex                        olta.verify.pex._kpex: one kpex extraction (kpex's own netlist
                              reduction after it is part of it, not counted)
  kit_drc                     olta.verify.drc.run: one run of the kit's run_drc.py (run_batch
                              is one such run over several layouts)
  kit_lvs                     olta.verify.lvs.run_with_cdl: one run of the kit's run_lvs.py
                              (pex's LVS of each spiral cell included)
  two_tone_*, ngspice_other   olta.spice.run: one ngspice run (deck_kind tells which)
  ngspice_cached              olta.spice.run: a deck taken from build/sim-cache, no ngspice run
A stand-in runner script a test puts in the kit's place (tests/test_cannot_run.py,
tests/test_drc_lvs.py) is a process that ran: it counts, and the budget's reasons say so.
ngspice_cached is counted and shown, held to no budget: it costs no simulation, and beside the
runs it shows where a count moved because a deck stopped being shared.

read(path) -> counts; check(counts, budget) -> problems; the budget is ci_budget.yaml at the
repository root ({kind: {max: N, reason: "..."}}, every kind of KINDS). tests/test_cost.py
holds a pytest session's log to it after every other test; `olta cost` prints the table.
"""
import json
import os
import re
from pathlib import Path

from . import BUILD, ROOT, OltaError

ENV = "OLTA_COST_LOG"
CI_LOG = BUILD / "ci-cost.jsonl"           # tests/conftest.py points ENV here unless it is set
BUDGET = ROOT / "ci_budget.yaml"
KINDS = ("kpex", "kit_drc", "kit_lvs", "two_tone_full_extracted", "two_tone_reduced_extracted",
         "two_tone_schematic", "ngspice_other")
SHOWN = ("ngspice_cached",)                # counted and shown, no budget (module doc)
TWO_TONE_BENCH = "iip3"                    # olta.benches._two_tone's bench name
# the first comment lines the extracted netlists carry: olta.verify.pexnet.convert writes the
# full netlist's, olta.verify.pexreduce.write adds its own line to the full netlist's head
FULL_MARK = re.compile(r"^\* \S+: extracted by klayout-pex .*converted by olta\.verify\.pexnet", re.M)
REDUCED_MARK = re.compile(r"^\* reduced by olta\.verify\.pexreduce:", re.M)


def deck_kind(bench: str, deck: str) -> str:
    """The kind of one ngspice run of `deck` for `bench`: a two-tone on the reduced extracted
    netlist (REDUCED_MARK), on the full one (FULL_MARK alone) or on the schematic (neither),
    or any other run."""
    if bench != TWO_TONE_BENCH:
        return "ngspice_other"
    if REDUCED_MARK.search(deck):
        return "two_tone_reduced_extracted"
    return "two_tone_full_extracted" if FULL_MARK.search(deck) else "two_tone_schematic"


def record(kind: str) -> None:
    """One line for `kind` in the log named by OLTA_COST_LOG; nothing when it is unset."""
    path = os.environ.get(ENV)
    if not path:
        return
    if kind not in KINDS + SHOWN:
        raise OltaError(f"cost: unknown kind {kind!r}")
    line = {"kind": kind}
    if test := os.environ.get("PYTEST_CURRENT_TEST"):
        line["test"] = test.rsplit(" (", 1)[0]
    fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(fd, (json.dumps(line) + "\n").encode())     # one write: whole lines never mix
    finally:
        os.close(fd)


def read_lines(path: Path) -> list[dict]:
    """Every line of a cost log; OltaError (file and line) on a missing file, a line that is not
    a JSON object with a known kind (and a text `test` if any)."""
    path = Path(path)
    if not path.is_file():
        raise OltaError(f"{path}: cost log missing")
    out = []
    for n, ln in enumerate(path.read_text().splitlines(), 1):
        try:
            d = json.loads(ln)
        except ValueError:
            d = None
        if not isinstance(d, dict) or not isinstance(d.get("test", ""), str):
            raise OltaError(f"{path}:{n}: not a cost line: {ln[:80]!r}")
        if d.get("kind") not in KINDS + SHOWN:
            raise OltaError(f"{path}:{n}: unknown kind {d.get('kind')!r}")
        out.append(d)
    return out


def read(path: Path) -> dict[str, int]:
    """Counts by kind (every kind of KINDS and SHOWN, 0 where none) of a cost log (read_lines)."""
    counts = dict.fromkeys(KINDS + SHOWN, 0)
    for d in read_lines(path):
        counts[d["kind"]] += 1
    return counts


def by_module(path: Path) -> dict[str, dict[str, int]]:
    """Counts by test module, then kind (only those counted), of a cost log: where to write a
    budget's reason from. Lines without a test are under '-'."""
    out: dict[str, dict[str, int]] = {}
    for d in read_lines(path):
        mod = out.setdefault(d.get("test", "-").split("::")[0], {})
        mod[d["kind"]] = mod.get(d["kind"], 0) + 1
    return out


def _entry_problems(kind: str, entry) -> list[str]:
    if not isinstance(entry, dict):
        return [f"{kind}: budget entry is not {{max: N, reason: ...}}: {entry!r}"]
    out = []
    m = entry.get("max")
    if not isinstance(m, int) or isinstance(m, bool) or m < 0:
        out.append(f"{kind}: budget max {m!r} is not a non-negative integer")
    if not (isinstance(entry.get("reason"), str) and entry["reason"].strip()):
        out.append(f"{kind}: budget has no reason")
    if set(entry) - {"max", "reason"}:
        out.append(f"{kind}: budget entry has unknown keys {sorted(set(entry) - {'max', 'reason'})}")
    return out


def check(counts: dict[str, int], budget) -> list[str]:
    """One line per problem: a count past its budget (count, max, reason), a counted kind with no
    budget, a kind of KINDS missing from the budget, a budget for an unknown kind, a garbled
    budget entry (max not a non-negative integer, no reason). Empty: within budget."""
    if not isinstance(budget, dict):
        return [f"budget: not a mapping of kind to {{max, reason}}: {type(budget).__name__}"]
    out = []
    for kind in KINDS:
        if kind not in budget:
            out.append(f"{kind}: no budget")
            continue
        bad = _entry_problems(kind, budget[kind])
        out += bad
        n = counts.get(kind, 0)
        if not bad and n > budget[kind]["max"]:
            out.append(f"{kind}: {n} counted, past its budget of {budget[kind]['max']} "
                       f"({budget[kind]['reason'].strip()})")
    out += [f"{k}: budget for an unknown kind (kinds: {', '.join(KINDS)})" for k in budget if k not in KINDS]
    out += [f"{k}: {n} counted, no budget" for k, n in counts.items() if k not in KINDS + SHOWN and n]
    return out


def load_budget(path: Path = BUDGET):
    """The budget file's data (olta.load_yaml: a missing file or bad YAML is one OltaError line)."""
    from . import load_yaml
    return load_yaml(path)


def table(counts: dict[str, int], budget=None) -> str:
    """The counts, one kind a line, each with its budget's max where the budget gives one."""
    lines = []
    for kind in (*KINDS, *SHOWN, *(k for k in counts if k not in KINDS + SHOWN)):
        entry = budget.get(kind) if isinstance(budget, dict) else None
        cap = "shown, no budget" if kind in SHOWN else (
            f"budget {entry['max']}" if isinstance(entry, dict) and "max" in entry else "no budget")
        lines.append(f"{counts.get(kind, 0):6d}  {kind:<28} ({cap})")
    return "\n".join(lines)
