* Channel bench harness

* supplies, 0.2 Ohm source resistance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
vlimit vddl 0 {vdd}
vcathode k 0 {vdd}

* photodiode into the input pad; the bench adds Iph k photo
xpd photo pd_anode k photodiode
xpadin in pd_anode vdd 0 pad_analog

* channel
xdut in out outref tout itest inj_en agc_hold vdd 0 preamp_ana

* ITEST and TOUT pads
xpadit itest itest_pad vdd 0 pad_analog
xpadto tout tout_pad vdd 0 pad_analog

* limiting amplifier's input stage
xload out outref vddl 0 li_load
