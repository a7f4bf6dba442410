* Transimpedance read through test mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.param vdd=1.8

* no light; the tester forces 100 uA out of ITEST and reads TOUT
iph k photo dc 0 ac 1
xforce itest_pad vdd tester_itest
rprobe tout_pad probe 1
xmeter probe tester_meter

* hold the AGC at 0.1 us, inject from 1 us; 1 kOhm drivers with 1 ns edges
vhold hold_drive 0 pulse(0 {vdd} 100n 1n 1n 1 2)
rhold hold_drive agc_hold 1k
vinj inj_drive 0 pulse(0 {vdd} 1u 1n 1n 1 2)
rinj inj_drive inj_en 1k

.control
* the mid-band reference is the channel's own, so the tester's probe is lifted for the .ac
alter rprobe 1e12
ac lin 1 10meg 10meg
let zt_ac_ohm = mag(v(out))
print zt_ac_ohm
set zt_ac = "$&zt_ac_ohm"
alter rprobe 1
tran 2n 3u 0 5n
meas tran tout_before avg v(tout_pad) from=0.8u to=0.95u
meas tran tout_during avg v(tout_pad) from=2.8u to=2.95u
meas tran vctl_before avg v(xdut.xchannel.vctl) from=0.8u to=0.95u
meas tran vctl_peak max v(xdut.xchannel.vctl) from=1u to=3u
let zt_test_ohm = (tout_before - tout_during) / 10u
let err_pct = (zt_test_ohm / $zt_ac - 1) * 100
let vctl_shift_mv = (vctl_peak - vctl_before) * 1000
print zt_test_ohm
print err_pct
print vctl_shift_mv
.endc
.end
