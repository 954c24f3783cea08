"""One source per block: a SPICE subcircuit template plus a parameter file.

The template `blocks/<b>/<b>.sp` uses kit device subcircuits and `{NAME}` size
placeholders; `blocks/<b>/params.yaml` holds each size (hand value, value in use,
reason for any change). Simulation netlists, the LVS CDL and the layout
generator all come from `devices()` / `render()` here.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path


from . import BLOCKS, OltaError, load_yaml

BLOCK_NAMES = ("bias_mirror", "cs_ld", "cr_lm", "tank_bank_cs_ld", "tank_bank_cr_lm")
SUBBLOCKS = {"cs_ld": ["bias_mirror", "tank_bank_cs_ld"], "cr_lm": ["bias_mirror", "tank_bank_cr_lm"], "bias_mirror": [],
             "tank_bank_cs_ld": [], "tank_bank_cr_lm": []}
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "inductor")


@dataclass
class Device:
    """One instance: name (without X), kind (kit device or subcircuit), nodes, numeric params."""
    name: str
    kind: str
    nodes: list[str]
    params: dict[str, float] = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    pins: list[str]
    devices: list[Device]


def block_dir(block: str) -> Path:
    if block not in BLOCK_NAMES:
        raise OltaError(f"unknown block '{block}' (one of {', '.join(BLOCK_NAMES)})")
    return BLOCKS / block


PARAM_KEYS = {"hand", "value", "reason", "unit", "note"}


def load_params(block: str, path: Path | None = None) -> dict[str, float]:
    """Values in use from params.yaml: {NAME: value}. Each entry holds its hand value and the
    value in use (numbers); a value that differs from its hand value carries its reason. Any
    other form is one OltaError line naming the file and the entry."""
    path = path or block_dir(block) / "params.yaml"
    if not path.is_file():
        raise OltaError(f"{path} missing: run 'olta size' first")
    data = load_yaml(path)
    if not isinstance(data, dict) or not data:
        raise OltaError(f"{path}: expected a mapping NAME: {{hand, value, reason}}")
    return {k: _param_value(path, k, v) for k, v in data.items()}


def _param_value(path: Path, name: str, e) -> float:
    def bad(msg):
        raise OltaError(f"{path}: {name}: {msg}")
    if not isinstance(e, dict):
        bad("expected {hand: <number>, value: <number>, reason: <text>}")
    if unknown := set(e) - PARAM_KEYS:
        bad(f"unknown key '{sorted(unknown)[0]}' (known: {', '.join(sorted(PARAM_KEYS))})")
    for k in ("hand", "value"):
        v = e.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            bad(f"{k} must be a number, got {v!r}")
    if e["value"] != e["hand"] and not str(e.get("reason") or "").strip():
        bad(f"value {e['value']} differs from the hand value {e['hand']} without a reason")
    return float(e["value"])


def _subst(text: str, params: dict[str, float], block: str) -> str:
    def rep(m):
        key = m.group(1)
        if key not in params:
            raise OltaError(f"{block}: parameter {key} not in params.yaml")
        return f"{params[key]:.6g}"
    return re.sub(r"\{(\w+)\}", rep, text)


def parse(block: str, params: dict[str, float] | None = None,
          overrides: dict[str, float] | None = None, path: Path | None = None) -> Subckt:
    """Parse the block template (or `path`, a copy of it) with its sizes substituted.

    Every line is used or refused: comments (*), blank lines, one `.subckt <block> pins`,
    its `.ends`, and between them X lines whose kind is a kit device (KIT_DEVICES) or one of
    the block's sub-blocks (SUBBLOCKS). Anything else (an R/C/V/B/... element, another dot
    card, a `+` continuation, a line outside the subcircuit) would be left out of simulation,
    CDL and layout alike, so it raises OltaError naming the file, line number and line."""
    path = path or block_dir(block) / f"{block}.sp"
    p = dict(load_params(block) if params is None else params)
    p.update(overrides or {})
    sub, done = None, False
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        tok = raw.split()
        if not tok or tok[0].startswith("*"):
            continue
        at, word = (path, n, raw), tok[0].lower()
        if word == ".subckt" and sub is None and len(tok) > 1:
            sub = Subckt(tok[1], tok[2:], [])
        elif word == ".ends" and sub is not None and not done and tok[1:] in ([], [sub.name]):
            done = True
        elif word[0] == "x" and sub is not None and not done:
            sub.devices.append(_device(_subst(raw, p, block).split(), block, at))
        else:
            raise _refused(at, _refusal(word, sub, done))
    if sub is None or sub.name != block:
        raise OltaError(f"{path}: first .subckt must be named {block}")
    if not done:
        raise OltaError(f"{path}: .subckt {block} has no .ends")
    return sub


def _refusal(word: str, sub: Subckt | None, done: bool) -> str:
    """Why parse() cannot use a line starting with `word`."""
    if word in (".subckt", ".ends") or sub is None or done:
        return "one .subckt ... .ends per block file, nothing outside it"
    if word.startswith("+"):
        return "continuation lines are not supported (one element per line)"
    if word.startswith("."):
        return "dot card not used by the one-source netlist"
    return "element not allowed (only X lines of kit devices and sub-blocks)"


def _refused(at: tuple, why: str) -> OltaError:
    """One-line error naming file, line number and the line itself."""
    path, n, raw = at
    return OltaError(f"{path}:{n}: {why}: {raw.strip()}")


def _device(tok: list[str], block: str, at: tuple) -> Device:
    """One X line: X<name> nodes... kind name=value..."""
    pos = [t for t in tok[1:] if "=" not in t]
    kinds = KIT_DEVICES + tuple(SUBBLOCKS[block])
    if not pos or pos[-1] not in kinds:
        raise _refused(at, f"kind must be one of {', '.join(kinds)}")
    try:
        kv = {k: float(v) for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
    except ValueError:
        raise _refused(at, "parameter value is not a number")
    return Device(tok[0][1:], pos[-1], pos[:-1], kv)


def devices(block: str, **kw) -> list[Device]:
    return parse(block, **kw).devices


def users(block: str) -> list[str]:
    """The blocks that instantiate `block` as a sub-block."""
    return [b for b in BLOCK_NAMES if block in SUBBLOCKS[b]]


def _fmt(params: dict[str, float]) -> str:
    return " ".join(f"{k}={v:.6g}" for k, v in params.items())


def sim_subckt(sub: Subckt, rfmode: int = 1) -> str:
    """Simulation subcircuit: kit devices as X calls, RF devices with rfmode, each
    inductor replaced by its geometry-tied lumped model (olta.passives)."""
    from .passives import geometry_of, inductor_subckt
    lines, models = [f".subckt {sub.name} {' '.join(sub.pins)}"], []
    for d in sub.devices:
        if d.kind == "inductor":
            g = geometry_of(d.params)
            mname = f"ind_{sub.name}_{d.name}"
            models.append(inductor_subckt(mname, g))
            lines.append(f"X{d.name} {' '.join(d.nodes)} {mname}")
        elif d.kind.startswith("sg13_lv_"):
            lines.append(f"X{d.name} {' '.join(d.nodes)} {d.kind} {_fmt(d.params)} rfmode={rfmode}")
        else:
            lines.append(f"X{d.name} {' '.join(d.nodes)} {d.kind} {_fmt(d.params)}")
    lines.append(f".ends {sub.name}")
    return "\n".join(models + lines) + "\n"


def render(block: str, rfmode: int = 1, params: dict[str, dict[str, float]] | None = None,
           overrides: dict[str, dict[str, float]] | None = None) -> str:
    """Simulation netlist of a block and its sub-blocks. `params`/`overrides` map
    block name -> {NAME: value} (used by tuning)."""
    out = []
    for b in SUBBLOCKS[block] + [block]:
        sub = parse(b, params=(params or {}).get(b), overrides=(overrides or {}).get(b))
        out.append(sim_subckt(sub, rfmode))
    return "\n".join(out)
