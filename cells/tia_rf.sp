* TIA feedback resistor
.subckt tia_rf IN TIA_OUT VSS

* four equal res_high_po segments, 5 kOhm in all at 27 C
xr1 IN n1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
xr2 n1 n2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
xr3 n2 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
xr4 n3 TIA_OUT VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
.ends
