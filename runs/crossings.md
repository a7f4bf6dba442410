# Record of `make crossings`

Exit status 0 after 43 s, from the schematic. Lines below are the run's own verdicts.

```
PASS  lock         1 of 1 items passed, 0 s
        pass files: 0 of 1 locked files are missing or changed
PASS  spec         5 of 5 items passed, 43 s
        pass zt: 71.05151 dBohm (at least 70) at ss_cold_rlow; 4 values from 71.052 to 73.85
        pass bw: 533.3832 MHz (at least 300) at ff_hot_low; 4 values from 533.38 to 825.93
        pass noise: 83.61221 nA rms (at most 100) at ss_hot_rlow; 4 values from 56.053 to 83.612
        pass test_read: 3.294323 % (at least -5, at most 5) at ss_cold_rlow, 3sigma of 30 samples; 8 values from -0.94447 to 3.2943
        pass test_agc_idle: 0.3201588 mV (at most 10) at ss_hot_rlow sample 13; 120 values from 0.023394 to 0.32016
SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mid-band transimpedance (\|Z_t\| at 10 MHz) at the buffer output, AGC idle | at least 70 | 71.052 | dBohm | ss_cold_rlow | 71.052 | 73.85 | met on the schematic |
| -3 dB bandwidth, AGC idle | at least 300 | 533.38 | MHz | ff_hot_low | 533.38 | 825.93 | met on the schematic |
| output noise from .noise, integrated 1 to 450 MHz, divided by the mid-band transimpedance | at most 100 | 83.612 | nA rms | ss_hot_rlow | 56.053 | 83.612 | met on the schematic |
| transimpedance read through test mode against the AC mid-band value of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 3.2943 | % | ss_cold_rlow, 3sigma of 30 samples | -0.94447 | 3.2943 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.32016 | mV | ss_hot_rlow sample 13 | 0.023394 | 0.32016 | met on the schematic |

## values.csv

```
row,where,value,unit,netlist
zt,ss_cold_rlow,71.05151,dBohm,schematic
zt,ff_hot_low,71.45643,dBohm,schematic
zt,ff_cold_rhigh,73.85017,dBohm,schematic
zt,ss_hot_rlow,71.44006,dBohm,schematic
bw,ss_cold_rlow,825.9299,MHz,schematic
bw,ff_hot_low,533.3832,MHz,schematic
bw,ff_cold_rhigh,640.4838,MHz,schematic
bw,ss_hot_rlow,713.5503,MHz,schematic
noise,ss_cold_rlow,65.778110887,nA rms,schematic
noise,ff_hot_low,82.992445136,nA rms,schematic
noise,ff_cold_rhigh,56.053072074,nA rms,schematic
noise,ss_hot_rlow,83.612209218,nA rms,schematic
test_read,"ss_cold_rlow, 3sigma of 30 samples",-0.7908011176860528,%,schematic
test_read,"ss_cold_rlow, 3sigma of 30 samples",3.2943226512740527,%,schematic
test_read,"ff_hot_low, 3sigma of 30 samples",-0.7221055194843303,%,schematic
test_read,"ff_hot_low, 3sigma of 30 samples",1.9753300524267972,%,schematic
test_read,"ff_cold_rhigh, 3sigma of 30 samples",-0.9444667776933943,%,schematic
test_read,"ff_cold_rhigh, 3sigma of 30 samples",2.2842066760995943,%,schematic
test_read,"ss_hot_rlow, 3sigma of 30 samples",-0.7107967714062865,%,schematic
test_read,"ss_hot_rlow, 3sigma of 30 samples",2.38969193757122,%,schematic
test_agc_idle,ss_cold_rlow sample 1,0.031013759012,mV,schematic
test_agc_idle,ss_cold_rlow sample 2,0.026937784472,mV,schematic
test_agc_idle,ss_cold_rlow sample 3,0.037371281113,mV,schematic
test_agc_idle,ss_cold_rlow sample 4,0.033104110826,mV,schematic
test_agc_idle,ss_cold_rlow sample 5,0.031183414307,mV,schematic
test_agc_idle,ss_cold_rlow sample 6,0.028738965538,mV,schematic
test_agc_idle,ss_cold_rlow sample 7,0.031068861685,mV,schematic
test_agc_idle,ss_cold_rlow sample 8,0.035199774104,mV,schematic
test_agc_idle,ss_cold_rlow sample 9,0.029819076814,mV,schematic
test_agc_idle,ss_cold_rlow sample 10,0.033376738219,mV,schematic
test_agc_idle,ss_cold_rlow sample 11,0.028874179124,mV,schematic
test_agc_idle,ss_cold_rlow sample 12,0.034912414837,mV,schematic
test_agc_idle,ss_cold_rlow sample 13,0.038339971633,mV,schematic
test_agc_idle,ss_cold_rlow sample 14,0.033543945763,mV,schematic
test_agc_idle,ss_cold_rlow sample 15,0.036651886214,mV,schematic
test_agc_idle,ss_cold_rlow sample 16,0.037584803691,mV,schematic
test_agc_idle,ss_cold_rlow sample 17,0.02740374133,mV,schematic
test_agc_idle,ss_cold_rlow sample 18,0.029612487912,mV,schematic
test_agc_idle,ss_cold_rlow sample 19,0.034796396257,mV,schematic
test_agc_idle,ss_cold_rlow sample 20,0.033245109627,mV,schematic
test_agc_idle,ss_cold_rlow sample 21,0.032543591755,mV,schematic
test_agc_idle,ss_cold_rlow sample 22,0.029859899272,mV,schematic
test_agc_idle,ss_cold_rlow sample 23,0.033299433339,mV,schematic
test_agc_idle,ss_cold_rlow sample 24,0.035750399043,mV,schematic
test_agc_idle,ss_cold_rlow sample 25,0.035291795789,mV,schematic
test_agc_idle,ss_cold_rlow sample 26,0.032448191283,mV,schematic
test_agc_idle,ss_cold_rlow sample 27,0.031231446332,mV,schematic
test_agc_idle,ss_cold_rlow sample 28,0.023393764959,mV,schematic
test_agc_idle,ss_cold_rlow sample 29,0.03088437369,mV,schematic
test_agc_idle,ss_cold_rlow sample 30,0.031809352591,mV,schematic
test_agc_idle,ff_hot_low sample 1,0.11986426439,mV,schematic
test_agc_idle,ff_hot_low sample 2,0.11241199086,mV,schematic
test_agc_idle,ff_hot_low sample 3,0.12250225971,mV,schematic
test_agc_idle,ff_hot_low sample 4,0.11969513536,mV,schematic
test_agc_idle,ff_hot_low sample 5,0.11355574382,mV,schematic
test_agc_idle,ff_hot_low sample 6,0.1342967896,mV,schematic
test_agc_idle,ff_hot_low sample 7,0.11499459279,mV,schematic
test_agc_idle,ff_hot_low sample 8,0.1260488566,mV,schematic
test_agc_idle,ff_hot_low sample 9,0.12554930585,mV,schematic
test_agc_idle,ff_hot_low sample 10,0.11739901923,mV,schematic
test_agc_idle,ff_hot_low sample 11,0.13572588196,mV,schematic
test_agc_idle,ff_hot_low sample 12,0.12427626003,mV,schematic
test_agc_idle,ff_hot_low sample 13,0.13190813616,mV,schematic
test_agc_idle,ff_hot_low sample 14,0.11262554755,mV,schematic
test_agc_idle,ff_hot_low sample 15,0.12437268668,mV,schematic
test_agc_idle,ff_hot_low sample 16,0.11980392267,mV,schematic
test_agc_idle,ff_hot_low sample 17,0.11937150592,mV,schematic
test_agc_idle,ff_hot_low sample 18,0.12596871138,mV,schematic
test_agc_idle,ff_hot_low sample 19,0.12742667053,mV,schematic
test_agc_idle,ff_hot_low sample 20,0.12662951097,mV,schematic
test_agc_idle,ff_hot_low sample 21,0.12412131016,mV,schematic
test_agc_idle,ff_hot_low sample 22,0.11457463358,mV,schematic
test_agc_idle,ff_hot_low sample 23,0.12773497677,mV,schematic
test_agc_idle,ff_hot_low sample 24,0.11969315936,mV,schematic
test_agc_idle,ff_hot_low sample 25,0.11552608083,mV,schematic
test_agc_idle,ff_hot_low sample 26,0.12140516998,mV,schematic
test_agc_idle,ff_hot_low sample 27,0.13593254508,mV,schematic
test_agc_idle,ff_hot_low sample 28,0.11588429286,mV,schematic
test_agc_idle,ff_hot_low sample 29,0.13746166241,mV,schematic
test_agc_idle,ff_hot_low sample 30,0.130190088,mV,schematic
test_agc_idle,ff_cold_rhigh sample 1,0.19282139398,mV,schematic
test_agc_idle,ff_cold_rhigh sample 2,0.18784525548,mV,schematic
test_agc_idle,ff_cold_rhigh sample 3,0.2050349447,mV,schematic
test_agc_idle,ff_cold_rhigh sample 4,0.19993628209,mV,schematic
test_agc_idle,ff_cold_rhigh sample 5,0.18585917314,mV,schematic
test_agc_idle,ff_cold_rhigh sample 6,0.19759701295,mV,schematic
test_agc_idle,ff_cold_rhigh sample 7,0.18812509786,mV,schematic
test_agc_idle,ff_cold_rhigh sample 8,0.2071238644,mV,schematic
test_agc_idle,ff_cold_rhigh sample 9,0.20648294698,mV,schematic
test_agc_idle,ff_cold_rhigh sample 10,0.19755554962,mV,schematic
test_agc_idle,ff_cold_rhigh sample 11,0.20965925378,mV,schematic
test_agc_idle,ff_cold_rhigh sample 12,0.20120780905,mV,schematic
test_agc_idle,ff_cold_rhigh sample 13,0.21384596174,mV,schematic
test_agc_idle,ff_cold_rhigh sample 14,0.18317961915,mV,schematic
test_agc_idle,ff_cold_rhigh sample 15,0.19819675796,mV,schematic
test_agc_idle,ff_cold_rhigh sample 16,0.20253915479,mV,schematic
test_agc_idle,ff_cold_rhigh sample 17,0.19424523269,mV,schematic
test_agc_idle,ff_cold_rhigh sample 18,0.20088514659,mV,schematic
test_agc_idle,ff_cold_rhigh sample 19,0.20990150749,mV,schematic
test_agc_idle,ff_cold_rhigh sample 20,0.20726635106,mV,schematic
test_agc_idle,ff_cold_rhigh sample 21,0.20465819412,mV,schematic
test_agc_idle,ff_cold_rhigh sample 22,0.18254758096,mV,schematic
test_agc_idle,ff_cold_rhigh sample 23,0.20369984376,mV,schematic
test_agc_idle,ff_cold_rhigh sample 24,0.19622519135,mV,schematic
test_agc_idle,ff_cold_rhigh sample 25,0.19601469455,mV,schematic
test_agc_idle,ff_cold_rhigh sample 26,0.19723584362,mV,schematic
test_agc_idle,ff_cold_rhigh sample 27,0.2040847836,mV,schematic
test_agc_idle,ff_cold_rhigh sample 28,0.1903464928,mV,schematic
test_agc_idle,ff_cold_rhigh sample 29,0.21824264901,mV,schematic
test_agc_idle,ff_cold_rhigh sample 30,0.20680189648,mV,schematic
test_agc_idle,ss_hot_rlow sample 1,0.29108469142,mV,schematic
test_agc_idle,ss_hot_rlow sample 2,0.27623639232,mV,schematic
test_agc_idle,ss_hot_rlow sample 3,0.3049557527,mV,schematic
test_agc_idle,ss_hot_rlow sample 4,0.29706458117,mV,schematic
test_agc_idle,ss_hot_rlow sample 5,0.28972130382,mV,schematic
test_agc_idle,ss_hot_rlow sample 6,0.29637929683,mV,schematic
test_agc_idle,ss_hot_rlow sample 7,0.29113764352,mV,schematic
test_agc_idle,ss_hot_rlow sample 8,0.30613085227,mV,schematic
test_agc_idle,ss_hot_rlow sample 9,0.29551196386,mV,schematic
test_agc_idle,ss_hot_rlow sample 10,0.30048669287,mV,schematic
test_agc_idle,ss_hot_rlow sample 11,0.30072599218,mV,schematic
test_agc_idle,ss_hot_rlow sample 12,0.30490277156,mV,schematic
test_agc_idle,ss_hot_rlow sample 13,0.32015881873,mV,schematic
test_agc_idle,ss_hot_rlow sample 14,0.28910490473,mV,schematic
test_agc_idle,ss_hot_rlow sample 15,0.30514747115,mV,schematic
test_agc_idle,ss_hot_rlow sample 16,0.30397390651,mV,schematic
test_agc_idle,ss_hot_rlow sample 17,0.28025009729,mV,schematic
test_agc_idle,ss_hot_rlow sample 18,0.2951133763,mV,schematic
test_agc_idle,ss_hot_rlow sample 19,0.30828781442,mV,schematic
test_agc_idle,ss_hot_rlow sample 20,0.30450990691,mV,schematic
test_agc_idle,ss_hot_rlow sample 21,0.30129877941,mV,schematic
test_agc_idle,ss_hot_rlow sample 22,0.28508070755,mV,schematic
test_agc_idle,ss_hot_rlow sample 23,0.30220444232,mV,schematic
test_agc_idle,ss_hot_rlow sample 24,0.30027380288,mV,schematic
test_agc_idle,ss_hot_rlow sample 25,0.30257737429,mV,schematic
test_agc_idle,ss_hot_rlow sample 26,0.29593283669,mV,schematic
test_agc_idle,ss_hot_rlow sample 27,0.30651827521,mV,schematic
test_agc_idle,ss_hot_rlow sample 28,0.26406960189,mV,schematic
test_agc_idle,ss_hot_rlow sample 29,0.31099429153,mV,schematic
test_agc_idle,ss_hot_rlow sample 30,0.30415682914,mV,schematic
```
