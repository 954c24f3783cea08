* Test case: a DC current source into a capacitor only (node x has no DC path): no DC
* solution; ngspice 45's pseudo-transient op puts ~5 kV on x and carries on (exit code 0).
.subckt dut in out
I1 0 x 1m
C1 x 0 1p
C2 x out 1p
R1 in out 1k
R2 out 0 1k
.ends dut
