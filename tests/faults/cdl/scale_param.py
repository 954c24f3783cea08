# DELIBERATE TEST BUG: a fault that olta's tests plant in a copy of the CDL the LVS reads; never
# applied to the product.
# breaks: one device's size in the CDL (W, L, S, D, or an integer B or NR_R) scaled by the factor
#   the test gives: 1 +/- 1.5 times the LVS setup's tolerance (olta.verify.lvs.LVS_REL_TOL) must
#   fail, 1 +/- 0.5 times it must match; an integer moved by one must fail
# caught by: lvs xref
# blocks: bias_mirror cs_ld cr_lm tank_bank_cs_ld tank_bank_cr_lm
"""Usage: scale_param.py IN.cdl OUT.cdl DEVICE PARAM CHANGE

DEVICE is the CDL element name (e.g. MM1, CCEX, LLD); PARAM one of its KEY=value parameters;
CHANGE is x<factor> (the value times factor, written with 12 significant digits: the CDL
writer's 6 would round a 1e-6 change away) or +<n> / -<n> (an integer moved by n)."""
import sys


def changed(val: str, change: str) -> str:
    if change.startswith("x"):
        return f"{float(val) * float(change[1:]):.12g}"
    if change[:1] in "+-" and val.lstrip("-").isdigit():
        return str(int(val) + int(change))
    sys.exit(f"change {change!r} does not apply to the value {val!r}")


def main(src: str, out: str, device: str, param: str, change: str) -> None:
    lines, hits = [], 0
    for ln in open(src).read().splitlines():
        tok = ln.split()
        if tok and tok[0] == device:
            for i, t in enumerate(tok):
                key, _, val = t.partition("=")
                if key == param and val:
                    tok[i] = f"{key}={changed(val, change)}"
                    hits += 1
            ln = " ".join(tok)
        lines.append(ln)
    if hits != 1:                 # nothing (or more than one number) changed: no fault planted
        sys.exit(f"{device} {param}: {hits} values in {src}, expected 1")
    open(out, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:6])
