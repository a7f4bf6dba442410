* Whole channel from supply ramp, PRBS7 at 2 mA pp after AGC acquisition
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

* 12 x 127 bits from 1.5 us; the AGC settles within the first 1.5 us of light
.include ../tests/cases/prbs7_overload.inc

* A 10 GOhm shunt on every node keeps the high-impedance nodes from slowing the Newton
* iterations while the AGC relaxes after start-up; it leaks 0.2 nA at most.
.option rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
tran 50p 3.96u 0 200p
wrdata eye.txt v(out)
meas tran out_mean avg v(out) from=3.3u to=3.95u
.endc
.end
