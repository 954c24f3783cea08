"""Gates that bite: every datasheet limit pinned on each side (generated from the datasheets,
so a new row or block gets its cases with no new test code), the datasheet and params schema,
the one list of figures not yet met, and no pass on stale or missing inputs."""
import math
import shutil
import subprocess
import sys

import pytest
import yaml

from conftest import ROOT
from olta import OltaError, flow, load_yaml, netlist, spec

SIDES = ("min", "max")
CORNER_VIEWS = ("schematic", "extracted")          # every corner row holds in both views
MC_VIEWS = (flow.mc_view(), flow.mc_view("extracted"))


def _row_sides():
    for b in netlist.BLOCK_NAMES:
        for r in spec.load(b)["parameters"]:
            for side, lim in zip(SIDES, spec.limits(r)):
                if lim is not None:
                    for view in (MC_VIEWS if r.get("view") == "mc" else CORNER_VIEWS):
                        yield pytest.param(b, r["name"], side, view, id=f"{b}-{r['name']}-{side}-{view}")


def _passing(rows: list[dict], view: str) -> dict:
    """Every applicable row's figure on one of its own limits (inclusive: a pass)."""
    return {r["measure"]: next(x for x in spec.limits(r) if x is not None)
            for r in rows if spec.applies(r, view)}


@pytest.mark.parametrize("block,name,side,view", list(_row_sides()))
def test_limit_edge(block, name, side, view):
    """On the limit passes with zero margin; one resolution step past it fails, measured (not
    'not measured'), with a margin of minus one step; no other row moves."""
    rows = spec.load(block)["parameters"]
    row = next(r for r in rows if r["name"] == name)
    lim = spec.limits(row)[SIDES.index(side)]
    step = spec.resolution(block, row)
    past = lim - step if side == "min" else lim + step

    def checked(value):
        figs = _passing(rows, view) | {row["measure"]: value}
        return {c.parameter: c for c in spec.check(block, {(view, "c0"): figs})}
    at, beyond = checked(lim), checked(past)
    assert at[name].status == "pass" and at[name].margin == pytest.approx(0, abs=1e-12), at[name]
    assert beyond[name].status == "fail" and beyond[name].value == past, beyond[name]
    assert beyond[name].margin == pytest.approx(-step, rel=1e-6), beyond[name]
    assert all(c.passed for n, c in at.items()) and all(c.passed for n, c in beyond.items() if n != name)


@pytest.mark.parametrize("block", netlist.BLOCK_NAMES)
def test_unmeasured_is_told_from_failed(block):
    """A missing or non-finite figure is 'not measured' (which fails), never a pass; the table
    says so in its own words."""
    for r in spec.load(block)["parameters"]:
        view = MC_VIEWS[0] if r.get("view") == "mc" else CORNER_VIEWS[0]
        for figs in ({}, {r["measure"]: math.nan}, {r["measure"]: math.inf}, {r["measure"]: "12"}):
            c = spec.check_one(block, view, "c0", r, figs)
            assert c.status == "not measured" and not c.passed and c.value is None, (r["name"], figs)
    assert "NOT MEASURED" in spec.table([c])


# --- datasheet and params schema -------------------------------------------------------------
def _spec_copy(tmp_path, block="cs_ld"):
    d = tmp_path / block
    d.mkdir()
    return d / "spec.yaml", yaml.safe_load((netlist.block_dir(block) / "spec.yaml").read_text())


def _row(data, name):
    return next(r for r in data["parameters"] if r["name"] == name)


SPEC_FAULTS = {   # mutation of cs_ld's datasheet -> words the one-line error must hold
    "limit line deleted": (lambda d: _row(d, "S11").pop("max"), "row S11: no limit"),
    "max misspelt Max": (lambda d: _row(d, "S11").update(Max=_row(d, "S11").pop("max")), "row S11: unknown key 'Max'"),
    "min above max": (lambda d: _row(d, "IM3_slope").update(min=3.4), "row IM3_slope: min 3.4 must be below max"),
    "min equal max": (lambda d: _row(d, "IM3_slope").update(min=3.3), "row IM3_slope: min 3.3 must be below max"),
    "limit as text": (lambda d: _row(d, "gain").update(min="15 dB"), "row gain: min must be a number"),
    "unknown row key": (lambda d: _row(d, "NF").update(tol=0.1), "row NF: unknown key 'tol'"),
    "row without unit": (lambda d: _row(d, "NF").pop("unit"), "row NF: missing key 'unit'"),
    "unit without resolution": (lambda d: _row(d, "NF").update(unit="dBx"), "row NF: unit 'dBx' has no resolution"),
    "duplicate row": (lambda d: d["parameters"].append(dict(_row(d, "NF"))), "row NF: duplicate row name"),
    "a limit revision": (lambda d: _row(d, "f0").update(revision={"min": 2.33, "reason": "wider"}), "row f0: unknown key 'revision'"),
    "unknown view": (lambda d: _row(d, "NF").update(view="corners"), "row NF: view 'corners' unknown"),
    "unknown top key": (lambda d: d.update(limit={}), "top level: unknown key 'limit'"),
    "no conditions pvt": (lambda d: d["conditions"].pop("pvt"), "conditions: missing key 'pvt'"),
    "no bench": (lambda d: d["conditions"].pop("bench"), "conditions: missing key 'bench'"),
    "unknown bench": (lambda d: d["conditions"].update(bench="filter"), "conditions.bench: 'filter' unknown"),
    "band reversed": (lambda d: d["conditions"].update(band_GHz=[2.4835, 2.40]), "conditions.band_GHz: expected [low, high]"),
    "free-text condition": (lambda d: d["conditions"].update(corners="mos tt/ss/ff"), "conditions: unknown key 'corners'"),
    "corner without supply": (lambda d: d["conditions"]["ci_corners"][0].pop("vdd_V"), "conditions.ci_corners[0]: missing key 'vdd_V'"),
    "wrong block name": (lambda d: d.update(block="cr_lm"), "block: 'cr_lm' is not the folder's block"),
    "no pins": (lambda d: d.pop("pins"), "top level: missing key 'pins'"),
    "pins empty": (lambda d: d.update(pins=[]), "pins: expected a non-empty list"),
    "pin used twice": (lambda d: d["pins"].append(dict(d["pins"][0])), "pins[12]: name 'rfin' empty, not text or used twice"),
    "pin without direction": (lambda d: d["pins"][2].pop("direction"), "pins[2]: missing key 'direction'"),
    "pin of unknown type": (lambda d: d["pins"][3].update(type="supply"), "pins[3]: type 'supply' unknown"),
    "pin of unknown direction": (lambda d: d["pins"][0].update(direction="in"), "pins[0]: direction 'in' unknown"),
    "trim without its target": (lambda d: d["conditions"]["trim"].pop("target_GHz"), "conditions.trim: missing key 'target_GHz'"),
    "trim code pins out of order": (lambda d: d["conditions"]["trim"].update(code_pins=["b1", "b0"]), "conditions.trim.code_pins"),
    "trim window not positive": (lambda d: d["conditions"]["trim"].update(window_MHz=0), "window_MHz, vdd_V and spiral_error must be positive"),
    "trim target outside its sweep": (lambda d: d["conditions"]["trim"].update(target_GHz=2.8), "conditions.trim.sweep_GHz"),
    "trim window as text": (lambda d: d["conditions"]["trim"].update(window_MHz="12.75"), "conditions.trim.window_MHz: expected a number"),
    "trim sweep of two points": (lambda d: d["conditions"]["trim"].update(sweep_points=2), "conditions.trim.sweep_points"),
    "two-tone settle missing": (lambda d: d["conditions"]["two_tone"].pop("settle_ns"), "conditions.two_tone: missing key 'settle_ns'"),
    "two-tone settle without its reason": (lambda d: d["conditions"]["two_tone"].pop("reason"), "conditions.two_tone: missing key 'reason'"),
    "two-tone settle as text": (lambda d: d["conditions"]["two_tone"].update(settle_ns="50"), "conditions.two_tone.settle_ns: expected a positive number"),
    "two-tone settle zero": (lambda d: d["conditions"]["two_tone"].update(settle_ns=0), "conditions.two_tone.settle_ns: expected a positive number"),
    "two-tone settle negative": (lambda d: d["conditions"]["two_tone"].update(settle_ns=-50), "conditions.two_tone.settle_ns: expected a positive number"),
    "two-tone unknown key": (lambda d: d["conditions"]["two_tone"].update(window_ns=100), "conditions.two_tone: unknown key 'window_ns'"),
}


@pytest.mark.parametrize("fault", SPEC_FAULTS)
def test_datasheet_schema_rejects(fault, tmp_path):
    path, data = _spec_copy(tmp_path)
    spec.validate(data, path)                      # the datasheet as committed is valid
    mutate, words = SPEC_FAULTS[fault]
    mutate(data)
    with pytest.raises(OltaError) as e:
        spec.validate(data, path)
    msg = str(e.value)
    assert words in msg and str(path) in msg and "\n" not in msg, msg


def test_yaml_syntax_error_is_one_line_naming_the_file(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_text("block: cs_ld\nparameters:\n  - name: S11\n   max: -10\n")
    with pytest.raises(OltaError) as e:
        load_yaml(path)
    assert str(e.value).startswith(f"{path}:4: YAML syntax error") and "\n" not in str(e.value), e.value


PARAM_FAULTS = {   # mutation of one params.yaml entry -> words the one-line error must hold
    "value as text": (lambda e: e.update(value="2u"), "value must be a number"),
    "no value": (lambda e: e.pop("value"), "value must be a number"),
    "unknown key": (lambda e: e.update(Value=1.0), "unknown key 'Value'"),
    "changed without reason": (lambda e: (e.pop("reason", None), e.update(value=e["hand"] * 2)), "without a reason"),
    "bare number": (None, "expected {hand"),
}


@pytest.mark.parametrize("fault", PARAM_FAULTS)
def test_params_schema_rejects(fault, tmp_path):
    data = yaml.safe_load((netlist.block_dir("cs_ld") / "params.yaml").read_text())
    mutate, words = PARAM_FAULTS[fault]
    if mutate:
        mutate(data["M1_W"])
    else:
        data["M1_W"] = 2e-5
    path = tmp_path / "params.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(OltaError) as e:
        netlist.load_params("cs_ld", path)
    assert f"{path}: M1_W: " in str(e.value) and words in str(e.value) and "\n" not in str(e.value), e.value


# --- the one list of figures not yet met -------------------------------------------------------
def _mirror_check(value: float, corner="c0") -> spec.Check:
    row = _row(spec.load("bias_mirror"), "ratio")
    return spec.check_one("bias_mirror", "schematic", corner, row, {"ratio": value})


def _listing(corner="c0", figure="ratio"):
    return {"block": "bias_mirror", "view": "schematic", "corner": corner, "figure": figure,
            "value": 4.6, "limit": ">= 4.75", "reason": "planted"}


def test_unlisted_failure_and_stale_listing_fail_the_gate():
    bad, good = _mirror_check(4.6), _mirror_check(5.0)
    assert spec.gate([bad], []) and "not in unmet.yaml" in spec.gate([bad], [])[0]
    assert spec.gate([bad], [_listing()]) == []                       # listed failure: the gate holds
    assert spec.gate([bad], [_listing(spec.ANY_CORNER)]) == []
    assert "stale" in spec.gate([good], [_listing()])[0]              # listed, now passes
    assert spec.gate([good], [_listing("other")]) == []               # listed, not run here
    assert spec.gate([bad], [_listing(figure="headroom")])            # another row's listing


def _unmet(not_met=(), not_built=()) -> str:
    return yaml.safe_dump({"not_met": list(not_met), "not_built": list(not_built)})


def test_unmet_list_rows_are_validated(tmp_path):
    path = tmp_path / "unmet.yaml"
    path.write_text(_unmet([_listing() | {"reason": " "}]))
    with pytest.raises(OltaError, match="needs its reason"):
        spec.load_unmet(path)
    path.write_text(_unmet([{k: v for k, v in _listing().items() if k != "limit"}]))
    with pytest.raises(OltaError, match="expected exactly the keys"):
        spec.load_unmet(path)


def test_check_exit_code_follows_the_list(tmp_path, monkeypatch, capsys):
    """olta check: exit 1 on an unlisted failure, 0 when the failure is listed (printing the
    list), 1 when a listed row passes."""
    from olta import cli
    blocks = _fresh_mirror(tmp_path, monkeypatch, ratio=4.6)
    unmet = tmp_path / "unmet.yaml"
    monkeypatch.setattr(spec, "UNMET", unmet)
    args = cli.parser().parse_args(["check", "--blocks", "bias_mirror"])
    unmet.write_text(_unmet())
    assert cli.cmd_check(args) == 1
    unmet.write_text(_unmet([_listing(flow.TT.name)]))
    assert cli.cmd_check(args) == 0
    assert "bias_mirror schematic tt_27C_1.2V ratio: 4.6" in capsys.readouterr().out
    flow.save("bias_mirror", "schematic", flow.TT.name, _mirror_figs(5.0))
    assert cli.cmd_check(args) == 1 and "stale row" in capsys.readouterr().out
    assert blocks


# --- no stale or silent result -----------------------------------------------------------------
def _mirror_figs(ratio: float) -> dict:
    rows = spec.load("bias_mirror")["parameters"]
    return _passing(rows, "schematic") | {"ratio": ratio}


def _fresh_mirror(tmp_path, monkeypatch, ratio=5.0):
    """A copy of the block folders and one fresh mirror result on it (computed, not simulated:
    these tests are about provenance, not figures)."""
    blocks, raw = tmp_path / "blocks", tmp_path / "raw"
    shutil.copytree(netlist.block_dir("bias_mirror").parent, blocks)
    monkeypatch.setattr(netlist, "BLOCKS", blocks)
    monkeypatch.setattr(flow, "RAW", raw)
    monkeypatch.setenv("OLTA_BLOCKS", str(blocks))
    monkeypatch.setenv("OLTA_RESULTS", str(raw))
    flow.save("bias_mirror", "schematic", flow.TT.name, _mirror_figs(ratio))
    return blocks


def _olta(*args, env=None):
    p = subprocess.run([sys.executable, "-m", "olta.cli", *args], capture_output=True, text=True,
                       cwd=ROOT, env=env)
    return p.returncode, p.stdout, p.stderr


def _env(**kw):
    import os
    return dict(os.environ, **kw)


def test_check_passes_on_fresh_results(tmp_path, monkeypatch):
    """The baseline the probes below break: the same fresh result, checked by the CLI, passes."""
    _fresh_mirror(tmp_path, monkeypatch)
    rc, out, err = _olta("check", "--blocks", "bias_mirror", env=_env())
    assert rc == 0 and "all rows pass" in out, (out, err)


def _break_params(blocks):
    (blocks / "bias_mirror" / "params.yaml").write_text("MU_W: {value: 4.0e-6, hand: 4.0e-6\n")


def _resize(blocks):
    p = blocks / "bias_mirror" / "params.yaml"
    p.write_text(p.read_text().replace("MU_W: {value: 4.0e-6, hand: 4.0e-6", "MU_W: {value: 4.5e-6, hand: 4.5e-6"))


def _loosen_datasheet(blocks):
    p = blocks / "bias_mirror" / "spec.yaml"
    p.write_text(p.read_text().replace("min: 4.75", "min: 4.7", 1))


def _misspell_datasheet(blocks):
    p = blocks / "bias_mirror" / "spec.yaml"
    p.write_text(p.read_text().replace("    max: 5.25", "    Max: 5.25", 1))


PROBES = {   # what is broken -> (how, env changes, words of the one-line error)
    "params.yaml broken": (_break_params, {}, "params.yaml:"),
    "sizes changed since the run": (_resize, {}, "stale result"),
    "datasheet changed since the run": (_loosen_datasheet, {}, "stale result"),
    "datasheet limit misspelt": (_misspell_datasheet, {}, "unknown key 'Max'"),
    "kit missing": (None, {"PDK_ROOT": "/tmp/nokit"}, "kit not found"),
    "ngspice missing": (None, {"PATH": "/nonexistent"}, "ngspice not found"),
}


@pytest.mark.parametrize("probe", PROBES)
def test_check_and_rank_refuse(probe, tmp_path, monkeypatch):
    """olta check and olta rank never pass on results they cannot trust: a broken or changed
    source, a missing kit or simulator is an error (exit 2, one line on stderr)."""
    blocks = _fresh_mirror(tmp_path, monkeypatch)
    flow.save("cs_ld", "schematic", flow.TT.name, {"FOM": 1.0})
    how, env, words = PROBES[probe]
    if how:
        how(blocks)
    for cmd in (["check", "--blocks", "bias_mirror"], ["rank"]):
        if cmd == ["rank"] and probe in ("datasheet changed since the run", "datasheet limit misspelt"):
            continue          # the mirror's datasheet: rank reads the LNAs only
        rc, out, err = _olta(*cmd, env=_env(**env))
        assert rc == 2 and words in err and len(err.strip().splitlines()) == 1, (cmd, rc, out, err)


def test_report_never_overwrites_docs_with_an_empty_run(tmp_path, monkeypatch):
    from olta import report
    monkeypatch.setattr(flow, "RAW", tmp_path / "raw")
    monkeypatch.setattr(report, "ROOT", tmp_path)
    monkeypatch.setattr(report, "BUILD", tmp_path / "build")
    with pytest.raises(OltaError, match="docs are left as they are"):
        report.write_all()
    assert not (tmp_path / "docs").exists()


def _covered(form: str = "full", block: str = "cs_ld") -> dict:
    """Results (empty figures) at every corner, die and MC of the documented sign-off of a block."""
    return {(v, c): ({} if spec.is_mc(v) else {"form": form})
            for v, names in flow.coverage(block).items() for c in names}


def test_documented_signoff_coverage():
    """What `make` runs and the docs show: 45 corners in the full form on the schematic and
    the extracted netlist, 200-run MC in every MC view; the CI forms are not it."""
    cov = flow.coverage()
    assert len(cov["schematic"]) == len(cov["extracted"]) == 45
    assert all(cov[v] == {"tt_200runs"} for v in cov if spec.is_mc(v))
    assert set(cov) == {"schematic", flow.mc_view(), flow.mc_view(stat=True), *flow.SIGNOFF_VIEWS}
    assert flow.coverage_gaps("cs_ld", _covered()) == []
    # a trimmed LNA also holds its two spiral-error dies in both corner views; a block without
    # a trim condition only the 45 corners
    dies = {"tt_27C_1.2V_L-5pct", "tt_27C_1.2V_L+5pct"}
    for b in ("cs_ld", "cr_lm"):
        assert all(flow.coverage(b)[v] == cov[v] | dies for v in ("schematic", "extracted"))
    assert flow.coverage("bias_mirror") == cov and flow.coverage("tank_bank_cs_ld") == cov


@pytest.mark.parametrize("view", sorted(flow.coverage()))
def test_one_result_short_of_the_documented_signoff(view):
    """One result of one view missing (the rest there), or one corner run in the short form or
    with no form: one gap each, naming the view."""
    res = _covered()
    gone = sorted(c for v, c in res if v == view)[-1]
    del res[(view, gone)]
    gaps = flow.coverage_gaps("cs_ld", res)
    assert len(gaps) == 1 and f"cs_ld {view}: 1 of" in gaps[0] and gone in gaps[0], gaps
    if not spec.is_mc(view):
        for form in ({"form": "short"}, {}):
            res = _covered()
            res[(view, gone)] = form
            gaps = flow.coverage_gaps("cs_ld", res)
            assert len(gaps) == 1 and "not in the full form" in gaps[0] and gone in gaps[0], gaps


def test_ci_forms_are_not_the_documented_signoff():
    """The CI forms' results (CI corners, short form, 20-run MC) leave a gap in every view."""
    ci = {(v, c.name): {"form": "short"} for v in ("schematic", "extracted") for c in flow.CI_CORNERS}
    ci |= {(v, flow.mc_corner(flow.CI_RUNS)): {} for v in flow.coverage() if spec.is_mc(v)}
    gaps = flow.coverage_gaps("cs_ld", ci)
    assert {g.split(":")[0] for g in gaps} == {f"cs_ld {v}" for v in flow.coverage()}, gaps


def test_report_refuses_results_short_of_the_documented_signoff(monkeypatch):
    from olta import report
    monkeypatch.setattr(report, "_hand", lambda b: {"run": None})
    from olta.netlist import BLOCK_NAMES
    res = {b: _covered(block=b) for b in BLOCK_NAMES}
    monkeypatch.setattr(flow, "load_all", lambda b: res[b])
    report._ready()
    del res["cs_ld"][("extracted", flow.TT.name)]
    with pytest.raises(OltaError, match="not the documented sign-off.*cs_ld extracted: 1 of 47 missing"):
        report._ready()


def test_stale_extracted_result_is_refused_when_the_layout_changes(tmp_path, monkeypatch):
    """An extracted result is held to the layout too: the same sources but another layout
    digest (a generator edit) make it stale."""
    _fresh_mirror(tmp_path, monkeypatch)
    flow.save("bias_mirror", "extracted", flow.TT.name, _mirror_figs(5.0))
    assert set(flow.load_all("bias_mirror")) == {("schematic", flow.TT.name), ("extracted", flow.TT.name)}
    monkeypatch.setattr(flow, "_layout_digest", lambda block, src: "another layout")
    with pytest.raises(OltaError, match=r"stale result.*extracted/tt_27C_1.2V"):
        flow.load_all("bias_mirror")


def _fresh_all(tmp_path, monkeypatch):
    """Every block with passing (computed) figures in every sign-off view, on a copy of the
    block folders."""
    _fresh_mirror(tmp_path, monkeypatch)
    for b in netlist.BLOCK_NAMES:
        rows = spec.load(b)["parameters"]
        for view in ("schematic", "extracted", *MC_VIEWS):
            flow.save(b, view, flow.TT.name, _passing(rows, view))


def test_release_refuses_while_the_list_holds_a_row(tmp_path, monkeypatch):
    from olta import cli
    _fresh_all(tmp_path, monkeypatch)
    unmet = tmp_path / "unmet.yaml"
    monkeypatch.setattr(spec, "UNMET", unmet)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    args = cli.parser().parse_args(["release"])
    args.blocks = list(netlist.BLOCK_NAMES)
    unmet.write_text(_unmet([_listing(flow.TT.name)]))
    with pytest.raises(OltaError, match="release refused: unmet.yaml holds 1 figure"):
        cli.cmd_release(args)
    unmet.write_text(_unmet(not_built=[{"item": "block/bias_tile", "reason": "planted"}]))
    with pytest.raises(OltaError, match="release refused: unmet.yaml holds 0 figure.* and 1 item"):
        cli.cmd_release(args)
    unmet.write_text(_unmet())
    flow.save("bias_mirror", "schematic", flow.TT.name, _mirror_figs(4.6))      # an unlisted failure
    with pytest.raises(OltaError, match="release refused: the check does not pass"):
        cli.cmd_release(args)
    flow.save("bias_mirror", "schematic", flow.TT.name, _mirror_figs(5.0))
    cli.cmd_release(args)
    assert list((tmp_path / "build" / "release").glob("olta-*.tar.gz"))


def test_hand_sizing_of_other_inputs_is_refused(tmp_path, monkeypatch):
    """The milestone's hand figures come from `olta size all` on the block's own design.yaml:
    a sizing of another input (the CLI contract's test cases) is never written where the
    report reads it, and one of an older design.yaml is refused."""
    import json
    from olta import cli, report, sizing
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setattr(report, "BUILD", tmp_path)
    cli._size_one("cr-lm", str(ROOT / "tests" / "cases" / "hand_case1.yaml"), as_json=True)
    assert not (tmp_path / "sizing").exists() and report._hand("cr_lm") == {}
    (tmp_path / "sizing").mkdir()
    fresh = {"Lg": 1e-8, "provenance": sizing.provenance("cr_lm")}
    (tmp_path / "sizing" / "cr_lm.json").write_text(json.dumps(fresh))
    assert report._hand("cr_lm")["Lg"] == 1e-8
    old = fresh | {"provenance": fresh["provenance"] | {"design": "an older design.yaml"}}
    (tmp_path / "sizing" / "cr_lm.json").write_text(json.dumps(old))
    with pytest.raises(OltaError, match="stale hand sizing"):
        report._hand("cr_lm")


def test_datasheet_prose_leaves_results_current(tmp_path, monkeypatch):
    """Rewording a description or a reason moves no result: the digest holds the datasheet's
    facts (conditions, limits, measures), which the probes above show do stale it."""
    blocks = _fresh_mirror(tmp_path, monkeypatch)
    p = blocks / "bias_mirror" / "spec.yaml"
    p.write_text(p.read_text().replace("description: I(iout)/IREF at Vout = 0.5 V",
                                       "description: output over reference current at Vout = 0.5 V"))
    assert "output over reference" in p.read_text()
    assert set(flow.load_all("bias_mirror")) == {("schematic", flow.TT.name)}
