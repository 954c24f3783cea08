"""ngspice benches for the LNAs and the bias mirror: sp, noise, iip3, op.

Each bench builds a deck (corner sections, the block's one-source netlist, the
stated bench-part models), runs it and returns measured figures. Bench parts (the
only ideal or off-chip parts allowed): ports/sources, supply, IREF, the 0402 DC
block and Lg, the bond wire Ls, the pad model, the 100 fF next-stage load.
"""
import math
import re
from dataclasses import dataclass, field, replace

import numpy as np

from . import NotMeasured, OltaError, netlist, passives
from .pdk import Corner
from .spice import control_header, read_table, run

K_B = 1.380649e-23
T0 = 290.0
F0 = 2.45e9
BAND = (2.40e9, 2.4835e9)
IREF = 16e-6             # A, bench reference: mirror 1:5 -> 80 uA into MB -> ~450 uA in M1/Mn (0.65 mW at tt, < 0.8 mW at ff/1.32 V)
C_NEXT = 100e-15         # F, next-stage input (spec load)


@dataclass
class Setup:
    """What a bench simulates: block, corner, netlist overrides, short (CI) or full form."""
    block: str
    corner: Corner = field(default_factory=Corner)
    overrides: dict | None = None     # {block: {PARAM: value}} (tuning)
    dut_netlist: str | None = None    # extracted netlist text instead of the schematic
    short: bool = True
    tag: str = ""
    seed: int | None = None           # Monte Carlo sample: setseed, then reset before the run
    code: int | None = None           # tank bank code; None: the die's own (olta.trim)

    @property
    def name(self) -> str:
        return f"{self.block}{'_' + self.tag if self.tag else ''}/{self.corner.name}"


def _bench_values(s: Setup) -> dict:
    p = netlist.load_params(s.block)
    p.update((s.overrides or {}).get(s.block, {}))
    return p


def _deck(s: Setup, source: list[str], load: list[str], control: list[str]) -> str:
    p = _bench_values(s)
    dut = _spiral_scaled(s, s.dut_netlist or netlist.render(s.block, overrides=s.overrides))
    ls = p.get("LS_BOND")
    lines = [f"* {s.name}", *s.corner.lib_lines(), f".temp {s.corner.temp_c}",
             ".option gmin=1e-15", dut, passives.bench_subckts(p["LG_OFF"], ls),
             *source, "Xcb p1 a cblock", "Xlg a rfin lg_0402", "Xpad1 rfin pad",
             # 0 V probe: the current into the block's own input pin (input_network)
             "Vpin rfin rfin_dut 0",
             f"Xdut {dut_nodes(s.block).replace('rfin', 'rfin_dut', 1)} {s.block}", *load,
             f"Vdd vdd 0 {s.corner.vdd}", f"Iref iref 0 {IREF}", *code_sources(s)]
    if ls:
        lines += ["Xbw src 0 bondwire", "Xpad2 src pad"]
    lines += [*_control_head(s), *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dut_nodes(block: str) -> str:
    """The bench's nodes for the block's pins, in port order: vss on ground, each code pin b<i>
    on its own source node cb<i>, every other pin on a node of its name."""
    return " ".join("0" if p == "vss" else f"c{p}" if CODE_PIN.match(p) else p
                    for p in netlist.parse(block).pins)


def code_bits(block: str) -> list[str]:
    """The block's code pins in bit order (b0 first); [] for a block without a code."""
    pins = [p for p in netlist.parse(block).pins if CODE_PIN.match(p)]
    return bank_bits(block) if pins else []


def code_sources(s: Setup) -> list[str]:
    """CMOS-level sources on the code pins: bit i at VDD when set. The code is the Setup's, or
    the die's own trimmed code (olta.trim) when the Setup names none."""
    bits = code_bits(s.block)
    if not bits:
        return []
    from . import trim
    code = trim.code_for(s) if s.code is None else s.code
    if not 0 <= code < 2 ** len(bits):
        raise OltaError(f"{s.block}: code {code} outside 0..{2 ** len(bits) - 1}")
    return [f"v{b} c{b} 0 dc {s.corner.vdd if code >> i & 1 else 0}" for i, b in enumerate(bits)]


def _spiral_scaled(s: Setup, dut: str) -> str:
    """The netlist with the tank spiral's L scaled for a spiral-error die (olta.trim)."""
    if s.corner.spiral_scale == 1:
        return dut
    from . import trim
    cond = trim.condition(s.block)
    if cond is None:
        raise OltaError(f"{s.block}: a spiral-error die needs a trim condition naming the tank spiral")
    return trim.scale_spiral(dut, s.block, cond["spiral"], s.corner.spiral_scale)


def with_ideal_bank(dut: str, bank: str, c_F: float, r_ohm: float = 0.0) -> str:
    """A copy of the LNA's netlist text with its bank instance (the X line calling `bank`)
    swapped for a plain C from its out to its vss node (r_ohm > 0: in series with that R): the
    comparison bench of bank_cost. Never in a block: a copy for one bench."""
    pat = re.compile(rf"^X\S+ (\S+) (\S+) .*\b{bank}(_ext)?\s*$", re.M)
    if len(pat.findall(dut)) != 1:
        raise OltaError(f"expected one instance of {bank} in the netlist, found {len(pat.findall(dut))}")
    def swap(m):
        if r_ohm > 0:
            return f"Cbank {m.group(1)} nbank {c_F!r}\nRbank nbank {m.group(2)} {r_ohm!r}"
        return f"Cbank {m.group(1)} {m.group(2)} {c_F!r}"
    return pat.sub(swap, dut)


def bank_cost(s: Setup, code: int, real: dict | None = None) -> dict:
    """What the bank costs the LNA at its trimmed code (this corner): gain and NF with the bank
    against a lossless C equal to the bank's own C at that code (its own bench, this corner).
    dgain_dB < 0 and dNF_dB > 0 are the bank's losses (its switches' Ron). real: the gain bench
    of this Setup at that code, if it has already run."""
    from .sizing_bank import bank_of
    block = bank_of(s.block)
    own = bank(Setup(block, s.corner, tag=f"{s.tag}cost" if s.tag else "cost"))["curves"]
    c_F = own["C_fF"][code] * 1e-15
    dut = s.dut_netlist or netlist.render(s.block, overrides=s.overrides)
    real = real or gain_noise(replace(s, code=code))
    ideal = gain_noise(replace(s, code=code, dut_netlist=with_ideal_bank(dut, block, c_F), tag=f"{s.tag}ideal"))
    return {"code": code, "C_fF": c_F * 1e15, "Q": own["Q"][code],
            "dgain_dB": real["gain_min_dB"] - ideal["gain_min_dB"], "dNF_dB": real["NF_max_dB"] - ideal["NF_max_dB"],
            "f0_shift_MHz": (real["f_peak_GHz"] - ideal["f_peak_GHz"]) * 1e3}


def _control_head(s: Setup, gmin_stepping: bool = True) -> list[str]:
    """Start of every bench's .control block. noopiter: the operating point starts from gmin
    stepping, not a bare Newton solve, which on some mismatch samples converged to a
    non-physical point (VDS ~ 70 V, 0.3 A from 1.2 V). Only a circuit with one DC solution
    may do without (gmin_stepping=False: the bank bench, see BANK_OP)."""
    return [".control", control_header(), *_mc_lines(s), *(["set noopiter"] if gmin_stepping else []),
            "set wr_vecnames", "set wr_singlescale"]


def _mc_lines(s: Setup) -> list[str]:
    """setseed then reset, so that even the first run draws from the given seed."""
    return [f"setseed {s.seed}", "reset"] if s.seed is not None else []


def _band_points(short: bool) -> str:
    """The ISM band itself, both edges included."""
    return f"lin {8 if short else 24} {BAND[0]:.6g} {BAND[1]:.6g}"


def _wide_points(short: bool) -> str:
    """Around f0 for gain shape and -3 dB bandwidth."""
    return "lin 246 0.1g 5.0g" if short else "lin 981 0.1g 5.0g"


# --- sp: S-parameters, stability ------------------------------------------------------
STABILITY_POINTS_PER_OCT = {True: 6, False: 24}      # short (CI) / full form
WIDE_SP = "dec 10 100meg 20g"                        # mu beyond the models' validity: information only


def _stability_sweep(short: bool) -> str:
    """mu, K and |Delta| are held over the band where the bench parts' lumped models hold: a
    whole number of octaves (R_VALID_FACTOR^4), so the sweep ends on its upper edge."""
    lo, hi = passives.validity_band()
    return f"oct {STABILITY_POINTS_PER_OCT[short]} {lo!r} {hi!r}"


def sp(s: Setup) -> dict:
    src = ["Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50"]
    load = [f"Cl out 0 {C_NEXT}", "Xcb2 out p2 cblock", "Vp2 p2 0 dc 0 ac 0 portnum 2 z0 50"]
    ctl = []
    sweeps = (("band", _band_points(s.short)), ("stab", _stability_sweep(s.short)), ("wide", WIDE_SP),
              ("plot", _wide_points(True)))
    for tag, sweep in sweeps:
        ctl += [f"sp {sweep}",
                f"wrdata sp_{tag}.txt real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) "
                "real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)"]
    wd, _ = run(_deck(s, src, load, ctl), "sp", s.name)
    res = {}
    for tag, _ in sweeps:
        t = read_table(wd / f"sp_{tag}.txt", "sp", s.name)
        S = {k: t[f"real(s_{k})"] + 1j * t[f"imag(s_{k})"] for k in ("1_1", "2_1", "1_2", "2_2")}
        res[tag] = {"f": t["frequency"], **S}
    b, st, w, pl = res["band"], res["stab"], res["wide"], res["plot"]
    db = lambda x: 20 * np.log10(np.abs(x))
    sm = [st[k] for k in ("1_1", "2_1", "1_2", "2_2")]
    mu = mu_factor(*sm)
    lo, hi = passives.validity_band()
    return {"S11_2port_max_dB": float(np.max(db(b["1_1"]))),
            "S12_max_dB": float(np.max(db(b["1_2"]))),
            "S22_max_dB": float(np.max(db(b["2_2"]))),
            "S21_f0_dB": float(np.interp(F0, b["f"], db(b["2_1"]))),
            "mu_min": float(mu.min()), "mu_min_f_GHz": float(st["f"][np.argmin(mu)] / 1e9),
            "K_min": float(np.min(rollett_k(*sm))), "delta_max": float(np.max(np.abs(s_delta(*sm)))),
            "stability_band_GHz": [lo / 1e9, hi / 1e9],
            "mu_min_0p1_20GHz": float(np.min(mu_factor(w["1_1"], w["2_1"], w["1_2"], w["2_2"]))),
            "curves": {"f": pl["f"].tolist(), "S21_dB": db(pl["2_1"]).tolist()}}


def gamma_in(v_p1: np.ndarray) -> np.ndarray:
    """Input reflection as the receiver sees it, from the ac bench with a 50 ohm source of
    EMF 1 and the output loaded by the spec's 100 fF next-stage input only:
    V(p1) = Zin/(Zin+50), so Gamma = 2 V(p1) - 1. The 2-port bench's 50 ohm on the output is
    right for S12/S22/mu but not for S11 of a feedback stage, whose input resistance
    Rf/(1+A) follows the output load through A (ngspice's sp needs two ports)."""
    return 2 * v_p1 - 1


def s_delta(s11, s21, s12, s22):
    """Delta = S11 S22 - S12 S21 of a two-port."""
    return s11 * s22 - s12 * s21


def mu_factor(s11, s21, s12, s22):
    """Edwards-Sinsky mu: mu > 1 is unconditional stability."""
    delta = s_delta(s11, s21, s12, s22)
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def rollett_k(s11, s21, s12, s22):
    """Rollett K: K > 1 together with |Delta| < 1 is unconditional stability (as mu > 1)."""
    delta = s_delta(s11, s21, s12, s22)
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))


def view_distance(y1: complex, y2: complex) -> float:
    """Pseudo-hyperbolic distance |(y1 - y2) / (conj(y1) + y2)| of two passive admittances: the
    |S11| that load y2 shows on a lossless match made for y1. Lossless two-ports (the off-chip
    Lg, an on-chip shunt C) leave it unchanged, so no such match can bring both loads below
    shared_match_gamma(rho) at once: the layout-robustness limit of an input match."""
    return abs((y1 - y2) / (y1.conjugate() + y2))


def shared_match_gamma(rho: float) -> float:
    """Best |S11| a single lossless match gives two loads at distance rho: the match aimed at
    their hyperbolic midpoint, |Gamma| = tanh(artanh(rho)/2)."""
    return math.tanh(math.atanh(min(rho, 1 - 1e-12)) / 2)


def view_match_db(fig_a: dict, fig_b: dict) -> tuple[float, float]:
    """From two views' input_network figures: the S11 (dB) die b shows on a lossless match
    made for die a, and the best S11 (dB) one lossless match gives both."""
    rho = view_distance(input_admittance(fig_a), input_admittance(fig_b))
    db = lambda g: 20 * math.log10(max(g, 1e-12))
    return db(rho), db(shared_match_gamma(rho))


def input_admittance(fig: dict) -> complex:
    """Y of the block's input at f0 (S) from the input_network figures."""
    return 1 / fig["Rin_par_ohm"] + 2j * math.pi * F0 * fig["Cin_par_fF"] * 1e-15


# --- ac gain and noise ----------------------------------------------------------------
VP1 = "real(v(p1)) imag(v(p1))"
PIN = "real(v(rfin_dut)) imag(v(rfin_dut)) real(i(vpin)) imag(i(vpin)) real(v(out)) imag(v(out))"
def gain_noise(s: Setup) -> dict:
    """Gain 20log10(|Vout|/(|Vs|/2)) with a 50 ohm source of EMF Vs into the 100 fF load,
    S11 in use from the same runs (gamma_in), and NF referred to 290 K from .noise (inoise includes Rs's noise at the circuit
    temperature, which is swapped for its 290 K value)."""
    src = ["Vs vs 0 dc 0 ac 1", "Rs vs p1 50"]
    load = [f"Cl out 0 {C_NEXT}"]
    band = _band_points(s.short)
    ctl = ["op", "wrdata op.txt i(vdd)", f"ac {band}", f"wrdata acb.txt vm(out) {VP1}", f"wrdata pin.txt {PIN}",
           f"ac {_wide_points(s.short)}", f"wrdata acw.txt vm(out) {VP1}",
           f"noise v(out) vs {band} 1", "print all > contrib.txt",   # current plot: integrated
           "setplot previous", "wrdata noise.txt inoise_spectrum"]
    wd, _ = run(_deck(s, src, load, ctl), "ac_noise", s.name)
    acb = read_table(wd / "acb.txt", "ac", s.name)
    acw = read_table(wd / "acw.txt", "ac", s.name)
    nz = read_table(wd / "noise.txt", "noise", s.name)
    fb, gb = acb["frequency"], 20 * np.log10(2 * acb["vm(out)"])
    f, g = acw["frequency"], 20 * np.log10(2 * acw["vm(out)"])
    s11b, s11w = (20 * np.log10(np.abs(gamma_in(t["real(v(p1))"] + 1j * t["imag(v(p1))"]))) for t in (acb, acw))
    T = s.corner.temp_c + 273.15
    v2 = nz["inoise_spectrum"] ** 2
    nf = 10 * np.log10(1 + (v2 - 4 * K_B * T * 50) / (4 * K_B * T0 * 50))
    f_lo, f_hi = band_edges(f, g)
    edge_ok = math.isfinite(f_lo) and math.isfinite(f_hi)      # -3 dB points inside the sweep
    ipk = int(np.argmax(g))
    idd = _plausible_idd(-read_table(wd / "op.txt", "op", s.name)["i(vdd)"][0], s)
    return {"gain_min_dB": float(gb.min()), "gain_peak_dB": float(g[ipk]), "S11_max_dB": float(s11b.max()),
            "f_peak_GHz": peak_frequency(f, g, ipk) / 1e9,
            "BW_3dB_MHz": (f_hi - f_lo) / 1e6 if edge_ok else float("nan"),
            "f_3dB_lo_GHz": f_lo / 1e9, "f_3dB_hi_GHz": f_hi / 1e9,
            "band_in_3dB": float(bool(edge_ok and f_lo <= BAND[0] and f_hi >= BAND[1]
                                      and gb.min() >= _vertex(f, g, ipk)[1] - 3)),
            "NF_max_dB": float(nf.max()), "NF_f0_dB": float(np.interp(F0, fb, nf)),
            "I_vdd_uA": float(idd * 1e6), "P_mW": float(idd * s.corner.vdd * 1e3),
            "curves": {"f": f.tolist(), "gain_dB": g.tolist(), "S11_dB": s11w.tolist(), "f_band": fb.tolist(), "NF_dB": nf.tolist()},
            "noise": noise_shares((wd / "contrib.txt").read_text()),
            **input_network(read_table(wd / "pin.txt", "ac", s.name))}


def input_network(t: dict) -> dict:
    """The block's own input at f0, as the off-chip match sees it past the pad: the parallel
    equivalent Rin || Cin of Y = i(Vpin)/v(rfin_dut), and the stage's own voltage gain
    A = |v(out)/v(rfin_dut)|. For an L-match onto Rin the match's Q is sqrt(Rin/50 - 1):
    a fraction dC/C of extra input C detunes it by about Q*dC/C in normalised susceptance."""
    v = t["real(v(rfin_dut))"] + 1j * t["imag(v(rfin_dut))"]
    y = (t["real(i(vpin))"] + 1j * t["imag(i(vpin))"]) / v
    a = np.abs((t["real(v(out))"] + 1j * t["imag(v(out))"]) / v)
    f = t["frequency"]
    g, b = np.interp(F0, f, y.real), np.interp(F0, f, y.imag)
    return {"Rin_par_ohm": float(1 / g) if g > 0 else float("inf"),
            "Cin_par_fF": float(b / (2 * math.pi * F0) * 1e15),
            "A_stage": float(np.interp(F0, f, a))}


I_VDD_MAX = 10e-3      # A: ten times the 1 mW/1.2 V budget; beyond it the simulator found a non-physical point


def _plausible_idd(idd: float, s: Setup) -> float:
    """Supply current; a non-physical one is a solution the simulator should not have found:
    NotMeasured naming bench and corner (the bench's figures are 'not measured')."""
    if not -1e-6 < idd < I_VDD_MAX:
        raise NotMeasured(f"{s.name}: non-physical operating point (I(vdd) = {idd*1e3:.3g} mA)")
    return idd


def _vertex(f: np.ndarray, g_db: np.ndarray, ipk: int) -> tuple[float, float]:
    """(frequency, value) of the parabola through the sample at ipk and its two neighbours
    (the sample itself at a sweep end or where the three are not a maximum)."""
    if ipk in (0, len(g_db) - 1):
        return float(f[ipk]), float(g_db[ipk])
    y0, y1, y2 = g_db[ipk - 1:ipk + 2]
    den = y0 - 2 * y1 + y2
    if den >= 0:
        return float(f[ipk]), float(y1)
    step = f[ipk + 1] - f[ipk]
    return float(f[ipk] + 0.5 * (y0 - y2) / den * step), float(y1 - (y0 - y2) ** 2 / (8 * den))


def peak_frequency(f: np.ndarray, g_db: np.ndarray, ipk: int) -> float:
    """Frequency (Hz) of the gain peak: the parabola's vertex (the short sweep steps by
    20 MHz, coarse against a 10 MHz margin)."""
    return _vertex(f, g_db, ipk)[0]


def crossings(x: np.ndarray, y: np.ndarray, i0: int, level: float, end_value: bool = False) -> tuple[float, float]:
    """Where y first falls below `level` walking out from index i0 on each side: x
    interpolated linearly between the last sample at or above and the first below; where the
    sweep ends first, its last x (end_value) or nan."""
    out = []
    for step in (-1, 1):
        i = i0
        while 0 <= i + step < len(y) and y[i + step] >= level:
            i += step
        j = i + step
        if not 0 <= j < len(y):
            out.append(float(x[i]) if end_value else float("nan"))
        else:
            out.append(float(np.interp(level, [y[j], y[i]], [x[j], x[i]])))
    return out[0], out[1]


def band_edges(f: np.ndarray, g_db: np.ndarray, drop_db: float = 3.0) -> tuple[float, float]:
    """Frequencies (Hz) where the gain first falls drop_db below its (interpolated) peak on
    either side of it; nan on a side where the sweep ends first."""
    ipk = int(np.argmax(g_db))
    return crossings(f, g_db, ipk, _vertex(f, g_db, ipk)[1] - drop_db)


def noise_shares(text: str, top: int = 8) -> dict:
    """Each device's share of the total output noise power integrated over the band, largest
    first, the rest summed as '(rest)'. ngspice's integrated onoise_total_<dev> are rms volts,
    so the shares are their squares over the square of onoise_total (uncorrelated sources add
    in power); the per-mechanism sub-entries (name_idid, name_rgate, ...) are folded into
    their device. 'sum_all' is the sum over every device: 1 when nothing is missed."""
    vals, total = {}, None
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, val = (x.strip() for x in line.rsplit("=", 1))
        if name == "onoise_total":
            total = float(val)
        elif name.startswith("onoise_total_"):
            vals[name[len("onoise_total_"):]] = float(val)
    if not total:
        raise OltaError("noise: no integrated onoise_total in the noise analysis output")
    share = {n: (v / total) ** 2 for n, v in vals.items() if n and not _is_sub_entry(n, vals)}
    ranked = sorted(share.items(), key=lambda kv: -kv[1])
    out = dict(ranked[:top])
    out["(rest)"] = sum(v for _, v in ranked[top:])
    return {"shares": out, "sum_all": sum(share.values()), "onoise_total_V": total}


def _is_sub_entry(name: str, names) -> bool:
    """name is `<other name>_...` or `<other name> ...` for another entry: a prefix lookup
    per separator (an extracted netlist gives ~10^4 entries: pairwise is minutes)."""
    return any(name[:i] in names for i, ch in enumerate(name) if ch in "_ " and i)


# --- iip3: two tones, exact Fourier integral over whole periods ----------------------
F1, F2 = 2.44e9, 2.46e9
WINDOW_S = 100e-9        # s: two periods of |F2 - F1| = 20 MHz, so every tone and IM3 product sits on a bin
EDGE_S = 1e-9            # s: saved beyond each end of the window, so the raw time points cover it
# of F2, in every form: CI runs the documented sign-off's two-tone at its corners (issue 48: at 40
# steps the CI form read CS-LD's IM3 slope at ff/-40 C/1.32 V as 2.971 where 64 read 2.749, a
# margin to the 2.7 limit shown 0.27 where it is 0.05); CI's short form spares its cost instead by
# running no two-tone at the spiral-error dies (olta.flow.two_tone_runs)
STEPS_PER_PERIOD = 64
# two-tone level pairs (dBm per tone, 5 dB apart), tried in order, 25-30 dB below IIP3: a
# complementary pair's partly cancelled 3rd-order term lets 5th order show early, so one fixed
# pair is not valid everywhere. (IM3 keeps its slope of 3 down to -60 dBm, -150 dBV, on CS-LD at
# tt: the ~-120 dBV floor once seen here came from resampling, not from the transient.)
IIP3_PAIRS = ((-40.0, -35.0), (-35.0, -30.0), (-45.0, -40.0), (-30.0, -25.0))
# the figures the two-tone gives that a datasheet row or a FOM reads (olta.flow.NOT_RUN_TWO_TONE)
TWO_TONE_FIGURES = ("IIP3_dBm", "IM3_slope", "gain_tone_dB")
IM3_SIDES = {"lo": (2, -1), "hi": (-1, 2)}     # IM3 at 2*F1 - F2 (lower side) and 2*F2 - F1 (upper)


def fourier_pwl(t: np.ndarray, x: np.ndarray, f: float, t0: float, t1: float) -> complex:
    """Complex amplitude (2/T) * integral over [t0, t1] of x(t) exp(-j 2 pi f t), x taken as the
    piecewise-linear waveform through the simulator's own time points: integrated exactly,
    segment by segment, with no resampling (a resampling grid that slips against the tones'
    periods puts spurs into the IM3 bins). [t0, t1] must hold whole periods of f."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    xx = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    w = 2 * math.pi * f
    e = np.exp(-1j * w * tt)
    slope = np.diff(xx) / np.diff(tt)
    # per segment: [x e j/w] + m [e/w^2]; the first term telescopes to its two ends
    integral = (xx[-1] * e[-1] - xx[0] * e[0]) * 1j / w + np.sum(slope * np.diff(e)) / w ** 2
    return 2 * integral / (t1 - t0)


def settle_s(block: str) -> float:
    """Seconds of two-tone transient before the window: the block's datasheet condition
    (conditions.two_tone.settle_ns, with the probe that chose it); none stated is an error."""
    from .spec import load
    try:
        return float(load(block)["conditions"]["two_tone"]["settle_ns"]) * 1e-9
    except (KeyError, TypeError, ValueError) as e:
        raise OltaError(f"{block}: no two-tone settling time (conditions.two_tone.settle_ns): {e!r}")


def two_tone_control(settle: float) -> list[str]:
    """The transient of every two-tone run (one form, CI and sign-off alike): raw time points
    (no linearize) printed to 16 digits, step bounded to 1/STEPS_PER_PERIOD of F2, `settle`
    seconds before the window, saved around the window only."""
    tmax = 1 / (F2 * STEPS_PER_PERIOD)
    t_save, t_stop = settle - EDGE_S, settle + WINDOW_S + EDGE_S
    return ["set numdgt=16", f"tran {tmax!r} {t_stop!r} {t_save!r} {tmax!r}", "wrdata tran.txt v(out)"]


def tone_levels(t: np.ndarray, v: np.ndarray, settle: float) -> dict:
    """Output amplitudes (dBV) of both tones and both IM3 products over the window that
    starts `settle` seconds into the transient."""
    t0, t1 = settle, settle + WINDOW_S
    amp = lambda f: 20 * math.log10(abs(fourier_pwl(t, v, f, t0, t1)))
    out = {"fund_lo": amp(F1), "fund_hi": amp(F2)}
    for side, (k1, k2) in IM3_SIDES.items():
        out[f"im3_{side}"] = amp(k1 * F1 + k2 * F2)
    return out


def available_emf(pin_dbm: float, r_source: float = 50.0) -> float:
    """Peak EMF (V) of a source of resistance r_source with available power pin_dbm."""
    return math.sqrt(8 * r_source * 10 ** (pin_dbm / 10) * 1e-3)


def two_tone_source(pin_dbm: float) -> list[str]:
    """Two tones F1, F2 of pin_dbm available power each from one 50 ohm source into node p1."""
    a = available_emf(pin_dbm)
    return [f"Vs1 vs vm dc 0 sin(0 {a!r} {F1!r})", f"Vs2 vm 0 dc 0 sin(0 {a!r} {F2!r})", "Rs vs p1 50"]


def iip3(s: Setup, pairs=IIP3_PAIRS, settle: float | None = None) -> dict:
    """IIP3 from the fundamental and the worse IM3 product at the output, per tone input
    level (available power), extrapolated from the first level pair whose IM3 slope is
    3 +/- 0.3; if none is, the first pair is reported and the IM3_slope row fails. settle:
    seconds before the window, the block's settle_s unless given (olta.validate's settle row)."""
    from concurrent.futures import ThreadPoolExecutor
    # the first pair's two transients side by side: a bench set's longest part, and the one
    # that decides when a parallel stage ends (its runs are the last to finish)
    with ThreadPoolExecutor(max_workers=2) as ex:
        levels = dict(zip(pairs[0], ex.map(lambda pin: _two_tone(s, pin, settle), pairs[0])))
    first = None
    for lo, hi in pairs:
        for pin in (lo, hi):
            if pin not in levels:
                levels[pin] = _two_tone(s, pin, settle)
        r = iip3_from(levels[lo], levels[hi])
        first = first or r
        if r["slope_ok"]:
            return r
    return first


def _two_tone(s: Setup, pin: float, settle: float | None = None) -> dict:
    """Tone and IM3 levels (dBV) at the output for two tones of pin (dBm available) each,
    `settle` seconds into the transient (the block's settle_s unless given)."""
    settle = settle_s(s.block) if settle is None else settle
    wd, _ = run(_deck(s, two_tone_source(pin), [f"Cl out 0 {C_NEXT}"], two_tone_control(settle)), "iip3",
                s.name + f"_{pin:g}dBm")
    t = read_table(wd / "tran.txt", "iip3", s.name)
    return {"pin_dBm": pin, **tone_levels(t["time"], t["v(out)"], settle)}


def iip3_from(a: dict, b: dict) -> dict:
    """IIP3 (dBm, available input power) per IM3 side from two tone levels a < b: the side's
    IM3 against the mean fundamental at the lower level; the worse (lower) side is reported,
    with that side's IM3 slope, both sides kept."""
    fund = lambda lv: 10 * math.log10(0.5 * (10 ** (lv["fund_lo"] / 10) + 10 ** (lv["fund_hi"] / 10)))
    dp = b["pin_dBm"] - a["pin_dBm"]
    sides = {side: {"IIP3_dBm": a["pin_dBm"] + (fund(a) - a[f"im3_{side}"]) / 2,
                    "IM3_slope": (b[f"im3_{side}"] - a[f"im3_{side}"]) / dp} for side in IM3_SIDES}
    worse = min(sides, key=lambda k: sides[k]["IIP3_dBm"])
    gain_tone = fund(a) - (20 * math.log10(available_emf(a["pin_dBm"])) - 6.0206)   # vs |Vs|/2
    r = sides[worse]
    return {"IIP3_dBm": r["IIP3_dBm"], "IM3_slope": r["IM3_slope"],
            "slope_ok": float(abs(r["IM3_slope"] - 3) <= 0.3), "IM3_worse_side": worse,
            **{f"IIP3_{k}_dBm": v["IIP3_dBm"] for k, v in sides.items()},
            **{f"IM3_slope_{k}": v["IM3_slope"] for k, v in sides.items()},
            "gain_tone_dB": gain_tone, "levels": [a, b]}


# --- op: device operating points ------------------------------------------------------
OP_KEYS = ("ids", "vgs", "vds", "vth", "vdss", "gm")


def op(s: Setup) -> dict:
    """Supply current and each MOS's operating point with its VDS - VDSAT margin. In an
    extracted netlist a device drawn as m instances comes back as name, name_m1, ...: their
    currents and gm are summed, the worst margin kept."""
    devs = _dut_mos(s.dut_netlist) if s.dut_netlist else _mos_instances(s.block)
    vecs = [f"@n.xdut.{d}.nsg13_lv_{k}[{q}]" for d, k in devs for q in OP_KEYS]
    ctl = [f"save all {' '.join(vecs)}", "op", "print i(vdd) > idd.txt"]
    ctl += [f"print {v} > op_{i}.txt" for i, v in enumerate(vecs)]
    wd, out = _run_op(s, ctl)

    def val(fname):
        txt = (wd / fname).read_text()
        return float(txt.split("=")[-1].split()[0])
    table = {}
    for j, (d, k) in enumerate(devs):
        r = {q: abs(val(f"op_{j * len(OP_KEYS) + i}.txt")) for i, q in enumerate(OP_KEYS)}
        r["margin_V"] = r["vds"] - r["vdss"]
        base = re.sub(r"_m\d+$", "", d)
        if base in table:
            t = table[base]
            t["ids"] += r["ids"]
            t["gm"] += r["gm"]
            t["margin_V"] = min(t["margin_V"], r["margin_V"])
        else:
            table[base] = r
    for r in table.values():
        r["region"] = ("off" if r["ids"] < 1e-9 else "sat" if r["margin_V"] > 0 else "triode") \
            + (" (weak inv.)" if r["vgs"] < r["vth"] else "")
    idd = _plausible_idd(-val("idd.txt"), s)
    active = [r["margin_V"] for d, r in table.items() if not d.endswith("xmd") and r["ids"] > 1e-9]
    return {"I_vdd_uA": idd * 1e6, "P_mW": idd * s.corner.vdd * 1e3,
            "sat_margin_min_V": float(min(active)), "devices": table}


def _run_op(s: Setup, control: list[str]):
    """The operating-point bench: source at 0 V through 50 ohm, the 100 fF load; returns (workdir, log)."""
    return run(_deck(s, ["Vs vs 0 dc 0", "Rs vs p1 50"], [f"Cl out 0 {C_NEXT}"], control), "op", s.name)


def _dut_mos(text: str) -> list[tuple[str, str]]:
    """(instance, nmos/pmos) of every MOS X line in a DUT netlist text (extracted view)."""
    out = []
    for ln in text.splitlines():
        tok = ln.split()
        kind = next((t for t in tok[1:] if t.startswith("sg13_lv_")), None)
        if tok and tok[0][0] in "xX" and kind:
            out.append((tok[0].lower(), kind.split("_")[-1]))
    return out


def _mos_instances(block: str) -> list[tuple[str, str]]:
    """(hierarchical instance, nmos/pmos) of every MOS in the block, sub-blocks included."""
    out = []
    for d in netlist.devices(block):
        if d.kind.startswith("sg13_lv_"):
            out.append((f"x{d.name.lower()}", d.kind.split("_")[-1]))
        elif d.kind in netlist.BLOCK_NAMES:
            out += [(f"x{d.name.lower()}.{n}", k) for n, k in _mos_instances(d.kind)]
    return out


# --- bias mirror: ratio and compliance, at the nominal load and where each LNA uses it ----
V_OUT_NOM = 0.5          # V, the nominal load: CS-LD's MB diode (0.36-0.55 V over the 45 corners)
RATIO_TOL = 0.05         # compliance: the ratio within 5 % of its value at V_OUT_NOM
V_STEP = 0.01            # V, output sweep step
MIRROR = "bias_mirror"
MIRROR_OUT_PIN = "iout"  # the mirror's output pin: the net it drives in a block that uses it


def mirror_users() -> dict[str, str]:
    """{block: net} for every block that instantiates the mirror: the net its output drives."""
    pins = netlist.parse(MIRROR).pins
    out = {}
    for b in netlist.BLOCK_NAMES:
        for d in netlist.devices(b):
            if d.kind == MIRROR:
                out[b] = d.nodes[pins.index(MIRROR_OUT_PIN)]
    return out


def use_voltage(block: str, net: str, corner: Corner, overrides: dict | None = None, tag: str = "") -> float:
    """DC voltage (V) of `net` inside `block` (schematic, its own bench, the same overrides) at
    `corner`: where the mirror's output sits in use."""
    s = Setup(block, corner, overrides=overrides, tag=f"mirror_use{'_' + tag if tag else ''}")
    ctl = ["op", f"print v(xdut.{net}) > vuse.txt"]
    wd, _ = _run_op(s, ctl)
    return float((wd / "vuse.txt").read_text().split("=")[-1].split()[0])


def mirror(s: Setup, in_use: bool = True) -> dict:
    """Output/input ratio at V_OUT_NOM and at each user's own output voltage at this corner,
    and the output compliance range (Vout sweep, edges interpolated)."""
    dut = s.dut_netlist or netlist.render(MIRROR, overrides=s.overrides)
    lines = [f"* {s.name}", *s.corner.lib_lines(), f".temp {s.corner.temp_c}", dut,
             f"Xm vdd iref iout 0 {MIRROR}", f"Vdd vdd 0 {s.corner.vdd}", f"Iref iref 0 {IREF}",
             f"Vout iout 0 {V_OUT_NOM}", *_control_head(s), f"dc vout 0 {s.corner.vdd} {V_STEP}",
             "wrdata dc.txt i(vout)", ".endc", ".end"]
    wd, _ = run("\n".join(lines) + "\n", "mirror", s.name)
    t = read_table(wd / "dc.txt", "mirror", s.name)
    v, ratio = t["v-sweep"], t["i(vout)"] / IREF      # mirror current flows into Vout
    r0 = float(np.interp(V_OUT_NOM, v, ratio))
    v_lo, v_hi = compliance_edges(v, ratio, r0)
    fig = {"ratio": r0, "ratio_err_pct": 100 * (r0 / 5 - 1), "V_comp_min": v_lo,
           "V_comp_max": v_hi, "V_headroom": float(s.corner.vdd - v_hi),
           "I_vdd_uA": float(IREF * (1 + r0) * 1e6),
           "curves": {"v": v.tolist(), "ratio": ratio.tolist()}}
    if in_use:
        for user, net in mirror_users().items():
            fig |= mirror_in_use(s, fig, user, net)
    return fig


def mirror_in_use(s: Setup, fig: dict, user: str, net: str) -> dict:
    """The mirror's ratio and compliance margin at the voltage `user` holds its output net
    `net` at (its own op run), read off the output sweep in `fig` (the mirror's figures at
    the same corner)."""
    vu = use_voltage(user, net, s.corner, s.overrides, s.tag)
    c = fig["curves"]
    return {f"V_use_{user}": vu, f"ratio_in_{user}": float(np.interp(vu, c["v"], c["ratio"])),
            f"comp_margin_in_{user}_V": min(vu - fig["V_comp_min"], fig["V_comp_max"] - vu)}


def compliance_edges(v: np.ndarray, ratio: np.ndarray, r0: float) -> tuple[float, float]:
    """Lowest and highest Vout (V) of the contiguous range around V_OUT_NOM where the ratio
    stays within RATIO_TOL of r0, each edge interpolated between the sweep points; a range
    that reaches the end of the sweep ends there."""
    i0 = int(np.argmin(np.abs(v - V_OUT_NOM)))
    return crossings(v, -np.abs(ratio / r0 - 1), i0, -RATIO_TOL, end_value=True)


# --- tank bank: C and Q at f0 per code, the switch nodes' DC level -------------------------
BANK_FREQ = F0           # Hz: the bank is characterised where the tank resonates
CODE_PIN = re.compile(r"b(\d+)$")     # code pins b0 (LSB) .. b<n-1> (MSB)
# KLU: every code's op and ac on CS-LD's full extracted bank (37k C) in 64 s against 11.5 min
# under ngspice's default SPARSE, Y the same to 9 digits (issue 38); the all-codes-at-once
# deck that tests/test_bank.py holds the bench to keeps SPARSE
BANK_SOLVER = ".option klu"
# The bank's op by a plain Newton solve, not the benches' gmin stepping: its only DC paths are
# the switches and the rppd from each switch node to vss, so with the gates on their code
# sources and out on Vo the network has one DC solution (every switch node at vss), the one a
# bare solve lands on. Every code's ac starts with its own op; under gmin stepping the op was
# most of the bench (CS-LD's full extracted bank, one core: op and 3 codes 20.4 s, 7.5 s
# without, Y the same to 9 digits). olta.validate's bank_op rows hold the bench to the same deck
# with gmin stepping on every bank, schematic and extracted.
BANK_OP_GMIN_STEPPING = False


def bank_bits(block: str) -> list[str]:
    """The code pins of a bank block in bit order (b0 first), from its .subckt line."""
    pins = netlist.parse(block).pins
    bits = sorted((p for p in pins if CODE_PIN.match(p)), key=lambda p: int(CODE_PIN.match(p).group(1)))
    if [int(CODE_PIN.match(p).group(1)) for p in bits] != list(range(len(bits))) or not bits:
        raise OltaError(f"{block}: code pins must be b0..b<n-1>, found {bits}")
    return bits


def bank_out_dc(s: Setup) -> float:
    """DC level (V) of the bank's out pin: the tank node's level in its LNA, as a fraction of
    the corner's VDD (datasheet conditions.output.V_dc_frac_vdd)."""
    from .spec import load
    return load(s.block)["conditions"]["output"]["V_dc_frac_vdd"] * s.corner.vdd


def bank(s: Setup) -> dict:
    """One bank, every code in turn (alter the code sources, ac at BANK_FREQ): the admittance
    Y = -i(Vo)/v(out) it shows from out to vss, C = Im(Y)/w and Q = Im(Y)/Re(Y) per code.
    One instance, so a Monte Carlo sample is one die at every code. At code 0 (every switch
    off) the op gives each switch's VDS: the DC level of its switch node (source on vss)."""
    dut = s.dut_netlist or netlist.render(s.block, overrides=s.overrides)
    devs = _dut_mos(dut) if s.dut_netlist else _mos_instances(s.block)
    wd, _ = run(bank_deck(s, dut, devs, BANK_OP_GMIN_STEPPING), "bank", s.name)
    return bank_read(wd, s, devs)


def bank_deck(s: Setup, dut: str, devs: list[tuple[str, str]], gmin_stepping: bool) -> str:
    """The bank bench's deck: the op at code 0 (each switch's VDS), then per code the code
    sources altered and one ac point at BANK_FREQ."""
    bits = bank_bits(s.block)
    pins = netlist.parse(s.block).pins
    nodes = " ".join("o" if p == "out" else "0" if p == "vss" else f"c{p}" for p in pins)
    vds = [f"@n.xdut.{d}.nsg13_lv_{k}[vds]" for d, k in devs]
    ctl = [f"save all {' '.join(vds)}", "op"] + [f"print {v} > vds_{i}.txt" for i, v in enumerate(vds)]
    for code in range(2 ** len(bits)):
        ctl += [f"alter v{b} dc = {s.corner.vdd if code >> i & 1 else 0}" for i, b in enumerate(bits)]
        ctl += [f"ac lin 1 {BANK_FREQ!r} {BANK_FREQ!r}", f"wrdata y_{code}.txt real(i(vo)) imag(i(vo))"]
    lines = [f"* {s.name}", *s.corner.lib_lines(), f".temp {s.corner.temp_c}", ".option gmin=1e-15", BANK_SOLVER,
             dut, f"Vo o 0 dc {bank_out_dc(s)!r} ac 1", f"Xdut {nodes} {s.block}",
             *(f"v{b} c{b} 0 dc 0" for b in bits), *_control_head(s, gmin_stepping), *ctl, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bank_read(wd, s: Setup, devs: list[tuple[str, str]]) -> dict:
    """The bank's figures from a bank_deck run's folder."""
    w = 2 * math.pi * BANK_FREQ
    y = []
    for code in range(2 ** len(bank_bits(s.block))):
        t = read_table(wd / f"y_{code}.txt", "bank", s.name)
        y.append(-(t["real(i(vo))"][0] + 1j * t["imag(i(vo))"][0]))
    y = np.array(y)
    v_off = [abs(float((wd / f"vds_{i}.txt").read_text().split("=")[-1].split()[0])) for i in range(len(devs))]
    return bank_figures(y.imag / w * 1e15, y.imag / y.real) | {
        "V_sw_off_max_mV": 1e3 * max(v_off), "V_sw_off_mV": {d: 1e3 * v for (d, _), v in zip(devs, v_off)}}


def bank_figures(c_ff, q) -> dict:
    """The bank's rows from C (fF) and Q per code (code order): the range ends, each step
    C(k+1) - C(k), the average LSB (range / (codes - 1)), DNL per step in LSB (step / LSB - 1),
    the largest |DNL|, the smallest and largest step and the smallest Q, with the code where
    each worst sits."""
    c, q = np.asarray(c_ff, float), np.asarray(q, float)
    if c.ndim != 1 or len(c) < 2 or c.shape != q.shape:
        raise OltaError(f"bank: expected one C and one Q per code, got {c.shape} and {q.shape}")
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(q))):
        raise OltaError("bank: a code's C or Q is not finite")
    step = np.diff(c)
    lsb = (c[-1] - c[0]) / (len(c) - 1)
    dnl = step / lsb - 1
    return {"C_code0_fF": float(c[0]), "C_codemax_fF": float(c[-1]), "C_centre_fF": float(c[len(c) // 2]),
            "range_fF": float(c[-1] - c[0]),
            "LSB_avg_fF": float(lsb), "step_max_fF": float(step.max()), "step_max_code": int(step.argmax()),
            "step_min_fF": float(step.min()), "step_min_code": int(step.argmin()),
            "DNL_max_LSB": float(np.abs(dnl).max()), "DNL_max_code": int(np.abs(dnl).argmax()),
            "Q_min": float(q.min()), "Q_min_code": int(q.argmin()),
            "G_centre_uS": float(2 * math.pi * BANK_FREQ * c[len(c) // 2] * 1e-15 / q[len(c) // 2] * 1e6),
            "curves": {"C_fF": c.tolist(), "Q": q.tolist(), "DNL_LSB": dnl.tolist()}}
