* Slicing reference for the limiting amplifier, with fast acquisition at power-up
.subckt outref OUT OUTREF IDLE VDD VSS

* OUTREF is OUT low-passed: 850 kOhm of res_high_po on a 2.1 pF MIM, 1.8 us at tt. The mean of
* OUT follows the corner, the AGC state, the mean photocurrent and the channel's own mismatch,
* which a replica or a fixed level cannot. 72 consecutive identical digits (116 ns) move OUTREF
* by about 1 - exp(-0.116 / 1.8) = 6% of the half swing at tt, and 8% at ff, -40 C with the
* passives low, where the time constant is shortest (1.38 us). 700 kOhm (1.5 us at tt) left
* the model's 72-digit margin at 90.9% there, too near the 90% of row model_cid. The time
* constant is about 1.3 times longer at ss, 85 C, and so is the acquisition after the AGC
* changes state (doc/datasheet.md).
* Area: the resistor is 850 um of 0.35 um poly (300 um2 of body, about 1400 um2 drawn as
* a serpentine at an estimated 1.6 um pitch with its heads); the MIM stays 32 x 32 um
* (1024 um2 on met3, over other circuits). The same pole from 100 kOhm would need 18 pF,
* 95 x 95 um of MIM.
xrref OUT OUTREF VSS sky130_fd_pr__res_high_po w=0.35 l=850
xcref OUTREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* fast acquisition while the channel powers up
* OUT keeps settling for 3 to 4.5 us after the gain stage's replica (IDLE) has come down from
* VDD, because the bias settles slowly and the gain stage's current source has its gate
* filtered at 0.3 MHz; the AGC's own power-up hold (agc_int) lasts only 0.5 us of that. ready
* rises once IDLE has come down, through a sense device and resistor copied from that hold, so
* the channel's ports and the integrator's stay as they are. Until a further 2.6 us or so have
* run out at tt (600 kOhm on an 8 pF MIM, about half its time constant to the first inverter's
* threshold near 0.7 V), a PMOS switch with 100 kOhm in series puts OUTREF on OUT with a 0.19 us
* time constant: short against OUT's settling, long enough that PRBS data leave OUTREF within
* about 6% of the half swing of OUT's mean when the switch opens. OUTREF follows the rest of
* OUT's settling with its own time constant, which sets the acquisition after power-up (5.2 to
* 7.6 us from the end of a 1 us ramp, doc/datasheet.md). The inverters have 1 um gates to keep
* their current low while the timer crosses their threshold, once at power-up.
* Area: 1000 um of 0.35 um poly more (about 1600 um2), the 8 pF MIM (63 x 63 um) and six small
* devices.
xmsense ready IDLE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrready ready VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300
xrdelay ready timer VSS sky130_fd_pr__res_high_po w=0.35 l=600
xctimer timer VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xmi1p timer_n timer VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi1n timer_n timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p acq_n timer_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1
+ ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2n acq_n timer_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmacq fast acq_n OUT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xracq fast OUTREF VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends
