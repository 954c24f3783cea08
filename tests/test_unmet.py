"""The one list (unmet.yaml): it loads (every not_met row names a real datasheet row of its
block in a view that row applies to, with value, limit and reason; every not_built entry an
item of the brief's list, with its reason), and an entry or a file that does not is refused."""
import pytest
import yaml

from olta import OltaError, flow, spec


def test_unmet_list_loads_and_names_real_rows():
    u = spec.load_unmet_file()
    assert set(u) == {"not_met", "not_built"} and all(isinstance(v, list) for v in u.values())
    assert set(spec.RESULT_VIEWS) == {"schematic", "extracted", flow.mc_view(), flow.mc_view(stat=True),
                                      flow.mc_view("extracted")}


GOOD = {"block": "cs_ld", "view": "extracted", "corner": "ss_85C_1.08V", "figure": "NF", "value": 4.1,
        "limit": "<= 4", "reason": "planted"}
BAD = {"unknown block": {"block": "nokit_lna"}, "unknown view": {"view": "post-layout"},
       "unknown figure": {"figure": "noise"}, "MC row in a corner view": {"figure": "gain_mc"},
       "corner row in an MC view": {"view": "mmmc"}}
ITEM = {"item": "block/bias_tile", "reason": "planted"}


def _write(path, not_met=(), not_built=()):
    path.write_text(yaml.safe_dump({"not_met": list(not_met), "not_built": list(not_built)}))


@pytest.mark.parametrize("fault", BAD)
def test_unmet_row_must_name_a_real_datasheet_row(fault, tmp_path):
    path = tmp_path / "unmet.yaml"
    _write(path, [GOOD])
    assert spec.load_unmet(path) == [GOOD]
    _write(path, [GOOD | BAD[fault]])
    with pytest.raises(OltaError, match=f"{path}: not_met 1: "):
        spec.load_unmet(path)


BAD_ITEMS = {"not an item of the brief": [ITEM | {"item": "block/nokit_amp"}],
             "no reason": [ITEM | {"reason": "  "}], "listed twice": [ITEM, ITEM],
             "extra key": [ITEM | {"value": 1}], "no item key": [{"reason": "planted"}]}


@pytest.mark.parametrize("fault", BAD_ITEMS)
def test_not_built_entry_must_name_an_item_of_the_brief(fault, tmp_path):
    path = tmp_path / "unmet.yaml"
    _write(path, not_built=[ITEM])
    assert spec.load_not_built(path) == [ITEM]
    _write(path, not_built=BAD_ITEMS[fault])
    with pytest.raises(OltaError, match=f"{path}: not_built "):
        spec.load_not_built(path)


GARBLED = {"the old flat list": "- " + yaml.safe_dump(GOOD).replace("\n", "\n  "),
           "a section missing": "not_met: []\n", "an extra section": "not_met: []\nnot_built: []\nwaived: []\n",
           "a section not a list": "not_met: {a: 1}\nnot_built: []\n", "empty file": "",
           "YAML syntax": "not_met: [\n", "not a mapping": "just text\n"}


@pytest.mark.parametrize("garble", GARBLED)
def test_garbled_or_missing_list_is_refused(garble, tmp_path):
    path = tmp_path / "unmet.yaml"
    path.write_text(GARBLED[garble])
    with pytest.raises(OltaError, match=str(path)):
        spec.load_unmet_file(path)
    with pytest.raises(OltaError, match="missing"):
        spec.load_unmet_file(tmp_path / "gone.yaml")


def test_printed_list_holds_both_sections():
    text = spec.unmet_text([GOOD], [ITEM])
    assert "cs_ld extracted ss_85C_1.08V NF: 4.1 (limit <= 4): planted" in text
    assert "block/bias_tile: planted" in text
    empty = spec.unmet_text([], [])
    assert empty.count("none") == 2
