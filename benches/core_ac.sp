* TIA core response on its own bias and buffer
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.param vdd=1.8

* supply with 0.2 Ohm source resistance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2

* photodiode into the input pad
vcathode k 0 {vdd}
iph k photo dc 0 ac 1
xpd photo pd_anode k photodiode
xpadin in pd_anode vdd 0 pad_analog

* core with its loop closed at GATE, the shunts off and the injector disabled
xdut in in tia_out itest inj_en vcas vctl ib_gain ib_inj vdd 0 tia_core
rctl vctl 0 10k
rinj inj_en 0 1k
xpadit itest itest_pad vdd 0 pad_analog

* its own bias and its next stage
xbias ib_gain ib_buf ib_det ib_int ib_inj vcas vdd 0 bias
xbuf tia_out out ib_buf vdd 0 buf
xload out outref vdd 0 li_load
* the load's second input at OUT's mean, as the channel's OUTREF gives it
rref out outref 100k
cref outref 0 2.1p

.control
ac dec 50 100k 10g
meas ac zt_dbohm find vdb(tia_out) at=10meg
let threshold = zt_dbohm - 3
meas ac bw_hz when vdb(tia_out)=$&threshold fall=last
let core_bw_mhz = bw_hz / 1e6
let core_zt_dbohm = zt_dbohm
print core_zt_dbohm
print core_bw_mhz
.endc
.end
