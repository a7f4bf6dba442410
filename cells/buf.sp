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

* follower
xfollow VSS TIA_OUT OUT OUT sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=80 ad=116 as=116 pd=823 ps=823  $ wide for low Vsg at ss_cold, own n-well

* The MOS model leaves out the follower's n-well junction to substrate, which sits on OUT.
* Keep it here with the estimated area of the drawn well (about 0.12 pF).
xwell VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=124
.ends buf
