* Whole channel at each AGC state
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

* ceiling of VCTL: a second integrator with about 0.1 V of error, as in the agc bench
xceiling error_low error_high 0 0 ceiling vdd 0 ceiling_bias agc_int
xrbias ceiling_bias 0 0 sky130_fd_pr__res_high_po w=0.69 l=110
xrtop vdd error_high 0 sky130_fd_pr__res_high_po w=0.69 l=60
xrmid error_high error_low 0 sky130_fd_pr__res_high_po w=0.69 l=7
xrbot error_low 0 0 sky130_fd_pr__res_high_po w=0.69 l=60

.control
set wr_singlescale
set wr_vecnames
compose currents values @CURRENTS@
let state = 0
while state < length(currents)
  set index = "$&state"
  let current = currents[state]
  alter iph dc = $&current

  * operating point: AGC state, its ceiling and the input's level
  destroy all
  op
  wrdata state_{$index}.txt v(xdut.xchannel.vctl) v(ceiling) v(in) v(vdd)

  * transimpedance at OUT and at TIA_OUT, and the slicing reference
  destroy all
  ac dec 40 1k 20g
  wrdata channel_{$index}.txt v(out) v(xdut.xchannel.tia_out) v(outref)

  * noise at OUT, and referred to the photocurrent
  destroy all
  noise v(out) iph dec 40 100k 5g
  setplot noise1
  wrdata noise_{$index}.txt inoise_spectrum onoise_spectrum
  let state = state + 1
end
.endc
.end
