* AGC shunts
.subckt agc_shunt IN TIA_OUT VDD VCTL VSS

* feedback shunt, six 4 um fingers of native device on the substrate. Its threshold near
* 0 V leaves the triode shunt enough overdrive against the swing across it. Five fingers
* needed VCTL within 0.19 V of the integrator's ceiling for 2 mA of light at ss, 85 C
xmf IN VCTL TIA_OUT VSS sky130_fd_pr__nfet_03v3_nvt w=24 l=0.5 nf=6
+ ad=3.48 as=4.64 pd=25.74 ps=34.32

* load shunt, a third of the feedback shunt and the same native device: it lowers A0 as the
* feedback shunt raises the feedback factor, which holds the loop gain and its phase
* margin over the AGC range. A third finger put the THD at ff, 85 C, 1.71 V with passives
* low at 5.8%. Keep the native fingers at 4 um, because the model is binned by finger width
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
