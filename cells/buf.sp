* Output buffer
.subckt buf TIA_OUT OUT IBIAS VDD VSS

* bias input and 80 uA sink
xbias_in IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_copy SINK_GATE IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_in SINK_GATE SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out SOURCE_GATE SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3  $ 4:1, stiffens SOURCE_GATE

* 0.75 mA current source, 1200/128 of the diode
* Run the diode at 80 uA, because its 1/gm and the source's own Cgs set a pole near
* 3 MHz at 20 uA. Cgd then moves the gate with OUT above that pole, and the buffer's gain
* at 10 MHz reads 0.5% below its gain at DC, which the test read sees as a gain error.
xsource_in SOURCE_GATE SOURCE_GATE SOURCE_IN VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.7 nf=16 ad=18.6 as=18.6 pd=131 ps=131  $ lvt, pfet_01v8 runs out of Vsd at ss_cold
xsource OUT SOURCE_GATE SOURCE_OUT VDD sky130_fd_pr__pfet_01v8_lvt w=1200 l=0.7 nf=100 ad=180 as=180 pd=1216 ps=1216  $ low Vdsat, saturated at ss, -40 C, 1.71 V
xcdec SOURCE_GATE VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* degeneration, 60 mV at 0.75 mA and widths in the mirror's ratio
* It halves the bias noise that the source puts on OUT and costs 60 mV of the source's headroom.
xrdeg_in VDD SOURCE_IN VSS sky130_fd_pr__res_high_po w=1.4 l=2
xrdeg VDD SOURCE_OUT VSS sky130_fd_pr__res_high_po w=13.2 l=2

* follower
* At 1.5 mA, OUT sat only 0.17 V below VDD at ss, -40 C, 1.71 V. The source then ran in
* triode and the buffer's gain moved with OUT's level by up to 3%. The follower's gate is part
* of TIA_OUT's load, so its width trades the TIA's phase margin against the test read: 300 um
* took 4 degrees off the margin at ss, 85 C, and 160 um gives 1.4 degrees back against 200 um
* for 0.6% more test-read error at ss, -40 C with passives low.
xfollow VSS TIA_OUT OUT OUT sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=23.2 pd=165 ps=165  $ own n-well

* estimated junction of the follower's own n-well to substrate, which the MOS model leaves
* out and which sits on OUT (about 900 um2 of well)
cwell OUT VSS 120f
.ends buf
