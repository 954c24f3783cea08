"""Read a klayout-pex SPICE netlist and convert it for the benches.

kpex node names: `<net>` for a pin, `<net>.<node>.<layer>` inside a net's RC
network (e.g. `ind0_LB|out.$1569.TopMetal2`, `\\$3.P71.nSD`); a net with several
labels is named `a|b`. They are rewritten to plain SPICE names ([A-Za-z0-9_]).
MOS fingers are named after the schematic device they belong to (found by
matching terminal nets, see assign_fingers): the first finger of schematic
device M1 of sub-block `bias` is `Xbias.xm1`, so that ngspice's flattened name
`xdut.xbias.xm1` is the one olta.benches.op probes; the others `..._f<k>`.
"""
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import OltaError
from ..layout.mos import finger_width
from ..netlist import BLOCK_NAMES, parse

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT = MOS + ("cap_cmim", "rppd")
KEEP = {"sg13_lv_nmos": ("w", "l", "as", "ad", "ps", "pd"), "sg13_lv_pmos": ("w", "l", "as", "ad", "ps", "pd"),
        "cap_cmim": ("w", "l", "m"), "rppd": ("w", "l", "b", "m")}
SUBSTRATE = ("VSUBS", "sub!")              # kpex names for the substrate -> vss


@dataclass
class Element:
    name: str
    kind: str                               # model name, or "C" / "R"
    nodes: list[str]
    params: dict[str, str] = field(default_factory=dict)
    value: str = ""


@dataclass
class KpexNetlist:
    name: str
    pins: list[str]
    elements: list[Element]

    @staticmethod
    def read(path: Path) -> "KpexNetlist":
        lines, name, pins, els = _join(Path(path).read_text()), None, [], []
        for ln in lines:
            tok = ln.split()
            if tok[0].upper() == ".SUBCKT":
                name, pins = tok[1], [_unescape(t) for t in tok[2:]]
            elif tok[0].upper() == ".ENDS":
                break
            elif name is not None:
                els.append(_element(tok))
        if name is None:
            raise OltaError(f"{path}: no .SUBCKT")
        return KpexNetlist(name, pins, els)

    def stats(self) -> dict:
        kinds = defaultdict(int)
        for e in self.elements:
            kinds[e.kind] += 1
        c = sum(_num(e.value) for e in self.elements if e.kind == "C")
        return {"Cext": kinds.pop("C", 0), "Rext": kinds.pop("R", 0), "C_total_fF": c * 1e15,
                "devices": dict(kinds)}


def _join(text: str) -> list[str]:
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def _unescape(n: str) -> str:
    return n.replace("\\", "")


def _num(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise OltaError(f"not a SPICE number: {v}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(m.group(1)) * scale[m.group(2).lower()]


def _element(tok: list[str]) -> Element:
    name = tok[0]
    if name[0] in "CR":
        return Element(name, name[0], [_unescape(t) for t in tok[1:3]], value=tok[3])
    if name[0] != "X":
        raise OltaError(f"kpex netlist: unexpected element {' '.join(tok)}")
    pos = [t for t in tok[1:] if "=" not in t]
    kv = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
    if pos[-1] not in KIT:
        raise OltaError(f"kpex netlist: unknown device {pos[-1]} in {name}")
    return Element(name, pos[-1], [_unescape(t) for t in pos[:-1]], kv)


# ---------------------------------------------------------------- nets
def net_of(node: str) -> str:
    """kpex net of a node: the part before the first '.' ('ind0_LB|out.$3.Metal1' -> 'ind0_LB|out')."""
    return node.split(".", 1)[0]


def net_names(net: str) -> set[str]:
    return set(net.split("|"))


def san(node: str) -> str:
    if node in SUBSTRATE:
        return "vss"
    return re.sub(r"[^A-Za-z0-9_]", "_", node)


# ---------------------------------------------------------------- finger assignment
@dataclass
class SchMos:
    path: tuple[str, ...]                   # ('bias', 'MR')
    kind: str
    nodes: list[str]                        # d g s b, sub-block nets prefixed 'bias/'
    w_finger: float                         # m
    l: float                                # m
    count: int                              # ng * m fingers

    @property
    def token(self) -> str:
        return ".".join("x" + p.lower() for p in self.path)


def schematic_mos(block: str, path: tuple = (), netmap: dict | None = None) -> list[SchMos]:
    sub = parse(block)
    netmap = netmap or {p: p for p in sub.pins}
    nm = lambda n: netmap.get(n, "/".join(path + (n,)))
    out = []
    for d in sub.devices:
        nodes = [nm(n) for n in d.nodes]
        if d.kind in MOS:
            ng, m = int(d.params.get("ng", 1)), int(d.params.get("m", 1))
            out.append(SchMos(path + (d.name,), d.kind, nodes,
                              finger_width(d.params["w"] * 1e6, ng) * 1e-6, d.params["l"], ng * m))
        elif d.kind in BLOCK_NAMES:
            child = parse(d.kind)
            out += schematic_mos(d.kind, path + (d.name,), dict(zip(child.pins, nodes)))
    return out


def _orientations(f: Element) -> list[tuple[str, ...]]:
    d, g, s, b = (net_of(n) for n in f.nodes)
    return [(d, g, s, b), (s, g, d, b)]


def _try_bind(ext: tuple[str, ...], sch: list[str], bind: dict, rbind: dict) -> dict | None:
    """New bindings (ext net -> schematic net) that make ext fit sch, or None."""
    new: dict[str, str] = {}
    for e, s in zip(ext, sch):
        cur = bind.get(e, new.get(e))
        if cur is not None:
            if cur != s:
                return None
            continue
        if s in rbind or s in new.values():
            return None
        new[e] = s
    return new


def _fits(f: Element, m: SchMos) -> bool:
    p = f.params
    return f.kind == m.kind and abs(_num(p["w"]) / m.w_finger - 1) < 0.01 and abs(_num(p["l"]) / m.l - 1) < 0.01


def assign_fingers(fingers: list[Element], sch: list[SchMos], pins: list[str]) -> dict[str, SchMos]:
    """Each kpex MOS finger -> its schematic device, by terminal nets (sources and
    drains interchangeable), starting from the pin nets and propagating; a finger is
    assigned only when exactly one device fits it. Unassigned fingers are left out."""
    bind: dict[str, str] = {}
    for f in fingers:
        for n in f.nodes:
            hit = net_names(net_of(n)) & set(pins)
            if len(hit) == 1:
                bind[net_of(n)] = hit.pop()
    out: dict[str, SchMos] = {}
    changed = True
    while changed:
        changed = False
        rbind = {v: k for k, v in bind.items()}
        for f in [f for f in fingers if f.name not in out]:
            fits = [(m, b) for m in sch if _fits(f, m)
                    for b in (_try_bind(o, m.nodes, bind, rbind) for o in _orientations(f)) if b is not None]
            if len({id(m) for m, _ in fits}) != 1:
                continue
            if len(fits) == 1 or all(not b for _, b in fits):
                bind.update(fits[0][1])
                rbind = {v: k for k, v in bind.items()}
            out[f.name] = fits[0][0]
            changed = True
    return out


def finger_names(fingers: list[Element], sch: list[SchMos], pins: list[str]) -> dict[str, str]:
    """kpex finger name -> instance token ('Xbias.xmr', 'Xbias.xmr_f1', ... ; 'Xext_<n>' if unassigned)."""
    owner = assign_fingers(fingers, sch, pins)
    seen: dict[str, int] = defaultdict(int)
    out = {}
    for f in fingers:
        m = owner.get(f.name)
        if m is None:
            out[f.name] = "Xext_" + san(f.name[1:])
            continue
        k = seen[m.token]
        seen[m.token] += 1
        out[f.name] = "X" + m.token + (f"_f{k}" if k else "")
    return out


# ---------------------------------------------------------------- conversion
def _dev_line(e: Element, name: str) -> str:
    kv = " ".join(f"{k}={e.params[k]}" for k in KEEP[e.kind] if k in e.params)
    rf = " rfmode=1" if e.kind in MOS else ""
    return f"{name} {' '.join(san(n) for n in e.nodes)} {e.kind} {kv}{rf}"


def check_names(kn: KpexNetlist) -> None:
    nodes = {n for e in kn.elements for n in e.nodes} | set(kn.pins)
    by = defaultdict(set)
    for n in nodes:
        by[san(n)].add(n)
    clash = {k: v for k, v in by.items() if len(v) > 1 and not v <= set(SUBSTRATE) | {"vss"}}
    if clash:
        raise OltaError(f"kpex node names collide after rewriting: {list(clash.items())[:3]}")


def convert(kn: KpexNetlist, block: str, inductors: list[tuple]) -> str:
    """Bench subckt: schematic pins in schematic order; inductors as
    (instance, (la, lb, sub) nodes, (model name, model subckt))."""
    pins = parse(block).pins
    missing = [p for p in pins if p not in kn.pins]
    if kn.name != block or missing:
        raise OltaError(f"kpex netlist {kn.name}: schematic pins {missing} not among its pins {kn.pins}")
    check_names(kn)
    mos = [e for e in kn.elements if e.kind in MOS]
    names = finger_names(mos, schematic_mos(block), pins)
    lines = [f"* {block}: extracted by klayout-pex (2.5D, RC), converted by olta.verify.pexnet",
             f"* unassigned MOS fingers: {sum(v.startswith('Xext_') for v in names.values())}"]
    lines += [m[1] for _, _, m in inductors]
    lines.append(f".subckt {block} {' '.join(pins)}")
    for inst, nodes, (mname, _) in inductors:
        lines.append(f"{inst} {' '.join(san(n) for n in nodes)} {mname}")
    for i, e in enumerate(kn.elements):
        if e.kind in ("C", "R"):
            lines.append(f"{e.name} {san(e.nodes[0])} {san(e.nodes[1])} {e.value}")
        else:
            lines.append(_dev_line(e, names.get(e.name, f"Xd{i}")))
    lines.append(f".ends {block}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- checks on the result
def net_parasitics(kn: KpexNetlist, node: str) -> dict:
    """R and C of the kpex net holding `node`: element counts, total C to other nets (fF)."""
    net = net_of(node)
    on = lambda n: net_of(n) == net
    rs = [e for e in kn.elements if e.kind == "R" and on(e.nodes[0]) and on(e.nodes[1])]
    cs = [e for e in kn.elements if e.kind == "C" and (on(e.nodes[0]) or on(e.nodes[1]))]
    return {"net": net, "n_R": len(rs), "n_C": len(cs),
            "C_fF": sum(_num(e.value) for e in cs) * 1e15}


def resistance(kn: KpexNetlist, a: str, b: str) -> float:
    """Effective DC resistance (ohm) between two nodes through the Rext network."""
    net = net_of(a)
    rs = [e for e in kn.elements if e.kind == "R" and net_of(e.nodes[0]) == net]
    idx: dict[str, int] = {}
    for e in rs:
        for n in e.nodes:
            idx.setdefault(n, len(idx))
    if a not in idx or b not in idx:
        raise OltaError(f"no resistor touches {a if a not in idx else b}")
    g = np.zeros((len(idx), len(idx)))
    for e in rs:
        i, j = idx[e.nodes[0]], idx[e.nodes[1]]
        y = 1.0 / max(_num(e.value), 1e-6)
        g[i, i] += y; g[j, j] += y; g[i, j] -= y; g[j, i] -= y
    keep = [k for k in range(len(idx)) if k != idx[b]]
    rhs = np.zeros(len(idx)); rhs[idx[a]] = 1.0
    v = np.linalg.lstsq(g[np.ix_(keep, keep)], rhs[keep], rcond=None)[0]
    return float(v[keep.index(idx[a])])
