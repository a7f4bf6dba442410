* TIA gain stage
.subckt tia_gain GATE TIA_OUT VCAS IBIAS VDD VSS

* input device, 24 fingers of 5 um: gm near 30 mS at 2.4 mA, Cgg under 0.1 pF
xm1 drain GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24
+ ad=17.4 as=18.9 pd=133.9 ps=145.5

* cascode keeps the input Cgd off IN; 16 fingers of 5 um
xm2 TIA_OUT VCAS drain VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=11.6 as=13.1 pd=89.3 ps=101.0

* resistor load, 1.7 kOhm: with the loads on TIA_OUT it sets A0 and the output pole
* together, for a flat response on the 1.2 pF at IN
xrl VDD TIA_OUT VSS sky130_fd_pr__res_high_po w=1.41 l=6

* current source carries 2.2 mA, most of the stage current, mirrored 110:1 from IBIAS
xmref IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrc TIA_OUT SRC_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=220 l=0.35 nf=44
+ ad=31.9 as=33.4 pd=243.4 ps=255.0

* filter the source's gate at 0.3 MHz (100 kOhm, 5 pF)
* The bias noise, copied 110 times onto TIA_OUT, was a quarter of the input noise at ss, 85 C
* with passives low. The large capacitor also holds the gate against the source's Cgd, which
* would otherwise feed TIA_OUT back into it and make the gain at 10 MHz differ from DC.
xrfilt IBIAS SRC_GATE VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcdec SRC_GATE VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends
