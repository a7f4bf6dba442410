* AGC acquisition of 2 mA pp at 100 MHz from idle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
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

.control
set wr_singlescale
set wr_vecnames
tran 20p 3u 0 50p
wrdata vctl.txt v(xdut.xchannel.vctl)
wrdata out.txt v(out)
meas tran vctl_final avg v(xdut.xchannel.vctl) from=2.8u to=3u
meas tran in_max max v(in) from=0 to=3u
meas tran out_pp pp v(out) from=2.96u to=3u
.endc
.end
