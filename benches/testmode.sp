* Transimpedance read through test mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.param vdd=1.8

* no light; the tester forces 100 uA out of ITEST and reads TOUT
iph k photo dc 0 ac 1
xforce itest_pad vdd tester_itest
rprobe tout_pad probe 1
xmeter probe tester_meter

* Hold the AGC throughout, so that the .ac reference and the read see the same idle gain.
* Released, VCTL settles by the integrator's offset alone and has reached 1.4 V in mismatch
* samples at ss, -40 C with passives low.
vhold hold_drive 0 {vdd}
rhold hold_drive agc_hold 1k

* injector enable through a 1 kOhm driver, raised by the .control block
vinj inj_drive 0 0
rinj inj_drive inj_en 1k

.control
* the mid-band reference is the channel's own, so the tester's probe is lifted for the .ac
alter rprobe 1e12
ac lin 1 10meg 10meg
let zt_ac_ohm = mag(v(out))
print zt_ac_ohm
set zt_ac = "$&zt_ac_ohm"
alter rprobe 1

* Read the settled levels as operating points. A transient of the same read stalled ngspice
* for minutes in about one mismatch sample in ten at ss, -40 C with passives low, while the
* circuit sat still before the injection.
op
let level = v(tout_pad)
let control = v(xdut.xchannel.vctl)
let drive = v(vdd_source)
let pin = v(itest_pad)
set tout_before = "$&level"
set vctl_before = "$&control"
set itest_before = "$&pin"
alter vinj dc = $&drive

* read again with 10 uA stepped into IN
op
let tout_before = $tout_before
let tout_during = v(tout_pad)
let vctl_before = $vctl_before
let vctl_during = v(xdut.xchannel.vctl)
print tout_before tout_during vctl_before vctl_during
let zt_test_ohm = (tout_before - tout_during) / 10u
let err_pct = (zt_test_ohm / $zt_ac - 1) * 100
let vctl_shift_mv = abs(vctl_during - vctl_before) * 1000
print zt_test_ohm
print err_pct
print vctl_shift_mv
* the tester's own readings at sort: V0 and V1 at TOUT, and the ITEST pin with 100 uA forced
* before and while the injector steps
let v0_v = tout_before
let v1_v = tout_during
let itest_v = $itest_before
let itest_inj_v = v(itest_pad)
print v0_v
print v1_v
print itest_v
print itest_inj_v
.endc
.end
