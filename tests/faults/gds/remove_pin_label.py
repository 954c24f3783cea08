# DELIBERATE TEST BUG: a fault that olta's tests plant in a copy of the drawn GDS; never applied
# to the product.
# breaks: one pin's label (its net name on the metal's label datatype) removed from the top cell;
#   the pin shape stays, so the net is drawn but has no name
# caught by: lvs pin
# blocks: bias_mirror cs_ld cr_lm tank_bank_cs_ld tank_bank_cr_lm
# each: pin
# pins: bias_mirror:vss cs_ld:rfin cr_lm:rfin tank_bank_cs_ld:out tank_bank_cr_lm:out
# one case per block, the pin named above (tests/planted.py pin_args). Each pin's label removed
# on 921ad76 (all 43, issue 48): every one failed on the kit's verdict, its pin pairing and
# strict-port log and on olta's own label read (lvs.interface_findings), all pins alike, but the
# mirror's vss, which the kit passes (no device of its CDL is on vss) and olta's read alone
# fails. So the mirror keeps vss; every other block its datasheet's first pin.
"""Usage: remove_pin_label.py IN.gds OUT.gds TOPCELL PIN"""
import sys

import klayout.db as kdb


def main(src: str, out: str, top: str, pin: str) -> None:
    ly = kdb.Layout()
    ly.read(src)
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"no cell {top} in {src}")
    gone = 0
    for li in ly.layer_indexes():
        texts = [s for s in cell.shapes(li).each(kdb.Shapes.STexts) if s.text_string == pin]
        for s in texts:
            cell.shapes(li).erase(s)
        gone += len(texts)
    if not gone:                 # nothing planted: the test must not pass on an unchanged layout
        sys.exit(f"no label {pin} in the top cell {top}")
    ly.write(out)


if __name__ == "__main__":
    main(*sys.argv[1:5])
