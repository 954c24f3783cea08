* Test case: a non-singular circuit with no DC solution, so Newton never converges.
* KCL at out (V(in) ~ 0 through the bench's 50 ohm): V^2 + ~2m V + 1m = 0 has no real root.
.subckt dut in out
R1 in out 1k
R2 out 0 1k
B1 out 0 I = 1m + V(out)*V(out)
.ends dut
