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

from . import ROOT, OltaError, run_record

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


# suite name -> (rows, runner(jobs) -> {row name: (passed, figures line)})
SUITES = {"reduction": (_reduction_rows, _reduction)}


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
