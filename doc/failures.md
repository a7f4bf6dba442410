# Design failures

Each failure met while designing the channel, with its cause and fix. The figures come from
`signoff sim` runs of the named bench at tt, or from block-level runs of the cell alone, before
each fix; the figures after a fix are those of the CI's sign-off run in the README.

## Feedback resistor 20% high
The first `tia_rf` used four segments of 5.3 um and measured 6 kOhm, not 5. Each `res_high_po`
segment carries about 280 Ohm of contact head besides its body, so the body length from the sheet
resistance alone comes out too long. The segments are now 4.22 um, sized from a two-length
measurement of the kit model (230 Ohm/um at 1.41 um wide plus 278 Ohm).

## Gain stage current source fed TIA_OUT back into its own gate
With the 220 um PMOS current source mirrored straight from the 20 uA IBIAS diode, the source's Cgd
coupled TIA_OUT into a 5 kOhm gate node, and the stage's output pole fell from 1.7 to 1.2 GHz. The
gate node is now held at AC ground by a 1.2 pF MIM capacitor to VDD.

## Overdamped TIA
With a 1.2 kOhm load the output pole sat far above the input pole, so the response was set by
(1 + A0) times the input pole alone and reached only 420 MHz on 1.2 pF. A larger load raises A0 and
lowers the output pole together. With the buffer's input capacitance in place, a 4 kOhm load then
peaked by 1.9 dB, and the load is now 1.7 kOhm, which is flat (0 dB of peaking at tt).

## Peak detector reference pulled down by its bleed
The first detector bled the peak node toward REF through a resistor. In overload the resistor
pulled the weak REF follower down by 0.27 V, the integrator saw almost no error, and VCTL slewed at
0.5 V/us. The bleed resistor is gone: the peak follower's own bias is now the droop current.

## Peak detector averaged instead of holding the peak
With 10 uA of follower bias on 0.3 pF, the peak node drooped 33 mV/ns between troughs and the
detector read the mean. The AGC then regulated TIA_OUT to 0.4 V pp and the THD was 24 to 51%. The
bias is now 1 uA on 0.5 pF (2 mV/ns) and the follower is 10 um wide for a fast attack.

## Feedback shunt too wide for its overdrive
A 60 um feedback shunt reached the AGC's target resistance with VCTL at only 1.18 V, where its
overdrive (0.18 V) was smaller than the swing across it, and THD was 51%. The shunt is now 12 um,
so the AGC settles near 1.6 V with a large overdrive.

## Overload from idle lifted IN to 2.8 V
A 2 mA step from idle drove TIA_OUT to its floor, and IN rose until an ESD diode conducted.
ngspice then stopped with a time step too small. A small diode-connected `nfet_01v8_lvt` from IN to
TIA_OUT now clamps IN while the AGC acquires.

## Kit diode cards stalled the transient
The deep n-well junction under the shunts was first the kit's parasitic `pw2dn` card, and later its
`pw2nd_05v5` diode. The first kicked TIA_OUT by several millivolts at random time steps, and the
second stalled the transient while VDD ramped up. The pad fixture's `pw2nd_11v0` and `pd2nw_11v0`
cards stalled one mismatch sample of the test-mode bench at ss, 85 C. Both well junctions are now
estimated capacitances (20 fF on TIA_OUT to VDD, 120 fF on OUT), and the pad's ESD diodes are plain
junctions fitted to the kit devices.

## Output buffer too wide
The first buffer used an 800 um follower for gain at ss, -40 C. Its capacitance on TIA_OUT
(about 90 fF) made the channel ring, and at 300 um or more the transient did not advance. The
follower is now 200 um. With 20 fF of wire it still gives the 70 dBOhm row 1.1 dB of margin at
ff, -40 C.

## AGC load shunt too weak for the phase margin
With a 2 um load shunt against the 12 um feedback shunt, the loop gain rose from 24 to 105 at
100 uA of DC photocurrent, because the feedback shunt raised the feedback factor before the load
shunt lowered A0. The phase margin fell to 36 degrees. The load shunt is now 6 um, and the least
margin over the AGC range is 63 degrees at tt.

## THD of the regulated output (open)
The THD row is not met. Attempt 1: 2 um load shunt, 100 mV threshold, 4.4% at tt with 36 degrees of
phase margin. Attempt 2: 8 um load shunt, 6.7% at tt. Attempt 3: 6 um load shunt and a 70 mV
threshold, 3.6% at tt but 5.3 to 6.4% at the slow and fast corners, where the detector reads the
100 MHz peak short and the AGC regulates up to 0.30 V pp. The load shunt works in saturation, and
its current follows TIA_OUT's swing, so a larger load shunt buys phase margin with distortion. A
triode load shunt, or a detector that holds the 100 MHz peak better, are the next steps.

## Channel bench measured before the bias had started
The first `chan` bench started its PRBS7 at 2 us, 1 us after the supply ramp. At ss, -40 C the bias
takes up to 2 us after the ramp, so the pattern was lost. The pattern now starts at 4 us.

## Slow transients from high-impedance nodes
The channel benches took up to 20 minutes a corner, with 12 Newton iterations a time point while the
AGC relaxed after start-up. A 10 GOhm shunt on every node (`rshunt`) in those two benches halves
the iterations. The same shunt stalled the `agc` bench at tt, so it is not set for the others.

## Test-mode reference loaded by the tester's probe
The first test-mode bench took its 10 MHz reference with the tester's voltmeter attached. Above
0.8 MHz the meter's 20 pF behind the 10 kOhm test resistor loads OUT, which took 1.4% off the AC
value and pushed the read at ss, -40 C to 5.2% at three sigma. The probe is now lifted for the
.ac, so the reference is the channel's own transimpedance.

## Layout: VCTL riser shorted to IN
The first LVS of the drawn core found IN and VCTL shorted. The VCTL riser on met2 ran down from the
left end of the shunts' gate strap and crossed the met2 pad that takes the feedback shunt's drain
(IN) up to met3. The riser now leaves the strap in the gap between the two shunts.

## Layout: mirror units too close for their LVT implant, and too far from a tap
In the injector's mirror row the LVT implant of neighbouring units stood 0.34 um apart (lvtn.2
asks 0.38 um). The units are now 0.8 um apart. Magic's latch-up rule then found the 20 um tall
mirror units and cascodes more than 15 um from an n-tap (LU.3), so two n-tap strips now run across
the well, below and above the cascode row.

## Layout: the estimated well junction is an ideal element
LVS refuses the schematic's ideal capacitors, and `agc_shunt` held the estimated junction of its
p-well to the deep n-well as one (`cdpw`, 20 fF). The layout now carries that junction, which
Magic extracts as 13 fF between TIA_OUT and VDD, so the estimate is gone from the schematic.

## Layout: core rows judged on fixtures without layout
The core's rows first failed with "bias, buf has no layout yet", because the core's configuration
listed the bias and the buffer as cells. The bench uses them only as the core's bias and load, so
the configuration now lists the core alone and the bench takes the two from the project's cell
files as fixtures.

## Layout: bandwidth lost to the drawn core
With the extracted core in every bench, the channel's bandwidth at tt fell from 703 to 598 MHz
(`ac`), while its transimpedance stayed at 72.56 dBOhm. The extraction adds about 84 fF on TIA_OUT,
44 fF of it to VDD, of which the p-well's junction is 13 fF and the met1 of the PMOS source's
source columns about 12 fF. The rows still hold with margin (540 MHz at ss_hot against 300), so the
layout is kept as drawn. Source columns on li alone would take back the 12 fF at the cost of their
resistance, which the C-only extraction would not show.

## Layout: the R_F fault no longer reached the simulation
Once the channel's benches simulated the extracted core, the R_F segment fault, which changed only
`tia_rf`'s schematic, left the bandwidth at 598 MHz, so row bw could not catch it. The fault now
makes the same slip in the layout script, and its build remakes the GDS. LVS then matches, and
bw falls to 189 MHz at tt.

## Layout: gain stage PMOS cut off from VDD by a longer resistor
Drawing that fault with one 42.2 um segment raised the resistor array and the VDD trunk above it
past the top of the gain stage's n-well ring, where the trunk had been joined to the ring. LVS
found the PMOS well and the MIM's bottom plate as a net of their own. The ring is now tapped at
its middle and taken to the trunk on met3, wherever the trunk lies.
