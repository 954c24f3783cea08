"""PDK access in one place: IHP SG13G2 model libraries, OSDI objects, corners.

`$PDK` on these machines names sky130A, so paths are built from `$PDK_ROOT`
and the fixed kit name only.
"""
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import OltaError

KIT = "ihp-sg13g2"
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
# Passive corner that goes with each MOS corner: slow MOS with worst-case
# (high) C and R, fast with best case; mixed corners keep typical passives.
PASSIVE_FOR = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise OltaError(f"IHP SG13G2 kit not found under PDK_ROOT={root} (expected {kit}/libs.tech/ngspice)")
    return kit


def models_dir() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def osdi_files() -> list[Path]:
    d = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    files = [d / f for f in OSDI]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise OltaError(f"OSDI model missing: {', '.join(missing)}")
    return files


def klayout_tech() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "tech"


def kit_runner(kind: str) -> Path:
    """The kit's KLayout runner script: kind 'drc' or 'lvs' (run_drc.py / run_lvs.py)."""
    path = klayout_tech() / kind / f"run_{kind}.py"
    if not path.is_file():
        raise OltaError(f"kit {kind.upper()} runner not found: {path}")
    return path


def ngspice() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise OltaError("ngspice not found on PATH (ngspice 45 with OSDI support is required)")
    return exe


@dataclass(frozen=True)
class Corner:
    """One PVT point: MOS process corner, temperature in degC, supply in V."""
    mos: str = "tt"
    temp_c: float = 27.0
    vdd: float = 1.2
    mismatch: bool = False   # add the *_mismatch sections (Monte Carlo)
    stat: bool = False       # use mos_tt_stat (process variation MC)
    spiral_scale: float = 1.0    # the tank spiral's L over its model's (olta.trim: the model's L error)

    @property
    def name(self) -> str:
        base = f"{self.mos}_{self.temp_c:g}C_{self.vdd:g}V"
        spiral = f"_L{100 * (self.spiral_scale - 1):+g}pct" if self.spiral_scale != 1 else ""
        return base + spiral + ("_mm" if self.mismatch else "") + ("_stat" if self.stat else "")

    @property
    def passive(self) -> str:
        return PASSIVE_FOR[self.mos]

    def lib_lines(self) -> list[str]:
        """`.lib` lines selecting this corner's MOS, MIM and resistor sections."""
        if self.mos not in MOS_CORNERS:
            raise OltaError(f"unknown MOS corner '{self.mos}' (one of {', '.join(MOS_CORNERS)})")
        m = models_dir()
        # The kit's *_mismatch and *_stat sections replace (not add to) the plain ones.
        sfx = "_stat" if self.stat else ("_mismatch" if self.mismatch else "")
        mos = "mos_tt" if self.stat else f"mos_{self.mos}"
        passive = "typ" if self.stat else self.passive
        return [f".lib {m}/cornerMOSlv.lib {mos}{sfx}",
                f".lib {m}/cornerCAP.lib cap_{passive}{sfx}",
                f".lib {m}/cornerRES.lib res_{passive}{sfx}"]


TT = Corner()
CI_CORNERS = (TT, Corner("ss", 85.0, 1.08), Corner("ff", -40.0, 1.32))
SEED0 = 1       # the flow's own MC seeds: samples use SEED0, SEED0+1, ...


def full_corners() -> list[Corner]:
    return [Corner(p, t, v) for p in MOS_CORNERS for t in (-40.0, 27.0, 85.0) for v in (1.08, 1.2, 1.32)]
