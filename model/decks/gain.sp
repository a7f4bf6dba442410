* Gain stage of the channel at each AGC state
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

* drive IN at AC through a capacitor, which leaves the DC loop and the AGC state alone.
* The gain from IN to TIA_OUT then takes in the feedback path's own feed-forward, which
* rivals the input device once the AGC has lowered the gain.
vdrive drive 0 dc 0 ac 1
cdrive drive in 1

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
  let gain = -v(xdut.xchannel.tia_out) / v(in)
  wrdata gain_{$index}.txt gain
  let state = state + 1
end
.endc
.end
