* AGC shunts
.subckt agc_shunt IN TIA_OUT VDD VCTL VSS

* feedback shunt, body on TIA_OUT in its own p-well. Kept narrow, because the AGC then
* settles with VCTL near 1.6 V and the overdrive stays large against the swing across it
xmf IN VCTL TIA_OUT TIA_OUT sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+ ad=1.74 as=2.61 pd=14.3 ps=21.5

* load shunt, scaled to keep R_L squared over R_F within a factor of two
xml VDD VCTL TIA_OUT TIA_OUT sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* overload clamp: conducts once IN climbs a threshold above TIA_OUT, which limits how far
* an overload from idle lifts the input device's gate before the AGC acts
xmcl IN IN TIA_OUT TIA_OUT sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* p-well of the shunts in deep n-well on VDD
xdpw TIA_OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=120 perim=44
.ends
