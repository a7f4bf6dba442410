* AGC shunts
.subckt agc_shunt IN TIA_OUT VDD VCTL VSS

* feedback shunt, body on TIA_OUT in its own p-well, six fingers of 4 um: the AGC
* settles with VCTL near 1.2 V, well under the integrator's ceiling
xmf IN gate TIA_OUT TIA_OUT sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6
+ ad=3.48 as=4.64 pd=25.7 ps=34.3

* The feedback shunt's gate takes VCTL through 250 kOhm and is otherwise held by the
* shunt's own Cgs and Cgd, which are equal in triode. At 100 MHz the gate then moves
* with the midpoint of IN and TIA_OUT, which cancels the square term of the triode
* current. Use no capacitor of its own here, because any capacitance from IN to
* TIA_OUT is a feedback capacitor.
xrg VCTL gate VSS sky130_fd_pr__res_high_po w=0.35 l=260

* load shunt, half the feedback shunt: it lowers A0 as the feedback shunt raises the
* feedback factor, which holds the loop gain and its phase margin over the AGC range
xml VDD VCTL TIA_OUT TIA_OUT sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3
+ ad=2.32 as=2.32 pd=17.2 ps=17.2

* overload clamp: conducts once IN climbs a threshold above TIA_OUT, which limits how far
* an overload from idle lifts IN before the AGC acts
xmcl IN IN TIA_OUT TIA_OUT sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2

* estimated junction of the shunts' p-well to its deep n-well on VDD (about 180 um2);
* an estimate and not the kit's diode card, because that card stalls the transient
* while VDD ramps up
cdpw TIA_OUT VDD 30f
.ends
