* Preamplifier IP top
.subckt preamp IN OUT OUTREF TOUT ITEST TEST_EN VDD VSS
xana IN OUT OUTREF TOUT ITEST inj_en agc_hold VDD VSS preamp_ana

* TEST_EN to the injector and the AGC hold through two inverters each
xi1 TEST_EN VSS VSS VDD VDD test_n sky130_fd_sc_hd__inv_2
xi2 test_n VSS VSS VDD VDD inj_en sky130_fd_sc_hd__inv_2
xi3 test_n VSS VSS VDD VDD agc_hold sky130_fd_sc_hd__inv_2
.ends
