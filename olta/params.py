"""From the hand sizing to each block's params.yaml (the sizes of the one source).

Every entry keeps the hand value; a value changed by simulation tuning keeps its
`value` and the `reason` written beside it, and is not overwritten by re-sizing.
"""
import math
from pathlib import Path

import yaml

from .netlist import block_dir

GRID = 10e-9                 # m: sizes snap to 10 nm so that centred shapes stay on the 5 nm grid
C_MIM_AREA = 1.5e-15 / 1e-12  # F/m^2, cap_cmim CJ (cornerCAP.lib cap_typ: cap_carea)
C_MIM_PERIM = 40e-18 / 1e-6   # F/m, cmim_core CJSW
RSH_RPPD = 260.0             # ohm/sq, cornerRES.lib res_typ rsh_rppd
RZ_RPPD = 35e-6              # ohm*m, rppd contact resistance rzspec (per end: rzspec/w)
RPPD_W = 0.5e-6              # m


def snap(x: float, g: float = GRID) -> float:
    return round(round(x / g) * g, 12)


def mim_side(C: float, m_max_side: float = 30e-6) -> tuple[float, int]:
    """Square cap_cmim side (m) and multiplier m for capacitance C (F)."""
    m = 1
    while True:
        a, b = C_MIM_AREA, 4 * C_MIM_PERIM
        s = (-b + math.sqrt(b * b + 4 * a * C / m)) / (2 * a)
        if s <= m_max_side:
            return max(snap(s), 1e-6), m
        m += 1


def rppd_length(R: float, w: float = RPPD_W) -> float:
    """rppd body length for R: R = rsh*l/w + 2*rzspec/w."""
    return snap(max((R - 2 * RZ_RPPD / w) * w / RSH_RPPD, 0.5e-6))


def _split(W: float, wf: float, ng_max: int) -> tuple[float, int, int]:
    fingers = max(1, round(W / wf))
    m = math.ceil(fingers / ng_max)
    ng = math.ceil(fingers / m)
    return snap(ng * wf), ng, m


def bias_common(hand: dict, bias: dict, wf: float) -> None:
    """LNA Design, section IV step 7: bias diode MB (split like M1), Rb and Cb."""
    wb, ngb, mb = _split(bias["W_B"], wf, 10)
    hand |= {"MB_W": wb, "MB_NG": ngb, "MB_M": mb,
             "RB_W": RPPD_W, "RB_L": rppd_length(bias["Rb"]), "RB_B": 0}
    hand["CB_W"], _ = mim_side(bias["Cb"])


def _bank_centre(lna: str) -> float:
    """C (F) the tank bank adds at its centre code (olta.sizing_bank.centre_c): the fixed tank C
    is lowered by it, so the trim's code moves f0 both ways from the centre code."""
    from . import sizing_bank
    return sizing_bank.centre_c(sizing_bank.bank_of(lna))


def cs_ld_params(r: dict, d: dict) -> dict:
    wf = d.get("wf_um", 2.0) * 1e-6
    w1, ng1, m1 = _split(r["step1"]["W"], wf, d.get("ng_max", 10))
    h = {"M1_W": w1, "M1_L": d.get("L_um", 0.13) * 1e-6, "M1_NG": ng1, "M1_M": m1}
    bias_common(h, r["step7"], wf)
    h["CEX_W"], _ = mim_side(r["C_pad"])
    h |= {f"LD_{k}": float(v) for k, v in d["LD"].items()}
    h["CD_W"], h["CD_M"] = mim_side(max(r["step5"]["Cd"] - _bank_centre("cs_ld"), 10e-15))
    h["CDEC_W"], h["CDEC_M"] = mim_side(4e-12)
    return h


def cr_lm_params(r: dict, d: dict) -> dict:
    wf = d.get("wf_um", 2.0) * 1e-6
    ng_max = d.get("ng_max", 10)
    wn, ngn, mn = _split(r["step1_n"]["W"], wf, ng_max)
    wp, ngp, mp = _split(r["step1_p"]["W"], wf, ng_max)
    h = {"MN_W": wn, "MN_L": d.get("L_um", 0.13) * 1e-6, "MN_NG": ngn, "MN_M": mn,
         "MP_W": wp, "MP_L": d.get("Lp_um", 0.13) * 1e-6, "MP_NG": ngp, "MP_M": mp}
    bias_common(h, r["bias"], wf)
    h["CSH_W"], _ = mim_side(max(r["lmatch"]["C_sh"], 10e-15))
    h["CC_W"], h["CC_M"] = mim_side(2e-12)   # coupling to Mp gate: >> Cgs_p
    h |= {"RF_W": RPPD_W, "RF_L": rppd_length(r["stage"]["Rf"]), "RF_B": 0}
    if "LS" in d:                            # source-degeneration spiral
        h |= {f"LS_{k}": float(v) for k, v in d["LS"].items()}
    # cascode gates: level shifts set VDS of Mn and VSD of Mp (tracking, not VDD-ratioed).
    # Vcn = V(ib) + I_cas*Rsn, I_cas from MPT, one unit of the bias mirror's reference (so
    # the 1:5 mirror itself drives the MB diode, ~0.5 V, inside its compliance at every corner)
    i_b = r["bias"]["I_B"]
    mu = load_mirror_unit()
    h |= {"MPT_W": mu["MU_W"], "MPT_L": mu["MU_L"], "MPT_NG": int(mu["MU_NG"]),
          "RSN_W": RPPD_W, "RSN_L": rppd_length(d.get("V_shift_n", 0.3) / d["I_cas"]),
          "MBS_W": wf, "MBS_NG": 1,                      # one finger: I = I_B * wf / W_B
          "RSP_W": RPPD_W,
          "RSP_L": rppd_length(d.get("V_shift_p", 0.25) / (i_b * wf / h["MB_W"] / h["MB_M"]))}
    # cascode gate bypass: 16 ohm at f0 against the cascodes' Cgd (~15 fF), or the gate node
    # carries the output back towards the input (S12 rose to -29 dB at ff/85 C with 1 pF)
    h["CG_W"], h["CG_M"] = mim_side(4e-12)
    if "tank" in r:
        h |= {f"LO_{k}": float(v) for k, v in d["LO"].items()}
        h["CO_W"], h["CO_M"] = mim_side(max(r["tank"]["Co"] - _bank_centre("cr_lm"), 10e-15))
        h["CX_W"], h["CX_M"] = mim_side(r["tank"]["Cx"])
    h["CDEC_W"], h["CDEC_M"] = mim_side(4e-12)
    return h


def load_mirror_unit() -> dict:
    """The bias mirror's unit pmos sizes (MU_W, MU_L, MU_NG) in use."""
    from .netlist import load_params
    return load_params("bias_mirror")


def write(block: str, hand: dict, path: Path | None = None) -> Path:
    """Merge hand values into params.yaml, keeping tuned values that carry a reason."""
    path = path or block_dir(block) / "params.yaml"
    old = yaml.safe_load(path.read_text()) if path.is_file() else {}
    new = {}
    for k, v in hand.items():
        v = int(v) if float(v).is_integer() and abs(v) >= 1 else float(v)
        e = {"hand": v, "value": v}
        o = (old or {}).get(k)
        if isinstance(o, dict) and o.get("reason"):
            e = {"hand": v, "value": o["value"], "reason": o["reason"]}
        new[k] = e
    for k, o in (old or {}).items():       # hand-set entries not produced by sizing (e.g. mirror)
        new.setdefault(k, o)
    path.write_text("# generated by `olta size` (hand values) and tuning (value + reason)\n"
                    + yaml.safe_dump(new, sort_keys=False))
    return path
