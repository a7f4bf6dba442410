* Supply power, test mode off
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.param vdd=1.8

* the channel's own supply ramps up in 1 us; the limiting amplifier has its own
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

.tran 2n 8u 0 5n
.meas tran idd avg i(vsupply) from=7u to=8u
.meas tran p_mw param='-idd*vdd*1e3'
.end
