* AGC shunts
.subckt agc_shunt IN TIA_OUT VDD VCTL VSS

* feedback shunt, native devices on the substrate, five 10 um fingers of L = 0.5 um:
* the threshold near 0 V leaves the triode shunt an overdrive of about 0.5 V, large
* against the swing across it, with VCTL near 1.2 V
xmf IN VCTL TIA_OUT VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* load shunt, a native device on the substrate: its threshold near 0 V gives it
* about 0.4 V more overdrive than the feedback shunt at the same VCTL, so its square
* law current stays linear against the swing on TIA_OUT. One 10 um finger, because
* the native model is binned by finger width
xml VDD VCTL TIA_OUT VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* overload clamp: conducts once IN climbs a threshold above TIA_OUT, which limits how far
* an overload from idle lifts IN before the AGC acts
xmcl IN IN TIA_OUT TIA_OUT sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.2

* estimated junction of the shunts' p-well to its deep n-well on VDD (about 180 um2);
* an estimate and not the kit's diode card, because that card stalls the transient
* while VDD ramps up
cdpw TIA_OUT VDD 30f
.ends
