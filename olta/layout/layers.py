"""SG13G2 layer map and design rules for the project's own layout generators.

tests/test_layers.py compares every layer number here with the kit's `sg13g2.lyp`, the
LVS deck's `rule_decks/layers_definitions.lvs` and (metals and vias) `sg13g2.map`, read
from $PDK_ROOT (drawing = datatype 0, pin = 2, LVS label text = 25). Rule values are read
at run time from the DRC deck's technology JSON (`drc/rule_decks/sg13g2_tech_default.json`),
in micrometres.
"""
import json
import math
from functools import lru_cache
from pathlib import Path

from .. import OltaError
from ..pdk import klayout_tech

GRID_UM = 0.005            # project grid (= kit manufacturing grid, rule "grid")
DBU_UM = 0.001             # GDS database unit

# name -> (GDS layer, drawing datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "IND": (27, 0), "SalBlock": (28, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Substrate": (40, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "TEXT": (63, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "PolyRes": (128, 0), "Vmim": (129, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_DT = 2     # metal/2: pin shape
LABEL_DT = 25  # metal/25: net label read by LVS (the only labels LVS uses)
PORT_ORDER_ATTR = 1   # GDS property of every pin label: the block's port order as drawn (space separated)

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
# via layer between METALS[i] and METALS[i+1]
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


def layer(name: str) -> tuple[int, int]:
    if name not in LAYERS:
        raise OltaError(f"unknown layer '{name}'")
    return LAYERS[name]


def tech_json_path() -> Path:
    return klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def tech_mod_json_path() -> Path:
    """The JSON run_drc.py actually loads (its drc_rules override the default)."""
    return klayout_tech().parent / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"


@lru_cache(maxsize=1)
def rules() -> dict[str, float]:
    """All DRC rule values of the kit deck (um, um^2 or %), keyed like 'M1_b'."""
    path = tech_json_path()
    if not path.is_file():
        raise OltaError(f"kit DRC tech JSON not found: {path}")
    r = dict(json.loads(path.read_text())["drc_rules"])
    mod = tech_mod_json_path()
    if mod.is_file():
        r.update(json.loads(mod.read_text()).get("drc_rules", {}))
    return {k: float(v) for k, v in r.items() if isinstance(v, (int, float))}


def rule(name: str) -> float:
    """One rule value from the kit JSON, e.g. rule('Cnt_a') -> 0.16 (um)."""
    r = rules()
    if name not in r:
        raise OltaError(f"rule {name} not in {tech_json_path().name}")
    return float(r[name])


def snap(x_um: float) -> float:
    """Nearest point of the 5 nm project grid (um)."""
    return round(round(x_um / GRID_UM) * GRID_UM, 4)


def snap_up(x_um: float) -> float:
    """Grid value >= x (um): used where a rule minimum must be met."""
    return round(math.ceil(x_um / GRID_UM - 1e-6) * GRID_UM, 4)


def check_grid() -> None:
    if abs(rule("grid") - GRID_UM) > 1e-9:
        raise OltaError(f"kit grid {rule('grid')} um differs from project grid {GRID_UM} um")
