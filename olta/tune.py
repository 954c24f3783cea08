"""Simulation tuning of the hand sizes (LNA Design, section V: 'minor parametric optimization').

Nelder-Mead in log space over a few named knobs per block, holding the worst of the
CI corners to targets with margin beyond the spec. Tuned values are written to
params.yaml with the hand value and the reason beside them.
"""
import math

import numpy as np
from scipy.optimize import minimize

from . import params as P
from .benches import Setup, gain_noise, sp
from .netlist import load_params
from .pdk import CI_CORNERS, Corner
from .spice import parallel
from .verify.pexnet import resize

# the tank C (CD, CO) is no knob: f0 is the trim's, every die at its own code (olta.trim), and the
# fixed tank C is the hand value that centres the bank's codes (olta.params._bank_centre)
KNOBS = {"cs_ld": ("LG_OFF", "CEX_W"),
         "cr_lm": ("LG_OFF", "CSH_W", "RF_L")}
TARGETS = {"S11_max_dB": -14.0, "gain_min_dB": 18.0, "NF_max_dB": 3.3, "S12_max_dB": -33.0}
# CR-LM: Rf sets both the input match (R_high = Rf/(1+A), hence the L-match Q and its
# bandwidth) and the reverse path out->Rf->gp->Cc->rfin, so S11 and S12 trade against each
# other; the targets ask 3 dB (S11) and 2.5 dB (S12) beyond the limits instead of 4 and 3 dB
BLOCK_TARGETS = {"cr_lm": TARGETS | {"S11_max_dB": -13.0, "S12_max_dB": -32.5, "NF_max_dB": 3.5}}
# the 2-port sp run only where S12 is near its limit: CR-LM (Rf and the cascodes' Cgd);
# CS-LD's S12 sits ~7 dB inside it at every corner and view (-37 dB vs -30 dB)
SP_IN_TUNE = {"cr_lm"}
# CR-LM's reverse isolation is worst hot and fast (ff/85 C/1.32 V, outside the CI set), and its
# f0 is lowest (and IIP3 worst) slow, cold and at low supply (ss/-40 C/1.08 V): both corners join
# its tuning set
TUNE_EXTRA = {"cr_lm": (Corner("ff", 85.0, 1.32), Corner("ss", -40.0, 1.08))}


def figures(block: str, over: dict, corner, ext: str | None = None, tag: str = "tune") -> dict:
    """Gain/noise and sp figures at one corner; `ext`: the drawn extracted netlist, resized
    to `over` (olta.verify.pexnet.resize), else the schematic."""
    dut = resize(ext, block, over) if ext else None
    s = Setup(block, corner, overrides={block: over}, dut_netlist=dut, tag=f"{tag}_ext" if ext else tag)
    g = gain_noise(s)
    if block not in SP_IN_TUNE:
        return g
    q = sp(s)
    return g | q | {"curves": g["curves"] | {"sp": q["curves"]}}


def cost_of(r: dict, block: str = "cs_ld") -> float:
    T = BLOCK_TARGETS.get(block, TARGETS)
    c = max(0, r["S11_max_dB"] - T["S11_max_dB"]) ** 2
    c += max(0, T["gain_min_dB"] - r["gain_min_dB"]) ** 2
    c += 4 * max(0, r["NF_max_dB"] - T["NF_max_dB"]) ** 2
    if "S12_max_dB" in r:
        c += max(0, r["S12_max_dB"] - T["S12_max_dB"]) ** 2
    c += 0.01 * max(0, r["gain_peak_dB"] - 24) ** 2     # no gain beyond need: linearity
    return c


def tune(block: str, jobs: int = 3, maxiter: int = 80, corners=None,
         views: tuple[str, ...] = ("schematic",), start: dict | None = None) -> dict:
    """views: 'schematic' and/or 'extracted' (the current layout's extraction, passives
    resized per step); the cost is the worst over views x corners, so one size set is
    chosen for the schematic and the layout together. start: knob values to start from
    (default: params.yaml, which is also what the extracted layout was drawn with)."""
    corners = corners or (*CI_CORNERS, *TUNE_EXTRA.get(block, ()))
    ext = extracted_netlist(block) if "extracted" in views else None
    cases = [(c, ext if v == "extracted" else None) for v in views for c in corners]
    knobs = KNOBS[block]
    base = load_params(block)
    x0 = np.log([(start or {}).get(k, base[k]) for k in knobs])

    n = [0]

    def cost(x):
        over = {k: bounded(k, float(math.exp(v))) for k, v in zip(knobs, x)}
        rs = parallel(lambda ce: figures(block, over, *ce), cases, jobs, progress=False)
        c = max(cost_of(r, block) for r in rs)
        n[0] += 1
        print(f"tune {block} #{n[0]}: cost {c:.3f} " + " ".join(f"{k}={v:.4g}" for k, v in over.items()), flush=True)
        return c

    res = minimize(cost, x0, method="Nelder-Mead",
                   options={"maxiter": maxiter, "xatol": 0.01, "fatol": 1e-3, "initial_simplex":
                            np.vstack([x0] + [x0 + 0.25 * np.eye(len(x0))[i] for i in range(len(x0))])})
    best = {k: bounded(k, float(math.exp(v))) for k, v in zip(knobs, res.x)}
    return {"values": best, "cost": float(res.fun), "evals": int(res.nfev), "views": list(views)}


def extracted_netlist(block: str) -> str:
    from .flow import extracted_netlist as ext
    return ext(block)


def bounded(knob: str, v: float) -> float:
    """Snapped to the grid (Lg to 1 pH); a MIM side kept at or above the kit's minimum (MIM.a)."""
    if knob.startswith("LG"):
        return P.snap(v, 1e-12)
    if knob.startswith("C") and knob.endswith("_W"):
        from .layout.layers import rule
        v = max(v, rule("Mim_a") * 1e-6)
    return P.snap(v, P.GRID)


def record(block: str, values: dict, reason: str) -> None:
    """Write tuned values into params.yaml beside their hand values, with the reason."""
    import yaml
    from .netlist import block_dir
    path = block_dir(block) / "params.yaml"
    data = yaml.safe_load(path.read_text())
    for k, v in values.items():
        v = P.snap(v, 1e-12 if k.startswith("LG") else P.GRID)
        data[k] = {"hand": data[k]["hand"], "value": v, "reason": reason}
    path.write_text("# generated by `olta size` (hand values) and tuning (value + reason)\n"
                    + yaml.safe_dump(data, sort_keys=False))
