"""The tank banks: their datasheet limits against what each LNA's tank needs, the per-code
figures (one code failing among many, worst values in both orders), the bench against a deck
written apart from it, and the planted faults (netlist patches on a copy) against their rows."""
import math

import numpy as np
import pytest

import planted
from olta import benches as B
from olta import flow, netlist, sizing_bank, spec
from olta.pdk import CI_CORNERS, TT, Corner

BANKS = [b for b in netlist.BLOCK_NAMES if spec.bench_kind(b) == "bank"]
CODES = 64


def _row(block, name):
    return next(r for r in spec.load(block)["parameters"] if r["name"] == name)


def test_there_is_a_bank_per_lna():
    assert sorted(BANKS) == ["tank_bank_cr_lm", "tank_bank_cs_ld"]
    for b in BANKS:
        assert sizing_bank.design(b)["lna"] in flow.LNAS


@pytest.mark.parametrize("block", BANKS)
def test_range_and_step_limits_are_what_the_tank_needs(block):
    """The datasheet's range and largest-step limits are the hand analysis' needs
    (olta.sizing_bank.need), each rounded one way only: the range up, the step down, by less
    than one resolution step; a limit eased past the need fails here."""
    n = sizing_bank.need(sizing_bank.design(block))
    res = spec.resolution(block, _row(block, "range"))
    for name in ("range", "range_mc"):
        lim = _row(block, name)["min"]
        assert n["range"] * 1e15 <= lim < n["range"] * 1e15 + res, (name, lim, n["range"])
    lim = _row(block, "LSB_max")["max"]
    assert n["step_max"] * 1e15 - res < lim <= n["step_max"] * 1e15, (lim, n["step_max"])


def test_need_follows_its_inputs():
    """More spread needs more range; a wider edge margin needs a finer step (sense, not just
    value): each input moved alone."""
    d = sizing_bank.design("tank_bank_cs_ld")
    base = sizing_bank.need(d)
    wider = dict(d, spreads_MHz=dict(d["spreads_MHz"], mc_sigma=d["spreads_MHz"]["mc_sigma"] + 10))
    assert sizing_bank.need(wider)["range"] > base["range"]
    tighter = dict(d, edge_margin_MHz=d["edge_margin_MHz"] + 5)
    assert sizing_bank.need(tighter)["step_max"] < base["step_max"]
    # 2 (41.75 - 20 - 9) MHz: the band's half width less the margin and the drift, both sides
    assert base["f_step_max"] == pytest.approx(25.5e6)


# --- the fit on the extracted bank (olta.sizing_bank.minimax_weights, load_fit, size) ----------
def _coupled(weights, e_top=-17.0):
    """C per code of a 6-bit bank whose bits add with a made-up coupling: the more bits are on,
    the less each adds (as the extracted banks: e(k) = e_top (bits on / 6)^2)."""
    k = np.arange(CODES)
    b = (k[:, None] >> np.arange(6)) & 1
    return 300.0 + b @ np.asarray(weights, float) + e_top * (b.sum(1) / 6) ** 2


def test_minimax_scales_of_an_additive_bank_are_one():
    c, _ = _linear(8.0)
    assert sizing_bank.minimax_scales([c]) == pytest.approx([1.0] * 6, abs=1e-6)


def _rescaled(e_top, scales):
    """The coupled bank with each bit's measured weight (C(2^i) - C(0), one bit's coupling in
    it) scaled."""
    binary = np.array([8.0 * 2 ** i for i in range(6)])
    return _coupled((binary + e_top / 36) * np.asarray(scales) - e_top / 36, e_top)


def _dnl(c):
    return B.bank_figures(c, np.full(CODES, 60.0))["DNL_max_LSB"]


def test_minimax_scales_lower_the_dnl_of_a_coupled_bank():
    """The scales found for a coupled bank, put back into it, give a smaller largest |DNL|
    than the binary weights (and the same range); with the coupling's sign turned, the other way."""
    for e_top in (-17.0, 17.0):
        c0 = _rescaled(e_top, [1.0] * 6)
        s = sizing_bank.minimax_scales([c0])
        c1 = _rescaled(e_top, s)
        assert _dnl(c0) > 0.5 and _dnl(c1) < 0.5 * _dnl(c0), (e_top, _dnl(c0), _dnl(c1))
        assert c1[-1] - c1[0] == pytest.approx(c0[-1] - c0[0])
        assert (s[-1] < 1) == (e_top < 0)              # the MSB gives way to the coupling's sign


def test_minimax_scales_share_the_dnl_between_two_views():
    """An additive view and a coupled one, one set of scales: the larger of their |DNL| falls
    below the coupled view's alone, and neither is left at 0 (neither view is traded away),
    whichever view comes first."""
    add, cpl = _rescaled(0.0, [1.0] * 6), _rescaled(-17.0, [1.0] * 6)
    for curves in ([cpl, add], [add, cpl]):
        s = sizing_bank.minimax_scales(curves)
        d_add, d_cpl = _dnl(_rescaled(0.0, s)), _dnl(_rescaled(-17.0, s))
        assert max(d_add, d_cpl) < 0.75 * _dnl(cpl) and d_add > 0.05, (d_add, d_cpl, _dnl(cpl))


def test_fit_factors_reach_params(tmp_path, monkeypatch):
    """size() applies the recorded factors over the schematic-equalised sides, with the reason;
    a garbled or out-of-range factor file fails with its path."""
    from olta import OltaError
    block = "tank_bank_cs_ld"
    d = tmp_path / block
    d.mkdir()
    for f in ("design.yaml", "params.yaml", f"{block}.sp", "spec.yaml"):
        (d / f).write_text((netlist.block_dir(block) / f).read_text())
    real = sizing_bank.block_dir
    monkeypatch.setattr(sizing_bank, "block_dir", lambda b: d if b == block else real(b))
    (d / sizing_bank.FIT_FILE).write_text("run: made up\nfactors: {CB0_W: 1.1, CU_W: 0.95}\n")
    monkeypatch.setattr(sizing_bank, "equalise", lambda b, h: dict(h))     # no simulation
    out = sizing_bank.size(block)
    h = sizing_bank.hand(block)["params"]
    assert out["CB0_W"]["value"] == pytest.approx(h["CB0_W"] * 1.1, abs=5e-9)
    assert out["CU_W"]["value"] == pytest.approx(h["CU_W"] * 0.95, abs=5e-9)
    assert "x 1.1 from the extracted bank (made up" in out["CB0_W"]["reason"]
    assert out["CB1_W"]["value"] == h["CB1_W"] and "reason" not in out["CB1_W"]
    for bad in ("factors: {CB0_W: 3.0}\n", "factors: {SW_W: 1.1}\n", "factors: [1.1]\n", "run: x\n"):
        (d / sizing_bank.FIT_FILE).write_text(bad)
        with pytest.raises(OltaError, match=sizing_bank.FIT_FILE):
            sizing_bank.size(block)


# --- per-code figures ------------------------------------------------------------------------
def _linear(lsb=8.0, c0=300.0, q=60.0):
    return c0 + lsb * np.arange(CODES), np.full(CODES, q)


def _checked(block, c, q, v_off=0.0):
    fig = B.bank_figures(c, q) | {"V_sw_off_max_mV": v_off}
    return {x.parameter: x for x in spec.check(block, {("schematic", "c0"): fig})}


def test_linear_bank_has_no_dnl():
    c, q = _linear()
    f = B.bank_figures(c, q)
    assert f["DNL_max_LSB"] == pytest.approx(0, abs=1e-12)
    assert f["step_min_fF"] == pytest.approx(8.0) and f["step_max_fF"] == pytest.approx(8.0)
    assert f["range_fF"] == pytest.approx(63 * 8.0) and f["LSB_avg_fF"] == pytest.approx(8.0)
    assert f["C_centre_fF"] == c[32]


def _one_code(block, name):
    """C and Q per code where every row passes with room but `name`'s figure sits one
    resolution step past its limit at ONE code (step or Q), every other code far inside."""
    row = _row(block, name)
    res = spec.resolution(block, row)
    need = _row(block, "range")["min"]
    lsb = need / 60                                   # range 63 lsb > need: passes
    c, q = _linear(lsb)
    k = 37                                            # the one step k-1 -> k, mid-range
    if name == "monotonic":
        c[k:] += row["min"] - res - lsb               # that step: the limit less one step
    elif name == "LSB_max":
        c[k:] += row["max"] + res - lsb
    elif name == "DNL":                               # |DNL| = limit + one step at that step only
        # step k-1 -> k grows by x, the average by x/63: DNL there = x (62/63) / (lsb + x/63) = d
        d = row["max"] + res
        c[k:] += 63 * d * lsb / (62 - d)
    elif name == "Q_min":
        q[k] = row["min"] - res
    return c, q


@pytest.mark.parametrize("block", BANKS)
@pytest.mark.parametrize("name", ["monotonic", "LSB_max", "DNL", "Q_min"])
def test_one_code_just_past_among_many_fails(block, name):
    """One code (one step, or one code's Q) one resolution step past the row's limit, every
    other code inside: that row fails, measured, at that code; the others pass."""
    good = _checked(block, *_linear(_row(block, "range")["min"] / 60))
    assert all(x.passed for x in good.values()), {n: x.status for n, x in good.items()}
    c, q = _one_code(block, name)
    got = _checked(block, c, q)
    assert got[name].status == "fail", got[name]
    others = [n for n, x in got.items() if not x.passed and n != name]
    allowed = {"DNL"} if name in ("monotonic", "LSB_max") else set()   # a step past these moves DNL too
    assert set(others) <= allowed, others
    f = B.bank_figures(c, q)
    where = {"monotonic": "step_min_code", "LSB_max": "step_max_code", "DNL": "DNL_max_code", "Q_min": "Q_min_code"}
    assert f[where[name]] == (37 if name == "Q_min" else 36), f[where[name]]


@pytest.mark.parametrize("block", BANKS)
@pytest.mark.parametrize("name,side", [("monotonic", "min"), ("LSB_max", "max"), ("Q_min", "min"), ("DNL", "max")])
def test_one_code_on_its_limit_passes(block, name, side):
    """The same single code on the limit (not past it) passes: the case above fails by its one
    step alone. 'On' to within 1e-9 of the row's unit inside: a step is a difference of two
    sums, whose last binary digit the checker's exact comparison would otherwise judge."""
    row = _row(block, name)
    lim = row[side] + (1e-9 if side == "min" else -1e-9)
    lsb = _row(block, "range")["min"] / 60
    c, q = _linear(lsb)
    if name == "monotonic":
        c[37:] += lim - lsb
    elif name == "LSB_max":
        c[37:] += lim - lsb
    elif name == "Q_min":
        q[37] = lim
    else:
        c[37:] += 63 * lim * lsb / (62 - lim)
    assert _checked(block, c, q)[name].status == "pass"


def test_worst_values_in_both_orders():
    """The largest and smallest step, |DNL| and Q are found wherever they sit: the same
    unequal steps read forwards and backwards give the same worst values (a min taken for a
    max, or the first for the worst, changes them)."""
    steps = np.array([7.0, 9.5] + [8.0] * 60 + [6.5])
    for s in (steps, steps[::-1]):
        c = np.concatenate(([300.0], 300.0 + np.cumsum(s)))
        q = np.full(CODES, 60.0)
        q[5 if s is steps else 50] = 42.0
        f = B.bank_figures(c, q)
        assert f["step_max_fF"] == 9.5 and f["step_min_fF"] == 6.5 and f["Q_min"] == 42.0
        lsb = s.sum() / 63
        assert f["DNL_max_LSB"] == pytest.approx(max(9.5 / lsb - 1, 1 - 6.5 / lsb))


def test_mc_worst_die_in_both_orders():
    """The MC rows hold the worst die: the smallest range and step and Q, the largest step and
    DNL, wherever that die sits among the samples."""
    a = {"range_fF": 500.0, "step_max_fF": 9.0, "step_min_fF": 7.0, "DNL_max_LSB": 0.1, "Q_min": 60.0}
    b = {"range_fF": 480.0, "step_max_fF": 9.9, "step_min_fF": 6.0, "DNL_max_LSB": 0.3, "Q_min": 50.0}
    for samples in ([a, b, a], [b, a, a], [a, a, b]):
        f = flow.mc_summary("tank_bank_cs_ld", samples)
        assert {k: f[k] for k in flow.BANK_MC_KEYS} == b, f


def test_bank_figures_refuse_garbled_input():
    """No C or Q per code, one code only, C and Q of different lengths, a table, a value that
    is not finite: one OltaError line, never figures."""
    from olta import OltaError
    nan = np.array(_linear()[0])
    nan[10] = math.nan
    for c, q in (([], []), ([1.0], [1.0]), ([1.0, 2.0], [1.0]), ([[1.0, 2.0]], [[1.0, 2.0]]),
                 (nan, _linear()[1])):
        with pytest.raises(OltaError, match="bank:"):
            B.bank_figures(c, q)


# --- the bench against a deck written apart from it -----------------------------------------
def _independent(block, corner):
    """Every code at once: one bank instance per code with its code pins wired to the corner's
    VDD or to ground (no alter), its own ac source, one ac run at 2.45 GHz; the switch nodes'
    DC level read as node voltages of the code-0 instance (not the switches' VDS)."""
    from olta.spice import read_table, run
    pins = netlist.parse(block).pins
    bits = B.bank_bits(block)
    vout = spec.load(block)["conditions"]["output"]["V_dc_frac_vdd"] * corner.vdd
    lines = [f"* independent {block}", *corner.lib_lines(), f".temp {corner.temp_c}",
             netlist.render(block), f"Vhi hi 0 {corner.vdd}"]
    for k in range(2 ** len(bits)):
        nodes = ["o%d" % k if p == "out" else "0" if p == "vss" else ("hi" if k >> bits.index(p) & 1 else "0")
                 for p in pins]
        lines += [f"Vo{k} o{k} 0 dc {vout} ac 1", f"X{k} {' '.join(nodes)} {block}"]
    cols = " ".join(f"real(i(vo{k})) imag(i(vo{k}))" for k in range(2 ** len(bits)))
    sw = [d.nodes[0] for d in netlist.parse(block).devices if d.kind == "sg13_lv_nmos"]
    lines += [".control", B.control_header(), "set wr_vecnames", "set wr_singlescale", "op",
              *(f"print v(x0.{n}) > v_{n}.txt" for n in sw),
              "ac lin 1 2.45e9 2.45e9", f"wrdata y.txt {cols}", ".endc", ".end"]
    wd, _ = run("\n".join(lines) + "\n", "bank_independent", f"{block}_{corner.name}")
    t = read_table(wd / "y.txt")
    y = np.array([-(t[f"real(i(vo{k}))"][0] + 1j * t[f"imag(i(vo{k}))"][0]) for k in range(2 ** len(bits))])
    v = [abs(float((wd / f"v_{n}.txt").read_text().split("=")[-1].split()[0])) for n in sw]
    return y.imag / (2 * math.pi * 2.45e9) * 1e15, y.imag / y.real, 1e3 * max(v)


@pytest.mark.parametrize("block", BANKS)
@pytest.mark.parametrize("corner", [CI_CORNERS[1], CI_CORNERS[2]], ids=lambda c: c.name)
def test_bench_agrees_with_an_independent_deck(block, corner):
    """C per code within 0.05 % and Q within 0.5 % of the all-codes-at-once deck, the switch
    nodes' DC level within 0.1 mV: a bit order reversed, a code level at another supply, a
    sign or a factor of 2 shows here."""
    f = B.bank(B.Setup(block, corner, tag="xcheck"))
    c, q, v = _independent(block, corner)
    np.testing.assert_allclose(f["curves"]["C_fF"], c, rtol=5e-4)
    np.testing.assert_allclose(f["curves"]["Q"], q, rtol=5e-3)
    assert abs(f["V_sw_off_max_mV"] - v) <= 0.1
    # the bit order: code 1 switches in the smallest bit, code 32 the largest
    assert c[1] - c[0] < c[2] - c[0] < c[32] - c[0]


def test_the_probe_swaps_would_show():
    """The cross-check above is tight enough to see a reversed bit order: the independent C
    per code against itself with b0..b5 read backwards differs by far more than 0.05 %."""
    c, _, _ = _independent("tank_bank_cs_ld", TT)
    rev = [int(f"{k:06b}"[::-1], 2) for k in range(CODES)]
    assert np.max(np.abs(c[rev] / c - 1)) > 0.1


# --- planted faults: netlist patches on a copy, caught by the bank's own rows ------------------
@pytest.mark.parametrize("block,fault,finding,arg", planted.cases("bank"))
def test_planted_bank_fault_fails_its_row(block, fault, finding, arg, tmp_path, monkeypatch):
    """Each fault (tests/faults/netlist/bank_*.diff, on a copy of blocks/) makes its row fail at
    tt and at both CI extremes; the bank as committed passes the same row there."""
    good = flow.measure(block, TT, tag="fault_good")
    row = _row(block, finding)
    assert spec.check_one(block, "schematic", "tt", row, good).passed
    planted.patched(planted.by_name(fault), tmp_path / "tree")
    planted.read_netlists_from(tmp_path, monkeypatch)
    for corner in CI_CORNERS:
        fig = flow.measure(block, corner, tag=f"fault_{fault}")
        c = spec.check_one(block, "schematic", corner.name, row, fig)
        assert c.status == "fail", (corner.name, c)


def test_every_bank_fault_is_planted_in_every_bank():
    faults = [f for f in planted.all_faults() if f.check == "bank"]
    assert {f.finding for f in faults} == {"monotonic", "range", "DNL"}
    for f in faults:
        assert len(f.blocks) == 1 and f.blocks[0] in BANKS
    for finding in ("monotonic", "range", "DNL"):
        assert sorted(f.blocks[0] for f in faults if f.finding == finding) == sorted(BANKS), finding
