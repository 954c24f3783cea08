"""Planted faults for the checks' own tests: each is a file under tests/faults/ that a test
applies to a copy, never a switch in the product (the generators and netlists draw the design
and nothing else).

  faults/layout/*.diff   a unified diff of the sources (olta/), applied with `git apply` to a
                         copy of the tree; the layout is drawn by the patched copy
  faults/netlist/*.diff  a unified diff of a block's netlist (blocks/), applied the same way;
                         the layout is drawn from the patched copy, the checks read its netlist
  faults/gds/*.py        a KLayout Python script that edits a copy of the drawn GDS:
                         `<script> IN.gds OUT.gds TOPCELL [ARG]`
  faults/cdl/*.py        a script that edits a copy of the CDL the LVS reads:
                         `<script> IN.cdl OUT.cdl DEVICE PARAM CHANGE`
  faults/extracted/*.py  a script that edits a copy of a block's reduced extracted netlist:
                         `<script> IN.sp OUT.sp`
  faults/method/*.diff   a unified diff of the sources (olta/), applied like a layout fault; a step
                         of the method (the reduction after extraction) is run by the patched copy

Each file opens with the header below (its first line says it is a deliberate test bug); the
tests read what must catch it from the same header, so the header cannot claim what the test
does not hold:
  # DELIBERATE TEST BUG: ...
  # breaks: what the fault breaks
  # caught by: <check> <finding>      the check that must fail and the finding it must report
  # blocks: <block> ...                every block it is planted in (a fixed list, run in CI)
  # each: pin                          optional: one case per pin of the block (the ARG)
  # pins: <block>:<pin> ...            optional, with each: pin: the one pin of each block named
                                     here instead (pin_args); a block not named: every pin
"""
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
KINDS = ("layout", "netlist", "gds", "cdl", "extracted", "method")
SUFFIX = {"layout": ".diff", "netlist": ".diff", "gds": ".py", "cdl": ".py", "extracted": ".py", "method": ".diff"}
SCRIPTED = ("cdl", "extracted", "method")    # faults on a netlist copy or a method step: each test runs its own
BANNER = "# DELIBERATE TEST BUG"
KEYS = ("breaks", "caught by", "blocks", "each", "pins")
EACH = ("pin",)                    # what a fault may be planted once per (its `each`)
TREE = ("olta", "blocks")          # what a patched copy holds: the flow and the block folders


class PlantError(Exception):
    """A planted fault that cannot be applied (a malformed header, a patch that no longer
    applies, a script that fails): the test that needs it fails, never skips."""


@dataclass(frozen=True)
class Fault:
    name: str
    path: Path
    kind: str
    breaks: str
    check: str
    finding: str
    blocks: tuple[str, ...]
    each: str | None = None
    pins: tuple[tuple[str, str], ...] = ()     # (block, pin) of its `pins` line


def read(path: Path) -> Fault:
    """A fault file's header (the comment lines before its first other line)."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith(BANNER):
        raise PlantError(f"{path}: first line must start with '{BANNER}'")
    head: dict[str, str] = {}
    key = None
    for ln in lines[1:]:
        if not ln.startswith("#"):
            break
        m = re.match(r"#\s*([a-z ]+):\s*(.*)$", ln)
        if m and m.group(1) in KEYS:
            key = m.group(1)
            head[key] = m.group(2).strip()
        elif key == "breaks" and ln.startswith("#   "):
            head[key] += " " + ln[1:].strip()
    missing = [k for k in KEYS[:3] if not head.get(k)]
    if missing:
        raise PlantError(f"{path}: header lacks {', '.join(missing)}")
    if head.get("each") not in (None, *EACH):
        raise PlantError(f"{path}: each: {head['each']!r} is none of {', '.join(EACH)}")
    check, _, finding = head["caught by"].partition(" ")
    kind = Path(path).parent.name
    if kind not in KINDS or Path(path).suffix != SUFFIX[kind]:
        raise PlantError(f"{path}: not a {'/'.join(KINDS)} fault file")
    blocks = tuple(head["blocks"].split())
    return Fault(Path(path).stem, Path(path), kind, head["breaks"], check, finding.strip(), blocks,
                 head.get("each"), _pins(path, head, blocks))


def _pins(path: Path, head: dict, blocks: tuple[str, ...]) -> tuple[tuple[str, str], ...]:
    """The header's `pins` line as (block, pin) pairs, one per block at most, each block one
    the fault is planted in; only with `each: pin`."""
    pairs = [tuple(t.split(":")) for t in head.get("pins", "").split()]
    if pairs and head.get("each") != "pin":
        raise PlantError(f"{path}: a pins line without each: pin")
    if any(len(p) != 2 or p[0] not in blocks for p in pairs) or len({p[0] for p in pairs}) != len(pairs):
        raise PlantError(f"{path}: pins {head.get('pins')!r}: not one <block>:<pin> per block it is planted in")
    return tuple(pairs)


def all_faults() -> list[Fault]:
    return [read(p) for kind in KINDS for p in sorted((FAULTS / kind).glob(f"*{SUFFIX[kind]}"))]


def by_name(name: str) -> Fault:
    hits = [f for f in all_faults() if f.name == name]
    if len(hits) != 1:
        raise PlantError(f"{len(hits)} planted faults named {name}")
    return hits[0]


def block_pins(block: str) -> list[str]:
    """The block's declared ports (its datasheet's pins, in port order)."""
    from olta.spec import port_order
    return port_order(block)


def pin_args(f: Fault, block: str) -> list[str | None]:
    """The ARGs fault f is planted with on block, one case each: none for a fault without
    `each`; for `each: pin` the pin its `pins` line names for the block (one of the block's
    datasheet pins), else every pin of the block."""
    if f.each is None:
        return [None]
    pins = block_pins(block)
    named = dict(f.pins).get(block)
    if named is None:
        return pins
    if named not in pins:
        raise PlantError(f"{f.path.name}: pins names {named} on {block}, not one of its pins {' '.join(pins)}")
    return [named]


def plain(check: str, finding: str | None = None) -> list[tuple[str, str, str, str | None]]:
    """(block, fault name, finding, arg) of every layout-drawing fault (layout, netlist and gds
    kinds; a SCRIPTED fault's cases are its test's own) the check must catch (with that finding,
    if given), on every block it is planted in (and each of its pin_args, for a fault planted
    once per pin)."""
    out = []
    for f in all_faults():
        if f.kind in SCRIPTED or f.check != check or finding not in (None, f.finding):
            continue
        for b in f.blocks:
            for a in pin_args(f, b):
                out.append((b, f.name, f.finding, a))
    return out


def cases(check: str, finding: str | None = None, skip: tuple[str, ...] = ()):
    """plain() as pytest params with readable ids; findings in `skip` left out (a dedicated test
    holds them)."""
    import pytest
    return [pytest.param(*c, id=f"{c[0]}-{c[1]}" + (f"-{c[3]}" if c[3] else ""))
            for c in plain(check, finding) if c[2] not in skip]


def copy_tree(dst: Path) -> Path:
    """A copy of the flow and the block folders under dst (the repo is never touched)."""
    if dst.exists():                 # an earlier run's copy: start again from the repo
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    for d in TREE:
        shutil.copytree(ROOT / d, dst / d, ignore=shutil.ignore_patterns("__pycache__"))
    return dst


def apply(fault: Fault, root: Path) -> Path:
    """`git apply` the fault's diff to the copy at root (outside a repository git apply works on
    plain files, as patch does); a patch that no longer applies is a PlantError."""
    if fault.kind not in ("layout", "netlist", "method"):
        raise PlantError(f"{fault.name}: a {fault.kind} fault is a script, not a patch")
    r = subprocess.run(["git", "apply", "--whitespace=nowarn", str(fault.path)], cwd=root,
                       capture_output=True, text=True)
    if r.returncode:
        raise PlantError(f"{fault.path.name} does not apply: {r.stderr.strip()}")
    return root


def patched(fault: Fault, dst: Path) -> Path:
    """A copy of the tree with the fault's patch applied; returns its root."""
    return apply(fault, copy_tree(dst))


def read_netlists_from(out_dir: Path, monkeypatch) -> Path:
    """Point this process's checks (netlist, CDL, datasheet pins) at the block folders of the
    patched copy that draw() made under out_dir (a netlist fault); the repo stays untouched."""
    from olta import netlist
    blocks = Path(out_dir) / "tree" / "blocks"
    if not blocks.is_dir():
        raise PlantError(f"no patched copy under {out_dir}")
    monkeypatch.setattr(netlist, "BLOCKS", blocks)
    monkeypatch.setenv("OLTA_BLOCKS", str(blocks))
    return blocks


def _env(root: Path) -> dict:
    return dict(os.environ, PYTHONPATH=str(root), OLTA_BLOCKS=str(root / "blocks"))


def build_in(root: Path, block: str, out_dir: Path) -> Path:
    """Draw `block` with the olta of the copy at root (a subprocess: the patched sources),
    checking that it is the copy's olta that ran."""
    code = ("import sys, olta; from olta.layout.blocks import build; "
            "print(olta.__file__); print(build(sys.argv[1], sys.argv[2]))")
    r = subprocess.run([sys.executable, "-c", code, block, str(out_dir)], cwd=root, env=_env(root),
                       capture_output=True, text=True)
    if r.returncode:
        raise PlantError(f"drawing {block} in the patched copy failed: {r.stderr.strip().splitlines()[-1:]}")
    where, gds = r.stdout.split()[-2:]
    if not Path(where).resolve().is_relative_to(root.resolve()):
        raise PlantError(f"the patched copy drew with {where}, not its own olta")
    return Path(gds)


def reduce_in(root: Path, full: Path, out: Path) -> Path:
    """The reduction (olta.verify.pexreduce.reduce_text) of the full extracted netlist `full` run
    by the olta of the copy at root (a method fault), into `out`; checks that the copy's ran."""
    code = ("import sys; from pathlib import Path; from olta.verify import pexreduce as P; "
            "print(P.__file__); Path(sys.argv[2]).write_text(P.reduce_text(Path(sys.argv[1]).read_text())[0])")
    r = subprocess.run([sys.executable, "-c", code, str(full), str(out)], cwd=root, env=_env(root),
                       capture_output=True, text=True)
    if r.returncode or not out.is_file():
        raise PlantError(f"the patched copy's reduction failed: {r.stderr.strip().splitlines()[-1:]}")
    if not Path(r.stdout.split()[-1]).resolve().is_relative_to(root.resolve()):
        raise PlantError(f"the reduction ran with {r.stdout.split()[-1]}, not the patched copy's")
    return out


def run_script(fault: Fault, src: Path, out: Path, *args) -> Path:
    r = subprocess.run([sys.executable, str(fault.path), str(src), str(out), *map(str, args)],
                       capture_output=True, text=True, cwd=ROOT)
    if r.returncode or not out.is_file():
        raise PlantError(f"{fault.path.name} failed: {(r.stderr or r.stdout).strip().splitlines()[-1:]}")
    return out


def draw(block: str, name: str, out_dir: Path, arg=None) -> Path:
    """The block's layout with the fault planted, out_dir/<block>__<fault>.gds (top cell: the
    block): drawn by a patched copy (layout and netlist faults) or drawn by the product and
    edited by the fault's script (gds faults)."""
    from olta.layout.blocks import build
    fault = by_name(name)
    if block not in fault.blocks:
        raise PlantError(f"{name} is not planted in {block} (its blocks: {' '.join(fault.blocks)})")
    out_dir = Path(out_dir)
    out = out_dir / f"{block}__{name}.gds"          # its own name: never taken for the block's own GDS
    if fault.kind in ("layout", "netlist"):
        root = patched(fault, out_dir / "tree")
        return build_in(root, block, out_dir).replace(out)
    if fault.kind == "gds":
        good = build(block, out_dir / "good")
        args = (block,) if arg is None else (block, arg)
        return run_script(fault, good, out, *args)
    raise PlantError(f"{name}: a {fault.kind} fault edits a netlist copy, not a layout")
