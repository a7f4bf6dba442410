Bias start-up on supply ramps of 1 us and 100 us
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.sp

* 1 us ramp
vfast fast_src 0 pwl(0 0 1u {vdd})
rfast fast_src vdd_fast 1
xfast gain_fast buf_fast det_fast int_fast inj_fast vcas_fast vdd_fast 0 bias
vmeter_fast vdd_fast meter_fast 0
xload_gain_fast gain_fast gain_fast meter_fast vdd_fast sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf_fast buf_fast buf_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det_fast det_fast det_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int_fast int_fast int_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_inj_fast inj_fast inj_fast vdd_fast vdd_fast sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_vcas_fast vcas_fast 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* 100 us ramp
vslow slow_src 0 pwl(0 0 100u {vdd})
rslow slow_src vdd_slow 1
xslow gain_slow buf_slow det_slow int_slow inj_slow vcas_slow vdd_slow 0 bias
vmeter_slow vdd_slow meter_slow 0
xload_gain_slow gain_slow gain_slow meter_slow vdd_slow sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf_slow buf_slow buf_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det_slow det_slow det_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int_slow int_slow int_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_inj_slow inj_slow inj_slow vdd_slow vdd_slow sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_vcas_slow vcas_slow 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* running reference at full supply
vrun run_src 0 {vdd}
rrun run_src vdd_run 1
xrun gain_run buf_run det_run int_run inj_run vcas_run vdd_run 0 bias
vmeter_run vdd_run meter_run 0
xload_gain_run gain_run gain_run meter_run vdd_run sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf_run buf_run buf_run vdd_run vdd_run sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_det_run det_run det_run vdd_run vdd_run sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_int_run int_run int_run vdd_run vdd_run sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_inj_run inj_run inj_run vdd_run vdd_run sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_vcas_run vcas_run 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Start the operating point from the running state, so that the reference never relies on the start-up.
.nodeset v(xrun.pgate)={vdd-0.9} v(xrun.ngate)=0.65 v(xrun.cgate)=0.83 v(xrun.kick)=0

.control
save i(vmeter_fast) i(vmeter_slow) i(vmeter_run) v(vcas_slow)

* find the running current
op
let running = i(vmeter_run)
set running = "$&running"
echo startup: running IB_GAIN $running A

* ramp both supplies
tran 10n 110u 0 50n
meas tran final_fast find i(vmeter_fast) at=110u
meas tran final_slow find i(vmeter_slow) at=110u
meas tran vcas_end find v(vcas_slow) at=110u
let ib_ua = final_slow * 1e6
let vcas_v = vcas_end
print ib_ua vcas_v

* time the last exit from the 2 % band
let error_fast = abs(i(vmeter_fast) / final_fast - 1)
let error_slow = abs(i(vmeter_slow) / final_slow - 1)
let exit_fast = -1
let exit_slow = -1
meas tran exit_fast when error_fast=0.02 cross=LAST
meas tran exit_slow when error_slow=0.02 cross=LAST
echo startup: last exit from the band at $&exit_fast s (1 us ramp) and $&exit_slow s (100 us ramp)

* report only a bias that reached its running current
let running = $running
let miss_fast = abs(final_fast / running - 1)
let miss_slow = abs(final_slow / running - 1)
echo startup: final against running $&miss_fast (1 us) and $&miss_slow (100 us)
if (miss_fast < 0.1) & (miss_slow < 0.1) & (exit_fast > 0) & (exit_slow > 0)
  let settle_us = 1e6 * max(max(exit_fast - 1u, exit_slow - 100u), 0)
  print settle_us
else
  echo startup: no settle_us because a bias missed its running current
end
.endc

.end
