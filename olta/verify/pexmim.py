"""Merge the drawn MIM cells of each schematic MIM into one m= device: the compact netlist of a
sub-block (an LNA's tank bank) stitched into its LNA's extracted netlist (olta.verify.pex).

Input: a block's converted extracted netlist (`<block>_ext.sp`, olta.verify.pexnet), where each
drawn MIM cell is a kit device of its own (`Xd<k> ... cap_cmim w= l=`). CS-LD's bank draws its
schematic MIMs (m = 1, 2, ..., 32) as 63 cells; in an LNA bench each is one more kit subcircuit
to evaluate and two more nodes that pexreduce must keep, which made a two-tone transient of an
LNA with its bank slow (an earlier attempt: 737 s against 16.5 s on the schematic).

Step (the MIM counterpart of pexreduce's step 0 for MOS instances):
1. Nets: the nodes joined by the netlist's resistors. A schematic net is found by a pin (its
   name) or by a schematic MOS's terminal (pexnet names the drawn instances of schematic
   device S3 `xs3`, `xs3_m1`, ... with terminals in the schematic's d g s b order).
2. Each MIM cell is assigned to the one schematic cap_cmim whose nodes (PLUS, MINUS: top and
   bottom plate, in that order) are the nets its terminals sit on and whose w and l it has
   (within W_L_TOL_M). A cell that fits none or more than one, or a schematic MIM whose cell count
   is not its m, fails (OltaError): the layout is not the schematic's, or a net is not found.
3. The cells of one schematic MIM become one device `x<name>` with m=<count>: each terminal's
   cell nodes are joined into one node (a pin if one of them is, else the first by name). The
   resistance between the joined nodes is dropped (the cells then share one top and one
   bottom node, each reached through the parallel of their paths); the largest effective
   resistance between two joined nodes of one terminal, before the join, is kept in the stats
   (`joined_R_max_ohm`). Resistors and capacitors whose two ends are joined are dropped
   (counted). The merged device takes one mismatch draw for its m cells, as the schematic's
   m= device does (the kit scales the draw by its w and l only).
Then pexreduce reduces the result as any extracted netlist (the freed plate nodes are internal
nodes now). tests/test_bank_compact.py holds the compact bank's C and Q at every code against
the bank's own reduced netlist (olta.benches.bank, tt) within COMPACT_TOL.
"""
import hashlib
import json
import math
import re
from collections import defaultdict
from pathlib import Path

from .. import OltaError
from ..layout.layers import GRID_UM
from ..netlist import parse
from . import pexreduce
from .pexreduce import _device, _Union, effective_resistance, value

MIM = "cap_cmim"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# a cell's w and l against its schematic MIM's: half the drawing grid (the layout draws the
# schematic's size snapped to the grid); the bank's bit sizes lie 10-50 nm apart (CS-LD: 2.96-3.13 um)
W_L_TOL_M = GRID_UM / 2 * 1e-6
# tolerance of the compact bank against the bank's reduced netlist, per code at tt. C: 0.5 %,
# the bank's fF rows' tolerance in pexreduce.AGREEMENT. Q: 1 %, 0.4 at the bank's Q_min limit
# of 40 (in the LNA the tank's loss is mostly the spiral's, so 1 % of the bank's Q moves the
# tank's Q by less). Measured on CS-LD's bank (unit-cell layout, this issue): C within 6e-7,
# Q within 0.1 % (the compact bank's higher: the joined plates drop resistance).
COMPACT_TOL = {"C_rel": 0.005, "Q_rel": 0.01}


def _split(text: str) -> tuple[list[str], str, list[str]]:
    """(lines before the block's .subckt, the .subckt line, its body up to .ends) of the last
    subcircuit; OltaError for a text without one or without its .ends."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".subckt")]
    if not starts:
        raise OltaError("pexmim: no .subckt in the extracted netlist")
    body = lines[starts[-1] + 1:]
    ends = [i for i, ln in enumerate(body) if ln.strip().lower().startswith(".ends")]
    if not ends:
        raise OltaError("pexmim: the extracted subcircuit has no .ends (truncated)")
    return lines[:starts[-1]], lines[starts[-1]].strip(), [ln.strip() for ln in body[:ends[0]]]


def _elements(body: list[str]) -> tuple[list[list[str]], list[str]]:
    """(R and C lines as tokens, X lines) of a subcircuit body; anything else: OltaError."""
    rc, devs = [], []
    for s in body:
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        if tok[0][0] in "RrCc" and len(tok) == 4:
            x = value(tok[3])
            if not math.isfinite(x) or x < 0 or (tok[0][0] in "Rr" and x == 0):
                raise OltaError(f"pexmim: {tok[0]} has no finite positive value: {tok[3]}")
            rc.append(tok)
        elif tok[0][0] in "Xx" and len(tok) >= 3:
            devs.append(s)
        else:
            raise OltaError(f"pexmim: unexpected line in the extracted subcircuit: {s}")
    return rc, devs


def _params(kv: list[str]) -> dict[str, float]:
    return {k: value(v) for k, v in (t.split("=", 1) for t in kv)}


def _nets(rc: list[list[str]]) -> _Union:
    u = _Union(lambda n: n)
    for name, a, b, _ in rc:
        if name[0] in "Rr":
            u.join(a, b)
    return u


def schematic_nets(block: str, pins: list[str], devs: list[str], net: _Union) -> dict[str, str]:
    """Extracted net (its union root) -> schematic net, from the pins and the terminals of
    the schematic's MOS (instances `x<name>`, `x<name>_m<k>`, terminals d g s b)."""
    sch = {"x" + d.name.lower(): d for d in parse(block).devices if d.kind in MOS}
    out: dict[str, str] = {}

    def bind(node: str, sch_net: str):
        root = net.find(node)
        if out.setdefault(root, sch_net) != sch_net:
            raise OltaError(f"pexmim {block}: nets {out[root]} and {sch_net} are one extracted net (short)")
    for p in pins:
        bind(p, p)
    for ln in devs:
        name, nodes, model, _ = _device(ln)
        d = sch.get(re.sub(r"_m\d+$", "", name.lower()))
        if model in MOS and d is not None:
            for n, s in zip(nodes, d.nodes):
                bind(n, s)
    return out


def assign(block: str, pins: list[str], devs: list[str], net: _Union) -> dict[str, list[int]]:
    """Schematic MIM name -> indices (into devs) of its drawn cells (step 2)."""
    of = schematic_nets(block, pins, devs, net)
    mims = [d for d in parse(block).devices if d.kind == MIM]
    cells: dict[str, list[int]] = {d.name: [] for d in mims}
    for i, ln in enumerate(devs):
        name, nodes, model, kv = _device(ln)
        if model != MIM:
            continue
        if len(nodes) != 2:
            raise OltaError(f"pexmim {block}: {name} has {len(nodes)} nodes, a {MIM} has 2")
        at = [of.get(net.find(n)) for n in nodes]
        p = _params(kv)
        fits = [d for d in mims if d.nodes[:2] == at and all(
            abs(p.get(k, 0.0) - d.params[k]) <= W_L_TOL_M for k in ("w", "l"))]
        if len(fits) != 1:
            raise OltaError(f"pexmim {block}: MIM cell {name} (w={p.get('w')}, l={p.get('l')}) between nets "
                            f"{at} fits {len(fits)} schematic MIMs {[d.name for d in fits]}")
        cells[fits[0].name].append(i)
    for d in mims:
        if len(cells[d.name]) != int(d.params.get("m", 1)):
            raise OltaError(f"pexmim {block}: {d.name} has {len(cells[d.name])} drawn cells, "
                            f"the schematic m={int(d.params.get('m', 1))}")
    return cells


def merge_text(text: str, block: str) -> tuple[str, dict]:
    """Step 3 on a converted extracted netlist: (the netlist with every schematic MIM one m=
    device, stats)."""
    head, subckt, body = _split(text)
    pins = subckt.split()[2:]
    rc, devs = _elements(body)
    net = _nets(rc)
    cells = assign(block, pins, devs, net)
    pinset = set(pins)
    join = _Union(lambda n: (n not in pinset, n))
    rs = [(a, b, value(v)) for name, a, b, v in rc if name[0] in "Rr"]
    stats: dict = {"cells": {}, "joined_R_max_ohm": {}}
    for dev, idx in cells.items():
        stats["cells"][dev] = len(idx)
        for t, role in enumerate(("plus", "minus")):
            nodes = sorted({_device(devs[i])[1][t] for i in idx})
            for n in nodes[1:]:
                join.join(nodes[0], n)
            if len(nodes) > 1:
                root = net.find(nodes[0])
                mine = [r for r in rs if net.find(r[0]) == root]
                stats["joined_R_max_ohm"].setdefault(dev, {})[role] = effective_resistance(mine, nodes)
    node = join.find
    first = {idx[0]: dev for dev, idx in cells.items()}
    merged = {i for idx in cells.values() for i in idx}
    lines, dropped = [], defaultdict(int)
    for i, ln in enumerate(devs):
        name, nodes, model, kv = _device(ln)
        if i in first:
            m = len(cells[first[i]])
            kv = [t for t in kv if not t.startswith("m=")] + [f"m={m}"]
            lines.append(" ".join(["x" + first[i].lower(), *map(node, nodes), model, *kv]))
        elif i not in merged:
            lines.append(" ".join([name, *map(node, nodes), model, *kv]))
    for name, a, b, v in rc:
        if node(a) == node(b):
            dropped[name[0].upper()] += 1
        else:
            lines.append(f"{name} {node(a)} {node(b)} {v}")
    stats["dropped"] = dict(dropped)
    note = (f"* MIM cells merged by olta.verify.pexmim: {sum(stats['cells'].values())} cells into "
            f"{len(cells)} m= devices; dropped between joined nodes: {dropped['R']} R, {dropped['C']} C")
    return "\n".join([*head, note, subckt, *lines, f".ends {subckt.split()[1]}"]) + "\n", stats


def compact(full: Path, block: str) -> tuple[Path, dict]:
    """merge_text then pexreduce on `<block>_ext.sp` -> `<block>_mim.sp` beside it, its stats in
    mim.json; reused while the full netlist, this code and pexreduce's are unchanged."""
    full = Path(full)
    if not full.is_file():
        raise OltaError(f"pexmim: extracted netlist missing: {full}")
    out, rec = full.with_name(full.name.replace("_ext.sp", "_mim.sp")), full.parent / "mim.json"
    text = full.read_text()
    h = hashlib.sha256(text.encode())
    for f in ("pexmim.py", "pexreduce.py"):
        h.update((Path(__file__).parent / f).read_bytes())
    if out.is_file() and rec.is_file():
        old = json.loads(rec.read_text())
        if old.get("stamp") == h.hexdigest():
            return out, old["stats"]
    merged, st = merge_text(text, block)
    red, rst = pexreduce.reduce_text(merged)
    stats = {"merge": st, "reduce": rst}
    out.write_text(red)
    rec.write_text(json.dumps({"stamp": h.hexdigest(), "stats": stats}, indent=1))
    return out, stats


def agreement(full: dict, compact_: dict, tol: dict = COMPACT_TOL) -> list[str]:
    """C and Q per code of the compact bank against the bank's reduced netlist (each the
    `curves` of olta.benches.bank): one line per code apart by more than its tolerance, and
    per curve missing, of another length or not finite. Empty: they agree."""
    out = []
    for key, rel in (("C_fF", tol["C_rel"]), ("Q", tol["Q_rel"])):
        a = (full.get("curves") or {}).get(key)
        b = (compact_.get("curves") or {}).get(key)
        if not a or not b or len(a) != len(b):
            out.append(f"{key}: not measured on both (reduced {a!r:.60}, compact {b!r:.60})")
            continue
        for code, (x, y) in enumerate(zip(a, b)):
            if not (math.isfinite(x) and math.isfinite(y)) or x <= 0:
                out.append(f"{key} code {code}: not a finite positive value (reduced {x}, compact {y})")
            elif abs(y / x - 1) > rel:
                out.append(f"{key} code {code}: compact {y:.6g} against reduced {x:.6g}: "
                           f"{abs(y / x - 1):.3g} apart, tolerance {rel:.3g}")
    return out
