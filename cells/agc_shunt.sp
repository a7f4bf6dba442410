* AGC shunts
.subckt agc_shunt IN TIA_OUT VDD VCTL VSS

* feedback shunt, five 4 um fingers of native device on the substrate. Its threshold
* near 0 V leaves the triode shunt about 0.6 V of overdrive with VCTL near 1.2 V, large
* against the swing across it and well under the integrator's ceiling
xmf IN VCTL TIA_OUT VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 nf=5
+ ad=3.48 as=3.48 pd=25.74 ps=25.74

* load shunt, 0.4 of the feedback shunt and the same native device: it lowers A0 as the
* feedback shunt raises the feedback factor, which holds the loop gain and its phase
* margin over the AGC range. Keep the native fingers at 4 um, because the model is
* binned by finger width
xml VDD VCTL TIA_OUT VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* overload clamp, body on TIA_OUT in its own p-well: conducts once IN climbs a
* threshold above TIA_OUT, which limits how far an overload from idle lifts IN
* before the AGC acts
xmcl IN IN TIA_OUT TIA_OUT sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2

* The p-well's junction to its deep n-well on VDD is drawn in the core's layout, and
* the core's extraction carries it as a plain capacitance (Magic's 0.12 fF/um2).
.ends
