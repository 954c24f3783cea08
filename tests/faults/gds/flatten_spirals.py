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


def main(src: str, out: str, top: str) -> None:
    ly = kdb.Layout()
    ly.read(src)
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"no cell {top} in {src}")
    if not cell.child_cells():     # nothing to flatten: the test must not pass on an unchanged layout
        sys.exit(f"{top} has no child cells")
    cell.flatten(-1, True)          # all levels, child cells that are left unused are deleted
    ly.write(out)


if __name__ == "__main__":
    main(*sys.argv[1:4])
