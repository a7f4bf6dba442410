* Preamplifier IP top
.subckt preamp IN OUT OUTREF TOUT ITEST TEST_EN TCK RST_N TRDY VDD VSS
xana IN OUT OUTREF TOUT ITEST inj_en agc_hold VDD VSS preamp_ana

* test-mode sequencer on the kit's standard cells
xseq TEST_EN TCK RST_N agc_hold inj_en TRDY VDD VSS tmseq

* estimated wire loads from the sequencer to the injector and the integrator
cw_inj inj_en VSS 20f
cw_hold agc_hold VSS 20f
.ends
