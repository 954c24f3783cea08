* Test case: blocks/bias_mirror/bias_mirror.sp with one line added that the one-source
* parser cannot use (+ ...): netlist.parse must refuse it, naming this line.
* bias_mirror: 1:5 pmos current mirror, common centroid (one source for sim, CDL and layout)
* Pins: vdd, iref (reference current sunk by the bench), iout (5*IREF sourced), vss (guard ring)
* Unit devices: MR = 2 units, MO = 10 units -> ratio 5; MD = dummies at the row ends.
.subckt bias_mirror vdd iref iout vss
XMR iref iref vdd vdd sg13_lv_pmos w={MU_W} l={MU_L} ng={MU_NG} m=2
XMO iout iref vdd vdd sg13_lv_pmos w={MU_W} l={MU_L} ng={MU_NG} m=10
XMD vdd vdd vdd vdd sg13_lv_pmos w={MU_W} l={MU_L} ng={MU_NG} m=4
+ m=2
.ends bias_mirror
