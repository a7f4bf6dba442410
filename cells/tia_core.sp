* TIA core
.subckt tia_core IN GATE TIA_OUT ITEST INJ_EN VCAS VCTL IBG IBI VDD VSS
xgain GATE TIA_OUT VCAS IBG VDD VSS tia_gain
xrf IN TIA_OUT VSS tia_rf
xshunt IN TIA_OUT VDD VCTL VSS agc_shunt
xinj IN ITEST INJ_EN IBI VDD VSS inj
.ends
