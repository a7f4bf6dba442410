* Preamplifier channel with its loop open at GATE
.subckt channel IN GATE OUT OUTREF TOUT ITEST INJ_EN AGC_HOLD VDD VSS
xcore IN GATE tia_out ITEST INJ_EN vcas vctl ib_gain ib_inj VDD VSS tia_core
xbias ib_gain ib_buf ib_det ib_int ib_inj vcas VDD VSS bias
xdet tia_out det ref idle vcas ib_gain VDD VSS ib_det agc_det
xint det ref AGC_HOLD idle vctl VDD VSS ib_int agc_int
xbuf tia_out OUT ib_buf VDD VSS buf

* test output for the wafer tester: 10 kOhm keeps the pad and the probe off OUT
xrt1 OUT tout_mid VSS sky130_fd_pr__res_high_po w=0.69 l=10
xrt2 tout_mid TOUT VSS sky130_fd_pr__res_high_po w=0.69 l=10

* slicing reference for the limiting amplifier
* OUTREF is OUT low-passed at 0.75 MHz (100 kOhm, 2.1 pF). The mean of OUT follows the
* corner, the AGC state, the mean photocurrent and the channel's own mismatch, which a
* replica or a fixed level cannot. A PRBS7 run of 7 bits moves OUTREF by under 3% of the swing.
xrref OUT OUTREF VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcref OUTREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* estimated wire loads of the nets outside the drawn core; IN, TIA_OUT and VCTL take
* theirs from the core's extraction
cw_out OUT VSS 25f
cw_ref OUTREF VSS 10f
.ends
