* Limiting amplifier's slicing of PRBS7 at 2 mA pp after AGC acquisition
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.param vdd=1.8

* Hold the pattern's mean photocurrent until the first bit at 50 ns, so that OUTREF starts
* near its final level. The AGC settles within 0.4 us of the first bit, and the eye is read
* from 1.07 us, after OUTREF's own settling.
imean k photo pwl(0 1m 49.9n 1m 50.1n 0)
.include ../tests/cases/prbs7_li_overload.inc

* test mode off
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

.control
set wr_singlescale
set wr_vecnames
save v(out) v(outref) v(xload.outp) v(xload.outn) v(xdut.xchannel.vctl)
tran 20p 1.48u 0 100p
let eye = v(xload.outp) - v(xload.outn)
wrdata eye_li.txt eye v(out) v(outref) v(xdut.xchannel.vctl)
meas tran out_mean avg v(out) from=1.07u to=1.478u
meas tran outref_mean avg v(outref) from=1.07u to=1.478u
let outref_offset_mv = (outref_mean - out_mean) * 1000
print outref_offset_mv
.endc
.end
