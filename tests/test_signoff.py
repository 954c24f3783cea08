"""Post-layout sign-off: every block's reduced extracted netlist (klayout-pex, olta.verify.pex,
then olta.verify.pexreduce; tests/test_reduce.py holds it against the full one) at tt and the
two CI extreme corners plus the CI form's fixed-seed mismatch MC, held against the same
datasheet as the schematic; result rows, report and ranking carry the extracted view.

The results go into a temporary results dir (flow.RAW), never over a flow's build/results.
Extractions are cached by layout digest (shared with test_pex and test_reduce)."""
import json
import math
import shutil

import pytest

import planted
from conftest import JOBS
from test_benches import assert_rows_per_corner
from olta import flow, rank, report, spec
from olta.layout.blocks import build
from olta.netlist import BLOCK_NAMES
from olta.benches import TWO_TONE_FIGURES
from olta.pdk import CI_CORNERS

BLOCKS = BLOCK_NAMES
MC_RUNS = flow.CI_RUNS      # the CI form's MC, as on the schematic (the reduced netlist made it affordable)
EXT, EXT_MC = flow.SIGNOFF_VIEWS
PVT = {c.name for c in CI_CORNERS}


@pytest.fixture(scope="module")
def signoff(ci_results, extractions, tmp_path_factory):
    """Extracted corners + MC of every block into a temporary results dir, next to a copy of
    the CI schematic results (for the side-by-side datasheet and the ranking)."""
    raw = tmp_path_factory.mktemp("signoff") / "raw"
    for b in BLOCKS:
        shutil.copytree(flow.RAW / b, raw / b)
    old, flow.RAW = flow.RAW, raw
    try:
        for b in BLOCKS:
            build(b)                         # the layouts from the one source, not a stale GDS
        t = flow.run_signoff(BLOCKS, list(CI_CORNERS), MC_RUNS, JOBS, seed0=1)
        yield {b: flow.load_all(b) for b in BLOCKS} | {"times": t, "raw": raw}
    finally:
        flow.RAW = old


def _patched(signoff, monkeypatch):
    monkeypatch.setattr(flow, "RAW", signoff["raw"])


def test_every_extraction_ran(signoff):
    assert not signoff["times"]["errors"], signoff["times"]["errors"]


@pytest.mark.parametrize("block", BLOCKS)
def test_extracted_view_meets_every_row(block, signoff):
    """The sign-off gate: every datasheet row at every CI corner and the MC rows on the
    extracted MC. Fails on any failing row that unmet.yaml does not hold, and on a listed row
    that now passes (stale)."""
    res = {k: v for k, v in signoff[block].items() if flow.base_view(k[0]) == EXT}
    checks = spec.check(block, res, flow.SIGNOFF_VIEWS)
    corners = {c.corner for c in checks if c.view == EXT}
    assert corners == {c.name for c in flow.with_dies(block, CI_CORNERS)}, corners
    assert_rows_per_corner(block, checks, EXT)
    bad = spec.gate(checks)           # a failing row not in unmet.yaml, or a listed row that now passes
    assert not bad, f"{block} extracted view: {bad}"


def test_result_rows_carry_extracted_view(signoff, tmp_path):
    """build/results/<block>.json rows (written here to tmp): every datasheet row appears for
    the extracted view at each CI corner, and the `view: mc` rows for the extracted MC."""
    for b in BLOCKS:
        spec.write(b, spec.check(b, signoff[b], flow.SIGNOFF_VIEWS), tmp_path)
        rows = json.loads((tmp_path / f"{b}.json").read_text())
        params = spec.load(b)["parameters"]
        for view, corners in ((EXT, {c.name for c in flow.with_dies(b, CI_CORNERS)}), (EXT_MC, {f"tt_{MC_RUNS}runs"})):
            want = {(c, r["name"]) for c in corners for r in params if spec.applies(r, view)
                    and (c in PVT or r["measure"] not in TWO_TONE_FIGURES)}    # flow.two_tone_runs
            got = {(r["corner"], r["parameter"]) for r in rows if r["view"] == view}
            assert want and got == want, (b, view, want ^ got)
        assert {"schematic", "mmmc"} <= {r["view"] for r in rows}


def test_extracted_mc_samples_the_extracted_netlist(signoff):
    """Fixed-seed mismatch really varies the extracted samples, and their mean sits at the
    extracted nominal (mismatch-only MC is centred on tt), not at the schematic one."""
    for b, key in (("bias_mirror", "ratio"), ("cs_ld", "gain_min_dB"), ("cr_lm", "gain_min_dB"),
                   ("tank_bank_cs_ld", "DNL_max_LSB"), ("tank_bank_cr_lm", "DNL_max_LSB")):
        mc = signoff[b][(EXT_MC, f"tt_{MC_RUNS}runs")]
        s = mc["samples"][key]
        assert mc["runs"] == MC_RUNS and len(set(s)) > MC_RUNS // 2, (b, s)
        ext_tt = signoff[b][(EXT, "tt_27C_1.2V")][key]
        sch_tt = signoff[b][("schematic", "tt_27C_1.2V")][key]
        mean = sum(s) / len(s)
        assert abs(mean - ext_tt) < abs(mean - sch_tt) or abs(ext_tt - sch_tt) < 0.02 * abs(sch_tt), \
            (b, mean, ext_tt, sch_tt)


def test_missing_extracted_view_fails():
    """A sign-off whose extraction produced nothing cannot pass: required views that have no
    result give failing 'not measured' rows."""
    fig = {"ratio": 5.0, "V_comp_min": 0.05, "V_headroom": 0.2} | \
        {k: v for u in ("cs_ld", "cr_lm") for k, v in ((f"ratio_in_{u}", 5.0), (f"comp_margin_in_{u}_V", 0.1))}
    checks = spec.check("bias_mirror", {("schematic", "tt_27C_1.2V"): fig}, flow.SIGNOFF_VIEWS)
    assert all(c.passed for c in checks if c.view == "schematic")
    missing = [c for c in checks if c.view in flow.SIGNOFF_VIEWS]
    assert {c.view for c in missing} == set(flow.SIGNOFF_VIEWS)
    assert all(not c.passed and c.value is None for c in missing)


def test_planted_routing_c_fault_fails_extracted_rows(signoff, tmp_path):
    """Planted fault in the extracted view (tests/faults/extracted/scale_routing_c.py on a copy of
    cs_ld's reduced extracted netlist: every routing capacitance five times its extracted value).
    The die on that netlist, through the checker, fails the row its header names on a measured
    value: its tank is pulled so far down that no code puts the gain peak inside the trim's sweep,
    so its trim fails with that reason (and every bench of the die, with no code, is not
    measured), where the good extraction's die trims inside the window."""
    from olta.pdk import TT
    fault = planted.by_name("scale_routing_c")
    good = signoff["cs_ld"][(EXT, "tt_27C_1.2V")]
    assert good["trim_ok"] == 1
    src = tmp_path / "cs_ld_red.sp"
    src.write_text(flow.extracted_netlist("cs_ld"))
    bad = planted.run_script(fault, src, tmp_path / "cs_ld_c5.sp").read_text()
    fig = flow.measure("cs_ld", TT, dut=bad, tag="fault_c5")
    rows = spec.check("cs_ld", {(EXT, "tt_27C_1.2V"): fig})
    failed = {c.parameter for c in rows if not c.passed and c.value is not None}
    assert fault.finding in failed, failed
    assert "no code" in fig["trim_reason"], fig["trim_reason"]


def test_datasheet_side_by_side_shift(signoff, monkeypatch):
    _patched(signoff, monkeypatch)
    text = report.datasheet("cs_ld")
    assert "## schematic vs extracted" in text and "## mmmc vs extracted-mmmc" in text
    line = next(ln for ln in text.splitlines() if ln.startswith("| gain |"))
    cells = [c.strip() for c in line.strip("|").split("|")]
    sch, ext, shift = float(cells[3]), float(cells[5]), float(cells[7])
    assert shift == pytest.approx(ext - sch, abs=2e-3 * max(1, abs(sch)))
    want = signoff["cs_ld"][(EXT, "tt_27C_1.2V")]["gain_min_dB"]
    assert ext == pytest.approx(want, rel=1e-3)


def test_ranking_from_post_layout_figures(signoff, monkeypatch):
    _patched(signoff, monkeypatch)
    assert rank.best_view() == EXT
    s = rank.summary()
    for b in flow.LNAS:
        assert s[b]["view"] == EXT
        assert s[b]["tt"] is signoff[b][(EXT, "tt_27C_1.2V")] or \
            s[b]["tt"]["FOM"] == pytest.approx(signoff[b][(EXT, "tt_27C_1.2V")]["FOM"])
        mine = {k: v for k, v in signoff[b].items() if flow.base_view(k[0]) == EXT}
        assert s[b]["fails"] == sorted({c.parameter for c in spec.check(b, mine) if not c.passed})
    assert "post-layout" in rank.verdict(s) and "Figures from the **extracted** view" in rank.ranking()
    assert all(math.isfinite(s[b]["worst"]["FOM"]) for b in s)
