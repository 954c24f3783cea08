"""The tank trim (olta.trim): the rule's window and nearest code, the worst Monte Carlo die and
the yield, the spiral-error dies, the trim against the gain bench's own deck, and the planted
trim target outside the band."""
import math
from pathlib import Path

import numpy as np
import pytest

from olta import OltaError, flow, spec, trim
from olta import benches as B
from olta.pdk import Corner

import planted

LNAS = ("cs_ld", "cr_lm")
TARGET, WINDOW = 2.44175, 12.75
STEP_GHZ = 1e-5          # 0.01 MHz: just past the window, finer than the datasheet's 0.1 MHz


def _falling(n=64, top=2.75, step=0.0095):
    """f0 per code as the bank makes it: falling as the code (the bank's C) rises."""
    return top - step * np.arange(n)


@pytest.mark.parametrize("side", [-1, 1])
def test_window_edge_met_and_just_past_fails(side):
    """A code whose f0 sits on the window's edge meets the trim; one step past it (either side)
    fails with the nearest code kept and the reason given."""
    codes = [0, 1, 2]
    on = [TARGET + side * WINDOW / 1e3, TARGET + side * (WINDOW / 1e3 + 0.05), TARGET + side * 0.5]
    r = trim.choose(codes, on, TARGET, WINDOW)
    assert r["trim_ok"] == 1 and r["trim_code"] == 0 and r["trim_reason"] == ""
    past = [TARGET + side * (WINDOW / 1e3 + STEP_GHZ)] + on[1:]
    r = trim.choose(codes, past, TARGET, WINDOW)
    assert r["trim_ok"] == 0 and r["trim_code"] == 0 and "no code within" in r["trim_reason"], r


@pytest.mark.parametrize("order", ["falling", "rising"])
def test_nearest_code_whichever_way_f0_runs(order):
    """The nearest code is found with f0 falling with the code (the bank) and rising (the same
    table reversed): the nearest, never the first or last within the window."""
    f0 = _falling()
    if order == "rising":
        f0 = f0[::-1]
    r = trim.choose(range(64), f0, TARGET, WINDOW)
    want = int(np.argmin(np.abs(f0 - TARGET)))
    assert r["trim_code"] == want and r["trim_ok"] == 1
    assert abs(r["trim_f0_GHz"] - TARGET) <= 0.0095 / 2 + 1e-12
    assert (r["trim_spare_lo"], r["trim_spare_hi"]) == (want, 63 - want)


def test_a_code_without_f0_is_never_chosen():
    """One code of 64 with no f0 (its peak on the sweep's end: nan), sitting where the nearest
    would be: the next nearest is chosen. No code with f0 at all: a failed trim with its reason."""
    f0 = _falling()
    best = int(np.argmin(np.abs(f0 - TARGET)))
    f0[best] = np.nan
    r = trim.choose(range(64), f0, TARGET, WINDOW)
    assert r["trim_code"] in (best - 1, best + 1) and math.isfinite(r["trim_f0_GHz"])
    r = trim.choose(range(64), np.full(64, np.nan), TARGET, WINDOW)
    assert r["trim_ok"] == 0 and "no code's gain peak inside the sweep" in r["trim_reason"]


@pytest.mark.parametrize("codes,f0", [(range(64), _falling(63)), (range(3), [[2.4], [2.5], [2.6]]),
                                      ([], [])])
def test_garbled_table_is_refused(codes, f0):
    """A table a code short, a table of tables, an empty table: OltaError, never a code."""
    with pytest.raises(OltaError, match="one f0 per code"):
        trim.choose(list(codes), f0, TARGET, WINDOW)


BAND = (2.40, 2.4835)


@pytest.mark.parametrize("edge", ["low", "high"])
@pytest.mark.parametrize("at", [0, 2])
def test_worst_f0_sample_either_edge_either_place(edge, at):
    """The sample nearest a band edge is named whichever edge and wherever it sits among the
    samples (first or middle): max and min swapped would name another."""
    f = [2.44, 2.45, 2.43, 2.445]
    f[at] = 2.4012 if edge == "low" else 2.4830
    val, i = flow.f0_worst(f, BAND)
    assert (val, i) == (f[at], at)
    f[at] = 2.3999 if edge == "low" else 2.4836          # just past the edge: the row fails
    val, i = flow.f0_worst(f, BAND)
    assert i == at and not BAND[0] <= val <= BAND[1]


def test_worst_f0_sample_not_measured_is_worst():
    assert math.isnan(flow.f0_worst([2.44, None, 2.45], BAND)[0])
    assert flow.f0_worst([2.44, float("nan"), 2.401], BAND)[1] == 1
    with pytest.raises(OltaError):
        flow.f0_worst([], BAND)


def _sample(**kw):
    good = {"trim_code": 30, "trim_f0_GHz": 2.44, "trim_ok": 1.0, "gain_min_dB": 18.0, "S11_max_dB": -13.0,
            "NF_max_dB": 3.0, "f_peak_GHz": 2.44, "P_mW": 0.7, "BW_3dB_MHz": 400.0, "band_in_3dB": 1.0}
    return good | kw


@pytest.mark.parametrize("bad", [{"gain_min_dB": 14.99}, {"trim_ok": 0.0}, {"f_peak_GHz": 2.4836},
                                 {"f_peak_GHz": 2.3999}, {"NF_max_dB": 4.01}])
@pytest.mark.parametrize("where", [0, 3])
def test_one_die_of_four_failing_costs_the_yield(bad, where):
    """One sample of four failing one row (gain, its trim, the band on either side, NF) just past
    its limit, first or last: the yield is 3/4 and the rows the worst figures feed fail."""
    samples = [_sample(trim_code=30 + i) for i in range(4)]
    samples[where] = _sample(**bad)
    fig = flow.mc_summary("cs_ld", samples)
    assert fig["yield"] == pytest.approx(0.75)
    checks = {c.parameter: c for c in spec.check("cs_ld", {("mmmc", "tt_4runs"): fig})}
    assert not checks["yield_mc"].passed
    if "trim_ok" in bad:
        assert not checks["trim_mc"].passed
    if "f_peak_GHz" in bad:
        assert not checks["f0_mc"].passed and fig["f0_worst_sample"] == where
    if "gain_min_dB" in bad:
        assert not checks["gain_mc"].passed
    good = flow.mc_summary("cs_ld", [_sample(trim_code=c) for c in (20, 30, 30, 41)])
    assert good["yield"] == 1 and good["trim_code_hist"] == {"20": 1, "30": 2, "41": 1}
    assert (good["trim_spare_lo_min"], good["trim_spare_hi_min"]) == (20, 22)


def test_a_sample_not_measured_is_a_die_lost():
    samples = [_sample(), {"not_measured": {"gain_noise": "not converged"}}, _sample()]
    fig = flow.mc_summary("cs_ld", samples)
    assert fig["yield"] == pytest.approx(2 / 3) and math.isnan(fig["f0_worst_GHz"])


def _made_up_f0s():
    """f0 per code, made up: falling (smooth, with a DNL ripple, nan at one or both ends where
    the peak leaves the sweep), targets everywhere (on a code, between two, outside the range),
    and banks whose f0 does not fall everywhere (a bump, a rising bank), where only the full
    sweep knows the nearest code."""
    rng = np.random.default_rng(17)
    cases = []
    for k in range(300):
        f0 = 2.75 - np.cumsum(rng.uniform(0.3, 1.7, 64) * 0.0095)
        if k % 5 == 1:
            f0[:rng.integers(1, 12)] = np.nan
        if k % 5 == 2:
            f0[-rng.integers(1, 12):] = np.nan
        if k % 7 == 3:
            f0[rng.integers(1, 63)] += rng.uniform(0.01, 0.2)         # a bump: not falling there
        if k % 11 == 4:
            f0 = f0[::-1].copy()                                        # rising with the code
        target = rng.choice([TARGET, float(rng.uniform(2.0, 2.9)), float(np.nanmedian(f0))])
        cases.append((f0, target))
    return cases


def _falls(f0: np.ndarray) -> bool:
    fin = f0[np.isfinite(f0)]
    return bool(np.all(np.diff(fin) < 0))


def _search_mismatches(search) -> list[str]:
    """Where search does not give the full sweep's answer (through choose) on made-up banks.
    A bank whose f0 falls with the code (the bank's own rows hold its steps positive): the
    same code and verdict. Any other: never met where the full sweep is not, and where a
    swept code shows that f0 does not fall, the full sweep itself. Always: every f0 returned
    is the sweep's own for that code, and the count is of the codes swept."""
    bad = []
    codes = list(range(64))
    for k, (f0, target) in enumerate(_made_up_f0s()):
        calls = []

        def f0_of(cs, f0=f0):
            calls.append(list(cs))
            return f0[cs]
        got, n = search(codes, f0_of, target)
        want = trim.choose(codes, f0, target, WINDOW)
        have = trim.choose(codes, got, target, WINDOW)
        swept = sorted({c for cs in calls for c in cs})
        same = {x: want[x] for x in ("trim_code", "trim_ok")} == {x: have[x] for x in ("trim_code", "trim_ok")}
        seen_rise = not _falls(f0[swept])
        if (_falls(f0) or seen_rise) and not same:
            bad.append(f"case {k}: code {have['trim_code']} against the full sweep's {want['trim_code']}")
        elif have["trim_ok"] > want["trim_ok"]:
            bad.append(f"case {k}: met where the full sweep is not")
        elif n != len(swept) or not np.array_equal(got[swept], f0[swept], equal_nan=True) \
                or np.any(np.isfinite(np.delete(got, swept))):
            bad.append(f"case {k}: {n} codes counted, {len(swept)} swept, or an f0 not the sweep's")
    return bad


def test_search_finds_the_full_sweeps_code():
    """The trim's search (every eighth code, then around the interpolated one) against the full
    sweep on 300 made-up banks (_search_mismatches); on a falling bank it sweeps at most a
    third of the codes, and a bank whose first run shows a rise gets every code swept."""
    assert _search_mismatches(trim.search) == []
    runs = [trim.search(list(range(64)), lambda cs, f=_falling(): f[cs], t)[1] for t in (2.2, TARGET, 2.5, 2.7)]
    assert max(runs) <= 64 // 3, runs
    bump = _falling()
    bump[16] += 0.2
    assert trim.search(list(range(64)), lambda cs: bump[cs], TARGET)[1] == 64


def test_a_search_that_stops_before_the_neighbours_is_seen(tmp_path):
    """A copy of olta/trim.py whose search takes the nearest code of the first two runs without
    sweeping its missing neighbours (patched on a copy) fails the check above."""
    import importlib.util
    src = Path(trim.__file__).read_text()
    line = "        if not missing:\n"
    assert src.count(line) == 1
    (tmp_path / "trim_bug.py").write_text(
        "# DELIBERATE TEST BUG, written by tests/test_trim.py: the search stops before the\n"
        "# nearest code's neighbours are swept, so it can miss the full sweep's code\n"
        + src.replace(line, "        if True:\n").replace("from . import", "from olta import").replace("from .pdk", "from olta.pdk"))
    spec_ = importlib.util.spec_from_file_location("trim_bug", tmp_path / "trim_bug.py")
    bug = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(bug)
    assert _search_mismatches(bug.search)


# test_search_agrees_with_every_code_swept_on_the_schematic: moved to olta.validate (trim_search/<lna>), run by make validate; CI holds its digest (tests/test_validation.py)


@pytest.mark.parametrize("edit,ok", [
    ({}, True), ({"trim_code": 31}, False), ({"trim_codes_swept": 64}, False), ({"trim_codes_swept": 63}, True),
    ({"trim_f0_GHz": 2.44 + 0.0099e-3}, True), ({"trim_f0_GHz": 2.44 + 0.0101e-3}, False),
    ({"trim_f0_GHz": 2.44 - 0.0099e-3}, True), ({"trim_f0_GHz": 2.44 - 0.0101e-3}, False),
    ({"trim_f0_GHz": float("nan")}, False), ({"trim_f0_GHz": None}, False), ({"trim_code": None}, False)])
def test_search_agreement_just_inside_passes_just_past_fails(edit, ok):
    """validate.trim_search_agreement (the trim_search row's rule): the search's trim against
    the full sweep's choice: another code, every code swept, f0 just past 0.01 MHz either way,
    or a figure missing or not finite fails; just inside passes."""
    from olta import validate as V
    want = {"trim_code": 30, "trim_f0_GHz": 2.44, "trim_ok": 1}
    got = {**want, "trim_codes_swept": 12}
    for k, v in edit.items():
        if v is None:
            got.pop(k)
        else:
            got[k] = v
    assert (V.trim_search_agreement(got, want, 64) == []) is ok


def test_a_die_not_measured_fails_its_row_alone(monkeypatch):
    """validate's trim_search runner (no simulation: each die's check replaced): a die whose
    check raises NotMeasured fails its LNA's row with the message; the other LNA's row passes."""
    from olta import NotMeasured, validate as V

    def check(block, corner):
        if block == "cs_ld" and corner.name.endswith("L+5pct"):
            raise NotMeasured("made up: not converged")
        return [], {"code": 30, "swept": 13, "f0_MHz": 0.0}
    monkeypatch.setattr(V, "trim_search_check", check)
    got = V._trim_search(2)
    assert got["trim_search/cr_lm"][0] and not got["trim_search/cs_ld"][0]
    assert "tt_27C_1.2V_L+5pct: NotMeasured: made up: not converged" in got["trim_search/cs_ld"][1]


@pytest.mark.parametrize("block", LNAS)
def test_spiral_scaled_is_the_tank_spiral_alone(block):
    """The spiral-error die scales the tank spiral's series L (a copy of its model values) and
    nothing else; a netlist without that model is refused."""
    from olta import netlist
    text = netlist.render(block)
    cond = trim.condition(block)
    out = trim.scale_spiral(text, block, cond["spiral"], 1.05)
    diff = [(a, b) for a, b in zip(text.splitlines(), out.splitlines()) if a != b]
    assert len(diff) == 1 and diff[0][0].startswith("L1 ")
    assert float(diff[0][1].split()[-1]) == pytest.approx(float(diff[0][0].split()[-1]) * 1.05, rel=1e-5)
    with pytest.raises(OltaError, match="no model"):
        trim.scale_spiral(text, block, "NOSUCH", 1.05)
    assert [c.name for c in trim.spiral_dies(cond)] == ["tt_27C_1.2V_L-5pct", "tt_27C_1.2V_L+5pct"]


@pytest.mark.parametrize("block", LNAS)
def test_trim_f0_is_the_gain_benchs_peak(block):
    """Independent check of the trim's f0: the gain bench's own deck and sweep (0.1-5 GHz, its
    own points) at the chosen code on the die's trim corner, at tt, ss and ff: within 1 MHz.
    One code up must lower f0 by a step (the bank adds C), not raise it: the sense of the table."""
    for mos in ("tt", "ss", "ff"):
        s = B.Setup(block, Corner(mos, 27.0, 1.2), tag="trimcheck")
        t = trim.trim(s)
        assert t["trim_ok"] == 1, t
        g = B.gain_noise(B.Setup(block, Corner(mos, 27.0, 1.2), tag="trimcheck", code=t["trim_code"]))
        assert abs(g["f_peak_GHz"] - t["trim_f0_GHz"]) * 1e3 < 1.0, (mos, g["f_peak_GHz"], t["trim_f0_GHz"])
        f0 = np.array([np.nan if x is None else x for x in t["trim_f0_by_code_GHz"]])
        c = t["trim_code"]
        assert f0[c + 1] < f0[c] < f0[c - 1]
        assert np.all(np.diff(f0[np.isfinite(f0)]) < 0)


@pytest.mark.parametrize("block", LNAS)
def test_trimmed_results_carry_their_code(block, ci_results):
    """Every corner result of an LNA carries the code it was measured at, the trim's figures,
    and its trim row passes; the spiral-error dies are among them and find a code in band."""
    for (view, corner), fig in ci_results[block].items():
        if spec.is_mc(view):
            assert fig["trim_ok_min"] == 1 and fig["yield"] == 1 and fig["trim_code_hist"], corner
            continue
        assert fig["code"] == fig["trim_code"] and fig["trim_ok"] == 1, (corner, fig.get("trim_reason"))
    names = {c for v, c in ci_results[block] if v == "schematic"}
    assert {"tt_27C_1.2V_L-5pct", "tt_27C_1.2V_L+5pct"} <= names


@pytest.mark.parametrize("block,fault,finding,arg", planted.cases("trim"))
def test_planted_trim_target_outside_the_band_fails_f0(block, fault, finding, arg, tmp_path, monkeypatch):
    """A patched copy of the datasheet puts the trim's target at 2.55 GHz: every die is trimmed
    there, so the f0 row fails at every CI corner and both spiral-error dies."""
    planted.patched(planted.by_name(fault), tmp_path / "tree")
    planted.read_netlists_from(tmp_path, monkeypatch)
    assert trim.condition(block)["target_GHz"] == 2.55
    row = next(r for r in spec.load(block)["parameters"] if r["name"] == finding)
    for c in flow.with_dies(block, flow.CI_CORNERS):
        fig = B.gain_noise(B.Setup(block, c, tag=f"fault_{fault}", code=trim.code_for(B.Setup(block, c, tag=f"fault_{fault}"))))
        chk = spec.check_one(block, "schematic", c.name, row, fig)
        assert chk.value is not None and not chk.passed, (c.name, chk)


@pytest.mark.parametrize("block", LNAS)
def test_bank_cost_is_the_banks_own_loss(block):
    """Independent check of bank_cost: the bank swapped for a series R-C of the same admittance at
    2.45 GHz (its own bench's C and Q at the code) costs the same gain and NF against the lossless
    C, within 0.05 dB and 0.01 dB: the cost is the bank's loss, with its sign (gain down, NF up)."""
    import math as m
    from olta import netlist
    from olta.sizing_bank import bank_of
    s = B.Setup(block, tag="costcheck")
    code = trim.code_for(s)
    cost = B.bank_cost(s, code)
    assert cost["dgain_dB"] < 0 < cost["dNF_dB"]
    w = 2 * m.pi * B.BANK_FREQ
    y = w * cost["C_fF"] * 1e-15 * (1 / cost["Q"] + 1j)
    z = 1 / y
    c_s, r_s = -1 / (w * z.imag), z.real
    text = netlist.render(block)
    ideal = B.gain_noise(B.Setup(block, tag="costideal", code=code,
                                 dut_netlist=B.with_ideal_bank(text, bank_of(block), cost["C_fF"] * 1e-15)))
    rc = B.gain_noise(B.Setup(block, tag="costrc", code=code, dut_netlist=B.with_ideal_bank(text, bank_of(block), c_s, r_s)))
    assert rc["gain_min_dB"] - ideal["gain_min_dB"] == pytest.approx(cost["dgain_dB"], abs=0.05)
    assert rc["NF_max_dB"] - ideal["NF_max_dB"] == pytest.approx(cost["dNF_dB"], abs=0.01)
    with pytest.raises(OltaError, match="one instance"):
        B.with_ideal_bank(text.replace("tank_bank", "nobank"), bank_of(block), 1e-12)
