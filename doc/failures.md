# Design failures

Each failure met while designing the channel, with its cause and fix.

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
