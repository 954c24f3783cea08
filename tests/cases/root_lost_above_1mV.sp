* Test case: converges at V(in) = 0 (op, ac, noise, sp are good runs) but loses its only
* DC solution once V(in) > 1 mV: KCL at out, V^2 + 2m V + 1m V(in) = 0. A DC sweep of the
* input then has no solution past 1 mV, and a transient drives V(out) to -infinity.
.subckt dut in out
R1 in out 1k
R2 out 0 1k
C1 out 0 1p
B1 out 0 I = 2m*V(in) + V(out)*V(out)
.ends dut
