"""The method's own validations: checks of how the flow measures (the reduced extracted netlist
against the full one, KLU against SPARSE, ...), not of the designs. They run in the documented
sign-off (`make`, `olta all`) and alone (`make validate`, `olta validate`), and write one short
committed report, docs/validation.md, whose every row carries the digest of its inputs: the
kit and simulator, each block's sources (netlist, sizes, datasheet facts), for a row on an
extraction the extraction's stamp (the layout drawn now, without its dates, the extraction code
and the cut sub-blocks' stamps), and the olta code the row runs. CI does not run them (their
two-tones on the full extracted netlists alone took a third of CI); it recomputes every row's
digest and fails on a row whose inputs changed since its run, naming the row and `make
validate` (tests/test_validation.py), and keeps the cheap part of the reduction's agreement
itself (tests/test_reduce.py: ac, noise, S-parameters and op at tt).

A suite runs a set of rows together (the reduction's sets share their extractions and runs);
each row is {name, what, passed, figures (one short line), digest}."""
import hashlib
import json
import re
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT, OltaError, run_record

REPORT = ROOT / "docs" / "validation.md"
OLTA = Path(__file__).resolve().parent
MAKE = "make validate"
# the olta code every bench row runs (a row adds its own); the block's netlist, sizes and
# datasheet enter through flow.sources_digest
BENCH_CODE = ("benches.py", "spice.py", "flow.py", "trim.py", "passives.py", "netlist.py", "pdk.py")
EXTRACTION_ROW_CODE = ("verify/pexreduce.py", "verify/pexmim.py")    # the reduction after kpex


@dataclass(frozen=True)
class Row:
    name: str                     # '<validation>/<block>'
    what: str                     # one line: what is held against what, and the tolerance
    blocks: tuple[str, ...]       # whose sources enter the digest
    extracted: bool               # whose extraction stamps enter the digest too
    code: tuple[str, ...]         # olta files (relative to olta/) the row runs


def code_digest(files) -> dict[str, str]:
    """sha256 of each named olta file; a file that is not there is an OltaError."""
    out = {}
    for f in sorted(set(files)):
        p = OLTA / f
        if not p.is_file():
            raise OltaError(f"validation digest: no olta/{f}")
        out[f] = hashlib.sha256(p.read_bytes()).hexdigest()
    return out


def digest(row: Row, stamps: dict | None = None) -> str:
    """sha256 of what the row's result depends on (module docstring) and of its name, recomputed
    from the sources as they are now: the layouts are drawn afresh (olta.layout.blocks.current).
    stamps: {block: extraction stamp} already computed in this pass (filled here), so rows on one
    extraction draw its layout once."""
    from . import flow
    parts = {"row": row.name, "kit": flow.kit_digest(), "code": code_digest(row.code),
             "sources": {b: flow.sources_digest(b) for b in row.blocks}}
    if row.extracted:
        stamps = {} if stamps is None else stamps
        parts["extraction"] = {b: stamps[b] if b in stamps else stamps.setdefault(b, extraction_stamp(b))
                               for b in row.blocks}
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()


def extraction_stamp(block: str) -> str:
    """olta.verify.pex's stamp of the block's layout drawn now: what its extraction is reused for."""
    from .layout.blocks import current
    from .verify import pex
    return pex._stamp(current(block), block)


# ---------------------------------------------------------------- the suites
def _reduction_rows() -> list[Row]:
    from .netlist import BLOCK_NAMES
    code = BENCH_CODE + EXTRACTION_ROW_CODE + ("validate.py",)
    rows = [Row(f"reduction/{b}", "every bench at tt (the two-tone included) on the reduced extracted netlist "
                "against the full one with its parallel R and C merged, at the die's code: "
                "pexreduce.agreement's tolerances", (b,), True, code) for b in BLOCK_NAMES]
    return rows + [Row("klu_sparse/cs_ld", "the reduced CS-LD's two-tone at tt, lower tone level: KLU (the flow's "
                       "solver for an extracted netlist) against ngspice's default SPARSE, its own op; tones and "
                       "IM3 within 0.01 dB, IIP3 and tone gain within 0.01 dB", ("cs_ld",), True, code)]


def _reduction(jobs: int) -> dict[str, tuple[bool, str]]:
    """flow.reduction_check on every block (the full and the reduced netlist at tt, every bench),
    then the KLU-against-SPARSE two-tone on the reduced CS-LD."""
    from . import flow
    from .netlist import BLOCK_NAMES
    r = flow.reduction_check(BLOCK_NAMES, jobs)
    out = {}
    for b in BLOCK_NAMES:
        cost = r[b]["cost_s"]
        out[f"reduction/{b}"] = (not r[b]["problems"], "; ".join(r[b]["problems"]) or
                                 f"{_worst_line(b, r[b])}; full {cost['full']:.0f} s, reduced {cost['reduced']:.0f} s")
    out["klu_sparse/cs_ld"] = klu_against_sparse(r["cs_ld"]["reduced"])
    return out


def _worst_line(block: str, r: dict) -> str:
    """The figure whose reduced value sits nearest its tolerance, as a share of it."""
    from .verify import pexreduce as P
    worst, line = -1.0, "no figure compared"
    for key, unit in P.compared(block, r["full"], r["reduced"]):
        a, b = r["full"][key], r["reduced"][key]
        if unit == "FOM":
            import math
            share = abs(10 * math.log10(b / a)) / 0.1
        else:
            share = abs(b - a) / P.tolerance(unit, a) if P.tolerance(unit, a) else 0.0
        if share > worst:
            worst, line = share, f"nearest its tolerance: {key} {b:.6g} against {a:.6g} ({share:.2f} of it)"
    return line


KLU_SPARSE_DB = 0.01     # dB: tones, IM3 products, IIP3 and tone gain under the two solvers


def klu_against_sparse(klu: dict) -> tuple[bool, str]:
    """The reduced CS-LD's two-tone at tt and at its code, the lower tone level, under ngspice's
    default SPARSE (its own operating point) against KLU's figures `klu` (flow.measure on the
    same netlist): both tones, both IM3 products, IIP3 and the tone gain within KLU_SPARSE_DB.
    One level: IIP3 and the tone gain read the upper one's IM3 slope only."""
    from . import benches as B
    from .pdk import TT
    from .verify import pex
    if "iip3_solver" in klu or "levels" not in klu:
        return False, f"KLU's own two-tone did not run ({klu.get('iip3_solver', 'no levels')})"
    lo, hi = klu["levels"]
    s = B.Setup("cs_ld", TT, dut_netlist=pex.netlist_for("cs_ld"), tag="sparse_check", code=int(klu["code"]))
    sparse_lo = B._two_tone(s, lo["pin_dBm"])
    sparse = B.iip3_from(sparse_lo, hi)
    diffs = {k: abs(sparse_lo[k] - lo[k]) for k in ("fund_lo", "fund_hi", "im3_lo", "im3_hi")}
    diffs |= {k: abs(sparse[k] - klu[k]) for k in ("IIP3_dBm", "gain_tone_dB")}
    worst = max(diffs, key=diffs.get)
    return (max(diffs.values()) <= KLU_SPARSE_DB,
            f"largest difference {worst} {diffs[worst]:.2g} dB (tolerance {KLU_SPARSE_DB} dB) at "
            f"{lo['pin_dBm']:g} dBm per tone; IIP3 {klu['IIP3_dBm']:.3f} dBm (KLU), {sparse['IIP3_dBm']:.3f} (SPARSE)")


def _guarded(check, *args) -> tuple[bool, str]:
    """One row's check: an OltaError (NotMeasured among them) fails that row alone, its message
    the figures line, and leaves the other rows of the suite to run."""
    try:
        return check(*args)
    except OltaError as e:
        return False, f"{type(e).__name__}: {' '.join(str(e).split())}"


def _result(problems: list[str], line: str) -> tuple[bool, str]:
    """(passed, figures): the figures line when every check held, else the problems."""
    return (not problems, "; ".join(problems) or line)


def _blocks(kind: str) -> list[str]:
    """The blocks measured by `kind`'s benches (datasheet conditions.bench: lna, mirror, bank)."""
    from . import spec
    from .netlist import BLOCK_NAMES
    return [b for b in BLOCK_NAMES if spec.bench_kind(b) == kind]


# ---------------------------------------------------------------- kpex_launcher
KPEX_CHECK_BLOCK = "bias_mirror"     # the smallest layout: kpex's three runs on it take minutes


def _kpex_launcher_rows() -> list[Row]:
    return [Row(f"kpex_launcher/{KPEX_CHECK_BLOCK}", "the mirror's layout as olta cuts it through kpex's own command, "
                "kpex's own with kpex_run's item 4 alone and kpex_run (olta.verify.kpex_check): the last two the same "
                "CSV netlist line for line and the same SPICE netlist but for device order and names; kpex's own "
                "and kpex_run the same SPICE netlist once element names and terminal node numbers are taken out",
                (KPEX_CHECK_BLOCK,), True, ("verify/kpex_check.py", "verify/kpex_run.py", "verify/pex.py",
                                            "verify/pexcut.py", "tools.py", "validate.py"))]


def _kpex_launcher(jobs: int) -> dict[str, tuple[bool, str]]:
    from .verify import kpex_check

    def check():
        return _result(*kpex_check.whole_run(KPEX_CHECK_BLOCK, BUILD / "validate" / "kpex_launcher", jobs))
    return {f"kpex_launcher/{KPEX_CHECK_BLOCK}": _guarded(check)}


# ---------------------------------------------------------------- bank_compact
def _bank_compact_rows() -> list[Row]:
    return [Row(f"bank_compact/{b}", "C and Q at every code, tt (olta.benches.bank): the compact bank (each "
                "schematic MIM's drawn cells merged into one m= device, then reduced: olta.verify.pexmim) against "
                "the bank's own reduced extracted netlist, within pexmim.COMPACT_TOL; every drawn MIM cell merged",
                (b,), True, BENCH_CODE + EXTRACTION_ROW_CODE + ("validate.py",)) for b in _blocks("bank")]


def bank_compact_check(bank: str) -> tuple[bool, str]:
    """One bank's compact netlist against its reduced one (the bank extracted first if its
    extraction is not current)."""
    from . import benches as B
    from .netlist import parse
    from .pdk import TT
    from .verify import pex, pexmim
    red = pex.run(bank)
    compact, st = pexmim.compact(red.parent / f"{bank}_ext.sp", bank)
    ref = B.bank(B.Setup(bank, TT, dut_netlist=red.read_text(), tag="extracted"))
    got = B.bank(B.Setup(bank, TT, dut_netlist=compact.read_text(), tag="compact"))
    problems = pexmim.agreement(ref, got)
    cells = sum(st["merge"]["cells"].values())
    drawn = sum(int(d.params.get("m", 1)) for d in parse(bank).devices if d.kind == "cap_cmim")
    if cells != drawn:
        problems.append(f"{cells} MIM cells merged, the schematic's MIMs hold {drawn}")
    if problems:
        return False, "; ".join(problems)
    worst = {k: max(abs(b / a - 1) for a, b in zip(ref["curves"][k], got["curves"][k])) for k in ("C_fF", "Q")}
    return True, (f"largest relative difference per code: C {worst['C_fF']:.2g} (tolerance "
                  f"{pexmim.COMPACT_TOL['C_rel']:g}), Q {worst['Q']:.2g} (tolerance {pexmim.COMPACT_TOL['Q_rel']:g}); "
                  f"{cells} MIM cells merged; {st['reduce']['after']['devices']} devices against the reduced "
                  f"netlist's {pex.info(bank)['stats']['olta_reduce']['after']['devices']}")


def _bank_compact(jobs: int) -> dict[str, tuple[bool, str]]:
    from .spice import parallel
    banks = _blocks("bank")
    got = parallel(lambda b: _guarded(bank_compact_check, b), banks, jobs, "compact bank against reduced")
    return {f"bank_compact/{b}": r for b, r in zip(banks, got)}


# ---------------------------------------------------------------- bank_op
# The bank bench's plain Newton op (benches.BANK_OP_GMIN_STEPPING) against the same deck with
# the benches' gmin stepping: one row per bank and view (the schematic's does not depend on
# the layout, so a layout change leaves it current)
BANK_OP_VIEWS = ("schematic", "extracted")
BANK_OP_REL = 1e-9          # C and Q per code, relative to the stepped deck's
BANK_OP_VDS_MV = 1e-6       # mV (1 nV): each switch's VDS at code 0


def _bank_op_rows() -> list[Row]:
    code = BENCH_CODE + ("validate.py",)
    what = {"schematic": "on the schematic at the CI corners", "extracted": "on the reduced extracted netlist at tt"}
    return [Row(f"bank_op_{v}/{b}", f"the bank bench's plain Newton op against its deck with the benches' gmin "
                f"stepping, {what[v]}: the decks differ in `set noopiter` alone; C and Q at every code within "
                f"{BANK_OP_REL:g} (relative), each switch's VDS within 1 nV", (b,), v == "extracted",
                code + (EXTRACTION_ROW_CODE if v == "extracted" else ()))
            for b in _blocks("bank") for v in BANK_OP_VIEWS]


def bank_op_deck_difference(plain: str, stepped: str) -> list[str]:
    """The bank bench's deck (`plain`) against the one with gmin stepping: one line per way they
    differ other than `set noopiter` in the stepped deck alone. Empty: the one line."""
    a, b = plain.splitlines(), stepped.splitlines()
    out = []
    extra = [ln for ln in b if ln not in a]
    if extra != ["set noopiter"]:
        out.append(f"the stepped deck's own lines are {extra[:3]}, not `set noopiter` alone")
    missing = [ln for ln in a if ln not in b]
    if missing:
        out.append(f"the bench's deck has lines the stepped one has not: {missing[:3]}")
    return out


def bank_op_agreement(plain: dict, stepped: dict) -> tuple[list[str], dict]:
    """The bank bench's figures (benches.bank_read) from its plain op against the stepped one's:
    (one line per code or switch apart by more than BANK_OP_REL / BANK_OP_VDS_MV, or per curve
    or switch missing or not finite; {C_fF, Q: largest relative difference, VDS_mV: largest})."""
    import math
    out, worst = [], {}
    for k in ("C_fF", "Q"):
        a, b = (plain.get("curves") or {}).get(k), (stepped.get("curves") or {}).get(k)
        if not a or not b or len(a) != len(b):
            out.append(f"{k}: a curve missing or of another length")
            continue
        rel = [abs(x - y) / abs(y) if y else math.inf for x, y in zip(a, b)]
        bad = [i for i, r in enumerate(rel) if not r <= BANK_OP_REL]
        worst[k] = max(rel)
        if bad:
            out.append(f"{k} code {bad[0]}: {a[bad[0]]!r} plain against {b[bad[0]]!r} stepped "
                       f"({len(bad)} codes past {BANK_OP_REL:g})")
    va, vb = plain.get("V_sw_off_mV") or {}, stepped.get("V_sw_off_mV") or {}
    if not vb or set(va) != set(vb):
        out.append(f"switch VDS: the switches differ or are missing ({sorted(set(va) ^ set(vb))[:3]})")
    else:
        d = {n: abs(va[n] - vb[n]) for n in vb}
        worst["VDS_mV"] = max(d.values())
        out += [f"switch {n} VDS {va[n]!r} mV plain against {vb[n]!r} stepped" for n, x in d.items()
                if not x <= BANK_OP_VDS_MV]
    return out, worst


def bank_op_check(bank: str, view: str, corner) -> tuple[list[str], dict]:
    """The bank's two decks at `corner` on `view` (its reduced extracted netlist, or the
    schematic), both run: (problems, largest differences)."""
    from . import benches as B
    from .netlist import render
    from .spice import run
    from .verify import pex
    red = pex.run(bank).read_text() if view == "extracted" else None
    s = B.Setup(bank, corner, dut_netlist=red, tag=f"opcheck_{view}")
    dut = red or render(bank)
    devs = B._dut_mos(dut) if red else B._mos_instances(bank)
    decks = {g: B.bank_deck(s, dut, devs, g) for g in (False, True)}
    problems = [f"{corner.name}: {p}" for p in bank_op_deck_difference(decks[False], decks[True])]
    if B.BANK_OP_GMIN_STEPPING is not False:
        problems.append("the bank bench steps gmin (benches.BANK_OP_GMIN_STEPPING)")
    fig = {g: B.bank_read(run(decks[g], "bank", f"{s.name}_{'gmin' if g else 'plain'}")[0], s, devs)
           for g in (False, True)}
    apart, worst = bank_op_agreement(fig[False], fig[True])
    return problems + [f"{corner.name}: {p}" for p in apart], worst


def _bank_op(jobs: int) -> dict[str, tuple[bool, str]]:
    from .pdk import CI_CORNERS, TT
    from .spice import parallel
    items = [(b, v, c) for b in _blocks("bank") for v in BANK_OP_VIEWS
             for c in (CI_CORNERS if v == "schematic" else (TT,))]

    def one(item):
        try:
            return bank_op_check(*item)
        except OltaError as e:
            return [f"{item[2].name}: {type(e).__name__}: {' '.join(str(e).split())}"], {}
    got = dict(zip(items, parallel(one, items, jobs, "bank op: plain against gmin stepping")))
    out = {}
    for b in _blocks("bank"):
        for v in BANK_OP_VIEWS:
            mine = [r for (bb, vv, _), r in got.items() if (bb, vv) == (b, v)]
            problems = [p for ps, _ in mine for p in ps]
            w = lambda k: max(x.get(k, 0.0) for _, x in mine)
            out[f"bank_op_{v}/{b}"] = _result(problems, (
                f"{len(mine)} corner(s): largest relative difference C {w('C_fF'):.2g}, Q {w('Q'):.2g} "
                f"(tolerance {BANK_OP_REL:g}); switch VDS {w('VDS_mV') * 1e6:.2g} nV (tolerance 1 nV)"))
    return out


# ---------------------------------------------------------------- settle
SETTLE_IIP3_DB = 0.01       # IIP3 after the stated settling against after twice it, either way
SETTLE_LOW_DB = 0.1         # or lower (the safe side) by at most the reduction gate's tolerance
SETTLE_SLOPE = 0.01         # IM3 slope apart, where IIP3 agrees within SETTLE_IIP3_DB
SETTLE_SLOPE_LOW = 0.02     # where IIP3 reads lower within SETTLE_LOW_DB


def _settle_rows() -> list[Row]:
    return [Row(f"settle/{b}", "the two-tone at tt (schematic, the die's trimmed code) after the datasheet's "
                f"settling (conditions.two_tone.settle_ns) against after twice it: IIP3 within {SETTLE_IIP3_DB} dB, "
                f"or lower (the safe side) by at most {SETTLE_LOW_DB} dB; the IM3 slope within {SETTLE_SLOPE}, "
                f"or {SETTLE_SLOPE_LOW} where IIP3 reads lower", (b,), False, BENCH_CODE + ("validate.py",))
            for b in _blocks("lna")]


def settle_rule(base: dict, longer: dict) -> list[str]:
    """The two-tone's figures after the stated settling (`base`) against after twice it: one
    line per figure outside the rule (_settle_rows), or missing or not finite."""
    import math
    vals = [d.get(k) for d in (base, longer) for k in ("IIP3_dBm", "IM3_slope")]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in vals):
        return [f"a figure missing or not finite: IIP3, IM3 slope {vals[:2]} after the settling, "
                f"{vals[2:]} after twice it"]
    d_iip3 = base["IIP3_dBm"] - longer["IIP3_dBm"]
    d_slope = abs(base["IM3_slope"] - longer["IM3_slope"])
    out = []
    if not (abs(d_iip3) <= SETTLE_IIP3_DB or -SETTLE_LOW_DB <= d_iip3 < 0):
        out.append(f"IIP3 {base['IIP3_dBm']:.4f} dBm after the settling, {longer['IIP3_dBm']:.4f} after twice it")
    tol = SETTLE_SLOPE if abs(d_iip3) <= SETTLE_IIP3_DB else SETTLE_SLOPE_LOW
    if not d_slope <= tol:
        out.append(f"IM3 slope {base['IM3_slope']:.4f} after the settling, {longer['IM3_slope']:.4f} after twice it "
                   f"(tolerance {tol})")
    return out


def settle_check(block: str) -> tuple[bool, str]:
    """One LNA's two-tone at tt (schematic, its trimmed code) after its settling and after twice it."""
    from dataclasses import replace
    from . import benches as B, trim
    from .pdk import TT
    s = B.Setup(block, TT, tag="settle", code=trim.code_for(B.Setup(block, TT)))
    settle = B.settle_s(block)
    base = B.iip3(s)
    longer = B.iip3(replace(s, tag="settle2x"), settle=2 * settle)
    problems = settle_rule(base, longer)
    return _result(problems, "") if problems else (True, (
        f"IIP3 {base['IIP3_dBm']:.4f} dBm after {settle * 1e9:g} ns, {longer['IIP3_dBm']:.4f} after "
        f"{2 * settle * 1e9:g} ns; IM3 slope {base['IM3_slope']:.4f}, {longer['IM3_slope']:.4f} (code {s.code})"))


def _settle(jobs: int) -> dict[str, tuple[bool, str]]:
    from .spice import parallel
    lnas = _blocks("lna")
    # each two-tone runs its two levels side by side (benches.iip3)
    got = parallel(lambda b: _guarded(settle_check, b), lnas, max(1, jobs // 2), "two-tone settling")
    return {f"settle/{b}": r for b, r in zip(lnas, got)}


# ---------------------------------------------------------------- trim_search
TRIM_SEARCH_MOS = ("tt", "ss", "ff")     # each at the trim's temperature and supply, with the spiral-error dies
TRIM_F0_MHZ = 0.01                       # the search's f0 against the full sweep's


def _trimmed() -> list[str]:
    from . import trim
    from .netlist import BLOCK_NAMES
    return [b for b in BLOCK_NAMES if trim.condition(b)]


def _trim_search_rows() -> list[Row]:
    return [Row(f"trim_search/{b}", "the trim's search (olta.trim.search) against every code swept in one run, on "
                f"the schematic at {', '.join(TRIM_SEARCH_MOS)} and both spiral-error dies (the trim's "
                f"temperature and supply): the same code, its f0 within {TRIM_F0_MHZ} MHz, fewer codes swept",
                (b,), False, BENCH_CODE + ("validate.py",)) for b in _trimmed()]


def trim_search_agreement(got: dict, want: dict, n_codes: int) -> list[str]:
    """The search's trim (trim.trim) against the full sweep's choice (trim.choose): one line per
    way they differ (the code, f0 by TRIM_F0_MHZ or more, or no fewer codes swept)."""
    import math
    num = lambda d, k: float(d[k]) if isinstance(d.get(k), (int, float)) else math.nan
    out = []
    if not (math.isfinite(num(got, "trim_code")) and num(got, "trim_code") == num(want, "trim_code")):
        out.append(f"code {got.get('trim_code')} against the full sweep's {want.get('trim_code')}")
    if not num(got, "trim_codes_swept") < n_codes:
        out.append(f"{got.get('trim_codes_swept')} of {n_codes} codes swept")
    d = abs(num(got, "trim_f0_GHz") - num(want, "trim_f0_GHz")) * 1e3
    if not d < TRIM_F0_MHZ:
        out.append(f"f0 {got.get('trim_f0_GHz')} GHz against the full sweep's {want.get('trim_f0_GHz')}")
    return out


def trim_search_check(block: str, corner) -> tuple[list[str], dict]:
    """One die: (problems, {code: the search's, swept: its codes swept, f0_MHz: its f0 from the
    full sweep's})."""
    from . import benches as B, trim
    cond = trim.condition(block)
    s = B.Setup(block, corner, tag="searchcheck")
    codes = trim.all_codes(block)
    want = trim.choose(codes, trim.sweep(s, cond, codes), cond["target_GHz"], cond["window_MHz"])
    got = trim.trim(s)
    return ([f"{corner.name}: {p}" for p in trim_search_agreement(got, want, len(codes))],
            {"code": got["trim_code"], "swept": got["trim_codes_swept"],
             "f0_MHz": abs(got["trim_f0_GHz"] - want["trim_f0_GHz"]) * 1e3})


def _trim_search(jobs: int) -> dict[str, tuple[bool, str]]:
    from . import trim
    from .pdk import Corner
    from .spice import parallel
    dies = lambda b: [trim.die_corner(Corner(m), trim.condition(b)) for m in TRIM_SEARCH_MOS] \
        + trim.spiral_dies(trim.condition(b))
    items = [(b, c) for b in _trimmed() for c in dies(b)]

    def one(item):
        try:
            return trim_search_check(*item)
        except OltaError as e:
            return [f"{item[1].name}: {type(e).__name__}: {' '.join(str(e).split())}"], {}
    got = dict(zip(items, parallel(one, items, jobs, "trim search against every code")))
    out = {}
    for b in _trimmed():
        mine = [(c, r) for (bb, c), r in got.items() if bb == b]
        problems = [p for _, (ps, _) in mine for p in ps]
        n = len(trim.all_codes(b))
        out[f"trim_search/{b}"] = _result(problems, "") if problems else (True, (
            f"the full sweep's code at each of {len(mine)} dies: " + ", ".join(
                f"{c.name} {t['code']:.0f} ({t['swept']} of {n} swept)" for c, (_, t) in mine)
            + f"; f0 within {max(t['f0_MHz'] for _, (_, t) in mine):.2g} MHz"))
    return out


# suite name -> (rows, runner(jobs) -> {row name: (passed, figures line)})
SUITES = {"reduction": (_reduction_rows, _reduction),
          "kpex_launcher": (_kpex_launcher_rows, _kpex_launcher),
          "bank_compact": (_bank_compact_rows, _bank_compact),
          "bank_op": (_bank_op_rows, _bank_op),
          "settle": (_settle_rows, _settle),
          "trim_search": (_trim_search_rows, _trim_search)}


def rows() -> list[Row]:
    return [r for make_rows, _ in SUITES.values() for r in make_rows()]


def run(jobs: int, suites=None) -> list[dict]:
    """Run the suites (all by default) and return their rows with the digest of their inputs,
    taken before the run (a source changed during the run leaves its row stale, never current)."""
    out = []
    for name in suites or SUITES:
        make_rows, runner = SUITES[name]
        want = make_rows()
        stamps: dict = {}
        digests = {r.name: digest(r, stamps) for r in want}
        print(f"validate: {name} ({len(want)} rows)", flush=True)
        got = runner(jobs)
        for r in want:
            if r.name not in got:
                raise OltaError(f"validation suite {name} gave no result for {r.name}")
            passed, figures = got[r.name]
            out.append({"name": r.name, "what": r.what, "passed": bool(passed), "figures": figures,
                        "digest": digests[r.name]})
    return out


# ---------------------------------------------------------------- the report
HEAD = "| validation | what | result | figures | inputs (sha256) |"
ROW = re.compile(r"^\| (?P<name>[a-z0-9_]+/[a-z0-9_]+) \| (?P<what>.+?) \| (?P<result>pass|FAIL) \| "
                 r"(?P<figures>.*?) \| (?P<digest>\S*) \|$")
DIGEST = re.compile(r"^`([0-9a-f]{64})`$")


def _cell(text: str) -> str:
    return " ".join(str(text).split()).replace("|", "/")


def write_report(results: list[dict], path: Path = REPORT) -> Path:
    """docs/validation.md from run()'s rows, in the order of rows(), naming the run that made it."""
    run = run_record()
    order = {r.name: i for i, r in enumerate(rows())}
    lines = ["# The method's own validations", "",
             f"Written by `{run['command']}` at `{run['commit']}` ({run['date']}). Each row's last cell is "
             "the sha256 of its inputs (olta/validate.py: the kit and simulator, each block's sources, the "
             "extraction's stamp where the row runs on one, the olta code it runs). CI recomputes every "
             f"digest (tests/test_validation.py) and fails on a row whose inputs changed since this run: "
             f"`{MAKE}` renews them (`make` runs it as one of its stages).", "",
             HEAD, "|---|---|---|---|---|"]
    for r in sorted(results, key=lambda r: order.get(r["name"], len(order))):
        lines.append(f"| {r['name']} | {_cell(r['what'])} | {'pass' if r['passed'] else 'FAIL'} | "
                     f"{_cell(r['figures'])} | `{r['digest']}` |")
    path.write_text("\n".join(lines) + "\n")
    return path


def read_report(path: Path = REPORT) -> list[dict]:
    """The report's rows; a missing report or table, a row that does not parse, or a digest
    cell that is not one sha256 is an OltaError naming the file and line."""
    if not path.is_file():
        raise OltaError(f"{path}: missing (`{MAKE}` writes it)")
    lines = path.read_text().splitlines()
    if HEAD not in lines:
        raise OltaError(f"{path}: no validation table (its header line is missing)")
    out = []
    for i, ln in enumerate(lines[lines.index(HEAD) + 2:], lines.index(HEAD) + 3):
        if not ln.strip():
            break
        m = ROW.match(ln)
        if not m:
            raise OltaError(f"{path}:{i}: a validation row that does not parse: {ln[:80]}")
        d = DIGEST.match(m["digest"])
        if not d:
            raise OltaError(f"{path}:{i}: {m['name']}: its digest cell is missing or garbled: {m['digest'][:80]!r}")
        out.append({"name": m["name"], "what": m["what"], "passed": m["result"] == "pass",
                    "figures": m["figures"], "digest": d[1], "line": i})
    return out


def stale(report: list[dict], want: list[Row] | None = None) -> list[str]:
    """One line per problem of the report against the sources now: a row whose inputs' digest
    differs (naming the row and `make validate`), a row that failed, a row of rows() missing
    from the report, a row the report holds twice or that rows() does not know."""
    want = {r.name: r for r in (want if want is not None else rows())}
    seen, out, stamps = set(), [], {}
    for r in report:
        if r["name"] in seen:
            out.append(f"{r['name']}: listed twice in the report")
            continue
        seen.add(r["name"])
        if r["name"] not in want:
            out.append(f"{r['name']}: no such validation (olta/validate.py)")
        elif digest(want[r["name"]], stamps) != r["digest"]:
            out.append(f"{r['name']}: its inputs changed since the report's run; renew with `{MAKE}`")
        elif not r["passed"]:
            out.append(f"{r['name']}: failed in the report's run")
    out += [f"{n}: not in the report; `{MAKE}` writes it" for n in want if n not in seen]
    return out
