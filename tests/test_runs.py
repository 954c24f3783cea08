"""Simulation runs that never pass silently: emptied run folders, non-converged runs are
'not measured' (per bench, per MC sample), iteration limits in every deck, and a one-source
parser that refuses every line it cannot use."""
import re
from pathlib import Path

import pytest

from olta import NotMeasured, OltaError, flow, netlist, spec, spice
from olta import benches as B
from olta.pdk import TT

CASES = Path(__file__).parent / "cases"

# --- non-converged runs: small decks around tests/cases/<circuit>.sp (subckt dut in out) ---
ANALYSES = {
    "op": ["op", "wrdata r.txt v(out)"],
    "dc": ["dc vin 0 1 0.25", "wrdata r.txt v(out)"],
    "ac": ["ac lin 3 1meg 2meg", "wrdata r.txt vm(out)"],
    "noise": ["noise v(out) vin lin 3 1meg 2meg 1", "setplot previous", "wrdata r.txt onoise_spectrum"],
    "sp": ["sp lin 3 1meg 2meg", "wrdata r.txt real(s_2_1)"],
    "tran": ["tran 1n 20n", "wrdata r.txt v(out)"],
}
SOURCE = ["Vin s 0 dc 0 ac 1 sin(0 1 100meg)", "Rs s in 50"]
PORTS = ["Vp1 in 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 out2 0 dc 0 ac 0 portnum 2 z0 50", "Rc out out2 1k"]
SINGULAR = ("floating_node", "vsource_loop", "current_into_cap")
# (circuit, analysis) -> what ngspice 45 prints first among the NOT_CONVERGED lines; "silent":
# the run exits 0 with its result file written, so only the log tells the failure
FAILING = {**{(c, a): ("singular matrix", c != "vsource_loop") for c in SINGULAR for a in ANALYSES},
           **{("no_dc_root", a): ("gmin stepping failed", False) for a in ANALYSES},
           ("root_lost_above_1mV", "dc"): ("gmin stepping failed", True),
           ("root_lost_above_1mV", "tran"): ("timestep too small", False)}
CONVERGING = [("root_lost_above_1mV", a) for a in ("op", "ac", "noise", "sp")]


def case_deck(circuit: str, analysis: str) -> str:
    bench = PORTS if analysis == "sp" else SOURCE
    return "\n".join([f"* {circuit} {analysis}", (CASES / f"{circuit}.sp").read_text(), "Xd in out dut",
                      *bench, ".control", "set noopiter", "set wr_vecnames", "set wr_singlescale",
                      *ANALYSES[analysis], ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("circuit,analysis", sorted(FAILING), ids=[f"{c}-{a}" for c, a in sorted(FAILING)])
def test_non_converged_run_is_not_measured(tmp_path, circuit, analysis):
    """Singular matrices and DC problems without a solution, through every analysis the
    benches use: NotMeasured naming the line, even where ngspice exits 0 with its result
    file written (a pseudo-transient 'Transient op' supplied the operating point)."""
    line, silent = FAILING[(circuit, analysis)]
    with pytest.raises(NotMeasured, match=f"(?i){circuit} @ {analysis}: not converged: .*{line}") as e:
        spice.run(case_deck(circuit, analysis), circuit, analysis, tmp_path)
    assert "\n" not in str(e.value)
    log = (tmp_path / "ngspice.log").read_text()
    assert ((tmp_path / "r.txt").is_file() and not spice.FATAL.search(log)) == silent, log


@pytest.mark.parametrize("circuit,analysis", CONVERGING, ids=[f"{c}-{a}" for c, a in CONVERGING])
def test_converged_run_of_the_same_circuit_is_measured(tmp_path, circuit, analysis):
    """The same B-source circuit at V(in) = 0 converges through gmin stepping ('Starting
    dynamic gmin stepping' in its log): a result, not 'not measured'."""
    wd, log = spice.run(case_deck(circuit, analysis), circuit, analysis, tmp_path)
    assert "Dynamic gmin stepping completed" in log
    assert len(spice.read_table(wd / "r.txt")) == 2


@pytest.mark.parametrize("block", ["cs_ld", "cr_lm", B.MIRROR])
def test_real_bench_logs_hold_no_failure_line(block):
    """A converged run of the real benches at tt prints notes around the failure words
    (gmin stepping, ...) but none of the NOT_CONVERGED lines."""
    s = B.Setup(block, TT, tag="runs")
    fig, sub = (B.mirror(s, in_use=False), "mirror") if block == B.MIRROR else (B.op(s), "op")
    log = (spice.BUILD / "sim" / sub / s.name.replace("/", "_") / "ngspice.log").read_text()
    assert "Dynamic gmin stepping completed" in log and spice.not_converged(log) is None
    assert fig["I_vdd_uA"] > 0


@pytest.mark.parametrize("block", ["tank_bank_cs_ld", "tank_bank_cr_lm"])
def test_real_bank_log_holds_no_failure_line(block):
    """The bank bench's op and its 64 ac runs (each with its own operating point) at tt, each
    op a plain Newton solve (B.BANK_OP_GMIN_STEPPING): no gmin stepping started, no
    NOT_CONVERGED line, and every code measured."""
    s = B.Setup(block, TT, tag="runs")
    fig = B.bank(s)
    log = (spice.BUILD / "sim" / "bank" / s.name.replace("/", "_") / "ngspice.log").read_text()
    assert not spice.STEPPING_START.search(log) and spice.not_converged(log) is None
    assert len(fig["curves"]["C_fF"]) == 2 ** len(B.bank_bits(block))


NOI = "Warning: singular matrix:  check node n.xdut.xmpt.nsg13_lv_pmos#NOI"
STEPPING_LOGS = {   # log (as ngspice 45 writes it) -> the line that makes it 'not measured', or None
    "singular step, stepping completed": (
        ["Note: Starting dynamic gmin stepping", NOI, "Note: Dynamic gmin stepping completed"], None),
    "singular, stepping failed": (
        ["Note: Starting dynamic gmin stepping", NOI, "Warning: Dynamic gmin stepping failed"], NOI),
    "singular after a completed stepping": (
        ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed", NOI], NOI),
    "singular, no stepping": ([NOI, "Note: Dynamic gmin stepping completed"], NOI),
    "stepping never ends": (["Note: Starting source stepping", NOI], NOI),
    "completed, then timestep too small": (
        ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
         "doAnalyses: TRAN:  Timestep too small"], "doAnalyses: TRAN:  Timestep too small"),
}


@pytest.mark.parametrize("case", STEPPING_LOGS)
def test_singular_step_recovered_by_its_stepping_is_measured(case):
    """A singular-matrix warning at one step of a gmin stepping that then completes is a
    recovered step (an extracted CR-LM's IIP3 transient shows one, depending only on the
    extractor's element order); anywhere else, or when the stepping fails, the run is not
    measured."""
    lines, bad = STEPPING_LOGS[case]
    assert spice.not_converged("\n".join(lines)) == bad


# --- run folders ------------------------------------------------------------------------------
def test_result_file_of_an_earlier_run_is_not_read(tmp_path):
    """A deck that writes nothing leaves no result file, even in a folder an earlier run wrote
    one into: reading it is an error, not the earlier run's table."""
    wd, _ = spice.run(case_deck("root_lost_above_1mV", "op"), "first", "tt", tmp_path)
    assert spice.read_table(wd / "r.txt")["v(out)"].size == 1
    silent = case_deck("root_lost_above_1mV", "op").replace("wrdata r.txt v(out)", "print v(out)")
    wd, _ = spice.run(silent, "second", "tt", tmp_path)
    with pytest.raises(OltaError, match="r.txt not written"):
        spice.read_table(wd / "r.txt", "second", "tt")


def test_run_folder_in_use_is_refused(tmp_path):
    """Two runs in one folder would empty or overwrite each other's results."""
    with spice._claim(tmp_path.resolve(), "first @ tt"):
        with pytest.raises(OltaError, match="in use by another run"):
            spice.run(case_deck("root_lost_above_1mV", "op"), "second", "tt", tmp_path)
    spice.run(case_deck("root_lost_above_1mV", "op"), "second", "tt", tmp_path)    # free again


# --- iteration limits ---------------------------------------------------------------------------
def _options_shown(log: str) -> dict[str, int]:
    return {k: int(v) for k, v in re.findall(r"^(itl\d) \([^)]*\) = (\d+)", log, re.M)}


def test_every_deck_states_its_iteration_limits(tmp_path):
    """run() puts LIMITS_CARD after the title of every deck, and ngspice uses it: itl2 and itl4
    are 100, not their defaults 50 and 10."""
    deck = case_deck("root_lost_above_1mV", "op").replace("\nop\n", "\nop\noption\n")
    wd, log = spice.run(deck, "limits", "tt", tmp_path)
    assert (wd / "deck.sp").read_text().splitlines()[1] == spice.LIMITS_CARD
    assert _options_shown(log) == {"itl1": spice.ITL1, "itl2": spice.ITL2, "itl4": spice.ITL4}


def test_ngspice_raises_iteration_limits_below_100_to_100(tmp_path):
    """Why the limits are 100: a diode driven at 4 A needs 6 Newton iterations, and with
    itl1=1 (no gmin or source stepping) ngspice 45 still converges it: NIiter raises any limit
    under 100 to 100, so a smaller ITL would state a bound that is not in effect."""
    deck = ["* floor", "V1 a 0 5", "R1 a k 1", "D1 k 0 dd", ".model dd d is=1e-30 n=0.5",
            ".option itl1=1 gminsteps=0 srcsteps=0", ".control", "op", "option", "rusage totiter",
            "print v(k)", ".endc", ".end"]
    _, log = spice.run("\n".join(deck) + "\n", "floor", "tt", tmp_path)
    assert _options_shown(log)["itl1"] == 1
    assert int(re.search(r"Total iterations = (\d+)", log).group(1)) > 1
    assert float(re.search(r"v\(k\) = (\S+)", log).group(1)) == pytest.approx(0.852, abs=0.01)


# --- the flow: a bench not measured leaves its figures out, keeps the others ------------------
def test_bench_not_measured_keeps_the_other_benches():
    """CR-LM with its bias diode MB at m=0: its operating point is singular (MB's drain node),
    so where the mirror sits in CR-LM is not measured; before, ngspice's pseudo-transient op
    gave V_use_cr_lm = 1.2 V silently. The mirror's own sweep and its use in CS-LD stay."""
    fig = flow.measure(B.MIRROR, TT, overrides={"cr_lm": {"MB_M": 0}}, tag="runs")
    assert set(fig["not_measured"]) == {"mirror_use_cr_lm"}
    assert "singular matrix" in fig["not_measured"]["mirror_use_cr_lm"]
    assert not {"V_use_cr_lm", "ratio_in_cr_lm", "comp_margin_in_cr_lm_V"} & set(fig)
    checks = {c.parameter: c for c in spec.check(B.MIRROR, {("schematic", "tt"): fig})}
    for row in ("ratio_in_cr_lm", "compliance_in_cr_lm"):
        assert checks[row].value is None and checks[row].status == "not measured" and not checks[row].passed
    for row in ("ratio", "ratio_in_cs_ld", "compliance_in_cs_ld"):
        assert checks[row].passed, checks[row]


def test_mc_sample_not_measured_is_counted_not_dropped():
    """A mirror whose reference diode is wired off iref (singular at MO's gate) as one sample of
    three: the ratio's statistics and the ratio_sigma row are absent (not measured, fails), the
    sample keeps its place as None, and runs_not_measured counts it. The two good samples
    alone would give a ratio_sigma that passes."""
    bad = netlist.render(B.MIRROR).replace("XMR iref iref vdd vdd", "XMR nc nc vdd vdd", 1)
    samples = [flow.mc_figures(B.MIRROR, 1), flow.mc_figures(B.MIRROR, 2, dut=bad), flow.mc_figures(B.MIRROR, 3)]
    assert set(samples[1]) == {"not_measured"}
    fig = flow.mc_summary(B.MIRROR, samples)
    assert fig["runs"] == 3 and fig["runs_not_measured"] == 1
    assert fig["samples"]["ratio"][1] is None and None not in fig["samples"]["ratio"][::2]
    assert not {"ratio_mean", "ratio_sigma", "ratio_sigma_pct"} & set(fig)
    assert fig["not_measured"]["mirror"].startswith("1 of 3 samples not measured, first: mirror @ ")
    row = next(c for c in spec.check(B.MIRROR, {("mmmc", "tt_3runs"): fig}) if c.parameter == "ratio_sigma")
    assert row.value is None and row.status == "not measured" and not row.passed
    good = flow.mc_summary(B.MIRROR, samples[::2])
    assert good["runs_not_measured"] == 0 and good["ratio_sigma_pct"] < 1.0


# --- the one-source parser refuses what it cannot use ------------------------------------------
REFUSED = {"r": "element not allowed", "c": "element not allowed", "v": "element not allowed",
           "b": "element not allowed", "param": "dot card not used", "continuation": "continuation lines",
           "rhigh": "kind must be one of", "cs_ld": "kind must be one of",
           "after_ends": "one .subckt ... .ends per block file"}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_parser_refuses_a_line_it_cannot_use(case):
    """bias_mirror.sp with one line added (an R, C, V, B element, a dot card, a continuation,
    an X line of a kit device the project does not use or of a block that is not a sub-block,
    a device after .ends): OltaError naming the file, line number and line, on one line."""
    path = CASES / f"bias_mirror_plus_{case}.sp"
    n, line = next((i, ln) for i, ln in enumerate(path.read_text().splitlines(), 1)
                   if ln.strip() and not ln.startswith("*")
                   and ln not in (CASES.parent.parent / "blocks/bias_mirror/bias_mirror.sp").read_text().splitlines())
    with pytest.raises(OltaError) as e:
        netlist.parse(B.MIRROR, path=path)
    msg = str(e.value)
    assert msg.startswith(f"{path}:{n}: {REFUSED[case]}") and msg.endswith(f": {line.strip()}")
    assert "\n" not in msg


@pytest.mark.parametrize("block", netlist.BLOCK_NAMES)
def test_real_blocks_parse_every_device_line(block):
    """Every X line of the real block files becomes a device, nothing else is in them."""
    text = (netlist.block_dir(block) / f"{block}.sp").read_text().splitlines()
    names = [ln.split()[0][1:] for ln in text if ln[:1] in "Xx"]
    assert [d.name for d in netlist.parse(block).devices] == names and names


# --- runs by digest (spice.SIM_CACHE) ---
def _cache_entry(deck: str) -> Path:
    title, _, body = deck.partition("\n")
    return spice.SIM_CACHE / spice._digest(f"{spice.LIMITS_CARD}\n{body}", spice.ngspice())


def test_a_deck_run_again_is_taken_from_its_digest(tmp_path):
    """The same deck (another title) run again in another folder: its output comes from the
    cache entry (a marker planted in the entry's output shows up), with the result file copied;
    another body is a miss; OLTA_SIM_CACHE=0 runs ngspice (no marker)."""
    deck = case_deck("root_lost_above_1mV", "op")
    entry = _cache_entry(deck)
    if entry.exists():
        import shutil
        shutil.rmtree(entry)
    wd, log = spice.run(deck, "cache", "first", tmp_path / "a")
    assert (entry / "stderr").is_file() and "MARKER" not in log
    (entry / "stdout").write_text((entry / "stdout").read_text() + "\nMARKER\n")
    wd2, log2 = spice.run("* another title" + deck[deck.index("\n"):], "cache", "second", tmp_path / "b")
    assert "MARKER" in log2 and (wd2 / "r.txt").read_text() == (wd / "r.txt").read_text()
    assert "MARKER" in (wd2 / "ngspice.log").read_text()
    other = deck.replace("wrdata r.txt v(out)", "wrdata r.txt v(out) v(in)")
    assert _cache_entry(other) != entry
    import os
    os.environ["OLTA_SIM_CACHE"] = "0"
    try:
        _, log3 = spice.run(deck, "cache", "fresh", tmp_path / "c")
    finally:
        del os.environ["OLTA_SIM_CACHE"]
    assert "MARKER" not in log3


def test_a_cached_run_that_did_not_converge_is_still_not_measured(tmp_path):
    """A non-converged run is kept by digest too, and its second run raises the same
    NotMeasured, naming the same line (the cache never turns a failure into a result)."""
    deck = case_deck("floating_node", "op")
    msgs = []
    for k in range(2):
        with pytest.raises(NotMeasured) as e:
            spice.run(deck, "floating_node", "op", tmp_path / f"r{k}")
        msgs.append(str(e.value).split(" (log:")[0])
    assert msgs[0] == msgs[1] and (_cache_entry(deck) / "stderr").is_file()


def test_a_cache_entry_without_its_output_is_run_again(tmp_path):
    """An entry that lost its stderr (a whole entry ends with it) is not taken: ngspice runs,
    and its run takes the entry's place."""
    deck = case_deck("root_lost_above_1mV", "ac")
    spice.run(deck, "cache", "first", tmp_path / "a")
    entry = _cache_entry(deck)
    (entry / "stdout").write_text("MARKER\n")
    (entry / "stderr").unlink()
    _, log = spice.run(deck, "cache", "again", tmp_path / "b")
    assert "MARKER" not in log and "gmin stepping completed" in log.lower()
    assert (entry / "stderr").is_file() and "MARKER" not in (entry / "stdout").read_text()
