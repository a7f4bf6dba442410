* AGC peak detector
.subckt agc_det TIA_OUT DET REF IDLE VCAS IBG VDD VSS IBIAS

* bias: 20 uA in, 1 uA to each follower
xmin IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp DET IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2.5 nf=1
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
xmbr REF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2.5 nf=1
+ ad=0.15 as=0.15 pd=1.58 ps=1.58

* replica of the whole gain stage at 1/24: one 5 um finger of the input device, the
* cascode, the current source and the load scaled alike. IDLE then sits at the idle
* TIA_OUT level whatever the corner, and it stays near VDD until the stage has its bias
xmr1 rdrain IDLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6
xmr2 IDLE VCAS rdrain VSS sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 nf=1
+ ad=0.97 as=0.97 pd=7.24 ps=7.24
xmrs IDLE IBG VDD VDD sky130_fd_pr__pfet_01v8 w=9.17 l=0.35 nf=2
+ ad=1.33 as=2.66 pd=9.75 ps=19.5
xmrl VDD IDLE VSS sky130_fd_pr__res_high_po w=1.41 l=172

* the replica closes its loop with no feedback resistor, so this capacitor sets its
* dominant pole
xcidle IDLE VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* threshold: the reference follower sees IDLE divided by 7/10 in matched units of
* res_high_po, so the AGC engages once TIA_OUT's negative peak falls 3/10 of its idle
* level, about 0.24 V at tt. The idle level is the input device's Vgs, which also
* sets how far TIA_OUT can fall before the cascode leaves saturation, so the onset
* follows the linear range over corners. The string draws about 1.6 uA from the
* replica, which moves IDLE by about 1 mV
xrt1 IDLE tap1 VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrt2 tap1 tap2 VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrt3 tap2 threshold VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrb1 threshold bot1 VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrb2 bot1 bot2 VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrb3 bot2 bot3 VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrb4 bot3 bot4 VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrb5 bot4 bot5 VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrb6 bot5 bot6 VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrb7 bot6 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=100

* reference follower, a copy of the peak follower. Standard-threshold followers keep
* DET and REF high enough for the integrator's NMOS pair at ff, 85 C, 1.71 V
xmfr VSS threshold REF REF sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2
+ ad=0.73 as=1.45 pd=5.8 ps=11.6

* peak follower: sinks hard on a falling TIA_OUT and holds its negative peak on cpk.
* Its 1 uA bias is also the droop between peaks, 2 mV/ns on 0.5 pF, so a 100 mV
* excursion decays in about 50 ns
xmfp VSS TIA_OUT DET DET sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2
+ ad=0.73 as=1.45 pd=5.8 ps=11.6
xcpk DET VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends
