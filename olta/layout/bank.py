"""The tank banks' netlist and slot table, shared by their layout generator
(olta.layout.bank_unit): the bits and sizes read from the block's netlist by topology
(bank_of), and the bit of every slot of the 8 x 8 array (ARRAY_MAP, checked against the
netlist by check_slots).

The slot table: every bit but bit 0 has its cells in pairs mirrored through the array's
centre, so its centroid is the centre (a linear gradient of MIM C or of the switches moves no
bit's weight against another's). Bits are clustered, not interleaved: bit 5 fills two
opposite quadrants, the other bits the other two, each bit a contiguous block there. A cell
whose neighbour belongs to another bit couples its switch node to that bit's, and such a
coupling makes one bit's step depend on the other's state (the bank's C is then not the sum of
its bits: DNL that no cell size removes); clustering keeps such neighbours few. Measured in
issue 38 on CS-LD's extracted bank (olta/layout/bank_unit.py's layout, tt): with bit 5 on a
checkerboard, C at every code on was 39 fF (4.9 LSB) below the sum of the bits' steps and the
DNL 1.06 LSB; with the quadrants, 12.6 fF (1.6 LSB) and 0.28 LSB.
"""
from dataclasses import dataclass

from .. import OltaError
from ..netlist import parse
from .layers import snap

# Bit of every array slot, the top row first ('.' = the spare slot, left empty). Bit 5 in the
# top-left and bottom-right quadrants; the other two quadrants are point mirrors of each other:
# bit 4 (8 + 8), bit 3 (4 + 4), bit 2 (2 + 2), bit 1 (1 + 1), bit 0 next to the centre, the
# spare slot its mirror image.
ARRAY_MAP = (
    "55554444",
    "55554444",
    "55553333",
    "55550221",
    "122.5555",
    "33335555",
    "44445555",
    "44445555",
)
SPARE = "."


@dataclass(frozen=True)
class Bit:
    i: int
    units: int           # MIM cells and switch units
    cell: float          # MIM side (um, on the grid)
    s: str               # switch node
    b: str               # code pin


@dataclass(frozen=True)
class Bank:
    out: str
    vss: str
    bits: tuple[Bit, ...]
    sw: tuple[float, float, int]     # switch unit w, l (um), ng
    res: tuple[float, float, int]    # rppd w, l (um), b


# ------------------------------------------------------------------ netlist
def bank_of(block: str) -> Bank:
    """The bank's bits and sizes read from the netlist by topology (no names assumed)."""
    sub = parse(block)
    kinds = {"cap_cmim": [], "sg13_lv_nmos": [], "rppd": []}
    for d in sub.devices:
        if d.kind not in kinds:
            raise OltaError(f"{block}: {d.name} is a {d.kind}; a bank holds MIMs, nmos switches and rppds")
        kinds[d.kind].append(d)
    caps, sws, ress = kinds["cap_cmim"], kinds["sg13_lv_nmos"], kinds["rppd"]
    outs = {c.nodes[0] for c in caps}
    vsss = {n for d in sws for n in d.nodes[2:]}
    if len(outs) != 1 or len(vsss) != 1:
        raise OltaError(f"{block}: MIM top plates on {sorted(outs)}, switch sources on {sorted(vsss)}: one net each")
    out, vss = outs.pop(), vsss.pop()
    sw_of = {d.nodes[0]: d for d in sws}
    res_of = {next(n for n in d.nodes[:2] if n != vss): d for d in ress}
    bits = [_bit(block, c, sw_of.get(c.nodes[1]), res_of.get(c.nodes[1]), vss) for c in caps]
    bits.sort(key=lambda b: b.i)
    if [b.i for b in bits] != list(range(len(bits))) or len(sws) != len(bits) or len(ress) != len(bits):
        raise OltaError(f"{block}: bits {[b.i for b in bits]} with {len(sws)} switches and {len(ress)} rppds")
    return Bank(out, vss, tuple(bits), _same(block, sws, ("w", "l", "ng")), _same(block, ress, ("w", "l", "b")))


def _bit(block: str, cap, sw, res, vss: str) -> Bit:
    m = int(cap.params.get("m", 1))
    if sw is None or res is None or m & (m - 1):
        raise OltaError(f"{block}: {cap.name} needs m = 2^i, a switch and an rppd on {cap.nodes[1]}")
    if int(sw.params.get("m", 1)) != m or res.nodes[2] != vss:
        raise OltaError(f"{block}: {sw.name} m or {res.name} bulk does not match {cap.name}")
    if abs(cap.params["w"] - cap.params["l"]) > 1e-12:
        raise OltaError(f"{block}: {cap.name} is not square; the array holds square cells")
    return Bit(m.bit_length() - 1, m, snap(cap.params["w"] * 1e6), cap.nodes[1], sw.nodes[1])


def _same(block: str, devs, keys: tuple[str, ...]) -> tuple:
    """The one size every device of the list shares (lengths in um)."""
    sizes = {tuple(d.params.get(k, 0) for k in keys) for d in devs}
    if len(sizes) != 1:
        raise OltaError(f"{block}: {', '.join(d.name for d in devs)} differ in {keys}")
    w, l, n = sizes.pop()
    return w * 1e6, l * 1e6, int(n)


# ------------------------------------------------------------------ slot table
def slots() -> dict[int | None, list[tuple[int, int]]]:
    """(row, column) of every slot per bit, row 0 at the bottom; the spare under None."""
    n = len(ARRAY_MAP)
    out: dict[int | None, list[tuple[int, int]]] = {}
    for k, line in enumerate(ARRAY_MAP):
        for c, ch in enumerate(line):
            out.setdefault(None if ch == SPARE else int(ch), []).append((n - 1 - k, c))
    return out


def centroid_offset(cells: list[tuple[int, int]]) -> tuple[float, float]:
    """Centroid of the cells minus the array centre, in slot pitches (row, column)."""
    mid = (len(ARRAY_MAP) - 1) / 2
    return (sum(r for r, _ in cells) / len(cells) - mid, sum(c for _, c in cells) / len(cells) - mid)


def check_slots(bank: Bank) -> dict[int | None, list[tuple[int, int]]]:
    """The table against the netlist: 2^i slots per bit, the rest spare, every bit of more
    than one cell centred (its cells in pairs mirrored through the centre)."""
    table = slots()
    for b in bank.bits:
        got = table.get(b.i, [])
        if len(got) != b.units:
            raise OltaError(f"ARRAY_MAP holds {len(got)} slots of bit {b.i}; the netlist has {b.units} cells")
        if b.units > 1 and centroid_offset(got) != (0.0, 0.0):
            raise OltaError(f"ARRAY_MAP: bit {b.i} is not centred ({centroid_offset(got)})")
    if set(table) - {b.i for b in bank.bits} - {None}:
        raise OltaError(f"ARRAY_MAP names bits the netlist lacks: {sorted(set(table) - {None})}")
    return table
