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

## Buffer source in triode at ss, -40 C
The test read ran 1.8% high at ss_cold and 3.35% high at ss, -40 C, 1.71 V with passives low.
Operating-point runs at that crossing split the error into its parts. The injector's ratio was
0.016% low, IN leaked 1 pA, the TOUT path moved the read by 0.03%, and the TIA's own DC
transimpedance was 0.12% above its 10 MHz value. The rest came from the buffer. OUT idled at
1.535 V, and the 1.5 mA source had 0.174 V across it against a Vdsat of 0.148 V. Its output
conductance (2.1 mS against the follower's 10.6 mS) cut the buffer's gain to 0.80, and the gain
rose as the 10 uA step lowered OUT, so the DC read came out 2.8% above the small-signal gain. The
source's gate added 0.5% more, because the 20 uA diode and the source's own Cgs put a pole near
3 MHz, above which Cgd moves the gate with OUT. The buffer now runs 0.75 mA from a source with a
lower Vdsat and its diode at 80 uA, which keeps the source saturated at the crossing. Over 30
mismatch samples the read's mean is now 0.5 to 0.8% at the four corners and 0.6 to 1.25% at the
crossings, the highest at ss, -40 C with passives low, and mean plus three sigma is at most 3.3%.
A 300 um follower with a 1800 um source brought that mean to 0.76%, but the phase margin at
ss, 85 C fell to 46 degrees, so the follower stays at 200 um and the source at 1200 um.

## Limiting amplifier sliced against a fixed divider
The input stage of the limiting amplifier took its reference from a divider at 1.23 V, while OUT
idled at 1.485 V at ss_cold and 1.308 V at ff_cold. Against a signal of about 90 mV pp the stage
never switched, and row func passed because it reads OUT alone. The channel now has an output
OUTREF, which is OUT low-passed by 100 kOhm and 2.1 pF. The mean of OUT is the middle of the eye
for a balanced pattern, and it follows the corner, the AGC state, the mean photocurrent and the
channel's mismatch. Rows li_eye and li_eye_overload read the eye at the stage's differential
output about zero.

## Input noise at the hot crossings
The noise row read 100.9 nA at ss, 85 C, 1.71 V and 100.4 nA at ff, 85 C, 1.71 V, both with
passives low. The .noise contributions at the first showed the bias cell's reference unit at 24%
of the noise power, the input device at 23%, the rest of the gain stage's current source chain at
about 26%, and the buffer's bias chain at 17%. The bias noise reaches TIA_OUT through the 110:1
mirror of the gain stage's source, and the buffer's through its own source. The source's gate in
`tia_gain` is now filtered at 0.3 MHz (100 kOhm and 5 pF), and the buffer's source and diode are
degenerated. The worst crossing now reads 83.6 nA.

## Test-mode transient stalled
The test-mode bench stalled ngspice for minutes in about one mismatch sample in ten at ss, -40 C,
1.71 V with passives low (seeds 3, 7, 11, 13, 18, 23, 26 and 29 across the versions tried), while
the circuit sat still before the injection. The time step fell to 0.04 to 0.16 ns, and IN,
TIA_OUT and the cascode node moved by nanovolts from step to step. Gear integration, a 10 GOhm
shunt on every node, a shorter maximum step, and the pad's ESD junctions with no series
resistance or with linear capacitance each cleared some of those seeds but stalled others. Taking
the diodes off IN's pad cleared every seed that was tried, so the stall follows IN's two junction
capacitances, but no fixture change cleared all seeds. The read is a DC measurement, so the bench
now takes it from two operating points with the AGC held, and has no transient. `make
test-read-300` runs it with 300 samples at every corner.

## AGC integrator without headroom at ss, -40 C with passives low (open)
At ss, -40 C, 1.71 V with passives low, the integrator's PMOS diode loads take 1.32 V, so the
input pair's drains sit at 0.39 V over sources at 0.34 V, and the pair runs in triode. With no
light, VCTL then rests where mismatch puts it. It rested at 0.87 V and 1.43 V in two samples, and
at 1.43 V the feedback shunt conducts and the 10 MHz transimpedance fell by 12%. The test-mode
bench now holds the AGC for its .ac reference as well as for the read. The integrator itself is
not mended yet, and the datasheet's reading V0 with TEST_EN low would see the same shift.
