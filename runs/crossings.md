# Record of `make crossings`

Exit status 0 after 685 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
PASS  lock         1 of 1 items passed, 0 s
        pass files: 0 of 1 locked files are missing or changed
        note: this configuration includes no locked *.limits.toml, so its limits are its own
PASS  spec         17 of 17 items passed, 685 s
        pass zt: 71.03219 dBohm (at least 70) at ss_cold_rlow; 4 values from 71.032 to 73.844
        pass bw: 511.2746 MHz (at least 300) at ff_hot_low; 4 values from 511.27 to 762.27
        pass noise: 84.30541 nA rms (at most 100) at ss_hot_rlow; 4 values from 56.051 to 84.305
        pass test_read: 3.716731 % (at least -5, at most 5) at ss_cold_rlow, 3sigma of 30 samples; 8 values from -1.4501 to 3.7167
        pass test_agc_idle: 0.462343 mV (at most 10) at ff_hot_low sample 21; 120 values from 0.020682 to 0.46234
        pass agc_settle: 0.371721 us (at most 2) at ff_hot_low; 4 values from 0.26528 to 0.37172
        pass agc_overshoot: 1.70238 % (at most 10) at ff_cold_rhigh; 4 values from 0.053898 to 1.7024
        pass agc_thd: 3.96288 % (at most 5) at ff_hot_low; 4 values from 1.0675 to 3.9629
        pass agc_headroom: 528.893 mV (at least 200) at ss_hot_rlow; 4 values from 528.89 to 998.39
        pass agc_in_headroom: 262.1803 mV (at least 0) at ss_hot_rlow; 4 values from 262.18 to 689.57
        pass agc_onset: 39.97884 uA (at least 30) at ff_cold_rhigh; 4 values from 39.979 to 62.334
        pass agc_onset_margin: 13.22202 uA (at least 0) at ff_hot_low; 4 values from 13.222 to 72.235
        pass agc_powerup: 3.37455 mV (at most 20) at ff_cold_rhigh sample 6; 120 values from 0.05481 to 3.3746
        pass agc_idle: 78.7646 mV (at most 100) at ss_cold_rlow sample 22; 120 values from 8.4689 to 78.765
        pass pm: 50.741 deg (at least 45) at ss_cold_rlow; 4 values from 50.741 to 61.626
        pass li_eye: 72.7541 mV (at least 40) at ss_hot_rlow; 4 values from 72.754 to 203.94
        pass startup: 1.480254 us (at most 5) at ss_cold_rlow; 4 values from 0.097788 to 1.4803
        note: bias, agc_det, agc_int, buf: simulated from the SPICE netlist, with no layout extracted
        note: agc_int, bias, agc_det, buf: simulated from the SPICE netlist, with no layout extracted
        note: sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__conb_1, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__and4_1 and 13 more: simulated from the SPICE netlist, with no layout extracted
        note: bias: simulated from the SPICE netlist, with no layout extracted
SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mid-band transimpedance (\|Z_t\| at 10 MHz) at the buffer output, AGC idle | at least 70 | 71.032 | dBohm | ss_cold_rlow | 71.032 | 73.844 | met on the schematic |
| -3 dB bandwidth, AGC idle | at least 300 | 511.27 | MHz | ff_hot_low | 511.27 | 762.27 | met on the schematic |
| output noise from .noise, integrated 1 to 450 MHz, divided by the mid-band transimpedance | at most 100 | 84.305 | nA rms | ss_hot_rlow | 56.051 | 84.305 | met on the schematic |
| transimpedance read through test mode against the AC mid-band value of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 3.7167 | % | ss_cold_rlow, 3sigma of 30 samples | -1.4501 | 3.7167 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.46234 | mV | ff_hot_low sample 21 | 0.020682 | 0.46234 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: control voltage within 2% of its final value | at most 2 | 0.37172 | us | ff_hot_low | 0.26528 | 0.37172 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: control voltage overshoot | at most 10 | 1.7024 | % | ff_cold_rhigh | 0.053898 | 1.7024 | met on the schematic |
| THD at the buffer output once the AGC has settled on 2 mA pp at 100 MHz | at most 5 | 3.9629 | % | ff_hot_low | 1.0675 | 3.9629 | met on the schematic |
| 2 mA pp, 100 MHz input: final VCTL below the integrator's ceiling | at least 200 | 528.89 | mV | ss_hot_rlow | 528.89 | 998.39 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: VDD less the highest V(IN) while the AGC acquires | at least 0 | 262.18 | mV | ss_hot_rlow | 262.18 | 689.57 | met on the schematic |
| DC photocurrent at which DET falls to REF with the AGC held | at least 30 | 39.979 | uA | ff_cold_rhigh | 39.979 | 62.334 | met on the schematic |
| DC photocurrent at which the full-gain TIA's gain to OUT has fallen by 10%, less the AGC onset | at least 0 | 13.222 | uA | ff_hot_low | 13.222 | 72.235 | met on the schematic |
| 1 us supply ramp, no light: VCTL before the eye window above its idle level | at most 20 | 3.3746 | mV | ff_cold_rhigh sample 6 | 0.05481 | 3.3746 | met on the schematic |
| no light, AGC free, 8 us after a 1 us supply ramp: VCTL at rest near its floor, which holds the native shunts off (their sources sit at 0.7 to 0.9 V) | at most 100 | 78.765 | mV | ss_cold_rlow sample 22 | 8.4689 | 78.765 | met on the schematic |
| TIA loop phase margin, least over the whole AGC control range | at least 45 | 50.741 | deg | ss_cold_rlow | 50.741 | 61.626 | met on the schematic |
| PRBS7 at 20 uA pp from the mean photocurrent: eye at the limiting amplifier's differential output, opening about zero | at least 40 | 72.754 | mV | ss_hot_rlow | 72.754 | 203.94 | met on the schematic |
| bias start-up from supply ramps of 1 us and 100 us: worst time from the end of the ramp to the bias current within 2% of final | at most 5 | 1.4803 | us | ss_cold_rlow | 0.097788 | 1.4803 | met on the schematic |

## values.csv

```
row,where,value,unit,netlist
zt,ss_cold_rlow,71.03219,dBohm,schematic
zt,ff_hot_low,71.44799,dBohm,schematic
zt,ff_cold_rhigh,73.84354,dBohm,schematic
zt,ss_hot_rlow,71.42791,dBohm,schematic
bw,ss_cold_rlow,762.2736,MHz,schematic
bw,ff_hot_low,511.2746,MHz,schematic
bw,ff_cold_rhigh,577.7999,MHz,schematic
bw,ss_hot_rlow,668.8361,MHz,schematic
noise,ss_cold_rlow,66.137505946,nA rms,schematic
noise,ff_hot_low,83.315776883,nA rms,schematic
noise,ff_cold_rhigh,56.050884587,nA rms,schematic
noise,ss_hot_rlow,84.305408299,nA rms,schematic
test_read,"ss_cold_rlow, 3sigma of 30 samples",-1.3720508600225705,%,schematic
test_read,"ss_cold_rlow, 3sigma of 30 samples",3.7167308580452376,%,schematic
test_read,"ff_hot_low, 3sigma of 30 samples",-1.175687483723495,%,schematic
test_read,"ff_hot_low, 3sigma of 30 samples",2.365183718349095,%,schematic
test_read,"ff_cold_rhigh, 3sigma of 30 samples",-1.4501360290091596,%,schematic
test_read,"ff_cold_rhigh, 3sigma of 30 samples",2.671344927873893,%,schematic
test_read,"ss_hot_rlow, 3sigma of 30 samples",-1.1957233879752565,%,schematic
test_read,"ss_hot_rlow, 3sigma of 30 samples",2.78265487689059,%,schematic
test_agc_idle,ss_cold_rlow sample 1,0.025014041892,mV,schematic
test_agc_idle,ss_cold_rlow sample 2,0.020682287751,mV,schematic
test_agc_idle,ss_cold_rlow sample 3,0.021404195263,mV,schematic
test_agc_idle,ss_cold_rlow sample 4,0.029303057736,mV,schematic
test_agc_idle,ss_cold_rlow sample 5,0.02657781523,mV,schematic
test_agc_idle,ss_cold_rlow sample 6,0.024976098323,mV,schematic
test_agc_idle,ss_cold_rlow sample 7,0.026355619247,mV,schematic
test_agc_idle,ss_cold_rlow sample 8,0.023340210138,mV,schematic
test_agc_idle,ss_cold_rlow sample 9,0.02391851783,mV,schematic
test_agc_idle,ss_cold_rlow sample 10,0.025388760004,mV,schematic
test_agc_idle,ss_cold_rlow sample 11,0.023212534549,mV,schematic
test_agc_idle,ss_cold_rlow sample 12,0.020895307906,mV,schematic
test_agc_idle,ss_cold_rlow sample 13,0.025136170596,mV,schematic
test_agc_idle,ss_cold_rlow sample 14,0.027003073501,mV,schematic
test_agc_idle,ss_cold_rlow sample 15,0.02382594154,mV,schematic
test_agc_idle,ss_cold_rlow sample 16,0.025009357521,mV,schematic
test_agc_idle,ss_cold_rlow sample 17,0.028907078694,mV,schematic
test_agc_idle,ss_cold_rlow sample 18,0.023616326511,mV,schematic
test_agc_idle,ss_cold_rlow sample 19,0.020709398789,mV,schematic
test_agc_idle,ss_cold_rlow sample 20,0.021261641138,mV,schematic
test_agc_idle,ss_cold_rlow sample 21,0.023510402962,mV,schematic
test_agc_idle,ss_cold_rlow sample 22,0.020981885361,mV,schematic
test_agc_idle,ss_cold_rlow sample 23,0.021753399885,mV,schematic
test_agc_idle,ss_cold_rlow sample 24,0.023885159454,mV,schematic
test_agc_idle,ss_cold_rlow sample 25,0.021906455937,mV,schematic
test_agc_idle,ss_cold_rlow sample 26,0.024674172272,mV,schematic
test_agc_idle,ss_cold_rlow sample 27,0.028020277267,mV,schematic
test_agc_idle,ss_cold_rlow sample 28,0.026547524067,mV,schematic
test_agc_idle,ss_cold_rlow sample 29,0.024084970552,mV,schematic
test_agc_idle,ss_cold_rlow sample 30,0.026511033865,mV,schematic
test_agc_idle,ff_hot_low sample 1,0.44297303748,mV,schematic
test_agc_idle,ff_hot_low sample 2,0.44850007231,mV,schematic
test_agc_idle,ff_hot_low sample 3,0.44265937207,mV,schematic
test_agc_idle,ff_hot_low sample 4,0.45397724529,mV,schematic
test_agc_idle,ff_hot_low sample 5,0.4418607542,mV,schematic
test_agc_idle,ff_hot_low sample 6,0.46218975927,mV,schematic
test_agc_idle,ff_hot_low sample 7,0.46219766633,mV,schematic
test_agc_idle,ff_hot_low sample 8,0.44380642522,mV,schematic
test_agc_idle,ff_hot_low sample 9,0.45757345584,mV,schematic
test_agc_idle,ff_hot_low sample 10,0.4544219036,mV,schematic
test_agc_idle,ff_hot_low sample 11,0.45797358854,mV,schematic
test_agc_idle,ff_hot_low sample 12,0.45044700768,mV,schematic
test_agc_idle,ff_hot_low sample 13,0.43588385269,mV,schematic
test_agc_idle,ff_hot_low sample 14,0.45406848775,mV,schematic
test_agc_idle,ff_hot_low sample 15,0.45617276734,mV,schematic
test_agc_idle,ff_hot_low sample 16,0.45469363659,mV,schematic
test_agc_idle,ff_hot_low sample 17,0.4601359148,mV,schematic
test_agc_idle,ff_hot_low sample 18,0.43856890151,mV,schematic
test_agc_idle,ff_hot_low sample 19,0.44353563619,mV,schematic
test_agc_idle,ff_hot_low sample 20,0.43589978944,mV,schematic
test_agc_idle,ff_hot_low sample 21,0.46234297031,mV,schematic
test_agc_idle,ff_hot_low sample 22,0.45050903008,mV,schematic
test_agc_idle,ff_hot_low sample 23,0.44703085126,mV,schematic
test_agc_idle,ff_hot_low sample 24,0.44438528616,mV,schematic
test_agc_idle,ff_hot_low sample 25,0.45288277618,mV,schematic
test_agc_idle,ff_hot_low sample 26,0.44682857848,mV,schematic
test_agc_idle,ff_hot_low sample 27,0.44480273626,mV,schematic
test_agc_idle,ff_hot_low sample 28,0.46150727768,mV,schematic
test_agc_idle,ff_hot_low sample 29,0.44863022193,mV,schematic
test_agc_idle,ff_hot_low sample 30,0.459938428,mV,schematic
test_agc_idle,ff_cold_rhigh sample 1,0.2680324838,mV,schematic
test_agc_idle,ff_cold_rhigh sample 2,0.27229652769,mV,schematic
test_agc_idle,ff_cold_rhigh sample 3,0.26724199732,mV,schematic
test_agc_idle,ff_cold_rhigh sample 4,0.2770910522,mV,schematic
test_agc_idle,ff_cold_rhigh sample 5,0.24967121753,mV,schematic
test_agc_idle,ff_cold_rhigh sample 6,0.29703814976,mV,schematic
test_agc_idle,ff_cold_rhigh sample 7,0.2992120862,mV,schematic
test_agc_idle,ff_cold_rhigh sample 8,0.27155539683,mV,schematic
test_agc_idle,ff_cold_rhigh sample 9,0.27794846028,mV,schematic
test_agc_idle,ff_cold_rhigh sample 10,0.28569348329,mV,schematic
test_agc_idle,ff_cold_rhigh sample 11,0.28324741598,mV,schematic
test_agc_idle,ff_cold_rhigh sample 12,0.28693434364,mV,schematic
test_agc_idle,ff_cold_rhigh sample 13,0.24630919197,mV,schematic
test_agc_idle,ff_cold_rhigh sample 14,0.28051937625,mV,schematic
test_agc_idle,ff_cold_rhigh sample 15,0.28085908111,mV,schematic
test_agc_idle,ff_cold_rhigh sample 16,0.27672735879,mV,schematic
test_agc_idle,ff_cold_rhigh sample 17,0.28387535895,mV,schematic
test_agc_idle,ff_cold_rhigh sample 18,0.25630104764,mV,schematic
test_agc_idle,ff_cold_rhigh sample 19,0.27849751621,mV,schematic
test_agc_idle,ff_cold_rhigh sample 20,0.26782202167,mV,schematic
test_agc_idle,ff_cold_rhigh sample 21,0.29510365527,mV,schematic
test_agc_idle,ff_cold_rhigh sample 22,0.2881244154,mV,schematic
test_agc_idle,ff_cold_rhigh sample 23,0.2747386617,mV,schematic
test_agc_idle,ff_cold_rhigh sample 24,0.2787873962,mV,schematic
test_agc_idle,ff_cold_rhigh sample 25,0.28041884828,mV,schematic
test_agc_idle,ff_cold_rhigh sample 26,0.26662912985,mV,schematic
test_agc_idle,ff_cold_rhigh sample 27,0.27124973441,mV,schematic
test_agc_idle,ff_cold_rhigh sample 28,0.28754483414,mV,schematic
test_agc_idle,ff_cold_rhigh sample 29,0.26842278434,mV,schematic
test_agc_idle,ff_cold_rhigh sample 30,0.27406340843,mV,schematic
test_agc_idle,ss_hot_rlow sample 1,0.39118672335,mV,schematic
test_agc_idle,ss_hot_rlow sample 2,0.38143842695,mV,schematic
test_agc_idle,ss_hot_rlow sample 3,0.37141670191,mV,schematic
test_agc_idle,ss_hot_rlow sample 4,0.41345776789,mV,schematic
test_agc_idle,ss_hot_rlow sample 5,0.39208107853,mV,schematic
test_agc_idle,ss_hot_rlow sample 6,0.40176328548,mV,schematic
test_agc_idle,ss_hot_rlow sample 7,0.41012175073,mV,schematic
test_agc_idle,ss_hot_rlow sample 8,0.37888984059,mV,schematic
test_agc_idle,ss_hot_rlow sample 9,0.39724669688,mV,schematic
test_agc_idle,ss_hot_rlow sample 10,0.39730137035,mV,schematic
test_agc_idle,ss_hot_rlow sample 11,0.39141379917,mV,schematic
test_agc_idle,ss_hot_rlow sample 12,0.37400863161,mV,schematic
test_agc_idle,ss_hot_rlow sample 13,0.38812202149,mV,schematic
test_agc_idle,ss_hot_rlow sample 14,0.40662921607,mV,schematic
test_agc_idle,ss_hot_rlow sample 15,0.39128022424,mV,schematic
test_agc_idle,ss_hot_rlow sample 16,0.40475278744,mV,schematic
test_agc_idle,ss_hot_rlow sample 17,0.41180416542,mV,schematic
test_agc_idle,ss_hot_rlow sample 18,0.38722134324,mV,schematic
test_agc_idle,ss_hot_rlow sample 19,0.36336220303,mV,schematic
test_agc_idle,ss_hot_rlow sample 20,0.37141570404,mV,schematic
test_agc_idle,ss_hot_rlow sample 21,0.39329684229,mV,schematic
test_agc_idle,ss_hot_rlow sample 22,0.38210939059,mV,schematic
test_agc_idle,ss_hot_rlow sample 23,0.38677335023,mV,schematic
test_agc_idle,ss_hot_rlow sample 24,0.38587357468,mV,schematic
test_agc_idle,ss_hot_rlow sample 25,0.38219576668,mV,schematic
test_agc_idle,ss_hot_rlow sample 26,0.39368844595,mV,schematic
test_agc_idle,ss_hot_rlow sample 27,0.40476551545,mV,schematic
test_agc_idle,ss_hot_rlow sample 28,0.40489850213,mV,schematic
test_agc_idle,ss_hot_rlow sample 29,0.39115486721,mV,schematic
test_agc_idle,ss_hot_rlow sample 30,0.41058251018,mV,schematic
agc_settle,ss_cold_rlow,0.26528,us,schematic
agc_settle,ff_hot_low,0.371721,us,schematic
agc_settle,ff_cold_rhigh,0.33436,us,schematic
agc_settle,ss_hot_rlow,0.344916,us,schematic
agc_overshoot,ss_cold_rlow,0.359634,%,schematic
agc_overshoot,ff_hot_low,0.0595492,%,schematic
agc_overshoot,ff_cold_rhigh,1.70238,%,schematic
agc_overshoot,ss_hot_rlow,0.0538979,%,schematic
agc_thd,ss_cold_rlow,1.06751,%,schematic
agc_thd,ff_hot_low,3.96288,%,schematic
agc_thd,ff_cold_rhigh,1.39036,%,schematic
agc_thd,ss_hot_rlow,2.21588,%,schematic
agc_headroom,ss_cold_rlow,624.789,mV,schematic
agc_headroom,ff_hot_low,779.0319,mV,schematic
agc_headroom,ff_cold_rhigh,998.3854,mV,schematic
agc_headroom,ss_hot_rlow,528.893,mV,schematic
agc_in_headroom,ss_cold_rlow,355.4679,mV,schematic
agc_in_headroom,ff_hot_low,419.9455,mV,schematic
agc_in_headroom,ff_cold_rhigh,689.5719,mV,schematic
agc_in_headroom,ss_hot_rlow,262.1803,mV,schematic
agc_onset,ss_cold_rlow,62.33431,uA,schematic
agc_onset,ff_hot_low,53.07235,uA,schematic
agc_onset,ff_cold_rhigh,39.97884,uA,schematic
agc_onset,ss_hot_rlow,58.94739,uA,schematic
agc_onset_margin,ss_cold_rlow,72.23509,uA,schematic
agc_onset_margin,ff_hot_low,13.22202,uA,schematic
agc_onset_margin,ff_cold_rhigh,39.26695,uA,schematic
agc_onset_margin,ss_hot_rlow,35.70867,uA,schematic
agc_powerup,ss_cold_rlow sample 1,0.17647,mV,schematic
agc_powerup,ss_cold_rlow sample 2,0.18862,mV,schematic
agc_powerup,ss_cold_rlow sample 3,0.05481,mV,schematic
agc_powerup,ss_cold_rlow sample 4,0.38944,mV,schematic
agc_powerup,ss_cold_rlow sample 5,0.43914,mV,schematic
agc_powerup,ss_cold_rlow sample 6,0.88678,mV,schematic
agc_powerup,ss_cold_rlow sample 7,0.14266,mV,schematic
agc_powerup,ss_cold_rlow sample 8,0.2085,mV,schematic
agc_powerup,ss_cold_rlow sample 9,0.17563,mV,schematic
agc_powerup,ss_cold_rlow sample 10,0.24461,mV,schematic
agc_powerup,ss_cold_rlow sample 11,0.60358,mV,schematic
agc_powerup,ss_cold_rlow sample 12,0.13985,mV,schematic
agc_powerup,ss_cold_rlow sample 13,0.26884,mV,schematic
agc_powerup,ss_cold_rlow sample 14,0.34205,mV,schematic
agc_powerup,ss_cold_rlow sample 15,0.23883,mV,schematic
agc_powerup,ss_cold_rlow sample 16,0.19094,mV,schematic
agc_powerup,ss_cold_rlow sample 17,0.24814,mV,schematic
agc_powerup,ss_cold_rlow sample 18,0.1169,mV,schematic
agc_powerup,ss_cold_rlow sample 19,0.0689,mV,schematic
agc_powerup,ss_cold_rlow sample 20,0.21269,mV,schematic
agc_powerup,ss_cold_rlow sample 21,0.2343,mV,schematic
agc_powerup,ss_cold_rlow sample 22,0.57862,mV,schematic
agc_powerup,ss_cold_rlow sample 23,0.20605,mV,schematic
agc_powerup,ss_cold_rlow sample 24,0.31902,mV,schematic
agc_powerup,ss_cold_rlow sample 25,0.31069,mV,schematic
agc_powerup,ss_cold_rlow sample 26,0.34861,mV,schematic
agc_powerup,ss_cold_rlow sample 27,0.76286,mV,schematic
agc_powerup,ss_cold_rlow sample 28,0.49033,mV,schematic
agc_powerup,ss_cold_rlow sample 29,0.58282,mV,schematic
agc_powerup,ss_cold_rlow sample 30,0.27986,mV,schematic
agc_powerup,ff_hot_low sample 1,0.67818,mV,schematic
agc_powerup,ff_hot_low sample 2,0.70171,mV,schematic
agc_powerup,ff_hot_low sample 3,0.6712,mV,schematic
agc_powerup,ff_hot_low sample 4,0.68794,mV,schematic
agc_powerup,ff_hot_low sample 5,0.6546,mV,schematic
agc_powerup,ff_hot_low sample 6,0.77627,mV,schematic
agc_powerup,ff_hot_low sample 7,0.7117,mV,schematic
agc_powerup,ff_hot_low sample 8,0.66775,mV,schematic
agc_powerup,ff_hot_low sample 9,0.69811,mV,schematic
agc_powerup,ff_hot_low sample 10,0.69992,mV,schematic
agc_powerup,ff_hot_low sample 11,0.69125,mV,schematic
agc_powerup,ff_hot_low sample 12,0.75344,mV,schematic
agc_powerup,ff_hot_low sample 13,0.67226,mV,schematic
agc_powerup,ff_hot_low sample 14,0.72205,mV,schematic
agc_powerup,ff_hot_low sample 15,0.69659,mV,schematic
agc_powerup,ff_hot_low sample 16,0.7174,mV,schematic
agc_powerup,ff_hot_low sample 17,0.69721,mV,schematic
agc_powerup,ff_hot_low sample 18,0.68356,mV,schematic
agc_powerup,ff_hot_low sample 19,0.64054,mV,schematic
agc_powerup,ff_hot_low sample 20,0.71054,mV,schematic
agc_powerup,ff_hot_low sample 21,0.73077,mV,schematic
agc_powerup,ff_hot_low sample 22,0.77522,mV,schematic
agc_powerup,ff_hot_low sample 23,0.76109,mV,schematic
agc_powerup,ff_hot_low sample 24,0.7472,mV,schematic
agc_powerup,ff_hot_low sample 25,0.69568,mV,schematic
agc_powerup,ff_hot_low sample 26,0.70903,mV,schematic
agc_powerup,ff_hot_low sample 27,0.7648,mV,schematic
agc_powerup,ff_hot_low sample 28,0.67667,mV,schematic
agc_powerup,ff_hot_low sample 29,0.7114,mV,schematic
agc_powerup,ff_hot_low sample 30,0.71463,mV,schematic
agc_powerup,ff_cold_rhigh sample 1,2.65573,mV,schematic
agc_powerup,ff_cold_rhigh sample 2,2.89348,mV,schematic
agc_powerup,ff_cold_rhigh sample 3,2.54732,mV,schematic
agc_powerup,ff_cold_rhigh sample 4,2.7104,mV,schematic
agc_powerup,ff_cold_rhigh sample 5,2.454267,mV,schematic
agc_powerup,ff_cold_rhigh sample 6,3.37455,mV,schematic
agc_powerup,ff_cold_rhigh sample 7,2.99031,mV,schematic
agc_powerup,ff_cold_rhigh sample 8,2.66722,mV,schematic
agc_powerup,ff_cold_rhigh sample 9,2.73465,mV,schematic
agc_powerup,ff_cold_rhigh sample 10,2.84058,mV,schematic
agc_powerup,ff_cold_rhigh sample 11,2.96168,mV,schematic
agc_powerup,ff_cold_rhigh sample 12,3.05993,mV,schematic
agc_powerup,ff_cold_rhigh sample 13,2.474601,mV,schematic
agc_powerup,ff_cold_rhigh sample 14,2.92609,mV,schematic
agc_powerup,ff_cold_rhigh sample 15,2.87006,mV,schematic
agc_powerup,ff_cold_rhigh sample 16,2.79576,mV,schematic
agc_powerup,ff_cold_rhigh sample 17,2.69155,mV,schematic
agc_powerup,ff_cold_rhigh sample 18,2.591228,mV,schematic
agc_powerup,ff_cold_rhigh sample 19,2.55901,mV,schematic
agc_powerup,ff_cold_rhigh sample 20,2.85831,mV,schematic
agc_powerup,ff_cold_rhigh sample 21,3.00313,mV,schematic
agc_powerup,ff_cold_rhigh sample 22,3.35517,mV,schematic
agc_powerup,ff_cold_rhigh sample 23,3.03603,mV,schematic
agc_powerup,ff_cold_rhigh sample 24,3.01342,mV,schematic
agc_powerup,ff_cold_rhigh sample 25,2.89486,mV,schematic
agc_powerup,ff_cold_rhigh sample 26,2.82566,mV,schematic
agc_powerup,ff_cold_rhigh sample 27,3.0077,mV,schematic
agc_powerup,ff_cold_rhigh sample 28,2.89184,mV,schematic
agc_powerup,ff_cold_rhigh sample 29,2.90089,mV,schematic
agc_powerup,ff_cold_rhigh sample 30,2.77577,mV,schematic
agc_powerup,ss_hot_rlow sample 1,0.4666,mV,schematic
agc_powerup,ss_hot_rlow sample 2,0.46308,mV,schematic
agc_powerup,ss_hot_rlow sample 3,0.43337,mV,schematic
agc_powerup,ss_hot_rlow sample 4,0.4854,mV,schematic
agc_powerup,ss_hot_rlow sample 5,0.44655,mV,schematic
agc_powerup,ss_hot_rlow sample 6,0.52948,mV,schematic
agc_powerup,ss_hot_rlow sample 7,0.48708,mV,schematic
agc_powerup,ss_hot_rlow sample 8,0.44042,mV,schematic
agc_powerup,ss_hot_rlow sample 9,0.4677,mV,schematic
agc_powerup,ss_hot_rlow sample 10,0.4733,mV,schematic
agc_powerup,ss_hot_rlow sample 11,0.45652,mV,schematic
agc_powerup,ss_hot_rlow sample 12,0.47364,mV,schematic
agc_powerup,ss_hot_rlow sample 13,0.46199,mV,schematic
agc_powerup,ss_hot_rlow sample 14,0.49947,mV,schematic
agc_powerup,ss_hot_rlow sample 15,0.46444,mV,schematic
agc_powerup,ss_hot_rlow sample 16,0.4873,mV,schematic
agc_powerup,ss_hot_rlow sample 17,0.48256,mV,schematic
agc_powerup,ss_hot_rlow sample 18,0.46484,mV,schematic
agc_powerup,ss_hot_rlow sample 19,0.40646,mV,schematic
agc_powerup,ss_hot_rlow sample 20,0.47208,mV,schematic
agc_powerup,ss_hot_rlow sample 21,0.48235,mV,schematic
agc_powerup,ss_hot_rlow sample 22,0.51051,mV,schematic
agc_powerup,ss_hot_rlow sample 23,0.5025,mV,schematic
agc_powerup,ss_hot_rlow sample 24,0.49815,mV,schematic
agc_powerup,ss_hot_rlow sample 25,0.45206,mV,schematic
agc_powerup,ss_hot_rlow sample 26,0.48482,mV,schematic
agc_powerup,ss_hot_rlow sample 27,0.53115,mV,schematic
agc_powerup,ss_hot_rlow sample 28,0.46186,mV,schematic
agc_powerup,ss_hot_rlow sample 29,0.49061,mV,schematic
agc_powerup,ss_hot_rlow sample 30,0.49439,mV,schematic
agc_idle,ss_cold_rlow sample 1,66.57516,mV,schematic
agc_idle,ss_cold_rlow sample 2,72.78959,mV,schematic
agc_idle,ss_cold_rlow sample 3,68.27358,mV,schematic
agc_idle,ss_cold_rlow sample 4,61.9026,mV,schematic
agc_idle,ss_cold_rlow sample 5,58.85593,mV,schematic
agc_idle,ss_cold_rlow sample 6,77.38435,mV,schematic
agc_idle,ss_cold_rlow sample 7,78.32519,mV,schematic
agc_idle,ss_cold_rlow sample 8,67.86116,mV,schematic
agc_idle,ss_cold_rlow sample 9,70.5204,mV,schematic
agc_idle,ss_cold_rlow sample 10,70.3977,mV,schematic
agc_idle,ss_cold_rlow sample 11,71.89102,mV,schematic
agc_idle,ss_cold_rlow sample 12,78.7544,mV,schematic
agc_idle,ss_cold_rlow sample 13,61.40025,mV,schematic
agc_idle,ss_cold_rlow sample 14,70.12095,mV,schematic
agc_idle,ss_cold_rlow sample 15,72.86718,mV,schematic
agc_idle,ss_cold_rlow sample 16,67.62179,mV,schematic
agc_idle,ss_cold_rlow sample 17,67.35487,mV,schematic
agc_idle,ss_cold_rlow sample 18,66.71864,mV,schematic
agc_idle,ss_cold_rlow sample 19,73.49356,mV,schematic
agc_idle,ss_cold_rlow sample 20,70.84198,mV,schematic
agc_idle,ss_cold_rlow sample 21,77.13436,mV,schematic
agc_idle,ss_cold_rlow sample 22,78.7646,mV,schematic
agc_idle,ss_cold_rlow sample 23,76.6824,mV,schematic
agc_idle,ss_cold_rlow sample 24,69.76179,mV,schematic
agc_idle,ss_cold_rlow sample 25,73.22405,mV,schematic
agc_idle,ss_cold_rlow sample 26,67.4452,mV,schematic
agc_idle,ss_cold_rlow sample 27,64.22387,mV,schematic
agc_idle,ss_cold_rlow sample 28,67.01838,mV,schematic
agc_idle,ss_cold_rlow sample 29,69.24327,mV,schematic
agc_idle,ss_cold_rlow sample 30,65.01416,mV,schematic
agc_idle,ff_hot_low sample 1,44.65987,mV,schematic
agc_idle,ff_hot_low sample 2,45.5099,mV,schematic
agc_idle,ff_hot_low sample 3,42.71615,mV,schematic
agc_idle,ff_hot_low sample 4,44.72846,mV,schematic
agc_idle,ff_hot_low sample 5,39.91064,mV,schematic
agc_idle,ff_hot_low sample 6,51.03746,mV,schematic
agc_idle,ff_hot_low sample 7,51.64392,mV,schematic
agc_idle,ff_hot_low sample 8,44.19044,mV,schematic
agc_idle,ff_hot_low sample 9,45.52631,mV,schematic
agc_idle,ff_hot_low sample 10,47.22862,mV,schematic
agc_idle,ff_hot_low sample 11,47.63583,mV,schematic
agc_idle,ff_hot_low sample 12,48.61165,mV,schematic
agc_idle,ff_hot_low sample 13,41.30806,mV,schematic
agc_idle,ff_hot_low sample 14,47.66844,mV,schematic
agc_idle,ff_hot_low sample 15,47.68625,mV,schematic
agc_idle,ff_hot_low sample 16,45.61783,mV,schematic
agc_idle,ff_hot_low sample 17,47.70313,mV,schematic
agc_idle,ff_hot_low sample 18,42.76976,mV,schematic
agc_idle,ff_hot_low sample 19,46.01653,mV,schematic
agc_idle,ff_hot_low sample 20,45.54313,mV,schematic
agc_idle,ff_hot_low sample 21,49.33354,mV,schematic
agc_idle,ff_hot_low sample 22,49.65303,mV,schematic
agc_idle,ff_hot_low sample 23,47.90097,mV,schematic
agc_idle,ff_hot_low sample 24,46.66874,mV,schematic
agc_idle,ff_hot_low sample 25,46.52945,mV,schematic
agc_idle,ff_hot_low sample 26,44.8869,mV,schematic
agc_idle,ff_hot_low sample 27,45.22685,mV,schematic
agc_idle,ff_hot_low sample 28,46.75502,mV,schematic
agc_idle,ff_hot_low sample 29,46.00119,mV,schematic
agc_idle,ff_hot_low sample 30,44.50147,mV,schematic
agc_idle,ff_cold_rhigh sample 1,10.9799,mV,schematic
agc_idle,ff_cold_rhigh sample 2,11.48827,mV,schematic
agc_idle,ff_cold_rhigh sample 3,10.27587,mV,schematic
agc_idle,ff_cold_rhigh sample 4,11.08922,mV,schematic
agc_idle,ff_cold_rhigh sample 5,8.468923,mV,schematic
agc_idle,ff_cold_rhigh sample 6,14.38417,mV,schematic
agc_idle,ff_cold_rhigh sample 7,14.98171,mV,schematic
agc_idle,ff_cold_rhigh sample 8,10.90805,mV,schematic
agc_idle,ff_cold_rhigh sample 9,11.30087,mV,schematic
agc_idle,ff_cold_rhigh sample 10,12.38398,mV,schematic
agc_idle,ff_cold_rhigh sample 11,12.3163,mV,schematic
agc_idle,ff_cold_rhigh sample 12,13.16134,mV,schematic
agc_idle,ff_cold_rhigh sample 13,8.760559,mV,schematic
agc_idle,ff_cold_rhigh sample 14,12.33653,mV,schematic
agc_idle,ff_cold_rhigh sample 15,12.24444,mV,schematic
agc_idle,ff_cold_rhigh sample 16,11.29319,mV,schematic
agc_idle,ff_cold_rhigh sample 17,12.19304,mV,schematic
agc_idle,ff_cold_rhigh sample 18,9.837282,mV,schematic
agc_idle,ff_cold_rhigh sample 19,11.83178,mV,schematic
agc_idle,ff_cold_rhigh sample 20,11.54354,mV,schematic
agc_idle,ff_cold_rhigh sample 21,13.43186,mV,schematic
agc_idle,ff_cold_rhigh sample 22,13.76548,mV,schematic
agc_idle,ff_cold_rhigh sample 23,12.48108,mV,schematic
agc_idle,ff_cold_rhigh sample 24,12.25596,mV,schematic
agc_idle,ff_cold_rhigh sample 25,11.85885,mV,schematic
agc_idle,ff_cold_rhigh sample 26,10.88954,mV,schematic
agc_idle,ff_cold_rhigh sample 27,11.20418,mV,schematic
agc_idle,ff_cold_rhigh sample 28,12.29145,mV,schematic
agc_idle,ff_cold_rhigh sample 29,11.21455,mV,schematic
agc_idle,ff_cold_rhigh sample 30,10.67354,mV,schematic
agc_idle,ss_hot_rlow sample 1,48.5447,mV,schematic
agc_idle,ss_hot_rlow sample 2,50.4361,mV,schematic
agc_idle,ss_hot_rlow sample 3,47.5873,mV,schematic
agc_idle,ss_hot_rlow sample 4,47.45761,mV,schematic
agc_idle,ss_hot_rlow sample 5,43.50804,mV,schematic
agc_idle,ss_hot_rlow sample 6,55.39461,mV,schematic
agc_idle,ss_hot_rlow sample 7,55.76828,mV,schematic
agc_idle,ss_hot_rlow sample 8,48.83966,mV,schematic
agc_idle,ss_hot_rlow sample 9,49.72354,mV,schematic
agc_idle,ss_hot_rlow sample 10,51.01506,mV,schematic
agc_idle,ss_hot_rlow sample 11,51.98939,mV,schematic
agc_idle,ss_hot_rlow sample 12,54.27654,mV,schematic
agc_idle,ss_hot_rlow sample 13,45.40477,mV,schematic
agc_idle,ss_hot_rlow sample 14,51.2832,mV,schematic
agc_idle,ss_hot_rlow sample 15,52.14411,mV,schematic
agc_idle,ss_hot_rlow sample 16,49.53763,mV,schematic
agc_idle,ss_hot_rlow sample 17,50.96791,mV,schematic
agc_idle,ss_hot_rlow sample 18,46.96814,mV,schematic
agc_idle,ss_hot_rlow sample 19,51.77466,mV,schematic
agc_idle,ss_hot_rlow sample 20,50.03609,mV,schematic
agc_idle,ss_hot_rlow sample 21,54.27008,mV,schematic
agc_idle,ss_hot_rlow sample 22,54.67432,mV,schematic
agc_idle,ss_hot_rlow sample 23,52.5404,mV,schematic
agc_idle,ss_hot_rlow sample 24,50.77128,mV,schematic
agc_idle,ss_hot_rlow sample 25,51.50836,mV,schematic
agc_idle,ss_hot_rlow sample 26,48.64321,mV,schematic
agc_idle,ss_hot_rlow sample 27,48.46101,mV,schematic
agc_idle,ss_hot_rlow sample 28,50.00473,mV,schematic
agc_idle,ss_hot_rlow sample 29,50.15574,mV,schematic
agc_idle,ss_hot_rlow sample 30,48.04803,mV,schematic
pm,ss_cold_rlow,50.741,deg,schematic
pm,ff_hot_low,61.6257,deg,schematic
pm,ff_cold_rhigh,56.2462,deg,schematic
pm,ss_hot_rlow,51.4525,deg,schematic
li_eye,ss_cold_rlow,84.8405,mV,schematic
li_eye,ff_hot_low,73.1266,mV,schematic
li_eye,ff_cold_rhigh,203.941,mV,schematic
li_eye,ss_hot_rlow,72.7541,mV,schematic
startup,ss_cold_rlow,1.480254,us,schematic
startup,ff_hot_low,0.097788,us,schematic
startup,ff_cold_rhigh,0.333346,us,schematic
startup,ss_hot_rlow,0.201896,us,schematic
```
