* Transimpedance and bandwidth, AGC idle
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.include lib/channel.sp
.param vdd=1.8

iph k photo dc 0 ac 1
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

.control
set wr_singlescale
set wr_vecnames
ac dec 50 100k 10g
wrdata response.txt v(out)
meas ac zt_dbohm find vdb(out) at=10meg
meas ac peak_dbohm max vdb(out) from=10meg to=10g
let threshold = zt_dbohm - 3
meas ac bw_hz when vdb(out)=$&threshold fall=last
let bw_mhz = bw_hz / 1e6
let peaking_db = peak_dbohm - zt_dbohm
print bw_mhz
print peaking_db
.endc
.end
