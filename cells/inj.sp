* Wafer-sort test injector
.subckt inj IN ITEST INJ_EN IBIAS VDD VSS

* bias input and cascode bias sink
xbias_in IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_copy SINK_GATE IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA
xsink_in SINK_GATE SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out CAS_BIAS SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low Vdsat, CAS_BIAS falls to 0.6 V at ss_cold

* wide-swing cascode bias
* The narrow top device runs in triode and sets the units' Vsd near 0.3 V, low enough
* that the input cascodes stay saturated at ff, 85 C and 1.71 V.
xcas_bias_top BIAS_MID CAS_BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ W sets unit Vds
xcas_bias CAS_BIAS CAS_BIAS BIAS_MID VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ replica of one cascode unit

* mirror units
* Draw the eleven units in one common-centroid row, dummy at each end, with the
* output unit (xunit_out) in the middle: D A A A A A B A A A A A D.
xunit_in1 DRAIN_IN ITEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ L=4 for 3 sigma ratio under 2%
xunit_in2 DRAIN_IN ITEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit_in3 DRAIN_IN ITEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit_in4 DRAIN_IN ITEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit_in5 DRAIN_IN ITEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit_in6 DRAIN_IN ITEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit_in7 DRAIN_IN ITEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit_in8 DRAIN_IN ITEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit_in9 DRAIN_IN ITEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit_in10 DRAIN_IN ITEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xunit_out DRAIN_OUT ITEST VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdummy2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascodes, same row order
xcas_in1 ITEST CAS_BIAS DRAIN_IN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide for low Vov, keeps ITEST high
xcas_in2 ITEST CAS_BIAS DRAIN_IN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_in3 ITEST CAS_BIAS DRAIN_IN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_in4 ITEST CAS_BIAS DRAIN_IN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_in5 ITEST CAS_BIAS DRAIN_IN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_in6 ITEST CAS_BIAS DRAIN_IN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_in7 ITEST CAS_BIAS DRAIN_IN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_in8 ITEST CAS_BIAS DRAIN_IN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_in9 ITEST CAS_BIAS DRAIN_IN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_in10 ITEST CAS_BIAS DRAIN_IN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_out IN CAS_GATE DRAIN_OUT VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ only device on IN

* enable
xinv_p EN_B INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n EN_B INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass_n CAS_GATE INJ_EN CAS_BIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_p CAS_GATE EN_B CAS_BIAS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_off CAS_GATE INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull the output unit's drain to VSS while off. With only the cascode gate at VDD the
* stack leaks 2.4 nA into IN at ff and 85 C, with the drain low it leaks a few pA.
xdrain_off DRAIN_OUT EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inj
