* Test case: node x sits between two capacitors only, so it has no DC path (singular DC
* matrix). ngspice 45 fails gmin and source stepping, then takes a pseudo-transient op
* and writes every result file with exit code 0.
.subckt dut in out
C1 in x 1p
C2 x out 1p
R1 in out 1k
R2 out 0 1k
.ends dut
