* Self-made case for olta.verify.pexreduce (tests/test_reduce.py): an extracted-style netlist
* small enough to reduce by hand. A gate feed a -> n1 splits to the two drawn instances of one
* schematic device (xm1, xm1_m1: gate nodes g1, g2, 5 ohm each from n1, so 10 ohm apart); a
* drain net d1/d2 joined through n2; a spiral model between pins a and out; coupling between
* the gate feed and the drain net; a C-only node n3 between out and vss; two ground-net
* terminals: the sources s1/s2 (0.5 ohm each to vss) and a MIM plate gx (1 kohm to vss), each
* with a capacitor to the drain net.
.subckt ind_small_ext la lb sub
L1 la lb 1n
.ends ind_small_ext
.subckt blk a out vdd vss
XL a out vss ind_small_ext
xm1 d1 g1 s1 vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=2 rfmode=1
xm1_m1 d2 g2 s2 vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=2 rfmode=1
Xd7 out vdd cap_cmim w=1e-05 l=1e-05 m=1
Xd8 out gx cap_cmim w=1e-05 l=1e-05 m=1
Rext_1 a n1 20
Rext_2 n1 g1 5
Rext_3 n1 g2 5
Rext_4 out n2 2
Rext_5 n2 d1 1
Rext_6 n2 d2 1
Rext_7 s1 vss 0.5
Rext_8 s2 vss 0.5
Rext_9 vdd n4 3
Rext_10 n4 vdd 3
Cext_1 n1 vss 2f
Cext_2 n2 vss 3f
Cext_3 n1 n2 0.4f
Cext_4 g1 d1 0.1f
Cext_5 g2 d2 0.1f
Cext_6 out n3 1f
Cext_7 n3 vss 1f
Cext_8 n4 vss 0.5f
Cext_9 n1 vss 1f
Rext_11 gx vss 1k
Cext_10 gx n2 1f
Cext_11 s1 n2 0.2f
.ends blk
