"""Read a klayout-pex SPICE netlist and convert it for the benches.

kpex node names: `<net>` for a pin, `<net>.<node>.<layer>` inside a net's RC
network (e.g. `ind0_LB|out.$1569.TopMetal2`, `\\$3.P71.nSD`); a net with several
labels is named `a|b`. They are rewritten to plain SPICE names ([A-Za-z0-9_]); an unlabelled
net (`$8`: KLayout's cluster number) takes the name of the schematic net the MOS finger
assignment binds it to (`s5`), so the names do not depend on the LVS's numbering.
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
        """kpex's netlist, read only if whole: one .SUBCKT ... .ENDS with nothing after it but
        .end (a truncated file has no .ENDS), every statement parses, and at least one R and one
        C (an RC extraction without either lost its parasitics). Else one OltaError line naming
        the file (and the line that does not parse)."""
        path = Path(path)
        st = _statements(_text(path))
        if not st or st[0][1].split()[0].upper() != ".SUBCKT" or len(st[0][1].split()) < 2:
            raise OltaError(f"extracted netlist {path}: no .SUBCKT line first")
        if st[-1][1].upper() == ".END":          # a closing .end after the subcircuit is plain SPICE
            st = st[:-1]
        ends = [k for k, (_, s) in enumerate(st) if s.split()[0].upper() == ".ENDS"]
        if not ends:
            raise OltaError(f"extracted netlist {path}: no .ENDS (truncated)")
        if ends[0] != len(st) - 1:
            n, s = st[ends[0] + 1]
            raise OltaError(f"extracted netlist {path}:{n}: text after .ENDS: {s[:SHOW_CHARS]}")
        els = []
        for n, s in st[1:-1]:
            try:
                els.append(_element(s.split()))
            except (OltaError, IndexError, KeyError, ValueError):
                raise OltaError(f"extracted netlist {path}:{n}: cannot parse: {s[:SHOW_CHARS]}") from None
        lost = [f"no {what} (no {k} line)" for k, what in PARASITICS.items() if not any(e.kind == k for e in els)]
        if lost:
            raise OltaError(f"extracted netlist {path}: parasitics missing: {', '.join(lost)}")
        head = st[0][1].split()
        return KpexNetlist(head[1], [_unescape(x) for x in head[2:]], els)

    def stats(self) -> dict:
        kinds = defaultdict(int)
        for e in self.elements:
            kinds[e.kind] += 1
        c = sum(_num(e.value) for e in self.elements if e.kind == "C")
        return {"Cext": kinds.pop("C", 0), "Rext": kinds.pop("R", 0), "C_total_fF": c * 1e15,
                "devices": dict(kinds)}


PARASITICS = {"R": "resistor", "C": "capacitor"}    # element letter -> what its absence means
SHOW_CHARS = 120                                     # of a quoted netlist line


def _text(path: Path) -> str:
    if not path.is_file():
        raise OltaError(f"extracted netlist missing: {path}")
    try:
        return path.read_text()
    except UnicodeDecodeError as e:
        raise OltaError(f"extracted netlist {path} is not text (byte {e.start})") from None


def _statements(text: str) -> list[tuple[int, str]]:
    """(first line number, statement) with '+' continuations joined, comments and blanks out."""
    out: list[tuple[int, str]] = []
    for n, ln in enumerate(text.splitlines(), 1):
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:])
        else:
            out.append((n, s))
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
    """One statement as kpex writes it: `C|R<name> n1 n2 value`, or `X<name> nodes... <kit model>
    key=value...`, every value a SPICE number (else OltaError)."""
    name = tok[0]
    if name[0] in "CR":
        if len(tok) != 4:
            raise OltaError(f"kpex netlist: {name} has {len(tok)} fields, expected 4")
        _num(tok[3])
        return Element(name, name[0], [_unescape(t) for t in tok[1:3]], value=tok[3])
    if name[0] != "X":
        raise OltaError(f"kpex netlist: unexpected element {' '.join(tok)}")
    pos = [t for t in tok[1:] if "=" not in t]
    kv = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
    if len(pos) < 2 or pos[-1] not in KIT:
        raise OltaError(f"kpex netlist: unknown device {pos[-1] if pos else '-'} in {name}")
    for v in kv.values():
        _num(v)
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
    ng: int = 1                             # fingers per instance in the schematic

    @property
    def token(self) -> str:
        return ".".join("x" + p.lower() for p in self.path)


def schematic_mos(block: str, path: tuple = (), netmap: dict | None = None, cut=()) -> list[SchMos]:
    """Every MOS of the block, sub-blocks included, but those of the sub-block instances named
    in `cut` (cut out of the layout and extracted on their own: olta.verify.pexcut)."""
    sub = parse(block)
    netmap = netmap or {p: p for p in sub.pins}
    nm = lambda n: netmap.get(n, "/".join(path + (n,)))
    out = []
    for d in sub.devices:
        if d.name in cut:
            continue
        nodes = [nm(n) for n in d.nodes]
        if d.kind in MOS:
            ng, m = int(d.params.get("ng", 1)), int(d.params.get("m", 1))
            out.append(SchMos(path + (d.name,), d.kind, nodes,
                              finger_width(d.params["w"] * 1e6, ng) * 1e-6, d.params["l"], ng * m, ng))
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


def assign_fingers(fingers: list[Element], sch: list[SchMos],
                   pins: list[str]) -> tuple[dict[str, SchMos], dict[str, str]]:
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
    return out, bind


@dataclass
class Merged:
    """One drawn MOS instance (ng fingers sharing diffusion) as one kit device."""
    name: str
    sch: SchMos
    nodes: list[str]                        # d g s b: one kpex node per terminal
    ng: int


def _instances(fingers: list[Element]) -> list[list[Element]]:
    """Fingers joined by shared source/drain nodes (one drawn multi-finger instance)."""
    parent = {f.name: f.name for f in fingers}
    find = lambda x: x if parent[x] == x else find(parent[x])
    by_node: dict[str, str] = {}
    for f in fingers:
        for n in (f.nodes[0], f.nodes[2]):
            if n in by_node:
                parent[find(f.name)] = find(by_node[n])
            by_node[n] = f.name
    groups: dict[str, list[Element]] = defaultdict(list)
    for f in fingers:
        groups[find(f.name)].append(f)
    return list(groups.values())


def _roles(f: Element, m: SchMos, bind: dict[str, str]) -> list[str]:
    """Finger nodes in the schematic terminal order d g s b (drain/source by the net binding)."""
    d, g, s, b = f.nodes
    return [s, g, d, b] if bind.get(net_of(d)) != m.nodes[0] and bind.get(net_of(s)) == m.nodes[0] else [d, g, s, b]


def _place(e: Element) -> tuple:
    """An element by its nodes, kind and values, not its name: kpex names devices in the order
    the LVS inside it extracts them, which can differ run to run; their device-terminal nodes are
    numbered by their place in the layout (olta.verify.kpex_run, 4.). The converted netlist's
    order uses the converted node names (_namer), which hold for unlabelled nets too."""
    return tuple(e.nodes), e.kind, tuple(sorted(e.params.items())), e.value


def merge_fingers(fingers: list[Element], sch: list[SchMos],
                  pins: list[str]) -> tuple[list[Merged], dict[str, str], list[Element], dict[str, str]]:
    """Merge each drawn instance's fingers into one device with ng fingers (the kit model is
    not split-invariant in rfmode: 70 single-finger devices do not simulate as 7 x ng=10).
    Returns the devices, the node collapse map (finger node -> the instance's node per
    terminal; it drops only the resistance between fingers of one instance), and the
    fingers that fit no schematic device (a layout that differs from the schematic, e.g. a
    planted fault), which stay single devices, and the net binding (kpex net -> schematic net).
    A layout whose diffusion sharing does not group the fingers as the schematic's m x ng
    (e.g. dual-gate cascode fingers, paired by their shared source) is merged into the
    schematic's m instances of ng fingers, taken in extraction order: the model structure
    stays the schematic's, the layout adds its parasitics."""
    owner, bind = assign_fingers(fingers, sch, pins)
    out, collapse = [], {}
    left = [f for f in fingers if f.name not in owner]
    for m in sch:
        mine = [f for f in fingers if owner.get(f.name) is m]
        if len(mine) != m.count:
            left += mine
            continue
        insts, ng = _instances(mine), m.ng
        if any(len(i) != ng for i in insts):
            insts = [mine[k:k + ng] for k in range(0, len(mine), ng)]
        for k, inst in enumerate(sorted(insts, key=lambda i: min(_place(f) for f in i))):
            roles = [_roles(f, m, bind) for f in inst]
            rep = [min(r[t] for r in roles) for t in range(4)]
            for r in roles:
                for t in range(4):
                    if r[t] not in pins:
                        collapse[r[t]] = rep[t]
            out.append(Merged(m.token + (f"_m{k}" if k else ""), m, rep, ng))
    return out, collapse, left, bind


# ---------------------------------------------------------------- gate resistance
GATE_LAYER = "GatPoly"


def layer_of(node: str) -> str:
    """A kpex node's layer ('rfin.P1.GatPoly' -> 'GatPoly'); a net's own node ('rfin', '$4') -> ''."""
    parts = node.split(".")
    return parts[-1] if len(parts) > 2 else ""


def islands(pairs) -> dict[str, str]:
    """node -> a root node shared by every node the (a, b) pairs join (union-find)."""
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        while parent.setdefault(x, x) != x:
            x = parent[x]
        return x
    for a, b in pairs:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    return {n: find(n) for n in list(parent)}


def gate_poly(kn: KpexNetlist, merged: list["Merged"], collapse: dict[str, str]) -> dict[str, str]:
    """The gate resistance counted once: the kit's RF model (rfmode=1) holds the gate electrode's
    own R (RSHG over the fingers, RGO per instance: ~45 ohm for one 10-finger instance of
    2 um x 0.13 um), and kpex extracts the same poly again. Every GatPoly node joined to one
    merged instance's gate node by GatPoly-to-GatPoly resistors alone is collapsed into that gate
    node (node -> gate node, on collapse's names): the poly between them is dropped, the poly
    contacts to Metal1 and the metal beyond stay (the layout's access, which the model's test
    structures do not share). A poly island reaching two instances' gates is kept whole."""
    c = lambda n: collapse.get(n, n)
    root = islands((c(e.nodes[0]), c(e.nodes[1])) for e in kn.elements
                   if e.kind == "R" and all(layer_of(n) == GATE_LAYER for n in e.nodes))
    groups: dict[str, list[str]] = defaultdict(list)
    for n, r in root.items():
        groups[r].append(n)
    gates = {c(m.nodes[1]) for m in merged}
    out = {}
    for nodes in groups.values():
        mine = [n for n in nodes if n in gates]
        if len(mine) == 1:
            out |= {n: mine[0] for n in nodes if n != mine[0]}
    return out


# ---------------------------------------------------------------- conversion
def _dev_line(e: Element, name: str, node) -> str:
    kv = " ".join(f"{k}={e.params[k]}" for k in KEEP[e.kind] if k in e.params)
    rf = " rfmode=1" if e.kind in MOS else ""
    return f"{name} {' '.join(node(n) for n in e.nodes)} {e.kind} {kv}{rf}"


def _mos_line(m: Merged, node) -> str:
    """Merged instance: total width, ng; junction areas from the kit's ng formula (as the schematic)."""
    return (f"{m.name} {' '.join(node(n) for n in m.nodes)} {m.sch.kind} "
            f"w={m.sch.w_finger * m.ng:.6g} l={m.sch.l:.6g} ng={m.ng} rfmode=1")


def check_names(kn: KpexNetlist) -> None:
    nodes = {n for e in kn.elements for n in e.nodes} | set(kn.pins)
    by = defaultdict(set)
    for n in nodes:
        by[san(n)].add(n)
    # sorted: the message names the same clashes whatever the string-hash seed (set order)
    clash = sorted((k, sorted(v)) for k, v in by.items() if len(v) > 1 and not v <= set(SUBSTRATE) | {"vss"})
    if clash:
        raise OltaError(f"kpex node names collide after rewriting: {clash[:3]}")


def null_finger(f: Element) -> bool:
    """A MOS finger whose every terminal is on one net (a tied-off dummy drawn in the layout
    only, as olta.verify.cdl.is_null_device leaves such devices out of the schematic): it fits
    no schematic device and is kept as a device of its own."""
    return len({net_of(n) for n in f.nodes}) == 1


def _namer(kn: KpexNetlist, collapse: dict[str, str], bind: dict[str, str]):
    """Node -> its name in the converted netlist: collapsed into its merged terminal, an
    unlabelled kpex net (`$8`, numbered by the LVS inside kpex, not by the layout) renamed after
    the schematic net the finger assignment binds it to (`s5`, `bias_x` for `bias/x`), then
    sanitised. Two kpex nodes that would get one name: OltaError."""
    nets = {net_of(n) for e in kn.elements for n in e.nodes}
    rename = {net: bind[net].replace("/", "_") for net in nets if net.startswith("$") and net in bind}

    def name(n: str) -> str:
        n = collapse.get(n, n)
        net = net_of(n)
        return san(rename[net] + n[len(net):] if net in rename else n)
    seen: dict[str, str] = {}
    for n in sorted({n for e in kn.elements for n in e.nodes}):
        k = collapse.get(n, n)
        if seen.setdefault(name(n), k) != k:
            raise OltaError(f"extracted nodes {seen[name(n)]} and {k} both named {name(n)}")
    return name


def joint_pins(kn: KpexNetlist, pins: list[str]) -> dict[str, str]:
    """A net's own node (no `.`) named by a schematic pin and cut ports together (`vss|vss_sb0`)
    -> the pin: kpex puts a net's substrate and well capacitances on the node of its joint name,
    which is the pin's own node when the pin is its only label; a cut port's label would move them
    off the pin (CS-LD: 3482 capacitances on `vss|vss_sb0`, none on `vss`), and the ground net
    must stay `vss` for olta.verify.pexreduce."""
    out = {}
    for n in {n for e in kn.elements for n in e.nodes}:
        names = n.split("|")
        hit = [x for x in names if x in pins]
        if "." not in n and len(names) > 1 and len(hit) == 1 and set(names) <= set(kn.pins):
            out[n] = hit[0]
    return out


def convert(kn: KpexNetlist, block: str, inductors: list[tuple], inlined: list[tuple] = ()) -> str:
    """Bench subckt: schematic pins in schematic order; inductors as
    (instance, (la, lb, sub) nodes, (model name, model subckt)); cut sub-blocks as
    (schematic instance, port nodes in the sub-block's pin order, its own extracted netlist
    text), inlined (inline_subckt). The finger assignment leaves the cut sub-blocks' MOS out
    of the schematic side: the rest holds none of them."""
    pins = parse(block).pins
    missing = [p for p in pins if p not in kn.pins]
    if kn.name != block or missing:
        raise OltaError(f"kpex netlist {kn.name}: schematic pins {missing} not among its pins {kn.pins}")
    check_names(kn)
    fingers = sorted((e for e in kn.elements if e.kind in MOS), key=_place)
    cut = {d.name for d, _, _ in inlined}
    merged, collapse, left, bind = merge_fingers(fingers, schematic_mos(block, cut=cut), pins)
    poly = gate_poly(kn, merged, collapse)
    collapse = {k: poly.get(v, v) for k, v in collapse.items()} | poly
    joint = joint_pins(kn, pins)          # after the finger collapse: a terminal may collapse onto one
    collapse = {k: joint.get(v, v) for k, v in collapse.items()} | joint
    node = _namer(kn, collapse, bind)
    lines = [f"* {block}: extracted by klayout-pex (2.5D, RC), converted by olta.verify.pexnet",
             f"* MOS fingers merged into {len(merged)} drawn instances",
             f"* unassigned MOS fingers: {sum(not null_finger(f) for f in left)}",
             f"* null MOS fingers (every terminal on one net, layout dummies LVS purges): "
             f"{sum(null_finger(f) for f in left)}"]
    lines += [m[1] for _, _, m in inductors]
    lines.append(f".subckt {block} {' '.join(pins)}")
    for inst, nodes, (mname, _) in inductors:
        lines.append(f"{inst} {' '.join(node(n) for n in nodes)} {mname}")
    lines += [_mos_line(m, node) for m in merged]
    dropped = defaultdict(int)
    # every element in the order of its place, not of kpex's element order (see _place)
    named = lambda e: (tuple(node(n) for n in e.nodes), *_place(e)[1:])
    rc = sorted((e for e in kn.elements if e.kind in ("C", "R")), key=named)
    for e in rc:
        a, b = node(e.nodes[0]), node(e.nodes[1])
        if a != b:                          # an element inside a merged terminal is dropped
            lines.append(f"{e.name} {a} {b} {e.value}")
        else:
            dropped[e.kind] += 1
    others = sorted([e for e in kn.elements if e.kind not in MOS + ("C", "R")] + left, key=named)
    lines += [_dev_line(e, f"Xd{i}", node) for i, e in enumerate(others)]
    taken = {t for ln in lines[lines.index(f".subckt {block} {' '.join(pins)}"):] for t in ln.split()}
    for dev, ports, text in inlined:
        lines += inline_subckt(text, dev, [node(p) for p in ports], taken)
    lines.append(f".ends {block}")
    lines.insert(3, f"* dropped inside merged terminals: {dropped['R']} R, {dropped['C']} C "
                    f"(gate poly: {len(poly)} GatPoly nodes into their instance's gate, olta.verify.pexnet.gate_poly)")
    return "\n".join(lines) + "\n"


def inline_subckt(text: str, dev, ports: list[str], taken: set[str] = frozenset()) -> list[str]:
    """A sub-block's own extracted netlist (its last .subckt) written into the block's subckt
    as schematic instance `dev` (olta.netlist.Device) on `ports` (nodes, in the sub-block's pin
    order): device X<k> becomes X<dev>.x<k> (ngspice's flattened name xdut.x<dev>.x<k> is the
    schematic's, which olta.benches.op probes), R/C <k> becomes R<dev>_<k>, internal node n
    becomes <dev>_n (lower case). A first comment line names the instance as a subckt line
    would. An internal node name in `taken` (the block's own nodes) fails."""
    lines = [ln.strip() for ln in text.splitlines()]
    starts = [i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    if not starts:
        raise OltaError(f"{dev.name}: no .subckt in its extracted netlist")
    head = lines[starts[-1]].split()
    sub, pins = head[1], head[2:]
    if len(pins) != len(ports):
        raise OltaError(f"X{dev.name}: {len(ports)} ports for {sub}'s {len(pins)} pins")
    pre = dev.name.lower()
    nodes = dict(zip(pins, ports))
    rename = lambda n: nodes.get(n) or f"{pre}_{n}"
    out = [f"* X{dev.name} {' '.join(ports)} {sub}_ext: {sub}'s own extraction inlined "
           f"(devices X{dev.name}.<name>, nodes {pre}_<node>)"]
    for ln in lines[starts[-1] + 1:]:
        if ln.lower().startswith(".ends"):
            break
        if not ln or ln.startswith("*"):
            continue
        tok = ln.split()
        if tok[0][0] in "RrCc" and len(tok) == 4:
            out.append(f"{tok[0][0].upper()}{pre}_{tok[0][1:]} {rename(tok[1])} {rename(tok[2])} {tok[3]}")
        elif tok[0][0] in "Xx":
            pos = [t for t in tok[1:] if "=" not in t]
            kv = [t for t in tok[1:] if "=" in t]
            out.append(" ".join([f"X{dev.name}.{tok[0].lower()}", *map(rename, pos[:-1]), pos[-1], *kv]))
        else:
            raise OltaError(f"{sub}: unexpected line in its extracted netlist: {ln}")
    else:
        raise OltaError(f"{sub}: its extracted netlist has no .ends (truncated)")
    inner = {t for ln in out[1:] for t in ln.split()[1:] if t.startswith(pre + "_")}
    if clash := sorted(inner & set(taken)):
        raise OltaError(f"X{dev.name}: inlined node names {clash[:3]} are nodes of the block itself")
    return out


# ---------------------------------------------------------------- checks on the result
def components(kn: KpexNetlist) -> dict[str, str]:
    """node -> its net, by the Rext connections (a pin node such as `ind0_LA` is joined to
    its network `ind0_LA|vdd.*`); each net named by its longest kpex net name."""
    parent: dict[str, str] = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n
    for e in kn.elements:
        for n in e.nodes:
            find(n)
        if e.kind == "R":
            parent[find(e.nodes[0])] = find(e.nodes[1])
    for n in list(parent):           # same kpex net name: same net, joined or not by R
        parent[find(n)] = find(net_of(n))
    names: dict[str, str] = {}
    for n in parent:
        r, cand = find(n), net_of(n)
        if len(cand) > len(names.get(r, "")):
            names[r] = cand
    return {n: names[find(n)] for n in parent}


def net_parasitics(kn: KpexNetlist, node: str) -> dict:
    """R and C of the net holding `node`: element counts and total C to other nets (fF)."""
    comp = components(kn)
    net = comp[node]
    on = lambda n: comp[n] == net
    rs = [e for e in kn.elements if e.kind == "R" and on(e.nodes[0])]
    cs = [e for e in kn.elements if e.kind == "C" and on(e.nodes[0]) != on(e.nodes[1])]
    return {"net": net, "n_R": len(rs), "n_C": len(cs),
            "C_fF": sum(_num(e.value) for e in cs) * 1e15}


def resistance(kn: KpexNetlist, a: str, b: str | set[str]) -> float:
    """Effective DC resistance (ohm) between two nodes of one net through its Rext network;
    `b` may be a set of nodes taken together (e.g. every source terminal of a transistor)."""
    comp = components(kn)
    bs = {b} if isinstance(b, str) else set(b)
    if not bs or any(comp[a] != comp[n] for n in bs) or a in bs:
        raise OltaError(f"{a} and {sorted(bs)[:3]} are not distinct nodes of one net")
    rs = [e for e in kn.elements if e.kind == "R" and comp[e.nodes[0]] == comp[a]]
    idx: dict[str, int] = {}
    for e in rs:
        for n in e.nodes:
            idx.setdefault(n, len(idx))
    g = np.zeros((len(idx), len(idx)))
    for e in rs:
        i, j = idx[e.nodes[0]], idx[e.nodes[1]]
        y = 1.0 / max(_num(e.value), 1e-6)
        g[i, i] += y; g[j, j] += y; g[i, j] -= y; g[j, i] -= y
    keep = [k for k in range(len(idx)) if k not in {idx[n] for n in bs}]
    rhs = np.zeros(len(idx)); rhs[idx[a]] = 1.0
    v = np.linalg.solve(g[np.ix_(keep, keep)], rhs[keep])
    return float(v[keep.index(idx[a])])


# ---------------------------------------------------------------- back-annotated resizing
RESIZABLE = ("cap_cmim", "rppd")


def _wl(params: dict) -> tuple[float, float]:
    return params["w"], params["l"]


def resize(text: str, block: str, overrides: dict[str, float]) -> str:
    """The converted extracted netlist with passive sizes changed by `overrides` (params.yaml
    names) in place of the drawn ones: tuning against the layout's parasitics without a new
    layout per step. Only MIM and rppd sizes (w, l) may change, and only where the drawn
    (w, l) of that kind identifies one schematic device. It rewrites w and l on the matching
    lines of the extracted netlist text in place and nothing else: the layout is not redrawn
    and not extracted again, so the wiring and parasitics around a resized part stay those
    of the drawn size. A result tuned this way holds for a layout only after that layout is
    drawn at the new sizes and extracted, which this function does not do."""
    drawn, new = parse(block).devices, parse(block, overrides=overrides).devices
    lines = text.splitlines()
    for d0, d1 in zip(drawn, new):
        if d0.params == d1.params:
            continue
        if d0.kind not in RESIZABLE or {k for k in d0.params if d0.params[k] != d1.params[k]} - {"w", "l"}:
            raise OltaError(f"{block}: {d0.name} ({d0.kind}) cannot be resized on the extracted "
                            f"netlist (only w/l of {', '.join(RESIZABLE)}): draw and extract it")
        sig = _wl(d0.params)
        twins = [d.name for d in drawn if d is not d0 and d.kind == d0.kind and _wl(d.params) == sig]
        if twins:
            raise OltaError(f"{block}: {d0.name} has the same drawn size as {twins}: ambiguous in the extracted netlist")
        hit = 0
        for i, ln in enumerate(lines):
            tok = ln.split()
            # a sub-block's device (Xbank.xc4, inlined by inline_subckt) is none of the block's own
            if len(tok) < 3 or tok[0][0] != "X" or "." in tok[0] or d0.kind not in tok:
                continue
            kv = dict(t.split("=", 1) for t in tok if "=" in t)
            if all(abs(_num(kv[k]) / v - 1) < 1e-4 for k, v in zip(("w", "l"), sig)):
                kv["w"], kv["l"] = f"{d1.params['w']:.6g}", f"{d1.params['l']:.6g}"
                lines[i] = " ".join([t for t in tok if "=" not in t] + [f"{k}={v}" for k, v in kv.items()])
                hit += 1
        if not hit:
            raise OltaError(f"{block}: no {d0.kind} of w={sig[0]:.6g} l={sig[1]:.6g} ({d0.name}) in the "
                            "extracted netlist: the layout is not of the sizes in params.yaml")
    return "\n".join(lines) + "\n"
