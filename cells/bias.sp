* Beta-multiplier bias
.subckt bias IB_GAIN IB_BUF IB_DET IB_INT IB_INJ VCAS VDD VSS

* core mirror
xp1 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ l=4 for line sensitivity
xp2 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ lvt leaves headroom at 1.71 V, -40 C

* reference side, unit device
xn1c ngate cgate ref_mid VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode fixes the unit's Vds
xn1b ref_mid ngate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ same unit as every output

* degenerated side, four units
xn2c0 pgate cgate core_mid VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2c1 pgate cgate core_mid VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2c2 pgate cgate core_mid VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2c3 pgate cgate core_mid VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2b0 core_mid ngate degen VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ K = 4
xn2b1 core_mid ngate degen VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2b2 core_mid ngate degen VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xn2b3 core_mid ngate degen VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrs degen VSS VSS sky130_fd_pr__res_high_po w=1.41 l=11.55 $ about 2.9 kOhm sets 20 uA at tt

* start-up
xs1 kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA when running
xs2 pgate kick ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick from pgate into ngate
xs3 kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ overpowers xs1 once ngate is up

* cascode gate
xp4 cgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
xnc cgate cgate VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one eighth of the unit, about 0.15 V across each bottom device

* outputs
xoc_gain IB_GAIN cgate gain_mid VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xob_gain gain_mid ngate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xoc_buf IB_BUF cgate buf_mid VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xob_buf buf_mid ngate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xoc_det IB_DET cgate det_mid VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xob_det det_mid ngate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xoc_int IB_INT cgate int_mid VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xob_int int_mid ngate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xoc_inj IB_INJ cgate inj_mid VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xob_inj inj_mid ngate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* cascode gate for the TIA
xvc vcas_gate cgate vcas_mid VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xvb vcas_mid ngate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xpv vcas_gate vcas_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.6 as=18.6 pd=129 ps=129 $ wide, so xp5 keeps saturation with VCAS near 1.4 V
xp5 VCAS vcas_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ad=27.8 as=27.8 pd=193 ps=193 $ 1.5 x, 30 uA
xvd VCAS VCAS vcas_res VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the TIA cascode at its current density
* The input device carries the idle current, the mean photocurrent and the load shunt's current.
* 0.3 V over the replica keeps it 50 mV out of triode up to 1 mA of mean light at every corner.
xrv vcas_res VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.5 $ 10 kOhm, 0.3 V at 30 uA
xcv VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

.ends bias
