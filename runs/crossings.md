# Record of `make crossings`

Exit status 0 after 229 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
PASS  lock         1 of 1 items passed, 0 s
        pass files: 0 of 1 locked files are missing or changed
        note: this configuration includes no locked *.limits.toml, so its limits are its own
        pass zt: 70.90398 dBohm (at least 70) at ss_cold_rlow; 4 values from 70.904 to 73.832
        pass bw: 546.5107 MHz (at least 300) at ff_hot_low; 4 values from 546.51 to 752.12
        pass noise: 87.63547 nA rms (at most 100) at ss_hot_rlow; 4 values from 57.945 to 87.635
        pass test_read: 4.000433 % (at least -5, at most 5) at ss_cold_rlow, 3sigma of 30 samples; 8 values from -1.5228 to 4.0004
        pass test_agc_idle: 0.4677743 mV (at most 10) at ff_hot_low sample 6; 120 values from 0.021925 to 0.46777
        pass agc_settle: 0.450948 us (at most 2) at ff_cold_rhigh; 4 values from 0.25454 to 0.45095
        pass agc_overshoot: 2.48405 % (at most 10) at ff_cold_rhigh; 4 values from 0.054266 to 2.484
        pass agc_thd: 1.84545 % (at most 5) at ff_hot_low; 4 values from 0.46106 to 1.8455
        pass agc_headroom: 506.839 mV (at least 200) at ss_hot_rlow; 4 values from 506.84 to 994.02
        pass agc_in_headroom: 288.7403 mV (at least 0) at ss_hot_rlow; 4 values from 288.74 to 718.88
        pass agc_onset: 39.72576 uA (at least 30) at ff_cold_rhigh; 4 values from 39.726 to 61.937
        pass agc_onset_margin: 12.18318 uA (at least 0) at ff_hot_low; 4 values from 12.183 to 73.73
        pass agc_powerup: 3.38068 mV (at most 20) at ff_cold_rhigh sample 6; 120 values from 0.09958 to 3.3807
        pass agc_idle: 77.66386 mV (at most 100) at ss_cold_rlow sample 22; 120 values from 8.5105 to 77.664
        pass pm: 48.4258 deg (at least 45) at ss_cold_rlow; 4 values from 48.426 to 58.153
        fail loop_gain_ratio: 2.60125 x idle (at most 1) at ss_cold_rlow; 4 values from 1.9563 to 2.6012, 4 outside [open: unmet, 1.96 to 2.60 x idle at the crossings with VCTL held (3.29 to 3.53 free), for the same cause as preamp:spec:loop_gain_ratio]
        pass input_headroom: 52.84506 mV (at least 50) at ff_hot_low; 96 values from 52.845 to 182.21
        pass li_eye: 76.9053 mV (at least 40) at ss_hot_rlow; 4 values from 76.905 to 209.63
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
| mid-band transimpedance (\|Z_t\| at 10 MHz) at the buffer output, AGC idle | at least 70 | 70.904 | dBohm | ss_cold_rlow | 70.904 | 73.832 | met on the schematic |
| -3 dB bandwidth, AGC idle | at least 300 | 546.51 | MHz | ff_hot_low | 546.51 | 752.12 | met on the schematic |
| output noise from .noise, integrated 1 to 450 MHz, divided by the mid-band transimpedance | at most 100 | 87.635 | nA rms | ss_hot_rlow | 57.945 | 87.635 | met on the schematic |
| transimpedance read through test mode against the AC mid-band value of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 4.0004 | % | ss_cold_rlow, 3sigma of 30 samples | -1.5228 | 4.0004 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.46777 | mV | ff_hot_low sample 6 | 0.021925 | 0.46777 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: control voltage within 2% of its final value | at most 2 | 0.45095 | us | ff_cold_rhigh | 0.25454 | 0.45095 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: control voltage overshoot | at most 10 | 2.484 | % | ff_cold_rhigh | 0.054266 | 2.484 | met on the schematic |
| THD at the buffer output once the AGC has settled on 2 mA pp at 100 MHz | at most 5 | 1.8455 | % | ff_hot_low | 0.46106 | 1.8455 | met on the schematic |
| 2 mA pp, 100 MHz input: final VCTL below the integrator's ceiling | at least 200 | 506.84 | mV | ss_hot_rlow | 506.84 | 994.02 | met on the schematic |
| 2 mA pp, 100 MHz input from idle: VDD less the highest V(IN) while the AGC acquires | at least 0 | 288.74 | mV | ss_hot_rlow | 288.74 | 718.88 | met on the schematic |
| DC photocurrent at which DET falls to REF with the AGC held | at least 30 | 39.726 | uA | ff_cold_rhigh | 39.726 | 61.937 | met on the schematic |
| DC photocurrent at which the full-gain TIA's gain to OUT has fallen by 10%, less the AGC onset | at least 0 | 12.183 | uA | ff_hot_low | 12.183 | 73.73 | met on the schematic |
| 1 us supply ramp, no light: VCTL before the eye window above its idle level | at most 20 | 3.3807 | mV | ff_cold_rhigh sample 6 | 0.09958 | 3.3807 | met on the schematic |
| no light, AGC free, 8 us after a 1 us supply ramp: VCTL at rest near its floor, which holds the native shunts off (their sources sit at 0.7 to 0.9 V) | at most 100 | 77.664 | mV | ss_cold_rlow sample 22 | 8.5105 | 77.664 | met on the schematic |
| TIA loop phase margin, least over the whole AGC control range | at least 45 | 48.426 | deg | ss_cold_rlow | 48.426 | 58.153 | met on the schematic |
| largest low-frequency (1 MHz) TIA loop gain over 27 DC-light states from idle to 3 mA, over its idle value, with VCTL held at each state's settled value so that the AGC loop is not read: the stage's gain falls as the effective feedback resistance falls | at most 1 | 2.6012 | x idle | ss_cold_rlow | 1.9563 | 2.6012 | missed on the schematic |
| input device's Vds less its Vdsat at every DC-light state from idle to 1 mA, the mean of the 2 mA pp overload | at least 50 | 52.845 | mV | ff_hot_low | 52.845 | 182.21 | met on the schematic |
| PRBS7 at 20 uA pp from the mean photocurrent: eye at the limiting amplifier's differential output, opening about zero | at least 40 | 76.905 | mV | ss_hot_rlow | 76.905 | 209.63 | met on the schematic |
| bias start-up from supply ramps of 1 us and 100 us: worst time from the end of the ramp to the bias current within 2% of final | at most 5 | 1.4803 | us | ss_cold_rlow | 0.098145 | 1.4803 | met on the schematic |

## values.csv

```
row,where,value,unit,netlist
zt,ss_cold_rlow,70.90398,dBohm,schematic
zt,ff_hot_low,71.46273,dBohm,schematic
zt,ff_cold_rhigh,73.83151,dBohm,schematic
zt,ss_hot_rlow,71.35598,dBohm,schematic
bw,ss_cold_rlow,752.1231,MHz,schematic
bw,ff_hot_low,546.5107,MHz,schematic
bw,ff_cold_rhigh,577.0994,MHz,schematic
bw,ss_hot_rlow,663.4636,MHz,schematic
noise,ss_cold_rlow,68.31108106,nA rms,schematic
noise,ff_hot_low,87.613963081,nA rms,schematic
noise,ff_cold_rhigh,57.94453295,nA rms,schematic
noise,ss_hot_rlow,87.635470196,nA rms,schematic
test_read,"ss_cold_rlow, 3sigma of 30 samples",-1.1334196218872543,%,schematic
test_read,"ss_cold_rlow, 3sigma of 30 samples",4.000432620081921,%,schematic
test_read,"ff_hot_low, 3sigma of 30 samples",-1.250315100514701,%,schematic
test_read,"ff_hot_low, 3sigma of 30 samples",2.2804463711738343,%,schematic
test_read,"ff_cold_rhigh, 3sigma of 30 samples",-1.522819096625618,%,schematic
test_read,"ff_cold_rhigh, 3sigma of 30 samples",2.5978284717225515,%,schematic
test_read,"ss_hot_rlow, 3sigma of 30 samples",-1.1195971332620607,%,schematic
test_read,"ss_hot_rlow, 3sigma of 30 samples",2.8522422705713937,%,schematic
test_agc_idle,ss_cold_rlow sample 1,0.026460938581,mV,schematic
test_agc_idle,ss_cold_rlow sample 2,0.021924572852,mV,schematic
test_agc_idle,ss_cold_rlow sample 3,0.022702551783,mV,schematic
test_agc_idle,ss_cold_rlow sample 4,0.030763488571,mV,schematic
test_agc_idle,ss_cold_rlow sample 5,0.027960299528,mV,schematic
test_agc_idle,ss_cold_rlow sample 6,0.026453510182,mV,schematic
test_agc_idle,ss_cold_rlow sample 7,0.027791142769,mV,schematic
test_agc_idle,ss_cold_rlow sample 8,0.024678244441,mV,schematic
test_agc_idle,ss_cold_rlow sample 9,0.025365195225,mV,schematic
test_agc_idle,ss_cold_rlow sample 10,0.02675396684,mV,schematic
test_agc_idle,ss_cold_rlow sample 11,0.024476484218,mV,schematic
test_agc_idle,ss_cold_rlow sample 12,0.022277086946,mV,schematic
test_agc_idle,ss_cold_rlow sample 13,0.026609002101,mV,schematic
test_agc_idle,ss_cold_rlow sample 14,0.028341583019,mV,schematic
test_agc_idle,ss_cold_rlow sample 15,0.025199328475,mV,schematic
test_agc_idle,ss_cold_rlow sample 16,0.026538804658,mV,schematic
test_agc_idle,ss_cold_rlow sample 17,0.030355603579,mV,schematic
test_agc_idle,ss_cold_rlow sample 18,0.025004625121,mV,schematic
test_agc_idle,ss_cold_rlow sample 19,0.022009867881,mV,schematic
test_agc_idle,ss_cold_rlow sample 20,0.022529703389,mV,schematic
test_agc_idle,ss_cold_rlow sample 21,0.024859548113,mV,schematic
test_agc_idle,ss_cold_rlow sample 22,0.022452892773,mV,schematic
test_agc_idle,ss_cold_rlow sample 23,0.023283246567,mV,schematic
test_agc_idle,ss_cold_rlow sample 24,0.025325436423,mV,schematic
test_agc_idle,ss_cold_rlow sample 25,0.02323755262,mV,schematic
test_agc_idle,ss_cold_rlow sample 26,0.026126766528,mV,schematic
test_agc_idle,ss_cold_rlow sample 27,0.029806119139,mV,schematic
test_agc_idle,ss_cold_rlow sample 28,0.027790876016,mV,schematic
test_agc_idle,ss_cold_rlow sample 29,0.025443995281,mV,schematic
test_agc_idle,ss_cold_rlow sample 30,0.027953048093,mV,schematic
test_agc_idle,ff_hot_low sample 1,0.44850140381,mV,schematic
test_agc_idle,ff_hot_low sample 2,0.45392827826,mV,schematic
test_agc_idle,ff_hot_low sample 3,0.44863941682,mV,schematic
test_agc_idle,ff_hot_low sample 4,0.45890834354,mV,schematic
test_agc_idle,ff_hot_low sample 5,0.4463604485,mV,schematic
test_agc_idle,ff_hot_low sample 6,0.46777434261,mV,schematic
test_agc_idle,ff_hot_low sample 7,0.46657451892,mV,schematic
test_agc_idle,ff_hot_low sample 8,0.44902514828,mV,schematic
test_agc_idle,ff_hot_low sample 9,0.46346795049,mV,schematic
test_agc_idle,ff_hot_low sample 10,0.45927475906,mV,schematic
test_agc_idle,ff_hot_low sample 11,0.46233021054,mV,schematic
test_agc_idle,ff_hot_low sample 12,0.45716453022,mV,schematic
test_agc_idle,ff_hot_low sample 13,0.44173360975,mV,schematic
test_agc_idle,ff_hot_low sample 14,0.45839046171,mV,schematic
test_agc_idle,ff_hot_low sample 15,0.46115802989,mV,schematic
test_agc_idle,ff_hot_low sample 16,0.46064884812,mV,schematic
test_agc_idle,ff_hot_low sample 17,0.46429734776,mV,schematic
test_agc_idle,ff_hot_low sample 18,0.44402661055,mV,schematic
test_agc_idle,ff_hot_low sample 19,0.44923172011,mV,schematic
test_agc_idle,ff_hot_low sample 20,0.44176298392,mV,schematic
test_agc_idle,ff_hot_low sample 21,0.46772019645,mV,schematic
test_agc_idle,ff_hot_low sample 22,0.45783894895,mV,schematic
test_agc_idle,ff_hot_low sample 23,0.45404563293,mV,schematic
test_agc_idle,ff_hot_low sample 24,0.45031098191,mV,schematic
test_agc_idle,ff_hot_low sample 25,0.45823483061,mV,schematic
test_agc_idle,ff_hot_low sample 26,0.45221009237,mV,schematic
test_agc_idle,ff_hot_low sample 27,0.45213045901,mV,schematic
test_agc_idle,ff_hot_low sample 28,0.46523276398,mV,schematic
test_agc_idle,ff_hot_low sample 29,0.45345532172,mV,schematic
test_agc_idle,ff_hot_low sample 30,0.46502628395,mV,schematic
test_agc_idle,ff_cold_rhigh sample 1,0.27014811225,mV,schematic
test_agc_idle,ff_cold_rhigh sample 2,0.27448117843,mV,schematic
test_agc_idle,ff_cold_rhigh sample 3,0.26949348892,mV,schematic
test_agc_idle,ff_cold_rhigh sample 4,0.27900034648,mV,schematic
test_agc_idle,ff_cold_rhigh sample 5,0.25155410669,mV,schematic
test_agc_idle,ff_cold_rhigh sample 6,0.29921476724,mV,schematic
test_agc_idle,ff_cold_rhigh sample 7,0.30126230771,mV,schematic
test_agc_idle,ff_cold_rhigh sample 8,0.27366727817,mV,schematic
test_agc_idle,ff_cold_rhigh sample 9,0.28018023959,mV,schematic
test_agc_idle,ff_cold_rhigh sample 10,0.2877766087,mV,schematic
test_agc_idle,ff_cold_rhigh sample 11,0.28521465081,mV,schematic
test_agc_idle,ff_cold_rhigh sample 12,0.28927267933,mV,schematic
test_agc_idle,ff_cold_rhigh sample 13,0.24840092201,mV,schematic
test_agc_idle,ff_cold_rhigh sample 14,0.28229176425,mV,schematic
test_agc_idle,ff_cold_rhigh sample 15,0.28298725948,mV,schematic
test_agc_idle,ff_cold_rhigh sample 16,0.27897674158,mV,schematic
test_agc_idle,ff_cold_rhigh sample 17,0.28570604685,mV,schematic
test_agc_idle,ff_cold_rhigh sample 18,0.25855876485,mV,schematic
test_agc_idle,ff_cold_rhigh sample 19,0.28078682084,mV,schematic
test_agc_idle,ff_cold_rhigh sample 20,0.26993233732,mV,schematic
test_agc_idle,ff_cold_rhigh sample 21,0.29740607661,mV,schematic
test_agc_idle,ff_cold_rhigh sample 22,0.29085414093,mV,schematic
test_agc_idle,ff_cold_rhigh sample 23,0.27680433808,mV,schematic
test_agc_idle,ff_cold_rhigh sample 24,0.28111112995,mV,schematic
test_agc_idle,ff_cold_rhigh sample 25,0.28260841751,mV,schematic
test_agc_idle,ff_cold_rhigh sample 26,0.26874705666,mV,schematic
test_agc_idle,ff_cold_rhigh sample 27,0.27393643218,mV,schematic
test_agc_idle,ff_cold_rhigh sample 28,0.28935976959,mV,schematic
test_agc_idle,ff_cold_rhigh sample 29,0.27045975965,mV,schematic
test_agc_idle,ff_cold_rhigh sample 30,0.27615013882,mV,schematic
test_agc_idle,ss_hot_rlow sample 1,0.39924592254,mV,schematic
test_agc_idle,ss_hot_rlow sample 2,0.38950529317,mV,schematic
test_agc_idle,ss_hot_rlow sample 3,0.38015504421,mV,schematic
test_agc_idle,ss_hot_rlow sample 4,0.4206253673,mV,schematic
test_agc_idle,ss_hot_rlow sample 5,0.39892367093,mV,schematic
test_agc_idle,ss_hot_rlow sample 6,0.41022958158,mV,schematic
test_agc_idle,ss_hot_rlow sample 7,0.41703838859,mV,schematic
test_agc_idle,ss_hot_rlow sample 8,0.38676436722,mV,schematic
test_agc_idle,ss_hot_rlow sample 9,0.40592809507,mV,schematic
test_agc_idle,ss_hot_rlow sample 10,0.40482636231,mV,schematic
test_agc_idle,ss_hot_rlow sample 11,0.39845419427,mV,schematic
test_agc_idle,ss_hot_rlow sample 12,0.38368447077,mV,schematic
test_agc_idle,ss_hot_rlow sample 13,0.39636145469,mV,schematic
test_agc_idle,ss_hot_rlow sample 14,0.41335027838,mV,schematic
test_agc_idle,ss_hot_rlow sample 15,0.39902045509,mV,schematic
test_agc_idle,ss_hot_rlow sample 16,0.41327282347,mV,schematic
test_agc_idle,ss_hot_rlow sample 17,0.41852256365,mV,schematic
test_agc_idle,ss_hot_rlow sample 18,0.39502667146,mV,schematic
test_agc_idle,ss_hot_rlow sample 19,0.37192361524,mV,schematic
test_agc_idle,ss_hot_rlow sample 20,0.3799392505,mV,schematic
test_agc_idle,ss_hot_rlow sample 21,0.40159309579,mV,schematic
test_agc_idle,ss_hot_rlow sample 22,0.39241010336,mV,schematic
test_agc_idle,ss_hot_rlow sample 23,0.3965551133,mV,schematic
test_agc_idle,ss_hot_rlow sample 24,0.39445432057,mV,schematic
test_agc_idle,ss_hot_rlow sample 25,0.39032445108,mV,schematic
test_agc_idle,ss_hot_rlow sample 26,0.40164993846,mV,schematic
test_agc_idle,ss_hot_rlow sample 27,0.41444986603,mV,schematic
test_agc_idle,ss_hot_rlow sample 28,0.41103644719,mV,schematic
test_agc_idle,ss_hot_rlow sample 29,0.39857399482,mV,schematic
test_agc_idle,ss_hot_rlow sample 30,0.41813150799,mV,schematic
agc_settle,ss_cold_rlow,0.254544,us,schematic
agc_settle,ff_hot_low,0.366263,us,schematic
agc_settle,ff_cold_rhigh,0.450948,us,schematic
agc_settle,ss_hot_rlow,0.347001,us,schematic
agc_overshoot,ss_cold_rlow,0.791675,%,schematic
agc_overshoot,ff_hot_low,0.0604194,%,schematic
agc_overshoot,ff_cold_rhigh,2.48405,%,schematic
agc_overshoot,ss_hot_rlow,0.0542659,%,schematic
agc_thd,ss_cold_rlow,0.461057,%,schematic
agc_thd,ff_hot_low,1.84545,%,schematic
agc_thd,ff_cold_rhigh,1.78088,%,schematic
agc_thd,ss_hot_rlow,1.10908,%,schematic
agc_headroom,ss_cold_rlow,619.774,mV,schematic
agc_headroom,ff_hot_low,747.8191,mV,schematic
agc_headroom,ff_cold_rhigh,994.018,mV,schematic
agc_headroom,ss_hot_rlow,506.839,mV,schematic
agc_in_headroom,ss_cold_rlow,377.7316,mV,schematic
agc_in_headroom,ff_hot_low,461.1866,mV,schematic
agc_in_headroom,ff_cold_rhigh,718.8826,mV,schematic
agc_in_headroom,ss_hot_rlow,288.7403,mV,schematic
agc_onset,ss_cold_rlow,61.93742,uA,schematic
agc_onset,ff_hot_low,52.27897,uA,schematic
agc_onset,ff_cold_rhigh,39.72576,uA,schematic
agc_onset,ss_hot_rlow,58.45963,uA,schematic
agc_onset_margin,ss_cold_rlow,73.73008,uA,schematic
agc_onset_margin,ff_hot_low,12.18318,uA,schematic
agc_onset_margin,ff_cold_rhigh,38.66229,uA,schematic
agc_onset_margin,ss_hot_rlow,36.99488,uA,schematic
agc_powerup,ss_cold_rlow sample 1,0.22869,mV,schematic
agc_powerup,ss_cold_rlow sample 2,0.2799,mV,schematic
agc_powerup,ss_cold_rlow sample 3,0.09958,mV,schematic
agc_powerup,ss_cold_rlow sample 4,0.48684,mV,schematic
agc_powerup,ss_cold_rlow sample 5,0.56608,mV,schematic
agc_powerup,ss_cold_rlow sample 6,1.07379,mV,schematic
agc_powerup,ss_cold_rlow sample 7,0.17994,mV,schematic
agc_powerup,ss_cold_rlow sample 8,0.28573,mV,schematic
agc_powerup,ss_cold_rlow sample 9,0.24224,mV,schematic
agc_powerup,ss_cold_rlow sample 10,0.31359,mV,schematic
agc_powerup,ss_cold_rlow sample 11,0.75675,mV,schematic
agc_powerup,ss_cold_rlow sample 12,0.20907,mV,schematic
agc_powerup,ss_cold_rlow sample 13,0.35899,mV,schematic
agc_powerup,ss_cold_rlow sample 14,0.43151,mV,schematic
agc_powerup,ss_cold_rlow sample 15,0.31463,mV,schematic
agc_powerup,ss_cold_rlow sample 16,0.25574,mV,schematic
agc_powerup,ss_cold_rlow sample 17,0.30491,mV,schematic
agc_powerup,ss_cold_rlow sample 18,0.15638,mV,schematic
agc_powerup,ss_cold_rlow sample 19,0.11212,mV,schematic
agc_powerup,ss_cold_rlow sample 20,0.31563,mV,schematic
agc_powerup,ss_cold_rlow sample 21,0.30329,mV,schematic
agc_powerup,ss_cold_rlow sample 22,0.75043,mV,schematic
agc_powerup,ss_cold_rlow sample 23,0.30882,mV,schematic
agc_powerup,ss_cold_rlow sample 24,0.40131,mV,schematic
agc_powerup,ss_cold_rlow sample 25,0.43088,mV,schematic
agc_powerup,ss_cold_rlow sample 26,0.45826,mV,schematic
agc_powerup,ss_cold_rlow sample 27,0.92032,mV,schematic
agc_powerup,ss_cold_rlow sample 28,0.61778,mV,schematic
agc_powerup,ss_cold_rlow sample 29,0.72271,mV,schematic
agc_powerup,ss_cold_rlow sample 30,0.35082,mV,schematic
agc_powerup,ff_hot_low sample 1,0.65717,mV,schematic
agc_powerup,ff_hot_low sample 2,0.68142,mV,schematic
agc_powerup,ff_hot_low sample 3,0.64718,mV,schematic
agc_powerup,ff_hot_low sample 4,0.67612,mV,schematic
agc_powerup,ff_hot_low sample 5,0.63542,mV,schematic
agc_powerup,ff_hot_low sample 6,0.74992,mV,schematic
agc_powerup,ff_hot_low sample 7,0.69021,mV,schematic
agc_powerup,ff_hot_low sample 8,0.64334,mV,schematic
agc_powerup,ff_hot_low sample 9,0.6678,mV,schematic
agc_powerup,ff_hot_low sample 10,0.67239,mV,schematic
agc_powerup,ff_hot_low sample 11,0.66446,mV,schematic
agc_powerup,ff_hot_low sample 12,0.70743,mV,schematic
agc_powerup,ff_hot_low sample 13,0.6423,mV,schematic
agc_powerup,ff_hot_low sample 14,0.69826,mV,schematic
agc_powerup,ff_hot_low sample 15,0.67909,mV,schematic
agc_powerup,ff_hot_low sample 16,0.69213,mV,schematic
agc_powerup,ff_hot_low sample 17,0.68543,mV,schematic
agc_powerup,ff_hot_low sample 18,0.66406,mV,schematic
agc_powerup,ff_hot_low sample 19,0.62247,mV,schematic
agc_powerup,ff_hot_low sample 20,0.68108,mV,schematic
agc_powerup,ff_hot_low sample 21,0.70649,mV,schematic
agc_powerup,ff_hot_low sample 22,0.74145,mV,schematic
agc_powerup,ff_hot_low sample 23,0.71332,mV,schematic
agc_powerup,ff_hot_low sample 24,0.70972,mV,schematic
agc_powerup,ff_hot_low sample 25,0.67158,mV,schematic
agc_powerup,ff_hot_low sample 26,0.68085,mV,schematic
agc_powerup,ff_hot_low sample 27,0.72039,mV,schematic
agc_powerup,ff_hot_low sample 28,0.65977,mV,schematic
agc_powerup,ff_hot_low sample 29,0.68525,mV,schematic
agc_powerup,ff_hot_low sample 30,0.68773,mV,schematic
agc_powerup,ff_cold_rhigh sample 1,2.64631,mV,schematic
agc_powerup,ff_cold_rhigh sample 2,2.88853,mV,schematic
agc_powerup,ff_cold_rhigh sample 3,2.56149,mV,schematic
agc_powerup,ff_cold_rhigh sample 4,2.70398,mV,schematic
agc_powerup,ff_cold_rhigh sample 5,2.466338,mV,schematic
agc_powerup,ff_cold_rhigh sample 6,3.38068,mV,schematic
agc_powerup,ff_cold_rhigh sample 7,2.97139,mV,schematic
agc_powerup,ff_cold_rhigh sample 8,2.68201,mV,schematic
agc_powerup,ff_cold_rhigh sample 9,2.75632,mV,schematic
agc_powerup,ff_cold_rhigh sample 10,2.83549,mV,schematic
agc_powerup,ff_cold_rhigh sample 11,2.98171,mV,schematic
agc_powerup,ff_cold_rhigh sample 12,3.04336,mV,schematic
agc_powerup,ff_cold_rhigh sample 13,2.440591,mV,schematic
agc_powerup,ff_cold_rhigh sample 14,2.92191,mV,schematic
agc_powerup,ff_cold_rhigh sample 15,2.86237,mV,schematic
agc_powerup,ff_cold_rhigh sample 16,2.80622,mV,schematic
agc_powerup,ff_cold_rhigh sample 17,2.70211,mV,schematic
agc_powerup,ff_cold_rhigh sample 18,2.574515,mV,schematic
agc_powerup,ff_cold_rhigh sample 19,2.54632,mV,schematic
agc_powerup,ff_cold_rhigh sample 20,2.86383,mV,schematic
agc_powerup,ff_cold_rhigh sample 21,3.02562,mV,schematic
agc_powerup,ff_cold_rhigh sample 22,3.34228,mV,schematic
agc_powerup,ff_cold_rhigh sample 23,3.00861,mV,schematic
agc_powerup,ff_cold_rhigh sample 24,3.03319,mV,schematic
agc_powerup,ff_cold_rhigh sample 25,2.92637,mV,schematic
agc_powerup,ff_cold_rhigh sample 26,2.8114,mV,schematic
agc_powerup,ff_cold_rhigh sample 27,2.99708,mV,schematic
agc_powerup,ff_cold_rhigh sample 28,2.91112,mV,schematic
agc_powerup,ff_cold_rhigh sample 29,2.92173,mV,schematic
agc_powerup,ff_cold_rhigh sample 30,2.78088,mV,schematic
agc_powerup,ss_hot_rlow sample 1,0.45063,mV,schematic
agc_powerup,ss_hot_rlow sample 2,0.45756,mV,schematic
agc_powerup,ss_hot_rlow sample 3,0.42164,mV,schematic
agc_powerup,ss_hot_rlow sample 4,0.48229,mV,schematic
agc_powerup,ss_hot_rlow sample 5,0.44227,mV,schematic
agc_powerup,ss_hot_rlow sample 6,0.52036,mV,schematic
agc_powerup,ss_hot_rlow sample 7,0.47417,mV,schematic
agc_powerup,ss_hot_rlow sample 8,0.43788,mV,schematic
agc_powerup,ss_hot_rlow sample 9,0.45233,mV,schematic
agc_powerup,ss_hot_rlow sample 10,0.46905,mV,schematic
agc_powerup,ss_hot_rlow sample 11,0.45299,mV,schematic
agc_powerup,ss_hot_rlow sample 12,0.46433,mV,schematic
agc_powerup,ss_hot_rlow sample 13,0.45189,mV,schematic
agc_powerup,ss_hot_rlow sample 14,0.4918,mV,schematic
agc_powerup,ss_hot_rlow sample 15,0.45977,mV,schematic
agc_powerup,ss_hot_rlow sample 16,0.477,mV,schematic
agc_powerup,ss_hot_rlow sample 17,0.47424,mV,schematic
agc_powerup,ss_hot_rlow sample 18,0.45827,mV,schematic
agc_powerup,ss_hot_rlow sample 19,0.40206,mV,schematic
agc_powerup,ss_hot_rlow sample 20,0.45598,mV,schematic
agc_powerup,ss_hot_rlow sample 21,0.47135,mV,schematic
agc_powerup,ss_hot_rlow sample 22,0.49356,mV,schematic
agc_powerup,ss_hot_rlow sample 23,0.48995,mV,schematic
agc_powerup,ss_hot_rlow sample 24,0.48417,mV,schematic
agc_powerup,ss_hot_rlow sample 25,0.44363,mV,schematic
agc_powerup,ss_hot_rlow sample 26,0.47208,mV,schematic
agc_powerup,ss_hot_rlow sample 27,0.52027,mV,schematic
agc_powerup,ss_hot_rlow sample 28,0.454,mV,schematic
agc_powerup,ss_hot_rlow sample 29,0.48047,mV,schematic
agc_powerup,ss_hot_rlow sample 30,0.48768,mV,schematic
agc_idle,ss_cold_rlow sample 1,65.67441,mV,schematic
agc_idle,ss_cold_rlow sample 2,71.82261,mV,schematic
agc_idle,ss_cold_rlow sample 3,67.32146,mV,schematic
agc_idle,ss_cold_rlow sample 4,61.13801,mV,schematic
agc_idle,ss_cold_rlow sample 5,58.06505,mV,schematic
agc_idle,ss_cold_rlow sample 6,76.35427,mV,schematic
agc_idle,ss_cold_rlow sample 7,77.36997,mV,schematic
agc_idle,ss_cold_rlow sample 8,66.98385,mV,schematic
agc_idle,ss_cold_rlow sample 9,69.53579,mV,schematic
agc_idle,ss_cold_rlow sample 10,69.53623,mV,schematic
agc_idle,ss_cold_rlow sample 11,71.04243,mV,schematic
agc_idle,ss_cold_rlow sample 12,77.61759,mV,schematic
agc_idle,ss_cold_rlow sample 13,60.53842,mV,schematic
agc_idle,ss_cold_rlow sample 14,69.25016,mV,schematic
agc_idle,ss_cold_rlow sample 15,71.92402,mV,schematic
agc_idle,ss_cold_rlow sample 16,66.65909,mV,schematic
agc_idle,ss_cold_rlow sample 17,66.51871,mV,schematic
agc_idle,ss_cold_rlow sample 18,65.80873,mV,schematic
agc_idle,ss_cold_rlow sample 19,72.5538,mV,schematic
agc_idle,ss_cold_rlow sample 20,69.87862,mV,schematic
agc_idle,ss_cold_rlow sample 21,76.2237,mV,schematic
agc_idle,ss_cold_rlow sample 22,77.66386,mV,schematic
agc_idle,ss_cold_rlow sample 23,75.29313,mV,schematic
agc_idle,ss_cold_rlow sample 24,68.85852,mV,schematic
agc_idle,ss_cold_rlow sample 25,72.22102,mV,schematic
agc_idle,ss_cold_rlow sample 26,66.50096,mV,schematic
agc_idle,ss_cold_rlow sample 27,63.33648,mV,schematic
agc_idle,ss_cold_rlow sample 28,66.30115,mV,schematic
agc_idle,ss_cold_rlow sample 29,68.3311,mV,schematic
agc_idle,ss_cold_rlow sample 30,64.18106,mV,schematic
agc_idle,ff_hot_low sample 1,44.988,mV,schematic
agc_idle,ff_hot_low sample 2,45.84118,mV,schematic
agc_idle,ff_hot_low sample 3,43.01825,mV,schematic
agc_idle,ff_hot_low sample 4,45.00817,mV,schematic
agc_idle,ff_hot_low sample 5,40.15526,mV,schematic
agc_idle,ff_hot_low sample 6,51.35568,mV,schematic
agc_idle,ff_hot_low sample 7,51.99405,mV,schematic
agc_idle,ff_hot_low sample 8,44.48307,mV,schematic
agc_idle,ff_hot_low sample 9,45.86891,mV,schematic
agc_idle,ff_hot_low sample 10,47.55462,mV,schematic
agc_idle,ff_hot_low sample 11,47.92208,mV,schematic
agc_idle,ff_hot_low sample 12,48.94153,mV,schematic
agc_idle,ff_hot_low sample 13,41.6255,mV,schematic
agc_idle,ff_hot_low sample 14,47.93123,mV,schematic
agc_idle,ff_hot_low sample 15,48.02269,mV,schematic
agc_idle,ff_hot_low sample 16,45.9486,mV,schematic
agc_idle,ff_hot_low sample 17,47.95898,mV,schematic
agc_idle,ff_hot_low sample 18,43.14016,mV,schematic
agc_idle,ff_hot_low sample 19,46.33795,mV,schematic
agc_idle,ff_hot_low sample 20,45.85499,mV,schematic
agc_idle,ff_hot_low sample 21,49.73503,mV,schematic
agc_idle,ff_hot_low sample 22,50.12985,mV,schematic
agc_idle,ff_hot_low sample 23,48.15304,mV,schematic
agc_idle,ff_hot_low sample 24,47.05765,mV,schematic
agc_idle,ff_hot_low sample 25,46.81866,mV,schematic
agc_idle,ff_hot_low sample 26,45.20806,mV,schematic
agc_idle,ff_hot_low sample 27,45.72892,mV,schematic
agc_idle,ff_hot_low sample 28,47.03005,mV,schematic
agc_idle,ff_hot_low sample 29,46.31299,mV,schematic
agc_idle,ff_hot_low sample 30,44.82137,mV,schematic
agc_idle,ff_cold_rhigh sample 1,11.02873,mV,schematic
agc_idle,ff_cold_rhigh sample 2,11.5421,mV,schematic
agc_idle,ff_cold_rhigh sample 3,10.31711,mV,schematic
agc_idle,ff_cold_rhigh sample 4,11.13242,mV,schematic
agc_idle,ff_cold_rhigh sample 5,8.510452,mV,schematic
agc_idle,ff_cold_rhigh sample 6,14.43127,mV,schematic
agc_idle,ff_cold_rhigh sample 7,15.06364,mV,schematic
agc_idle,ff_cold_rhigh sample 8,10.95847,mV,schematic
agc_idle,ff_cold_rhigh sample 9,11.34971,mV,schematic
agc_idle,ff_cold_rhigh sample 10,12.45004,mV,schematic
agc_idle,ff_cold_rhigh sample 11,12.37571,mV,schematic
agc_idle,ff_cold_rhigh sample 12,13.18989,mV,schematic
agc_idle,ff_cold_rhigh sample 13,8.799009,mV,schematic
agc_idle,ff_cold_rhigh sample 14,12.38159,mV,schematic
agc_idle,ff_cold_rhigh sample 15,12.31,mV,schematic
agc_idle,ff_cold_rhigh sample 16,11.33771,mV,schematic
agc_idle,ff_cold_rhigh sample 17,12.24567,mV,schematic
agc_idle,ff_cold_rhigh sample 18,9.903735,mV,schematic
agc_idle,ff_cold_rhigh sample 19,11.88565,mV,schematic
agc_idle,ff_cold_rhigh sample 20,11.57874,mV,schematic
agc_idle,ff_cold_rhigh sample 21,13.51499,mV,schematic
agc_idle,ff_cold_rhigh sample 22,13.83893,mV,schematic
agc_idle,ff_cold_rhigh sample 23,12.4536,mV,schematic
agc_idle,ff_cold_rhigh sample 24,12.32201,mV,schematic
agc_idle,ff_cold_rhigh sample 25,11.90572,mV,schematic
agc_idle,ff_cold_rhigh sample 26,10.93927,mV,schematic
agc_idle,ff_cold_rhigh sample 27,11.2831,mV,schematic
agc_idle,ff_cold_rhigh sample 28,12.35736,mV,schematic
agc_idle,ff_cold_rhigh sample 29,11.27086,mV,schematic
agc_idle,ff_cold_rhigh sample 30,10.72863,mV,schematic
agc_idle,ss_hot_rlow sample 1,48.46899,mV,schematic
agc_idle,ss_hot_rlow sample 2,50.34161,mV,schematic
agc_idle,ss_hot_rlow sample 3,47.44946,mV,schematic
agc_idle,ss_hot_rlow sample 4,47.4048,mV,schematic
agc_idle,ss_hot_rlow sample 5,43.42126,mV,schematic
agc_idle,ss_hot_rlow sample 6,55.2754,mV,schematic
agc_idle,ss_hot_rlow sample 7,55.73653,mV,schematic
agc_idle,ss_hot_rlow sample 8,48.73163,mV,schematic
agc_idle,ss_hot_rlow sample 9,49.63349,mV,schematic
agc_idle,ss_hot_rlow sample 10,50.95496,mV,schematic
agc_idle,ss_hot_rlow sample 11,51.89848,mV,schematic
agc_idle,ss_hot_rlow sample 12,54.09072,mV,schematic
agc_idle,ss_hot_rlow sample 13,45.32981,mV,schematic
agc_idle,ss_hot_rlow sample 14,51.20264,mV,schematic
agc_idle,ss_hot_rlow sample 15,52.06375,mV,schematic
agc_idle,ss_hot_rlow sample 16,49.45204,mV,schematic
agc_idle,ss_hot_rlow sample 17,50.88873,mV,schematic
agc_idle,ss_hot_rlow sample 18,46.93619,mV,schematic
agc_idle,ss_hot_rlow sample 19,51.63785,mV,schematic
agc_idle,ss_hot_rlow sample 20,49.91064,mV,schematic
agc_idle,ss_hot_rlow sample 21,54.22541,mV,schematic
agc_idle,ss_hot_rlow sample 22,54.61069,mV,schematic
agc_idle,ss_hot_rlow sample 23,52.29025,mV,schematic
agc_idle,ss_hot_rlow sample 24,50.71479,mV,schematic
agc_idle,ss_hot_rlow sample 25,51.37335,mV,schematic
agc_idle,ss_hot_rlow sample 26,48.56708,mV,schematic
agc_idle,ss_hot_rlow sample 27,48.50858,mV,schematic
agc_idle,ss_hot_rlow sample 28,49.95568,mV,schematic
agc_idle,ss_hot_rlow sample 29,50.08008,mV,schematic
agc_idle,ss_hot_rlow sample 30,47.99756,mV,schematic
pm,ss_cold_rlow,48.4258,deg,schematic
pm,ff_hot_low,58.1527,deg,schematic
pm,ff_cold_rhigh,53.8271,deg,schematic
pm,ss_hot_rlow,49.9863,deg,schematic
loop_gain_ratio,ss_cold_rlow,2.60125,x idle,schematic
loop_gain_ratio,ff_hot_low,1.95628,x idle,schematic
loop_gain_ratio,ff_cold_rhigh,2.42916,x idle,schematic
loop_gain_ratio,ss_hot_rlow,2.08218,x idle,schematic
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
input_headroom,ss_cold_rlow,143.7777867,mV,schematic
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
input_headroom,ff_hot_low,122.78150378,mV,schematic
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
input_headroom,ff_hot_low,85.398990732,mV,schematic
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
input_headroom,ss_hot_rlow,164.85865372,mV,schematic
input_headroom,ss_hot_rlow,161.49172665,mV,schematic
input_headroom,ss_hot_rlow,157.88302117,mV,schematic
input_headroom,ss_hot_rlow,153.96557788,mV,schematic
input_headroom,ss_hot_rlow,149.65046011,mV,schematic
input_headroom,ss_hot_rlow,144.88192445,mV,schematic
input_headroom,ss_hot_rlow,141.43346153,mV,schematic
input_headroom,ss_hot_rlow,139.95334919,mV,schematic
input_headroom,ss_hot_rlow,138.74981621,mV,schematic
input_headroom,ss_hot_rlow,137.64262764,mV,schematic
input_headroom,ss_hot_rlow,136.60344619,mV,schematic
input_headroom,ss_hot_rlow,134.67350967,mV,schematic
input_headroom,ss_hot_rlow,132.01761757,mV,schematic
input_headroom,ss_hot_rlow,129.53523558,mV,schematic
input_headroom,ss_hot_rlow,126.38365915,mV,schematic
input_headroom,ss_hot_rlow,122.59492968,mV,schematic
input_headroom,ss_hot_rlow,118.17794312,mV,schematic
input_headroom,ss_hot_rlow,113.13256408,mV,schematic
input_headroom,ss_hot_rlow,106.04751253,mV,schematic
input_headroom,ss_hot_rlow,92.108642825,mV,schematic
input_headroom,ss_hot_rlow,71.486738147,mV,schematic
li_eye,ss_cold_rlow,88.9475,mV,schematic
li_eye,ff_hot_low,78.2739,mV,schematic
li_eye,ff_cold_rhigh,209.63,mV,schematic
li_eye,ss_hot_rlow,76.9053,mV,schematic
startup,ss_cold_rlow,1.480274,us,schematic
startup,ff_hot_low,0.098145,us,schematic
startup,ff_cold_rhigh,0.427483,us,schematic
startup,ss_hot_rlow,0.201896,us,schematic
```
