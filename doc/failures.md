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

## THD of the regulated output
The first cut missed the THD row at three corners (3.6% at tt to 6.4% at ss, -40 C). Three resizes
of the same shunts are recorded here: a 2 um load shunt with a 100 mV threshold gave 4.4% at tt
with 36 degrees of phase margin, an 8 um load shunt gave 6.7% at tt, and a 6 um load shunt with a
70 mV threshold gave 3.6% at tt but 5.3 to 6.4% at the slow and fast corners.

The split by device came from `agc` runs with one shunt at a time replaced by a `res_high_po`
resistor of its settled value (V/I at the settled operating point, 1 mA DC and VCTL forced). The
harmonics are those of OUT over the last four periods.

| Design | Run | Corner | THD | H2 | H3 |
|---|---|---|---|---|---|
| first cut (lvt, 12 and 6 um) | both shunts | ss_cold | 6.35% | 5.95% | 1.76% |
| first cut | feedback shunt as 264 Ohm | ss_cold | 7.30% | 6.85% | 2.50% |
| lvt 24 and 12 um, floating feedback gate | both shunts | tt | 7.6% | 7.37% | 3.88% |
| lvt 24 and 12 um, floating feedback gate | feedback shunt as 277 Ohm | tt | 11.6% | 11.43% | 2.03% |
| lvt 30 um, native 10 um load | both shunts | tt | 32.2% | | |

With the feedback shunt made linear the THD rose, so the feedback shunt was not the main source of
H2. Its H2 has the opposite sign to that of the load shunt and cancels part of it. The run with the
load shunt as a resistor stalled at ss, -40 C (more than 10 minutes of CPU for 3 us) and was
stopped, and a second attempt on the 24 um design was stopped for the same reason.

The node waveforms of the last run in the table show the cause. IN swung 182 mV pp against
310 mV pp on TIA_OUT, so the open-loop gain of the stage had fallen to about 1.7 and the input
device itself distorted. Both shunts share one VCTL and one source (TIA_OUT), so they share one
overdrive. A wide `nfet_01v8_lvt` feedback shunt settles at a low VCTL, where that overdrive is
small against the swing, and a native load shunt beside it takes most of the gain down. The fix
is a change of device. Both shunts are now `nfet_03v3_nvt` (20 um and 10 um, L = 0.5 um), whose
threshold near 0 V leaves an overdrive of about 0.5 V with VCTL near 1.1 V. With 10 um fingers
(20 and 10 um) the THD was 3.0% at tt and 5.1% at ss, -40 C. With 4 um fingers (20 and 8 um) it was
2.1% at tt, 2.1% at ss_hot, 4.3% at ss_cold and 3.1% at ff_cold. With the threshold raised for the
onset (see below) it is 2.1% at tt, 2.3% at ss_hot, 4.0% at ss_cold and 2.2% at ff_cold, and the
least phase margin over the AGC range is 52.7 degrees (ss_hot). The aim of 3% is not reached at
ss, -40 C, where H2 is still the largest harmonic.

## Floating gate on the feedback shunt
The feedback shunt's gate was fed from VCTL through 250 kOhm and otherwise held by its own Cgs and
Cgd, so that above about 16 MHz it moved with the midpoint of IN and TIA_OUT and cancelled the
square term of the triode current. THD at tt rose to 7.6% instead (the split above), and `loop`
refused the state at 100 uA of DC light, because the closed-loop response peaked 4.4 dB above its
10 MHz value. The shunt then conducts differently below and above the gate's corner, which puts a
step into the response inside the data band. The gate is tied to VCTL again.

## AGC pinned at the integrator's ceiling
The 12 um feedback shunt could not reach the resistance that 2 mA pp needs, so VCTL sat 95 mV
under VDD with DET - REF at -125 mV (ss_hot) and -42 mV (tt), and the settling figures timed a slew
into the ceiling. A 24 um `nfet_01v8_lvt` shunt then regulated at 1.40 V at tt but left the
integrator balanced at DET - REF = -21.9 mV, because its output mirror's Vds was far from that of
its diodes. With L = 3 um in the mirror the error was -8.6 mV. The NMOS side of the mirror is now
cascoded, the PMOS side is L = 4 um, and `scripts/settle.py` gives no figure unless the mean of
DET - REF over the final window is within 5 mV. The bench reads the ceiling from a copy of
`agc_int` driven with about 0.1 V of error.

## Integrator input pair out of saturation at ss, -40 C
With the integrator's loads made `pfet_01v8` of L = 3 um, their Vsg at ss, -40 C was 1.35 V, and
the input pair's drains sat 35 mV above its sources. The integrator's gain fell to about 6 uS and
the loop was still 15.7 mV from balance at 3 us. The loads and output mirror are now
`pfet_01v8_lvt` of L = 4 um.

## AGC onset set by the bias alone
The first detector's replica of the input device carried only its bias current, while the input
device also carries the load resistor's current. The AGC onset (DC photocurrent at DET = REF with
the AGC held) then ran from 18.6 uA at ss, -40 C to 39 uA at ff, -40 C, and with mismatch the AGC
engaged with no light in some samples. The replica is now the whole gain stage at 1/24 (input
device, cascode, current source and load). A threshold resistor with 1 uA across it first set the
onset near 52 uA at tt (see the next note for its replacement). The `onset` bench holds the AGC, sweeps DC light, and reads the onset and the photocurrent
at which the gain to OUT has fallen by 10%.

## AGC onset above the linear range at ff, 85 C, 1.71 V
With the threshold set by 1 uA of bias across a resistor, the onset followed the bias current,
which rises at high temperature and with low passives. At the crossing ff, 85 C, 1.71 V with
passives low it reached 76.7 uA, while the full-gain TIA left its linear range at 68 uA. There the
idle TIA_OUT (the input device's Vgs) is only 0.72 V, and the cascode leaves saturation about
0.28 V below it. The threshold is now a resistor ratio of the replica's idle level: the reference
follower sees 7/10 of IDLE, so the AGC engages when TIA_OUT's negative peak has fallen 3/10 of its
idle level. That level shrinks where the linear range shrinks, and the onset now runs from 40 uA
(ss_hot) to 62 uA (ss, -40 C with passives low), 14 uA under the linear limit at the worst
crossing. The follower's sigma over 30 samples fell from about 3 uA to about 1 uA.

## Integrator starved by the lower reference
The divided reference brought DET and REF down to 0.56 V at ff, 85 C, 1.71 V, too low for the
integrator's NMOS pair and its tails. VCTL slewed at 0.26 V/us and was still 109 mV from balance at
3 us. The two followers are now `pfet_01v8`, whose larger Vsg lifts both inputs by about 0.25 V.

## Integrator error at ss, 85 C
With the standard-threshold followers the loop settled 5.1 mV (ss_hot) and 5.9 mV (ss, 85 C with
passives low) from balance, just outside the 5 mV that the `agc` bench allows. VCTL sits highest
there, near 1.28 V, and the output mirror's current balance moves with it. The pair's degeneration
is now 6 kOhm instead of 10 kOhm, which raises its transconductance and brings the error under
5 mV, and the loop still settles with under 2% of overshoot.

## AGC wound up at power-up
While the bias started at ss, -40 C, TIA_OUT sat at VDD from 1.0 to 2.5 us, the detector read that
as light, and VCTL wound up to 1.24 V at 3 us and was still 0.90 V at 4.8 us. An unbiased replica
sits near VDD just as TIA_OUT does, so `agc_int` now clamps VCTL until IDLE has come down from VDD.
The `powerup` bench ramps the supply in 1 us with no light and compares VCTL at 3.9 to 4 us with
its level at 7.8 to 8 us. With the clamp released as soon as IDLE fell, VCTL still rose to 0.63 V
at 1.45 us (tt) and to 1.14 V at 3.0 us (ss, -40 C), because TIA_OUT undershoots its idle level as
the stage comes up and the detector holds that dip as a peak. It was back at its idle level by
4 us, so the row passed and hid it. The release now waits about 0.5 us more (280 kOhm and 2 pF),
and VCTL no longer leaves its idle level at any corner.

## Detector recovery outlasted the power-up delay
With the standard-threshold followers DET idles near 1.68 V at ss, -40 C, and after the start-up
dip of TIA_OUT the peak detector climbs back at 2 mV/ns. In 11 of 120 mismatch samples (the
drawn core, ss, -40 C) the 0.5 us delay ran out first, DET was still under REF, and VCTL rose to
0.59 V before it came back, 184 mV above its idle level at 3.9 us. A PMOS in `agc_int` now lifts
DET to VDD while the delay lasts, and it lets go after the clamp on VCTL. The peak follower then
pulls DET down to the true peak within nanoseconds. The `agc` bench's copy of the integrator,
which reads the ceiling, had its IDLE input on its DET node, where the lift latched it; its IDLE
is now on VSS.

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

## AGC integrator without headroom at ss, -40 C with passives low
At ss, -40 C, 1.71 V with passives low, the integrator's PMOS diode loads took 1.32 V, so the
input pair's drains sat at 0.39 V over sources at 0.34 V, and the pair ran in triode. With no
light, VCTL then rested where mismatch put it. It rested at 0.87 V and 1.43 V in two samples, and
at 1.43 V the feedback shunt conducted and the 10 MHz transimpedance fell by 12%. The test-mode
bench holds the AGC for its .ac reference as well as for the read. The loads are now
`pfet_01v8_lvt` (see "Integrator input pair out of saturation at ss, -40 C"), and row agc_idle of
the crossings configuration holds VCTL at rest under 100 mV in 30 mismatch samples at every
crossing. Its highest value is 81 mV, at this crossing.

## Model gain stage driven at its gate alone
The model's first gain deck drove the input device's gate with IN held at AC ground, and took the
feedback conductance from the input node's own admittance. Both leave out what the AGC's feedback
shunt does with its transconductance and what the feedback path passes forward from IN to
TIA_OUT, and the model read the transimpedance at the AGC states up to 2.5 times high. The gain
deck now drives IN, and a separate deck measures the current that TIA_OUT feeds back into IN.

## Feedback capacitance in the model
With the feedback path's measured 13 fF in the model and a single-pole gain stage, the model's
bandwidth read 13% below the transistors' at tt. With the capacitance left out and the single
pole fitted to the complex gain from 10 MHz to 1 GHz, the model read within 1.5% at tt and the
slow corners but 12% fast at ff_cold. A single pole cannot follow the gain stage's magnitude and
phase together near the loop's crossover (at ff_cold it read 8% low in magnitude and 4 degrees
short in phase at 700 MHz), and leaving the capacitance out made up for that at some corners and
not at others. With the measured gain and feedback in place of their fits, the equations read
at most 1% fast at every corner.

The gain stage is now fitted with two real poles over the same band, and the feedback path is
1/r_f + s C_f with C_f fitted to the feedback deck. `signoff sim signoff/preamp.toml model
--corner CORNER` reads `bw_err_pct` at +1.6% at tt, +0.6% at ss_hot, +1.6% at ss_cold and +2.4%
at ff_cold.

## Overload short of 2 mA pp at ss, 85 C
With five and two shunt fingers the model put the overload at ss_hot at 1.78 mA pp (10 dB
extinction ratio), below the specification's 2 mA pp, and the dynamic range at 32.5 dB, below the
stretch row's 33 dB. A DC photocurrent of 2 mA with the AGC closed left VCTL 0.19 V under its
ceiling, against the 0.2 V of row `agc_headroom`, while the `agc` bench's 100 MHz sine left
0.40 V. A transistor run of a long-run pattern at 2 mA pp would show which of the two cases the
AGC follows. It has not been run.

Attempt 1, a higher ceiling: the integrator's output mirror (`xml1`, `xml2`, `xmo1`, `xmo2` in
`cells/agc_int.sp`) was doubled in width to 64/4 um. At ss_hot (`signoff sim signoff/preamp.toml
model --corner ss_hot` and `agc`) the ceiling at 2 mA already sits at 1.674 V, 36 mV under the
1.71 V supply, and it did not move. VCTL at 2 mA became 1.494 V, the overload 1.75 mA pp and the
dynamic range 32.3 dB, slightly worse, and row `agc_headroom` read 404 mV, about its 0.40 V
before. The change was not kept, because the ceiling has no room left to give.

Attempt 2, a stronger feedback shunt: more 4 um fingers were given to the feedback shunt, so that
it reaches the same resistance at a lower VCTL, and the load shunt followed. Each pair was drawn
in `layout/core.py`, written in `cells/agc_shunt.sp` and run with `signoff sim
signoff/preamp.toml model`, `loop` and `agc` on the extracted core:

| Fingers, feedback and load shunt | Headroom at 2 mA, ss_hot | Overload, ss_hot | Least phase margin, ss_hot | THD, ss_cold | THD, tt |
|---|---|---|---|---|---|
| 5 and 2 (before) | 0.19 V | 1.78 mA pp | 49.2 deg | 2.71% | 1.99% |
| 6 and 2 | 0.32 V | 2.25 mA pp | 47.6 deg | not run | not run |
| 6 and 3 | 0.36 V | 2.54 mA pp | 53.9 deg | 1.64% | 2.26% |
| 7 and 3 | 0.48 V | 3.15 mA pp | 52.4 deg | 4.06% | 3.44% |

Six and three fingers held every row of `signoff/preamp.toml` at the four corners, and the CI run
on it gave 34.1 dB of dynamic range at ss_hot. The crossings run (`signoff run
signoff/crossings.toml`) then failed row agc_thd at ff, 85 C, 1.71 V with passives low: 5.78%
against 5%, where five and two fingers give 4.33%. At that crossing six and two fingers give
3.96%, so the added distortion came from the third finger of the load shunt, whose source swings
with TIA_OUT, and not from the wider feedback shunt.

The shunts are now six and two fingers (24 and 8 um). The load shunt is a third of the feedback
shunt, which costs phase margin at ss_hot (47.6 degrees against 49.2) but keeps the THD down.
`.ci/run` on a clean clone ended SIGNOFF PASS in all three configurations. Against the CI run on
five and two fingers (commit f61a92e, with the single-pole model), over the four corners:

| Row | Five and two fingers | Six and two fingers |
|---|---|---|
| bw (MHz) | 575.8 to 663.3 | 590.8 to 667.5 |
| noise (nA rms) | 59.3 to 75.4 | 59.3 to 76.5 |
| pm (deg) | 49.2 to 57.5 | 47.6 to 56.8 |
| agc_settle (us) | 0.22 to 0.64 | 0.28 to 0.52 |
| agc_overshoot (%) | 0.03 to 1.38 | 0.04 to 2.60 |
| agc_thd (%) | 1.99 to 3.38 | 0.83 to 1.84 |
| agc_headroom (mV) | 395 to 900 | 537 to 985 |
| li_eye_overload (mV) | 297.8 to 394.2 | 289.9 to 385.6 |
| dr_stretch (dB) | 32.4 to 35.9 | 33.5 to 36.0 |
| agc_thd at the crossings (%) | up to 4.33 | up to 3.96 |

## Test sequence read in the dark
The first `testseq` bench judged the freed AGC only by VCTL coming back to its idle level with no
light (0.018 mV). The sign-off took the tiny figures for a unit slip, and CI failed on rows
testseq_agc_free and testseq_idle. Both are in mV and are that small, so the bench names them in
`as_printed`. In the dark the hold moves VCTL by only about 25 mV, so the return says little
about the AGC's regulation, and the bench now also turns on 200 uA of DC light 0.42 us after
TEST_EN falls. Row testseq_agc_free holds the rise of VCTL
(525 mV at tt, at least 100 mV), and row testseq_agc_settled its drift once settled.

## Least phase margin between the loop bench's states
The loop bench took six DC-light states (0, 20u, 100u, 300u, 1m and 2m) and reported 47.6 degrees
at ss_hot. Eleven states from 0 to 300 uA found 46.9 degrees at 150 uA, where the shunts are half
on. The bench now takes 27 states from idle to 3 mA, spaced 5 uA apart where the shunts turn on
and closer than a factor of 1.25 up to 1 mA, and `scripts/phase_margin.py` names the state of the
least margin. With the wire estimates in, the extracted core's least margin at ss_hot is
45.7 degrees at 150 to 180 uA (`signoff sim signoff/preamp.toml loop --corner ss_hot`).

## Input device in triode at 1 mA of mean light
At ss_cold with 2 mA of DC light the input device carried 4.85 mA (1.85 mA idle, the 2 mA of light
and about 1 mA from the load shunt) with Vds 0.115 V against a Vdsat of 0.141 V. At 1 mA, the mean
of the 2 mA pp overload, the loop bench's operating points gave Vds - Vdsat of 15 mV at ss_hot,
23 mV at tt and 38 mV at ss_cold. The cascode had 0.12 to 0.26 V to spare there, because the
regulated TIA_OUT level (0.7 of the idle level) is set by the detector's threshold, while the
input device's Vds is VCAS less the cascode's Vgs, which grows with the current. The bias now
puts 0.3 V instead of 0.24 V over the VCAS replica's resistor (10 kOhm instead of 8 kOhm). At
1 mA the input device keeps 73 to 89 mV over the four corners and 53 to 88 mV over the crossings
(extracted core, `loop` bench), and the cascode keeps at least 60 mV. Row input_headroom holds it
at every state up to 1 mA. The states past 1 mA are printed as `vds_margin_past_mv`: the input
device leaves saturation between 1.5 and 2 mA of DC light at most corners.

## Loop gain rising in the middle of the AGC range
Between the onset and about 1 mA of DC light the TIA's loop gain at 1 MHz rises to 2.8 times its
idle value at ss_hot (up to 4.1 times at ff_cold), and the crossover moves from 415 MHz to
1.28 GHz. The stage's own gain does fall as intended. At ss_hot with 200 uA of light, the gain
from GATE to TIA_OUT at 10 MHz is 10.9 against 24.3 at idle, while the loop gain at 10 MHz is 48.9
against 22.2. The rise comes from the feedback shunt. The AGC regulates TIA_OUT's negative peak
0.24 V under its idle level, so that much stands across the shunt, while its overdrive in the
middle of the range is under 0.1 V. The shunt then runs saturated, and its current follows
VCTL - V(TIA_OUT) rather than V(IN) - V(TIA_OUT). It acts as a transconductance from TIA_OUT into
the high impedance of IN, which multiplies the feedback factor by about 1 + gm R_F,eff (4.5 at
200 uA). The same saturation makes the shunt a soft clipper on the low excursions, which is the
mid-range THD (19 to 44% at 100 and 300 uA pp at ss_hot and ff_cold on the schematic).

A triode shunt needs a gate that follows the midpoint of IN and TIA_OUT, so that its Vgs does not
move with the swing. Three attempts were run on the schematic at ss_hot unless named, with the
`loop` bench's states and the `agc` bench at 100 uA, 300 uA, 1 mA and 2 mA pp:

1. Gate bootstrapped through 1 MOhm from VCTL, so that the shunt's own gate-channel capacitance
   carries the gate with the midpoint above 2.6 MHz. The least margin rose from 48.2 to
   62.3 degrees, the loop gain at 10 MHz stayed under its idle value (0.92 times) and the
   mid-range THD fell to 13.1%, 10.0% and 5.7% at 100 uA, 300 uA and 1 mA pp. The loop gain at
   1 MHz still reached 2.8 times idle, below the bootstrap's corner. At 2 mA pp the THD rose from
   1.05% to 6.1%, over the specification's 5%, with the second harmonic at 6.0% against 0.65%.
   The native shunt's body effect makes it compressive once its gate follows the midpoint, while
   with a fixed gate its expansion had cancelled the rest of the stage's second harmonic. One
   load-shunt finger (6.3%), a 200 Ohm degenerated load shunt (6.2%) and both gates bootstrapped
   (7.1%) did not bring it back.
2. A partial bootstrap, 20 to 100 kOhm, which leaves the gate tied below about 30 to 150 MHz. The
   least margin at ss_hot became 52.8 degrees (30 kOhm) and 59.1 degrees (100 kOhm), but the
   2 mA pp THD rose to 3.2%, 4.4% and 5.4% at 30, 50 and 100 kOhm (ss_hot), and to 4.9% and 7.1%
   at 20 and 30 kOhm at ff_cold, against 1.05%. The loop gain at 1 and 10 MHz did not change.
3. A feedback shunt without body effect: `nfet_01v8_lvt` in its own p-well with its body on
   TIA_OUT (48/1 um through 300 kOhm and 32/0.5 um through 1 MOhm). Its threshold sits about
   0.5 V above the native load shunt's, so the load shunt took the middle of the range alone.
   At 2 mA pp VCTL reached 1.57 to 1.59 V, at its ceiling, and the THD was 14 to 17%.

The ratio R_L,eff^2 / R_F,eff over the range was not evaluated apart from these runs. None was
kept. The shunts stay native with a fixed gate, the loop-gain ratio is printed as row
loop_gain_ratio and stands in `signoff/pending` with its best figure, and the THD over the range
is recorded by `make thd-range`. A shunt whose gate follows the midpoint by a replica of its own
body effect, or a feedback shunt split into segments with their own series resistors, would be
the next designs to try.

## The slicing reference over 72 identical digits
With OUTREF at 0.21 us (100 kOhm, 2.1 pF), 72 ones then 72 zeros inside PRBS7 at 20 uA pp left
59% of the slicing margin at the limiting amplifier's output at tt (`cid` bench). OUTREF is now
850 kOhm on the same MIM (1.8 us at tt, `cells/outref.sp`). A first cut at 700 kOhm (1.5 us) left
the model's 72-digit margin at 90.9% at ff_cold, where the passives are low and the time
constant is 1.13 us, too near row model_cid's 90%.

Met while building the benches:
- An acquisition aid that took OUT's mean over one PRBS7 period through a lossless line
  (`T` element, 204 ns delay) stopped the overload eye at 415 ns with "timestep too small" on
  OUT. The aid (`benches/lib/acquire.sp`) now integrates OUT over one period in a gated
  integrator and pulls OUTREF onto that mean for 20 ns.
- An 8 pF MOS capacitor for the power-up timer (`nfet_01v8`, 30 by 30 um, then 40 by 8 um in
  four fingers) first found no model bin, and then read 17 fF in a 1 MHz AC run, so the timer
  uses an 8 pF MIM.
- A fast-acquire path that ended with the AGC's own power-up hold (0.5 us after IDLE comes
  down) left OUTREF 30 to 40 mV off OUT's mean, because OUT itself keeps rising by 80 mV for
  about 2.5 us after that at tt and by 60 mV until about 6 us at ss_cold. At tt the level of
  IB_GAIN drifts by 70 mV over the same time, with a time constant near 1 us, and the gain
  stage's current source follows it through its 0.3 MHz filter; why IB_GAIN drifts that long
  after the bias's current has settled (row startup) has not been looked into. The old 0.21 us OUTREF hid that drift. The path now lasts about 2.6 us
  more, on its own timer, and OUTREF still lags OUT by up to 9 mV while OUT settles.
- The acquisition script first compared OUTREF with OUT's mean over a period centred on the
  moment up to the very end of a segment, where that period takes in the next segment, and
  reported every corner unsettled by 100 mV. It now stops half a period short.

## 72 identical digits at 2 mA pp: the AGC, not OUTREF
At 2 mA pp with the AGC settled the margin at the end of the run is 73 to 87% of the margin
without it at the limiting amplifier's output over the four corners (row cid_overload), against
90%. Most of the loss is the AGC's:
over the 72 ones the detector reads a deeper peak than the pattern's short ones give, and VCTL
rises by about 60 mV at tt, which lifts the ones at OUT by 23 mV toward OUTREF; over the 72
zeros the detector droops by 200 mV and VCTL sags by 48 to 295 mV (`vctl_sag_mv`), which the
bits after the run see. OUTREF's own move takes 6 to 9% of the margin (`cid_slicer_reference_pct`).
The row stays on `signoff/pending`. Holding VCTL over the run needs a slower detector decay or
a slower integrator, and the settling and overshoot rows rest on both. Four changes were run
through `eye_li_ovl` on the extracted core:

| Change | VCTL's sag, ff_cold | Margin kept, ff_cold | Margin kept, tt |
|---|---|---|---|
| none | 295 mV | 73.9% | 80.4% |
| peak capacitor 0.5 to 1 pF (decay halved) | 185 mV | 74.0% | |
| integrator 8 to 16 pF | 142 mV | 80.9% | |
| both | 86 mV | 81.9% | |
| integrator 8 to 32 pF | 67 mV | 85.8% | 88.8% |

A slower detector alone moves VCTL less over the zeros but leaves the margin as it was, because
the ones' run still lifts VCTL. A slower integrator helps most, yet even four times the capacitor
(126 by 126 um of MIM) stays under 90%, since OUTREF's own move takes 6 to 9% of the margin there
and leaves the AGC only 1 to 4%. With 16 pF the AGC still settles within 0.53 us at ff_cold, but
the eye benches read their eyes 0.8 us after the first bit on the assumption that the AGC has
settled by 0.45 us. None of the changes was kept, and the row stays open with 73.9 to 87.8% over the
corners.

## Sort window for V0 without a run behind it
The datasheet's sort limits held V0 within 1.15 to 1.50 V, Z_t within 3430 to 5200 Ohm and ITEST
within 0.5 to 1.4 V, from single corner runs and not from a run at sort conditions. `make
sort-read` runs the test read at 27 C and 1.8 V over tt, ss, ff, sf and fs with the passives low
and high, 30 mismatch samples each. Against the old window 89 of its 330 samples failed V0: every
sample of ff and of fs with passives high (1.058 to 1.148 V) and most of ff with passives low
(1.121 to 1.156 V). V0 is the input device's Vgs (TIA_OUT in the dark) plus the PMOS follower's,
both lower with fast NMOS and with high resistors, which cut the beta multiplier's bias: the
spread of good dies, not a fault. The greatest read, 5130 Ohm at sf with passives high, also sat within 1.4% of
the old upper Z_t limit, inside a tester's error. The limits are now derived from the record by
`scripts/sort_limits.py`, with the guard bands stated beside them in the datasheet.

With the buffer's follower narrowed to 160 um (below), V0 rose by up to 11 mV, and 3 of the 330
samples of the record (1.441 V at most, ss with passives low) lay over the window's 1.43 V. The
limits were derived again from that record (V0 1.06 to 1.46 V, Z_t 3490 to 5300 Ohm) and the
record was run once more against them.

The first run of the record held 30 samples at tt only: `signoff` runs a row's samples at the
typical corner unless the row lists its corners. The rows now list all eleven, and the script
refuses a record whose sampled rows lack a corner of the nominal row.

## The range run crawled through the dark at ss, 85 C
`benches/agc_range.sp` first copied the agc bench: 0.2 us of dark before the light, 3 us in all,
steps of at most 50 ps. At tt a point took under a minute, but at ss, 85 C (ss_hot) a point took
23 minutes: in the 0.2 us of dark, where no node moves by more than a nanovolt, ngspice stepped at
0.2 to 6.4 ps (72,000 steps), and once the light was on it stepped at its largest step. The light
now turns on at 20 ns, the run is 1.6 us and the largest step 100 ps, which brings the ss_hot
points to 2.5 minutes. The THD moved by at most 0.02% (of 1.4 to 40%) at the six tt points
against 2 us and 50 ps, and by 0.001% at ss_hot, 100 and 200 uA pp, against the light at 0.2 us.
The agc bench of the sign-off keeps its 0.2 us of dark, and so its slow start at ss_hot.

## THD in the middle of the AGC range
`make thd-range` (`runs/thd_range.md`) runs the AGC acquisition from 100 uA to 2 mA pp at the
four corners and the four crossings. At 2 mA pp it agrees with row agc_thd (1.40% at tt, 3.99% at
ff, 85 C, 1.71 V with passives low, against the 3% aimed for), but every point from 100 uA to
1 mA pp misses the 5% aimed for: 13 to 32% at 100 uA, 31 to 49% at 200 and 300 uA (49% at ss_cold,
300 uA), 29 to 42% at 500 uA and 10 to 23% at 1 mA pp. VCTL then sits between 0.23 and 0.84 V,
where the native shunts are near threshold and clip the low excursions (finding E3 of the review).
The loop regulates everywhere but one point: OUT's swing is held at 220 to 313 mV pp at every
amplitude (0.28 V within 25%, the agc bench's target), and DET - REF averages within 2.5 mV. At
ff, 85 C, 1.71 V with passives low and 100 uA pp, VCTL stops at 0.230 V from 0.6 us on with DET
7.7 mV above REF on average, so the integrator holds a standing error there rather than settling
slowly, and settle.py reports that the loop does not regulate.

## A feedback shunt linear with the mean across it: first cuts
The feedback shunt's gate was moved from VCTL to the DC midpoint of IN and TIA_OUT (two 100 kOhm
`res_high_po` resistors), with the control added as a current. A `nfet_01v8_lvt` follower on VCTL
into 100 kOhm sets that current, a PMOS mirror puts it into a resistor string hung from the
midpoint, and a floating 3 uA offset, sourced into the midpoint and sunk at the far end of the
string, holds every gate 0.3 to 0.5 V under the midpoint at idle. The shunt is split into native
segments that turn on in turn, each device centred between two halves of its own series resistor,
so that its gate also sits at the device's own midpoint. These were hand runs of the `loop` and
`agc_range` benches on the schematic (`signoff sim --schematic`) and of DC transfer curves with
VCTL forced, at ss_hot and ss_cold, outside the repository. None was kept.

| Cut | Segments (native, series resistor) | Loop gain over idle | Least margin | Response above its 10 MHz value | Idle at ss_hot |
|---|---|---|---|---|---|
| today's fixed-gate shunt | 24 um, none | 2.74 | 48.0 deg | -0.0006 dB | 657 MHz, 74.10 dBOhm |
| string of four | 1, 4, 8 um on 3, 1.2, 0.5 kOhm; 24 um on none | 1.00 | 60.6 deg | 0.82 dB at 330 uA | |
| separate gate branches | as above | 1.06 | 57.9 deg | 0.86 dB at 400 uA | |
| wider devices | 4, 12, 24 um on 3, 1.2, 0.5 kOhm; 24 um on none | 1.02 | 56.4 deg | 0.52 dB (ss_hot), 0.89 dB (ss_cold) | |
| six, every one with a resistor | 4, 12, 16, 24, 32, 32 um on 3, 1.2, 0.6, 0.4, 0.25, 0.25 kOhm | 1.03 | 52.7 deg | 0.47 dB (ss_cold) | 428 MHz, 73.09 dBOhm |

Every cut keeps the loop gain at or near its idle value over the whole range and lifts the least
margin by 5 to 13 degrees, which confirms the cause of the rising loop gain. Three faults stopped
them:
- The response rises between 10 and 100 MHz. A segment that is turning on runs saturated, because
  the whole DC drop stands across its device while its resistor carries little current. Its gate
  then couples to its source far more than to anything else (17.6 fF against 1.4 fF to drain and
  body for the 24 um device at 700 uA of DC light, ss_cold), and above the gate network's corner
  (some 200 kOhm on tens of fF, a few MHz) the gate moves with the source, so the segment's signal
  current falls to a fraction of its low-frequency value. The feedback is weaker above the corner
  than below it. With the integrator's capacitor made 100 times larger, so that the AGC's own
  loop takes no part, the rise grew to 1.04 dB, so the AGC loop does not cause it. Lower
  gate-network resistance (50 kOhm) raised it to 1.14 dB, and 10 fF from each gate to VSS cut it
  to 0.44 dB, but that is an RC corner in the gate drive. The bench refuses a state whose response
  rises more than 0.7 dB.
- Wider and more segments shrink the rise, but 120 um of native devices behind small resistors
  load IN and cut the idle bandwidth at ss_hot from 657 to 428 MHz on the schematic, under the
  435 MHz of row bw_stretch before extraction. At the same time the first 4 um segment conducts in
  weak inversion at idle with only 0.3 V of offset at ss_hot and takes 1 dB off the idle
  transimpedance. The offset cannot grow much, because the current sink at the end of the string
  needs its own headroom under a midpoint of 0.7 V.
- The mid-range THD falls but stays far over 5%: 25.8% at 300 uA pp at ss_cold against 48.8% today
  (`agc_range`), and 15 to 16% from 100 to 300 uA pp at ss_hot in the DC transfer curves against 28
  to 32%. Each segment passes through that saturated, weak-inversion start while it still carries
  a large share of the feedback current.

Native source followers between the string and the gates, which bring each gate's impedance down
to about 4 kOhm, made it worse: least margin 29.5 degrees at ss_hot, loop gain 1.24 times idle and
a response rising 3.7 dB. The likely cause is that the string's own nodes are held by their
capacitance above 100 to 200 MHz, so that the buffered gates stop following the midpoint there and
the segments act as transconductances again. Taking the midpoint from the feedback resistor's own centre tap
(1.25 kOhm) with a 10 kOhm string and ten times the currents, so that the gates follow the true
midpoint up to about 1 GHz, was worse still: least margin 38.7 to 39.4 degrees at ss_hot and a
response rising 2.6 to 2.9 dB. A saturated segment whose gate follows the midpoint acts as a
transconductance of half its gm from TIA_OUT, which is the fault that the midpoint gate was meant
to remove, while with a high-impedance gate its gate-source capacitance removes that
transconductance above the corner and leaves the shelf. Either way the fault is the saturated
start of each segment, which lasts until its device is no larger than its resistor, so it carries
up to half its final conductance while saturated. Low-threshold segments (`nfet_01v8_lvt`,
L = 0.15 um), which are off at the midpoint without any offset, kept the idle bandwidth (643 MHz at
ss_hot) but raised the loop gain to 1.16 to 1.54 times idle and the response by 1.8 dB at ss_cold,
and at ss_hot the load shunt took A0 down before the segments turned on, so the closed loop fell
to 276 MHz at 70 uA of DC light. Nine native segments with resistors from 5 kOhm down to 220 Ohm
in steps of about 1.5, each device sized so that it matches its resistor at an overdrive near
0.12 V, kept the response flat enough (0.38 dB at ss_hot, 0.47 dB at ss_cold), the least margin at
54.7 to 58.2 degrees and the loop gain at 1.02 to 1.03 times idle. Their 125 um of native devices
still cut the idle bandwidth at ss_hot to 408 MHz and the idle transimpedance by 0.8 dB. With the
idle offset deepened to about 0.55 V the transimpedance came back to within 0.4 dB but the
bandwidth fell further, to 396 MHz, so the loss is the devices' capacitance, coupled across R_F
through their high-impedance gates, and not conduction at idle. A shunt of that kind needs its
gates held at low impedance while it is off, or far fewer native microns, before it can keep the
idle bandwidth.

## A feedback shunt linear with the mean across it: hybrid cuts
A second set of cuts kept the first six segments of the nine-segment cut (native, 2, 3, 4, 8, 8
and 12 um on 5, 3.3, 2.2, 1.5, 1 and 0.68 kOhm, each device centred between the halves of its
resistor, gates on one resistor string hung from the midpoint of IN and TIA_OUT) and handed the
top of the range to an unsegmented native device whose gate is the source of the control
transconductor (an `nfet_01v8_lvt` follower on VCTL into R_t), so that it turns on only once
VCTL stands some 0.5 V above the segments' range. The load shunt stayed the native follower on
VCTL. These were hand runs of the `loop`, `ac`, `agc`, `agc_mid`, `noise` and `onset` benches on
the schematic (`signoff sim --schematic`), outside the repository; none was kept.

| Cut | Change | Loop gain over idle | Least margin | Response above its 10 MHz value |
|---|---|---|---|---|
| VCTL on the top device | 24 um top device gated by VCTL | 1.93 to 2.19 (ss_hot) | 48.9 deg | 0.02 dB |
| top device on the follower's source | 32 um top device, R_t 50 kOhm | 1.22 (ss_hot), 1.14 (ss_cold) | 60.4 to 60.7 deg | 0.87 to 0.94 dB |
| string steps of about 50 mV, load shunt 12 um | string 20 kOhm a step at about 2.5 uA | 1.00 (ss_hot, tt), 1.02 (ss_cold), 1.19 (ff_cold) | 61.8 to 75.2 deg | at most 0.61 dB |
| slower control, R_t 70 kOhm | as above | 1.00 (ss_hot, tt, ff_cold), 1.02 (ss_cold) | 61.7 to 75.3 deg | 0.78 dB at ss_hot, over the bench's 0.7 |
| gate network halved | R_g 50 kOhm, string 10 kOhm a step, string current doubled, midpoint resistors 60 kOhm, R_t 35 kOhm | 1.00 (tt, ff_cold), 1.01 (ss_hot), 1.02 (ss_cold) | 57.7 to 75.6 deg | at most 0.62 dB |

The last cut of this set came nearest. Its least margin at the nominal devices is 57.7 degrees at
ss_hot (46.95 today), its response stays under the bench's 0.7 dB, and the loop gain no longer
rises in the middle of the range. It still fails in five ways:
- The loop gain over idle reads 1.01 to 1.02 in the states below the AGC's onset (10 to 50 uA)
  at ss_cold, and 1.01 at ss_hot, so row loop_gain_ratio is still missed. Today's shunt reads the
  same 1.01 to 1.02 there on the schematic at ss_cold: the DC light lowers TIA_OUT, the load
  resistor's current rises (124 uA at 40 uA of light), and the input device's current and gm rise
  with it (1.85 to 2.05 mA, gm up 5%). So below the onset the stage's own gain rises, and no
  feedback shunt can hold that state at 1; the row needs a change in the gain stage as well.
- THD at 300 uA pp (`agc_mid`) is 20.1% at ss_cold and 18.3% at ff_cold, against 44.0 to 48.6%
  today and the 5% of row thd_mid. Static transfer curves at ss_cold give 16 to 22% from 100 to
  300 uA pp and under 6.3% from 500 uA pp up.
- The AGC's onset margin (`onset`, ss_hot) falls to -44 to -29 uA: below the onset the DC drop
  across the shunt (0.13 to 0.19 V at 25 to 40 uA) brings the native segments into weak
  inversion, so the gain at full gain falls by 10% before the AGC acts. With the string's
  current raised by a third (the top gate 0.23 V under the midpoint at idle, the others 23 mV a
  step lower) it moved only to -42 to -26 uA: at 40 uA of light the six segments still carry
  0.8 to 1.3 uA each, 5.7 uA in all. The string's current sink sits at the
  string's lowest gate, whose headroom at ss_cold (midpoint near 0.64 V at the onset) limits the
  offset to about 0.5 V.
- At 2 mA pp the `agc` bench does not regulate at ss_hot or ss_cold (mean error -10.7 mV), because
  the top device's gate, the follower's source, stands an `nfet_01v8_lvt` gate-source voltage
  below VCTL, which leaves the top device too little overdrive within VCTL's range.
- The idle transimpedance at ss_hot falls from 74.05 to 73.22 dBOhm (the two 60 kOhm midpoint
  resistors across R_F, and the segments' weak conduction) and the idle bandwidth from 638 to
  574 MHz. Both rows are still met (70 dBOhm, 435 MHz before extraction), and the noise at ss_hot
  reads 79.6 nA against 100.

What the cuts showed: the load shunt, referred to TIA_OUT, moves with the DC drop, while the
segments' control is referred to ground and their gates to the midpoint, so at ff_cold the load
shunt acted first (closed-loop bandwidth 275 to 314 MHz at 90 to 100 uA, and the bench's 300 MHz
floor was crossed with a 16 um load shunt) and the loop gain then rose to 1.19 while the
segments caught up. A slower control (larger R_t) put the two back in step at every corner run.
A load shunt with its gate on the string instead of VCTL follows the midpoint's signal, loses
half of its effect on A0, and let the loop gain rise to 1.8 to 2.5 times idle. Halving the gate
network's resistance, with the string's current doubled to keep its voltages, brought the
response at ss_hot back under the bench's 0.7 dB (0.78 to 0.62 dB). Tying the segments'
bodies to their own sources, possible only in the simulation, moved the ff_cold loop gain from
1.19 to 1.13 only, so the native devices' body effect is not the main cause of the rise.

A second round of hand runs (`loop` at tt, ss_hot, ss_cold and ff_cold, `agc` at ss_hot and
ss_cold, `onset` at ss_hot, the same schematic flow) replaced the top device by a seventh,
unresistored 16 um native segment on the string, its gate buffered by a native follower, and moved
the load shunt's gate from VCTL to VCTL less a native follower and an 11 kOhm drop at about 17 uA.
The string's offset was deepened (top gate 0.46 V under the midpoint at idle at ss_hot, steps of
16 mV, 0.1 V before the last segment). That cut is the nearest so far:
- loop gain over idle 1.00 at ss_hot and tt, 1.01 at ss_cold (below the onset, as above); least
  margin 57.6 to 59.9 degrees; response at most 0.59 dB above its 10 MHz value;
- at 2 mA pp, THD 2.47% and 3.22%, overshoot 3.6% and 9.6%, settling 0.64 and 0.78 us, VCTL
  headroom 480 and 460 mV (ss_hot, ss_cold);
- onset margin 0.05 to 6.85 uA over 30 samples at ss_hot (met, with no room);
- idle Z_t 73.74 dBOhm and bandwidth 590 MHz at ss_hot, noise 78.1 nA.

It fails at ff_cold: at the onset state (100 uA of DC light) the closed-loop bandwidth falls to
231 MHz, under the loop bench's 300 MHz, and at 2 mA pp THD reads 7.7% and overshoot 13.2%. THD at
300 uA pp stays at 22 to 23% (ss_cold, ff_cold). What the round showed:
- Buffering the unresistored segment's gate took the response rise from 0.8 to 1.1 dB down to
  under 0.5 dB, as the gate no longer carries the device's gate-source capacitance.
- The offset decides the onset margin: -42 uA with the top gate 0.23 V under the midpoint, -15 uA
  at 0.35 V, +0.05 uA at 0.47 V. The small-signal conductance of a native segment in weak
  inversion (its gm/2 with the gate on the midpoint) is two to three times its current over its
  voltage, so the gain at full gain falls long before the segments carry much of the light. The
  string's lowest node then sits near 0.1 V at ss_hot, at the limit of its current sink.
- The top segment's size trades THD at 2 mA pp against the integrator's headroom (offsets of 0.3
  to 0.4 V): 32 um gave 9.3
  and 14.6% (ss_hot, ss_cold), 20 um 4.5 and 7.6%, 16 um 3.4 and 4.8%, and 12 um no longer
  regulated 2 mA pp at ss_hot.
- No single drop for the load shunt's gate serves both cold corners: 13 kOhm leaves the ff_cold
  dip, 16 kOhm lets the loop gain at ss_cold rise to 1.74 times idle. The load shunt, a follower
  on TIA_OUT, turns on at TIA_OUT's absolute level plus two native thresholds (its own and its
  gate follower's), while the segments' control turns on at one lvt threshold; IN, and with it
  TIA_OUT, stands 56 mV lower at ff_cold than at ss_cold, and the native threshold 0.1 V lower.
  Returning the control follower's resistor to a replica of IN's level (a diode-connected
  `nfet_01v8_lvt`) flipped the mismatch (the segments then led at ff_cold, 1.58 times idle), and
  the two retunes of it tried lost the regulation at 2 mA pp.
- A control current made floating (a matching sink at the midpoint) kept TIA_OUT's idle level
  with a native control follower, which conducts at idle, but took away the rise of the midpoint
  that had added to the gates' range, and 2 mA pp no longer regulated.

## Phase margin without room for mismatch
With 30 mismatch samples at ss_hot and seven DC-light states from 100 to 330 uA (`loop_mc`), the
least phase margin of the TIA loop was 44.92 degrees in sample 13 (44.92 to 46.47 degrees), under
the specification's 45, while the nominal devices gave 45.56. The margin is thin because the
saturated feedback shunt multiplies the loop gain in that range (above). The output buffer's
follower is part of TIA_OUT's load, so it was narrowed from 200 to 160 um: the nominal margin at
ss_hot rises to 46.95 degrees and the least over the 30 samples to 46.33 (row pm_mismatch). At
140 um the margin rose 2.7 degrees on the schematic, but the test read at ss, -40 C with passives
low reached 4.24% at mean plus three sigma against 3.18% at 200 um and 3.74% at 160 um on the
schematic, too near the 5% of row test_read. With 160 um the extracted core reads 4.0% there
(crossings), the input noise at ss_hot rises from 77.7 to 78.7 nA, and the bandwidth there falls
from 592 to 580 MHz.

## The loop-gain ratio read with the AGC loop inside it
Cause: the `loop` bench finds each DC-light state with the AGC loop closed and then ran its AC
runs with VCTL free. With DC light the AGC regulates, and a small signal at 1 MHz still passes
its path from TIA_OUT through the detector, the integrator and VCTL back into the shunts; Tian's
probe between IN and the input device's gate opens that path together with the TIA loop. Row loop_gain_ratio, the TIA's own gain over its idle value, read the
sum. Hand runs of the bench at the four corners with a 1 uF capacitor from VCTL to ground
(schematic, today's shunt) gave 2.05 to 2.53 times idle against 2.74 to 4.03 free, the same least
margin within 0.02 degrees, and a closed-loop response flat from 1 to 10 MHz where the free one
rose by 1.5 to 2 dB near 3 MHz (ss_cold, 100 to 500 uA of DC light). With one segmented cut (load shunt's gate on the
string) the free reading at ff_cold was 3.89 times idle against 1.08 held, and the earlier rounds'
load-shunt drops had in part been cancelling that path (the load shunt on VCTL acts on TIA_OUT with the opposite sign),
which is why no one drop served both cold corners.

Fix: the bench now ties VCTL, for its AC runs only, through 1 Ohm to a source at the value each
state settled to (1 TOhm between runs). The operating point is unchanged (TIA_OUT within 1 uV in
all 27 states at ss_hot), the least margin on the extracted core moves by under 0.03 degrees at
every corner and crossing (46.94 degrees at ss_hot), and the row reads 2.08 to 2.56 times idle at
the corners and 1.96 to 2.60 at the crossings on the extracted core (2.79 to 4.09 and 3.29 to
3.53 free), still missed. The limit is unchanged. The AGC's own
resonance with DC light is not judged by this bench; rows agc_settle, agc_overshoot and
cid_overload judge the AGC loop.

## A feedback shunt linear with the mean across it: third round, with VCTL held
The third round of hand runs used the `loop` bench with VCTL held for its AC runs (as the bench
now does), `agc` at ss_hot, ss_cold and ff_cold, and `onset` at ss_hot, all on the schematic with
candidate cells outside the repository. None was kept. With VCTL held, every segmented cut of the
second round reads 1.00 to 1.01 times idle at the four corners, so the load shunt no longer has
to cancel the AGC loop's gain, and the load shunt's gate could be taken from the string itself.
What the round showed:
- A load shunt gated by the first segment's gate, through the same native follower, follows the
  segments over corners. The dip of the closed loop at ff_cold went (least bandwidth 480 MHz or
  more with VCTL held), and the loop gain stayed at 1.00 at ss_hot, tt and ff_cold.
- With VCTL held, the closed-loop response of the second round's nearest cut rises 0.8 to 1.2 dB
  near 100 MHz in the middle of the range. With VCTL free the AGC's own rise near 3 MHz lifted
  the 10 MHz reference and hid it. The segments' gate-source capacitance on the string's 50 kOhm
  is the cause: a native follower on every gate (six units of the offset current each) took the
  rise under 0.5 dB at every corner.
- That load shunt carries its follower's overdrive squared, so at 2 mA pp and ff_cold it sourced
  0.9 to 1.8 mA into TIA_OUT and took the input device to 3.6 to 6.8 mA; THD there was 5.3 to
  11.7%. At 8 um instead of 16 um THD fell to 2 to 3%, but the least margin fell to 44.9 degrees
  and the loop gain rose to 1.30 times idle at ss_cold, because the load shunt is what holds A0
  down as the feedback factor rises. A 300 Ohm source resistor on it did the same.
- The unresistored top segment saturated at the peaks of 2 mA pp (Vds 0.26 V against 0.18 V
  of Vdsat at ff_cold). A 300 to 400 Ohm series resistor on it, and smaller top segments (8 and
  12 um) that the AGC must drive to a higher overdrive, brought THD at 2 mA pp to 4.0 to 4.2% at
  ss_cold and ff_cold.
- A top device gated from VCTL less a fixed drop of 0.3 to 0.6 V, as the issue allows, regulated
  2 mA pp with 3.5 to 5% THD at all three corners, but it conducts saturated in the middle of the
  range and raised the loop gain to 1.6 to 7.2 times idle.
- Doubling the integrator's MIM (16 pF) with R_t 12 to 28 kOhm took the overshoot at 2 mA pp from
  12 to 14% down to 0 to 8%, with settling at 0.6 to 1.3 us.

The nearest cut of the round has seven native segments (2, 3, 4, 8, 8, 8 and 16 um on 5, 3.3,
2.2, 1.5, 1, 0.68 and 0.4 kOhm), string steps of 4 kOhm with 20 kOhm before the last, R_t 12 kOhm,
the 16 um load shunt on the first segment's buffered gate, and the integrator's MIM doubled. On the
schematic, with VCTL held: loop gain 1.00 times idle at ss_hot, tt and ff_cold and 1.08 at ss_cold
(220 to 500 uA of DC light), least margin 55.5 to 63.6 degrees, response at most 0.02 dB over its
10 MHz value, closed loop at least 524 MHz. At 2 mA pp: THD 6.08, 3.86 and 4.48%, overshoot 0.01,
4.9 and 9.1%, VCTL headroom 569, 611 and 886 mV (ss_hot, ss_cold, ff_cold). It is not kept
because:
- THD at 2 mA pp at ss_hot is 6.1% against the specification's 5%. Every cut of the round that
  met 5% at the cold corners read 6.1 to 6.6% there, or did not regulate 2 mA pp at ss_hot.
- At 3 mA of DC light at ss_hot the load shunt leaves a TIA loop gain under unity at every
  frequency (0.82 at most), which the margin script refuses as a state with no crossing.
- The onset margin at ss_hot is -3.6 to +3.5 uA over 30 samples (22 under zero). Each further
  0.2 to 0.3 units of offset current moved it by under 1 uA, and the deeper offset raises VCTL at
  2 mA pp. With R_t at 16 kOhm the integrator's standing error at ss_hot, with VCTL near its top,
  passed the 5 mV that the settling script accepts.
- Row loop_gain_ratio is still over 1 at ss_cold.

The core with an earlier cut of this round (the same topology, 12 and 16 um top segments) was drawn
in `layout/core.py` outside the repository as a check of the drawing: DRC and LVS clean, 224 by
112 um against 137 by 100 um today, and core_bw 514 MHz at ss_hot extracted against 658 MHz today,
because IN's and TIA_OUT's trunks run the length of the segment row (about 27 fF more on each)
and the segments' inner nodes add 20 to 24 fF a few kOhm from them.
