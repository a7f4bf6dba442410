* Test-mode sequence on transistors
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.param vdd=1.8

* The supply ramps up in 1 us for the transient. Its DC value serves the .ac reference.
vsupply vdd_source 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.2
vlimit vddl 0 {vdd}
vcathode k 0 {vdd}
xpd photo pd_anode k photodiode
xpadin in pd_anode vdd 0 pad_analog
xdut in out outref tout itest test_en tck rst_n trdy vdd 0 preamp
xpadit itest itest_pad vdd 0 pad_analog
xpadto tout tout_pad vdd 0 pad_analog
xload out outref vddl 0 li_load

* no light through the test; the tester forces 100 uA out of ITEST and reads TOUT. At
* 11.5 us, 0.42 us after TEST_EN falls, 200 uA of DC light (four times the AGC's onset at
* tt) turns on, so a free AGC must raise VCTL, and one left held would not.
iph k photo dc 0 ac 1
iph_free k photo pwl(0 0 11.5u 0 11.52u 200u)
xforce itest_pad vdd tester_itest
rprobe tout_pad probe 1
xmeter probe tester_meter

* The kit's flops lose their state in ngspice under the default truncation tolerance at
* 2 ns steps, and the counter then skips or repeats counts. trtol=1 counts as a run with
* 20 ps steps does.
.option trtol=1

* tester's logic drivers, 1 kOhm and 2 ns edges
* TCK runs at 10 MHz from 3 us, once the supply is up. TEST_EN rises at 7 us, when TOUT has
* settled from the start-up to within 0.2 mV, 30 ns before a TCK edge. It falls 30 ns after
* one, so a clear that waited for an edge would show.
vtck tck_drive 0 pulse(0 {vdd} 3.05u 2n 2n 48n 100n)
rtck tck_drive tck 1k
vtest test_drive 0 pwl(0 0 7.02u 0 7.022u {vdd} 11.08u {vdd} 11.082u 0)
rtest test_drive test_en 1k
rreset vdd rst_n 1k

* TRDY into a kit buffer on the chip's side
cw_trdy trdy 0 50f
xtrdy trdy 0 0 vdd vdd trdy_chip sky130_fd_sc_hd__buf_2

.control
set wr_singlescale
set wr_vecnames

* mid-band reference of the channel itself, at its operating point with test mode off
alter rprobe 1e12
op
ac lin 1 10meg 10meg
let zt_ac_ohm = mag(v(out))
print zt_ac_ohm
set zt_ac = "$&zt_ac_ohm"
alter rprobe 1

tran 1n 14u 0 2n
wrdata testseq.txt v(test_en) v(tck) v(xdut.agc_hold) v(xdut.inj_en) v(trdy) v(tout_pad) v(xdut.xana.xchannel.vctl)

* outputs low through the ramp, and once the supply has passed 1.71 V at 0.95 us
meas tran hold_ramp max v(xdut.agc_hold) from=0 to=0.95u
meas tran inject_ramp max v(xdut.inj_en) from=0 to=0.95u
meas tran ready_ramp max v(trdy) from=0 to=0.95u
let ramp_high_mv = max(max(hold_ramp, inject_ramp), ready_ramp) * 1000
meas tran hold_idle max v(xdut.agc_hold) from=0.95u to=7u
meas tran inject_idle max v(xdut.inj_en) from=0.95u to=7u
meas tran ready_idle max v(trdy) from=0.95u to=7u
let idle_high_mv = abs(max(max(hold_idle, inject_idle), ready_idle)) * 1000
print ramp_high_mv idle_high_mv

* order of events, in TCK periods
meas tran t_test when v(test_en)=0.9 rise=1
meas tran t_hold when v(xdut.agc_hold)=0.9 rise=1
meas tran t_inject when v(xdut.inj_en)=0.9 rise=1
meas tran t_ready when v(trdy)=0.9 rise=1
let hold_cycles = (t_hold - t_test) / 100n
let inject_cycles = (t_inject - t_hold) / 100n
let ready_cycles = (t_ready - t_inject) / 100n
print hold_cycles inject_cycles ready_cycles

* TOUT over the last 100 ns before INJ_EN, as TRDY rises, and just before TEST_EN falls
let from_before = t_inject - 100n
meas tran tout_before avg v(tout_pad) from=$&from_before to=$&t_inject
meas tran vctl_before avg v(xdut.xana.xchannel.vctl) from=$&from_before to=$&t_inject
let to_ready = t_ready + 20n
meas tran tout_ready avg v(tout_pad) from=$&t_ready to=$&to_ready
meas tran vctl_ready avg v(xdut.xana.xchannel.vctl) from=$&t_ready to=$&to_ready
meas tran tout_late avg v(tout_pad) from=10.9u to=11u
let zt_test_ohm = (tout_before - tout_ready) / 10u
let err_pct = (zt_test_ohm / $zt_ac - 1) * 100
let settle_pct = abs(tout_ready - tout_late) / (tout_before - tout_late) * 100
let vctl_shift_mv = abs(vctl_ready - vctl_before) * 1000
print zt_test_ohm err_pct settle_pct vctl_shift_mv

* every output falls at once when TEST_EN does
meas tran t_release when v(test_en)=0.9 fall=1
meas tran t_hold_off when v(xdut.agc_hold)=0.9 fall=1
meas tran t_inject_off when v(xdut.inj_en)=0.9 fall=1
meas tran t_ready_off when v(trdy)=0.9 fall=1
let release_ns = (max(max(t_hold_off, t_inject_off), t_ready_off) - t_release) * 1e9
print release_ns

* the AGC free again: back at its idle level before the light, then raising VCTL on the
* light within the 2 us of row agc_settle
meas tran vctl_idle avg v(xdut.xana.xchannel.vctl) from=6.8u to=7u
meas tran vctl_dark avg v(xdut.xana.xchannel.vctl) from=11.3u to=11.5u
meas tran vctl_lit avg v(xdut.xana.xchannel.vctl) from=13.4u to=13.5u
meas tran vctl_end avg v(xdut.xana.xchannel.vctl) from=13.9u to=14u
meas tran hold_end avg v(xdut.agc_hold) from=13.9u to=14u
let vctl_return_mv = abs(vctl_dark - vctl_idle) * 1000
let vctl_free_rise_mv = (vctl_end - vctl_dark) * 1000
let vctl_drift_mv = abs(vctl_end - vctl_lit) * 1000
let hold_end_mv = hold_end * 1000
print vctl_return_mv vctl_free_rise_mv vctl_drift_mv hold_end_mv
.endc
.end
