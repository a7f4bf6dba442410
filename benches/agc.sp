* AGC acquisition of 2 mA pp at 100 MHz from idle
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.param vdd=1.8

* light turns on at 0.2 us: 1 mA mean with 1 mA amplitude, 0.2 ns edge
iph_mean k photo pulse(0 1m 200n 200p 200p 1 2)
iph_sine k photo sin(0 1m 100meg 200n)
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

* A second integrator, driven with about 0.1 V of error from a resistor string, reads
* the ceiling of VCTL. Its bias is 20 uA drawn by a resistor, and its IDLE input sits
* on VSS so that the power-up hold has released.
xceiling error_low error_high 0 0 ceiling vdd 0 ceiling_bias agc_int
xrbias ceiling_bias 0 0 sky130_fd_pr__res_high_po w=0.69 l=110
xrtop vdd error_high 0 sky130_fd_pr__res_high_po w=0.69 l=60
xrmid error_high error_low 0 sky130_fd_pr__res_high_po w=0.69 l=7
xrbot error_low 0 0 sky130_fd_pr__res_high_po w=0.69 l=60

.control
set wr_singlescale
set wr_vecnames
tran 20p 3u 0 50p
wrdata vctl.txt v(xdut.xchannel.vctl) v(xdut.xchannel.det) v(xdut.xchannel.ref)
wrdata out.txt v(out)
meas tran vctl_final avg v(xdut.xchannel.vctl) from=2.8u to=3u
meas tran vctl_ceiling avg v(ceiling) from=2.8u to=3u
let margin = v(vdd) - v(in)
meas tran in_margin min margin from=0 to=3u
meas tran out_pp pp v(out) from=2.96u to=3u
let vctl_headroom_mv = (vctl_ceiling - vctl_final) * 1000
let in_headroom_mv = in_margin * 1000
print vctl_headroom_mv
print in_headroom_mv
.endc
.end
