# DELIBERATE TEST BUG: a fault that olta's tests plant in a copy of the drawn GDS; never applied
# to the product.
# breaks: the LNA's spiral cells flattened into the top cell (as the LNAs were drawn before issue
#   13): each spiral's LA/LB labels then sit in the top cell and also name the block net its lead
#   lands on, which the kit's strict-port LVS reports as a port mismatch
# caught by: lvs port
# blocks: cs_ld cr_lm
"""Usage: flatten_spirals.py IN.gds OUT.gds TOPCELL"""
import sys

import klayout.db as kdb


IND = (27, 0)                      # the kit's inductor marker: what makes a child cell a spiral


def main(src: str, out: str, top: str) -> None:
    ly = kdb.Layout()
    ly.read(src)
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"no cell {top} in {src}")
    ind = ly.find_layer(*IND)
    spirals = [i for i in cell.each_inst() if ind is not None and not ly.cell(i.cell_index).shapes(ind).is_empty()]
    if not spirals:                # nothing to flatten: the test must not pass on an unchanged layout
        sys.exit(f"{top} has no spiral cells")
    cells = {i.cell_index for i in spirals}
    for inst in spirals:           # the spirals only: other child cells (the tank bank) stay cells
        inst.flatten()
    for ci in cells:               # spiral cells left unused are deleted
        if ly.cell(ci).parent_cells() == 0:
            ly.delete_cell(ci)
    ly.write(out)


if __name__ == "__main__":
    main(*sys.argv[1:4])
