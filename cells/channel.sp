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

* slicing reference for the limiting amplifier: OUT low-passed at 1.8 us at tt, with fast
* acquisition at power-up (cells/outref.sp)
xoutref OUT OUTREF idle VDD VSS outref

* estimated wire loads
* Every net that crosses a block boundary carries its route from the floorplan in
* doc/layout.md at 0.1 fF per um of 0.5 um met2. Magic's sky130 figures (17.5 aF/um2 of
* area and 37.76 aF/um of fringe on each edge) give 0.084 fF/um, rounded up for neighbours.
* The core's extraction holds only the wiring inside the core.
cw_in IN VSS 14f  $ 140 um, pad route to the core's left edge
cw_gate GATE VSS 3f  $ 30 um, GATE to IN
cw_tia_out tia_out VSS 25f  $ 250 um, core to the follower and the peak detector
cw_vctl vctl VSS 15f  $ 150 um, integrator to the shunts
cw_vcas vcas VSS 15f  $ 150 um, bias to the core and the replica
cw_ib_gain ib_gain VSS 15f  $ 150 um each, bias lines
cw_ib_inj ib_inj VSS 15f
cw_ib_buf ib_buf VSS 15f
cw_ib_det ib_det VSS 15f
cw_ib_int ib_int VSS 15f
cw_det det VSS 6f  $ 60 um each, detector to integrator
cw_ref ref VSS 6f
cw_idle idle VSS 6f
cw_idle_outref idle VSS 10f  $ 100 um more, detector to the OUTREF cell
cw_inj_en INJ_EN VSS 10f  $ 100 um, pin to the injector
cw_hold AGC_HOLD VSS 10f  $ 100 um, pin to the integrator
cw_out OUT VSS 25f  $ 250 um, follower to the pin, OUTREF and TOUT resistors
cw_outref OUTREF VSS 10f  $ 100 um
cw_tout TOUT VSS 10f  $ 100 um, to the pin
.ends
