# DELIBERATE TEST BUG: a fault that olta's tests plant in a copy of the drawn GDS; never applied
# to the product.
# breaks: one tank-bank code pin's label (b3) removed from the LNA's top cell; its Metal2 line and
#   pin shape stay, and the bank's own cell keeps its b3 label, so the net is named inside the
#   bank's cell but the LNA has no b3 pin
# caught by: lvs pin
# blocks: cs_ld cr_lm
"""Usage: unlabelled_code_pin.py IN.gds OUT.gds TOPCELL [PIN]   (PIN: b3 unless given)

The label is removed as remove_pin_label.py removes it; this script then checks that a child
cell (the bank) still carries a label of that name, so the case is the one the LNA adds: a
code pin whose name survives one level down."""
import sys

import klayout.db as kdb

from remove_pin_label import main as remove_label

CODE_PIN = "b3"


def child_labels(gds: str, top: str, text: str) -> int:
    """Labels named `text` in the child cells of `top`."""
    ly = kdb.Layout()
    ly.read(gds)
    kids = [ly.cell(ci) for ci in ly.cell(top).each_child_cell()]
    return sum(1 for c in kids for li in ly.layer_indexes()
               for s in c.shapes(li).each(kdb.Shapes.STexts) if s.text_string == text)


def main(src: str, out: str, top: str, pin: str = CODE_PIN) -> None:
    remove_label(src, out, top, pin)
    if not child_labels(out, top, pin):    # not the case planted here: no bank keeps the name
        sys.exit(f"no child cell of {top} carries a {pin} label")


if __name__ == "__main__":
    main(*sys.argv[1:5])
