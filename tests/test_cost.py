"""The budget by count (olta.cost, ci_budget.yaml): the checker on made-up counts (each kind at
its budget, each one past it alone), logs and budget files it cannot read, the log written by
threads and processes at once, the two-tone's kind told from the netlists' own first lines,
the ngspice hook on a real run and a cache hit, and the gate: the session's own log against
the committed budget, after every other test."""
import json
import os
import subprocess
import sys
import threading
import uuid
from dataclasses import replace
from pathlib import Path

import pytest

from olta import OltaError, benches, cli, cost, netlist, spice
from olta.verify import pexreduce
from olta.verify.pexnet import KpexNetlist, convert

BUDGET = {k: {"max": 3, "reason": f"made up for {k}"} for k in cost.KINDS}


def _log(path: Path, lines: list[str]) -> Path:
    path.write_text("".join(ln + "\n" for ln in lines))
    return path


def _line(kind: str) -> str:
    return json.dumps({"kind": kind, "test": "tests/test_x.py::test_y"})


# ---------------------------------------------------------------- the checker
def test_every_kind_at_its_budget_passes():
    assert cost.check({k: 3 for k in cost.KINDS} | {"ngspice_cached": 99}, BUDGET) == []


@pytest.mark.parametrize("kind", cost.KINDS)
def test_one_kind_one_past_its_budget_fails(kind):
    """Each kind one past its max while the others stay at theirs: one problem, naming it with
    its count, max and reason."""
    counts = {k: 3 for k in cost.KINDS} | {kind: 4}
    assert cost.check(counts, BUDGET) == [f"{kind}: 4 counted, past its budget of 3 (made up for {kind})"]


def test_cached_runs_are_shown_not_held():
    assert cost.check({"ngspice_cached": 10 ** 6}, BUDGET) == []
    assert "shown, no budget" in cost.table({"ngspice_cached": 5}, BUDGET)


@pytest.mark.parametrize("damage,words", [
    (lambda b: b.pop("kit_lvs"), "kit_lvs: no budget"),
    (lambda b: b["kpex"].update(max="ten"), "kpex: budget max 'ten' is not a non-negative integer"),
    (lambda b: b["kpex"].update(max=-1), "kpex: budget max -1 is not a non-negative integer"),
    (lambda b: b["kpex"].update(max=2.5), "kpex: budget max 2.5 is not a non-negative integer"),
    (lambda b: b["kpex"].update(max=True), "kpex: budget max True is not a non-negative integer"),
    (lambda b: b["kpex"].pop("max"), "kpex: budget max None is not a non-negative integer"),
    (lambda b: b["kit_drc"].pop("reason"), "kit_drc: budget has no reason"),
    (lambda b: b["kit_drc"].update(reason="  "), "kit_drc: budget has no reason"),
    (lambda b: b.update(kit_drc=5), "kit_drc: budget entry is not {max: N, reason: ...}: 5"),
    (lambda b: b["kit_drc"].update(mx=5), "kit_drc: budget entry has unknown keys ['mx']"),
    (lambda b: b.update(ngspice_cached={"max": 1, "reason": "x"}), "ngspice_cached: budget for an unknown kind"),
], ids=["kind_missing", "max_text", "max_negative", "max_float", "max_bool", "max_missing", "no_reason",
        "blank_reason", "not_a_mapping", "unknown_key", "unknown_kind"])
def test_garbled_budget_fails(damage, words):
    """A budget entry missing, its max not a non-negative integer, no reason: a problem naming the
    kind, even with every count at zero (a budget that cannot be read holds nothing)."""
    budget = {k: dict(v) for k, v in BUDGET.items()}
    damage(budget)
    assert any(p.startswith(words) for p in cost.check(dict.fromkeys(cost.KINDS, 0), budget)), \
        cost.check(dict.fromkeys(cost.KINDS, 0), budget)


def test_a_budget_that_is_not_a_mapping_fails():
    assert cost.check({}, None) and cost.check({}, ["kpex"])


def test_a_counted_kind_without_budget_fails():
    assert cost.check({"kpex_twice": 1}, BUDGET) == ["kpex_twice: 1 counted, no budget"]


def test_the_committed_budget_is_whole():
    """ci_budget.yaml: every kind with a max and a reason, nothing else."""
    assert cost.check(dict.fromkeys(cost.KINDS, 0), cost.load_budget()) == []


def test_a_budget_file_with_bad_yaml_fails(tmp_path):
    p = tmp_path / "b.yaml"
    p.write_text("kpex: {max: 3, reason: [unclosed\n")
    with pytest.raises(OltaError, match="YAML syntax error"):
        cost.load_budget(p)
    with pytest.raises(OltaError, match="missing"):
        cost.load_budget(tmp_path / "none.yaml")


# ---------------------------------------------------------------- the log
def test_log_counts_by_kind(tmp_path):
    p = _log(tmp_path / "c.jsonl", [_line("kpex"), _line("kpex"), json.dumps({"kind": "ngspice_cached"})])
    assert cost.read(p) == dict.fromkeys(cost.KINDS + cost.SHOWN, 0) | {"kpex": 2, "ngspice_cached": 1}
    assert cost.by_module(p) == {"tests/test_x.py": {"kpex": 2}, "-": {"ngspice_cached": 1}}


@pytest.mark.parametrize("bad,words", [
    ('{"kind": "kpex"', "c.jsonl:2: not a cost line"),             # cut short (a write that broke off)
    ("kpex", "c.jsonl:2: not a cost line"),
    ("", "c.jsonl:2: not a cost line"),
    ('["kpex"]', "c.jsonl:2: not a cost line"),
    ('{"kind": "kpex", "test": 3}', "c.jsonl:2: not a cost line"),
    ('{"kind": "kpex_twice"}', "c.jsonl:2: unknown kind 'kpex_twice'"),
    ('{"test": "t"}', "c.jsonl:2: unknown kind None"),
], ids=["cut_short", "bare_word", "blank", "not_an_object", "test_not_text", "unknown_kind", "no_kind"])
def test_a_log_line_it_cannot_read_fails(tmp_path, bad, words):
    """One line naming the file and line: a count that cannot be read is no count."""
    p = _log(tmp_path / "c.jsonl", [_line("kpex"), bad, _line("kpex")])
    with pytest.raises(OltaError) as e:
        cost.read(p)
    assert words in str(e.value) and "\n" not in str(e.value), str(e.value)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(OltaError, match="cost log missing"):
        cost.read(tmp_path / "none.jsonl")


def test_record_writes_nothing_without_the_variable(tmp_path, monkeypatch):
    monkeypatch.delenv(cost.ENV, raising=False)
    monkeypatch.chdir(tmp_path)
    cost.record("kpex")
    assert list(tmp_path.iterdir()) == []


def test_record_refuses_an_unknown_kind(tmp_path, monkeypatch):
    monkeypatch.setenv(cost.ENV, str(tmp_path / "c.jsonl"))
    with pytest.raises(OltaError, match="unknown kind"):
        cost.record("kpex_twice")


THREADS, CHILDREN, EACH = 8, 2, 200
CHILD = "from olta import cost\nfor _ in range({n}): cost.record('kit_lvs')\n"


def test_threads_and_processes_write_one_log_at_once(tmp_path, monkeypatch):
    """8 threads and 2 child processes (inheriting the variable) record 200 lines each at once:
    every line whole, every one counted."""
    log = tmp_path / "c.jsonl"
    monkeypatch.setenv(cost.ENV, str(log))
    kids = [subprocess.Popen([sys.executable, "-c", CHILD.format(n=EACH)]) for _ in range(CHILDREN)]
    threads = [threading.Thread(target=lambda: [cost.record("kpex") for _ in range(EACH)]) for _ in range(THREADS)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert [k.wait() for k in kids] == [0] * CHILDREN
    counts = cost.read(log)
    assert (counts["kpex"], counts["kit_lvs"]) == (THREADS * EACH, CHILDREN * EACH)


# ---------------------------------------------------------------- which kind a run is
def _bank_full(tmp_path) -> str:
    """A converted (full) extracted netlist as olta.verify.pexnet writes it: the made-up kpex
    netlist of CS-LD's bank switches of tests/test_repeatable.py."""
    from test_repeatable import BANK, bank_kpex
    p = tmp_path / "k.spice"
    p.write_text(bank_kpex([8, 9, 10, 11, 12, 13], 1))
    return convert(KpexNetlist.read(p), BANK, [])


def test_two_tone_kind_is_read_from_the_netlists_own_first_lines(tmp_path):
    """The full netlist as pexnet writes it, merged (the reduction gate's reference) or with the
    KLU line before it: full; as pexreduce writes it: reduced; the schematic: schematic; any other
    bench: other."""
    full = _bank_full(tmp_path)
    reduced = pexreduce.reduce_text(full)[0]
    assert cost.deck_kind("iip3", full) == "two_tone_full_extracted"
    assert cost.deck_kind("iip3", pexreduce.merge_parallel(full)[0]) == "two_tone_full_extracted"
    assert cost.deck_kind("iip3", ".option klu\n" + full) == "two_tone_full_extracted"
    assert cost.deck_kind("iip3", reduced) == "two_tone_reduced_extracted"
    assert cost.deck_kind("iip3", netlist.render("cs_ld")) == "two_tone_schematic"
    assert cost.deck_kind("sp", reduced) == "ngspice_other"
    # the mark is a first-of-line comment: the same words elsewhere on a line are not it
    assert cost.deck_kind("iip3", "Rx a b 1 $ reduced by olta.verify.pexreduce:\n") == "two_tone_schematic"


def test_the_two_tone_bench_is_the_one_counted(tmp_path, monkeypatch):
    """olta.benches' two-tone hands ngspice its deck under the bench name cost reads, with the
    DUT netlist in it: schematic, and reduced on a reduced netlist (captured, not run)."""
    seen = []

    def capture(deck, bench, corner, *a, **kw):
        seen.append(cost.deck_kind(bench, deck))
        raise RuntimeError("captured")
    monkeypatch.setattr(benches, "run", capture)
    s = benches.Setup("cs_ld", code=0)        # a code given: no trim runs before the two-tone
    reduced = pexreduce.reduce_text(_bank_full(tmp_path))[0]
    for setup in (s, replace(s, dut_netlist=reduced)):
        with pytest.raises(RuntimeError, match="captured"):
            benches._two_tone(setup, -30.0)
    assert seen == ["two_tone_schematic", "two_tone_reduced_extracted"]


def test_ngspice_run_and_cache_hit_are_counted(tmp_path):
    """A real ngspice run (a deck no run had before) adds one ngspice_other line to the session's
    log, under this test; the same deck again is a cache hit: one ngspice_cached line."""
    log = Path(os.environ[cost.ENV])
    deck = f"* cost hook\n* {uuid.uuid4()}\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nwrdata r.txt v(a)\n.endc\n.end\n"
    before = len(log.read_text().splitlines())
    spice.run(deck, "cost_hook", "first", tmp_path / "a")
    spice.run(deck, "cost_hook", "again", tmp_path / "b")
    new = [json.loads(ln) for ln in log.read_text().splitlines()[before:]]
    here = os.environ["PYTEST_CURRENT_TEST"].rsplit(" (", 1)[0]
    assert new == [{"kind": "ngspice_other", "test": here}, {"kind": "ngspice_cached", "test": here}]


# ---------------------------------------------------------------- olta cost
def test_olta_cost_holds_a_log_to_the_committed_budget(tmp_path, capsys):
    """The planted case: a log with each kind at its committed max passes `olta cost --check`;
    one kind one past fails (exit 1) naming it; a garbled log is an error (exit 2)."""
    budget = cost.load_budget()
    at = [_line(k) for k in cost.KINDS for _ in range(budget[k]["max"])]
    assert cli.main(["cost", "--counts", str(_log(tmp_path / "at.jsonl", at)), "--check"]) == 0
    assert "within" in capsys.readouterr().out
    past = _log(tmp_path / "past.jsonl", at + [_line("kit_lvs")])
    assert cli.main(["cost", "--counts", str(past), "--check"]) == 1
    out = capsys.readouterr().out
    assert f"kit_lvs: {budget['kit_lvs']['max'] + 1} counted, past its budget" in out, out
    assert cli.main(["cost", "--counts", str(_log(tmp_path / "bad.jsonl", ["kpex"])), "--check"]) == 2


# ---------------------------------------------------------------- the gate
def test_session_within_budget():
    """The gate: this session's cost log (OLTA_COST_LOG, tests/conftest.py) against ci_budget.yaml.
    tests/conftest.py's pytest_collection_modifyitems moves this test after every other test of
    the session, so the log holds all of their runs. A log that is missing or has a line it cannot
    read fails (a check that cannot run); a session on a subset of the tests counts less and
    passes; one past any budget fails. The counts are printed (pytest -s, or on failure)."""
    log = Path(os.environ[cost.ENV])
    counts, budget = cost.read(log), cost.load_budget()
    print(f"\n{cost.table(counts, budget)}")
    problems = cost.check(counts, budget)
    assert not problems, "\n".join(problems)
