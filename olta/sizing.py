"""Hand sizing as code, one named function per step (SI units throughout).

CS-LD follows LNA Design, section IV (design procedure), steps 1-7. CR-LM gets the same
treatment from first principles (see cr_lm_*).
Device figures come from the gm/ID table, or directly from the input YAML
(keys f0, Rs, gm, Cgs, Ls, Ld), in which case the table is not needed.
"""
import math
from pathlib import Path

import numpy as np
import yaml

from . import OltaError

# Defaults used when the input YAML does not give them; each is reported as such.
DEFAULTS = {
    "f0": 2.45e9, "Rs": 50.0, "VDD": 1.2, "P_max": 1e-3,
    "gain_dB": 20.0,          # design target (spec 15 dB + margin), Vout/(Vs/2)
    "C_next": 100e-15,        # next-stage input (spec load)
    "C_par_L": 0.0,           # inductor parasitic at the tank node (from its model if geometry given)
    "Q_L": 6.0,               # on-chip tank inductor Q (geometry model gives it when drawn)
    "Q_Lg": 40.0,             # 0402 wire-wound off-chip Lg
    "gamma": 1.0,             # channel noise factor for short channels at moderate inversion
    "Rb": 40e3, "Cb": 1e-12,  # LNA Design, section IV step 7 uses 10 kOhm; 4x cuts its shunt
                              # noise current at the high-impedance gate node by 4 (sim: 10k
                              # cost ~0.3 dB NF)
    "bias_ratio": 5.0,        # MB and its current at 1/5 of M1 (LNA Design, section IV step 7)
}
CONTRACT_KEYS = ("f0", "Rs", "gm", "Cgs", "Ls", "Ld")


def w0(f0: float) -> float:
    return 2 * math.pi * f0


# --- CS-LD: LNA Design, section IV steps 2-7 ----------------------------------------
def step2_rin_fet(gm: float, Cgs: float, Ls: float) -> dict:
    """Rin looking into the FET alone: Rin = wT*Ls, wT = gm/Cgs (rad/s)."""
    wT = gm / Cgs
    return {"wT": wT, "fT_eff": wT / (2 * math.pi), "Rin_fet": wT * Ls}


def step2_c_pad(gm: float, Cgs: float, Ls: float, Rs: float) -> dict:
    """Extra gate-source capacitance for Rin = Rs: C_pad = (gm*Ls - Rs*Cgs)/Rs."""
    c_pad = (gm * Ls - Rs * Cgs) / Rs
    if c_pad < 0:
        raise OltaError(f"Rin_fet = {gm * Ls / Cgs:.1f} ohm < Rs: increase Ls or gm/Cgs (fT)")
    return {"C_pad": c_pad, "Cg_total": Cgs + c_pad}


def step3_lg(f0: float, Cg_total: float, Ls: float) -> dict:
    """Gate inductor resonating the input: Lg = 1/(w0^2 Cg_total) - Ls."""
    lg = 1 / (w0(f0) ** 2 * Cg_total) - Ls
    if lg <= 0:
        raise OltaError("Lg <= 0: Ls alone over-resonates Cg_total")
    return {"Lg": lg, "Q_in": 1 / (w0(f0) * Cg_total * 2 * 50.0)}


def step5_tank(f0: float, Ld: float, C_fixed: float) -> dict:
    """Tank capacitance for resonance at f0; Cd = Cd_total - fixed drain capacitance."""
    cd_total = 1 / (w0(f0) ** 2 * Ld)
    return {"Cd_total": cd_total, "Cd": cd_total - C_fixed}


def step6_rd(f0: float, Rs: float, wT: float, gain_dB: float, Ld: float, Q_L: float,
             Cd_total: float) -> dict:
    """Tank resistance for the gain. At match, Gm = wT/(2 w0 Rs) (Vout/Vs); our gain is
    Vout/(Vs/2), so Rp = A*w0*Rs/wT. Rd is the extra shunt R beside the inductor's own
    loss Rp_L = Q_L*w0*Ld (None if the inductor alone is already lossier than Rp)."""
    A = 10 ** (gain_dB / 20)
    rp_need = A * w0(f0) * Rs / wT
    rp_L = Q_L * w0(f0) * Ld
    rd = 1 / (1 / rp_need - 1 / rp_L) if rp_L > rp_need else None
    rp = rp_need if rd else rp_L
    q_tank = rp * math.sqrt(Cd_total / Ld)
    return {"Rd_total_needed": rp_need, "Rp_L": rp_L, "Rd": rd, "Rp": rp, "Q_tank": q_tank,
            "BW_3dB": f0 / q_tank, "gain_hand_dB": 20 * math.log10(rp * wT / (w0(f0) * Rs))}


def step7_bias(W1: float, I1: float, ratio: float, Rb: float, Cb: float) -> dict:
    """Bias diode MB and its current at 1/ratio of M1; Rb isolates, Cb bypasses Rb's noise."""
    return {"W_B": W1 / ratio, "I_B": I1 / ratio, "Rb": Rb, "Cb": Cb,
            "f_Rb_Cb": 1 / (2 * math.pi * Rb * Cb)}


def cs_ld_noise(f0, Rs, gm, wT, Lg, Q_Lg, R_Ls, gamma) -> dict:
    """Shaeffer-Lee estimate without induced gate noise: F = 1 + (R_Lg + R_Ls)/Rs + gamma gm Rs (w0/wT)^2."""
    r_lg = w0(f0) * Lg / Q_Lg
    F = 1 + (r_lg + R_Ls) / Rs + gamma * gm * Rs * (w0(f0) / wT) ** 2
    return {"R_Lg": r_lg, "F_hand": F, "NF_hand_dB": 10 * math.log10(F)}


# --- step 1: device from the gm/ID table ---------------------------------------------
def step1_device(table, I_d: float, dev: str, L_um: float, wf_um: float, vds: float,
                 W_max: float, corner: str = "tt") -> dict:
    """LNA Design, section IV step 1 b-c, at a fixed current: widen the device (lower ID/W)
    while gm still grows; keep the narrowest W that reaches 90 % of the best gm up to W_max
    (more width buys little gm and costs Cgs). Returns W, gm, Cgs (= Cgg incl. overlap),
    VGS, fT."""
    c = table.curve(dev=dev, corner=corner, L_um=L_um, wf_um=wf_um, vds=vds)
    on = c["vgs"] > 0.15
    id_w, gmid = c["id_w"][on], c["gm_id"][on]
    W = np.geomspace(I_d / id_w.max(), W_max, 200)
    gm = I_d * np.interp(I_d / W, id_w, gmid)            # id_w rises with VGS
    pick = int(np.argmax(gm >= 0.9 * gm.max()))
    Wp = float(W[pick])
    at = table.at_gm_id(float(gm[pick] / I_d), dev=dev, corner=corner, L_um=L_um, wf_um=wf_um, vds=vds)
    return {"W": Wp, "I_d": I_d, "gm": float(gm[pick]), "gm_id": float(gm[pick] / I_d),
            "Cgs": at["cgg_tot_w"] * Wp, "Cdd": at["cdd_tot_w"] * Wp, "Cgd": at["cgdol_w"] * Wp,
            "gds": at["gds_w"] * Wp, "VGS": at["vgs"], "fT": at["fT"], "VDSAT": at["vdss"],
            "W_sweep": W.tolist(), "gm_sweep": gm.tolist()}


# --- whole-topology drivers ----------------------------------------------------------
def provenance(block: str) -> dict:
    """What a block's hand sizing was computed from: its design inputs (design.yaml) and the
    kit and simulator behind the gm/ID table."""
    import hashlib
    from .flow import kit_digest
    from .netlist import block_dir
    return {"design": hashlib.sha256((block_dir(block) / "design.yaml").read_bytes()).hexdigest(),
            "kit": kit_digest()}


def load_input(path: Path) -> dict:
    try:
        data = yaml.safe_load(Path(path).read_text()) or {}
    except FileNotFoundError:
        raise OltaError(f"input file {path} not found")
    except yaml.YAMLError as e:
        raise OltaError(f"input file {path}: not valid YAML ({str(e).splitlines()[0]})")
    if not isinstance(data, dict):
        raise OltaError(f"input file {path}: expected a mapping of design keys")
    for k, v in list(data.items()):
        if isinstance(v, str):      # YAML 1.1 reads 2.45e9 (no sign in the exponent) as a string
            try:
                data[k] = v = float(v)
            except ValueError:
                pass
        if isinstance(v, (int, float)) and k in ("f0", "Rs", "gm", "Cgs", "Ls", "Ld", "Lg") and v <= 0:
            raise OltaError(f"input {k} must be positive, got {v}")
    return data


def _with_defaults(d: dict) -> tuple[dict, list[str]]:
    used = [k for k in DEFAULTS if k not in d]
    return {**DEFAULTS, **d}, used


def tank_inductor(geom: dict, f0: float) -> dict:
    """Ld, Q and node capacitance of the drawn spiral (olta.passives model)."""
    from .passives import geometry_of, spiral_model
    g = geometry_of(geom)
    m = spiral_model(g, f0)
    return {"Ld": m.L, "Q_L": m.q_at(f0), "C_par_L": m.Cox + m.Cs, "Rs_L": m.Rs}


def size_cs_ld(d: dict, table=None) -> dict:
    """LNA Design, section IV steps 1-7, for the cascoded CS-LD LNA; returns every step's
    figures."""
    d = dict(d)
    if "LD" in d:
        d |= tank_inductor(d["LD"], d.get("f0", DEFAULTS["f0"]))
    p, defaulted = _with_defaults(d)
    out = {"topology": "cs_ld", "defaults_used": {k: DEFAULTS[k] for k in defaulted}}
    if "gm" in p and "Cgs" in p:
        missing = [k for k in ("Ls", "Ld") if k not in p]
        if missing:
            raise OltaError(f"cs-ld input misses key(s): {', '.join(missing)}")
        dev = {"gm": p["gm"], "Cgs": p["Cgs"], "source": "input"}
    else:
        missing = [k for k in ("I_d", "Ls", "Ld") if k not in p]
        if missing:
            raise OltaError(f"cs-ld input misses key(s): {', '.join(missing)} (or give gm and Cgs)")
        if table is None:
            raise OltaError("cs-ld: no gm and Cgs given and no gm/ID table available")
        dev = step1_device(table, p["I_d"], "nmos", p.get("L_um", 0.13), p.get("wf_um", 2.0),
                           p.get("VDS", 0.6), p.get("W_max", 200e-6))
        dev["source"] = "gm/ID table (tt, 27 C)"
        if dev["I_d"] * (1 + 1 / p["bias_ratio"]) > 0.75 * p["P_max"] / p["VDD"]:
            raise OltaError("M1 plus bias current exceeds 3/4 of the power budget "
                            "(LNA Design, section IV step 1b)")
    out["step1"] = {k: v for k, v in dev.items() if not k.endswith("_sweep")}
    gm, Cgs, Ls, Rs, f0 = dev["gm"], dev["Cgs"], p["Ls"], p["Rs"], p["f0"]
    s2 = step2_rin_fet(gm, Cgs, Ls) | step2_c_pad(gm, Cgs, Ls, Rs)
    s3 = step3_lg(f0, s2["Cg_total"], Ls)
    c_fixed = p["C_next"] + p["C_par_L"] + dev.get("Cdd", 0.0) + dev.get("Cgd", 0.0)
    s5 = step5_tank(f0, p["Ld"], c_fixed) | {"C_fixed": c_fixed}
    wT_eff = gm / s2["Cg_total"]
    s6 = step6_rd(f0, Rs, wT_eff, p["gain_dB"], p["Ld"], p["Q_L"], s5["Cd_total"])
    cascode = "W2 = W1, L2 = L1 (LNA Design, section IV step 4)"
    out |= {"step2": s2, "step3": s3, "step4": {"cascode": cascode},
            "step5": s5, "step6": s6,
            "noise": cs_ld_noise(f0, Rs, gm, wT_eff, s3["Lg"], p["Q_Lg"], p.get("R_Ls", 0.0), p["gamma"])}
    if "W" in dev:
        out["step7"] = step7_bias(dev["W"], dev["I_d"], p["bias_ratio"], p["Rb"], p["Cb"])
        out["power"] = {"I_total": dev["I_d"] * (1 + 1 / p["bias_ratio"] * (1 + 1 / p["bias_ratio"])),
                        "P": p["VDD"] * dev["I_d"] * (1 + 1 / p["bias_ratio"] * (1 + 1 / p["bias_ratio"]))}
    # the contract's flat keys
    out |= {"Rin_fet": s2["Rin_fet"], "wT": s2["wT"], "C_pad": s2["C_pad"],
            "Cg_total": s2["Cg_total"], "Lg": s3["Lg"], "Cd_total": s5["Cd_total"]}
    return out


def cr_lm_stage(gmn, gmp, gds, C_out, Rf, f0, G_tank: float = 0.0, vgs_ratio: float = 1.0) -> dict:
    """Complementary stage: Gm = gmn*vgs_ratio + gmp into Zout = (1/(gds + 1/Rf + G_tank)) || C_out.
    vgs_ratio = |v_gs/v_in| of the degenerated nmos (1 without Ls). With the output tank
    resonated at f0, C_out is cancelled (pass 0) and G_tank = 1/Rp."""
    gm = gmn * vgs_ratio + gmp
    gds = gds + G_tank
    y_out = gds + 1 / Rf + 1j * w0(f0) * C_out
    A = gm / abs(y_out)
    return {"gm_tot": gm, "R_out": 1 / (gds + 1 / Rf), "Zout_mag": 1 / abs(y_out), "A_stage": A}


def cr_lm_tank(geom: dict, f0: float, C_out: float, series_ratio: float = 3.0) -> dict:
    """Output tank, LNA Design section IV step 5 applied to CR-LM: spiral LO resonated at f0
    by CO across it. LO returns to an RF ground CX (the output keeps its self-biased DC
    level); the series resonance LO-CX sits at f0/series_ratio, so
    CX = series_ratio^2 * (C_out + CO), and below it CX's reactance keeps the gain under the
    in-band gain."""
    ind = tank_inductor(geom, f0)
    t = step5_tank(f0, ind["Ld"], C_out + ind["C_par_L"])
    return {"Lo": ind["Ld"], "Q_L": ind["Q_L"], "Co_total": t["Cd_total"], "Co": t["Cd"],
            "Cx": series_ratio ** 2 * t["Cd_total"], "f_series": f0 / series_ratio}


def cr_lm_degenerated_gate(gm: float, Cgs: float, Ls: float, R_Ls: float, f0: float) -> dict:
    """The input nmos with inductive source degeneration, seen at its gate (LNA Design,
    section IV step 2: Rin = wT*Ls, here without a 50 ohm target):
    Z = 1/(jw Cgs) + jw Ls + R_Ls + gm Ls/Cgs. Its real part gm*Ls/Cgs is made without noise
    and without a path from the output (unlike the feedback term (1+A)/Rf). Returns the
    admittance's parallel form (G in S, C in F) and |v_gs/v_in|, by which the degeneration
    lowers the nmos's effective gm."""
    w = w0(f0)
    z = 1 / (1j * w * Cgs) + 1j * w * Ls + R_Ls + gm * Ls / Cgs
    y = 1 / z
    return {"Z_gate": z, "G": y.real, "C": y.imag / w, "R_series": z.real,
            "vgs_ratio": abs(1 / (1j * w * Cgs)) / abs(z)}


def cr_lm_ls_best(gm: float, Cgs: float, f0: float) -> dict:
    """Ls that gives the degenerated gate its largest real admittance. With R = wT Ls and
    X = 1/(w Cgs) - w Ls, dG/dLs = 0 at Ls = 1/(w Cgs sqrt(wT^2 + w^2)), where
    G = wT Ls / (2 X0 (X0 - w Ls)), X0 = 1/(w Cgs): about w Cgs/2 when wT >> w. More G from
    this branch needs a wider device (more Cgs), not more Ls."""
    w, wT = w0(f0), gm / Cgs
    x0 = 1 / (w * Cgs)
    ls = x0 / math.hypot(wT, w)
    return {"Ls_best": ls, "G_max": wT * ls / (2 * x0 * (x0 - w * ls))}


def cr_lm_feedback_rin(Rf: float, A: float) -> float:
    """Real input resistance of the shunt-feedback stage: R_high ~ Rf / (1 + A) (Miller)."""
    return Rf / (1 + A)


def cr_lm_lmatch(f0: float, Rs: float, R_high: float) -> dict:
    """Low-pass L-match (series Lg from the 50 ohm side, shunt C at the gate):
    Q = sqrt(R_high/Rs - 1), C_total = Q/(w0 R_high), Lg = Q Rs / w0; voltage boost sqrt(R_high/Rs)."""
    if R_high <= Rs:
        raise OltaError(f"L-match needs R_high > Rs (got {R_high:.1f} ohm)")
    Q = math.sqrt(R_high / Rs - 1)
    return {"Q_match": Q, "C_total": Q / (w0(f0) * R_high), "Lg": Q * Rs / w0(f0),
            "boost": math.sqrt(R_high / Rs), "BW_match": f0 * 2 / Q}


def cr_lm_r_high(f0: float, Rs: float, C_total: float) -> float:
    """Gate-side resistance whose L-match needs exactly C_total: sqrt(R/Rs - 1)/(w0 R) = C_total
    (the devices' Cgs plus the shunt MIM kept for tuning)."""
    from scipy.optimize import brentq
    f = lambda R: math.sqrt(R / Rs - 1) / (w0(f0) * R) - C_total
    if f(2 * Rs) < 0:
        raise OltaError(f"device input capacitance {C_total*1e15:.0f} fF too large for an L-match at f0")
    return brentq(f, 2 * Rs, 1e6)


def cr_lm_noise(Rs, R_high, Rf, gm_tot, A, R_Lg, gamma) -> dict:
    """Shunt-feedback estimate at the gate (source transformed to R_high):
    F = 1 + R_Lg/Rs + (R_high/Rf)((1+A)/A)^2 + gamma/(gm_tot R_high)((1+R_high/Rf)... first order)."""
    F = 1 + R_Lg / Rs + (R_high / Rf) * ((1 + A) / A) ** 2 + gamma / (gm_tot * R_high) * (1 + R_high / Rf) ** 2
    return {"F_hand": F, "NF_hand_dB": 10 * math.log10(F)}


def _cr_lm_devices(p: dict, table) -> tuple[dict, dict]:
    """Step 1 for both devices: from the gm/ID table, or the pair's gm and Cgs given directly
    (split equally between nmos and pmos)."""
    if "gm" in p and "Cgs" in p:
        n = {"gm": p["gm"] / 2, "Cgs": p["Cgs"] / 2, "Cdd": p.get("Cdd", 0.0) / 2, "gds": p.get("gds", 0.0) / 2}
        return n, dict(n)
    if "I_d" not in p or table is None:
        raise OltaError("cr-lm input misses I_d (or gm and Cgs), or no gm/ID table")
    n = step1_device(table, p["I_d"], "nmos", p.get("L_um", 0.13), p.get("wf_um", 2.0),
                     p.get("VDS", 0.6), p.get("W_max", 200e-6))
    pm = step1_device(table, p["I_d"], "pmos", p.get("Lp_um", 0.13), p.get("wf_um", 2.0),
                      p.get("VDS", 0.6), p.get("Wp_max", 300e-6))
    return n, pm


def size_cr_lm(d: dict, table=None) -> dict:
    """CR-LM from first principles. Without source degeneration (no LS geometry or Ls_n in
    the input) Rf alone sets R_high = Rf/(1+A). With it, the input's real part is the
    degenerated nmos's G (noiseless, no reverse path) plus the feedback's (1+A)/Rf, and Rf
    supplies only what the degeneration does not reach of the target R_in; the L-match
    (off-chip Lg, on-chip Csh) then brings R_in to Rs."""
    p, defaulted = _with_defaults(d)
    out = {"topology": "cr_lm", "defaults_used": {k: DEFAULTS[k] for k in defaulted}}
    n, pm = _cr_lm_devices(p, table)
    out["step1_n"] = {k: v for k, v in n.items() if not k.endswith("_sweep")}
    out["step1_p"] = {k: v for k, v in pm.items() if not k.endswith("_sweep")}
    f0, Rs = p["f0"], p["Rs"]
    C_out = p["C_next"] + n["Cdd"] + pm["Cdd"] + n.get("Cgd", 0) + pm.get("Cgd", 0)
    G_tank, C_load = 0.0, C_out
    if "LO" in p:
        out["tank"] = t = cr_lm_tank(p["LO"], f0, C_out)
        out |= {"Lo": t["Lo"], "Co_total": t["Co_total"]}
        G_tank, C_load = 1 / (t["Q_L"] * w0(f0) * t["Lo"]), 0.0    # resonated: Rp = Q w0 Lo
    gate = {"G": 0.0, "C": n["Cgs"], "vgs_ratio": 1.0}
    if "LS" in p or "Ls_n" in p:
        ls = tank_inductor(p["LS"], f0) if "LS" in p else {"Ld": p["Ls_n"], "Rs_L": 0.0}
        gate = cr_lm_degenerated_gate(n["gm"], n["Cgs"], ls["Ld"], ls["Rs_L"], f0)
        out["degeneration"] = {"Ls": ls["Ld"], "R_Ls": ls["Rs_L"], **cr_lm_ls_best(n["gm"], n["Cgs"], f0),
                               **{k: v for k, v in gate.items() if k != "Z_gate"},
                               "Rp_gate": 1 / gate["G"] if gate["G"] > 0 else float("inf")}
    C_in = gate["C"] + pm["Cgs"]                  # Mp's gate through Cc (>> Cgs_p)
    R_high = p.get("R_in") or cr_lm_r_high(f0, Rs, C_in * (1 + p.get("C_sh_ratio", 1.0)))
    G_f = 1 / R_high - gate["G"]                  # what the feedback must add
    if G_f <= 0:
        raise OltaError(f"the degeneration alone gives R_in = {1 / gate['G']:.0f} ohm < target {R_high:.0f} ohm: "
                        "less Ls or a narrower input device")
    Rf = 1 / G_f
    for _ in range(50):          # Rf = (1 + A)/G_f, with A loaded by Rf itself (from A = 0)
        st = cr_lm_stage(n["gm"], pm["gm"], n["gds"] + pm["gds"], C_load, Rf, f0, G_tank, gate["vgs_ratio"])
        Rf = (1 + st["A_stage"]) / G_f
    st["Rf"] = Rf
    lm = cr_lm_lmatch(f0, Rs, R_high)
    c_pad = _pad_c() if "LS" in p else 0.0
    lm |= {"C_in_devices": C_in, "C_pad": c_pad, "C_sh": lm["C_total"] - C_in - c_pad}
    gain = lm["boost"] * st["A_stage"]
    r_lg = w0(f0) * lm["Lg"] / p["Q_Lg"]
    out |= {"stage": st, "R_high": R_high, "lmatch": lm, "Lg": lm["Lg"],
            "gain_hand_dB": 20 * math.log10(gain),
            "noise": cr_lm_noise(Rs, R_high, st["Rf"], st["gm_tot"], st["A_stage"], r_lg, p["gamma"])}
    if "W" in n:
        out["bias"] = step7_bias(n["W"], n["I_d"], p["bias_ratio"], p["Rb"], p["Cb"])
        i_tot = n["I_d"] * (1 + 1 / p["bias_ratio"] * (1 + 1 / p["bias_ratio"])) + p.get("I_cas", 0.0)
        out["power"] = {"I_total": i_tot, "P": p["VDD"] * i_tot}
    return out


def _pad_c() -> float:
    """The bench's RF pad capacitance (olta.passives.pad_model): part of the shunt C at the gate."""
    from .passives import pad_model
    return pad_model()["C"]


SIZERS = {"cs-ld": size_cs_ld, "cs_ld": size_cs_ld, "cr-lm": size_cr_lm, "cr_lm": size_cr_lm}


def size(topology: str, d: dict, table=None) -> dict:
    if topology not in SIZERS:
        raise OltaError(f"unknown topology '{topology}' (cs-ld or cr-lm)")
    return SIZERS[topology](d, table)
