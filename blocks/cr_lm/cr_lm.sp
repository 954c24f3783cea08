* cr_lm: complementary current-reuse common-source stage with an L-match, cascoded, the
* input nmos source-degenerated.
* Mn sets the current (mirrored from the bias block through MB); Mp is held at the same
* current by Rf (diode-connected at DC, AC-driven through Cc), so both gm add at RF.
* LS: on-chip spiral in Mn's source (inductive degeneration, as LNA Design, section IV step 2): the
* input's real part gm*Ls/Cgs it makes is noiseless and has no path from the output, so the
* L-match works onto ~700 ohm instead of the ~1.8 kohm a feedback-only input gives (Rf/(1+A)),
* and the layout's input C detunes it far less (olta.benches.view_distance). Rf stays long:
* it sets Mp's DC bias and adds little real part (less noise, less reverse path).
* Cascodes Mnc/Mpc (equal to Mn/Mp, as LNA Design, section IV step 4 does for CS-LD) take Cgd off the
* input: without them S12 is about -14 dB and mu < 1 from 0.5 to 4 GHz.
* Cascode gates track the devices instead of VDD: Vcn = V(ib) + I(MPT)*Rsn, MPT one unit of
* the bias mirror's reference (IREF/2), so the 1:5 mirror itself drives the MB diode (~0.5 V,
* inside its compliance at every corner; a mirror output at Vcn lost its ratio at ss/1.08 V);
* Vcp = V(out) - I(MBS)*Rsp, and since V(out) = VDD - VSG(Mp), Mp keeps VSD = I(MBS)*Rsp at
* every corner. Both gates bypassed by 4 pF MIMs (16 ohm at f0: through the cascodes' Cgd
* the gate nodes would carry the output back to the input, S12).
* Off-chip series Lg (bench) and on-chip shunt Csh form the L-match to 50 ohm.
* Output LC tank (as LNA Design, section IV step 5 for CS-LD): spiral LO with MIM CO across it resonates the output
* node at f0; LO returns to xo, an RF ground through the big MIM CX, so out keeps the
* self-biased DC level (no DC path but through the devices) while the gain below the band
* falls with the tank's impedance (without it the cascoded output gave ~34 dB at 0.2 GHz,
* more than in band). The series resonance LO-CX sits well below the band.
* Pins: rfin (pad: off-chip Lg), out, vdd, vss, iref, b0..b5 (the tank bank's code, b5 the MSB:
* CMOS levels, set once per die by the trim)
.subckt cr_lm rfin out vdd vss iref b0 b1 b2 b3 b4 b5
Xbias vdd iref ib vss bias_mirror
XRSN vcn ib vss rppd w={RSN_W} l={RSN_L} b=0
XMPT vcn iref vdd vdd sg13_lv_pmos w={MPT_W} l={MPT_L} ng={MPT_NG} m=1
XMB ib ib vss vss sg13_lv_nmos w={MB_W} l={MN_L} ng={MB_NG} m={MB_M}
XRB ib rfin vss rppd w={RB_W} l={RB_L} b={RB_B}
XCB ib vss cap_cmim w={CB_W} l={CB_W}
XCSH rfin vss cap_cmim w={CSH_W} l={CSH_W}
XMN dn rfin sn vss sg13_lv_nmos w={MN_W} l={MN_L} ng={MN_NG} m={MN_M}
XMNC out vcn dn vss sg13_lv_nmos w={MN_W} l={MN_L} ng={MN_NG} m={MN_M}
XMPC out vcp dp vdd sg13_lv_pmos w={MP_W} l={MP_L} ng={MP_NG} m={MP_M}
XMP dp gp vdd vdd sg13_lv_pmos w={MP_W} l={MP_L} ng={MP_NG} m={MP_M}
XCC rfin gp cap_cmim w={CC_W} l={CC_W} m={CC_M}
XRF out gp vss rppd w={RF_W} l={RF_L} b={RF_B}
XMBS vcp ib vss vss sg13_lv_nmos w={MBS_W} l={MN_L} ng={MBS_NG} m=1
XRSP xo vcp vss rppd w={RSP_W} l={RSP_L} b=0
XCCN vcn vss cap_cmim w={CG_W} l={CG_W} m={CG_M}
XCCP vcp vss cap_cmim w={CG_W} l={CG_W} m={CG_M}
XLO out xo vss inductor w={LO_w} s={LO_s} d={LO_d} nr={LO_nr}
XLS sn vss vss inductor w={LS_w} s={LS_s} d={LS_d} nr={LS_nr}
XCO out xo cap_cmim w={CO_W} l={CO_W} m={CO_M}
* the tank's trim: switched-MIM bank out to vss (its own block; vss and xo are both RF ground);
* CO is the tank C less what the bank adds at its centre code, so the code moves f0 both ways
Xbank out vss b0 b1 b2 b3 b4 b5 tank_bank_cr_lm
XCX xo vss cap_cmim w={CX_W} l={CX_W} m={CX_M}
XCDEC vdd vss cap_cmim w={CDEC_W} l={CDEC_W} m={CDEC_M}
.ends cr_lm
