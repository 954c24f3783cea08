"""Hand sizing of a tank bank (SI units): what the LNA's tank needs of it, then its cells.

A bank block (blocks/tank_bank_<lna>/) trims its LNA's f0 once per die. Its design inputs
(design.yaml) are the LNA's tank spiral and the f0 spreads one code must cover; from them:
  1. the tank: L of the spiral (olta.passives), and the tank C at the centre code, C_c, for
     a centre-code f0 f_c placed so that the spreads below and above the target are covered
     equally (f_c = f_t + (down - up)/2);
  2. the range: a die whose centre-code f0 is f_n needs C_c (f_n/f_t)^2, so the bank must
     span (r_hi - r_lo) C_c with r = ((f_c +- spread)/f_t)^2, plus `spare_lsb` steps at each
     end, held at the MIM's fast corner (cornerCAP bcs: every MIM `mim_tol` smaller); the
     cells are sized for `range_margin` more at tt, for the layout's C on the switch nodes;
  3. the largest step: f0 lands within half a step of f_t at 27 C/1.2 V and then drifts by
     up to drift_MHz over temperature and supply, so a step of at most
     2 (band/2 - edge_margin - drift) keeps f0 edge_margin inside the band; in C, at the
     smallest trimmed tank C, r_lo C_c;
  4. the switch: Ron W and Coff/W of the kit's nmos at f0 (switch_char, ngspice), its width
     from the unit cell's Q = 1/(w Cu Ron), which the bank's conductance at its centre code,
     w 2^(bits-1) Cu / Q, sets: no more than G_centre_max (the probe of issue 38);
  5. the unit cell: a cell of C Cu in series with its switch node (Coff when off) steps by
     Cu^2/(Cu + Coff); 2^N - 1 steps must give the range;
  6. bits below the MSB: the switch node also carries a fixed C (its rppd, the same for every
     bit), which shrinks a small bit's step per cell; each bit's cell is enlarged so that
     Cu_i^2/(Cu_i + Coff + C_fix/2^i) equals the MSB cell's step.
The values in use come from `equalise` (the same condition on the simulated bank at tt);
each differs from its hand value with that reason in params.yaml.
  7. the extracted bank: the layout adds C to every switch node, part of it per bit (each bit's
     own lines) and part between switch nodes, so the extracted steps per cell differ by bit,
     the bits do not add, and the range falls short of the schematic's. `fit_extracted` (olta
     size bank --extracted) weights the cells for the least DNL of the schematic and the
     extracted bank together and scales them for the range on the extracted netlist of the
     layout drawn now (cell sides
     changed in that netlist in place, olta.verify.pexnet.resize: the wiring stays the drawn
     one) and records each side's factor over its schematic value in extracted_fit.yaml beside
     the block; `size` applies the recorded factors, so `make` keeps them. The layout drawn at
     the new sides holds only once extracted again: its wiring follows the new sides.
"""
import math

from . import OltaError, load_yaml
from .netlist import block_dir, load_params, parse
from .params import C_MIM_AREA, C_MIM_PERIM, mim_side, snap

RPPD_CA = 90e-18 / 1e-12     # F/m^2 per end, resistors_mod.lib rppd cax (area C to bn)
RPPD_CP = 25e-18 / 1e-6      # F/m per end, rppd cpx (perimeter C)
RPPD_LHEAD = 0.86e-6         # m, rppd lhead
EQUALISE_STEPS = 4           # simulated passes of `equalise` (by count)
FIT_STEPS = 6                # simulated passes of `fit_extracted` (by count)
FIT_MARGIN = 0.03            # the extracted range held this far above the range row at every CI
                             # corner: the redrawn wiring follows the new sides (not in the fit)
FIT_FILE = "extracted_fit.yaml"
CELLS = ("CB0_W", "CB1_W", "CB2_W", "CB3_W", "CB4_W", "CU_W")     # cell sides, bit 0 to the MSB
FIXED_POINT_STEPS = 30       # of the unit cell's size against its own switch's Coff (by count)


def design(block: str) -> dict:
    return load_yaml(block_dir(block) / "design.yaml")


def tank(d: dict) -> dict:
    """Step 1: the LNA's tank L (H), the centre-code f0 f_c (Hz) and the tank C there (F)."""
    from .passives import geometry_of, spiral_model
    p = load_params(d["lna"])
    ind = next((x for x in parse(d["lna"]).devices if x.name == d["inductor"]), None)
    if ind is None or ind.kind != "inductor":
        raise OltaError(f"{d['lna']}: no inductor X{d['inductor']}")
    g = geometry_of(ind.params)
    L = spiral_model(g).L
    down, up = spreads(d)
    f_c = d["f_target_GHz"] * 1e9 + (down - up) / 2
    return {"L": L, "f_c": f_c, "C_c": 1 / ((2 * math.pi * f_c) ** 2 * L), "down": down, "up": up}


def spreads(d: dict) -> tuple[float, float]:
    """(down, up) in Hz: the sum of every spread one code must cover, below and above the
    centre-code f0 at tt (corners, process MC at mc_sigmas, the layout's C, the spiral's L
    error as f0 L_error / 2)."""
    s = d["spreads_MHz"]
    f_tt = s["tt_schematic_GHz"] * 1e3
    l_err = f_tt * d["L_error"] / 2
    mc = d["mc_sigmas"] * s["mc_sigma"]
    return (1e6 * (s["corners_down"] + mc + s["layout_down"] + l_err),
            1e6 * (s["corners_up"] + mc + l_err))


def need(d: dict) -> dict:
    """Steps 2-3: the range (F) and the largest step (F) the bank must give at every corner."""
    t = tank(d)
    f_t = d["f_target_GHz"] * 1e9
    r_lo, r_hi = ((t["f_c"] - t["down"]) / f_t) ** 2, ((t["f_c"] + t["up"]) / f_t) ** 2
    steps = 2 ** d["bits"] - 1
    span = (r_hi - r_lo) * t["C_c"] / (1 - 2 * d["spare_lsb"] / steps)
    f_step = 2 * ((d["band_GHz"][1] - d["band_GHz"][0]) * 1e9 / 2 - (d["edge_margin_MHz"] + d["drift_MHz"]) * 1e6)
    return t | {"r_lo": r_lo, "r_hi": r_hi, "range": span,
                "range_tt": span / (1 - d["mim_tol"]) * (1 + d["range_margin"]),
                "f_step_max": f_step, "step_max": f_step / f_t * 2 * r_lo * t["C_c"]}


def switch_char(w: float, l: float, ng: int, vdd: float = 1.2, f: float = 2.45e9) -> dict:
    """Step 4: the kit's nmos as a switch at f (tt, 27 C), drain driven, source and bulk at 0:
    Ron (ohm) with the gate at vdd, Coff (F) with it at 0 V, from Y = i/v at the drain."""
    from .pdk import TT
    from .spice import control_header, read_table, run
    deck = [f"* switch W={w:g}", *TT.lib_lines(), ".temp 27",
            f"Xs d g 0 0 sg13_lv_nmos w={w!r} l={l!r} ng={ng} rfmode=1", "Vd d 0 dc 0 ac 1", "Vg g 0 dc 0",
            ".control", control_header(), "set wr_vecnames", "set wr_singlescale"]
    for tag, vg in (("off", 0.0), ("on", vdd)):
        deck += [f"alter vg dc = {vg!r}", f"ac lin 1 {f!r} {f!r}", f"wrdata y_{tag}.txt real(i(vd)) imag(i(vd))"]
    wd, _ = run("\n".join(deck + [".endc", ".end"]) + "\n", "switch_char", f"w{w * 1e6:g}u")
    y = {k: -complex(*(read_table(wd / f"y_{k}.txt")[c][0] for c in ("real(i(vd))", "imag(i(vd))")))
         for k in ("off", "on")}
    return {"Ron": 1 / y["on"].real, "Coff": y["off"].imag / (2 * math.pi * f)}


def rppd_c(w: float, l: float) -> float:
    """The rppd's C (F) at one end to its bulk (resistors_mod.lib: cax a + cpx p per end)."""
    a, p = 0.5 * (l + RPPD_LHEAD) * w, l + RPPD_LHEAD + w
    return RPPD_CA * a + RPPD_CP * p


def mim_c(side: float) -> float:
    """C (F) of a square cap_cmim of this side (m)."""
    return C_MIM_AREA * side ** 2 + C_MIM_PERIM * 4 * side


def hand(block: str) -> dict:
    """Steps 4-6: the hand sizes {param: value} and the figures behind them."""
    d = design(block)
    n = need(d)
    w0 = 2 * math.pi * d["f_target_GHz"] * 1e9
    l, ng = d["switch"]["L"], d["switch"]["ng"]
    sw = switch_char(1e-6, l, ng)                       # per um of width: Ron W, Coff / W
    ron_w, coff_w = sw["Ron"] * 1e-6, sw["Coff"] / 1e-6
    cells_on = 2 ** (d["bits"] - 1)
    cu = n["range_tt"] / (2 ** d["bits"] - 1)           # first guess, then the series C's loss
    for _ in range(FIXED_POINT_STEPS):
        q = w0 * cells_on * cu / (d["G_centre_max_uS"] * 1e-6)
        w = q * w0 * cu * ron_w
        coff = coff_w * w
        cu = n["range_tt"] / (2 ** d["bits"] - 1) * (cu + coff) / cu
    c_fix = rppd_c(d["rppd"]["W"], d["rppd"]["L"])
    step_u = cu ** 2 / (cu + coff + c_fix / cells_on)
    sides = {}
    for i in range(d["bits"] - 1):
        p = coff + c_fix / 2 ** i                       # Cu_i^2 = step_u (Cu_i + p)
        sides[f"CB{i}_W"] = side_for(0.5 * (step_u + math.sqrt(step_u ** 2 + 4 * step_u * p)))
    h = {"CU_W": side_for(cu), **sides, "SW_W": snap(w), "SW_L": l, "SW_NG": ng,
         "RB_W": d["rppd"]["W"], "RB_L": d["rppd"]["L"]}
    return {"params": h, "need": n, "Ron_W_ohm_um": ron_w * 1e6, "Coff_fF_per_um": coff_w * 1e9,
            "Cu": cu, "Coff": coff, "Q_unit": q, "C_fix": c_fix, "step_cell": step_u,
            "Con_over_Coff": (cu + coff) / coff}


def bank_of(lna: str) -> str:
    """The bank block in `lna`'s tank: the one whose design inputs name it."""
    from .netlist import BLOCK_NAMES
    from .spec import bench_kind
    found = [b for b in BLOCK_NAMES if bench_kind(b) == "bank" and design(b)["lna"] == lna]
    if len(found) != 1:
        raise OltaError(f"{lna}: expected one tank bank naming it in its design.yaml, found {found}")
    return found[0]


def centre_c(block: str) -> float:
    """The bank's C (F) at its centre code (the MSB alone on) by hand, from its cell sides in
    use: each on cell is its MIM (Ron's series loss ignored), each off cell its MIM in series
    with the switch's Coff and its share of the switch node's fixed C (steps 4-6)."""
    d, v = design(block), load_params(block)
    sw = switch_char(v["SW_W"], v["SW_L"], int(v["SW_NG"]))
    c_fix = rppd_c(v["RB_W"], v["RB_L"])
    total = 0.0
    for i, side in enumerate(CELLS[:d["bits"]]):
        n, cu = 2 ** i, mim_c(v[side])
        on = i == d["bits"] - 1
        total += n * cu if on else n * cu * (sw["Coff"] + c_fix / n) / (cu + sw["Coff"] + c_fix / n)
    return total


def side_for(c: float) -> float:
    """Square MIM side (m, on the sizing grid) of capacitance c (F), one device."""
    s, m = mim_side(c)
    if m != 1:
        raise OltaError(f"a bank cell of {c * 1e15:.1f} fF needs more than one MIM")
    return s


def equalise(block: str, values: dict) -> dict:
    """Step 6 on the simulated bank at tt: each lower bit's cell side scaled until its step per
    cell (C(2^i) - C(0)) / 2^i equals the MSB's (EQUALISE_STEPS passes; step ~ side^(2..4)
    between no and full series loss, so the cube root of the ratio converges from either side)."""
    from . import benches as B
    from .pdk import TT
    v = dict(values)
    bits = len(B.bank_bits(block))
    for _ in range(EQUALISE_STEPS):
        c = B.bank(B.Setup(block, TT, overrides={block: v}, tag="equalise"))["curves"]["C_fF"]
        cell = [(c[2 ** i] - c[0]) / 2 ** i for i in range(bits)]
        for i in range(bits - 1):
            v[f"CB{i}_W"] = snap(v[f"CB{i}_W"] * (cell[-1] / cell[i]) ** (1 / 3), 5e-9)
    return v


EQUALISED = ("equalised on the simulated schematic bank at tt (olta size bank): each bit's step per cell "
             "matched to the MSB cell's, which the switch node's fixed C (its rppd) otherwise shrinks")
FITTED = ("x {f:.4g} from the extracted bank ({fit}, olta size bank --extracted): the layout's C on the "
          "switch nodes, part of it per bit, shrinks the steps and the range")


def load_fit(block: str) -> dict:
    """The recorded factors {cell side: factor} of extracted_fit.yaml and the run that found
    them; none when the block has no such file."""
    path = block_dir(block) / FIT_FILE
    if not path.is_file():
        return {"factors": {}, "run": ""}
    d = load_yaml(path)
    f = d.get("factors") if isinstance(d, dict) else None
    if not isinstance(f, dict) or set(f) - set(CELLS) or not all(
            isinstance(x, (int, float)) and 0.5 < x < 2 for x in f.values()):
        raise OltaError(f"{path}: expected factors: {{{', '.join(CELLS)}: number in (0.5, 2)}}")
    return {"factors": f, "run": str(d.get("run", ""))}


def size(block: str, equalised: dict | None = None) -> dict:
    """Hand sizes, then the lower bits' cells equalised on the simulated bank, then the factors
    recorded from the extracted bank (load_fit); written to the block's params.yaml (hand
    value, value, and the reason where they differ). `equalised`: the equalised sides when the
    caller has them (fit_extracted), so they are not simulated again."""
    import yaml
    h = hand(block)["params"]
    v = equalised or equalise(block, h)
    fit = load_fit(block)
    out = {}
    for k, hv in h.items():
        f = fit["factors"].get(k, 1.0)
        val = snap(v[k] * f, 5e-9) if f != 1.0 else v[k]
        e = {"hand": hv, "value": val}
        reasons = ([EQUALISED] if v[k] != hv else []) + ([FITTED.format(f=f, fit=fit["run"])] if f != 1.0 else [])
        if val != hv:
            e["reason"] = "; ".join(reasons)
        out[k] = e
    path = block_dir(block) / "params.yaml"
    path.write_text(f"# generated by `olta size bank` (olta.sizing_bank): hand values, values in use, reasons\n"
                    + yaml.safe_dump(out, sort_keys=False, width=100))
    return out


def minimax_scales(curves) -> list[float]:
    """One scale per bit weight, the same for every curve given (C per code in code order, fF:
    e.g. the schematic and the extracted bank at the present sizes), with the least largest
    |step - LSB| over every code of every curve, in each curve's present LSB. A curve's C need
    not be the sum of its bits: C(k) - C(0) = sum over k's bits of w_i s_i + e(k), w_i = C(2^i)
    - C(0), e(k) (the coupling between switch nodes: a bit's step depends on the others'
    state) taken as it is at the present sizes. The first curve's range stays as it is. A
    linear program (scipy linprog, HiGHS)."""
    import numpy as np
    from scipy.optimize import linprog
    rows, rhs, first = [], [], None
    for c in (np.asarray(x, float) for x in curves):
        n, top = int(round(math.log2(len(c)))), len(c) - 1
        b = (np.arange(len(c))[:, None] >> np.arange(n)) & 1        # bit matrix, code x bit
        w0 = c[2 ** np.arange(n)] - c[0]
        e = (c - c[0]) - b @ w0                                    # the part no weight explains
        lsb0 = (c[-1] - c[0]) / top
        for k, dk in enumerate(np.diff(b, axis=0)):                # +-(step_k - LSB) <= t lsb0
            g, h = (dk - 1.0 / top) * w0, e[k + 1] - e[k] - e[-1] / top
            rows += [np.append(g, -lsb0), np.append(-g, -lsb0)]
            rhs += [-h, h]
        first = w0 if first is None else first
    res = linprog(np.append(np.zeros(len(first)), 1.0), A_ub=np.array(rows), b_ub=np.array(rhs),
                  A_eq=np.append(first, 0.0)[None, :], b_eq=[first.sum()],
                  bounds=[(0.5, 1.5)] * len(first) + [(0, None)], method="highs")
    if not res.success:
        raise OltaError(f"bank weights: the linear program found no solution ({res.message})")
    return list(res.x[:-1])


def _ext_bank(block: str, text: str, v: dict, corner) -> dict:
    """The bank's figures on the extracted netlist `text` with the cell sides `v`."""
    from . import benches as B
    from .verify.pexnet import resize
    return B.bank(B.Setup(block, corner, dut_netlist=resize(text, block, v), tag="fit"))


def fit_extracted(block: str, log=print) -> dict:
    """Step 7: with the extracted netlist of the layout drawn now (olta.verify.pex.run), each
    bit's cell side scaled for the least largest |DNL| over the schematic and the extracted
    bank at tt together (minimax_scales: the sizes are one for both views, so neither view's
    DNL is traded away alone), and every side scaled until the smallest extracted range over
    the CI corners is the range row's limit x (1 + FIT_MARGIN); FIT_STEPS passes (cube roots,
    as `equalise`). Writes the factors over the schematic's equalised sides to
    extracted_fit.yaml, then `size` writes params.yaml."""
    import yaml
    from . import benches as B
    from .pdk import CI_CORNERS, TT
    from .verify import pex
    text = pex.run(block).read_text()
    drawn = load_params(block)
    v = {k: drawn[k] for k in CELLS}
    target = need(design(block))["range"] * (1 + FIT_MARGIN)
    for step in range(FIT_STEPS):
        r = _ext_bank(block, text, v, TT)
        r_sch = B.bank(B.Setup(block, TT, overrides={block: dict(drawn, **v)}, tag="fit_sch"))
        c = r["curves"]["C_fF"]
        bit = [c[2 ** i] - c[0] for i in range(len(CELLS))]
        for k, sc in zip(CELLS, minimax_scales([c, r_sch["curves"]["C_fF"]])):
            v[k] *= sc ** (1 / 3)
        lo = min([r["range_fF"]] + [_ext_bank(block, text, v, cn)["range_fF"] for cn in CI_CORNERS if cn != TT])
        k_range = (target / (lo * 1e-15)) ** (1 / 3)
        v = {k: snap(x * k_range, 5e-9) for k, x in v.items()}
        log(f"fit {block} pass {step + 1}: DNL at tt {r['DNL_max_LSB']:.3f} LSB extracted, "
            f"{r_sch['DNL_max_LSB']:.3f} schematic; least extracted range {lo:.1f} fF (target {target * 1e15:.1f}); "
            f"extracted steps per cell {' '.join(f'{x / 2 ** i:.2f}' for i, x in enumerate(bit))} fF", flush=True)
    sch = equalise(block, hand(block)["params"])
    factors = {k: round(v[k] / sch[k], 4) for k in CELLS}
    from .verify.pex import gds_digest
    from .layout.blocks import current
    run = f"layout {gds_digest(current(block))[:12]}"
    (block_dir(block) / FIT_FILE).write_text(
        f"# generated by `olta size bank --extracted` (olta.sizing_bank.fit_extracted): each cell side's factor\n"
        f"# over its schematic-equalised value, fitted on the extracted bank of the layout drawn at the sizes then\n"
        + yaml.safe_dump({"run": run, "factors": factors}, sort_keys=False))
    return size(block, sch)
