* Limiting amplifier's slicing of PRBS7 at 2 mA pp after AGC acquisition, and 72 consecutive identical digits
* CPU time: about 32 s a corner (1.72 us of transient on the whole channel at overload; 32.0 s at tt on a loaded host, 24 s for the 1.48 us bench before it).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.include lib/acquire.sp
.param vdd=1.8

* Hold the pattern's mean photocurrent until the first bit at 50 ns. The AGC settles within
* 0.45 us of the first bit. OUTREF, whose own acquisition takes microseconds, is held on the
* mean of OUT over the last PRBS7 period until 866.6 ns (benches/lib/acquire.sp), four
* periods after the first bit. The eye is read over the next two periods, to 1.275 us; then
* come 72 ones and 72 zeros, to 1.506 us, and one more period.
imean k photo pwl(0 1m 49.9n 1m 50.1n 0)
.include ../tests/cases/prbs7_li_overload.inc
xaid out outref outref_aid release=866.6n

* test mode off
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

.control
set wr_singlescale
set wr_vecnames
save v(out) v(outref) v(xload.outp) v(xload.outn) v(xdut.xchannel.vctl) v(xdut.xchannel.det)
tran 20p 1.715u 0 100p
let eye = v(xload.outp) - v(xload.outn)
wrdata eye_li.txt eye v(out) v(outref) v(xdut.xchannel.vctl) v(xdut.xchannel.det)
meas tran out_mean avg v(out) from=866.6n to=1.2749u
meas tran outref_mean avg v(outref) from=866.6n to=1.2749u
let outref_offset_mv = (outref_mean - out_mean) * 1000
print outref_offset_mv
* VCTL over the run against VCTL before it
meas tran vctl_before avg v(xdut.xchannel.vctl) from=1.07u to=1.2749u
meas tran vctl_least min v(xdut.xchannel.vctl) from=1.2749u to=1.715u
let vctl_sag_mv = (vctl_before - vctl_least) * 1000
print vctl_sag_mv
.endc
.end
