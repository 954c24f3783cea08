"""CR-LM's match/isolation frontier: what one feedback resistor can buy in both views.

CR-LM's Rf adds to the real part its L-match works onto ((1+A)/Rf, beside the degenerated
Mn's gm Ls/Cgs and the stage's other input losses) and, out -> Rf -> gp -> Cc -> rfin, opens
its reverse path. (Before the source spiral, issue 12, Rf made all of that real part, and this
sweep showed that no Rf met S11 and S12 at once with the layout's input C.) The layout
adds input capacitance, and for a lossless match the S11 that a die shows on a match made for
another view is fixed by the two input admittances alone (benches.view_distance). So each Rf
gives one pair (best S11 one match gives both views, worst S12): this module sweeps Rf on
both views and holds each pair against the datasheet's S11 and S12 limits (spec.yaml).

Both views at each Rf: the schematic, and the drawn layout's extracted netlist with the Rf
rppd resized in place (olta.verify.pexnet.resize; its routing parasitics stay as drawn).
Corners: tt for the input (the match is set there) and for S12 also the corner where it is
worst (S12_WORST: ff/85 C/1.32 V). Everything else stays at params.yaml, the off-chip Lg
and Csh too: S12 is read through that match, so at an Rf where it is off S12 reads optimistic
(the line is a bound in CR-LM's favour).

API
  sweep(rf_l_m, jobs) -> list[dict]   one point per Rf length (m)
  feasible(point) -> bool            S11 (shared match, tt) and S12 (worst) within the limits
"""
import json
from pathlib import Path

from . import OltaError, run_record
from . import benches as B
from . import spec
from .flow import extracted_netlist, provenance
from .pdk import TT, Corner
from .spice import parallel
from .tune import figures

BLOCK, KNOB = "cr_lm", "RF_L"
S12_WORST = Corner("ff", 85.0, 1.32)     # where CR-LM's reverse isolation is worst
RF_L_SWEEP = (10e-6, 15e-6, 20e-6, 27e-6, 36e-6, 50e-6, 70e-6)    # m, rppd w = 0.5 um
KEYS = ("S11_max_dB", "S12_max_dB", "gain_min_dB", "NF_max_dB", "f_peak_GHz", "Rin_par_ohm",
        "Cin_par_fF", "A_stage")


def out_path() -> Path:
    """The sweep's results, beside the flow's raw results (flow.RAW: a CI-forms run or a test
    keeps its own)."""
    from . import flow
    return flow.RAW.parent / "frontier_cr_lm.json"


def _limit(measure: str) -> float:
    """The datasheet's max limit in use for the row that measures `measure`."""
    row = next(r for r in spec.load(BLOCK)["parameters"] if r["measure"] == measure and not r.get("view"))
    return spec.limits(row)[1]


def _cases(rf_l: tuple) -> list[tuple]:
    corners = (TT, S12_WORST)
    return [(r, view, c) for r in rf_l for view in ("schematic", "extracted") for c in corners]


def _run(case, ext: str) -> dict:
    r, view, c = case
    f = figures(BLOCK, {KNOB: r}, c, ext if view == "extracted" else None, tag=f"frontier{r * 1e6:.1f}")
    return {k: f[k] for k in KEYS}


def point(rf_l: float, figs: dict) -> dict:
    """One Rf: per-view input at tt, the shared-match S11 (tt) and the worst S12 over views
    and corners. figs: {(view, corner name): figures}."""
    on_sch, shared = B.view_match_db(figs[("schematic", TT.name)], figs[("extracted", TT.name)])
    return {"RF_L_m": rf_l, "S11_shared_dB": shared, "S11_die_on_sch_match_dB": on_sch,
            "S12_worst_dB": max(f["S12_max_dB"] for f in figs.values()),
            "views": {f"{v}/{c}": f for (v, c), f in figs.items()}}


def sweep(rf_l=RF_L_SWEEP, jobs: int = 4, write: bool = True) -> list[dict]:
    cases, ext = _cases(tuple(rf_l)), extracted_netlist(BLOCK)
    res = parallel(lambda c: _run(c, ext), cases, jobs, progress=True)
    by_rf: dict[float, dict] = {}
    for (r, view, c), f in zip(cases, res):
        by_rf.setdefault(r, {})[(view, c.name)] = f
    pts = [point(r, figs) for r, figs in by_rf.items()]
    for p in pts:
        p["feasible"] = feasible(p)
    if write:
        out = out_path()
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps({"provenance": provenance(BLOCK, "extracted"), "run": run_record(),
                                   "points": pts}, indent=1))
    return pts


def feasible(p: dict) -> bool:
    """Both rows at once: the shared match meets S11 at tt and S12 holds at its worst corner.
    (Necessary, not sufficient: the other corners and the MC spread come on top.)"""
    return p["S11_shared_dB"] <= _limit("S11_max_dB") and p["S12_worst_dB"] <= _limit("S12_max_dB")


def plot(pts: list[dict]) -> str:
    from .plots import frontier as draw
    return draw(pts, _limit("S11_max_dB"), _limit("S12_max_dB"), "cr_lm_frontier.png",
                "cr_lm: Rf trades the shared match against S12")


def load() -> list[dict]:
    """The last sweep's points ([] if none); a sweep of other sources than the current ones
    (netlist, sizes, datasheet, kit, layout) is refused, as every result is (flow.load_all)."""
    out = out_path()
    if not out.is_file():
        return []
    d = json.loads(out.read_text())
    if not isinstance(d, dict) or d.get("provenance") != provenance(BLOCK, "extracted"):
        raise OltaError(f"{out}: stale frontier sweep (other sources than the current ones): "
                        "run 'olta frontier' again")
    return d["points"]


def load_run() -> dict | None:
    """The run record (olta.run_record) of the last sweep, None if it has none; a stale or
    missing sweep is refused as load() refuses it."""
    out = out_path()
    if not out.is_file():
        raise OltaError(f"{out}: missing: run 'olta frontier'")
    load()
    return json.loads(out.read_text()).get("run")


def table(pts: list[dict]) -> list[str]:
    head = ["| Rf length (um) | Rin sch / ext (ohm) | A sch / ext | S11, die on the schematic's match (dB) "
            "| best S11 one match gives both (dB) | worst S12 (dB) | NF tt sch / ext (dB) | both rows |",
            "|---|---|---|---|---|---|---|---|"]
    rows = []
    for p in pts:
        s, e = p["views"][f"schematic/{TT.name}"], p["views"][f"extracted/{TT.name}"]
        rows.append(f"| {p['RF_L_m'] * 1e6:.0f} | {s['Rin_par_ohm']:.0f} / {e['Rin_par_ohm']:.0f} | "
                    f"{s['A_stage']:.2f} / {e['A_stage']:.2f} | {p['S11_die_on_sch_match_dB']:.1f} | "
                    f"{p['S11_shared_dB']:.1f} | {p['S12_worst_dB']:.1f} | "
                    f"{s['NF_max_dB']:.2f} / {e['NF_max_dB']:.2f} | {'yes' if p['feasible'] else 'no'} |")
    return head + rows
