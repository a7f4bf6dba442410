* Channel bench fixtures

* photodiode: bias K, photocurrent source Iph K PHOTO placed by the bench
.subckt photodiode PHOTO ANODE K
Cj PHOTO K 0.6p
Rs PHOTO ANODE 20
.ends photodiode

* analog pad, kit sky130_ef_io__analog_minesd_pad
* The kit's SPICE gives its ESD diodes area=5e13 pj=1.02e8, which reads as 50 m2 in ngspice (about
* 60 mF and 13 mA of leakage at 0.7 V). The diodes are instead plain junctions fitted to the kit's
* pw2nd_11v0 and pd2nw_11v0 devices at the size that Magic extracts from the layout (50 um2, 102 um):
* about 40 fF each near 0.7 V. The kit's own diode cards stalled the transient at 85 C in some
* mismatch samples, so they are not used here. The plate is the C-only extraction to substrate of
* the kit's layout by scripts/pad_cap.sh: 59.2 fF on PAD and 181.5 fF on CORE. Coupling is left
* out, which drops the core-side wiring's coupling to the pad ring's VDDIO and VSSIO buses (AC
* grounds on the chip), so this plate holds less capacitance than the pad has in a pad ring.
.subckt pad_analog CORE PAD VDDIO VSSIO
R0 PAD CORE sky130_fd_pr__res_generic_m5 w=253 l=0.1
.model esd_junction d is=5e-16 n=1.05 cjo=55f vj=0.7 m=0.35 rs=5
D0 VSSIO CORE esd_junction
D1 CORE VDDIO esd_junction
Cpad PAD VSSIO 59.2f
Ccore CORE VSSIO 181.5f
.ends pad_analog

* limiting amplifier input stage, own supply VDDL
.subckt li_load INP INN VDDL VSS

* tail bias, 100 uA mirrored 1:10
xrref VDDL nref VSS sky130_fd_pr__res_high_po w=0.69 l=17.5
xmref nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail tail nref VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input pair and 400 Ohm loads
xm1 outn INP tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 outp INN tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrl1 VDDL outn VSS sky130_fd_pr__res_high_po w=2.85 l=2.5
xrl2 VDDL outp VSS sky130_fd_pr__res_high_po w=2.85 l=2.5

* wiring to the stage
Cwire INP VSS 30f
Cwire_ref INN VSS 30f
.ends li_load

* tester forced current, 100 uA out of PIN
* The clamp diodes have n=0.05, eg=0 and xti=0 so that the limits sit within about 35 mV of -0.5 V
* and VDD at every temperature.
.subckt tester_itest PIN VDD
.model dclamp d is=1e-15 n=0.05 eg=0 xti=0 rs=10
Iforce PIN 0 100u
Vfloor floor 0 -0.5
Dlow floor PIN dclamp
Dhigh PIN VDD dclamp
Ccable PIN 0 50p
.ends tester_itest

* tester voltmeter, 100 MOhm in parallel with 20 pF
.subckt tester_meter PIN
Rin PIN 0 100meg
Cin PIN 0 20p
.ends tester_meter
