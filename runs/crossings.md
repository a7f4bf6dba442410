# Record of `make crossings`

Exit status 0 after 712 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
PASS  lock         1 of 1 items passed, 0 s
        pass files: 0 of 1 locked files are missing or changed
        note: this configuration includes no locked *.limits.toml, so its limits are its own
        pass zt: 71.07465 dBohm (at least 70) at ss_cold_rlow; 4 values from 71.075 to 73.865
        pass bw: 563.658 MHz (at least 300) at ff_hot_low; 4 values from 563.66 to 771
        pass noise: 85.08 nA rms (at most 100) at ss_hot_rlow; 4 values from 56.608 to 85.08
        pass test_read: 3.537803 % (at least -5, at most 5) at ss_cold_rlow, 3sigma of 30 samples; 8 values from -1.5456 to 3.5378
        pass test_agc_idle: 0.4677752 mV (at most 10) at ff_hot_low sample 6; 120 values from 0.021923 to 0.46778
        pass agc_settle: 0.45095 us (at most 2) at ff_cold_rhigh; 4 values from 0.25455 to 0.45095
        pass agc_overshoot: 2.48409 % (at most 10) at ff_cold_rhigh; 4 values from 0.054269 to 2.4841
        pass agc_thd: 1.85805 % (at most 5) at ff_hot_low; 4 values from 0.45093 to 1.858
        pass agc_headroom: 506.829 mV (at least 200) at ss_hot_rlow; 4 values from 506.83 to 994.02
        pass agc_in_headroom: 288.7412 mV (at least 0) at ss_hot_rlow; 4 values from 288.74 to 718.89
        pass agc_onset: 39.72576 uA (at least 30) at ff_cold_rhigh; 4 values from 39.726 to 61.937
        pass agc_onset_margin: 12.03102 uA (at least 0) at ff_hot_low; 4 values from 12.031 to 72.224
        pass agc_powerup: 3.34593 mV (at most 20) at ff_cold_rhigh sample 6; 120 values from 0.09693 to 3.3459
        pass agc_idle: 77.66463 mV (at most 100) at ss_cold_rlow sample 22; 120 values from 8.5105 to 77.665
        pass pm: 47.2867 deg (at least 45) at ss_cold_rlow; 4 values from 47.287 to 56.876
        fail loop_gain_ratio: 3.52789 x idle (at most 1) at ff_hot_low; 4 values from 3.2855 to 3.5279, 4 outside [open: unmet, 3.29 to 3.53 x idle at the crossings, for the same cause as preamp:spec:loop_gain_ratio]
        pass input_headroom: 52.84506 mV (at least 50) at ff_hot_low; 96 values from 52.845 to 182.21
        pass li_eye: 77.822 mV (at least 40) at ss_hot_rlow; 4 values from 77.822 to 211.62
        pass startup: 1.480274 us (at most 5) at ss_cold_rlow; 4 values from 0.098145 to 1.4803
        note: bias, agc_det, agc_int, buf, outref: simulated from the SPICE netlist, with no layout extracted
        note: agc_int, bias, agc_det, buf, outref: simulated from the SPICE netlist, with no layout extracted
        note: sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__conb_1, sky130_fd_sc_hd__clkinv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__and4_1 and 14 more: simulated from the SPICE netlist, with no layout extracted
        note: bias: simulated from the SPICE netlist, with no layout extracted
SIGNOFF OPEN crossings (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mid-band transimpedance (\|Z_t\| at 10 MHz) at the buffer output, AGC idle | at least 70 | 71.075 | dBohm | ss_cold_rlow | 71.075 | 73.865 | met on the schematic |
| -3 dB bandwidth, AGC idle | at least 300 | 563.66 | MHz | ff_hot_low | 563.66 | 771 | met on the schematic |
| output noise from .noise, integrated 1 to 450 MHz, divided by the mid-band transimpedance | at most 100 | 85.08 | nA rms | ss_hot_rlow | 56.608 | 85.08 | met on the schematic |
| transimpedance read through test mode against the AC mid-band value of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 3.5378 | % | ss_cold_rlow, 3sigma of 30 samples | -1.5456 | 3.5378 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.46778 | mV | ff_hot_low sample 6 | 0.021923 | 0.46778 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: control voltage within 2% of its final value | at most 2 | 0.45095 | us | ff_cold_rhigh | 0.25455 | 0.45095 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: control voltage overshoot | at most 10 | 2.4841 | % | ff_cold_rhigh | 0.054269 | 2.4841 | met on the schematic |
| THD at the buffer output once the AGC has settled on 2 mA pp at 100 MHz | at most 5 | 1.858 | % | ff_hot_low | 0.45093 | 1.858 | met on the schematic |
| 2 mA pp, 100 MHz input: final VCTL below the integrator's ceiling | at least 200 | 506.83 | mV | ss_hot_rlow | 506.83 | 994.02 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: VDD less the highest V(IN) while the AGC acquires | at least 0 | 288.74 | mV | ss_hot_rlow | 288.74 | 718.89 | met on the schematic |
| DC photocurrent at which DET falls to REF with the AGC held | at least 30 | 39.726 | uA | ff_cold_rhigh | 39.726 | 61.937 | met on the schematic |
| DC photocurrent at which the full-gain TIA's gain to OUT has fallen by 10%, less the AGC onset | at least 0 | 12.031 | uA | ff_hot_low | 12.031 | 72.224 | met on the schematic |
| 1 us supply ramp, no light: VCTL before the eye window above its idle level | at most 20 | 3.3459 | mV | ff_cold_rhigh sample 6 | 0.09693 | 3.3459 | met on the schematic |
| no light, AGC free, 8 us after a 1 us supply ramp: VCTL at rest near its floor, which holds the native shunts off (their sources sit at 0.7 to 0.9 V) | at most 100 | 77.665 | mV | ss_cold_rlow sample 22 | 8.5105 | 77.665 | met on the schematic |
| TIA loop phase margin, least over the whole AGC control range | at least 45 | 47.287 | deg | ss_cold_rlow | 47.287 | 56.876 | met on the schematic |
| largest low-frequency (1 MHz) TIA loop gain over 27 DC-light states from idle to 3 mA, over its idle value: the stage's gain falls as the effective feedback resistance falls | at most 1 | 3.5279 | x idle | ff_hot_low | 3.2855 | 3.5279 | missed on the schematic |
| input device's Vds less its Vdsat at every DC-light state from idle to 1 mA, the mean of the 2 mA pp overload | at least 50 | 52.845 | mV | ff_hot_low | 52.845 | 182.21 | met on the schematic |
| PRBS7 at 20 uA pp from the mean photocurrent: eye at the limiting amplifier's differential output, opening about zero | at least 40 | 77.822 | mV | ss_hot_rlow | 77.822 | 211.62 | met on the schematic |
| bias start-up from supply ramps of 1 us and 100 us: worst time from the end of the ramp to the bias current within 2% of final | at most 5 | 1.4803 | us | ss_cold_rlow | 0.098145 | 1.4803 | met on the schematic |

## values.csv

```
row,where,value,unit,netlist
zt,ss_cold_rlow,71.07465,dBohm,schematic
zt,ff_hot_low,71.50363,dBohm,schematic
zt,ff_cold_rhigh,73.86524,dBohm,schematic
zt,ss_hot_rlow,71.46946,dBohm,schematic
bw,ss_cold_rlow,771.0028,MHz,schematic
bw,ff_hot_low,563.658,MHz,schematic
bw,ff_cold_rhigh,588.271,MHz,schematic
bw,ss_hot_rlow,683.0158,MHz,schematic
noise,ss_cold_rlow,66.617022966,nA rms,schematic
noise,ff_hot_low,83.965375987,nA rms,schematic
noise,ff_cold_rhigh,56.608183624,nA rms,schematic
noise,ss_hot_rlow,85.079998163,nA rms,schematic
test_read,"ss_cold_rlow, 3sigma of 30 samples",-1.545560635335497,%,schematic
test_read,"ss_cold_rlow, 3sigma of 30 samples",3.537802811675297,%,schematic
test_read,"ff_hot_low, 3sigma of 30 samples",-1.2887438550458963,%,schematic
test_read,"ff_hot_low, 3sigma of 30 samples",2.233160080892896,%,schematic
test_read,"ff_cold_rhigh, 3sigma of 30 samples",-1.5451779480437977,%,schematic
test_read,"ff_cold_rhigh, 3sigma of 30 samples",2.5752355130796643,%,schematic
test_read,"ss_hot_rlow, 3sigma of 30 samples",-1.3574055922181465,%,schematic
test_read,"ss_hot_rlow, 3sigma of 30 samples",2.610258712851347,%,schematic
test_agc_idle,ss_cold_rlow sample 1,0.02645890915,mV,schematic
test_agc_idle,ss_cold_rlow sample 2,0.021922637831,mV,schematic
test_agc_idle,ss_cold_rlow sample 3,0.02270095964,mV,schematic
test_agc_idle,ss_cold_rlow sample 4,0.030760060293,mV,schematic
test_agc_idle,ss_cold_rlow sample 5,0.027959233287,mV,schematic
test_agc_idle,ss_cold_rlow sample 6,0.026451446951,mV,schematic
test_agc_idle,ss_cold_rlow sample 7,0.027790717223,mV,schematic
test_agc_idle,ss_cold_rlow sample 8,0.024677231876,mV,schematic
test_agc_idle,ss_cold_rlow sample 9,0.025354891812,mV,schematic
test_agc_idle,ss_cold_rlow sample 10,0.026752057531,mV,schematic
test_agc_idle,ss_cold_rlow sample 11,0.024465455646,mV,schematic
test_agc_idle,ss_cold_rlow sample 12,0.022276075526,mV,schematic
test_agc_idle,ss_cold_rlow sample 13,0.026606188919,mV,schematic
test_agc_idle,ss_cold_rlow sample 14,0.02833947258,mV,schematic
test_agc_idle,ss_cold_rlow sample 15,0.025197438206,mV,schematic
test_agc_idle,ss_cold_rlow sample 16,0.026527092496,mV,schematic
test_agc_idle,ss_cold_rlow sample 17,0.030353313317,mV,schematic
test_agc_idle,ss_cold_rlow sample 18,0.025002518635,mV,schematic
test_agc_idle,ss_cold_rlow sample 19,0.021999328635,mV,schematic
test_agc_idle,ss_cold_rlow sample 20,0.022528102457,mV,schematic
test_agc_idle,ss_cold_rlow sample 21,0.024856964985,mV,schematic
test_agc_idle,ss_cold_rlow sample 22,0.022450664038,mV,schematic
test_agc_idle,ss_cold_rlow sample 23,0.023281346475,mV,schematic
test_agc_idle,ss_cold_rlow sample 24,0.025323722915,mV,schematic
test_agc_idle,ss_cold_rlow sample 25,0.0232396974,mV,schematic
test_agc_idle,ss_cold_rlow sample 26,0.026124670449,mV,schematic
test_agc_idle,ss_cold_rlow sample 27,0.029804172614,mV,schematic
test_agc_idle,ss_cold_rlow sample 28,0.027788298965,mV,schematic
test_agc_idle,ss_cold_rlow sample 29,0.025442045789,mV,schematic
test_agc_idle,ss_cold_rlow sample 30,0.027950236167,mV,schematic
test_agc_idle,ff_hot_low sample 1,0.44850223947,mV,schematic
test_agc_idle,ff_hot_low sample 2,0.45392919019,mV,schematic
test_agc_idle,ff_hot_low sample 3,0.4486403181,mV,schematic
test_agc_idle,ff_hot_low sample 4,0.45890911702,mV,schematic
test_agc_idle,ff_hot_low sample 5,0.44636135433,mV,schematic
test_agc_idle,ff_hot_low sample 6,0.46777522126,mV,schematic
test_agc_idle,ff_hot_low sample 7,0.46657542397,mV,schematic
test_agc_idle,ff_hot_low sample 8,0.44902610405,mV,schematic
test_agc_idle,ff_hot_low sample 9,0.46346888357,mV,schematic
test_agc_idle,ff_hot_low sample 10,0.45927558548,mV,schematic
test_agc_idle,ff_hot_low sample 11,0.46233106936,mV,schematic
test_agc_idle,ff_hot_low sample 12,0.45715548305,mV,schematic
test_agc_idle,ff_hot_low sample 13,0.44173453986,mV,schematic
test_agc_idle,ff_hot_low sample 14,0.45839130398,mV,schematic
test_agc_idle,ff_hot_low sample 15,0.46115880556,mV,schematic
test_agc_idle,ff_hot_low sample 16,0.46064970144,mV,schematic
test_agc_idle,ff_hot_low sample 17,0.46429810011,mV,schematic
test_agc_idle,ff_hot_low sample 18,0.44402754637,mV,schematic
test_agc_idle,ff_hot_low sample 19,0.44923269151,mV,schematic
test_agc_idle,ff_hot_low sample 20,0.44176391816,mV,schematic
test_agc_idle,ff_hot_low sample 21,0.46772104439,mV,schematic
test_agc_idle,ff_hot_low sample 22,0.45783983277,mV,schematic
test_agc_idle,ff_hot_low sample 23,0.45404657126,mV,schematic
test_agc_idle,ff_hot_low sample 24,0.45031182369,mV,schematic
test_agc_idle,ff_hot_low sample 25,0.45823584766,mV,schematic
test_agc_idle,ff_hot_low sample 26,0.45220095593,mV,schematic
test_agc_idle,ff_hot_low sample 27,0.45213128403,mV,schematic
test_agc_idle,ff_hot_low sample 28,0.4652335121,mV,schematic
test_agc_idle,ff_hot_low sample 29,0.45345615541,mV,schematic
test_agc_idle,ff_hot_low sample 30,0.46502710189,mV,schematic
test_agc_idle,ff_cold_rhigh sample 1,0.27014828504,mV,schematic
test_agc_idle,ff_cold_rhigh sample 2,0.27448139274,mV,schematic
test_agc_idle,ff_cold_rhigh sample 3,0.26949366456,mV,schematic
test_agc_idle,ff_cold_rhigh sample 4,0.27900047798,mV,schematic
test_agc_idle,ff_cold_rhigh sample 5,0.25155426747,mV,schematic
test_agc_idle,ff_cold_rhigh sample 6,0.29921496338,mV,schematic
test_agc_idle,ff_cold_rhigh sample 7,0.30126252597,mV,schematic
test_agc_idle,ff_cold_rhigh sample 8,0.27366746689,mV,schematic
test_agc_idle,ff_cold_rhigh sample 9,0.28018044769,mV,schematic
test_agc_idle,ff_cold_rhigh sample 10,0.28777677728,mV,schematic
test_agc_idle,ff_cold_rhigh sample 11,0.28521484634,mV,schematic
test_agc_idle,ff_cold_rhigh sample 12,0.28927289867,mV,schematic
test_agc_idle,ff_cold_rhigh sample 13,0.24840109151,mV,schematic
test_agc_idle,ff_cold_rhigh sample 14,0.28229193267,mV,schematic
test_agc_idle,ff_cold_rhigh sample 15,0.28298744918,mV,schematic
test_agc_idle,ff_cold_rhigh sample 16,0.2789769153,mV,schematic
test_agc_idle,ff_cold_rhigh sample 17,0.28570620281,mV,schematic
test_agc_idle,ff_cold_rhigh sample 18,0.25855794175,mV,schematic
test_agc_idle,ff_cold_rhigh sample 19,0.28078704922,mV,schematic
test_agc_idle,ff_cold_rhigh sample 20,0.26993253634,mV,schematic
test_agc_idle,ff_cold_rhigh sample 21,0.29740627619,mV,schematic
test_agc_idle,ff_cold_rhigh sample 22,0.29085433732,mV,schematic
test_agc_idle,ff_cold_rhigh sample 23,0.27680355737,mV,schematic
test_agc_idle,ff_cold_rhigh sample 24,0.2811103139,mV,schematic
test_agc_idle,ff_cold_rhigh sample 25,0.28260865825,mV,schematic
test_agc_idle,ff_cold_rhigh sample 26,0.26874724131,mV,schematic
test_agc_idle,ff_cold_rhigh sample 27,0.27393657904,mV,schematic
test_agc_idle,ff_cold_rhigh sample 28,0.28935991622,mV,schematic
test_agc_idle,ff_cold_rhigh sample 29,0.270458955,mV,schematic
test_agc_idle,ff_cold_rhigh sample 30,0.27615030647,mV,schematic
test_agc_idle,ss_hot_rlow sample 1,0.39923917342,mV,schematic
test_agc_idle,ss_hot_rlow sample 2,0.3894990056,mV,schematic
test_agc_idle,ss_hot_rlow sample 3,0.38014893541,mV,schematic
test_agc_idle,ss_hot_rlow sample 4,0.42062816849,mV,schematic
test_agc_idle,ss_hot_rlow sample 5,0.39892725618,mV,schematic
test_agc_idle,ss_hot_rlow sample 6,0.41022307301,mV,schematic
test_agc_idle,ss_hot_rlow sample 7,0.41704201542,mV,schematic
test_agc_idle,ss_hot_rlow sample 8,0.38676833647,mV,schematic
test_agc_idle,ss_hot_rlow sample 9,0.40592199809,mV,schematic
test_agc_idle,ss_hot_rlow sample 10,0.40482970675,mV,schematic
test_agc_idle,ss_hot_rlow sample 11,0.39844800764,mV,schematic
test_agc_idle,ss_hot_rlow sample 12,0.38367868956,mV,schematic
test_agc_idle,ss_hot_rlow sample 13,0.39635466651,mV,schematic
test_agc_idle,ss_hot_rlow sample 14,0.41335353592,mV,schematic
test_agc_idle,ss_hot_rlow sample 15,0.39901373887,mV,schematic
test_agc_idle,ss_hot_rlow sample 16,0.41326613794,mV,schematic
test_agc_idle,ss_hot_rlow sample 17,0.41852546695,mV,schematic
test_agc_idle,ss_hot_rlow sample 18,0.39503014508,mV,schematic
test_agc_idle,ss_hot_rlow sample 19,0.37191795136,mV,schematic
test_agc_idle,ss_hot_rlow sample 20,0.37993310255,mV,schematic
test_agc_idle,ss_hot_rlow sample 21,0.40158662506,mV,schematic
test_agc_idle,ss_hot_rlow sample 22,0.39240381471,mV,schematic
test_agc_idle,ss_hot_rlow sample 23,0.3965587873,mV,schematic
test_agc_idle,ss_hot_rlow sample 24,0.39445781337,mV,schematic
test_agc_idle,ss_hot_rlow sample 25,0.39031912844,mV,schematic
test_agc_idle,ss_hot_rlow sample 26,0.40164322584,mV,schematic
test_agc_idle,ss_hot_rlow sample 27,0.41444300854,mV,schematic
test_agc_idle,ss_hot_rlow sample 28,0.41103958365,mV,schematic
test_agc_idle,ss_hot_rlow sample 29,0.39856724607,mV,schematic
test_agc_idle,ss_hot_rlow sample 30,0.41813454059,mV,schematic
agc_settle,ss_cold_rlow,0.254545,us,schematic
agc_settle,ff_hot_low,0.366264,us,schematic
agc_settle,ff_cold_rhigh,0.45095,us,schematic
agc_settle,ss_hot_rlow,0.347,us,schematic
agc_overshoot,ss_cold_rlow,0.791669,%,schematic
agc_overshoot,ff_hot_low,0.060419,%,schematic
agc_overshoot,ff_cold_rhigh,2.48409,%,schematic
agc_overshoot,ss_hot_rlow,0.0542692,%,schematic
agc_thd,ss_cold_rlow,0.450925,%,schematic
agc_thd,ff_hot_low,1.85805,%,schematic
agc_thd,ff_cold_rhigh,1.77854,%,schematic
agc_thd,ss_hot_rlow,1.11329,%,schematic
agc_headroom,ss_cold_rlow,619.772,mV,schematic
agc_headroom,ff_hot_low,747.8076,mV,schematic
agc_headroom,ff_cold_rhigh,994.0156,mV,schematic
agc_headroom,ss_hot_rlow,506.829,mV,schematic
agc_in_headroom,ss_cold_rlow,377.7313,mV,schematic
agc_in_headroom,ff_hot_low,461.1844,mV,schematic
agc_in_headroom,ff_cold_rhigh,718.8852,mV,schematic
agc_in_headroom,ss_hot_rlow,288.7412,mV,schematic
agc_onset,ss_cold_rlow,61.93742,uA,schematic
agc_onset,ff_hot_low,52.27897,uA,schematic
agc_onset,ff_cold_rhigh,39.72576,uA,schematic
agc_onset,ss_hot_rlow,58.45962,uA,schematic
agc_onset_margin,ss_cold_rlow,72.22378,uA,schematic
agc_onset_margin,ff_hot_low,12.03102,uA,schematic
agc_onset_margin,ff_cold_rhigh,38.61445,uA,schematic
agc_onset_margin,ss_hot_rlow,35.66232,uA,schematic
agc_powerup,ss_cold_rlow sample 1,0.22628,mV,schematic
agc_powerup,ss_cold_rlow sample 2,0.27407,mV,schematic
agc_powerup,ss_cold_rlow sample 3,0.09693,mV,schematic
agc_powerup,ss_cold_rlow sample 4,0.48298,mV,schematic
agc_powerup,ss_cold_rlow sample 5,0.55956,mV,schematic
agc_powerup,ss_cold_rlow sample 6,1.08784,mV,schematic
agc_powerup,ss_cold_rlow sample 7,0.18,mV,schematic
agc_powerup,ss_cold_rlow sample 8,0.28832,mV,schematic
agc_powerup,ss_cold_rlow sample 9,0.2375,mV,schematic
agc_powerup,ss_cold_rlow sample 10,0.31868,mV,schematic
agc_powerup,ss_cold_rlow sample 11,0.75315,mV,schematic
agc_powerup,ss_cold_rlow sample 12,0.21406,mV,schematic
agc_powerup,ss_cold_rlow sample 13,0.36053,mV,schematic
agc_powerup,ss_cold_rlow sample 14,0.42273,mV,schematic
agc_powerup,ss_cold_rlow sample 15,0.31296,mV,schematic
agc_powerup,ss_cold_rlow sample 16,0.24995,mV,schematic
agc_powerup,ss_cold_rlow sample 17,0.30561,mV,schematic
agc_powerup,ss_cold_rlow sample 18,0.15924,mV,schematic
agc_powerup,ss_cold_rlow sample 19,0.11114,mV,schematic
agc_powerup,ss_cold_rlow sample 20,0.31205,mV,schematic
agc_powerup,ss_cold_rlow sample 21,0.30655,mV,schematic
agc_powerup,ss_cold_rlow sample 22,0.73903,mV,schematic
agc_powerup,ss_cold_rlow sample 23,0.31003,mV,schematic
agc_powerup,ss_cold_rlow sample 24,0.41114,mV,schematic
agc_powerup,ss_cold_rlow sample 25,0.42872,mV,schematic
agc_powerup,ss_cold_rlow sample 26,0.44886,mV,schematic
agc_powerup,ss_cold_rlow sample 27,0.91353,mV,schematic
agc_powerup,ss_cold_rlow sample 28,0.62319,mV,schematic
agc_powerup,ss_cold_rlow sample 29,0.73776,mV,schematic
agc_powerup,ss_cold_rlow sample 30,0.35662,mV,schematic
agc_powerup,ff_hot_low sample 1,0.65658,mV,schematic
agc_powerup,ff_hot_low sample 2,0.6817,mV,schematic
agc_powerup,ff_hot_low sample 3,0.64062,mV,schematic
agc_powerup,ff_hot_low sample 4,0.67192,mV,schematic
agc_powerup,ff_hot_low sample 5,0.63694,mV,schematic
agc_powerup,ff_hot_low sample 6,0.74315,mV,schematic
agc_powerup,ff_hot_low sample 7,0.69467,mV,schematic
agc_powerup,ff_hot_low sample 8,0.64869,mV,schematic
agc_powerup,ff_hot_low sample 9,0.66918,mV,schematic
agc_powerup,ff_hot_low sample 10,0.67735,mV,schematic
agc_powerup,ff_hot_low sample 11,0.66843,mV,schematic
agc_powerup,ff_hot_low sample 12,0.71366,mV,schematic
agc_powerup,ff_hot_low sample 13,0.64393,mV,schematic
agc_powerup,ff_hot_low sample 14,0.69738,mV,schematic
agc_powerup,ff_hot_low sample 15,0.67862,mV,schematic
agc_powerup,ff_hot_low sample 16,0.69317,mV,schematic
agc_powerup,ff_hot_low sample 17,0.68383,mV,schematic
agc_powerup,ff_hot_low sample 18,0.66226,mV,schematic
agc_powerup,ff_hot_low sample 19,0.61908,mV,schematic
agc_powerup,ff_hot_low sample 20,0.68882,mV,schematic
agc_powerup,ff_hot_low sample 21,0.70602,mV,schematic
agc_powerup,ff_hot_low sample 22,0.73213,mV,schematic
agc_powerup,ff_hot_low sample 23,0.72303,mV,schematic
agc_powerup,ff_hot_low sample 24,0.70714,mV,schematic
agc_powerup,ff_hot_low sample 25,0.66944,mV,schematic
agc_powerup,ff_hot_low sample 26,0.69058,mV,schematic
agc_powerup,ff_hot_low sample 27,0.7228,mV,schematic
agc_powerup,ff_hot_low sample 28,0.66357,mV,schematic
agc_powerup,ff_hot_low sample 29,0.68482,mV,schematic
agc_powerup,ff_hot_low sample 30,0.69033,mV,schematic
agc_powerup,ff_cold_rhigh sample 1,2.65049,mV,schematic
agc_powerup,ff_cold_rhigh sample 2,2.89145,mV,schematic
agc_powerup,ff_cold_rhigh sample 3,2.54273,mV,schematic
agc_powerup,ff_cold_rhigh sample 4,2.70865,mV,schematic
agc_powerup,ff_cold_rhigh sample 5,2.4781,mV,schematic
agc_powerup,ff_cold_rhigh sample 6,3.34593,mV,schematic
agc_powerup,ff_cold_rhigh sample 7,2.97143,mV,schematic
agc_powerup,ff_cold_rhigh sample 8,2.68206,mV,schematic
agc_powerup,ff_cold_rhigh sample 9,2.76023,mV,schematic
agc_powerup,ff_cold_rhigh sample 10,2.84222,mV,schematic
agc_powerup,ff_cold_rhigh sample 11,2.96118,mV,schematic
agc_powerup,ff_cold_rhigh sample 12,3.01266,mV,schematic
agc_powerup,ff_cold_rhigh sample 13,2.440096,mV,schematic
agc_powerup,ff_cold_rhigh sample 14,2.90046,mV,schematic
agc_powerup,ff_cold_rhigh sample 15,2.85772,mV,schematic
agc_powerup,ff_cold_rhigh sample 16,2.81079,mV,schematic
agc_powerup,ff_cold_rhigh sample 17,2.69498,mV,schematic
agc_powerup,ff_cold_rhigh sample 18,2.573349,mV,schematic
agc_powerup,ff_cold_rhigh sample 19,2.55412,mV,schematic
agc_powerup,ff_cold_rhigh sample 20,2.84483,mV,schematic
agc_powerup,ff_cold_rhigh sample 21,3.01529,mV,schematic
agc_powerup,ff_cold_rhigh sample 22,3.33678,mV,schematic
agc_powerup,ff_cold_rhigh sample 23,3.03097,mV,schematic
agc_powerup,ff_cold_rhigh sample 24,3.03875,mV,schematic
agc_powerup,ff_cold_rhigh sample 25,2.90539,mV,schematic
agc_powerup,ff_cold_rhigh sample 26,2.80806,mV,schematic
agc_powerup,ff_cold_rhigh sample 27,3.00045,mV,schematic
agc_powerup,ff_cold_rhigh sample 28,2.90429,mV,schematic
agc_powerup,ff_cold_rhigh sample 29,2.89227,mV,schematic
agc_powerup,ff_cold_rhigh sample 30,2.79055,mV,schematic
agc_powerup,ss_hot_rlow sample 1,0.45745,mV,schematic
agc_powerup,ss_hot_rlow sample 2,0.45906,mV,schematic
agc_powerup,ss_hot_rlow sample 3,0.42668,mV,schematic
agc_powerup,ss_hot_rlow sample 4,0.4812,mV,schematic
agc_powerup,ss_hot_rlow sample 5,0.44257,mV,schematic
agc_powerup,ss_hot_rlow sample 6,0.51482,mV,schematic
agc_powerup,ss_hot_rlow sample 7,0.47828,mV,schematic
agc_powerup,ss_hot_rlow sample 8,0.43584,mV,schematic
agc_powerup,ss_hot_rlow sample 9,0.45674,mV,schematic
agc_powerup,ss_hot_rlow sample 10,0.46044,mV,schematic
agc_powerup,ss_hot_rlow sample 11,0.45074,mV,schematic
agc_powerup,ss_hot_rlow sample 12,0.46532,mV,schematic
agc_powerup,ss_hot_rlow sample 13,0.45565,mV,schematic
agc_powerup,ss_hot_rlow sample 14,0.4926,mV,schematic
agc_powerup,ss_hot_rlow sample 15,0.45783,mV,schematic
agc_powerup,ss_hot_rlow sample 16,0.48238,mV,schematic
agc_powerup,ss_hot_rlow sample 17,0.46865,mV,schematic
agc_powerup,ss_hot_rlow sample 18,0.45891,mV,schematic
agc_powerup,ss_hot_rlow sample 19,0.39693,mV,schematic
agc_powerup,ss_hot_rlow sample 20,0.46203,mV,schematic
agc_powerup,ss_hot_rlow sample 21,0.4749,mV,schematic
agc_powerup,ss_hot_rlow sample 22,0.49707,mV,schematic
agc_powerup,ss_hot_rlow sample 23,0.48672,mV,schematic
agc_powerup,ss_hot_rlow sample 24,0.49096,mV,schematic
agc_powerup,ss_hot_rlow sample 25,0.44504,mV,schematic
agc_powerup,ss_hot_rlow sample 26,0.4783,mV,schematic
agc_powerup,ss_hot_rlow sample 27,0.52116,mV,schematic
agc_powerup,ss_hot_rlow sample 28,0.45696,mV,schematic
agc_powerup,ss_hot_rlow sample 29,0.4831,mV,schematic
agc_powerup,ss_hot_rlow sample 30,0.48707,mV,schematic
agc_idle,ss_cold_rlow sample 1,65.67505,mV,schematic
agc_idle,ss_cold_rlow sample 2,71.82331,mV,schematic
agc_idle,ss_cold_rlow sample 3,67.32211,mV,schematic
agc_idle,ss_cold_rlow sample 4,61.13845,mV,schematic
agc_idle,ss_cold_rlow sample 5,58.06565,mV,schematic
agc_idle,ss_cold_rlow sample 6,76.35501,mV,schematic
agc_idle,ss_cold_rlow sample 7,77.37091,mV,schematic
agc_idle,ss_cold_rlow sample 8,66.98453,mV,schematic
agc_idle,ss_cold_rlow sample 9,69.53667,mV,schematic
agc_idle,ss_cold_rlow sample 10,69.5369,mV,schematic
agc_idle,ss_cold_rlow sample 11,71.04321,mV,schematic
agc_idle,ss_cold_rlow sample 12,77.61842,mV,schematic
agc_idle,ss_cold_rlow sample 13,60.53893,mV,schematic
agc_idle,ss_cold_rlow sample 14,69.25083,mV,schematic
agc_idle,ss_cold_rlow sample 15,71.92472,mV,schematic
agc_idle,ss_cold_rlow sample 16,66.65977,mV,schematic
agc_idle,ss_cold_rlow sample 17,66.51931,mV,schematic
agc_idle,ss_cold_rlow sample 18,65.80937,mV,schematic
agc_idle,ss_cold_rlow sample 19,72.55457,mV,schematic
agc_idle,ss_cold_rlow sample 20,69.87934,mV,schematic
agc_idle,ss_cold_rlow sample 21,76.22438,mV,schematic
agc_idle,ss_cold_rlow sample 22,77.66463,mV,schematic
agc_idle,ss_cold_rlow sample 23,75.29393,mV,schematic
agc_idle,ss_cold_rlow sample 24,68.8592,mV,schematic
agc_idle,ss_cold_rlow sample 25,72.22211,mV,schematic
agc_idle,ss_cold_rlow sample 26,66.50159,mV,schematic
agc_idle,ss_cold_rlow sample 27,63.33708,mV,schematic
agc_idle,ss_cold_rlow sample 28,66.30173,mV,schematic
agc_idle,ss_cold_rlow sample 29,68.33175,mV,schematic
agc_idle,ss_cold_rlow sample 30,64.1816,mV,schematic
agc_idle,ff_hot_low sample 1,44.98802,mV,schematic
agc_idle,ff_hot_low sample 2,45.84122,mV,schematic
agc_idle,ff_hot_low sample 3,43.01826,mV,schematic
agc_idle,ff_hot_low sample 4,45.00818,mV,schematic
agc_idle,ff_hot_low sample 5,40.15529,mV,schematic
agc_idle,ff_hot_low sample 6,51.35573,mV,schematic
agc_idle,ff_hot_low sample 7,51.99412,mV,schematic
agc_idle,ff_hot_low sample 8,44.48312,mV,schematic
agc_idle,ff_hot_low sample 9,45.86897,mV,schematic
agc_idle,ff_hot_low sample 10,47.55462,mV,schematic
agc_idle,ff_hot_low sample 11,47.92219,mV,schematic
agc_idle,ff_hot_low sample 12,48.94164,mV,schematic
agc_idle,ff_hot_low sample 13,41.62553,mV,schematic
agc_idle,ff_hot_low sample 14,47.93124,mV,schematic
agc_idle,ff_hot_low sample 15,48.02272,mV,schematic
agc_idle,ff_hot_low sample 16,45.94864,mV,schematic
agc_idle,ff_hot_low sample 17,47.95906,mV,schematic
agc_idle,ff_hot_low sample 18,43.14017,mV,schematic
agc_idle,ff_hot_low sample 19,46.33799,mV,schematic
agc_idle,ff_hot_low sample 20,45.85501,mV,schematic
agc_idle,ff_hot_low sample 21,49.73516,mV,schematic
agc_idle,ff_hot_low sample 22,50.12991,mV,schematic
agc_idle,ff_hot_low sample 23,48.15311,mV,schematic
agc_idle,ff_hot_low sample 24,47.05771,mV,schematic
agc_idle,ff_hot_low sample 25,46.81871,mV,schematic
agc_idle,ff_hot_low sample 26,45.20819,mV,schematic
agc_idle,ff_hot_low sample 27,45.72896,mV,schematic
agc_idle,ff_hot_low sample 28,47.03011,mV,schematic
agc_idle,ff_hot_low sample 29,46.31308,mV,schematic
agc_idle,ff_hot_low sample 30,44.82137,mV,schematic
agc_idle,ff_cold_rhigh sample 1,11.02874,mV,schematic
agc_idle,ff_cold_rhigh sample 2,11.54215,mV,schematic
agc_idle,ff_cold_rhigh sample 3,10.31704,mV,schematic
agc_idle,ff_cold_rhigh sample 4,11.13244,mV,schematic
agc_idle,ff_cold_rhigh sample 5,8.51051,mV,schematic
agc_idle,ff_cold_rhigh sample 6,14.43112,mV,schematic
agc_idle,ff_cold_rhigh sample 7,15.06367,mV,schematic
agc_idle,ff_cold_rhigh sample 8,10.95848,mV,schematic
agc_idle,ff_cold_rhigh sample 9,11.34973,mV,schematic
agc_idle,ff_cold_rhigh sample 10,12.45008,mV,schematic
agc_idle,ff_cold_rhigh sample 11,12.37563,mV,schematic
agc_idle,ff_cold_rhigh sample 12,13.18977,mV,schematic
agc_idle,ff_cold_rhigh sample 13,8.799014,mV,schematic
agc_idle,ff_cold_rhigh sample 14,12.3815,mV,schematic
agc_idle,ff_cold_rhigh sample 15,12.30998,mV,schematic
agc_idle,ff_cold_rhigh sample 16,11.33773,mV,schematic
agc_idle,ff_cold_rhigh sample 17,12.24564,mV,schematic
agc_idle,ff_cold_rhigh sample 18,9.903731,mV,schematic
agc_idle,ff_cold_rhigh sample 19,11.88569,mV,schematic
agc_idle,ff_cold_rhigh sample 20,11.57866,mV,schematic
agc_idle,ff_cold_rhigh sample 21,13.51497,mV,schematic
agc_idle,ff_cold_rhigh sample 22,13.83892,mV,schematic
agc_idle,ff_cold_rhigh sample 23,12.45371,mV,schematic
agc_idle,ff_cold_rhigh sample 24,12.32205,mV,schematic
agc_idle,ff_cold_rhigh sample 25,11.90565,mV,schematic
agc_idle,ff_cold_rhigh sample 26,10.93926,mV,schematic
agc_idle,ff_cold_rhigh sample 27,11.28313,mV,schematic
agc_idle,ff_cold_rhigh sample 28,12.35734,mV,schematic
agc_idle,ff_cold_rhigh sample 29,11.27074,mV,schematic
agc_idle,ff_cold_rhigh sample 30,10.72868,mV,schematic
agc_idle,ss_hot_rlow sample 1,48.46921,mV,schematic
agc_idle,ss_hot_rlow sample 2,50.34177,mV,schematic
agc_idle,ss_hot_rlow sample 3,47.44961,mV,schematic
agc_idle,ss_hot_rlow sample 4,47.40491,mV,schematic
agc_idle,ss_hot_rlow sample 5,43.42138,mV,schematic
agc_idle,ss_hot_rlow sample 6,55.27564,mV,schematic
agc_idle,ss_hot_rlow sample 7,55.7367,mV,schematic
agc_idle,ss_hot_rlow sample 8,48.73179,mV,schematic
agc_idle,ss_hot_rlow sample 9,49.63375,mV,schematic
agc_idle,ss_hot_rlow sample 10,50.95508,mV,schematic
agc_idle,ss_hot_rlow sample 11,51.89876,mV,schematic
agc_idle,ss_hot_rlow sample 12,54.09089,mV,schematic
agc_idle,ss_hot_rlow sample 13,45.32994,mV,schematic
agc_idle,ss_hot_rlow sample 14,51.2028,mV,schematic
agc_idle,ss_hot_rlow sample 15,52.06386,mV,schematic
agc_idle,ss_hot_rlow sample 16,49.45222,mV,schematic
agc_idle,ss_hot_rlow sample 17,50.88886,mV,schematic
agc_idle,ss_hot_rlow sample 18,46.93626,mV,schematic
agc_idle,ss_hot_rlow sample 19,51.63805,mV,schematic
agc_idle,ss_hot_rlow sample 20,49.91081,mV,schematic
agc_idle,ss_hot_rlow sample 21,54.22557,mV,schematic
agc_idle,ss_hot_rlow sample 22,54.61085,mV,schematic
agc_idle,ss_hot_rlow sample 23,52.29042,mV,schematic
agc_idle,ss_hot_rlow sample 24,50.71504,mV,schematic
agc_idle,ss_hot_rlow sample 25,51.37357,mV,schematic
agc_idle,ss_hot_rlow sample 26,48.56722,mV,schematic
agc_idle,ss_hot_rlow sample 27,48.50871,mV,schematic
agc_idle,ss_hot_rlow sample 28,49.95584,mV,schematic
agc_idle,ss_hot_rlow sample 29,50.08022,mV,schematic
agc_idle,ss_hot_rlow sample 30,47.99773,mV,schematic
pm,ss_cold_rlow,47.2867,deg,schematic
pm,ff_hot_low,56.8764,deg,schematic
pm,ff_cold_rhigh,52.7406,deg,schematic
pm,ss_hot_rlow,48.6489,deg,schematic
loop_gain_ratio,ss_cold_rlow,3.44218,x idle,schematic
loop_gain_ratio,ff_hot_low,3.52789,x idle,schematic
loop_gain_ratio,ff_cold_rhigh,3.28553,x idle,schematic
loop_gain_ratio,ss_hot_rlow,3.50258,x idle,schematic
input_headroom,ss_cold_rlow,172.6288021,mV,schematic
input_headroom,ss_cold_rlow,168.52897141,mV,schematic
input_headroom,ss_cold_rlow,164.37601982,mV,schematic
input_headroom,ss_cold_rlow,160.1494471,mV,schematic
input_headroom,ss_cold_rlow,157.9996409,mV,schematic
input_headroom,ss_cold_rlow,155.82123032,mV,schematic
input_headroom,ss_cold_rlow,153.60733579,mV,schematic
input_headroom,ss_cold_rlow,151.35182466,mV,schematic
input_headroom,ss_cold_rlow,149.04626295,mV,schematic
input_headroom,ss_cold_rlow,146.68001711,mV,schematic
input_headroom,ss_cold_rlow,144.90639093,mV,schematic
input_headroom,ss_cold_rlow,143.77818772,mV,schematic
input_headroom,ss_cold_rlow,142.72820384,mV,schematic
input_headroom,ss_cold_rlow,141.74308955,mV,schematic
input_headroom,ss_cold_rlow,139.92874616,mV,schematic
input_headroom,ss_cold_rlow,137.49012944,mV,schematic
input_headroom,ss_cold_rlow,135.27149403,mV,schematic
input_headroom,ss_cold_rlow,132.51958033,mV,schematic
input_headroom,ss_cold_rlow,129.27738853,mV,schematic
input_headroom,ss_cold_rlow,125.55594366,mV,schematic
input_headroom,ss_cold_rlow,121.35761006,mV,schematic
input_headroom,ss_cold_rlow,115.52921927,mV,schematic
input_headroom,ss_cold_rlow,104.25809157,mV,schematic
input_headroom,ss_cold_rlow,88.000126261,mV,schematic
input_headroom,ff_hot_low,172.28518217,mV,schematic
input_headroom,ff_hot_low,163.68731033,mV,schematic
input_headroom,ff_hot_low,154.76492238,mV,schematic
input_headroom,ff_hot_low,145.36401466,mV,schematic
input_headroom,ff_hot_low,140.41546515,mV,schematic
input_headroom,ff_hot_low,135.30277427,mV,schematic
input_headroom,ff_hot_low,130.21647478,mV,schematic
input_headroom,ff_hot_low,125.79591173,mV,schematic
input_headroom,ff_hot_low,122.78190999,mV,schematic
input_headroom,ff_hot_low,120.94642358,mV,schematic
input_headroom,ff_hot_low,118.75747769,mV,schematic
input_headroom,ff_hot_low,117.25311851,mV,schematic
input_headroom,ff_hot_low,116.00418132,mV,schematic
input_headroom,ff_hot_low,114.88994558,mV,schematic
input_headroom,ff_hot_low,112.8911384,mV,schematic
input_headroom,ff_hot_low,110.22418197,mV,schematic
input_headroom,ff_hot_low,107.78353219,mV,schematic
input_headroom,ff_hot_low,104.72750707,mV,schematic
input_headroom,ff_hot_low,101.09383779,mV,schematic
input_headroom,ff_hot_low,96.886441858,mV,schematic
input_headroom,ff_hot_low,92.101228919,mV,schematic
input_headroom,ff_hot_low,85.399364388,mV,schematic
input_headroom,ff_hot_low,72.250667762,mV,schematic
input_headroom,ff_hot_low,52.84506338,mV,schematic
input_headroom,ff_cold_rhigh,180.39103774,mV,schematic
input_headroom,ff_cold_rhigh,171.95272936,mV,schematic
input_headroom,ff_cold_rhigh,163.10513144,mV,schematic
input_headroom,ff_cold_rhigh,153.83013766,mV,schematic
input_headroom,ff_cold_rhigh,149.02219059,mV,schematic
input_headroom,ff_cold_rhigh,144.60182375,mV,schematic
input_headroom,ff_cold_rhigh,143.70610737,mV,schematic
input_headroom,ff_cold_rhigh,142.89577112,mV,schematic
input_headroom,ff_cold_rhigh,142.12942732,mV,schematic
input_headroom,ff_cold_rhigh,141.3994807,mV,schematic
input_headroom,ff_cold_rhigh,140.03722921,mV,schematic
input_headroom,ff_cold_rhigh,138.78653024,mV,schematic
input_headroom,ff_cold_rhigh,137.63116812,mV,schematic
input_headroom,ff_cold_rhigh,136.5565678,mV,schematic
input_headroom,ff_cold_rhigh,134.60038645,mV,schematic
input_headroom,ff_cold_rhigh,132.01289843,mV,schematic
input_headroom,ff_cold_rhigh,129.69852915,mV,schematic
input_headroom,ff_cold_rhigh,126.87004443,mV,schematic
input_headroom,ff_cold_rhigh,123.58637102,mV,schematic
input_headroom,ff_cold_rhigh,119.86204781,mV,schematic
input_headroom,ff_cold_rhigh,115.69945044,mV,schematic
input_headroom,ff_cold_rhigh,109.96986645,mV,schematic
input_headroom,ff_cold_rhigh,99.000065442,mV,schematic
input_headroom,ff_cold_rhigh,83.383022695,mV,schematic
input_headroom,ss_hot_rlow,182.20729592,mV,schematic
input_headroom,ss_hot_rlow,176.79634044,mV,schematic
input_headroom,ss_hot_rlow,171.06856443,mV,schematic
input_headroom,ss_hot_rlow,164.85913703,mV,schematic
input_headroom,ss_hot_rlow,161.49074762,mV,schematic
input_headroom,ss_hot_rlow,157.88302117,mV,schematic
input_headroom,ss_hot_rlow,153.96557788,mV,schematic
input_headroom,ss_hot_rlow,149.65093781,mV,schematic
input_headroom,ss_hot_rlow,144.88192445,mV,schematic
input_headroom,ss_hot_rlow,141.43346153,mV,schematic
input_headroom,ss_hot_rlow,139.95382305,mV,schematic
input_headroom,ss_hot_rlow,138.74981621,mV,schematic
input_headroom,ss_hot_rlow,137.64262764,mV,schematic
input_headroom,ss_hot_rlow,136.60344619,mV,schematic
input_headroom,ss_hot_rlow,134.67350967,mV,schematic
input_headroom,ss_hot_rlow,132.01761757,mV,schematic
input_headroom,ss_hot_rlow,129.53523558,mV,schematic
input_headroom,ss_hot_rlow,126.38412022,mV,schematic
input_headroom,ss_hot_rlow,122.59492968,mV,schematic
input_headroom,ss_hot_rlow,118.17794312,mV,schematic
input_headroom,ss_hot_rlow,113.13256408,mV,schematic
input_headroom,ss_hot_rlow,106.04751253,mV,schematic
input_headroom,ss_hot_rlow,92.108642825,mV,schematic
input_headroom,ss_hot_rlow,71.486738147,mV,schematic
li_eye,ss_cold_rlow,90.6047,mV,schematic
li_eye,ff_hot_low,77.8476,mV,schematic
li_eye,ff_cold_rhigh,211.625,mV,schematic
li_eye,ss_hot_rlow,77.822,mV,schematic
startup,ss_cold_rlow,1.480274,us,schematic
startup,ff_hot_low,0.098145,us,schematic
startup,ff_cold_rhigh,0.427483,us,schematic
startup,ss_hot_rlow,0.201896,us,schematic
```
