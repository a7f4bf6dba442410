* TIA loop phase margin with mismatch, where the AGC range leaves it least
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

* Seven DC-light states from 100 to 330 uA. Over the loop bench's 27 states the least margin at
* ss_hot, the corner where it is least, falls between 150 and 270 uA (46.95 deg at 180 and 220 uA,
* against 49.7 deg at 80 uA and 49.9 deg at 500 uA), where the feedback shunt runs saturated and
* the loop gain peaks. The states bracket that region and leave out idle and the top of the
* range. About 12 s of CPU a sample at ss_hot.
.control
set wr_singlescale
set wr_vecnames
compose currents values 100u 120u 150u 180u 220u 270u 330u
let state = 0
while state < 7
  set idx = "$&state"
  let idc = currents[state]
  alter iph dc = $&idc
  op
  let vctl_state = v(xdut.vctl)
  print vctl_state
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1meg 20g
  wrdata tian_v{$idx}.txt v(in) i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1meg 20g
  wrdata tian_i{$idx}.txt v(in) i(vprobe) v(out)
  let state = state + 1
end
.endc
.end
