* tank_bank_cs_ld: 6-bit binary-weighted switched-MIM bank across CS-LD's output tank (out to vss)
* Bit i: 2^i MIM cells from out (top plate) to the switch node s<i> (Metal5 bottom plate), an
* nmos switch of 2^i unit devices from s<i> to vss (gate on code pin b<i>, CMOS levels, no
* static current), and one rppd from s<i> to vss that gives s<i> its DC level while the switch
* is off. The return is vss: an nmos switch at out (at VDD in CS-LD) would have no gate drive.
* Bits 0-4 use their own cell side (CB<i>_W): the switch node's fixed C (its rppd, the same
* for every bit) would otherwise shrink the small bits' steps (the layout's lines are not equalised: unmet.yaml).
* Pins: out (tank node), vss, b0..b5 (code, b5 the MSB)
.subckt tank_bank_cs_ld out vss b0 b1 b2 b3 b4 b5
XC0 out s0 cap_cmim w={CB0_W} l={CB0_W} m=1
XS0 s0 b0 vss vss sg13_lv_nmos w={SW_W} l={SW_L} ng={SW_NG} m=1
XR0 s0 vss vss rppd w={RB_W} l={RB_L} b=0
XC1 out s1 cap_cmim w={CB1_W} l={CB1_W} m=2
XS1 s1 b1 vss vss sg13_lv_nmos w={SW_W} l={SW_L} ng={SW_NG} m=2
XR1 s1 vss vss rppd w={RB_W} l={RB_L} b=0
XC2 out s2 cap_cmim w={CB2_W} l={CB2_W} m=4
XS2 s2 b2 vss vss sg13_lv_nmos w={SW_W} l={SW_L} ng={SW_NG} m=4
XR2 s2 vss vss rppd w={RB_W} l={RB_L} b=0
XC3 out s3 cap_cmim w={CB3_W} l={CB3_W} m=8
XS3 s3 b3 vss vss sg13_lv_nmos w={SW_W} l={SW_L} ng={SW_NG} m=8
XR3 s3 vss vss rppd w={RB_W} l={RB_L} b=0
XC4 out s4 cap_cmim w={CB4_W} l={CB4_W} m=16
XS4 s4 b4 vss vss sg13_lv_nmos w={SW_W} l={SW_L} ng={SW_NG} m=16
XR4 s4 vss vss rppd w={RB_W} l={RB_L} b=0
XC5 out s5 cap_cmim w={CU_W} l={CU_W} m=32
XS5 s5 b5 vss vss sg13_lv_nmos w={SW_W} l={SW_L} ng={SW_NG} m=32
XR5 s5 vss vss rppd w={RB_W} l={RB_L} b=0
.ends tank_bank_cs_ld
