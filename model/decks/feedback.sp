* Feedback path of the channel at each AGC state
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/channel.sp
.include @ROOT@/cells/preamp_ana.sp
.include @ROOT@/benches/lib/frontend.sp
.include @ROOT@/benches/lib/channel.sp

iph k photo dc 0
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

* hold IN at AC ground through vsense and drive TIA_OUT, both through capacitors that leave
* the DC loop alone. The current in vsense is what TIA_OUT feeds back into the input node.
vsense in sense dc 0
cground sense 0 1
vdrive drive 0 dc 0 ac 1
cdrive drive xdut.xchannel.tia_out 1

.control
set wr_singlescale
set wr_vecnames
compose currents values @CURRENTS@
let state = 0
while state < length(currents)
  set index = "$&state"
  let current = currents[state]
  alter iph dc = $&current
  destroy all
  ac dec 40 1k 20g
  let feedback = i(vsense) / v(xdut.xchannel.tia_out)
  wrdata feedback_{$index}.txt feedback
  let state = state + 1
end
.endc
.end
