"""The brief as data (brief.yaml): every LNA datasheet holds each row of the brief's table
equal or tighter, and every item the brief asks for is built or held in unmet.yaml
(not_built), never both. Each gate has its cases just past the limit, its garbled input and
one item failing among many."""
import copy
import shutil

import pytest
import yaml

from olta import OltaError, ROOT, brief, spec

TABLE = brief.load()["table"]
CASES = [(b, r["name"], side) for b in TABLE["applies_to"] for r in TABLE["rows"] for side in ("min", "max")
         if side in r]


@pytest.mark.parametrize("block", TABLE["applies_to"])
def test_datasheet_holds_the_brief_table(block):
    assert brief.eased(spec.load(block)) == []


def _row(sheet, name):
    return next(r for r in sheet["parameters"] if r["name"] == name)


@pytest.mark.parametrize("block,name,side", CASES, ids=[f"{b}-{n}-{s}" for b, n, s in CASES])
def test_one_limit_eased_by_one_step_fails(block, name, side):
    """A copy with one limit one resolution step looser than the brief's fails on that row
    alone; one step tighter passes (equal or tighter is the rule)."""
    sheet = copy.deepcopy(spec.load(block))
    r, b = _row(sheet, name), next(x for x in TABLE["rows"] if x["name"] == name)
    step = sheet["limits"]["resolution"][r["unit"]]
    sign = -1 if side == "min" else 1
    r[side] = b[side] + sign * step                       # eased by one step
    found = brief.eased(sheet)
    assert len(found) == 1 and found[0].startswith(f"row {name}: {side} "), found
    r[side] = b[side] - sign * step                       # tightened by one step
    assert brief.eased(sheet) == []


@pytest.mark.parametrize("block", TABLE["applies_to"])
def test_missing_row_side_unit_or_supply_fails(block):
    sheet = spec.load(block)
    for garble, words in ((lambda d: d["parameters"].remove(_row(d, "NF")), "row NF: missing"),
                          (lambda d: _row(d, "f0").pop("max"), "row f0: no max limit"),
                          (lambda d: _row(d, "bandwidth").update(unit="GHz"), "row bandwidth: unit 'GHz'"),
                          (lambda d: d["conditions"].update(vdd_V=1.32), "vdd_V 1.32 is not the brief's 1.2")):
        d = copy.deepcopy(sheet)
        garble(d)
        found = brief.eased(d)
        assert len(found) == 1 and found[0].startswith(words), (words, found)


def test_garbled_brief_is_refused(tmp_path):
    p = tmp_path / "brief.yaml"
    for text in ("table: {}\n", "", "table: [\n"):
        p.write_text(text)
        with pytest.raises(OltaError, match=str(p)):
            brief.load(p)
    d = yaml.safe_load(brief.BRIEF.read_text())
    d["items"].append(dict(d["items"][0]))
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(OltaError, match="duplicate item id"):
        brief.items(p)
    d["items"][-1] = d["items"][0] | {"id": "block/x", "kind": "cell"}
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(OltaError, match="unknown kind"):
        brief.items(p)


# --- built or listed, never both --------------------------------------------------------------
def test_every_item_of_the_brief_is_built_or_listed():
    """The one list holds every item of the brief that is not built, and no built one."""
    assert brief.audit(spec.load_not_built()) == []


def _items(ids):
    return [i for i in brief.items() if i["id"] in ids]


def test_audit_finds_a_stale_and_a_missing_item_among_many():
    listed = spec.load_not_built()
    assert listed, "the list holds items not built (the next release at least)"
    stale = listed + [{"item": "block/cs_ld", "reason": "planted"}]         # built, listed
    found = brief.audit(stale)
    assert len(found) == 1 and found[0].startswith("block/cs_ld: built") and "stale" in found[0]
    missing = listed[1:]                                                   # one not built dropped
    found = brief.audit(missing)
    assert len(found) == 1 and found[0].startswith(f"{listed[0]['item']}: not built"), found


KIND_CASES = {   # kind: (an item built now, the same item changed so that it is not)
    "block": ({"id": "b", "kind": "block", "block": "cs_ld"}, {"block": "nokit_amp"}),
    "row": ({"id": "r", "kind": "row", "block": "cs_ld", "row": "f0"}, {"row": "f0_centre"}),
    "layout_check": ({"id": "c", "kind": "layout_check", "check": "drc"}, {"check": "density_fill"}),
    "planted_fault": ({"id": "f", "kind": "planted_fault",
                       "test": "tests/test_brief.py::test_every_item_of_the_brief_is_built_or_listed"},
                      {"test": "tests/test_brief.py::test_no_such_case"}),
}


@pytest.mark.parametrize("kind", KIND_CASES)
def test_built_tells_each_kind(kind):
    item, change = KIND_CASES[kind]
    assert brief.built(item)
    assert not brief.built(item | change)


def test_built_reads_the_block_folders(tmp_path, monkeypatch):
    """A row removed from a copy of a datasheet, or a block folder without its datasheet, is
    not built."""
    from olta import netlist
    blocks = tmp_path / "blocks"
    shutil.copytree(ROOT / "blocks", blocks)
    monkeypatch.setattr(netlist, "BLOCKS", blocks)
    monkeypatch.setenv("OLTA_BLOCKS", str(blocks))
    row = {"id": "r", "kind": "row", "block": "cr_lm", "row": "NF"}
    assert brief.built(row)
    p = blocks / "cr_lm" / "spec.yaml"
    d = yaml.safe_load(p.read_text())
    d["parameters"] = [r for r in d["parameters"] if r["name"] != "NF"]
    p.write_text(yaml.safe_dump(d))
    assert not brief.built(row)
    (blocks / "cs_ld" / "spec.yaml").unlink()
    assert not brief.built({"id": "b", "kind": "block", "block": "cs_ld"})


def test_layout_check_registry_entry_without_its_function_is_not_built(monkeypatch):
    from olta import verify
    monkeypatch.setitem(verify.LAYOUT_CHECKS, "density_fill", "olta.verify.drc:density_fill")
    assert not brief.built({"id": "c", "kind": "layout_check", "check": "density_fill"})
    monkeypatch.setitem(verify.LAYOUT_CHECKS, "density_fill", "olta.verify.drc:run")
    assert brief.built({"id": "c", "kind": "layout_check", "check": "density_fill"})


def test_planted_fault_in_a_missing_test_file_is_not_built():
    assert not brief.built({"id": "f", "kind": "planted_fault", "test": "tests/test_nokit.py::test_x"})
