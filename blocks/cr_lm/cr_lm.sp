* cr_lm: complementary current-reuse common-source stage with an L-match
* Mn sets the current (mirrored from the bias block through MB); Mp is held at the same
* current by Rf (diode-connected at DC, AC-driven through Cc), so both gm add at RF.
* Off-chip series Lg (bench) and on-chip shunt Csh form the L-match to 50 ohm.
* Pins: rfin (pad: off-chip Lg), out, vdd, vss, iref
.subckt cr_lm rfin out vdd vss iref
Xbias vdd iref ib vss bias_mirror
XMB ib ib vss vss sg13_lv_nmos w={MB_W} l={MN_L} ng={MB_NG} m={MB_M}
XRB ib rfin vss rppd w={RB_W} l={RB_L} b={RB_B}
XCB ib vss cap_cmim w={CB_W} l={CB_W}
XCSH rfin vss cap_cmim w={CSH_W} l={CSH_W}
XMN out rfin vss vss sg13_lv_nmos w={MN_W} l={MN_L} ng={MN_NG} m={MN_M}
XMP out gp vdd vdd sg13_lv_pmos w={MP_W} l={MP_L} ng={MP_NG} m={MP_M}
XCC rfin gp cap_cmim w={CC_W} l={CC_W} m={CC_M}
XRF out gp vss rppd w={RF_W} l={RF_L} b={RF_B}
XCDEC vdd vss cap_cmim w={CDEC_W} l={CDEC_W} m={CDEC_M}
.ends cr_lm
