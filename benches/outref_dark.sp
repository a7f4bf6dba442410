* OUTREF's acquisition when light appears after a power-up in darkness
* CPU time: about 3.5 minutes a corner (17 us of transient on the whole channel; 3.3 min at tt on a loaded host). Run by
* make outref-acq at the four corners and recorded in runs/outref_acq.md; not in CI.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.param vdd=1.8

* the channel's supply ramps up in 1 us, in darkness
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

* PRBS7 at 20 uA pp from 10 us to the end, after the power-up fast path has let go of OUTREF
* (3.7 us at tt)
.include ../tests/cases/prbs7_acq_dark.inc

* test mode off
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

.control
set wr_singlescale
set wr_vecnames
* Stop 0.5 us after the row's bound from the light, because the timing needs OUTREF inside its
* band over the record's last 1.5 pattern periods (0.31 us). Lengthen the stimulus with the transient.
save v(out) v(outref) v(xdut.xchannel.vctl) v(xdut.xchannel.xoutref.acq_n)
tran 50p 17u 0 200p
wrdata dark.txt v(out) v(outref) v(xdut.xchannel.vctl) v(xdut.xchannel.xoutref.acq_n)

* report when the power-up fast path lets go of OUTREF (in s), which must be before the light
meas tran fast_off when v(xdut.xchannel.xoutref.acq_n)=0.9 rise=1
meas tran vctl_end avg v(xdut.xchannel.vctl) from=16.4u to=16.9u
.endc
.end
