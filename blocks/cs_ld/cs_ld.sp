* cs_ld: cascoded common-source LNA, inductive degeneration, LC tank load
* Method: LNA Design, section IV steps 1-7 (step numbers below are that section's).
* Pins: rfin (gate pad: off-chip Lg), src (M1 source pad: bond-wire Ls to ground),
*       out (to next stage), vdd, vss, iref (bias reference, bench current sink),
*       b0..b5 (the tank bank's code, b5 the MSB: CMOS levels, set once per die by the trim)
.subckt cs_ld rfin src out vdd vss iref b0 b1 b2 b3 b4 b5
Xbias vdd iref ib vss bias_mirror
* step 7: bias diode MB at 1/5 of M1, Rb isolates, Cb bypasses Rb noise
XMB ib ib vss vss sg13_lv_nmos w={MB_W} l={M1_L} ng={MB_NG} m={MB_M}
XRB ib rfin vss rppd w={RB_W} l={RB_L} b={RB_B}
XCB ib vss cap_cmim w={CB_W} l={CB_W}
* step 2: C_ex across gate-source sets Rin = gm*Ls/(Cgs+C_ex) = 50 ohm
XCEX rfin src cap_cmim w={CEX_W} l={CEX_W}
* M1 transconductor, split with m= so each instance keeps its own gate resistance
XM1 d1 rfin src vss sg13_lv_nmos w={M1_W} l={M1_L} ng={M1_NG} m={M1_M}
* step 4: cascode equal to M1, gate at vdd (RF ground through Cdec)
XM2 out vdd d1 vss sg13_lv_nmos w={M1_W} l={M1_L} ng={M1_NG} m={M1_M}
* step 5: LC tank, on-chip octagonal inductor (geometry-tied model) and MIM Cd; the spiral with
* TopMetal1 stacked under its turns and a patterned Metal1 ground shield under it (issue 27: the
* tank spiral was the largest noise term at ss/85 C/1.08 V; model Q 6.2 -> 11.5, olta.passives)
XLD vdd out vss inductor w={LD_w} s={LD_s} d={LD_d} nr={LD_nr} stack=1 shield=1
XCD out vdd cap_cmim w={CD_W} l={CD_W} m={CD_M}
* the tank's trim: switched-MIM bank out to vss (its own block); Cd is the tank C less what the
* bank adds at its centre code, so the code moves f0 both ways (olta.trim)
Xbank out vss b0 b1 b2 b3 b4 b5 tank_bank_cs_ld
XCDEC vdd vss cap_cmim w={CDEC_W} l={CDEC_W} m={CDEC_M}
.ends cs_ld
