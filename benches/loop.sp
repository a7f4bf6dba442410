* TIA loop phase margin over the AGC range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cells.sp
.include lib/frontend.sp
.param vdd=1.8

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
vlimit vddl 0 {vdd}
vcathode k 0 {vdd}
xpd photo pd_anode k photodiode
xpadin in pd_anode vdd 0 pad_analog
xpadit itest itest_pad vdd 0 pad_analog
xpadto tout tout_pad vdd 0 pad_analog
xload out outref vddl 0 li_load
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

* the analog top's blocks, with Tian's probe between IN and the input device's gate, which
* opens the feedback resistor and both shunts together
vprobe in gate dc 0 ac 1
iprobe 0 in dc 0 ac 0
xdut in gate out outref tout itest inj_en agc_hold vdd 0 channel

* AGC states from DC photocurrent, with the AGC loop closed
iph k photo dc 0

* VCTL held for the loop's AC runs. Each state's operating point is found with the AGC loop
* closed; for the AC runs VCTL is then tied through 1 Ohm to a source at the value it settled
* to, so the operating point is unchanged and the runs see the TIA loop alone. With VCTL free,
* DC light keeps the detector's follower in conduction, and the path from TIA_OUT through the
* detector, the integrator and VCTL back into the shunts adds the AGC loop's own gain to Tian's
* return ratio at 1 MHz, and about 2 dB near 3 MHz to the closed-loop response, which is the
* AGC loop and not the TIA loop that rows pm and loop_gain_ratio judge. With the fixed-gate shunt
* on the extracted core the largest ratio read 2.79 to 4.09 free and reads 2.08 to 2.56 held;
* the least margin moved by under 0.03 deg at every corner and crossing, the AGC loop being far
* below 100 MHz.
* The tie reaches the channel's VCTL net by its flattened name, xdut.vctl; between AC runs the
* tie is 1 TOhm, under 2 pA at VCTL's highest.
vctl_hold ctl_hold 0 dc 0
rctl_hold ctl_hold xdut.vctl 1e12

* Saturation sense: one finger of the input device, outside the channel, set to the gate and
* drain voltages of each state. Its Vdsat is the input device's, which the extracted core's
* renumbered fingers do not give by name.
vsense_gate sense_gate 0 0
vsense_drain sense_drain 0 0
xsense sense_drain sense_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1
+ ad=0.825 as=0.825 pd=5.33 ps=5.33

* 27 states from idle to 3 mA, dense where the shunts turn on (30 to 100 uA over the corners)
* and where the least margin sat before (100 to 300 uA). About 25 s of CPU a corner.
.control
set wr_singlescale
set wr_vecnames
compose currents values 0 10u 20u 30u 35u 40u 45u 50u 55u 60u 70u 80u 90u 100u 120u 150u 180u 220u 270u 330u 400u 500u 700u 1m 1.5m 2m 3m

* check that the tie reaches VCTL: a node of that name outside the channel would float and draw
* no current, and the runs would then read VCTL free without saying so
alter vctl_hold dc = 1
alter rctl_hold = 1
op
let tie_current = abs(i(vctl_hold))
alter rctl_hold = 1e12
alter vctl_hold dc = 0
if tie_current < 1n
  echo "Error: the VCTL tie draws no current, so it does not reach the channel's VCTL"
  quit
end
setplot const

let state = 0
while state < 27
  set idx = "$&state"
  let idc = currents[state]
  alter iph dc = $&idc
  op
  let vctl_state = v(xdut.vctl)
  let gate_state = v(gate)
  let drain_state = v(xdut.xcore.xgain_drain)
  print vctl_state
  set vctl_volts = "$&vctl_state"
  set drain_volts = "$&drain_state"
  alter vsense_gate dc = $&gate_state
  alter vsense_drain dc = $&drain_state
  op
  let headroom_mv = ($drain_volts - @m.xsense.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  * the specification's overload has a mean of 1 mA: states past it are printed apart
  if idc < 1.001m
    let vds_margin_mv = headroom_mv
    print vds_margin_mv
  else
    let vds_margin_past_mv = headroom_mv
    print vds_margin_past_mv
  end
  alter vctl_hold dc = $vctl_volts
  alter rctl_hold = 1
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1meg 20g
  wrdata tian_v{$idx}.txt v(in) i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1meg 20g
  wrdata tian_i{$idx}.txt v(in) i(vprobe) v(out)
  alter rctl_hold = 1e12
  let state = state + 1
end
.endc
.end
