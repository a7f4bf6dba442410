* AGC acquisition of a 100 MHz sine of amp pp with its mean, from idle (benches/agc.sp at any amplitude)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.param vdd=1.8
* photocurrent peak to peak; the range run sets it with at = {amp = [...]}
.param amp=2m

* light turns on at 20 ns: amp/2 mean with amp/2 amplitude, 0.2 ns edge. The agc bench waits
* 0.2 us in the dark, where at ss, 85 C ngspice steps at 0.2 to 6.4 ps while nothing moves
* (72,000 steps, 20 minutes of a 23-minute point); with light it steps at the largest step.
iph_mean k photo pulse(0 {amp/2} 20n 200p 200p 1 2)
iph_sine k photo sin(0 {amp/2} 100meg 20n)
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

.control
* 1.6 us and steps of at most 100 ps, rather than the agc bench's 3 us and 50 ps, for the time
* of the range run: with light every step is pinned at its largest. The AGC settles within
* 0.6 us of the light at 2 mA pp at every corner, and settle.py refuses a point whose VCTL is not
* within 2% of its final value over the last 200 ns (regulated = 0). At tt the THD moves by at
* most 0.02% (of 1.4 to 40%) against 2 us and 50 ps (doc/failures.md).
set wr_singlescale
set wr_vecnames
tran 20p 1.6u 0 100p
wrdata vctl.txt v(xdut.xchannel.vctl) v(xdut.xchannel.det) v(xdut.xchannel.ref)
wrdata out.txt v(out)
* the final window is settle.py's: the last 200 ns
meas tran vctl_final avg v(xdut.xchannel.vctl) from=1.4u to=1.6u
meas tran out_swing pp v(out) from=1.4u to=1.6u
meas tran tia_swing pp v(xdut.xchannel.tia_out) from=1.4u to=1.6u
let error = v(xdut.xchannel.det) - v(xdut.xchannel.ref)
meas tran error_final avg error from=1.4u to=1.6u
let margin = v(vdd) - v(in)
meas tran in_margin min margin from=0 to=1.6u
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
