* Output buffer
.subckt buf TIA_OUT OUT IBIAS VDD VSS

* bias input and 20 uA sink
xbias_in IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_copy SINK_GATE IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_in SINK_GATE SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out SOURCE_GATE SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1.5 mA current source, 75 fingers to 1
* Mirror the source from a low-threshold diode rather than from IBIAS itself, because a
* pfet_01v8 copy needs 0.3 V of Vsd at ss_cold and only about 0.2 V is left there.
xsource_in SOURCE_GATE SOURCE_GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.7 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsource OUT SOURCE_GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=900 l=0.7 nf=75 ad=135 as=135 pd=912 ps=912  $ Vdsat 0.15 V, L for output resistance

* hold the source's gate at AC ground, because its Cgd would otherwise move it with OUT and
* make the buffer's gain at 10 MHz differ from its gain at DC
xcdec SOURCE_GATE VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* follower
xfollow VSS TIA_OUT OUT OUT sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=29 pd=206 ps=206  $ own n-well; wider loads TIA_OUT so far that the channel rings

* estimated junction of the follower's own n-well to substrate, which the MOS model leaves
* out and which sits on OUT (about 900 um2 of well)
cwell OUT VSS 120f
.ends buf
