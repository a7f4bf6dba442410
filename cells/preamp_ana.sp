* Preamplifier analog top
.subckt preamp_ana IN OUT OUTREF TOUT ITEST INJ_EN AGC_HOLD VDD VSS
xchannel IN IN OUT OUTREF TOUT ITEST INJ_EN AGC_HOLD VDD VSS channel
.ends
