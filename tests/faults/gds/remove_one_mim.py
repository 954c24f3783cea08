# DELIBERATE TEST BUG: a fault that olta's tests plant in a copy of the drawn GDS; never applied
# to the product.
# breaks: one unit MIM cell of a tank bank's array gone (its MIM shape removed, the plates left
#   as plain metal), so its bit has one cell fewer than the netlist's m
# caught by: lvs xref
# blocks: tank_bank_cs_ld tank_bank_cr_lm
"""Usage: remove_one_mim.py IN.gds OUT.gds TOPCELL

The top cell is flattened first (the cells may be drawn in child cells); the MIM shape removed
is the one whose centre is the highest, then the leftmost (a fixed choice, not a random one)."""
import sys

import klayout.db as kdb

from olta.layout.layers import LAYERS


def main(src: str, out: str, top: str) -> None:
    ly = kdb.Layout()
    ly.read(src)
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"no cell {top} in {src}")
    cell.flatten(True)
    mim = ly.layer(*LAYERS["MIM"])
    shapes = list(cell.shapes(mim).each())
    if len(shapes) < 2:
        sys.exit(f"{top}: {len(shapes)} MIM shapes, not an array")
    pick = max(shapes, key=lambda s: (s.bbox().center().y, -s.bbox().center().x))
    cell.shapes(mim).erase(pick)
    ly.write(out)


if __name__ == "__main__":
    main(*sys.argv[1:4])
