* Limiting amplifier's eye at 300 uA pp PRBS7 once the AGC has settled
* CPU time: about 25 s a corner (1.28 us of transient on the whole channel; 24.7 s for 300 uA at tt on a loaded host).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.include lib/acquire.sp
.param vdd=1.8

* Hold the pattern's mean photocurrent until the first bit at 50 ns. The AGC settles within
* about 0.5 us of the first bit. OUTREF, whose own acquisition takes microseconds, is held on
* the mean of OUT over the last PRBS7 period until 866.6 ns (benches/lib/acquire.sp), four
* periods after the first bit, and the eye is read over the next two periods.
imean k photo pwl(0 150u 49.9n 150u 50.1n 0)
.include ../tests/cases/prbs7_li_300u.inc
xaid out outref outref_aid release=866.6n

* test mode off
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

.control
set wr_singlescale
set wr_vecnames
save v(out) v(outref) v(xload.outp) v(xload.outn) v(xdut.xchannel.vctl)
tran 20p 1.28u 0 100p
let eye = v(xload.outp) - v(xload.outn)
wrdata eye_li.txt eye v(out) v(outref) v(xdut.xchannel.vctl)
meas tran out_mean avg v(out) from=866.6n to=1.2749u
meas tran outref_mean avg v(outref) from=866.6n to=1.2749u
let outref_offset_mv = (outref_mean - out_mean) * 1000
print outref_offset_mv
* VCTL still moving over the eye window
meas tran vctl_start avg v(xdut.xchannel.vctl) from=866.6n to=0.9u
meas tran vctl_end avg v(xdut.xchannel.vctl) from=1.24u to=1.2749u
let vctl_drift_mv = (vctl_end - vctl_start) * 1000
print vctl_drift_mv
.endc
.end
