"""The one list of figures not yet met (unmet.yaml): it loads (every row names a real
datasheet row of its block in a view that row applies to, with value, limit and reason), and a
row that does not is refused."""
import pytest
import yaml

from olta import OltaError, flow, spec


def test_unmet_list_loads_and_names_real_rows():
    rows = spec.load_unmet()
    assert isinstance(rows, list)
    assert set(spec.RESULT_VIEWS) == {"schematic", "extracted", flow.mc_view(), flow.mc_view(stat=True),
                                      flow.mc_view("extracted")}


GOOD = {"block": "cs_ld", "view": "extracted", "corner": "ss_85C_1.08V", "figure": "NF", "value": 4.1,
        "limit": "<= 4", "reason": "planted"}
BAD = {"unknown block": {"block": "nokit_lna"}, "unknown view": {"view": "post-layout"},
       "unknown figure": {"figure": "noise"}, "MC row in a corner view": {"figure": "gain_mc"},
       "corner row in an MC view": {"view": "mmmc"}}


@pytest.mark.parametrize("fault", BAD)
def test_unmet_row_must_name_a_real_datasheet_row(fault, tmp_path):
    path = tmp_path / "unmet.yaml"
    path.write_text(yaml.safe_dump([GOOD]))
    assert spec.load_unmet(path) == [GOOD]
    path.write_text(yaml.safe_dump([GOOD | BAD[fault]]))
    with pytest.raises(OltaError, match=f"{path}: row 1: "):
        spec.load_unmet(path)
