* Test case: two voltage sources of different value in parallel (a loop of voltage
* sources): the DC matrix is singular and no operating point exists.
.subckt dut in out
Va x 0 1
Vb x 0 2
R1 in x 1k
R2 x out 1k
.ends dut
