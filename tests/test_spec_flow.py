"""Spec vs flow: the decks the benches write, the corner sets the flow runs and the bench parts
it simulates are held against each datasheet's own conditions (blocks/<b>/spec.yaml), so that a
change in code alone (a cut corner list, passives left at typical, another band, load, IREF,
supply or bench part) fails here. The decks are captured as the benches build them; nothing
is simulated."""
import itertools
import math
import re

import pytest

from olta import benches, cli, netlist, passives, spec
from olta.pdk import TT, Corner


class _Captured(Exception):
    pass


def decks(bench, setup, monkeypatch) -> str:
    """The deck `bench(setup)` hands to ngspice first (captured, not run)."""
    seen = []

    def capture(deck, name, corner, *a, **kw):
        seen.append(deck)
        raise _Captured
    monkeypatch.setattr(benches, "run", capture)
    with pytest.raises(_Captured):
        bench(setup)
    return seen[0]


def one(pattern: str, deck: str) -> list[str]:
    m = re.search(pattern, deck, re.M)
    assert m, f"no line /{pattern}/ in the deck"
    return list(m.groups())


def num(x: str) -> float:
    """A SPICE number as the decks write them (plain or with a scale suffix)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "meg": 1e6}
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", x.lower())
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def close(got, want, rel: float = 1e-5) -> bool:
    """Equal within a relative tolerance and no absolute one (pytest.approx's default 1e-12
    absolute tolerance would pass any femtofarad or picofarad value)."""
    got, want = (list(x) if isinstance(x, (list, tuple)) else [x] for x in (got, want))
    return len(got) == len(want) and all(math.isclose(g, w, rel_tol=rel, abs_tol=0) for g, w in zip(got, want))


def corner_of(c: dict) -> tuple:
    return (c["mos"], float(c["temp_C"]), float(c["vdd_V"]))


LNAS = [b for b in netlist.BLOCK_NAMES if "band_GHz" in spec.load(b)["conditions"]]
FIRST_BENCH = {"lna": benches.gain_noise, "mirror": benches.mirror, "bank": benches.bank}
BLOCKS = netlist.BLOCK_NAMES


@pytest.mark.parametrize("block", BLOCKS)
def test_corner_sets_are_the_datasheets(block):
    cond = spec.load(block)["conditions"]
    pvt = cond["pvt"]
    want = set(itertools.product(pvt["mos"], map(float, pvt["temp_C"]), map(float, pvt["vdd_V"])))
    full = [(c.mos, c.temp_c, c.vdd) for c in cli._corners(True)]
    assert len(full) == len(set(full)) and set(full) == want, set(full) ^ want
    ci = [(c.mos, c.temp_c, c.vdd) for c in cli._corners(False)]
    assert ci == [corner_of(c) for c in cond["ci_corners"]]
    assert (TT.mos, TT.temp_c, TT.vdd) == corner_of(cond["ci_corners"][0]) and TT.vdd == cond["vdd_V"]


@pytest.mark.parametrize("block", BLOCKS)
def test_every_corner_deck_uses_the_datasheets_pvt_and_passive_pairing(block, monkeypatch):
    """At each corner of the full set: the MOS section, the MIM and resistor sections paired
    with it, the temperature, the supply and IREF in the deck the block's first bench writes."""
    cond = spec.load(block)["conditions"]
    bench = FIRST_BENCH[cond["bench"]]
    for c in cli._corners(True):
        deck = decks(bench, benches.Setup(block, c, code=0), monkeypatch)
        pair = cond["passive_corner"][c.mos]
        assert one(r"^\.lib \S+/cornerMOSlv\.lib (\S+)$", deck) == [f"mos_{c.mos}"], c.name
        assert one(r"^\.lib \S+/cornerCAP\.lib (\S+)$", deck) == [f"cap_{pair}"], c.name
        assert one(r"^\.lib \S+/cornerRES\.lib (\S+)$", deck) == [f"res_{pair}"], c.name
        assert num(one(r"^\.temp (\S+)$", deck)[0]) == c.temp_c
        if cond["bench"] == "bank":     # code levels at the corner's VDD, out at its DC level
            levels = {num(v) for v in re.findall(r"^alter vb\d dc = (\S+)$", deck, re.M)}
            assert levels == {0.0, c.vdd}, (c.name, levels)
            assert close(num(one(r"^Vo o 0 dc (\S+) ac 1$", deck)[0]), cond["output"]["V_dc_frac_vdd"] * c.vdd)
            continue
        assert num(one(r"^Vdd vdd 0 (\S+)$", deck)[0]) == c.vdd
        assert close(num(one(r"^Iref iref 0 (\S+)$", deck)[0]), cond["iref_uA"] * 1e-6, 1e-9)


@pytest.mark.parametrize("block", LNAS)
def test_lna_decks_use_the_datasheets_band_load_and_source(block, monkeypatch):
    cond = spec.load(block)["conditions"]
    band = [f * 1e9 for f in cond["band_GHz"]]
    s = benches.Setup(block, TT, code=0)
    ac = decks(benches.gain_noise, s, monkeypatch)
    lo, hi = one(r"^ac lin \d+ (\S+) (\S+)$", ac)                    # the first ac sweep: the band
    assert close([num(lo), num(hi)], band, 1e-9)
    lo, hi = one(r"^noise v\(out\) vs lin \d+ (\S+) (\S+) 1$", ac)
    assert close([num(lo), num(hi)], band, 1e-9)
    assert num(one(r"^Rs vs p1 (\S+)$", ac)[0]) == cond["source_ohm"]
    sp = decks(benches.sp, s, monkeypatch)
    lo, hi = one(r"^sp lin \d+ (\S+) (\S+)$", sp)
    assert close([num(lo), num(hi)], band, 1e-9)
    lo, hi = one(r"^sp oct \d+ (\S+) (\S+)$", sp)
    assert close([num(lo), num(hi)], [f * 1e9 for f in cond["stability_GHz"]], 1e-3)
    assert {num(z) for z in re.findall(r"portnum \d z0 (\S+)", sp)} == {cond["source_ohm"]}
    tran = decks(lambda x: benches.iip3(x, pairs=((-40.0, -35.0),)), s, monkeypatch)
    for deck in (ac, sp, tran):
        assert close(num(one(r"^Cl out 0 (\S+)$", deck)[0]), cond["load_fF"] * 1e-15, 1e-9)
    assert num(one(r"^Rs vs p1 (\S+)$", tran)[0]) == cond["source_ohm"]
    # the transient's saved start and its end: the datasheet's settling, then the window
    settle = cond["two_tone"]["settle_ns"] * 1e-9
    _, stop, start, _ = one(r"^tran (\S+) (\S+) (\S+) (\S+)$", tran)
    assert close([num(start), num(stop)], [settle - benches.EDGE_S, settle + benches.WINDOW_S + benches.EDGE_S], 1e-9)
    assert close(benches.BAND, tuple(band), 1e-9)          # the band the figures are read over


def _subckt(deck: str, name: str) -> dict[str, float]:
    body = re.search(rf"^\.subckt {name} .*?\n(.*?)^\.ends {name}", deck, re.M | re.S).group(1)
    return {ln.split()[0]: num(ln.split()[-1]) for ln in body.splitlines() if ln.strip()}


@pytest.mark.parametrize("block", LNAS)
def test_bench_parts_are_the_datasheets(block, monkeypatch):
    """DC block, off-chip Lg (Q at its frequency, self-C), bond wire (inductance per length,
    diameter: its skin-effect R), RF pad (side, shield R), as written into the deck."""
    parts = spec.load(block)["conditions"]["bench_parts"]
    deck = decks(benches.gain_noise, benches.Setup(block, TT), monkeypatch)
    cb, p = _subckt(deck, "cblock"), parts["dc_block"]
    assert close((cb["C1"], cb["R1"], cb["L1"]), (p["C_pF"] * 1e-12, p["ESR_ohm"], p["ESL_nH"] * 1e-9))
    lg, p = _subckt(deck, "lg_0402"), parts["lg_0402"]
    assert close(2 * math.pi * p["Q_at_GHz"] * 1e9 * lg["L1"] / lg["R1"], p["Q"], 1e-4)
    assert close(lg["C1"], p["C_self_fF"] * 1e-15)
    pad, p = _subckt(deck, "pad"), parts["rf_pad"]
    tk, side = passives.tech(), p["side_um"] * 1e-6
    assert close(pad["C1"], tk["ca_tm2_m1"] * side ** 2 + tk["cp_tm2_m1"] * 4 * side, 1e-4)
    assert close(pad["R1"], p["shield_ohm"])
    if "Xbw src 0 bondwire" in deck:
        bw, p = _subckt(deck, "bondwire"), parts["bond_wire"]
        length = bw["L1"] / (p["nH_per_mm"] * 1e-6)
        delta = math.sqrt(passives.RHO_AU / (math.pi * p["R_at_GHz"] * 1e9 * passives.MU0))
        r = passives.RHO_AU * length / (math.pi * p["diameter_um"] * 1e-6 * delta)
        assert close(bw["R1"], r, 1e-4)


def test_mirror_deck_uses_the_datasheets_output_condition(monkeypatch):
    cond = spec.load(benches.MIRROR)["conditions"]
    deck = decks(benches.mirror, benches.Setup(benches.MIRROR, Corner("ss", 85.0, 1.08)), monkeypatch)
    assert num(one(r"^Vout iout 0 (\S+)$", deck)[0]) == cond["output"]["V_nom_V"]
    stop, step = one(r"^dc vout 0 (\S+) (\S+)$", deck)
    assert (num(stop), num(step)) == (1.08, cond["output"]["sweep_step_V"])


@pytest.mark.parametrize("block", [b for b in BLOCKS if spec.bench_kind(b) == "bank"])
def test_bank_deck_runs_every_code_at_the_datasheets_frequency(block, monkeypatch):
    """Every code once, in order, each bit at the code's level, ac at 2.45 GHz only."""
    deck = decks(benches.bank, benches.Setup(block, TT), monkeypatch)
    bits = benches.bank_bits(block)
    sweeps = re.findall(r"^ac lin 1 (\S+) (\S+)$", deck, re.M)
    assert len(sweeps) == 2 ** len(bits) and {(num(a), num(b)) for a, b in sweeps} == {(2.45e9, 2.45e9)}
    alters = re.findall(r"^alter v(b\d) dc = (\S+)$", deck, re.M)
    for code in range(2 ** len(bits)):
        got = {b: num(v) for b, v in alters[code * len(bits):(code + 1) * len(bits)]}
        assert got == {b: (TT.vdd if code >> i & 1 else 0.0) for i, b in enumerate(bits)}, code


@pytest.mark.parametrize("block", LNAS)
def test_trim_condition_is_the_banks_design(block):
    """The trim's target, window, spiral and its error in the LNA's datasheet are the bank's
    design inputs (blocks/tank_bank_<lna>/design.yaml): the target the bank is sized around, half
    the largest f0 step it is sized for, the tank spiral and the model's L error; the code pins
    are the LNA's own, those its bank instance is driven by."""
    from olta import sizing_bank
    from olta import trim as T
    cond = T.condition(block)
    d = sizing_bank.design(sizing_bank.bank_of(block))
    assert cond["target_GHz"] == d["f_target_GHz"]
    assert cond["window_MHz"] == pytest.approx(sizing_bank.need(d)["f_step_max"] / 2 / 1e6, abs=1e-9)
    assert cond["spiral"] == d["inductor"] and cond["spiral_error"] == d["L_error"]
    assert cond["code_pins"] == benches.code_bits(block) == benches.bank_bits(sizing_bank.bank_of(block))
    assert spec.load(block)["conditions"]["band_GHz"] == d["band_GHz"]


@pytest.mark.parametrize("block", LNAS)
def test_ci_form_runs_the_signoffs_two_tone(block, monkeypatch):
    """The CI (short) form's two-tone deck is the documented sign-off's (full form) line for line,
    its step bound 1/64 of F2's period: CI's IIP3 and IM3 slope at its corners are the sign-off's
    (at 40 steps the CI form read CS-LD's IM3 slope at ff/-40 C/1.32 V 0.22 above the full form)."""
    from dataclasses import replace
    s = benches.Setup(block, TT, code=0)
    run = lambda x: benches._two_tone(x, -40.0)       # one level: iip3 runs two in threads
    short, full = decks(run, s, monkeypatch), decks(run, replace(s, short=False), monkeypatch)
    assert short == full
    tmax, *_ = one(r"^tran (\S+) (\S+) (\S+) (\S+)$", full)
    assert close(num(tmax), 1 / (benches.F2 * 64), 1e-12)


@pytest.mark.parametrize("short", [True, False])
def test_two_tone_at_the_pvt_corners_and_at_the_dies_only_in_the_full_form(short):
    """flow.two_tone_runs: every given PVT corner runs the two-tone in both forms; the spiral-error
    dies that with_dies adds run it in the full form only (the documented sign-off)."""
    from olta import flow, trim
    corners = list(flow.CI_CORNERS)
    for block in LNAS:
        dies = trim.spiral_dies(trim.condition(block))
        items = flow.with_dies(block, corners)
        assert items == corners + dies
        assert [flow.two_tone_runs(c, corners, short) for c in items] == [True] * 3 + [not short] * 2


def test_checker_leaves_out_only_the_rows_of_a_bench_not_run():
    """A result naming the two-tone as not run has no IIP3 or IM3-slope row and every other row;
    the same result without that note has both rows 'not measured' (fails); the documented
    sign-off's coverage refuses a full-form result that names a bench not run."""
    from olta import flow
    rows = [r for r in spec.load("cs_ld")["parameters"] if spec.applies(r, "schematic")]
    two_tone = {r["name"] for r in rows if r["measure"] in benches.TWO_TONE_FIGURES}
    assert two_tone == {"IIP3", "IM3_slope"}
    note = {"not_run": {"bench": "iip3", "figures": list(benches.TWO_TONE_FIGURES), "reason": "x"}}
    got = {c.parameter: c.status for c in spec.check("cs_ld", {("schematic", "tt_27C_1.2V"): note})}
    assert set(got) == {r["name"] for r in rows} - two_tone
    got = {c.parameter: c.status for c in spec.check("cs_ld", {("schematic", "tt_27C_1.2V"): {}})}
    assert {got[n] for n in two_tone} == {"not measured"}
    full = {(v, c): {"form": "full"} for v, cs in flow.coverage("cs_ld").items() for c in cs}
    assert flow.coverage_gaps("cs_ld", full) == []
    key = ("extracted", "tt_27C_1.2V")
    assert len(flow.coverage_gaps("cs_ld", full | {key: {"form": "full"} | note})) == 1
