"""gm/ID characterisation of sg13_lv nmos/pmos (LNA Design, section IV step 1 a-c).

One ngspice run per (device, corner, L, finger width) sweeps VGS at several VDS and
saves the PSP operating-point values. Cgg includes overlap (cgg + cgsol + cgdol):
the `cgg` op value alone omits it, and overlap is most of it at these sizes.
gm is the model's `gm`, never a numerical derivative of ID.
The table is saved in build/char/ and reused while the kit and the sweep are unchanged.
"""
import hashlib
import json
from dataclasses import dataclass, asdict

import numpy as np

from . import BUILD, OltaError
from .pdk import MOS_CORNERS, Corner, models_dir
from .spice import control_header, parallel, read_table, run

DEVICES = ("nmos", "pmos")
OP = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd", "vth", "vdss")


@dataclass(frozen=True)
class Sweep:
    L_um: tuple = (0.13, 0.2, 0.5)
    wf_um: tuple = (1.0, 2.0, 4.0)      # finger width
    ng: int = 4
    vds: tuple = (0.3, 0.6, 0.9, 1.2)
    vgs_step: float = 0.01
    corners: tuple = MOS_CORNERS
    temp_c: float = 27.0


def _deck(dev: str, corner: str, L_um: float, wf_um: float, sw: Sweep) -> str:
    sign = 1 if dev == "nmos" else -1
    inst = f"@n.xm1.nsg13_lv_{dev}"
    vecs = " ".join(f"{inst}[{p}]" for p in OP)
    lines = [f"* gm/ID sweep {dev} {corner} L={L_um}u wf={wf_um}u",
             Corner(corner, sw.temp_c).lib_lines()[0],
             f".temp {sw.temp_c}",
             "vd d 0 0", "vg g 0 0",
             f"XM1 d g 0 0 sg13_lv_{dev} w={wf_um * sw.ng}u l={L_um}u ng={sw.ng} m=1",
             f".save {vecs}",
             ".control", control_header(), "set wr_vecnames", "set wr_singlescale"]
    for i, vds in enumerate(sw.vds):
        lines += [f"alter vd dc = {sign * vds}",
                  f"dc vg 0 {sign * 1.2} {sign * sw.vgs_step}",
                  f"wrdata vds{i}.txt {vecs}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _one(args):
    dev, corner, L_um, wf_um, sw = args
    name = f"{dev}_{corner}_L{L_um}_wf{wf_um}"
    wd, _ = run(_deck(dev, corner, L_um, wf_um, sw), "char", name, BUILD / "char" / "runs" / name)
    rows = []
    for i, vds in enumerate(sw.vds):
        t = read_table(wd / f"vds{i}.txt", "char", name)
        vgs = np.abs(t["v-sweep"])
        vals = {p: np.abs(t[f"@n.xm1.nsg13_lv_{dev}[{p}]"]) for p in OP}
        W = wf_um * sw.ng * 1e-6
        for k in range(len(vgs)):
            rows.append([DEVICES.index(dev), MOS_CORNERS.index(corner), L_um, wf_um, W, vds, vgs[k]]
                        + [vals[p][k] for p in OP])
    return rows


COLS = ("dev", "corner", "L_um", "wf_um", "W", "vds", "vgs") + OP


def _key(sw: Sweep) -> str:
    h = hashlib.sha256(json.dumps(asdict(sw), sort_keys=True).encode())
    for f in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
        h.update((models_dir() / f).read_bytes())
    return h.hexdigest()[:16]


def table(sw: Sweep = Sweep(), jobs: int | None = None, progress: bool = True) -> "Table":
    """The characterisation table, from build/char/ if the kit and sweep are unchanged."""
    path = BUILD / "char" / f"gmid_{_key(sw)}.npz"
    if path.is_file():
        return Table(np.load(path)["data"])
    items = [(d, c, L, wf, sw) for d in DEVICES for c in sw.corners for L in sw.L_um for wf in sw.wf_um]
    rows = parallel(_one, items, jobs, "gm/ID sweeps", progress)
    data = np.array([r for rs in rows for r in rs])
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, data=data)
    return Table(data)


class Table:
    """Lookup over the sweep. Derived columns: cgg_tot (F), cdd_tot (F), fT (Hz), gm_id (1/V), id_w (A/m)."""

    def __init__(self, data: np.ndarray):
        self.d = {c: data[:, i] for i, c in enumerate(COLS)}
        self.d["cgg_tot"] = self.d["cgg"] + self.d["cgsol"] + self.d["cgdol"]
        self.d["cdd_tot"] = self.d["cdd"] + self.d["cjd"] + self.d["cgdol"]
        self.d["fT"] = self.d["gm"] / (2 * np.pi * self.d["cgg_tot"])
        self.d["gm_id"] = self.d["gm"] / np.maximum(self.d["ids"], 1e-15)
        self.d["id_w"] = self.d["ids"] / self.d["W"]

    def curve(self, dev="nmos", corner="tt", L_um=0.13, wf_um=2.0, vds=0.6) -> dict[str, np.ndarray]:
        """All columns along VGS for one device geometry and bias."""
        m = ((self.d["dev"] == DEVICES.index(dev)) & (self.d["corner"] == MOS_CORNERS.index(corner))
             & np.isclose(self.d["L_um"], L_um) & np.isclose(self.d["wf_um"], wf_um)
             & np.isclose(self.d["vds"], vds))
        if not m.any():
            raise OltaError(f"no characterisation point {dev} {corner} L={L_um} wf={wf_um} vds={vds}")
        return {k: v[m] for k, v in self.d.items()}

    def at_gm_id(self, gm_id: float, **kw) -> dict[str, float]:
        """Per-width figures at a given gm/ID (interpolated along VGS, weak->strong side)."""
        c = self.curve(**kw)
        on = c["vgs"] > 0.2                      # past the leakage floor
        x = c["gm_id"][on][::-1]                 # gm/ID falls as VGS rises: reverse to ascend
        if not (x.min() <= gm_id <= x.max()):
            raise OltaError(f"gm/ID={gm_id} outside characterised range {x.min():.1f}..{x.max():.1f}")
        out = {}
        for k in ("vgs", "id_w", "fT", "vdss", "vth"):
            out[k] = float(np.interp(gm_id, x, c[k][on][::-1]))
        for k in ("gm", "gds", "cgg_tot", "cdd_tot", "cgdol"):
            out[k + "_w"] = float(np.interp(gm_id, x, (c[k] / c["W"])[on][::-1]))
        return out


def ft_h21(dev: str = "nmos", L_um: float = 0.13, wf_um: float = 2.0, ng: int = 4,
           vgs: float = 0.6, vds: float = 0.6, corner: str = "tt") -> dict:
    """Cross-check of fT: |h21| = |y21/y11| = 1 from an AC run with the drain AC-shorted,
    against gm/(2 pi Cgg_total) from the operating point of the same device (rfmode=0)."""
    sign = 1 if dev == "nmos" else -1
    inst = f"@n.xm1.nsg13_lv_{dev}"
    deck = "\n".join([f"* fT {dev}", Corner(corner).lib_lines()[0], f"vd d 0 {sign * vds}",
                      f"vg g 0 dc {sign * vgs} ac 1",
                      f"XM1 d g 0 0 sg13_lv_{dev} w={wf_um * ng}u l={L_um}u ng={ng} m=1",
                      ".control", control_header(), "set wr_vecnames", "set wr_singlescale",
                      "op", f"wrdata op.txt {inst}[gm] {inst}[cgg] {inst}[cgsol] {inst}[cgdol]",
                      "ac dec 50 1e8 1e12", "wrdata ac.txt mag(i(vd)/i(vg))", ".endc", ".end"]) + "\n"
    wd, _ = run(deck, "ft_h21", f"{dev}_{corner}")
    o = read_table(wd / "op.txt", "ft_h21", corner)
    ac = read_table(wd / "ac.txt", "ft_h21", corner)
    gm = abs(o[f"{inst}[gm]"][0])
    cgg = sum(abs(o[f"{inst}[{k}]"][0]) for k in ("cgg", "cgsol", "cgdol"))
    f, h21 = ac["frequency"], ac[[k for k in ac if k != "frequency"][0]]
    i = int(np.argmax(h21 < 1))
    ft_ac = float(np.exp(np.interp(0, np.log(h21[i - 1:i + 1][::-1]), np.log(f[i - 1:i + 1][::-1]))))
    return {"fT_op": gm / (2 * np.pi * cgg), "fT_h21": ft_ac, "cgg_intrinsic": abs(o[f"{inst}[cgg]"][0]),
            "cgg_total": cgg}
