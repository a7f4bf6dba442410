* AGC control voltage after a supply ramp with no light
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.param vdd=1.8

* the channel's supply ramps up in 1 us
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.2
vlimit vddl 0 {vdd}
vcathode k 0 {vdd}
xpd photo pd_anode k photodiode
xpadin in pd_anode vdd 0 pad_analog
xdut in out outref tout itest test_en tck rst_n trdy vdd 0 preamp
xpadit itest itest_pad vdd 0 pad_analog
xpadto tout tout_pad vdd 0 pad_analog
xload out outref vddl 0 li_load

* test mode off: TEST_EN low, TCK stopped low, RST_N tied to the supply
vtest test_drive 0 0
rtest test_drive test_en 1k
vtck tck_drive 0 0
rtck tck_drive tck 1k
rreset vdd rst_n 1k

* TRDY into a kit buffer on the chip's side
cw_trdy trdy 0 50f
xtrdy trdy 0 0 vdd vdd trdy_chip sky130_fd_sc_hd__buf_2

* no light
iph k photo dc 0

.control
set wr_singlescale
set wr_vecnames
tran 2n 8u 0 10n
wrdata vctl.txt v(xdut.xana.xchannel.vctl) v(xdut.xana.xchannel.tia_out) v(xdut.xana.xchannel.idle)

* VCTL just before the eye window of the channel bench, against its idle level at 8 us
meas tran vctl_eye avg v(xdut.xana.xchannel.vctl) from=3.9u to=4u
meas tran vctl_idle avg v(xdut.xana.xchannel.vctl) from=7.8u to=8u
let vctl_rise_mv = (vctl_eye - vctl_idle) * 1000
let vctl_idle_mv = vctl_idle * 1000
print vctl_rise_mv
print vctl_idle_mv

* IN above the supply while the channel powers up: forward bias on the pad's ESD diode and the
* photodiode, printed for the datasheet
let in_over = v(in) - v(vdd)
meas tran in_over_max max in_over from=0 to=8u
let in_over_vdd_mv = in_over_max * 1000
print in_over_vdd_mv
.endc
.end
