* AGC acquisition of a 100 MHz sine of amp pp with its mean, from idle (benches/agc.sp at any amplitude)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.param vdd=1.8
* photocurrent peak to peak; the range run sets it with at = {amp = [...]}
.param amp=2m

* light turns on at 0.2 us: amp/2 mean with amp/2 amplitude, 0.2 ns edge
iph_mean k photo pulse(0 {amp/2} 200n 200p 200p 1 2)
iph_sine k photo sin(0 {amp/2} 100meg 200n)
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

.control
* 2 us rather than the agc bench's 3 us, for the time of the range run: the AGC settles within
* 0.6 us of the light at every corner, and settle.py refuses a point whose VCTL is not within 2%
* of its final value 200 ns before the end (regulated = 0)
set wr_singlescale
set wr_vecnames
tran 20p 2u 0 50p
wrdata vctl.txt v(xdut.xchannel.vctl) v(xdut.xchannel.det) v(xdut.xchannel.ref)
wrdata out.txt v(out)
* the final window is settle.py's: the last 200 ns
meas tran vctl_final avg v(xdut.xchannel.vctl) from=1.8u to=2u
meas tran out_swing pp v(out) from=1.8u to=2u
meas tran tia_swing pp v(xdut.xchannel.tia_out) from=1.8u to=2u
let error = v(xdut.xchannel.det) - v(xdut.xchannel.ref)
meas tran error_final avg error from=1.8u to=2u
let margin = v(vdd) - v(in)
meas tran in_margin min margin from=0 to=2u
let vctl_mv = vctl_final * 1000
let out_pp_mv = out_swing * 1000
let tia_pp_mv = tia_swing * 1000
let error_mv = error_final * 1000
let in_headroom_mv = in_margin * 1000
print vctl_mv
print out_pp_mv
print tia_pp_mv
print error_mv
print in_headroom_mv
.endc
.end
