"""The flow: measure blocks at corners (in parallel), Monte Carlo, results on disk."""
import hashlib
import json
import os
import time
from dataclasses import replace
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import BUILD, NotMeasured, OltaError, run_record
from . import benches as B
from . import trim
from .pdk import CI_CORNERS, SEED0, TT, Corner, full_corners
from .spec import bench_kind
from .spice import parallel

LNAS = ("cs_ld", "cr_lm")
# raw figures per run; tests point this elsewhere (OLTA_RESULTS) so they never wipe a flow's results
RAW = Path(os.environ.get("OLTA_RESULTS", BUILD / "results" / "raw"))


def fom(fig: dict, gain_key: str = "gain_tone_dB") -> float:
    """FOM = OIP3[mW] f0[GHz] / ((F-1) P[mW]) (EE 513 Lecture 19, tuned LNA design: figure of
    merit), OIP3 = IIP3 + G:
    - FOM (gain_key gain_tone_dB): G = the in-use voltage gain |Vout|/(|Vs|/2) into the
      100 fF next stage at the two tones (a voltage ratio used as if it were a power gain);
    - FOM_50 (gain_key S21_f0_dB): G = |S21|^2 into 50 ohm at the band centre, as published
      LNAs quote it (IIP3 still from the in-use bench).
    f0 is the measured gain peak, F the noise factor at the band centre (2.45 GHz)."""
    oip3_mw = 10 ** ((fig["IIP3_dBm"] + fig[gain_key]) / 10)
    F = 10 ** (fig["NF_f0_dB"] / 10)
    return oip3_mw * fig["f_peak_GHz"] / ((F - 1) * fig["P_mW"])


# ngspice 45 here defaults to SPARSE 1.3; on an extracted LNA KLU runs the two-tone transient
# several times faster with the same tones and IM3, so every extracted netlist's two-tone runs
# under KLU (full and reduced; the schematic keeps SPARSE). Transient only: ngspice 45 refuses
# .noise under KLU. gminsteps=10: the operating point by spice3's fixed gmin ladder. KLU's
# default dynamic then true gmin stepping failed on CR-LM's reduced deck at 3 of 45 corners
# (tt/-40 C/1.2 V, ss/-40 C/1.32 V, ss/27 C/1.32 V, the documented run at 42e1edc) and on the
# full CR-LM with its stitched bank (issue 39: singular at a node of the bank's vss metal, and
# SPARSE then ran the two-tone again, ~20 min of CI on 2 cores). With the ladder (issue 39
# probes, one run each, code 22): the full CR-LM at tt converged with no warning, v(out) within
# 1e-8 V of SPARSE's and its -40 dBm tones and IM3 within 1e-5 dB; the reduced CR-LM at
# tt/-40 C/1.2 V gave IIP3 within 2e-4 dB and the same tone gain in 78 s against SPARSE's 267 s,
# the reduced CS-LD there and at ss/-40 C/1.32 V the same IIP3 to 1e-4 dB in 63 and 47 s against
# 138 and 151 s. Where KLU still finds no operating point, SPARSE runs the two-tone again
# (_lna_figures); tests/test_reduce.py holds KLU's IIP3 to SPARSE's on the reduced CS-LD at tt.
KLU = ".option klu gminsteps=10\n"


def measure(block: str, corner: Corner, short: bool = True, dut: str | None = None,
            overrides: dict | None = None, tag: str = "", code: int | None = None,
            two_tone: bool = True) -> dict:
    """Every bench of a block at one corner -> flat figures (+ curves, op table). A bench whose
    run did not converge leaves its figures out (the checker reports each as 'not measured')
    and its reason, one line, under fig["not_measured"][bench]; the other benches' figures
    are kept; an extracted netlist's two-tone runs under KLU (see KLU above). code: the
    bank code to measure at (None: the die's own, trimmed first, olta.trim). two_tone=False:
    an LNA's two-tone is not run, and the result says so under fig["not_run"] (the figures it
    would give and why), which the checker reads (olta.spec.check): a CI form's choice
    (two_tone_runs), never the documented sign-off's (coverage_gaps)."""
    s = B.Setup(block, corner, overrides=overrides, dut_netlist=dut, short=short, tag=tag, code=code)
    missing: dict[str, str] = {}
    kind = bench_kind(block)
    fig = (_mirror_figures(s, missing) if kind == "mirror" else _bank_figures(s, missing) if kind == "bank"
           else _lna_figures(s, missing, two_tone))
    if missing:
        fig["not_measured"] = missing
    return fig


def _bench(name: str, fn, missing: dict):
    """fn(), or None with the reason under missing[name] when its run did not converge."""
    try:
        return fn()
    except NotMeasured as e:
        missing[name] = str(e)
        return None


FOM_KEYS = ("IIP3_dBm", "NF_f0_dB", "f_peak_GHz", "P_mW")     # besides the gain each FOM uses


def _trim_first(s: B.Setup, missing: dict) -> tuple[B.Setup, dict]:
    """The die's trim (olta.trim) before its benches, for a block with a trim condition: the
    Setup at the die's code and the trim figures every result carries. A Setup naming its own
    code keeps it and runs no trim."""
    if trim.condition(s.block) is None:
        return s, {}
    if s.code is not None:
        return s, {"code": s.code}
    t = _bench("trim", lambda: trim.figures(s), missing) or {}
    if s.code is None and np.isfinite(t.get("trim_code", np.nan)):
        s = replace(s, code=int(t["trim_code"]))
    return s, t | {"code": s.code}


NOT_RUN_TWO_TONE = ("not run in the CI form: a spiral-error die keeps its trim, ac, noise and S-parameter rows "
                    "in CI; its two-tone runs in the documented sign-off (make)")


def _lna_figures(s: B.Setup, missing: dict, two_tone: bool = True) -> dict:
    s, t = _trim_first(s, missing)
    s_tran = replace(s, dut_netlist=KLU + s.dut_netlist) if s.dut_netlist else s
    g = _bench("gain_noise", lambda: B.gain_noise(s), missing) or {}
    q = _bench("sp", lambda: B.sp(s), missing) or {}
    if not two_tone:
        fig = t | g | q | {"not_run": {"bench": "iip3", "figures": list(B.TWO_TONE_FIGURES),
                                       "reason": NOT_RUN_TWO_TONE}}
        return _lna_rest(s, t, g, q, fig, missing)
    i = _bench("iip3", lambda: B.iip3(s_tran), missing) or {}
    if not i and s_tran is not s:
        # KLU found no operating point (see KLU above): SPARSE, slower, is ngspice's default
        i = _bench("iip3", lambda: B.iip3(s), missing) or {}
        if i:
            missing.pop("iip3", None)
            i["iip3_solver"] = "sparse (klu not converged)"
    return _lna_rest(s, t, g, q, t | g | q | i, missing)


def _lna_rest(s: B.Setup, t: dict, g: dict, q: dict, fig: dict, missing: dict) -> dict:
    """An LNA's op, bank cost, curves and FOMs onto its bench figures `fig`."""
    o = _bench("op", lambda: B.op(s), missing)
    if s.corner == TT and s.dut_netlist is None and "trim_code" in t and np.isfinite(t["trim_code"]):
        fig["bank_cost"] = _bench("bank_cost", lambda: B.bank_cost(s, int(t["trim_code"]), g or None), missing)
    if o:
        fig |= {"sat_margin_min_V": o["sat_margin_min_V"], "op": o["devices"]}
    fig["curves"] = g.get("curves", {}) | ({"sp": q["curves"]} if q else {})
    for name, gain_key in (("FOM", "gain_tone_dB"), ("FOM_50", "S21_f0_dB")):
        if all(k in fig for k in FOM_KEYS + (gain_key,)):
            fig[name] = fom(fig, gain_key)
    return fig


def _mirror_figures(s: B.Setup, missing: dict) -> dict:
    """The mirror's own sweep, then its ratio and compliance where each user sets its output
    (one op run per user, each measured or not on its own)."""
    fig = _bench("mirror", lambda: B.mirror(s, in_use=False), missing)
    if fig is None:
        return {}
    for user, net in B.mirror_users().items():
        fig |= _bench(f"mirror_use_{user}", lambda: B.mirror_in_use(s, fig, user, net), missing) or {}
    return fig


def _bank_figures(s: B.Setup, missing: dict) -> dict:
    """C and Q per code at f0, and the switch nodes' DC level (one run, olta.benches.bank)."""
    return _bench("bank", lambda: B.bank(s), missing) or {}


def sim_tag(view: str, dut: str | None) -> str:
    """ngspice workdir tag: the view plus a digest of a given netlist, so runs of different
    extracted layouts (another flow in the same tree, a rebuilt layout) never share a workdir."""
    if view == "schematic":
        return ""
    return view + (f"_{hashlib.sha1(dut.encode()).hexdigest()[:8]}" if dut else "")


@lru_cache
def kit_digest() -> str:
    """sha256 of what the kit and the simulator bring to a result: every ngspice model library
    and OSDI object of the kit, and the simulator's version line (once per process). A missing
    kit or ngspice is an OltaError, so no result is accepted without them."""
    from .pdk import models_dir, ngspice, osdi_files
    import subprocess
    h = hashlib.sha256()
    for f in sorted(models_dir().glob("*")) + osdi_files():
        h.update(f.name.encode() + f.read_bytes())
    version = subprocess.run([ngspice(), "-v"], capture_output=True, text=True).stdout
    h.update(next((ln for ln in version.splitlines() if "ngspice-" in ln), version).encode())
    return h.hexdigest()


def sources_digest(block: str) -> str:
    """sha256 of the sources a block's results come from: the simulation netlists (one source
    and sizes) of the block and of every block that uses it (the mirror is held where each LNA
    uses it), the block's datasheet (its facts, not its prose), the kit and the simulator."""
    from . import netlist, spec
    h = hashlib.sha256(kit_digest().encode())
    for b in (block, *netlist.users(block)):
        h.update(netlist.render(b).encode())
    h.update(json.dumps(datasheet_facts(spec.load(block)), sort_keys=True).encode())
    return h.hexdigest()


PROSE = ("description", "brief", "note", "reason")     # datasheet text that moves no result


def datasheet_facts(d: dict) -> dict:
    """The datasheet as the results depend on it: its conditions, resolutions and every row's
    measure, limits and view, without its prose (descriptions, notes, reasons), so a reworded
    note leaves results current and a changed limit or condition does not."""
    drop = lambda x: ({k: drop(v) for k, v in x.items() if k not in PROSE} if isinstance(x, dict)
                      else [drop(v) for v in x] if isinstance(x, list) else x)
    return {"conditions": drop({k: v for k, v in d["conditions"].items() if k != "notes"}),
            "resolution": d["limits"]["resolution"], "rows": drop(d["parameters"])}


@lru_cache
def _layout_digest(block: str, sources: str) -> str:
    """Digest of the layout the current sources generate (built afresh, dates left out)."""
    import tempfile
    from .layout.blocks import build
    from .verify.pex import gds_digest
    with tempfile.TemporaryDirectory() as d:
        return gds_digest(build(block, Path(d)))


def provenance(block: str, view: str) -> dict:
    """What a result of this view was measured on: the sources' digest, and for an extracted
    view also the digest of the layout it was extracted from and of the code that extracted
    and reduced it (olta.verify.pex.code_digest)."""
    src = sources_digest(block)
    out = {"sources": src}
    if base_view(view) != "schematic":
        from .verify.pex import code_digest
        out["layout"] = _layout_digest(block, src)
        out["extraction"] = code_digest()
    return out


def save(block: str, view: str, corner: str, fig: dict) -> None:
    p = RAW / block / view / f"{corner}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(fig | {"provenance": provenance(block, view), "run": run_record()}))


def load_all(block: str) -> dict[tuple[str, str], dict]:
    """Every result of a block on disk, {(view, corner): figures}. A result measured on other
    sources (netlist, sizes, datasheet, kit, simulator; layout for an extracted view) than the
    current ones is refused: OltaError naming them, so nothing is checked, ranked or reported
    from a stale run."""
    out, stale, want = {}, [], {}
    for p in sorted((RAW / block).glob("*/*.json")):
        view, fig = p.parent.name, json.loads(p.read_text())
        if view not in want:                        # one digest per view, not per result file
            want[view] = provenance(block, view)
        if fig.get("provenance") != want[view]:
            stale.append(f"{view}/{p.stem}")
        out[(view, p.stem)] = fig
    if stale:
        raise OltaError(f"{block}: {len(stale)} stale result(s) in {RAW / block} ({', '.join(stale[:3])}"
                        f"{' ...' if len(stale) > 3 else ''}): measured on other sources than the current "
                        "netlist, sizes, datasheet, kit or layout; run them again (olta corners / mc / signoff)")
    return out


def run_corners(blocks, corners, jobs: int, short: bool = True, view: str = "schematic",
                dut_for=None) -> dict:
    """All blocks x corners in parallel; results saved under build/results/raw."""
    items = [(b, c) for b in blocks for c in with_dies(b, corners)]
    t0 = time.time()
    # one netlist per block, resolved before the threads start (an uncached extraction runs once)
    duts = {b: dut_for(b) if dut_for else None for b in blocks}
    res = parallel(lambda bc: measure(bc[0], bc[1], short, dut=duts[bc[0]],
                                      tag=sim_tag(view, duts[bc[0]]),
                                      two_tone=two_tone_runs(bc[1], corners, short)),
                   items, jobs, f"{view} corners")
    for (b, c), fig in zip(items, res):
        save(b, view, c.name, fig | {"form": "short" if short else "full"})
    return {"items": len(items), "wall_s": time.time() - t0}


def mc_figures(block: str, seed: int, stat: bool = False, dut: str | None = None,
               view: str = "schematic") -> dict:
    """One Monte Carlo sample's figures, or {"not_measured": {bench: reason}} when its run
    did not converge."""
    c = Corner(mismatch=not stat, stat=stat)
    tag = f"mc{seed}" if view == "schematic" else f"{sim_tag(view, dut)}_mc{seed}"
    s = B.Setup(block, c, dut_netlist=dut, tag=tag, seed=seed)
    missing: dict[str, str] = {}
    kind = bench_kind(block)
    if kind == "mirror":
        m = _bench("mirror", lambda: B.mirror(s, in_use=False), missing)
        return {"ratio": m["ratio"]} if m else {"not_measured": missing}
    if kind == "bank":
        k = _bench("bank", lambda: B.bank(s), missing)
        return {q: k[q] for q in BANK_MC_KEYS} if k else {"not_measured": missing}
    s, t = _trim_first(s, missing)
    g = _bench("gain_noise", lambda: B.gain_noise(s), missing)
    if g is None:
        return {"not_measured": missing}
    keep = {k: t[k] for k in ("trim_code", "trim_f0_GHz", "trim_ok") if k in t}
    return keep | {k: g[k] for k in LNA_MC_KEYS}


LNA_MC_KEYS = ("gain_min_dB", "S11_max_dB", "NF_max_dB", "f_peak_GHz", "P_mW", "BW_3dB_MHz", "band_in_3dB")


# a bank's figures kept per Monte Carlo die, and the worst die held against the rows (figure,
# which end is the worse): the largest step and |DNL|, the smallest step (monotonic) and Q
BANK_MC_KEYS = ("range_fF", "step_max_fF", "step_min_fF", "DNL_max_LSB", "Q_min")
BANK_MC_WORST = {"range_fF": "min", "step_max_fF": "max", "step_min_fF": "min", "DNL_max_LSB": "max",
                 "Q_min": "min"}
LNA_MC_WORST = {"gain_min_dB": "min", "S11_max_dB": "max", "trim_ok": "min"}


def f0_worst(f0_GHz: list, band_GHz: tuple[float, float]) -> tuple[float, int]:
    """(f0, sample index) of the sample whose f0 lies nearest a band edge or furthest past one:
    the least of (f0 - low, high - f0). A sample without f0 (None or nan) is the worst of all
    (nan, its index): no statistic over the samples that happened to measure."""
    lo, hi = band_GHz
    worst, at = np.inf, -1
    for i, f in enumerate(f0_GHz):
        if f is None or not np.isfinite(f):
            return float("nan"), i
        if min(f - lo, hi - f) < worst:
            worst, at = min(f - lo, hi - f), i
    if at < 0:
        raise OltaError("f0_worst: no samples")
    return float(f0_GHz[at]), at


def die_figures(block: str, samples: list[dict]) -> dict:
    """Every Monte Carlo sample is a die trimmed on its own (olta.trim): the worst sample's f0
    against the band (named), the yield (samples meeting every datasheet row their figures
    measure, the trim among them, over all samples: one not measured is a die lost), the code
    histogram and the codes left at each end over the samples."""
    from . import spec
    d = spec.load(block)
    rows = [r for r in d["parameters"] if not spec.applies(r, "mmmc") and r["measure"] in LNA_MC_KEYS + ("trim_ok",)]
    f0, at = f0_worst([sm.get("f_peak_GHz") for sm in samples], tuple(d["conditions"]["band_GHz"]))
    good = sum("not_measured" not in sm and all(spec.check_one(block, "mc", "-", r, sm).passed for r in rows)
               for sm in samples)
    codes = [sm["trim_code"] for sm in samples if np.isfinite(sm.get("trim_code", np.nan))]
    n_codes = 2 ** len(B.code_bits(block))
    return {"f0_worst_GHz": f0, "f0_worst_sample": at, "yield": good / len(samples),
            "yield_rows": [r["name"] for r in rows],
            "trim_code_hist": {str(c): codes.count(c) for c in sorted(set(codes))},
            "trim_spare_lo_min": min(codes) if codes else float("nan"),
            "trim_spare_hi_min": n_codes - 1 - max(codes) if codes else float("nan")}


def mc_summary(block: str, samples: list[dict]) -> dict:
    """Statistics of the samples (mean, sigma, min, max per figure) and the rows held on them.
    A sample that was not measured is never dropped: it is counted in runs_not_measured, its
    reason kept under not_measured, it stays in each `samples` list as None, and every figure
    it lacks gets no statistics and no row at all (not measured, so the checker fails it):
    a statistic over the samples that happened to converge would hide the one that did not."""
    runs = len(samples)
    failed = [sm["not_measured"] for sm in samples if "not_measured" in sm]
    keys = list(dict.fromkeys(k for sm in samples for k in sm if k != "not_measured"))
    cols = {k: [sm.get(k) for sm in samples] for k in keys}
    fig = {}
    for k, col in cols.items():
        if None in col:
            continue
        x = np.array(col)
        fig |= {f"{k}_mean": float(x.mean()), f"{k}_sigma": float(x.std(ddof=1)),
                f"{k}_min": float(x.min()), f"{k}_max": float(x.max())}
    kind = bench_kind(block)
    if kind == "mirror":
        if "ratio_mean" in fig:
            fig["ratio_sigma_pct"] = 100 * fig["ratio_sigma"] / fig["ratio_mean"]
    else:
        # mismatch rows: the worst sample held against the same limits
        worst = BANK_MC_WORST if kind == "bank" else LNA_MC_WORST
        fig |= {k: fig[f"{k}_{q}"] for k, q in worst.items() if f"{k}_{q}" in fig}
        if kind == "lna" and trim.condition(block) is not None and runs:
            fig |= die_figures(block, samples)
    fig |= {"runs": runs, "runs_not_measured": len(failed), "samples": cols}
    if failed:
        benches = dict.fromkeys(b for f in failed for b in f)
        fig["not_measured"] = {b: f"{sum(b in f for f in failed)} of {runs} samples not measured, "
                                  f"first: {next(f[b] for f in failed if b in f)}" for b in benches}
    return fig


def mc_view(view: str = "schematic", stat: bool = False) -> str:
    """Result view of a Monte Carlo: mmmc / statmc on the schematic, extracted-mmmc etc."""
    kind = f"{'stat' if stat else 'mm'}mc"
    return kind if view == "schematic" else f"{view}-{kind}"


def base_view(view: str) -> str:
    """The netlist view a result view was measured on: extracted-mmmc -> extracted, mmmc -> schematic."""
    if view.endswith("mc"):
        return view.rsplit("-", 1)[0] if "-" in view else "schematic"
    return view


def mc_corner(runs: int, seed0: int = SEED0) -> str:
    """An MC result's 'corner': tt_<runs>runs for the flow's own seeds, with _seed<seed0> for
    any other set, so a run on other seeds is a result of its own (never the flow's)."""
    return f"tt_{runs}runs" + ("" if seed0 == SEED0 else f"_seed{seed0}")


def run_mc(blocks, runs: int, jobs: int, seed0: int = SEED0, stat: bool = False,
           view: str = "schematic", dut_for=None) -> dict:
    """Fixed-seed Monte Carlo: sample i uses setseed seed0+i then reset, so each sample is
    repeatable on its own and the set is identical run to run, whatever the parallelism."""
    out = {}
    kind = "stat" if stat else "mm"
    for b in blocks:
        dut = dut_for(b) if dut_for else None
        samples = parallel(lambda i: mc_figures(b, seed0 + i, stat, dut, view),
                           range(runs), jobs, f"MC {kind} {view} {b}")
        fig = mc_summary(b, samples)
        save(b, mc_view(view, stat), mc_corner(runs, seed0), fig)
        out[b] = fig
    return out


SIGNOFF_VIEWS = ("extracted", mc_view("extracted"))     # what `olta signoff` must leave behind

# The documented sign-off: what `make` (olta all) runs and the committed datasheets and report
# show. `make ci-forms` (olta all --ci) runs the CI forms (CI corners, short sweeps, 20-run MC)
# into results of its own and leaves the documents alone.
SIGNOFF_RUNS = 200          # MC samples per view (schematic mismatch and process, extracted mismatch)
CI_RUNS = 20                # the CI forms' MC


def signoff_corners(view: str) -> list[Corner]:
    """PVT corners of a corner view in the documented sign-off: all 45 on the schematic and
    on the extracted netlist."""
    return full_corners()


def with_dies(block: str, corners) -> list[Corner]:
    """The corners a block is measured at: the given ones, and for a trimmed block the
    spiral-error dies too (olta.trim.spiral_dies: tt with the tank spiral's L at -/+ its model's
    stated error), whatever the corner set: every corner run holds the spiral's error."""
    cond = trim.condition(block)
    extra = [c for c in trim.spiral_dies(cond) if c not in corners] if cond else []
    return list(corners) + extra


def two_tone_runs(corner: Corner, corners, short: bool) -> bool:
    """Whether a corner run measures the two-tone: always in the full form (the documented
    sign-off); in the short (CI) form at the given PVT corners only, not at the spiral-error dies
    with_dies adds (their trim and small-signal rows stay in CI: issue 48)."""
    return not short or corner in list(corners)


def coverage(block: str | None = None) -> dict[str, set[str]]:
    """{view: result names} the documented sign-off holds for a block (for every block: the
    PVT corners and MC alone)."""
    mc = {mc_corner(SIGNOFF_RUNS)}
    corners = lambda v: {c.name for c in (with_dies(block, signoff_corners(v)) if block else signoff_corners(v))}
    return {"schematic": corners("schematic"), mc_view(): mc, mc_view(stat=True): mc,
            "extracted": corners("extracted"), mc_view("extracted"): mc}


def coverage_gaps(block: str, results: dict[tuple[str, str], dict]) -> list[str]:
    """What the documented sign-off holds and `results` (load_all) lack: a view or result
    missing, or a corner result measured in the short (CI) form. Empty: the results are the
    documented sign-off's coverage."""
    from .spec import is_mc
    out = []
    for view, names in coverage(block).items():
        have = {c for v, c in results if v == view}
        if missing := sorted(names - have):
            out.append(f"{block} {view}: {len(missing)} of {len(names)} missing ({', '.join(missing[:3])}"
                       f"{' ...' if len(missing) > 3 else ''})")
        if not is_mc(view):
            short = sorted(c for c in names & have if results[(view, c)].get("form") != "full"
                           or "not_run" in results[(view, c)])
            if short:
                out.append(f"{block} {view}: {len(short)} corner(s) not in the full form ({', '.join(short[:3])})")
    return out


def extracted_netlist(block: str, cold: bool = False) -> str:
    """The block's extracted netlist for the benches (klayout-pex, cached by layout digest;
    cold: extract again even if cached, to time it)."""
    from .verify import pex
    return pex.run(block, force=True).read_text() if cold else pex.netlist_for(block)


def extract_all(layouts, jobs: int) -> list:
    """Extract (and reduce) several layouts side by side: [(block, gds or None for the layout
    drawn now)] -> their reduced netlist paths (olta.verify.pex.run, cached by layout digest),
    in order. klayout-pex keeps about one core busy whatever its thread count (a run of the
    three blocks: 9 min 50 s wall, 9 min 49 s CPU), so extractions in parallel take about the
    longest one's time instead of their sum. A failure is the OltaError of its extraction.
    The layouts are drawn here, one after the other, before the threads start: the LNA
    generator keeps module-level state while it draws (olta.layout.lna), so two LNAs drawn at
    once in two threads corrupt each other ("gp local route: unexpected terminals []")."""
    from .layout.blocks import current
    from .verify import pex
    drawn = [(b, Path(g) if g else current(b)) for b, g in layouts]
    order = extraction_order(drawn)
    nets = parallel(lambda i: pex.run(*drawn[i]), order, jobs, "extraction")
    return [nets[order.index(i)] for i in range(len(drawn))]


def extraction_order(drawn: list[tuple[str, Path]], placed=None) -> list[int]:
    """The order to start [(block, gds)] extractions in: the sub-blocks placed in other items'
    layouts first, the largest GDS first (kpex's time grows with the layout); then the items
    that place one, those whose sub-block's GDS is smallest first (it is done first); then the
    rest, each group in the given order. An item taken before its sub-block is extracted
    waits on that sub-block's lock (pex.run) with its core idle: CI's seven extractions in the
    order given left a core idle for about 3.5 of their 16 min (CI on f26f589). placed(gds,
    block): the sub-blocks placed in a layout (default pexcut.placed_blocks)."""
    from .netlist import BLOCK_NAMES
    from .verify import pexcut
    placed = placed or (lambda gds, b: pexcut.placed_blocks(gds, b, BLOCK_NAMES))
    subs = [placed(g, b) for b, g in drawn]
    used = set().union(*subs)
    size = [g.stat().st_size for _, g in drawn]
    sub_size = {b: size[i] for i, (b, _) in enumerate(drawn) if b in used}

    def key(i):
        b = drawn[i][0]
        if b in used:
            return (0, -size[i])
        if subs[i]:
            return (1, min(sub_size.get(s, 0) for s in subs[i]))
        return (2, 0)
    return sorted(range(len(drawn)), key=key)


def run_signoff(blocks, corners, runs: int, jobs: int, seed0: int = SEED0, short: bool = True,
                cold: bool = False) -> dict:
    """Post-layout: benches on the extracted netlists at `corners` plus a fixed-seed mismatch
    MC of `runs` samples on the same netlists (views 'extracted', 'extracted-mmmc').
    A block whose extraction fails is reported and skipped: its stale extracted results are
    removed, so the checker's required views mark it 'not measured' (FAIL), never passed.
    Returns wall seconds per stage and the extraction errors."""
    t0, nets, errors = time.time(), {}, {}
    for b in blocks:                                    # extraction, cached by layout digest
        for v in SIGNOFF_VIEWS:
            for old in (RAW / b / v).glob("*.json"):
                old.unlink()
        try:
            nets[b] = extracted_netlist(b, cold)
        except OltaError as e:
            errors[b] = str(e)
            print(f"signoff: extraction of {b} failed: {e}")
    t1 = time.time()
    ok = [b for b in blocks if b in nets]
    run_corners(ok, corners, jobs, short, "extracted", nets.get)
    t2 = time.time()
    run_mc(ok, runs, jobs, seed0, view="extracted", dut_for=nets.get)
    return {"pex_s": t1 - t0, "post-layout corners_s": t2 - t1, "post-layout mc_s": time.time() - t2,
            "errors": errors}


def reduction_check(blocks, jobs: int, schematic: bool = False, two_tone: bool = True) -> dict:
    """Every bench of each block at tt on its full extracted netlist and on the reduced one the
    flow signs off with (olta.verify.pexreduce), side by side (schematic: the schematic too,
    for the cost ratio): {block: {full, reduced[, schematic]: figures, cost_s: wall seconds of
    each set, counts: R/C/devices of the full and the reduced netlist, problems: the agreement
    gate's findings}}. The LNAs' full runs start first (the longest), on the full netlist with
    its parallel elements merged (exact, pexreduce.merge_parallel); each set runs as the flow runs
    it (its two two-tone levels side by side, benches.iip3; an extracted netlist's under KLU, see
    KLU above). two_tone=False: no two-tone on either netlist (CI's part of the check; the
    documented sign-off runs it whole, olta.validate), the figures it gives left out of the
    comparison on both sides (pexreduce.compared)."""
    from .verify import pex, pexreduce
    # the full view with its parallel R and C merged (pexreduce.merge_parallel: the same network)
    nets = {(b, v): (pexreduce.merge_parallel(pex.full_netlist_for(b))[0] if v == "full" else pex.netlist_for(b))
            for v in ("full", "reduced") for b in blocks}
    nets |= {(b, "schematic"): None for b in blocks if schematic}

    # one die, one code: the trim runs once, on the reduced netlist, and every set is measured
    # at its code (the full netlist's own trim would be a sweep of every code on 10x the elements)
    codes = {b: trim.code_for(B.Setup(b, TT, dut_netlist=nets[(b, "reduced")],
                                      tag=f"reduced_{sim_tag('extracted', nets[(b, 'reduced')])}"))
             if trim.condition(b) else None for b in blocks}

    def one(key):
        b, v = key
        t0 = time.time()
        dut = nets[key]
        fig = measure(b, TT, dut=dut, tag=f"{v}_{sim_tag('extracted', dut)}" if dut else "cost_schematic",
                      code=codes[b], two_tone=two_tone)
        return fig, time.time() - t0
    # the LNAs' full sets first (their two-tones, two runs each, are most of the stage), then
    # every other full set, then the reduced ones: the last to start are the shortest
    order = sorted(nets, key=lambda k: (k[1] != "full", bench_kind(k[0]) != "lna"))
    res = dict(zip(order, parallel(one, order, jobs, "reduced vs full extracted at tt")))
    out = {}
    for b in blocks:
        st = pex.info(b)["stats"]["olta_reduce"]
        views = [v for v in ("full", "reduced", "schematic") if (b, v) in res]
        out[b] = {v: res[(b, v)][0] for v in views} | {
            "cost_s": {v: res[(b, v)][1] for v in views},
            "counts": {"full": st["full"], "reduced": st["after"]},
            "problems": pexreduce.agreement(b, res[(b, "full")][0], res[(b, "reduced")][0])}
    return out
