# DELIBERATE TEST BUG: a fault that olta's tests plant in a copy of a block's reduced extracted
# netlist; never applied to the product.
# breaks: every extracted routing capacitance (the reduction's Cred_* elements) five times its
#   extracted value, as a layout routed over a ground plane would have it: the tank and input
#   nodes detune, f0 falls so far below the band that no bank code brings the gain peak into
#   the trim's sweep
# caught by: extracted trim
# blocks: cs_ld
"""Usage: scale_routing_c.py IN.sp OUT.sp"""
import sys

FACTOR = 5.0


def scaled(line: str) -> str:
    """A Cred_* line with its value (fF) times FACTOR; any other line as it is."""
    if not line.startswith("Cred_"):
        return line
    *head, v = line.split()
    return " ".join(head + [f"{float(v.rstrip('f')) * FACTOR:.6g}f"])


def main(src: str, out: str) -> None:
    lines = open(src).read().splitlines()
    if not any(ln.startswith("Cred_") for ln in lines):     # nothing to scale: no fault planted
        sys.exit(f"no Cred_ element in {src}")
    open(out, "w").write("\n".join(scaled(ln) for ln in lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
