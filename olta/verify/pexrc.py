"""An extracted netlist at the interconnect corner issue 27 asks for (cmax_rmax), until a flow
stage holds RC corners: every extracted capacitance raised by C_MAX (+20 %, the issue's figure;
the kit's own maximum-C corner in Magic's extraction tech is +0 to +13 % per coefficient), every
extracted resistance and each spiral's metal at the kit's high-resistance corner (Magic's
extraction tech, variant hrhc, against the typical one: per metal its sheet R, per cut layer
its contact R).

A resistor's layer is read from its node names (kpex's `<net>_<k>_<layer>`, olta.verify.pexnet):
both nodes on one metal take that metal's factor; a net's own node (no layer) takes the other
node's; two layers take the largest factor of the metals and cuts between them (a reduced
network's resistor can span several: the maximum errs high, as a maximum corner should).
Diffusion, poly and MIM resistors keep their value (the tech lists no corner for them).
Each spiral's pi model is rebuilt from the geometry its header names at the maximum sheet R of
TopMetal2 and TopMetal1 (the skin depth follows) with its capacitances raised by C_MAX; the MOS,
MIM and rppd devices are the kit's and keep their own corners."""
import re
from functools import lru_cache

from .. import OltaError
from ..passives import SpiralGeometry, inductor_subckt
from ..pdk import pdk_root

C_MAX = 1.20
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
MAGIC_METAL = {m: f"metal{k + 1}" for k, m in enumerate(STACK)}
MAGIC_CUT = {("Metal1", "Metal2"): "via1", ("Metal2", "Metal3"): "via2", ("Metal3", "Metal4"): "via3",
             ("Metal4", "Metal5"): "via4", ("Metal5", "TopMetal1"): "via5", ("TopMetal1", "TopMetal2"): "via6"}
BELOW_METAL1 = {"GatPoly": "pc", "nSD": "alldiffcont", "pSD": "alldiffcont"}
LAYER = re.compile(r"_(GatPoly|nSD|pSD|MIM|Metal[1-5]|TopMetal[12])$")
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


@lru_cache
def magic_values(variant: str) -> dict[str, float]:
    """Sheet R (mOhm/sq, `metal<k>`) and contact R (mOhm per cut) of one variant section of
    Magic's extraction tech ('' typical, 'hrhc' high R)."""
    text = (pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    out, on = {}, False
    for ln in text.splitlines():
        t = ln.split()
        if t[:1] == ["variants"]:
            names = [x.strip("()") for x in " ".join(t[1:]).split(",")]
            on = variant in names
        elif on and t[:1] == ["resist"] and len(t) == 3 and "/" in t[1]:
            out[t[1].split("/")[1]] = float(t[2])
        elif on and t[:1] == ["contact"] and len(t) == 3:
            out[t[1]] = float(t[2])
    need = list(MAGIC_METAL.values()) + list(MAGIC_CUT.values()) + ["pc", "alldiffcont"]
    if missing := [k for k in need if k not in out]:
        raise OltaError(f"Magic extraction tech, variant '{variant or 'typical'}': no value for {missing}")
    return out


def factor(key: str) -> float:
    """hrhc over typical for one Magic key (metal<k>, via<k>, pc, alldiffcont)."""
    return magic_values("hrhc")[key] / magic_values("")[key]


def _keys_between(a: str, b: str) -> list[str]:
    """Magic keys of the metals and cuts from layer a to layer b (a below or equal)."""
    keys = []
    lo = a
    if lo not in STACK:                      # poly or diffusion: its contact to Metal1 first
        if lo not in BELOW_METAL1:
            return []
        keys.append(BELOW_METAL1[lo])
        lo = "Metal1"
    i, j = STACK.index(lo), STACK.index(b)
    keys += [MAGIC_METAL[m] for m in STACK[i:j + 1]]
    keys += [MAGIC_CUT[p] for p in zip(STACK[i:j], STACK[i + 1:j + 1])]
    return keys


def r_factor(a: str | None, b: str | None) -> float:
    """The factor of a resistor between nodes on layers a and b (None: a net's own node)."""
    a, b = a or b, b or a
    if a is None or a == b and a not in STACK:
        return 1.0
    order = lambda x: STACK.index(x) if x in STACK else -1
    lo, hi = sorted((a, b), key=order)
    if hi not in STACK:                      # poly/diffusion/MIM on both ends
        return 1.0
    keys = _keys_between(lo, hi)
    return max((factor(k) for k in keys), default=1.0)


def _value(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise OltaError(f"cannot read the value '{v}'")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2)[:1].lower(), 1.0)


def _layer(node: str) -> str | None:
    m = LAYER.search(node)
    return m.group(1) if m else None


HEADER = re.compile(r"^\* (\S+): octagonal TM2 spiral w=(\S+) s=(\S+) d=(\S+) nr=(\d+)((?: stack| shield)*)$")


def scaled(text: str) -> str:
    """The netlist at cmax_rmax (see the module's docstring). Every extracted R and C line
    (names R*/C* outside a spiral's subcircuit) is scaled; each spiral subcircuit is rebuilt."""
    mx = {"tm2": magic_values("hrhc")["metal7"] * 1e-3, "tm1": magic_values("hrhc")["metal6"] * 1e-3}
    out, skip, n_r, n_c, n_l = [], False, 0, 0, 0
    for ln in text.splitlines():
        h = HEADER.match(ln)
        if h:
            name, w, s, d, nr, opts = h.groups()
            g = SpiralGeometry(float(w), float(s), float(d), int(nr), stack="stack" in opts, shield="shield" in opts)
            out += inductor_subckt(name, g, rsh=mx, c_scale=C_MAX).rstrip("\n").splitlines()
            skip, n_l = True, n_l + 1
            continue
        if skip:
            skip = not ln.startswith(".ends")
            continue
        t = ln.split()
        if len(t) == 4 and t[0][0] in "RC" and not ln.startswith("*"):
            v = _value(t[3])
            if t[0][0] == "C":
                v, n_c = v * C_MAX, n_c + 1
            else:
                v, n_r = v * r_factor(_layer(t[1]), _layer(t[2])), n_r + 1
            ln = f"{t[0]} {t[1]} {t[2]} {v:.6g}"
        out.append(ln)
    if not (n_r and n_c and n_l):
        raise OltaError(f"cmax_rmax: {n_r} R, {n_c} C, {n_l} spirals scaled: not an extracted LNA netlist")
    return f"* cmax_rmax (olta.verify.pexrc): {n_r} R, {n_c} C and {n_l} spiral models at the corner\n" + \
        "\n".join(out) + "\n"
