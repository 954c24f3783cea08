# DELIBERATE TEST BUG: a fault that olta's tests plant in a copy of the drawn GDS; never applied
# to the product.
# breaks: two floating Metal3 pieces (2 x 0.5 um each) half the kit's Metal3 space rule (M3.b)
#   apart, drawn 2 um above the top cell's bounding box
# caught by: drc M3.
# blocks: bias_mirror cs_ld cr_lm tank_bank_cs_ld tank_bank_cr_lm
"""Usage: spacing.py IN.gds OUT.gds TOPCELL"""
import sys

import klayout.db as kdb

from olta.layout.layers import LAYERS, rule, snap    # the kit's layer numbers and rules, as drawn


def main(src: str, out: str, top: str) -> None:
    ly = kdb.Layout()
    ly.read(src)
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"no cell {top} in {src}")
    m3 = ly.layer(*LAYERS["Metal3"])
    bb = cell.dbbox()
    x, y = snap(bb.left), snap(bb.top + 2.0)
    gap = snap(rule("Mn_b") / 2)
    for x0 in (x, x + 2.0 + gap):
        cell.shapes(m3).insert(kdb.DBox(x0, y, x0 + 2.0, y + 0.5))
    ly.write(out)


if __name__ == "__main__":
    main(*sys.argv[1:4])
