"""Lumped models of the passives that no field solver here can give us.

On-chip spiral (octagonal, TopMetal2): the single-pi model of Yue & Wong
(IEEE JSSC 1998) with
  L   modified Wheeler, octagon K1=1.07, K2=3.29 (Mohan et al., IEEE JSSC 1999;
      stated error about 3-5 % against field solvers, we carry +/-5 %),
  Rs  DC resistance of the trace times the skin-effect factor t/(delta(1-exp(-t/delta))),
      evaluated at f0 (a narrowband model: valid within about +/-20 % of f0),
  Cs  underpass overlap n*w^2*eps_ox/t(TM1-TM2),
  Cox oxide capacitance of half the trace area to substrate, each side,
  Csi/Rsi substrate under half the trace, from an assumed substrate resistivity
      and an effective substrate depth (the least certain part: +/-50 %).
Two options a drawn spiral may carry (SpiralGeometry.stack, .shield):
  stack   TopMetal1 under every TopMetal2 turn, joined by TopVia2 along the straight sides:
          Rs is the two traces in parallel, each with its own skin-effect factor (the current
          shares by resistance; the split at the crossings, where TopMetal1 gives way to the
          jumpers and the underpass, is under 2 % of the length and left out); Cox then runs from
          TopMetal1's bottom, 4.8 um nearer the substrate. Lateral C between turns is left out
          with or without it (as Cs, it is a few fF against the tank's ~1 pF).
  shield  a patterned Metal1 ground shield under the spiral (Yue & Wong, IEEE JSSC 1998,
          section IV): its strips run across the turns and are joined at one open edge, so no
          loop carries induced current; it ends the electric field on Metal1, so Cox runs to
          the shield (oxide only, to Metal1's top) and the substrate branch Csi/Rsi is replaced
          by the shield's series R to ground (SHIELD_R, an estimate as the pad's). Left out as
          without it: eddy current in the substrate (the magnetic loss), which the shield does
          not stop.
Kit data read at run time (never retyped): TopMetal2 and TopMetal1 sheet resistances from
Magic's extraction tech (`resist (allm7)/metal7`, `(allm6)/metal6`, mOhm/sq) and the metal
stack thicknesses from KLayout's cross-section script `sg13g2_for_EM.xs`. Oxide eps_r = 4.1
(SiO2) and substrate rho = 20 Ohm.cm, h_eff = 100 um are stated assumptions; eps_ox/h gives
Magic's own TopMetal2 area caps to the substrate and to Metal1 (tests/test_passives.py).

Bench parts (off-chip, not in a signed-off block): 22 pF 0402 DC block (ESR 0.2 ohm,
ESL 0.4 nH); 0402 wire-wound Lg with Q=40 at
2.4 GHz and 0.11 pF self-capacitance; gold bond wire 25 um, 1 nH/mm, skin-effect R;
an 80x80 um TopMetal2 pad over a Metal1 shield, C from Magic's TM2->M1 caps, 1 ohm shield R.
"""
import math
import re
from dataclasses import dataclass
from functools import lru_cache

from . import OltaError
from .pdk import pdk_root

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
EPS_OX = 4.1 * EPS0          # SiO2 inter-metal dielectric (assumed)
EPS_SI = 11.9 * EPS0
RHO_SUB = 0.20               # Ohm.m, 20 Ohm.cm p- substrate (assumed)
H_SUB_EFF = 100e-6           # m, effective substrate depth for Csi/Rsi (assumed)
RHO_AU = 2.44e-8             # Ohm.m, gold bond wire
F_REF = 2.45e9               # Hz, frequency at which skin-effect R is evaluated
# The loss of every lumped model here is fixed at F_REF: the skin-effect R of the spiral and
# bond wire goes as sqrt(f), the 0402's R is set from its Q at 2.4 GHz. Within a factor
# R_VALID_FACTOR of the true R, i.e. f in F_REF / R_VALID_FACTOR^2 ... F_REF * R_VALID_FACTOR^2,
# the models are taken as valid; stability (mu, K, |Delta|) is judged over that range.
R_VALID_FACTOR = 2.0
SHIELD_R = 1.0               # ohm, a spiral's Metal1 shield in series to ground (estimate, as
#                              PAD_SHIELD_R: ~300 strips in parallel, their tie to vss dominates)


def validity_band() -> tuple[float, float]:
    """Frequency range (Hz) over which the fixed-frequency loss models stay within
    R_VALID_FACTOR of the sqrt(f) skin-effect loss: about 0.61-9.8 GHz."""
    return F_REF / R_VALID_FACTOR ** 2, F_REF * R_VALID_FACTOR ** 2


@lru_cache
def tech() -> dict:
    """TopMetal2 sheet resistance and stack heights read from the kit."""
    root = pdk_root() / "libs.tech"
    ext = (root / "magic" / "ihp-sg13g2-extract.tech").read_text()
    xs = (root / "klayout" / "tech" / "xsect" / "sg13g2_for_EM.xs").read_text()
    m = re.search(r"resist\s+\(allm7\)/metal7\s+(\d+(?:\.\d+)?)", ext)
    m6 = re.search(r"resist\s+\(allm6\)/metal6\s+(\d+(?:\.\d+)?)", ext)
    area = re.search(r"defaultareacap\s+allm7\s+metal7\s+([\d.]+)", ext)
    perim = re.search(r"defaultperimeter\s+allm7\s+metal7\s+([\d.]+)", ext)
    a_m1 = re.search(r"defaultoverlap\s+allm7\s+metal7\s+allm1\s+metal1\s+([\d.]+)", ext)
    p_m1 = re.search(r"defaultsideoverlap\s+allm7\s+metal7\s+allm1\s+metal1\s+([\d.]+)", ext)
    t = {k: float(v) for k, v in re.findall(r"^(t_\w+)\s*=\s*([\d.]+)\s*$", xs, re.M)}
    need = ["t_activ", "t_cont", "t_metal1", "t_via1", "t_metal2", "t_via2", "t_metal3", "t_via3",
            "t_metal4", "t_via4", "t_metal5", "t_topvia1", "t_tm1", "t_topvia2", "t_tm2"]
    if not (m and m6 and area and perim and a_m1 and p_m1) or any(k not in t for k in need):
        raise OltaError("kit technology data for TopMetal2 not found (magic extract tech / sg13g2_for_EM.xs)")
    h_tm2 = sum(t[k] for k in need[:-1]) * 1e-6
    return {"rsh_tm2": float(m.group(1)) * 1e-3,             # Ohm/sq
            "rsh_tm1": float(m6.group(1)) * 1e-3,            # Ohm/sq
            "t_tm2": t["t_tm2"] * 1e-6,                      # m
            "t_tm1": t["t_tm1"] * 1e-6,                      # m
            "h_tm2": h_tm2,                                  # m, TM2 bottom above substrate
            "h_tm1": h_tm2 - (t["t_topvia2"] + t["t_tm1"]) * 1e-6,        # m, TM1 bottom
            "h_m1_top": sum(t[k] for k in need[:3]) * 1e-6,  # m, Metal1 top (the shield's)
            "t_tm1_tm2": t["t_topvia2"] * 1e-6,              # m, dielectric TM1 top -> TM2
            "ca_tm2": float(area.group(1)) * 1e-18 / 1e-12,  # F/m^2 (aF/um^2 in the tech)
            "cp_tm2": float(perim.group(1)) * 1e-18 / 1e-6,  # F/m
            "ca_tm2_m1": float(a_m1.group(1)) * 1e-18 / 1e-12,
            "cp_tm2_m1": float(p_m1.group(1)) * 1e-18 / 1e-6}


@dataclass(frozen=True)
class SpiralGeometry:
    """Octagonal spiral: trace width w, spacing s, outer diameter d (m), turns nr; `stack`:
    TopMetal1 under every turn in parallel, `shield`: patterned Metal1 ground shield under it."""
    w: float
    s: float
    d: float
    nr: int
    stack: bool = False
    shield: bool = False

    def check(self):
        if min(self.w, self.s, self.d) <= 0 or self.nr < 1:
            raise OltaError(f"inductor geometry must be positive: {self}")
        if self.d_in <= 0.2 * self.d:
            raise OltaError(f"inductor too full (d_in={self.d_in*1e6:.1f} um): {self}")

    @property
    def d_in(self) -> float:
        return self.d - 2 * (self.nr * self.w + (self.nr - 1) * self.s)

    @property
    def d_avg(self) -> float:
        return 0.5 * (self.d + self.d_in)

    @property
    def fill(self) -> float:
        return (self.d - self.d_in) / (self.d + self.d_in)

    @property
    def length(self) -> float:
        """Trace length (m): octagon perimeter 8*D*tan(pi/8) at the mean diameter of each turn."""
        return self.nr * 8 * math.tan(math.pi / 8) * self.d_avg


def geometry_of(params: dict) -> SpiralGeometry:
    """A schematic inductor's parameters (w, s, d in m, nr; stack, shield 0/1, absent = 0)."""
    flags = {}
    for k in ("stack", "shield"):
        v = params.get(k, 0)
        if v not in (0, 1):
            raise OltaError(f"inductor {k}={v}: 0 or 1")
        flags[k] = bool(v)
    return SpiralGeometry(w=params["w"], s=params["s"], d=params["d"], nr=int(params["nr"]), **flags)


@dataclass(frozen=True)
class PiModel:
    L: float; Rs: float; Cs: float; Cox: float; Csi: float; Rsi: float

    def q_at(self, f: float) -> float:
        """Q of the one-port (port 2 grounded) from the pi model at frequency f."""
        w = 2 * math.pi * f
        zs = complex(self.Rs, w * self.L)
        zs = 1 / (1 / zs + 1j * w * self.Cs)
        zsh = 1 / (1j * w * self.Cox) + 1 / (1 / self.Rsi + 1j * w * self.Csi)
        y = 1 / zs + 1 / zsh
        return y.imag * -1 / y.real if y.real else float("inf")


def wheeler_L(g: SpiralGeometry) -> float:
    """Modified Wheeler (Mohan 1999), octagon: L = K1 mu0 n^2 d_avg / (1 + K2 rho)."""
    return 1.07 * MU0 * g.nr ** 2 * g.d_avg / (1 + 3.29 * g.fill)


def skin_factor(t: float, rho: float, f: float) -> float:
    delta = math.sqrt(rho / (math.pi * f * MU0))
    return t / (delta * (1 - math.exp(-t / delta)))


def trace_R(g: SpiralGeometry, metal: str, f: float = F_REF, rsh: float | None = None) -> float:
    """Series R (ohm) of the whole trace on one top metal ('tm2' or 'tm1') at f; `rsh`: its
    sheet R (ohm/sq) in place of the kit's typical (an interconnect corner)."""
    tk = tech()
    rsh, t = tk[f"rsh_{metal}"] if rsh is None else rsh, tk[f"t_{metal}"]
    return rsh * g.length / g.w * skin_factor(t, rsh * t, f)


def spiral_model(g: SpiralGeometry, f: float = F_REF, rsh: dict[str, float] | None = None) -> PiModel:
    """The pi model at f; `rsh`: {'tm2': ..., 'tm1': ...} sheet R (ohm/sq) in place of the kit's
    typical ones (an interconnect corner; the skin depth follows)."""
    g.check()
    tk = tech()
    rsh = rsh or {}
    rs = trace_R(g, "tm2", f, rsh.get("tm2"))
    if g.stack:                     # TopMetal1 in parallel: the lowest metal is now TM1
        rs = 1 / (1 / rs + 1 / trace_R(g, "tm1", f, rsh.get("tm1")))
    h = tk["h_tm1"] if g.stack else tk["h_tm2"]
    half = 0.5 * g.length * g.w
    cs = g.nr * g.w ** 2 * EPS_OX / tk["t_tm1_tm2"]
    if g.shield:                    # field ends on the Metal1 shield: no substrate branch
        return PiModel(L=wheeler_L(g), Rs=rs, Cs=cs, Cox=half * EPS_OX / (h - tk["h_m1_top"]),
                       Csi=0.0, Rsi=SHIELD_R)
    return PiModel(L=wheeler_L(g), Rs=rs, Cs=cs,
                   Cox=half * EPS_OX / h,
                   Csi=half * EPS_SI / H_SUB_EFF,
                   Rsi=RHO_SUB * H_SUB_EFF / half)


def inductor_subckt(name: str, g: SpiralGeometry, f: float = F_REF, rsh: dict[str, float] | None = None,
                    c_scale: float = 1.0) -> str:
    """SPICE pi model, pins la lb sub (with a shield: Cox to the shield, its R to sub); `rsh`
    and `c_scale` (every C of the model times it): an interconnect corner."""
    m = spiral_model(g, f, rsh)
    if c_scale != 1.0:
        m = PiModel(L=m.L, Rs=m.Rs, Cs=m.Cs * c_scale, Cox=m.Cox * c_scale, Csi=m.Csi * c_scale, Rsi=m.Rsi)
    opts = "".join(f" {k}" for k in ("stack", "shield") if getattr(g, k))
    side = [f"COX{e} l{e.lower()} s{e.lower()} {m.Cox:.6g}\n"
            + (f"CSI{e} s{e.lower()} sub {m.Csi:.6g}\n" if m.Csi else "")
            + f"RSI{e} s{e.lower()} sub {m.Rsi:.6g}\n" for e in "AB"]
    return (f"* {name}: octagonal TM2 spiral w={g.w:.3g} s={g.s:.3g} d={g.d:.3g} nr={g.nr}{opts}\n"
            f".subckt {name} la lb sub\n"
            f"L1 la n1 {m.L:.6g}\nR1 n1 lb {m.Rs:.6g}\nCS la lb {m.Cs:.6g}\n"
            + "".join(side) + f".ends {name}\n")


# --- bench parts --------------------------------------------------------------------
Q_0402 = 40.0          # wire-wound 0402 at 2.4 GHz (typical catalogue figure)
C_0402 = 0.11e-12      # F, self-capacitance giving SRF ~ 4.8 GHz at 10 nH
BOND_L_PER_M = 1e-6    # H/m (1 nH/mm)
BOND_DIA = 25e-6       # m
PAD_SIDE = 80e-6       # m, drawn TopMetal2 pad
PAD_SHIELD_R = 1.0     # ohm, series R of the patterned Metal1 shield to ground (estimate)
C_BLOCK = 22e-12       # F, off-chip 0402 C0G DC block at the RF input
ESR_BLOCK = 0.2        # ohm, its ESR near 2.4 GHz (typical catalogue figure)
ESL_BLOCK = 0.4e-9     # H, its ESL (0402 body)


def offchip_L(L: float, f: float = F_REF) -> dict:
    """0402 wire-wound inductor: L, series R from Q at f, parallel self-capacitance."""
    if L <= 0:
        raise OltaError(f"off-chip inductance must be positive, got {L}")
    return {"L": L, "R": 2 * math.pi * f * L / Q_0402, "C": C_0402}


def bondwire(L: float, f: float = F_REF) -> dict:
    """Gold bond wire of inductance L (1 nH/mm): length and skin-effect R at f."""
    if L <= 0:
        raise OltaError(f"bond-wire inductance must be positive, got {L}")
    length = L / BOND_L_PER_M
    delta = math.sqrt(RHO_AU / (math.pi * f * MU0))
    return {"L": L, "R": RHO_AU * length / (math.pi * BOND_DIA * delta), "length": length}


def pad_model() -> dict:
    """RF pad: 80x80 um TopMetal2 over a grounded Metal1 shield (standard RF pad practice,
    keeps substrate loss and its noise off the input): plate + fringe C to Metal1 from
    Magic's topmetal2->metal1 caps, with the shield's series R (PAD_SHIELD_R)."""
    tk = tech()
    c = tk["ca_tm2_m1"] * PAD_SIDE ** 2 + tk["cp_tm2_m1"] * 4 * PAD_SIDE
    return {"C": c, "R": PAD_SHIELD_R}


def bench_subckts(Lg: float, Ls: float | None) -> str:
    """Subcircuits of the bench parts: DC block, pad, off-chip Lg, and (if Ls) the bond wire."""
    lg, pad = offchip_L(Lg), pad_model()
    s = (f".subckt cblock a b\nC1 a n1 {C_BLOCK:.6g}\nR1 n1 n2 {ESR_BLOCK:.6g}\nL1 n2 b {ESL_BLOCK:.6g}\n.ends cblock\n"
         f".subckt lg_0402 a b\nL1 a n1 {lg['L']:.6g}\nR1 n1 b {lg['R']:.6g}\nC1 a b {lg['C']:.6g}\n.ends lg_0402\n"
         f".subckt pad p\nC1 p n1 {pad['C']:.6g}\nR1 n1 0 {pad['R']:.6g}\n.ends pad\n")
    if Ls:
        bw = bondwire(Ls)
        s += f".subckt bondwire a b\nL1 a n1 {bw['L']:.6g}\nR1 n1 b {bw['R']:.6g}\n.ends bondwire\n"
    return s
