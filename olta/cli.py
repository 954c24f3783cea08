"""olta: the designer's verbs (mirrored by the Makefile)."""
import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import BUILD, OltaError, run_record
from .netlist import BLOCK_NAMES

STAGE_TIMES: dict[str, float] = {}


def _timed(name, fn, *a, **kw):
    t = time.time()
    r = fn(*a, **kw)
    STAGE_TIMES[name] = STAGE_TIMES.get(name, 0) + time.time() - t
    return r


def cmd_char(a):
    from . import char, plots
    from .pdk import ngspice
    ngspice()
    t = char.table(jobs=a.jobs)
    print("gm/ID table:", len(t.d["vgs"]), "points;", plots.gmid(t))


def _size_one(topology: str, inp: str | None, as_json: bool, table=None):
    from . import sizing
    from .netlist import block_dir
    block = topology.replace("-", "_")
    if topology not in sizing.SIZERS:
        raise OltaError(f"unknown topology '{topology}' (cs-ld or cr-lm)")
    d = sizing.load_input(inp or block_dir(block) / "design.yaml")
    needs_table = not ("gm" in d and "Cgs" in d)
    if needs_table and table is None:
        from . import char
        table = char.table(progress=not as_json)
    r = sizing.size(topology, d, table)
    if inp is None:         # the block's own design: what the milestone report reads
        out = BUILD / "sizing" / f"{block}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(r | {"provenance": sizing.provenance(block), "run": run_record()},
                                  indent=1, default=str))
    if as_json:
        print(json.dumps(r, indent=1, default=str))
    else:
        for step, v in r.items():
            print(f"{block} {step}: {v}")
    return d, r


def cmd_size(a):
    from . import params
    if a.topology in ("all", "bank"):       # the banks' cells (olta.sizing_bank), a few seconds
        _size_banks(getattr(a, "extracted", False))
        if a.topology == "bank":
            return
    if a.topology == "all" or a.write:
        from . import char
        t = char.table()
        for top, fn in (("cs-ld", params.cs_ld_params), ("cr-lm", params.cr_lm_params)):
            d, r = _size_one(top, None, False, t)
            h = fn(r, d) | {"LG_OFF": r["Lg"]}
            if top == "cs-ld":
                h["LS_BOND"] = d["Ls"]
            print("wrote", params.write(top.replace("-", "_"), h))
        return
    _size_one(a.topology, a.input, a.json)


def _size_banks(extracted: bool = False) -> None:
    """Every bank block: hand sizes, the lower bits' cells equalised on the simulated bank, the
    recorded extracted fit applied (extracted: fitted anew on the layout drawn now first)."""
    from . import sizing_bank
    from .netlist import BLOCK_NAMES
    from .spec import bench_kind
    for b in BLOCK_NAMES:
        if bench_kind(b) == "bank":
            if extracted:
                sizing_bank.fit_extracted(b)
                print("wrote", f"blocks/{b}/{sizing_bank.FIT_FILE}")
            else:
                sizing_bank.size(b)
            print("wrote", f"blocks/{b}/params.yaml")


def cmd_tune(a):
    from . import tune
    for b in a.blocks:
        r = tune.tune(b, jobs=a.jobs, views=tuple(a.view), maxiter=a.maxiter,
                      start={k: float(v) for k, v in (kv.split("=") for kv in a.start)})
        print(b, r)
        if a.write:
            tune.record(b, r["values"], a.reason)


def _corners(full: bool):
    from .pdk import CI_CORNERS, full_corners
    return full_corners() if full else list(CI_CORNERS)


def cmd_sim(a):
    from . import flow
    from .pdk import TT
    r = _timed("sim", flow.run_corners, a.blocks, [TT], a.jobs, short=not a.full)
    print(f"sim: {r['items']} runs in {r['wall_s']:.1f} s")


def cmd_corners(a):
    from . import flow
    r = _timed("corners", flow.run_corners, a.blocks, _corners(a.full), a.jobs, short=not a.full)
    print(f"corners: {r['items']} block-corners in {r['wall_s']:.1f} s")


def cmd_mc(a):
    from . import flow
    _timed("mc", flow.run_mc, a.blocks, a.runs, a.jobs, a.seed)
    if a.stat:
        _timed("mc", flow.run_mc, a.blocks, a.runs, a.jobs, a.seed, stat=True)


def cmd_trim(a):
    """Each trimmed block's code per die (olta.trim) on each view asked for: printed, and written
    to build/results/trim/<block>_<view>.json. Exit 1 when a die finds no code in its window."""
    import json
    from . import flow, trim
    rc = 0
    for b in [b for b in a.blocks if trim.condition(b) is not None]:
        for view in a.view:
            dut = flow.extracted_netlist(b) if view == "extracted" else None
            rows = _timed(f"trim {b} {view}", trim.table, b, view, a.jobs, dut)
            print(trim.table_text(b, view, rows), flush=True)
            out = BUILD / "results" / "trim" / f"{b}_{view}.json"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(rows, indent=1))
            rc |= int(not all(r["trim_ok"] for r in rows))
    return rc


RCMAX_KEYS = ("trim_code", "f_peak_GHz", "NF_max_dB", "gain_min_dB", "S11_max_dB", "IIP3_dBm", "P_mW", "mu_min")


def cmd_rcmax(a):
    """Each LNA's extracted netlist at the typical interconnect and at cmax_rmax
    (olta.verify.pexrc) at ss/85 C/1.08 V and tt, each die trimmed on its own netlist: one line
    per block, view and corner. Printed only (the corner is no flow stage yet)."""
    from concurrent.futures import ThreadPoolExecutor
    from . import flow
    from .pdk import TT, Corner
    from .spec import bench_kind
    from .verify import pexrc
    cases = []
    for b in [b for b in a.blocks if bench_kind(b) == "lna"]:
        typ = flow.extracted_netlist(b)
        for view, text in (("extracted", typ), ("extracted cmax_rmax", pexrc.scaled(typ))):
            cases += [(b, view, text, c) for c in (Corner("ss", 85.0, 1.08), TT)]

    def one(case):
        b, view, text, c = case
        f = flow.measure(b, c, dut=text, tag=flow.sim_tag(view.replace(" ", "_"), text))
        return case, f
    with ThreadPoolExecutor(max(1, a.jobs)) as ex:
        for (b, view, _, c), f in ex.map(one, cases):
            vals = " ".join(f"{k}={f[k]:.4g}" for k in RCMAX_KEYS if k in f)
            miss = f" not measured: {sorted(f['not_measured'])}" if f.get("not_measured") else ""
            print(f"{b} {view} {c.name}: {vals}{miss}", flush=True)


def cmd_check(a, required=()):
    """Every result on disk against the datasheet, then against the one list of figures not
    yet met (unmet.yaml): exit 0 when every failing row is listed, 1 on a failing row the list
    does not hold or a listed row that now passes (stale). `required` views (or --require)
    that have no result fail as 'not measured'; stale results are refused (exit 2)."""
    from . import flow, spec
    required = tuple(required) or tuple(getattr(a, "require", None) or ())
    unmet, checks = spec.load_unmet_file(), []
    rows = unmet["not_met"]
    for b in a.blocks:
        res = flow.load_all(b)
        if not res:
            raise OltaError(f"check: no results for {b} (run 'olta corners' / 'olta mc' first)")
        mine = spec.check(b, res, required)
        spec.write(b, mine, flow.RAW.parent)          # beside the raw results it was checked on
        print(spec.table(mine))
        print()
        checks += mine
    fails = sum(not c.passed for c in checks)
    print(f"check: {'all rows pass' if not fails else f'{fails} row(s) FAIL or NOT MEASURED'}")
    print(spec.unmet_text(rows, unmet["not_built"]))
    problems = spec.gate(checks, rows)
    for line in problems:
        print("check:", line)
    return 1 if problems else 0


def cmd_release(a):
    """Refuses while unmet.yaml holds an entry (a figure not met or an item of the brief not
    built), or while any block misses a sign-off view or fails a row; else writes
    build/release/olta-<version>.tar.gz from git HEAD."""
    import subprocess
    from importlib.metadata import version
    from . import ROOT, flow, spec
    unmet = spec.load_unmet_file()
    if unmet["not_met"] or unmet["not_built"]:
        print(spec.unmet_text(unmet["not_met"], unmet["not_built"]))
        raise OltaError(f"release refused: unmet.yaml holds {len(unmet['not_met'])} figure(s) not yet met "
                        f"and {len(unmet['not_built'])} item(s) of the brief not built")
    if cmd_check(a, ("schematic", flow.mc_view(), *flow.SIGNOFF_VIEWS)):
        raise OltaError("release refused: the check does not pass")
    tag = f"olta-{version('olta')}"
    out = BUILD / "release" / f"{tag}.tar.gz"
    out.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["git", "archive", "--format=tar.gz", f"--prefix={tag}/", "-o", str(out), "HEAD"],
                   cwd=ROOT, check=True)
    print("release:", out)


def cmd_rank(a):
    from . import rank
    print(rank.ranking())


def cmd_report(a):
    from . import report
    for p in report.write_all():
        print("wrote", p)


def cmd_layout(a):
    for b in a.blocks:
        print("wrote", _timed("layout", _gds, b))


def _gds(block: str):
    """The block's layout drawn now from the one source (olta.layout.blocks.current):
    a GDS an earlier run left in build/layout is never what gets checked."""
    from .layout import blocks as L
    return L.current(block)


def _record(block: str, key: str, ok: bool, **extra) -> None:
    """Layout verification outcome for the report: layout_checks.json beside the flow's raw
    results (build/results; a CI-forms run or a test keeps its own)."""
    from . import flow
    p = flow.RAW.parent / "layout_checks.json"
    d = json.loads(p.read_text()) if p.is_file() else {}
    d.setdefault(block, {})[key] = bool(ok)
    d[block][f"{key.split('_')[0]}_run"] = run_record()
    d[block].update({f"{key.split('_')[0]}_{k}": v for k, v in extra.items()})
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(d, indent=1, default=str))


def cmd_drc(a):
    """Kit DRC and our ring/centroid/dummy check (the mirror, alone or inside an LNA) on
    every block."""
    from .verify import drc, ringcheck
    bad = 0
    gdss = {b: _gds(b) for b in a.blocks}
    # one run of the kit deck over every block side by side (drc.run_batch): the deck's fixed
    # cost, about a minute, is paid once
    res = _timed("drc", drc.run_batch, {b: (g, b) for b, g in gdss.items()}, a.jobs)
    for b, gds in gdss.items():
        r = res[b]
        print(f"DRC {b}: {'clean' if r.clean else 'VIOLATIONS'} {r.violations}")
        _record(b, "drc_clean", r.clean, violations=r.violations)
        bad += not r.clean
        if not ringcheck.applies(b):
            continue
        rc = _timed("drc", ringcheck.check, gds, b)
        print(f"ring/centroid/dummy check {b}: {'pass' if rc.ok else 'FAIL'} {rc.summary}")
        _record(b, "ring_ok", rc.ok, problems=rc.problems)
        bad += not rc.ok
    return 1 if bad else 0


def cmd_lvs(a):
    from .verify import lvs
    bad = 0
    for b in a.blocks:
        gds = _gds(b)
        r = _timed("lvs", lvs.run, gds, b)
        print(f"LVS {b}: {'match' if r.match else 'MISMATCH'} {r.summary}")
        _record(b, "lvs_match", r.match, problems=r.problems, port_errors=r.port_errors, kit_status=r.kit_status)
        bad += not r.match
    return 1 if bad else 0


def cmd_pex(a):
    from .verify import pex
    for b in a.blocks:
        print("extracted", _timed("pex", pex.run, b))


def _post_layout(a) -> None:
    """Extraction, extracted-view benches at the corners and the extracted mismatch MC."""
    from . import flow
    t = flow.run_signoff(a.blocks, _corners(a.full), a.runs, a.jobs, a.seed, short=not a.full,
                         cold=a.cold)
    for k in ("pex_s", "post-layout corners_s", "post-layout mc_s"):
        STAGE_TIMES[k[:-2]] = STAGE_TIMES.get(k[:-2], 0) + t[k]
    return len(t["errors"])


def cmd_signoff(a, required=None):
    """Layout, DRC, LVS, extraction, post-layout corners + MC, then the checker (which fails
    if an extracted view is missing)."""
    from . import flow
    rc = 0
    for f in (cmd_layout, cmd_drc, cmd_lvs):
        rc |= f(a) or 0
    rc |= 1 if _post_layout(a) else 0
    return rc | cmd_check(a, required or flow.SIGNOFF_VIEWS)


def cmd_milestone(a):
    """docs/milestone1.md alone: the hand analysis against the datasheets (the LNAs' from
    `olta size all`, the banks' computed now), which needs no bench result."""
    from . import ROOT, report
    p = ROOT / "docs" / "milestone1.md"
    p.write_text(report.milestone1())
    print("wrote", p.relative_to(ROOT))


def cmd_frontier(a):
    """CR-LM: Rf swept on the schematic and the drawn layout's extraction; the best S11 one
    match gives both views against the worst S12 (olta.frontier), table and plot."""
    from . import frontier as F
    pts = _timed("frontier", F.sweep, jobs=a.jobs)
    print("\n".join(F.table(pts)))
    print("wrote", F.out_path(), "(plot and table: olta report)")


def _stage_line(t0: float) -> str:
    return (f"flow wall time {time.time() - t0:.0f} s; stages (wall s, the layout stages overlap the "
            "schematic ones): " + ", ".join(f"{k} {v:.0f} s" for k, v in STAGE_TIMES.items()))


def _layout_and_extraction(a) -> int:
    """Layout, DRC, LVS and extraction (with its reduction) of every block: the part of the
    sign-off that needs the layout only, so `olta all` runs it beside the schematic benches."""
    from . import flow
    rc = 0
    for f in (cmd_layout, cmd_drc, cmd_lvs):
        rc |= f(a) or 0
    try:
        _timed("pex", flow.extract_all, [(b, None) for b in a.blocks], a.jobs)
    except OltaError as e:        # run_signoff then extracts each block again and lists each failure
        print(f"pex: extraction FAILED: {e}", flush=True)
        rc = 1
    return rc


def cmd_all(a):
    """The documented sign-off (flow.coverage: 45 corners in the full form on the schematic and
    on the extracted netlist, 200-run schematic mismatch and process MC, 200-run extracted
    mismatch MC), then the frontier, the ranking and the committed documents. The layout,
    DRC, LVS and extraction run beside the schematic benches. --ci: the CI forms instead (CI
    corners, short sweeps, 20-run MC) for a quick look: the documents are left as they are."""
    import shutil
    from concurrent.futures import ThreadPoolExecutor
    from . import flow
    from .pdk import CI_CORNERS
    t0 = time.time()
    STAGE_TIMES.clear()
    if a.ci and "OLTA_RESULTS" not in os.environ:       # never over the documented run's results
        flow.RAW = BUILD / "ci-forms" / "raw"
    for b in a.blocks:          # a whole run: no result of earlier sources is left to refuse
        shutil.rmtree(flow.RAW / b, ignore_errors=True)
    runs = flow.CI_RUNS if a.ci else flow.SIGNOFF_RUNS
    sch = list(CI_CORNERS) if a.ci else flow.signoff_corners("schematic")
    ext = list(CI_CORNERS) if a.ci else flow.signoff_corners("extracted")
    print(f"olta all: {'CI forms' if a.ci else 'documented sign-off'}: {len(sch)} schematic and {len(ext)} "
          f"extracted corners ({'short' if a.ci else 'full'} form), {runs}-run MC per view", flush=True)
    cmd_char(a)
    a.topology, a.write = "all", True
    _timed("size", cmd_size, a)
    with ThreadPoolExecutor(max_workers=1) as side:
        layout = side.submit(_timed, "layout, drc, lvs, pex (beside the schematic)", _layout_and_extraction, a)
        r = _timed("schematic corners", flow.run_corners, a.blocks, sch, a.jobs, short=a.ci)
        print(f"schematic corners: {r['items']} block-corners in {r['wall_s']:.0f} s", flush=True)
        _timed("schematic mc", flow.run_mc, a.blocks, runs, a.jobs, a.seed)
        _timed("schematic mc", flow.run_mc, a.blocks, runs, a.jobs, a.seed, stat=True)
        rc = layout.result()
    t = _timed("post-layout", flow.run_signoff, a.blocks, ext, runs, a.jobs, a.seed, short=a.ci)
    for k in ("post-layout corners_s", "post-layout mc_s"):
        STAGE_TIMES[k[:-2]] = t[k]
    rc |= 1 if t["errors"] else 0
    rc |= cmd_check(a, ("schematic", flow.mc_view(), *flow.SIGNOFF_VIEWS))
    if not a.ci:            # the method's own validations, at the commit the documents name
        a.suites = None
        rc |= _timed("validations", cmd_validate, a)
    cmd_frontier(a)
    cmd_rank(a)
    if a.ci:
        print("olta all --ci: the CI forms are not the documented sign-off: docs/ and the datasheets "
              "are left as they are")
    else:
        cmd_report(a)
    print(_stage_line(t0))
    return rc


def cmd_validate(a):
    """The method's own validations (olta.validate), all suites or the named ones, into
    docs/validation.md with each row's input digest; exit 1 when a row fails. Suites named
    alone rewrite the report with their rows and keep the others' rows as they were."""
    from . import validate
    t0 = time.time()
    new = validate.run(a.jobs, a.suites or None)
    names = {r["name"] for r in new}
    old = [r for r in validate.read_report() if r["name"] not in names] \
        if a.suites and validate.REPORT.is_file() else []
    print(f"validation report: {validate.write_report(new + old)} ({time.time() - t0:.0f} s)")
    for r in new:
        print(f"  {'pass' if r['passed'] else 'FAIL'}  {r['name']}: {r['figures']}")
    return 0 if all(r["passed"] for r in new + old) else 1


def cmd_bench(a):
    """Time the flow's stages (CI forms unless --full), extraction and post-layout benches
    included, then every bench set of each block at tt on the schematic, the reduced extracted
    and the full extracted netlist side by side (flow.reduction_check), and write docs/bench.md."""
    import platform
    from . import ROOT, flow
    t0 = time.time()
    STAGE_TIMES.clear()
    _timed("char", cmd_char, a)
    cmd_corners(a)
    cmd_mc(a)
    cmd_layout(a)
    cmd_drc(a)
    cmd_lvs(a)
    _post_layout(a)
    cmd_frontier(a)
    total = time.time() - t0
    cost = _timed("cost side by side", flow.reduction_check, a.blocks, a.jobs, schematic=True)
    rows = "\n".join(f"| {k} | {v:.1f} |" for k, v in STAGE_TIMES.items())
    r = run_record()
    text = (f"# Flow wall time\n\n`{r['command']}` at commit {r['commit']}, {r['date']}: {a.jobs} jobs, "
            f"{platform.machine()}, {len(os.sched_getaffinity(0))} cores available; "
            f"{a.runs}-run MC per view; extraction {'forced (--cold)' if a.cold else 'cached by layout digest (warm: ~0 s; --cold to time it)'}.\n\n"
            f"| stage | wall s |\n|---|---|\n{rows}\n| **total** (stages above the cost table) | {total:.1f} |\n\n"
            + cost_table(cost))
    (ROOT / "docs" / "bench.md").write_text(text)
    print(text)
    bad = [p for c in cost.values() for p in c["problems"]]
    for p in bad:
        print("bench: reduced against full:", p)
    return 1 if bad else 0


def cost_table(cost: dict) -> str:
    """Markdown: each block's bench set at tt on the schematic, the reduced extracted netlist
    (what the flow signs off with) and the full one, all in the same run (flow.reduction_check)."""
    out = ["## One bench set at tt: schematic, reduced extracted, full extracted", "",
           "Every bench of the block once at tt (`olta.flow.measure`, CI form: for an LNA ac/noise, "
           "sp, the two two-tone transients side by side and op; for the mirror its DC sweep and its "
           "in-use op runs), all sets of this table in one run (`olta.flow.reduction_check`), wall "
           "seconds of each set; the extracted netlists' transients run under KLU (olta.flow.KLU), the "
           "schematic's under ngspice's default SPARSE. The agreement column is the gate of "
           "`tests/test_reduce.py` on these same figures.", "",
           "| block | schematic s | reduced extracted s | ratio to schematic | full extracted s | "
           "ratio to schematic | R / C / devices, full -> reduced | agreement |",
           "|---|---|---|---|---|---|---|---|"]
    for b, c in cost.items():
        t, f, r = c["cost_s"], c["counts"]["full"], c["counts"]["reduced"]
        ok = "every figure within its tolerance" if not c["problems"] else "; ".join(c["problems"])
        out.append(f"| {b} | {t['schematic']:.1f} | {t['reduced']:.1f} | {t['reduced'] / t['schematic']:.2f} | "
                   f"{t['full']:.1f} | {t['full'] / t['schematic']:.1f} | {f['R']} / {f['C']} / {f['devices']} -> "
                   f"{r['R']} / {r['C']} / {r['devices']} | {ok} |")
    return "\n".join(out) + "\n"


def cmd_cost(a):
    """The counts of a cost log (olta.cost) against the budget; --check: the problems too, exit 1
    on any; --modules: the counts per test module as well (to write a budget's reasons from)."""
    from . import cost
    counts, budget = cost.read(a.counts), cost.load_budget(a.budget)
    print(f"costly operations in {a.counts}:\n{cost.table(counts, budget)}")
    if a.modules:
        for mod, n in sorted(cost.by_module(a.counts).items()):
            print(f"{mod}: " + ", ".join(f"{k} {v}" for k, v in sorted(n.items())))
    problems = cost.check(counts, budget) if a.check else []
    if problems:
        print(f"against {a.budget}:\n" + "\n".join(f"  {p}" for p in problems))
    elif a.check:
        print(f"within {a.budget}")
    return 1 if problems else 0


ALL = list(BLOCK_NAMES)


def parser():
    from .pdk import SEED0
    p = argparse.ArgumentParser(prog="olta", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    jobs = len(os.sched_getaffinity(0)) or 2

    def add(name, fn, blocks=True):
        s = sub.add_parser(name)
        s.set_defaults(fn=fn)
        s.add_argument("--jobs", type=int, default=jobs)
        if blocks:
            s.add_argument("--blocks", nargs="+", default=ALL, choices=ALL)
        return s

    add("char", cmd_char, False)
    s = add("size", cmd_size, False)
    s.add_argument("topology", help="cs-ld, cr-lm, bank (every tank bank, writes its params.yaml) or all "
                                    "(all writes params.yaml)")
    s.add_argument("--input", help="design YAML (default blocks/<b>/design.yaml)")
    s.add_argument("--json", action="store_true", help="print the sizing as JSON on stdout")
    s.add_argument("--write", action="store_true", help="write both blocks' params.yaml")
    s.add_argument("--extracted", action="store_true",
                   help="bank: fit the cells on the extracted bank of the layout drawn now (extracts it, "
                        "minutes) and record the factors in extracted_fit.yaml")
    s = add("tune", cmd_tune)
    s.add_argument("--write", action="store_true")
    s.add_argument("--reason", default="tuned by `olta tune` at the CI corners")
    s.add_argument("--view", nargs="+", default=["schematic"], choices=["schematic", "extracted"],
                   help="tune on the worst of these views (extracted: the current layout's parasitics)")
    s.add_argument("--maxiter", type=int, default=80)
    s.add_argument("--start", nargs="*", default=[], metavar="KNOB=VALUE",
                   help="start the search here instead of at params.yaml")
    for name, fn in (("sim", cmd_sim), ("corners", cmd_corners), ("signoff", cmd_signoff),
                     ("all", cmd_all), ("bench", cmd_bench)):
        s = add(name, fn)
        if name == "all":
            s.add_argument("--ci", action="store_true",
                           help="the CI forms (CI corners, short sweeps, 20-run MC); leaves the docs alone")
        s.add_argument("--full", action="store_true", help="full corner set / full sweeps")
        s.add_argument("--runs", type=int, default=20)
        s.add_argument("--seed", type=int, default=SEED0)
        s.add_argument("--stat", action="store_true")
        s.add_argument("--cold", action="store_true", help="extract again even if cached (timing)")
    s = add("mc", cmd_mc)
    s.add_argument("--runs", type=int, default=20)
    s.add_argument("--seed", type=int, default=SEED0)
    s.add_argument("--stat", action="store_true", help="also process variation (mos_tt_stat)")
    add("rcmax", cmd_rcmax)
    from .validate import SUITES
    s = add("validate", cmd_validate, False)
    s.add_argument("--suites", nargs="*", choices=list(SUITES), help="these suites only (default: all)")
    s = add("trim", cmd_trim)
    s.add_argument("--view", nargs="+", default=["schematic"], choices=["schematic", "extracted"],
                   help="extracted: the trim on the extracted netlist of the layout drawn now")
    s = add("check", cmd_check)
    s.add_argument("--require", nargs="*", default=[],
                   help="views that must have results (e.g. extracted extracted-mmmc)")
    add("release", cmd_release, False)
    add("frontier", cmd_frontier, False)
    add("rank", cmd_rank, False)
    add("report", cmd_report, False)
    add("milestone", cmd_milestone, False)
    for name, fn in (("layout", cmd_layout), ("drc", cmd_drc), ("lvs", cmd_lvs), ("pex", cmd_pex)):
        add(name, fn)
    from . import cost
    s = add("cost", cmd_cost, False)
    s.add_argument("--counts", type=Path, default=cost.CI_LOG, help="a cost log (OLTA_COST_LOG's file)")
    s.add_argument("--budget", type=Path, default=cost.BUDGET)
    s.add_argument("--check", action="store_true", help="print the problems against the budget, exit 1 on any")
    s.add_argument("--modules", action="store_true", help="the counts per test module as well")
    return p


def main(argv=None):
    a = parser().parse_args(argv)
    a.blocks = [b for b in getattr(a, "blocks", ALL)]
    if a.cmd in ("tune",):          # the LNAs' sizes only: the mirror and the banks have no tuning knobs
        from .spec import bench_kind
        a.blocks = [b for b in a.blocks if bench_kind(b) == "lna"]
    try:
        rc = a.fn(a) or 0
    except OltaError as e:
        print(f"olta: error: {e}", file=sys.stderr)
        return 2
    return rc


if __name__ == "__main__":
    sys.exit(main())
