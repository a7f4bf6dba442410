* 72 consecutive identical digits inside PRBS7 at 20 uA pp, at the limiting amplifier
* CPU time: about 23 s a corner (1.1 us of transient on the whole channel; 22.7 s at tt on a loaded host).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.param vdd=1.8

* Hold the pattern's mean photocurrent until the first bit at 50 ns, so that the operating
* point already has OUTREF and the AGC where the pattern leaves them. Three periods of PRBS7,
* 72 ones and 72 zeros from 662 ns to 894 ns, then one more period.
imean k photo pwl(0 10u 49.9n 10u 50.1n 0)
.include ../tests/cases/prbs7_cid_func.inc

* test mode off
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

.control
set wr_singlescale
set wr_vecnames
save v(out) v(outref) v(xload.outp) v(xload.outn) v(xdut.xchannel.vctl)
tran 20p 1.1u 0 100p
let eye = v(xload.outp) - v(xload.outn)
wrdata cid.txt eye v(out) v(outref) v(xdut.xchannel.vctl)
meas tran out_mean avg v(out) from=254n to=662n
meas tran outref_mean avg v(outref) from=254n to=662n
let outref_offset_mv = (outref_mean - out_mean) * 1000
print outref_offset_mv
.endc
.end
