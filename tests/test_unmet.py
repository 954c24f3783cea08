"""The one list of figures not yet met (unmet.yaml): every row names a real datasheet row of
its block, a known view, and carries a value, the limit and a reason."""
from pathlib import Path

import yaml

from olta import flow, netlist, spec

UNMET = Path(__file__).resolve().parent.parent / "unmet.yaml"
KEYS = {"block", "view", "corner", "figure", "value", "limit", "reason"}
VIEWS = {"schematic", "extracted", flow.mc_view(), flow.mc_view(stat=True), flow.mc_view("extracted")}


def test_unmet_rows_name_real_datasheet_rows():
    rows = yaml.safe_load(UNMET.read_text()) or []
    for r in rows:
        assert set(r) == KEYS, r
        assert r["block"] in netlist.BLOCK_NAMES and r["view"] in VIEWS, r
        names = {p["name"]: p for p in spec.load(r["block"])["parameters"]}
        assert r["figure"] in names, r
        assert spec.applies(names[r["figure"]], r["view"]), r
        assert isinstance(r["value"], (int, float)) and r["reason"].strip(), r
