# Record of `make crossings`

Exit status 0 after 257 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
PASS  lock         1 of 1 items passed, 0 s
        pass files: 0 of 1 locked files are missing or changed
        note: this configuration includes no locked *.limits.toml, so its limits are its own
PASS  spec         17 of 17 items passed, 255 s
        pass zt: 71.03217 dBohm (at least 70) at ss_cold_rlow; 4 values from 71.032 to 73.843
        pass bw: 509.138 MHz (at least 300) at ff_hot_low; 4 values from 509.14 to 765.53
        pass noise: 84.21975 nA rms (at most 100) at ss_hot_rlow; 4 values from 55.886 to 84.22
        pass test_read: 4.358412 % (at least -5, at most 5) at ss_cold_rlow, 3sigma of 30 samples; 8 values from -1.6383 to 4.3584
        pass test_agc_idle: 0.4662135 mV (at most 10) at ff_hot_low sample 17; 120 values from 0.019968 to 0.46621
        pass agc_settle: 0.456054 us (at most 2) at ff_hot_low; 4 values from 0.29844 to 0.45605
        pass agc_overshoot: 0.73823 % (at most 10) at ff_cold_rhigh; 4 values from 0.042746 to 0.73823
        pass agc_thd: 4.33384 % (at most 5) at ff_hot_low; 4 values from 2.3843 to 4.3338
        pass agc_headroom: 393.955 mV (at least 200) at ss_hot_rlow; 4 values from 393.95 to 912.23
        pass agc_in_headroom: 259.6374 mV (at least 0) at ss_hot_rlow; 4 values from 259.64 to 688.2
        pass agc_onset: 39.97883 uA (at least 30) at ff_cold_rhigh; 4 values from 39.979 to 62.334
        pass agc_onset_margin: 14.05705 uA (at least 0) at ff_hot_low; 4 values from 14.057 to 72.245
        pass agc_powerup: 3.27639 mV (at most 20) at ff_cold_rhigh sample 11; 120 values from 0.05641 to 3.2764
        pass agc_idle: 81.29231 mV (at most 100) at ss_cold_rlow sample 22; 120 values from 8.2505 to 81.292
        pass pm: 51.4412 deg (at least 45) at ss_cold_rlow; 4 values from 51.441 to 63.238
        pass li_eye: 72.7531 mV (at least 40) at ss_hot_rlow; 4 values from 72.753 to 203.94
        pass startup: 1.480254 us (at most 5) at ss_cold_rlow; 4 values from 0.097788 to 1.4803
        note: bias, agc_det, agc_int, buf: simulated from the SPICE netlist, with no layout extracted
        note: agc_int, bias, agc_det, buf: simulated from the SPICE netlist, with no layout extracted
        note: sky130_fd_sc_hd__inv_2, bias, agc_det, agc_int, buf: simulated from the SPICE netlist, with no layout extracted
        note: bias: simulated from the SPICE netlist, with no layout extracted
SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mid-band transimpedance (\|Z_t\| at 10 MHz) at the buffer output, AGC idle | at least 70 | 71.032 | dBohm | ss_cold_rlow | 71.032 | 73.843 | met on the schematic |
| -3 dB bandwidth, AGC idle | at least 300 | 509.14 | MHz | ff_hot_low | 509.14 | 765.53 | met on the schematic |
| output noise from .noise, integrated 1 to 450 MHz, divided by the mid-band transimpedance | at most 100 | 84.22 | nA rms | ss_hot_rlow | 55.886 | 84.22 | met on the schematic |
| transimpedance read through test mode against the AC mid-band value of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 4.3584 | % | ss_cold_rlow, 3sigma of 30 samples | -1.6383 | 4.3584 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.46621 | mV | ff_hot_low sample 17 | 0.019968 | 0.46621 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: control voltage within 2% of its final value | at most 2 | 0.45605 | us | ff_hot_low | 0.29844 | 0.45605 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: control voltage overshoot | at most 10 | 0.73823 | % | ff_cold_rhigh | 0.042746 | 0.73823 | met on the schematic |
| THD at the buffer output once the AGC has settled on 2 mA pp at 100 MHz | at most 5 | 4.3338 | % | ff_hot_low | 2.3843 | 4.3338 | met on the schematic |
| 2 mA pp, 100 MHz input: final VCTL below the integrator's ceiling | at least 200 | 393.95 | mV | ss_hot_rlow | 393.95 | 912.23 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: VDD less the highest V(IN) while the AGC acquires | at least 0 | 259.64 | mV | ss_hot_rlow | 259.64 | 688.2 | met on the schematic |
| DC photocurrent at which DET falls to REF with the AGC held | at least 30 | 39.979 | uA | ff_cold_rhigh | 39.979 | 62.334 | met on the schematic |
| DC photocurrent at which the full-gain TIA's gain to OUT has fallen by 10%, less the AGC onset | at least 0 | 14.057 | uA | ff_hot_low | 14.057 | 72.245 | met on the schematic |
| 1 us supply ramp, no light: VCTL before the eye window above its idle level | at most 20 | 3.2764 | mV | ff_cold_rhigh sample 11 | 0.05641 | 3.2764 | met on the schematic |
| no light, AGC free, 8 us after a 1 us supply ramp: VCTL at rest near its floor, which holds the native shunts off (their sources sit at 0.7 to 0.9 V) | at most 100 | 81.292 | mV | ss_cold_rlow sample 22 | 8.2505 | 81.292 | met on the schematic |
| TIA loop phase margin, least over the whole AGC control range | at least 45 | 51.441 | deg | ss_cold_rlow | 51.441 | 63.238 | met on the schematic |
| PRBS7 at 20 uA pp from the mean photocurrent: eye at the limiting amplifier's differential output, opening about zero | at least 40 | 72.753 | mV | ss_hot_rlow | 72.753 | 203.94 | met on the schematic |
| bias start-up from supply ramps of 1 us and 100 us: worst time from the end of the ramp to the bias current within 2% of final | at most 5 | 1.4803 | us | ss_cold_rlow | 0.097788 | 1.4803 | met on the schematic |

## values.csv

```
row,where,value,unit,netlist
zt,ss_cold_rlow,71.03217,dBohm,schematic
zt,ff_hot_low,71.44797,dBohm,schematic
zt,ff_cold_rhigh,73.84347,dBohm,schematic
zt,ss_hot_rlow,71.42786,dBohm,schematic
bw,ss_cold_rlow,765.5276,MHz,schematic
bw,ff_hot_low,509.138,MHz,schematic
bw,ff_cold_rhigh,573.7619,MHz,schematic
bw,ss_hot_rlow,670.3631,MHz,schematic
noise,ss_cold_rlow,66.100459146,nA rms,schematic
noise,ff_hot_low,83.219172281,nA rms,schematic
noise,ff_cold_rhigh,55.88592397,nA rms,schematic
noise,ss_hot_rlow,84.219749764,nA rms,schematic
test_read,"ss_cold_rlow, 3sigma of 30 samples",-1.6382868070849477,%,schematic
test_read,"ss_cold_rlow, 3sigma of 30 samples",4.358412109983615,%,schematic
test_read,"ff_hot_low, 3sigma of 30 samples",-1.2013793339247383,%,schematic
test_read,"ff_hot_low, 3sigma of 30 samples",2.6430755891800715,%,schematic
test_read,"ff_cold_rhigh, 3sigma of 30 samples",-1.6027914469866447,%,schematic
test_read,"ff_cold_rhigh, 3sigma of 30 samples",3.0936747654015777,%,schematic
test_read,"ss_hot_rlow, 3sigma of 30 samples",-1.2638121430025326,%,schematic
test_read,"ss_hot_rlow, 3sigma of 30 samples",3.1522832110315995,%,schematic
test_agc_idle,ss_cold_rlow sample 1,0.027421357835,mV,schematic
test_agc_idle,ss_cold_rlow sample 2,0.023446464407,mV,schematic
test_agc_idle,ss_cold_rlow sample 3,0.022906999658,mV,schematic
test_agc_idle,ss_cold_rlow sample 4,0.026148122707,mV,schematic
test_agc_idle,ss_cold_rlow sample 5,0.019968198107,mV,schematic
test_agc_idle,ss_cold_rlow sample 6,0.025869285528,mV,schematic
test_agc_idle,ss_cold_rlow sample 7,0.023066745859,mV,schematic
test_agc_idle,ss_cold_rlow sample 8,0.024168168928,mV,schematic
test_agc_idle,ss_cold_rlow sample 9,0.022626165103,mV,schematic
test_agc_idle,ss_cold_rlow sample 10,0.023448699096,mV,schematic
test_agc_idle,ss_cold_rlow sample 11,0.02824264091,mV,schematic
test_agc_idle,ss_cold_rlow sample 12,0.021806978174,mV,schematic
test_agc_idle,ss_cold_rlow sample 13,0.020874979655,mV,schematic
test_agc_idle,ss_cold_rlow sample 14,0.024350160913,mV,schematic
test_agc_idle,ss_cold_rlow sample 15,0.028392327825,mV,schematic
test_agc_idle,ss_cold_rlow sample 16,0.021330352609,mV,schematic
test_agc_idle,ss_cold_rlow sample 17,0.030498368625,mV,schematic
test_agc_idle,ss_cold_rlow sample 18,0.026723000104,mV,schematic
test_agc_idle,ss_cold_rlow sample 19,0.025000213897,mV,schematic
test_agc_idle,ss_cold_rlow sample 20,0.02072240353,mV,schematic
test_agc_idle,ss_cold_rlow sample 21,0.025548825486,mV,schematic
test_agc_idle,ss_cold_rlow sample 22,0.022492104832,mV,schematic
test_agc_idle,ss_cold_rlow sample 23,0.022444304549,mV,schematic
test_agc_idle,ss_cold_rlow sample 24,0.025170675385,mV,schematic
test_agc_idle,ss_cold_rlow sample 25,0.023869382131,mV,schematic
test_agc_idle,ss_cold_rlow sample 26,0.025965603882,mV,schematic
test_agc_idle,ss_cold_rlow sample 27,0.024933358253,mV,schematic
test_agc_idle,ss_cold_rlow sample 28,0.025977623296,mV,schematic
test_agc_idle,ss_cold_rlow sample 29,0.027796543437,mV,schematic
test_agc_idle,ss_cold_rlow sample 30,0.026504783314,mV,schematic
test_agc_idle,ff_hot_low sample 1,0.44136578064,mV,schematic
test_agc_idle,ff_hot_low sample 2,0.43751943033,mV,schematic
test_agc_idle,ff_hot_low sample 3,0.44380422051,mV,schematic
test_agc_idle,ff_hot_low sample 4,0.45416664225,mV,schematic
test_agc_idle,ff_hot_low sample 5,0.44264954867,mV,schematic
test_agc_idle,ff_hot_low sample 6,0.44292933573,mV,schematic
test_agc_idle,ff_hot_low sample 7,0.45420674167,mV,schematic
test_agc_idle,ff_hot_low sample 8,0.44646410253,mV,schematic
test_agc_idle,ff_hot_low sample 9,0.44248872687,mV,schematic
test_agc_idle,ff_hot_low sample 10,0.45575598469,mV,schematic
test_agc_idle,ff_hot_low sample 11,0.4626390421,mV,schematic
test_agc_idle,ff_hot_low sample 12,0.45104325392,mV,schematic
test_agc_idle,ff_hot_low sample 13,0.44397690729,mV,schematic
test_agc_idle,ff_hot_low sample 14,0.44375364494,mV,schematic
test_agc_idle,ff_hot_low sample 15,0.46015276386,mV,schematic
test_agc_idle,ff_hot_low sample 16,0.44188669407,mV,schematic
test_agc_idle,ff_hot_low sample 17,0.46621346529,mV,schematic
test_agc_idle,ff_hot_low sample 18,0.45156175792,mV,schematic
test_agc_idle,ff_hot_low sample 19,0.44610109335,mV,schematic
test_agc_idle,ff_hot_low sample 20,0.42295713671,mV,schematic
test_agc_idle,ff_hot_low sample 21,0.43463417305,mV,schematic
test_agc_idle,ff_hot_low sample 22,0.46339482105,mV,schematic
test_agc_idle,ff_hot_low sample 23,0.4530699077,mV,schematic
test_agc_idle,ff_hot_low sample 24,0.4526750369,mV,schematic
test_agc_idle,ff_hot_low sample 25,0.4457126637,mV,schematic
test_agc_idle,ff_hot_low sample 26,0.45193615079,mV,schematic
test_agc_idle,ff_hot_low sample 27,0.46265002725,mV,schematic
test_agc_idle,ff_hot_low sample 28,0.43400399104,mV,schematic
test_agc_idle,ff_hot_low sample 29,0.44575316402,mV,schematic
test_agc_idle,ff_hot_low sample 30,0.43683872821,mV,schematic
test_agc_idle,ff_cold_rhigh sample 1,0.26515814539,mV,schematic
test_agc_idle,ff_cold_rhigh sample 2,0.25327564564,mV,schematic
test_agc_idle,ff_cold_rhigh sample 3,0.26802363259,mV,schematic
test_agc_idle,ff_cold_rhigh sample 4,0.2764120993,mV,schematic
test_agc_idle,ff_cold_rhigh sample 5,0.27336535469,mV,schematic
test_agc_idle,ff_cold_rhigh sample 6,0.26723474095,mV,schematic
test_agc_idle,ff_cold_rhigh sample 7,0.2784832705,mV,schematic
test_agc_idle,ff_cold_rhigh sample 8,0.26735994011,mV,schematic
test_agc_idle,ff_cold_rhigh sample 9,0.25920493312,mV,schematic
test_agc_idle,ff_cold_rhigh sample 10,0.29325504685,mV,schematic
test_agc_idle,ff_cold_rhigh sample 11,0.29281839449,mV,schematic
test_agc_idle,ff_cold_rhigh sample 12,0.28145631255,mV,schematic
test_agc_idle,ff_cold_rhigh sample 13,0.28349137774,mV,schematic
test_agc_idle,ff_cold_rhigh sample 14,0.27287667104,mV,schematic
test_agc_idle,ff_cold_rhigh sample 15,0.27968808261,mV,schematic
test_agc_idle,ff_cold_rhigh sample 16,0.27310665227,mV,schematic
test_agc_idle,ff_cold_rhigh sample 17,0.29022167164,mV,schematic
test_agc_idle,ff_cold_rhigh sample 18,0.26509818232,mV,schematic
test_agc_idle,ff_cold_rhigh sample 19,0.28582956733,mV,schematic
test_agc_idle,ff_cold_rhigh sample 20,0.24298275001,mV,schematic
test_agc_idle,ff_cold_rhigh sample 21,0.24975370235,mV,schematic
test_agc_idle,ff_cold_rhigh sample 22,0.30303749498,mV,schematic
test_agc_idle,ff_cold_rhigh sample 23,0.28983780255,mV,schematic
test_agc_idle,ff_cold_rhigh sample 24,0.28345832224,mV,schematic
test_agc_idle,ff_cold_rhigh sample 25,0.27252347634,mV,schematic
test_agc_idle,ff_cold_rhigh sample 26,0.27586704834,mV,schematic
test_agc_idle,ff_cold_rhigh sample 27,0.30212015424,mV,schematic
test_agc_idle,ff_cold_rhigh sample 28,0.24111960413,mV,schematic
test_agc_idle,ff_cold_rhigh sample 29,0.26091276331,mV,schematic
test_agc_idle,ff_cold_rhigh sample 30,0.25619153665,mV,schematic
test_agc_idle,ss_hot_rlow sample 1,0.40382573449,mV,schematic
test_agc_idle,ss_hot_rlow sample 2,0.38666515523,mV,schematic
test_agc_idle,ss_hot_rlow sample 3,0.38436664515,mV,schematic
test_agc_idle,ss_hot_rlow sample 4,0.40513576162,mV,schematic
test_agc_idle,ss_hot_rlow sample 5,0.37383921638,mV,schematic
test_agc_idle,ss_hot_rlow sample 6,0.39180237008,mV,schematic
test_agc_idle,ss_hot_rlow sample 7,0.39051711159,mV,schematic
test_agc_idle,ss_hot_rlow sample 8,0.39009603528,mV,schematic
test_agc_idle,ss_hot_rlow sample 9,0.3853176949,mV,schematic
test_agc_idle,ss_hot_rlow sample 10,0.39225583226,mV,schematic
test_agc_idle,ss_hot_rlow sample 11,0.42113251722,mV,schematic
test_agc_idle,ss_hot_rlow sample 12,0.38141390266,mV,schematic
test_agc_idle,ss_hot_rlow sample 13,0.37136006158,mV,schematic
test_agc_idle,ss_hot_rlow sample 14,0.38629665192,mV,schematic
test_agc_idle,ss_hot_rlow sample 15,0.41610567349,mV,schematic
test_agc_idle,ss_hot_rlow sample 16,0.37171819784,mV,schematic
test_agc_idle,ss_hot_rlow sample 17,0.42683203919,mV,schematic
test_agc_idle,ss_hot_rlow sample 18,0.40860391589,mV,schematic
test_agc_idle,ss_hot_rlow sample 19,0.39144143073,mV,schematic
test_agc_idle,ss_hot_rlow sample 20,0.36212101088,mV,schematic
test_agc_idle,ss_hot_rlow sample 21,0.3872717028,mV,schematic
test_agc_idle,ss_hot_rlow sample 22,0.39037169749,mV,schematic
test_agc_idle,ss_hot_rlow sample 23,0.38522589618,mV,schematic
test_agc_idle,ss_hot_rlow sample 24,0.39811387791,mV,schematic
test_agc_idle,ss_hot_rlow sample 25,0.3867056398,mV,schematic
test_agc_idle,ss_hot_rlow sample 26,0.40478115571,mV,schematic
test_agc_idle,ss_hot_rlow sample 27,0.39790245882,mV,schematic
test_agc_idle,ss_hot_rlow sample 28,0.3903286423,mV,schematic
test_agc_idle,ss_hot_rlow sample 29,0.40764698117,mV,schematic
test_agc_idle,ss_hot_rlow sample 30,0.39464471951,mV,schematic
agc_settle,ss_cold_rlow,0.298435,us,schematic
agc_settle,ff_hot_low,0.456054,us,schematic
agc_settle,ff_cold_rhigh,0.376639,us,schematic
agc_settle,ss_hot_rlow,0.41684,us,schematic
agc_overshoot,ss_cold_rlow,0.0496957,%,schematic
agc_overshoot,ff_hot_low,0.0460111,%,schematic
agc_overshoot,ff_cold_rhigh,0.73823,%,schematic
agc_overshoot,ss_hot_rlow,0.0427458,%,schematic
agc_thd,ss_cold_rlow,2.3843,%,schematic
agc_thd,ff_hot_low,4.33384,%,schematic
agc_thd,ff_cold_rhigh,3.97902,%,schematic
agc_thd,ss_hot_rlow,2.39933,%,schematic
agc_headroom,ss_cold_rlow,535.746,mV,schematic
agc_headroom,ff_hot_low,659.6842,mV,schematic
agc_headroom,ff_cold_rhigh,912.2269,mV,schematic
agc_headroom,ss_hot_rlow,393.955,mV,schematic
agc_in_headroom,ss_cold_rlow,355.0426,mV,schematic
agc_in_headroom,ff_hot_low,414.346,mV,schematic
agc_in_headroom,ff_cold_rhigh,688.2007,mV,schematic
agc_in_headroom,ss_hot_rlow,259.6374,mV,schematic
agc_onset,ss_cold_rlow,62.33431,uA,schematic
agc_onset,ff_hot_low,53.0573,uA,schematic
agc_onset,ff_cold_rhigh,39.97883,uA,schematic
agc_onset,ss_hot_rlow,58.94713,uA,schematic
agc_onset_margin,ss_cold_rlow,72.24529,uA,schematic
agc_onset_margin,ff_hot_low,14.05705,uA,schematic
agc_onset_margin,ff_cold_rhigh,39.49948,uA,schematic
agc_onset_margin,ss_hot_rlow,35.92655,uA,schematic
agc_powerup,ss_cold_rlow sample 1,0.20736,mV,schematic
agc_powerup,ss_cold_rlow sample 2,0.49948,mV,schematic
agc_powerup,ss_cold_rlow sample 3,0.47699,mV,schematic
agc_powerup,ss_cold_rlow sample 4,0.25768,mV,schematic
agc_powerup,ss_cold_rlow sample 5,0.28691,mV,schematic
agc_powerup,ss_cold_rlow sample 6,0.15766,mV,schematic
agc_powerup,ss_cold_rlow sample 7,0.47995,mV,schematic
agc_powerup,ss_cold_rlow sample 8,0.24434,mV,schematic
agc_powerup,ss_cold_rlow sample 9,0.05641,mV,schematic
agc_powerup,ss_cold_rlow sample 10,0.09175,mV,schematic
agc_powerup,ss_cold_rlow sample 11,0.56526,mV,schematic
agc_powerup,ss_cold_rlow sample 12,0.24404,mV,schematic
agc_powerup,ss_cold_rlow sample 13,0.07002,mV,schematic
agc_powerup,ss_cold_rlow sample 14,0.15876,mV,schematic
agc_powerup,ss_cold_rlow sample 15,0.65995,mV,schematic
agc_powerup,ss_cold_rlow sample 16,0.10071,mV,schematic
agc_powerup,ss_cold_rlow sample 17,0.73549,mV,schematic
agc_powerup,ss_cold_rlow sample 18,0.16298,mV,schematic
agc_powerup,ss_cold_rlow sample 19,0.19314,mV,schematic
agc_powerup,ss_cold_rlow sample 20,0.09103,mV,schematic
agc_powerup,ss_cold_rlow sample 21,0.30476,mV,schematic
agc_powerup,ss_cold_rlow sample 22,0.30038,mV,schematic
agc_powerup,ss_cold_rlow sample 23,0.183,mV,schematic
agc_powerup,ss_cold_rlow sample 24,0.29224,mV,schematic
agc_powerup,ss_cold_rlow sample 25,0.29888,mV,schematic
agc_powerup,ss_cold_rlow sample 26,0.25563,mV,schematic
agc_powerup,ss_cold_rlow sample 27,0.6163,mV,schematic
agc_powerup,ss_cold_rlow sample 28,0.28967,mV,schematic
agc_powerup,ss_cold_rlow sample 29,0.36738,mV,schematic
agc_powerup,ss_cold_rlow sample 30,0.07984,mV,schematic
agc_powerup,ff_hot_low sample 1,0.74965,mV,schematic
agc_powerup,ff_hot_low sample 2,0.72265,mV,schematic
agc_powerup,ff_hot_low sample 3,0.74555,mV,schematic
agc_powerup,ff_hot_low sample 4,0.7183,mV,schematic
agc_powerup,ff_hot_low sample 5,0.73169,mV,schematic
agc_powerup,ff_hot_low sample 6,0.654,mV,schematic
agc_powerup,ff_hot_low sample 7,0.71057,mV,schematic
agc_powerup,ff_hot_low sample 8,0.7047,mV,schematic
agc_powerup,ff_hot_low sample 9,0.68763,mV,schematic
agc_powerup,ff_hot_low sample 10,0.72237,mV,schematic
agc_powerup,ff_hot_low sample 11,0.78379,mV,schematic
agc_powerup,ff_hot_low sample 12,0.70338,mV,schematic
agc_powerup,ff_hot_low sample 13,0.72414,mV,schematic
agc_powerup,ff_hot_low sample 14,0.7161,mV,schematic
agc_powerup,ff_hot_low sample 15,0.67747,mV,schematic
agc_powerup,ff_hot_low sample 16,0.71998,mV,schematic
agc_powerup,ff_hot_low sample 17,0.72387,mV,schematic
agc_powerup,ff_hot_low sample 18,0.69924,mV,schematic
agc_powerup,ff_hot_low sample 19,0.74305,mV,schematic
agc_powerup,ff_hot_low sample 20,0.68117,mV,schematic
agc_powerup,ff_hot_low sample 21,0.64899,mV,schematic
agc_powerup,ff_hot_low sample 22,0.75258,mV,schematic
agc_powerup,ff_hot_low sample 23,0.73521,mV,schematic
agc_powerup,ff_hot_low sample 24,0.75609,mV,schematic
agc_powerup,ff_hot_low sample 25,0.68966,mV,schematic
agc_powerup,ff_hot_low sample 26,0.70102,mV,schematic
agc_powerup,ff_hot_low sample 27,0.73041,mV,schematic
agc_powerup,ff_hot_low sample 28,0.64944,mV,schematic
agc_powerup,ff_hot_low sample 29,0.69719,mV,schematic
agc_powerup,ff_hot_low sample 30,0.68316,mV,schematic
agc_powerup,ff_cold_rhigh sample 1,2.82833,mV,schematic
agc_powerup,ff_cold_rhigh sample 2,2.810834,mV,schematic
agc_powerup,ff_cold_rhigh sample 3,2.9781,mV,schematic
agc_powerup,ff_cold_rhigh sample 4,2.77768,mV,schematic
agc_powerup,ff_cold_rhigh sample 5,3.00512,mV,schematic
agc_powerup,ff_cold_rhigh sample 6,2.53428,mV,schematic
agc_powerup,ff_cold_rhigh sample 7,2.93796,mV,schematic
agc_powerup,ff_cold_rhigh sample 8,2.69196,mV,schematic
agc_powerup,ff_cold_rhigh sample 9,2.505042,mV,schematic
agc_powerup,ff_cold_rhigh sample 10,2.89102,mV,schematic
agc_powerup,ff_cold_rhigh sample 11,3.27639,mV,schematic
agc_powerup,ff_cold_rhigh sample 12,2.94558,mV,schematic
agc_powerup,ff_cold_rhigh sample 13,2.86515,mV,schematic
agc_powerup,ff_cold_rhigh sample 14,2.74735,mV,schematic
agc_powerup,ff_cold_rhigh sample 15,2.85024,mV,schematic
agc_powerup,ff_cold_rhigh sample 16,2.84372,mV,schematic
agc_powerup,ff_cold_rhigh sample 17,2.98061,mV,schematic
agc_powerup,ff_cold_rhigh sample 18,2.63433,mV,schematic
agc_powerup,ff_cold_rhigh sample 19,2.94256,mV,schematic
agc_powerup,ff_cold_rhigh sample 20,2.485523,mV,schematic
agc_powerup,ff_cold_rhigh sample 21,2.441796,mV,schematic
agc_powerup,ff_cold_rhigh sample 22,3.27156,mV,schematic
agc_powerup,ff_cold_rhigh sample 23,3.06845,mV,schematic
agc_powerup,ff_cold_rhigh sample 24,3.13214,mV,schematic
agc_powerup,ff_cold_rhigh sample 25,2.75509,mV,schematic
agc_powerup,ff_cold_rhigh sample 26,2.85261,mV,schematic
agc_powerup,ff_cold_rhigh sample 27,3.24661,mV,schematic
agc_powerup,ff_cold_rhigh sample 28,2.37656,mV,schematic
agc_powerup,ff_cold_rhigh sample 29,2.601896,mV,schematic
agc_powerup,ff_cold_rhigh sample 30,2.44792,mV,schematic
agc_powerup,ss_hot_rlow sample 1,0.5291,mV,schematic
agc_powerup,ss_hot_rlow sample 2,0.49912,mV,schematic
agc_powerup,ss_hot_rlow sample 3,0.50334,mV,schematic
agc_powerup,ss_hot_rlow sample 4,0.48664,mV,schematic
agc_powerup,ss_hot_rlow sample 5,0.4821,mV,schematic
agc_powerup,ss_hot_rlow sample 6,0.44698,mV,schematic
agc_powerup,ss_hot_rlow sample 7,0.47074,mV,schematic
agc_powerup,ss_hot_rlow sample 8,0.47309,mV,schematic
agc_powerup,ss_hot_rlow sample 9,0.45999,mV,schematic
agc_powerup,ss_hot_rlow sample 10,0.47069,mV,schematic
agc_powerup,ss_hot_rlow sample 11,0.5526,mV,schematic
agc_powerup,ss_hot_rlow sample 12,0.45824,mV,schematic
agc_powerup,ss_hot_rlow sample 13,0.46167,mV,schematic
agc_powerup,ss_hot_rlow sample 14,0.47805,mV,schematic
agc_powerup,ss_hot_rlow sample 15,0.47705,mV,schematic
agc_powerup,ss_hot_rlow sample 16,0.46952,mV,schematic
agc_powerup,ss_hot_rlow sample 17,0.51473,mV,schematic
agc_powerup,ss_hot_rlow sample 18,0.48662,mV,schematic
agc_powerup,ss_hot_rlow sample 19,0.50304,mV,schematic
agc_powerup,ss_hot_rlow sample 20,0.45365,mV,schematic
agc_powerup,ss_hot_rlow sample 21,0.4533,mV,schematic
agc_powerup,ss_hot_rlow sample 22,0.48978,mV,schematic
agc_powerup,ss_hot_rlow sample 23,0.48211,mV,schematic
agc_powerup,ss_hot_rlow sample 24,0.51177,mV,schematic
agc_powerup,ss_hot_rlow sample 25,0.46349,mV,schematic
agc_powerup,ss_hot_rlow sample 26,0.49125,mV,schematic
agc_powerup,ss_hot_rlow sample 27,0.49446,mV,schematic
agc_powerup,ss_hot_rlow sample 28,0.45413,mV,schematic
agc_powerup,ss_hot_rlow sample 29,0.49886,mV,schematic
agc_powerup,ss_hot_rlow sample 30,0.47026,mV,schematic
agc_idle,ss_cold_rlow sample 1,66.33637,mV,schematic
agc_idle,ss_cold_rlow sample 2,64.83842,mV,schematic
agc_idle,ss_cold_rlow sample 3,68.33049,mV,schematic
agc_idle,ss_cold_rlow sample 4,70.08482,mV,schematic
agc_idle,ss_cold_rlow sample 5,74.11491,mV,schematic
agc_idle,ss_cold_rlow sample 6,65.48706,mV,schematic
agc_idle,ss_cold_rlow sample 7,71.55457,mV,schematic
agc_idle,ss_cold_rlow sample 8,67.52242,mV,schematic
agc_idle,ss_cold_rlow sample 9,67.82759,mV,schematic
agc_idle,ss_cold_rlow sample 10,77.47084,mV,schematic
agc_idle,ss_cold_rlow sample 11,74.38601,mV,schematic
agc_idle,ss_cold_rlow sample 12,73.14583,mV,schematic
agc_idle,ss_cold_rlow sample 13,77.08352,mV,schematic
agc_idle,ss_cold_rlow sample 14,66.81461,mV,schematic
agc_idle,ss_cold_rlow sample 15,65.25799,mV,schematic
agc_idle,ss_cold_rlow sample 16,72.35712,mV,schematic
agc_idle,ss_cold_rlow sample 17,70.1232,mV,schematic
agc_idle,ss_cold_rlow sample 18,63.25038,mV,schematic
agc_idle,ss_cold_rlow sample 19,74.21919,mV,schematic
agc_idle,ss_cold_rlow sample 20,63.15301,mV,schematic
agc_idle,ss_cold_rlow sample 21,60.40713,mV,schematic
agc_idle,ss_cold_rlow sample 22,81.29231,mV,schematic
agc_idle,ss_cold_rlow sample 23,75.91925,mV,schematic
agc_idle,ss_cold_rlow sample 24,72.02183,mV,schematic
agc_idle,ss_cold_rlow sample 25,67.07636,mV,schematic
agc_idle,ss_cold_rlow sample 26,69.70234,mV,schematic
agc_idle,ss_cold_rlow sample 27,77.7994,mV,schematic
agc_idle,ss_cold_rlow sample 28,58.75508,mV,schematic
agc_idle,ss_cold_rlow sample 29,60.8644,mV,schematic
agc_idle,ss_cold_rlow sample 30,61.79798,mV,schematic
agc_idle,ff_hot_low sample 1,46.23781,mV,schematic
agc_idle,ff_hot_low sample 2,43.53492,mV,schematic
agc_idle,ff_hot_low sample 3,45.77548,mV,schematic
agc_idle,ff_hot_low sample 4,46.91207,mV,schematic
agc_idle,ff_hot_low sample 5,45.91202,mV,schematic
agc_idle,ff_hot_low sample 6,44.28666,mV,schematic
agc_idle,ff_hot_low sample 7,46.3294,mV,schematic
agc_idle,ff_hot_low sample 8,43.59651,mV,schematic
agc_idle,ff_hot_low sample 9,42.97773,mV,schematic
agc_idle,ff_hot_low sample 10,51.67128,mV,schematic
agc_idle,ff_hot_low sample 11,51.94711,mV,schematic
agc_idle,ff_hot_low sample 12,46.63047,mV,schematic
agc_idle,ff_hot_low sample 13,47.32604,mV,schematic
agc_idle,ff_hot_low sample 14,44.56398,mV,schematic
agc_idle,ff_hot_low sample 15,45.81368,mV,schematic
agc_idle,ff_hot_low sample 16,46.7581,mV,schematic
agc_idle,ff_hot_low sample 17,48.91149,mV,schematic
agc_idle,ff_hot_low sample 18,43.60959,mV,schematic
agc_idle,ff_hot_low sample 19,50.58959,mV,schematic
agc_idle,ff_hot_low sample 20,39.62404,mV,schematic
agc_idle,ff_hot_low sample 21,40.82193,mV,schematic
agc_idle,ff_hot_low sample 22,51.94279,mV,schematic
agc_idle,ff_hot_low sample 23,47.80736,mV,schematic
agc_idle,ff_hot_low sample 24,49.3192,mV,schematic
agc_idle,ff_hot_low sample 25,43.35116,mV,schematic
agc_idle,ff_hot_low sample 26,46.99023,mV,schematic
agc_idle,ff_hot_low sample 27,51.77461,mV,schematic
agc_idle,ff_hot_low sample 28,39.56051,mV,schematic
agc_idle,ff_hot_low sample 29,42.01175,mV,schematic
agc_idle,ff_hot_low sample 30,42.46806,mV,schematic
agc_idle,ff_cold_rhigh sample 1,11.53398,mV,schematic
agc_idle,ff_cold_rhigh sample 2,9.950026,mV,schematic
agc_idle,ff_cold_rhigh sample 3,11.33842,mV,schematic
agc_idle,ff_cold_rhigh sample 4,11.73154,mV,schematic
agc_idle,ff_cold_rhigh sample 5,11.86288,mV,schematic
agc_idle,ff_cold_rhigh sample 6,10.85763,mV,schematic
agc_idle,ff_cold_rhigh sample 7,11.77854,mV,schematic
agc_idle,ff_cold_rhigh sample 8,10.57051,mV,schematic
agc_idle,ff_cold_rhigh sample 9,9.998018,mV,schematic
agc_idle,ff_cold_rhigh sample 10,14.66816,mV,schematic
agc_idle,ff_cold_rhigh sample 11,14.3704,mV,schematic
agc_idle,ff_cold_rhigh sample 12,12.18117,mV,schematic
agc_idle,ff_cold_rhigh sample 13,12.86909,mV,schematic
agc_idle,ff_cold_rhigh sample 14,11.15735,mV,schematic
agc_idle,ff_cold_rhigh sample 15,11.43043,mV,schematic
agc_idle,ff_cold_rhigh sample 16,11.95804,mV,schematic
agc_idle,ff_cold_rhigh sample 17,12.99358,mV,schematic
agc_idle,ff_cold_rhigh sample 18,10.09626,mV,schematic
agc_idle,ff_cold_rhigh sample 19,14.11596,mV,schematic
agc_idle,ff_cold_rhigh sample 20,8.686657,mV,schematic
agc_idle,ff_cold_rhigh sample 21,9.020894,mV,schematic
agc_idle,ff_cold_rhigh sample 22,14.95061,mV,schematic
agc_idle,ff_cold_rhigh sample 23,13.03336,mV,schematic
agc_idle,ff_cold_rhigh sample 24,13.16883,mV,schematic
agc_idle,ff_cold_rhigh sample 25,10.67412,mV,schematic
agc_idle,ff_cold_rhigh sample 26,11.84437,mV,schematic
agc_idle,ff_cold_rhigh sample 27,14.78938,mV,schematic
agc_idle,ff_cold_rhigh sample 28,8.25048,mV,schematic
agc_idle,ff_cold_rhigh sample 29,9.566214,mV,schematic
agc_idle,ff_cold_rhigh sample 30,9.86107,mV,schematic
agc_idle,ss_hot_rlow sample 1,49.19833,mV,schematic
agc_idle,ss_hot_rlow sample 2,47.20973,mV,schematic
agc_idle,ss_hot_rlow sample 3,49.98227,mV,schematic
agc_idle,ss_hot_rlow sample 4,50.61913,mV,schematic
agc_idle,ss_hot_rlow sample 5,51.07388,mV,schematic
agc_idle,ss_hot_rlow sample 6,47.87781,mV,schematic
agc_idle,ss_hot_rlow sample 7,50.60089,mV,schematic
agc_idle,ss_hot_rlow sample 8,47.68753,mV,schematic
agc_idle,ss_hot_rlow sample 9,47.42692,mV,schematic
agc_idle,ss_hot_rlow sample 10,56.1211,mV,schematic
agc_idle,ss_hot_rlow sample 11,55.12767,mV,schematic
agc_idle,ss_hot_rlow sample 12,51.44799,mV,schematic
agc_idle,ss_hot_rlow sample 13,52.95118,mV,schematic
agc_idle,ss_hot_rlow sample 14,48.78034,mV,schematic
agc_idle,ss_hot_rlow sample 15,48.8364,mV,schematic
agc_idle,ss_hot_rlow sample 16,51.76108,mV,schematic
agc_idle,ss_hot_rlow sample 17,51.96332,mV,schematic
agc_idle,ss_hot_rlow sample 18,47.19219,mV,schematic
agc_idle,ss_hot_rlow sample 19,54.77502,mV,schematic
agc_idle,ss_hot_rlow sample 20,44.29979,mV,schematic
agc_idle,ss_hot_rlow sample 21,44.60693,mV,schematic
agc_idle,ss_hot_rlow sample 22,57.11352,mV,schematic
agc_idle,ss_hot_rlow sample 23,52.90188,mV,schematic
agc_idle,ss_hot_rlow sample 24,53.20399,mV,schematic
agc_idle,ss_hot_rlow sample 25,47.85044,mV,schematic
agc_idle,ss_hot_rlow sample 26,50.6875,mV,schematic
agc_idle,ss_hot_rlow sample 27,56.21594,mV,schematic
agc_idle,ss_hot_rlow sample 28,43.01562,mV,schematic
agc_idle,ss_hot_rlow sample 29,45.26097,mV,schematic
agc_idle,ss_hot_rlow sample 30,45.63269,mV,schematic
pm,ss_cold_rlow,51.4412,deg,schematic
pm,ff_hot_low,63.238,deg,schematic
pm,ff_cold_rhigh,56.8138,deg,schematic
pm,ss_hot_rlow,52.8475,deg,schematic
li_eye,ss_cold_rlow,84.8391,mV,schematic
li_eye,ff_hot_low,73.0669,mV,schematic
li_eye,ff_cold_rhigh,203.943,mV,schematic
li_eye,ss_hot_rlow,72.7531,mV,schematic
startup,ss_cold_rlow,1.480254,us,schematic
startup,ff_hot_low,0.097788,us,schematic
startup,ff_cold_rhigh,0.333346,us,schematic
startup,ss_hot_rlow,0.201896,us,schematic
```
