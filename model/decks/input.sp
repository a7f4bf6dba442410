* Input node of the channel at each AGC state
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/channel.sp
.include @ROOT@/cells/preamp_ana.sp
.include @ROOT@/benches/lib/frontend.sp
.include @ROOT@/benches/lib/channel.sp

iph k photo dc 0 ac 1
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
vhold hold_drive 0 0
rhold hold_drive agc_hold 1k

* hold TIA_OUT at AC ground, which leaves its DC level and the AGC state alone, so that
* v(photo) per unit photocurrent is the input node's own impedance
cground xdut.xchannel.tia_out 0 1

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
  let zin = v(photo)
  wrdata input_{$index}.txt zin
  let state = state + 1
end
.endc
.end
