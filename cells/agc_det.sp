* AGC peak detector
.subckt agc_det TIA_OUT DET REF VDD VSS IBIAS

* bias: 20 uA in, 1 uA to each follower, 40 uA to the replica
xmin IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp DET IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2.5 nf=1
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
xmbr REF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2.5 nf=1
+ ad=0.15 as=0.15 pd=1.58 ps=1.58
xmbg idle IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=9.16 ps=18.32

* replica of the input device at 1/60 of its width and current: its drain sits at
* the idle TIA_OUT level, so a saturated TIA reads as a full-size peak
xmrep idle idle VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference follower: idle level plus one PMOS Vgs, a copy of the peak follower
xmfr VSS idle REF REF sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2
+ ad=0.73 as=1.45 pd=5.8 ps=11.6

* peak follower: sinks hard on a falling TIA_OUT and holds its negative peak on cpk.
* Its 1 uA bias is also the droop between peaks, 2 mV/ns on 0.5 pF, so a 100 mV
* excursion decays in about 50 ns
xmfp VSS TIA_OUT peak peak sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2
+ ad=0.73 as=1.45 pd=5.8 ps=11.6
xcpk peak VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* threshold: 1 uA across 70 kOhm lifts DET 70 mV above the peak; the detector reads a
* 100 MHz peak about 50 mV short, so the AGC holds TIA_OUT near 0.25 V pp there
xrth DET peak VSS sky130_fd_pr__res_high_po w=0.35 l=70
.ends
