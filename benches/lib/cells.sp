* Channel cells for hand runs
.include ../../cells/tia_gain.sp
.include ../../cells/tia_rf.sp
.include ../../cells/agc_shunt.sp
.include ../../cells/inj.sp
.include ../../cells/tia_core.sp
.include ../../cells/agc_det.sp
.include ../../cells/agc_int.sp
.include ../../cells/bias.sp
.include ../../cells/buf.sp
.include ../../cells/outref.sp
.include ../../cells/channel.sp
.include ../../cells/preamp_ana.sp
.include ../../cells/preamp.sp
.include ../../build/tmseq/tmseq.sp
