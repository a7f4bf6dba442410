* Preamplifier channel with its loop open at GATE
.subckt channel IN GATE OUT TOUT ITEST INJ_EN AGC_HOLD VDD VSS
xcore IN GATE tia_out ITEST INJ_EN vcas vctl ib_gain ib_inj VDD VSS tia_core
xbias ib_gain ib_buf ib_det ib_int ib_inj vcas VDD VSS bias
xdet tia_out det ref idle vcas ib_gain VDD VSS ib_det agc_det
xint det ref AGC_HOLD idle vctl VDD VSS ib_int agc_int
xbuf tia_out OUT ib_buf VDD VSS buf

* test output for the wafer tester: 10 kOhm keeps the pad and the probe off OUT
xrt1 OUT tout_mid VSS sky130_fd_pr__res_high_po w=0.69 l=10
xrt2 tout_mid TOUT VSS sky130_fd_pr__res_high_po w=0.69 l=10

* estimated wire loads
cw_in IN VSS 15f
cw_tia tia_out VSS 20f
cw_out OUT VSS 25f
cw_ctl vctl VSS 10f
.ends
