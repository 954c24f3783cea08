"""Reduce an extracted netlist: the stage after extraction that makes post-layout runs cheap.

Input: the bench-ready netlist of olta.verify.pex (`<block>_ext.sp`: kit devices, the
stitched spiral models, and klayout-pex's R and C, already passed through kpex's own
near-lossless TICER at 0.1 ps). Output: the same subcircuit with far fewer R, C and nodes.
Every pin and every device terminal (MOS, MIM, rppd, spiral model) is kept as a node;
only nodes that touch nothing but R and C are removed. Steps and their error bounds:

0. **Instance merge**: the m drawn instances of one schematic MOS (olta.verify.pexnet names
   them `<dev>`, `<dev>_m1`, ...; equal model, W, L and ng) become one device with m=<count>,
   as in the schematic, each terminal's instance nodes joined into one node. This is what
   makes a post-layout run cheap: the model is evaluated once per schematic device, not once
   per drawn instance (CS-LD: 32 PSP instances against the schematic's 6; a probe on
   5766a94 ran the schematic's two-tone deck at tt in 8.9 s, and the same deck with each m=
   written out as separate devices, no parasitic at all, in 47.9 s). It drops the
   resistance between the joined nodes (the instances then share one gate, drain, source and
   bulk node, each reached through the parallel of their paths) and gives the instances one
   mismatch draw, scaled by the kit as 1/sqrt(m W L), as the schematic's m= device has. The
   largest effective resistance between two joined nodes of one terminal is kept in `stats`
   (`joined_R_max_ohm`, per device and terminal), measured on the network before the join.
   The join is exact where the instances' nodes of a terminal sit at one potential when the
   device's current enters them in equal parts (a star of equal legs: CS-LD's input gates,
   16 ohm apart, are such a star); it is not where one instance sits nearer the rest of the
   net than the others (CS-LD's cascode: one of its seven gates 0.5 ohm from the VDD metal,
   the other six 3.1-3.3 ohm; joined, all seven gates hang at the near one's point). So each
   group is cut into parts (`_parts`): on every terminal the instances' node voltages per
   ampere of the device, its current split equally and every other device terminal and pin
   of the net held at 0 V (`injection_potentials`), taken in order and cut where they span
   more than SPREAD_MAX_OHM; each part of two or more becomes one m= device named by its
   first instance (`stats["split_instances"]`: the parts' sizes and each terminal's spread).
   Issue 39's probe on CS-LD's extraction with its bank (`code` 22, tt): the whole group
   merged moved f_peak 0.87 MHz, S11 0.12 dB and K 0.15 from the full netlist, past the
   agreement gate's tolerances, and shorting only the cascode's seven gate nodes on the
   full netlist gave the same; with the cascode and the bias device as drawn, 0.007 MHz,
   0.013 dB and 0.012, at 1.10x the merged netlist's run time. SPREAD_MAX_OHM = 2 ohm sits
   below the cascode's 2.7 ohm and above the mirror output's 1.71 ohm (merged or not, no
   figure moved by a tenth of its tolerance); the agreement gate (tests/test_reduce.py, every
   figure at tt) stays the check of the whole reduction.

1. **Parallel merge** (exact): R in parallel become one conductance, C in parallel one C.
2. **Node elimination** (TICER: Sheehan, "TICER: Realizable reduction of extracted RC
   circuits", ICCAD 1999): an internal node N with conductance G_N and capacitance C_N to its
   neighbours, time constant tau_N = C_N/G_N <= TAU_MAX_S, is removed: each pair of its
   resistive neighbours i, j gets g_i g_j / G_N (the Schur complement: exact at DC, so every
   operating point, DC current and mirror ratio is unchanged), and each of its capacitors c_k
   is split onto its resistive neighbours as c_k g_i / G_N (total C conserved, all elements
   positive). Against the exact elimination, the admittance between two neighbours lacks
   the first-order term s g_i g_j C_N / G_N^2: a relative error of at most w tau_N of what N
   passes on, 0.15 % at 2.45 GHz, 0.6 % at 10 GHz (the stability band's top) and 1.3 % at
   20 GHz (the top of the widest sweep) for TAU_MAX_S = 0.1 ps; the largest tau_N eliminated
   is kept in `stats` (`tau_eliminated_max_s`). A node with C only (no R) is removed exactly by
   series combination (its own DC level is undefined anyway), one with R only exactly by the
   star-mesh transform. A node whose elimination would add more elements than it removes by
   more than FILL_MAX is kept (the fill-in bound that keeps the matrix sparse).
3. **Coupling fold**: the coupling between two nets (nodes joined by resistors), neither of
   them the ground net (vss), whose total over every capacitor between them is at most
   C_FOLD_F, is replaced by the same C to ground at each end (Miller factor 1; every node
   keeps its total C). Totals, not elements: folding each capacitor below 10 aF on its own
   moved CS-LD's extracted S12 by 0.8 dB (a probe on the 5766a94 layout), because hundreds of
   small elements add up between the same two nets. C_FOLD_F = 10 aF in total between the
   input and the output would add 2 w C Z0 = 1.5e-5 (-96 dB) to S12 at 2.45 GHz, 0.01 dB on
   an S12 of -37 dB. The largest folded total of one net pair is kept in `stats`
   (`fold_max_pair_aF`).
4. Values are written with 6 significant digits (relative rounding 5e-7).
5. **Ground landing**: a capacitor at a node g of the ground net (vss's metal, a device's bulk
   or source terminal on it) lands on vss itself where R_eff(g, vss), through the ground net's
   resistors, times the total C at g is at most TAU_MAX_S: the C's current no longer flows
   through that R, a relative error of at most w R_eff C (0.15 % at 2.45 GHz), while the ground
   net's own resistors stay (the return currents of the devices still see them). The bench ties
   vss to the reference, so this is the assumption the substrate already makes (every
   substrate capacitor lands on vss, olta.verify.pexnet) extended to the ground metal's nodes
   where it holds within the bound. It removes most of the matrix's fill where the ground
   metal is low-ohmic: CR-LM's netlist after steps 1-3 held 1052 capacitors between its other
   nodes and the 37 other nodes of its ground net, 34 of which land (a probe at 94e6622: its
   two-tone set at tt then ran in 55 s instead of 79 s, 27 s on the schematic); CS-LD's ground
   nodes sit 11-50 ohm from its vss pin, so none of them lands.
   `stats`: `landed`, `land_tau_max_s`.

Steps 1-3 run twice (a fold can free a node for elimination), then step 5. The full netlist stays next to
the reduced one; olta.verify.pex writes both.
"""
import heapq
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import OltaError

TAU_MAX_S = 0.1e-12        # s: node elimination bound (see step 2)
C_FOLD_F = 10e-18          # F: coupling capacitors folded to ground (see step 3)
FILL_MAX = 20              # an elimination may add at most this many more elements than it removes
SPREAD_MAX_OHM = 2.0       # ohm: instance merge only within this spread per terminal (see step 0)
GROUND = "vss"             # the block's ground net: substrate caps land here (olta.verify.pexnet)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


@dataclass
class Settings:
    """What one reduction does; a test makes one too coarse on purpose with other values."""
    tau_max_s: float = TAU_MAX_S
    c_fold_f: float = C_FOLD_F
    fill_max: int = FILL_MAX


def value(v: str) -> float:
    """A SPICE number (1.5e-15, 2.3f, 10k, 1meg)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[a-zA-Z]?)", v.strip())
    if not m or m.group(2).lower() not in SCALE:
        raise OltaError(f"not a SPICE number: {v!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


@dataclass
class Network:
    """The R and C of one subcircuit as symmetric maps node -> {node: value}, plus the
    lines kept verbatim and the nodes that must stay."""
    head: list[str]                        # everything before .subckt (comments, models)
    subckt: str                            # the .subckt line
    kept: list[str]                        # device lines, verbatim
    protected: set[str]
    g: dict[str, dict[str, float]] = field(default_factory=lambda: defaultdict(dict))   # S
    c: dict[str, dict[str, float]] = field(default_factory=lambda: defaultdict(dict))   # F
    stats: dict = field(default_factory=dict)

    def add(self, kind: dict, a: str, b: str, v: float) -> None:
        if a == b or v == 0:
            return
        kind[a][b] = kind[a].get(b, 0.0) + v
        kind[b][a] = kind[b].get(a, 0.0) + v

    def remove_node(self, n: str) -> None:
        for kind in (self.g, self.c):
            for m in kind.pop(n, {}):
                del kind[m][n]
                if not kind[m]:
                    del kind[m]

    def counts(self) -> dict:
        nodes = set(self.g) | set(self.c)
        return {"R": sum(len(v) for v in self.g.values()) // 2,
                "C": sum(len(v) for v in self.c.values()) // 2, "devices": len(self.kept),
                "rc_nodes": len(nodes), "internal_nodes": len(nodes - self.protected)}


def device_nodes(line: str) -> list[str]:
    """Nodes of an X line: the positional tokens between the name and the model/subckt name."""
    pos = [t for t in line.split() if "=" not in t]
    return pos[1:-1]


MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
ROLES = ("d", "g", "s", "b")


def _device(line: str) -> tuple[str, list[str], str, list[str]]:
    """(name, nodes, model, key=value tokens) of an X line."""
    tok = line.split()
    pos = [t for t in tok if "=" not in t]
    return pos[0], pos[1:-1], pos[-1], [t for t in tok if "=" in t]


def instance_groups(kept: list[str]) -> dict[str, list[int]]:
    """Indices of the MOS lines that are instances of one schematic device: the same name
    without pexnet's `_m<k>` suffix, the same model and the same W, L, ng (and no m= yet)."""
    groups: dict[tuple, list[int]] = defaultdict(list)
    for i, ln in enumerate(kept):
        name, nodes, model, kv = _device(ln)
        if model in MOS and len(nodes) == 4 and not any(t.startswith("m=") for t in kv):
            groups[(re.sub(r"_m\d+$", "", name), model, tuple(sorted(kv)))].append(i)
    # each merged device takes its first instance's name (the schematic device's: pexnet writes
    # `<dev>` before `<dev>_m1`), unique even where two groups share a name stem
    return {_device(kept[v[0]])[0]: v for v in groups.values() if len(v) > 1}


class _Union:
    def __init__(self, prefer):
        self.parent, self.prefer = {}, prefer

    def find(self, x):
        self.parent.setdefault(x, x)
        while self.parent[x] != x:
            self.parent[x] = self.parent[self.parent[x]]
            x = self.parent[x]
        return x

    def join(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            keep, drop = sorted((ra, rb), key=self.prefer)
            self.parent[drop] = keep


def _resistance_pinv(rs: list[tuple[str, str, float]]) -> tuple[dict[str, int], np.ndarray]:
    """Node index and pseudo-inverse of the conductance Laplacian of the resistors rs (a, b, ohm):
    R_eff(a, b) = P[a,a] + P[b,b] - 2 P[a,b] for two nodes of one connected network."""
    idx: dict[str, int] = {}
    for a, b, _ in rs:
        idx.setdefault(a, len(idx))
        idx.setdefault(b, len(idx))
    lap = np.zeros((len(idx), len(idx)))
    for a, b, r in rs:
        i, j, y = idx[a], idx[b], 1.0 / r
        lap[i, i] += y; lap[j, j] += y; lap[i, j] -= y; lap[j, i] -= y
    return idx, np.linalg.pinv(lap)


def effective_resistance(rs: list[tuple[str, str, float]], nodes: list[str]) -> float:
    """Largest effective resistance (ohm) between two of `nodes` through the resistors rs
    (a, b, ohm); inf when two of them are not connected by resistors. With nodes[0] grounded,
    the grounded conductance matrix of its connected network is solved (sparse LU) for a unit
    current into each other node: G = its inverse at the nodes, R(0, a) = G_aa and R(a, b) =
    G_aa + G_bb - 2 G_ab (the pseudo-inverse's formula, without inverting the whole network:
    a supply net of a few thousand nodes took seconds per device as a dense pinv)."""
    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import splu
    idx: dict[str, int] = {}
    for a, b, _ in rs:
        idx.setdefault(a, len(idx))
        idx.setdefault(b, len(idx))
    if any(n not in idx for n in nodes):
        return math.inf
    if len(nodes) < 2:
        return 0.0
    n = len(idx)
    i = np.array([idx[a] for a, _, _ in rs])
    j = np.array([idx[b] for _, b, _ in rs])
    y = 1.0 / np.array([r for _, _, r in rs], float)
    _, comp = connected_components(coo_matrix((np.ones(len(rs)), (i, j)), shape=(n, n)), directed=False)
    ref = idx[nodes[0]]
    if any(comp[idx[m]] != comp[ref] for m in nodes):
        return math.inf
    keep = np.flatnonzero(comp == comp[ref])
    keep = keep[keep != ref]
    lap = coo_matrix((np.r_[y, y, -y, -y], (np.r_[i, j, i, j], np.r_[i, j, j, i])), shape=(n, n)).tocsc()
    pos = {int(k): p for p, k in enumerate(keep)}
    cols = [pos[idx[m]] for m in nodes[1:]]
    rhs = np.zeros((len(keep), len(cols)))
    rhs[cols, range(len(cols))] = 1.0
    g = splu(lap[keep][:, keep].tocsc()).solve(rhs)[cols, :]
    d = np.diag(g)
    worst = max([float(x) for x in d] + [float(d[a] + d[b] - 2 * g[a, b])
                                          for a in range(len(cols)) for b in range(a + 1, len(cols))])
    return worst if worst < 1e12 else math.inf


def injection_potentials(rs: list[tuple[str, str, float]], nodes: list[str], sinks: set[str]) -> list[float] | None:
    """Voltage (V per A: ohm) of each of `nodes` (one terminal's node of each instance) when one
    ampere enters them in equal parts and every sink of their network (resistors rs: a, b, ohm)
    other than them is held at 0 V: equal for a star of equal legs, rising along a chain. All 0
    where the network holds no other sink (no other current can flow through a join); None
    where the nodes are not all on one network."""
    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import splu
    idx: dict[str, int] = {}
    for a, b, _ in rs:
        idx.setdefault(a, len(idx))
        idx.setdefault(b, len(idx))
    if any(n not in idx for n in nodes):
        return None
    n = len(idx)
    i = np.array([idx[a] for a, _, _ in rs])
    j = np.array([idx[b] for _, b, _ in rs])
    y = 1.0 / np.array([r for _, _, r in rs], float)
    _, comp = connected_components(coo_matrix((np.ones(len(rs)), (i, j)), shape=(n, n)), directed=False)
    mine = comp[idx[nodes[0]]]
    if any(comp[idx[m]] != mine for m in nodes):
        return None
    held = {idx[s] for s in sinks if s in idx and comp[idx[s]] == mine} - {idx[m] for m in nodes}
    if not held:
        return [0.0] * len(nodes)
    free = np.array([k for k in np.flatnonzero(comp == mine) if k not in held])
    lap = coo_matrix((np.r_[y, y, -y, -y], (np.r_[i, j, i, j], np.r_[i, j, j, i])), shape=(n, n)).tocsc()
    pos = {int(k): p for p, k in enumerate(free)}
    rhs = np.zeros(len(free))
    for m in nodes:
        rhs[pos[idx[m]]] += 1.0 / len(nodes)
    v = splu(lap[free][:, free].tocsc()).solve(rhs)
    return [float(v[pos[idx[m]]]) for m in nodes]


def potential_runs(v: list[float], bound: float) -> list[int]:
    """A run label per entry: taken in order of (v, position), a new run starts where v lies more
    than `bound` above the first of the current run, so every run spans at most `bound`."""
    labels, run, start = [0] * len(v), -1, None
    for pos in sorted(range(len(v)), key=lambda k: (v[k], k)):
        if start is None or v[pos] - start > bound:
            run, start = run + 1, v[pos]
        labels[pos] = run
    return labels


def _parts(kept: list[str], idxs: list[int], rs_of, terminals: set[str]) -> tuple[list[list[int]], dict]:
    """The instances of one group in parts whose terminals lie within SPREAD_MAX_OHM of each
    other on every terminal (potential_runs of injection_potentials; an instance off its
    network a part of its own), in order of their first line; and each terminal's spread."""
    keys = [()] * len(idxs)
    spread = {}
    for role in range(4):
        nodes = [_device(kept[i])[1][role] for i in idxs]
        if len(set(nodes)) < 2:
            continue
        v = injection_potentials(rs_of(nodes[0]), nodes, terminals)
        labels = list(range(len(idxs))) if v is None else potential_runs(v, SPREAD_MAX_OHM)
        spread[ROLES[role]] = math.inf if v is None else max(v) - min(v)
        keys = [k + (lab,) for k, lab in zip(keys, labels)]
    parts = defaultdict(list)
    for pos, k in enumerate(keys):
        parts[k].append(idxs[pos])
    return sorted(parts.values(), key=lambda p: p[0]), spread


def merge_instances(kept: list[str], rc: list[list[str]], pins: list[str]) -> tuple[list[str], dict, dict, dict]:
    """Step 0: the kept lines with each part of an instance group (_parts) as one m= device
    named by its first instance, the node map (instance node -> joined node), per merged
    device and terminal the largest effective resistance between the joined nodes before the
    join, and, per group in more than one part, its parts' sizes and its terminals' spreads."""
    pinset = set(pins)
    rs = [(a, b, value(v)) for name, a, b, v in rc if name[0] in "Rr"]
    by_net = _Union(lambda n: n)
    for a, b, _ in rs:
        by_net.join(a, b)
    on_net: dict[str, list] = defaultdict(list)
    for r in rs:
        on_net[by_net.find(r[0])].append(r)
    rs_of = lambda node: on_net.get(by_net.find(node), [])
    terminals = pinset | {n for ln in kept for n in _device(ln)[1]}
    groups, split = {}, {}
    for dev, idxs in instance_groups(kept).items():
        parts, spread = _parts(kept, idxs, rs_of, terminals)
        if len(parts) > 1:
            split[dev] = {"parts": [len(p) for p in parts], "spread_ohm": spread}
        groups |= {_device(kept[p[0]])[0]: p for p in parts if len(p) > 1}
    u = _Union(lambda n: (n not in pinset, n))
    for idxs in groups.values():
        for role in range(4):
            first = _device(kept[idxs[0]])[1][role]
            for i in idxs[1:]:
                u.join(first, _device(kept[i])[1][role])
    joined = {}
    for dev, idxs in groups.items():
        for role in range(4):
            nodes = sorted({_device(kept[i])[1][role] for i in idxs})
            if len(nodes) > 1:
                joined.setdefault(dev, {})[ROLES[role]] = effective_resistance(rs_of(nodes[0]), nodes)
    out = []
    first_of = {idxs[0]: (dev, len(idxs)) for dev, idxs in groups.items()}
    skip = {i for idxs in groups.values() for i in idxs[1:]}
    for i, ln in enumerate(kept):
        if i in skip:
            continue
        name, nodes, model, kv = _device(ln)
        if i in first_of:
            name, kv = first_of[i][0], kv + [f"m={first_of[i][1]}"]
        out.append(" ".join([name, *(u.find(n) for n in nodes), model, *kv]))
    nodemap = {n: u.find(n) for n in list(u.parent)}
    return out, nodemap, joined, split


def read(text: str) -> Network:
    """The block's subcircuit is the last one in the file (the spiral models precede it)."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".subckt")]
    if not starts:
        raise OltaError("pexreduce: no .subckt in the extracted netlist")
    head, subckt, kept, rc = lines[:starts[-1]], lines[starts[-1]].strip(), [], []
    pins = subckt.split()[2:]
    for ln in lines[starts[-1] + 1:]:
        s = ln.strip()
        if s.lower().startswith(".ends"):
            break
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            raise OltaError(f"pexreduce: continuation lines are not expected in a converted netlist: {s}")
        tok = s.split()
        if tok[0][0] in "RrCc" and len(tok) == 4:
            rc.append(tok)
        elif tok[0][0] in "Xx":
            kept.append(s)
        else:
            raise OltaError(f"pexreduce: unexpected line in the extracted subcircuit: {s}")
    for name, _, _, v in rc:
        x = value(v)
        if not math.isfinite(x) or x < 0:
            raise OltaError(f"pexreduce: {name} has a value that is not a finite non-negative number: {v}")
        if name[0] in "Rr" and x == 0:
            raise OltaError(f"pexreduce: {name} is a zero resistor")
    n_dev = len(kept)
    kept, nodemap, spread, split = merge_instances(kept, rc, pins)
    protected = set(pins) | {n for ln in kept for n in device_nodes(ln)} | {GROUND}
    net = Network(head, subckt, kept, protected)
    net.stats["joined_R_max_ohm"] = spread
    net.stats["split_instances"] = split
    net.stats["full"] = {"R": sum(e[0][0] in "Rr" for e in rc), "C": sum(e[0][0] in "Cc" for e in rc),
                         "devices": n_dev}
    for name, a, b, v in rc:
        a, b = nodemap.get(a, a), nodemap.get(b, b)
        net.add(net.g if name[0] in "Rr" else net.c, a, b, 1.0 / value(v) if name[0] in "Rr" else value(v))
    return net


def _tau(net: Network, n: str) -> float:
    """Time constant (s) of node n: its C over its G; 0 where its elimination is exact (no C:
    star-mesh of resistors; no R: series capacitors)."""
    gsum = sum(net.g.get(n, {}).values())
    csum = sum(net.c.get(n, {}).values())
    return 0.0 if csum == 0 or gsum == 0 else csum / gsum


def _fill(net: Network, n: str) -> int:
    """Elements added minus elements removed by eliminating n (parallel ones counted as new:
    a bound)."""
    gn, cn = net.g.get(n, {}), net.c.get(n, {})
    r = len(gn)
    if r:
        new_r = sum(1 for i in gn for j in gn if i < j and j not in net.g.get(i, {}))
        new_c = sum(1 for i in gn for k in cn if k != i and k not in net.c.get(i, {}))
    else:                                   # C-only node: series combination
        new_r, new_c = 0, sum(1 for i in cn for k in cn if i < k and k not in net.c.get(i, {}))
    return new_r + new_c - r - len(cn)


def eliminate(net: Network, n: str) -> None:
    """Remove internal node n (TICER step; exact series combination for a C-only node)."""
    gn, cn = dict(net.g.get(n, {})), dict(net.c.get(n, {}))
    net.remove_node(n)
    G = sum(gn.values())
    if G > 0:
        items = list(gn.items())
        for x, (i, gi) in enumerate(items):
            for j, gj in items[x + 1:]:
                net.add(net.g, i, j, gi * gj / G)
            for k, ck in cn.items():
                if k != i:
                    net.add(net.c, i, k, ck * gi / G)
    else:
        C = sum(cn.values())
        items = list(cn.items())
        for x, (i, ci) in enumerate(items):
            for k, ck in items[x + 1:]:
                net.add(net.c, i, k, ci * ck / C)


def ticer(net: Network, s: Settings) -> int:
    """Eliminate internal nodes, quickest first, while tau <= s.tau_max_s and the fill-in
    bound holds. Returns the number of nodes removed."""
    heap = [(_tau(net, n), n) for n in (set(net.g) | set(net.c)) - net.protected]
    heapq.heapify(heap)
    done = 0
    while heap:
        t, n = heapq.heappop(heap)
        if n not in net.g and n not in net.c:
            continue
        now = _tau(net, n)
        if now != t:                      # stale entry: its neighbourhood changed
            heapq.heappush(heap, (now, n))
            continue
        if now > s.tau_max_s or _fill(net, n) > s.fill_max:
            continue
        nbrs = set(net.g.get(n, {})) | set(net.c.get(n, {}))
        eliminate(net, n)
        done += 1
        net.stats["tau_eliminated_max_s"] = max(net.stats.get("tau_eliminated_max_s", 0.0), now)
        for m in nbrs - net.protected:
            heapq.heappush(heap, (_tau(net, m), m))
    return done


def nets(net: Network) -> dict[str, str]:
    """node -> its net (the nodes joined by resistors), each net named by one of its nodes."""
    u = _Union(lambda n: n)
    for a in net.g:
        for b in net.g[a]:
            u.join(a, b)
    return {n: u.find(n) for n in set(net.g) | set(net.c)}


def fold(net: Network, s: Settings) -> dict:
    """Coupling between two nets, neither the ground net, whose total over every capacitor
    between them is at most s.c_fold_f -> to ground at both ends. Returns the count and the
    largest folded total of one net pair."""
    of = nets(net)
    gnd = of.get(GROUND)
    pair_total: dict[tuple[str, str], float] = defaultdict(float)
    for a in net.c:
        for b, v in net.c[a].items():
            if a < b and of[a] != of[b] and gnd not in (of[a], of[b]):
                pair_total[tuple(sorted((of[a], of[b])))] += v
    small = {p for p, v in pair_total.items() if v <= s.c_fold_f}
    count = 0
    for a in list(net.c):
        for b, v in list(net.c.get(a, {}).items()):
            if a < b and tuple(sorted((of[a], of[b]))) in small:
                del net.c[a][b]
                del net.c[b][a]
                net.add(net.c, a, GROUND, v)
                net.add(net.c, b, GROUND, v)
                count += 1
    for a in [a for a, d in net.c.items() if not d]:
        del net.c[a]
    return {"folded": count, "fold_max_pair_aF": max((pair_total[p] for p in small), default=0.0) * 1e18}


def ground_resistance(net: Network) -> dict[str, float]:
    """Effective resistance (ohm) from each node of the ground net to the GROUND node itself,
    through the ground net's resistors."""
    of = nets(net)
    if GROUND not in of:
        return {}
    rs = [(a, b, 1.0 / g) for a in net.g for b, g in net.g[a].items() if a < b and of[a] == of[GROUND]]
    if not rs:
        return {}
    idx, pinv = _resistance_pinv(rs)
    z = idx[GROUND]
    return {n: float(pinv[i, i] + pinv[z, z] - 2 * pinv[i, z]) for n, i in idx.items() if n != GROUND}


def land_on_ground(net: Network, s: Settings) -> dict:
    """Step 5: every capacitor at a node g of the ground net (other than GROUND itself) moves
    its end from g to GROUND, where R_eff(g, GROUND) times the C at g is at most s.tau_max_s.
    Returns the count moved and the largest such time constant."""
    r_gnd, moved, worst = ground_resistance(net), 0, 0.0
    for g, r in r_gnd.items():
        caps = dict(net.c.get(g, {}))
        tau = r * sum(caps.values())
        if not caps or tau > s.tau_max_s:
            continue
        for k, v in caps.items():
            del net.c[g][k]
            del net.c[k][g]
            net.add(net.c, k, GROUND, v)
            moved += 1
        worst = max(worst, tau)
    for a in [a for a, d in net.c.items() if not d]:
        del net.c[a]
    return {"landed": moved, "land_tau_max_s": worst}


def reduce(net: Network, s: Settings = Settings()) -> Network:
    """Steps 1-5 of the module docstring, in place; counts before and after in net.stats."""
    before, joined = net.counts(), dict(net.stats)
    f = fold(net, s)
    removed = ticer(net, s)
    f2 = fold(net, s)
    removed += ticer(net, s)
    landed = land_on_ground(net, s)
    net.stats = joined | landed | {
        "tau_eliminated_max_s": net.stats.get("tau_eliminated_max_s", 0.0), "before": before,
        "after": net.counts(), "eliminated": removed, "folded": f["folded"] + f2["folded"],
        "fold_max_pair_aF": max(f["fold_max_pair_aF"], f2["fold_max_pair_aF"]),
        "settings": {"tau_max_s": s.tau_max_s, "c_fold_f": s.c_fold_f, "fill_max": s.fill_max}}
    return net


def write(net: Network) -> str:
    out = list(net.head)
    st = net.stats
    out.append(f"* reduced by olta.verify.pexreduce: tau_max {st['settings']['tau_max_s']:.3g} s, "
               f"coupling fold <= {st['settings']['c_fold_f']:.3g} F; "
               f"R {st['before']['R']} -> {st['after']['R']}, C {st['before']['C']} -> {st['after']['C']}, "
               f"RC nodes {st['before']['rc_nodes']} -> {st['after']['rc_nodes']}")
    out += [net.subckt, *net.kept]
    out += _elements("Rred", net.g, lambda g: f"{1.0 / g:.6g}")           # ohm
    out += _elements("Cred", net.c, lambda c: f"{c * 1e15:.6g}f")         # fF, as kpex writes them
    out.append(".ends " + net.subckt.split()[1])
    return "\n".join(out) + "\n"


def _elements(prefix: str, kind: dict, fmt) -> list[str]:
    """One line per node pair of a symmetric map, in sorted order, named <prefix>_<k>."""
    pairs = [(a, b) for a in sorted(kind) for b in sorted(kind[a]) if a < b]
    return [f"{prefix}_{k} {a} {b} {fmt(kind[a][b])}" for k, (a, b) in enumerate(pairs)]


def reduce_text(text: str, s: Settings = Settings()) -> tuple[str, dict]:
    """Reduced netlist text and its stats."""
    net = reduce(read(text), s)
    return write(net), net.stats


def merge_parallel(text: str) -> tuple[str, dict]:
    """The full netlist with step 1 alone: in the block's subcircuit (the last one), every R
    and every C between the same two nodes (either order) become one element at the first
    one's place, its value the sum of the conductances or of the capacitances written to 17
    digits (exact but for the last bit); a lone R or C and every other line stay as written,
    in their place. The
    reduction gate's reference (olta.flow.reduction_check): the same network, fewer elements
    for ngspice to load and to check for truncation error each time step (CS-LD's full
    netlist, one two-tone at tt alone on one core: 232 s against 269 s, tones and IM3 the same
    to 4 decimals). stats: R and C lines before and after."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".subckt")]
    if not starts:
        raise OltaError("pexreduce: no .subckt in the extracted netlist")
    out, first, total = lines[:starts[-1] + 1], {}, {}
    counts, inside = {"R": 0, "C": 0}, True
    for ln in lines[starts[-1] + 1:]:
        tok = ln.split()
        inside = inside and not (tok and tok[0].lower() == ".ends")
        if inside and tok and tok[0][0] in "RrCc" and len(tok) == 4:
            kind, x = tok[0][0].upper(), value(tok[3])
            if not math.isfinite(x) or x <= 0:
                raise OltaError(f"pexreduce: {tok[0]} has a value that is not a finite positive number: {tok[3]}")
            counts[kind] += 1
            key = (kind, *sorted(tok[1:3]))
            if key not in first:
                first[key] = len(out)
                out.append(ln)
                total[key] = (tok[0], 0.0, 0)
            name, v, n = total[key]
            total[key] = (name, v + (1.0 / x if kind == "R" else x), n + 1)
        else:
            out.append(ln)
    for key, at in first.items():
        name, v, n = total[key]
        if n > 1:                  # a lone element keeps its line as written
            out[at] = f"{name} {key[1]} {key[2]} {1.0 / v if key[0] == 'R' else v!r}"
    after = {k: sum(key[0] == k for key in first) for k in ("R", "C")}
    return "\n".join(out) + "\n", {"before": counts, "after": after}


def reduce_file(full: Path, out: Path, s: Settings = Settings()) -> dict:
    text, st = reduce_text(Path(full).read_text(), s)
    Path(out).write_text(text)
    return st


# ---------------------------------------------------------------- agreement with the full netlist
# Tolerance of a reduced-netlist figure against the full netlist's, by the datasheet row's
# unit: (absolute, relative); the larger of the two holds. dB and dBm: 0.1 dB; f0 (GHz): 0.5 MHz
# everywhere (the band edges are 41.75 MHz from the band centre, so a stricter figure than 1 %
# holds across the band); power (mW) and the mirror ratio (''): 1 %; the bandwidth: 1 %; the IM3
# slope: 0.02 dB/dB (0.1 dB over the 5 dB level step it is taken on); voltages: 1 mV or 1 %.
# The '' unit also holds mu, K, |Delta| to 1 % and band_in_3dB (0 or 1) to equality.
AGREEMENT = {"dB": (0.1, 0.0), "dBm": (0.1, 0.0), "GHz": (0.5e-3, 0.0), "mW": (0.0, 0.01),
             "": (0.0, 0.01), "MHz": (0.0, 0.01), "dB/dB": (0.02, 0.0), "V": (1e-3, 0.01),
             # a bank's C figures (range, steps) to 0.5 %, its DNL to 0.02 of a step, the switch
             # nodes' DC level to 0.1 mV (the resolution of its row)
             "fF": (0.0, 0.005), "LSB": (0.02, 0.0), "mV": (0.1, 0.0)}
FOM_KEYS = ("FOM", "FOM_50")       # the ranking's figures, held in dB (10 log10) to 0.1 dB


def tolerance(unit: str, full: float) -> float:
    if unit not in AGREEMENT:
        raise OltaError(f"agreement: no tolerance for unit {unit!r}")
    a, r = AGREEMENT[unit]
    return max(a, r * abs(full))


def compared(block: str, *figs: dict) -> list[tuple[str, str]]:
    """(figure key, unit) of every datasheet row held at a corner (the trim's aside, and a bench's
    that every one of `figs` names as not run), plus each FOM that either of `figs` holds (a FOM
    on one side only then fails as not measured on the other)."""
    from .. import spec
    # the trim's rows are the die's: reduction_check trims once, on the reduced netlist, and
    # measures both netlists at that code (their benches are what is compared)
    rows = [r for r in spec.load(block)["parameters"] if spec.applies(r, "extracted")
            and not r["measure"].startswith("trim_")]
    # a bench that both sides name as not run (flow.measure's two_tone=False) is left out; named
    # on one side only, its figures are missing there and fail as not measured
    not_run = set.intersection(*(set(f.get("not_run", {}).get("figures", ())) for f in figs)) if figs else set()
    out = list(dict.fromkeys((r["measure"], r.get("unit") or "") for r in rows if r["measure"] not in not_run))
    return out + [(k, "FOM") for k in FOM_KEYS if any(k in f for f in figs)]


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def agreement(block: str, full: dict, reduced: dict) -> list[str]:
    """Every figure compared() of the reduced netlist against the full netlist's at one corner:
    one line per figure that is missing or not finite on either side, or apart by more than
    its tolerance. Empty: the reduction is harmless for this block."""
    out = []
    for key, unit in compared(block, full, reduced):
        a, b = full.get(key), reduced.get(key)
        if not (_finite(a) and _finite(b)):
            out.append(f"{block} {key}: not measured (full {a!r}, reduced {b!r})")
            continue
        if unit == "FOM":
            if a <= 0 or b <= 0:
                out.append(f"{block} {key}: not positive (full {a}, reduced {b})")
                continue
            diff, tol = abs(10 * math.log10(b / a)), 0.1
        else:
            diff, tol = abs(b - a), tolerance(unit, a)
        if diff > tol:
            out.append(f"{block} {key}: reduced {b:.6g} against full {a:.6g} {unit}: "
                       f"{diff:.3g} apart, tolerance {tol:.3g}")
    return out
