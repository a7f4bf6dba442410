* OUTREF's acquisition after power-up, onto a 2 mA pp overload and back from it
* CPU time: about 6 minutes a corner (23.65 us of transient on the whole channel; 5.6 to 5.7 min on a loaded host). Run by
* make outref-acq at the four corners and recorded in runs/outref_acq.md; not in CI.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.param vdd=1.8

* the channel's supply ramps up in 1 us, with the light already on
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.2
vlimit vddl 0 {vdd}
vcathode k 0 {vdd}
xpd photo pd_anode k photodiode
xpadin in pd_anode vdd 0 pad_analog
xdut in out outref tout itest inj_en agc_hold vdd 0 preamp_ana
xpadit itest itest_pad vdd 0 pad_analog
xpadto tout tout_pad vdd 0 pad_analog
xload out outref vddl 0 li_load

* PRBS7 at 20 uA pp from 50 ns to the end; from 10.05 us to 15.16 us a second, aligned
* source adds 1.98 mA pp, so the light is 2 mA pp there
.include ../tests/cases/prbs7_acq_small.inc
.include ../tests/cases/prbs7_acq_overload.inc

* test mode off
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

.control
set wr_singlescale
set wr_vecnames
save v(out) v(outref) v(xdut.xchannel.vctl)
tran 50p 23.65u 0 200p
wrdata acq.txt v(out) v(outref) v(xdut.xchannel.vctl)
meas tran vctl_overload avg v(xdut.xchannel.vctl) from=14.6u to=15.1u
meas tran vctl_end avg v(xdut.xchannel.vctl) from=23u to=23.5u
.endc
.end
