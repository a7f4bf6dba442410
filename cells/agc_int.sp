* AGC integrator
.subckt agc_int DET REF AGC_HOLD IDLE VCTL VDD VSS IBIAS

* bias: 20 uA in, two 20 uA tails
xmin IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 nbias IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1 src1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 src2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* degenerated pair: 6 kOhm between the sources slows the loop enough to settle in
* under 1 us with under 2% overshoot, while the full 20 uA still slews the integrator. More
* degeneration left 5 mV of error at ss, 85 C, where VCTL sits highest
xmi1 left REF src1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 right DET src2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdeg src1 src2 VSS sky130_fd_pr__res_high_po w=0.69 l=12

* loads and output mirrors, 1:1
* Low-threshold devices keep the input pair's drains near VDD less 0.9 V, because a
* pfet_01v8 load left them 35 mV above their sources at ss, -40 C. L is 4 um so that
* the output's Vsd, far from its diode's, moves the balance of the two currents by little
xml1 left left VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2
+ ad=4.64 as=9.28 pd=32.58 ps=65.16
xml2 right right VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2
+ ad=4.64 as=9.28 pd=32.58 ps=65.16
xmo1 VCTL left VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2
+ ad=4.64 as=9.28 pd=32.58 ps=65.16
xmo2 mirror right VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2
+ ad=4.64 as=9.28 pd=32.58 ps=65.16

* cascoded NMOS mirror, gates on nbias: both lower devices sit at the same Vds
* whatever VCTL, which keeps the integrator's balance within a few mV of DET = REF
xmc1 mirror nbias lower1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.6 ps=25.2
xmn1 lower1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=3 nf=2
+ ad=3.48 as=6.96 pd=24.6 ps=49.2
xmc2 VCTL nbias lower2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2
+ ad=1.74 as=3.48 pd=12.6 ps=25.2
xmn2 lower2 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=3 nf=2
+ ad=3.48 as=6.96 pd=24.6 ps=49.2

* integrating capacitor, 8 pF
xcint VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* hold: clamp VCTL to VSS
xmh VCTL AGC_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-up hold: ready rises once the gain stage replica (IDLE) has come down from
* VDD, which needs both the bias and the cascode gate. Until then startup is high and
* clamps VCTL, because the detector reads a TIA that is not biased yet as light.
xmsense ready IDLE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrready ready VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300

* Delay the release by about 0.5 us, because TIA_OUT undershoots its idle level as
* the stage comes up, and the detector holds that dip as a peak
xrdelay ready delayed VSS sky130_fd_pr__res_high_po w=0.35 l=300
xcdelay delayed VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xmip startup delayed VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiv startup delayed VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpu VCTL startup VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* lift DET to VDD until the delay has run out. The peak detector otherwise holds the dip
* of TIA_OUT during start-up and recovers at only 2 mV/ns, which at ss, -40 C outlasted
* the delay and wound VCTL up to 0.6 V. Once released, the peak follower pulls DET down
* to its true level within nanoseconds
xmlift DET delayed VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
