* AGC shunts
.subckt agc_shunt IN TIA_OUT VDD VCTL VSS

* feedback shunt, body on TIA_OUT in its own p-well. Kept narrow, because the AGC then
* settles with VCTL near 1.6 V and the overdrive stays large against the swing across it
xmf IN VCTL TIA_OUT TIA_OUT sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+ ad=1.74 as=2.61 pd=14.3 ps=21.5

* load shunt, half the feedback shunt: it lowers A0 as the feedback shunt raises the
* feedback factor, which holds the loop gain and its phase margin over the AGC range
xml VDD VCTL TIA_OUT TIA_OUT sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=7.16 ps=14.32

* overload clamp: conducts once IN climbs a threshold above TIA_OUT, which limits how far
* an overload from idle lifts the input device's gate before the AGC acts
xmcl IN IN TIA_OUT TIA_OUT sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* The p-well's junction to its deep n-well on VDD is drawn in the core's layout, and
* the core's extraction carries it as a plain capacitance (Magic's 0.12 fF/um2).
.ends
