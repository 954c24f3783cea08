"""The method's own validations (olta.validate) run in `make`; CI holds their report current:
every row of docs/validation.md carries the digest of its inputs, recomputed here from the
sources as they are now. A row whose inputs changed, a row missing, failed, unknown or twice,
and a digest cell missing or garbled fail; one source byte changed moves the digest."""
import shutil

import pytest

from olta import OltaError, validate


@pytest.fixture(scope="module")
def current():
    """Every validation row with a made-up result and its digest as the sources give it now."""
    stamps = {}
    return [{"name": r.name, "what": r.what, "passed": True, "figures": "made up",
             "digest": validate.digest(r, stamps)} for r in validate.rows()]


def test_the_committed_report_is_current():
    """docs/validation.md, as committed: every row of every suite, each passed in the run it names,
    each digest the one its inputs give now. A failure names the row and `make validate`."""
    problems = validate.stale(validate.read_report())
    assert not problems, "\n".join(problems)


def test_every_suite_gives_rows_with_distinct_names():
    names = [r.name for r in validate.rows()]
    assert names and len(set(names)) == len(names), names
    assert all(r.blocks and r.code for r in validate.rows())


def test_a_report_as_written_reads_back_current(current, tmp_path):
    path = validate.write_report(current, tmp_path / "v.md")
    back = validate.read_report(path)
    assert [(r["name"], r["digest"], r["passed"]) for r in back] == [(r["name"], r["digest"], True) for r in current]
    assert validate.stale(back) == []


def test_one_digest_changed_fails_naming_its_row(current, tmp_path):
    """A copy of the report with one hex digit of one row's digest changed: that row alone is
    stale, in one line naming it and `make validate`."""
    for i in (0, len(current) - 1):           # first and last row
        rows = [dict(r) for r in current]
        d = rows[i]["digest"]
        rows[i]["digest"] = d[:10] + ("0" if d[10] != "0" else "1") + d[11:]
        bad = validate.stale(validate.read_report(validate.write_report(rows, tmp_path / f"v{i}.md")))
        assert len(bad) == 1 and bad[0].startswith(rows[i]["name"]) and validate.MAKE in bad[0], bad


@pytest.mark.parametrize("garble", [
    lambda d: "",                              # the digest cell emptied
    lambda d: "`" + d[:-1] + "`",              # one digit short
    lambda d: "`" + d[:-1] + "g`",             # not hex
    lambda d: d,                               # without its backquotes
    lambda d: "`" + d + d[:2] + "`"])          # two digits too many
def test_a_missing_or_garbled_digest_fails(current, tmp_path, garble):
    path = validate.write_report(current, tmp_path / "v.md")
    d = current[1]["digest"]
    text = path.read_text()
    assert text.count(f"`{d}`") == 1
    path.write_text(text.replace(f"`{d}`", garble(d)))
    with pytest.raises(OltaError, match=f"{current[1]['name']}: its digest cell is missing or garbled"):
        validate.read_report(path)


def test_a_row_missing_failed_unknown_or_twice_fails(current, tmp_path):
    rows = [dict(r) for r in current]
    gone = rows.pop(2)
    rows[0]["passed"] = False
    rows.append(dict(rows[1]))
    rows.append(dict(rows[1], name="reduction/nokit"))
    bad = validate.stale(validate.read_report(validate.write_report(rows, tmp_path / "v.md")))
    assert sorted(bad) == sorted([f"{gone['name']}: not in the report; {validate.MAKE} writes it".replace(
        f"; {validate.MAKE}", f"; `{validate.MAKE}`"), f"{rows[0]['name']}: failed in the report's run",
        f"{rows[1]['name']}: listed twice in the report", "reduction/nokit: no such validation (olta/validate.py)"]), bad


@pytest.mark.parametrize("damage", ["missing", "no table", "a row cut short"])
def test_a_report_that_cannot_be_read_fails(current, tmp_path, damage):
    path = validate.write_report(current, tmp_path / "v.md")
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "no table":
        path.write_text("\n".join(ln for ln in lines if ln != validate.HEAD))
    else:
        i = lines.index(validate.HEAD) + 3
        lines[i] = lines[i][: len(lines[i]) // 2]
        path.write_text("\n".join(lines))
    with pytest.raises(OltaError):
        validate.read_report(path)


def test_one_source_byte_changed_moves_the_digest(tmp_path, monkeypatch):
    """A copy of olta/ with one byte of a file a row runs changed: that row's digest differs;
    a file it does not run, changed the same way, leaves it as it was."""
    row = validate.rows()[0]
    before = validate.digest(row)
    copy = tmp_path / "olta"
    shutil.copytree(validate.OLTA, copy, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(validate, "OLTA", copy)
    assert validate.digest(row) == before
    other = next(f for f in ("report.py", "plots.py", "rank.py") if f not in row.code)
    (copy / other).write_text((copy / other).read_text() + " ")
    assert validate.digest(row) == before
    f = copy / row.code[0]
    f.write_text(f.read_text() + " ")
    assert validate.digest(row) != before
    (copy / row.code[0]).unlink()
    with pytest.raises(OltaError, match="no olta/"):
        validate.digest(row)
