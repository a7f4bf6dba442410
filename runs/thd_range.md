# Record of `make thd-range`

Exit status 1 after 641 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
PASS  lock         1 of 1 items passed, 0 s
        pass files: 0 of 1 locked files are missing or changed
        note: this configuration includes no locked *.limits.toml, so its limits are its own
FAIL  spec         3 of 7 items passed, 641 s
        fail thd_range: 48.8349 % (at most 5) at ss_cold amp=300u; 48 values from 0.4523 to 48.835, 40 outside
        pass thd_2m_aim: 1.86022 % (at most 3) at ff_hot_low amp=2m
        fail regulated: 0 count (at least 1) at ff_hot_low amp=100u; 48 values from 0 to 1, 1 outside
        fail settle: 1 of 48 runs gave no value: at ff_hot_low amp=100u, no line 'settle_us = number' was printed (only: vctl_final, out_swing, tia_swing, error_final, in_margin, vctl_mv, out_pp_mv, tia_pp_mv and 4 more); see build/thd_range/spec/agc_range/ff_hot_low_amp_100u/run.log
        fail error: 7.743658 mV (at least -5, at most 5) at ff_hot_low amp=100u; 48 values from -2.661 to 7.7437, 1 outside
        pass out_swing: 220.6248 mV (at least 210, at most 350) at ff_cold_rhigh amp=500u; 48 values from 220.62 to 313.49
        pass in_headroom: 288.8162 mV (at least 0) at ss_hot_rlow amp=2m; 48 values from 288.82 to 1145.6
        note: bias, agc_det, agc_int, buf: simulated from the SPICE netlist, with no layout extracted
        note: thd_2m_aim: the 3% aim at 2 mA pp is stated at the crossing ff, 85 C, 1.71 V with passives low, the worst for THD
        note: stretch row vctl, met on the schematic: 229.3606 mV (at least 0) at ff_hot_low amp=100u; 48 values from 229.36 to 1156.3
        note: stretch row tia_swing, met on the schematic: 245.1178 mV (at least 0) at ff_cold_rhigh amp=500u; 48 values from 245.12 to 351.51
SIGNOFF FAIL thd_range (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```

## points.md

| Corner | amp | thd_range (%) | vctl (mV) | out_swing (mV) | tia_swing (mV) | error (mV) | regulated (count) | Misses |
|---|---|---|---|---|---|---|---|---|
| tt | 100u | 23.93 | 390.6 | 252.2 | 280.7 | 1.286 | 1 | thd_range 23.93 % over 5 |
| tt | 200u | 38.95 | 482.1 | 245.1 | 273.6 | 0.8421 | 1 | thd_range 38.95 % over 5 |
| tt | 300u | 40.18 | 526.3 | 244.3 | 273.1 | 0.6475 | 1 | thd_range 40.18 % over 5 |
| tt | 500u | 34.33 | 587.2 | 247.4 | 277.1 | 0.3897 | 1 | thd_range 34.33 % over 5 |
| tt | 1m | 15.24 | 716.3 | 267 | 298.3 | -0.133 | 1 | thd_range 15.24 % over 5 |
| tt | 2m | 0.9202 | 996.8 | 292.2 | 325.3 | -1.296 | 1 |  |
| ss_hot | 100u | 26.44 | 399.4 | 260.9 | 291 | 1.281 | 1 | thd_range 26.44 % over 5 |
| ss_hot | 200u | 37.38 | 496.4 | 255.4 | 285.9 | 0.7633 | 1 | thd_range 37.38 % over 5 |
| ss_hot | 300u | 36.65 | 547 | 255.6 | 286.7 | 0.5316 | 1 | thd_range 36.65 % over 5 |
| ss_hot | 500u | 28.94 | 620.7 | 262.7 | 294.7 | 0.2098 | 1 | thd_range 28.94 % over 5 |
| ss_hot | 1m | 9.876 | 788.3 | 283.5 | 316.7 | -0.5106 | 1 | thd_range 9.876 % over 5 |
| ss_hot | 2m | 1.043 | 1153 | 307.8 | 343 | -2.524 | 1 |  |
| ss_cold | 100u | 30.12 | 553.2 | 259.3 | 284.2 | 0.7458 | 1 | thd_range 30.12 % over 5 |
| ss_cold | 200u | 46.96 | 622.1 | 256 | 281.9 | 0.4192 | 1 | thd_range 46.96 % over 5 |
| ss_cold | 300u | 48.83 | 658.1 | 255.2 | 282.1 | 0.2501 | 1 | thd_range 48.83 % over 5 |
| ss_cold | 500u | 41.75 | 710.2 | 254.7 | 282.4 | 0.008135 | 1 | thd_range 41.75 % over 5 |
| ss_cold | 1m | 19.17 | 824.6 | 270.6 | 298.4 | -0.5135 | 1 | thd_range 19.17 % over 5 |
| ss_cold | 2m | 0.7548 | 1060 | 296.5 | 324.9 | -1.662 | 1 |  |
| ff_cold | 100u | 19.87 | 399 | 242.4 | 268.4 | 1.274 | 1 | thd_range 19.87 % over 5 |
| ff_cold | 200u | 40.24 | 483.8 | 232.9 | 258.3 | 0.8875 | 1 | thd_range 40.24 % over 5 |
| ff_cold | 300u | 44.12 | 521.1 | 231.3 | 257 | 0.7285 | 1 | thd_range 44.12 % over 5 |
| ff_cold | 500u | 41.08 | 569.5 | 231.2 | 257.5 | 0.5286 | 1 | thd_range 41.08 % over 5 |
| ff_cold | 1m | 22.83 | 664.7 | 245.3 | 272.6 | 0.1523 | 1 | thd_range 22.83 % over 5 |
| ff_cold | 2m | 1.145 | 874.2 | 273.8 | 303.3 | -0.667 | 1 |  |
| ss_cold_rlow | 100u | 15.35 | 531.2 | 271.8 | 299.9 | 1.116 | 1 | thd_range 15.35 % over 5 |
| ss_cold_rlow | 200u | 40.06 | 626.7 | 261.1 | 288.6 | 0.5821 | 1 | thd_range 40.06 % over 5 |
| ss_cold_rlow | 300u | 45.47 | 666.8 | 261 | 289.1 | 0.3623 | 1 | thd_range 45.47 % over 5 |
| ss_cold_rlow | 500u | 42.31 | 721.2 | 263.2 | 292.8 | 0.06899 | 1 | thd_range 42.31 % over 5 |
| ss_cold_rlow | 1m | 20.62 | 835.8 | 275.6 | 305.5 | -0.5396 | 1 | thd_range 20.62 % over 5 |
| ss_cold_rlow | 2m | 0.4523 | 1070 | 299.8 | 331.1 | -1.904 | 1 |  |
| ff_hot_low | 100u | 17.84 | 229.4 | 239.1 | 271.1 | 7.744 | 0 | thd_range 17.84 % over 5; regulated 0 count under 1 |
| ff_hot_low | 200u | 32.14 | 340 | 234.3 | 266.1 | 1.787 | 1 | thd_range 32.14 % over 5 |
| ff_hot_low | 300u | 33.69 | 392.5 | 233.8 | 265.7 | 1.303 | 1 | thd_range 33.69 % over 5 |
| ff_hot_low | 500u | 29.59 | 461.4 | 239 | 272.1 | 0.9025 | 1 | thd_range 29.59 % over 5 |
| ff_hot_low | 1m | 13.52 | 599 | 259.2 | 294.4 | 0.2774 | 1 | thd_range 13.52 % over 5 |
| ff_hot_low | 2m | 1.86 | 905.5 | 282.5 | 320.2 | -1.073 | 1 |  |
| ff_cold_rhigh | 100u | 32.24 | 414.6 | 229.1 | 253 | 1.195 | 1 | thd_range 32.24 % over 5 |
| ff_cold_rhigh | 200u | 45.17 | 478.7 | 223.7 | 247.8 | 0.8893 | 1 | thd_range 45.17 % over 5 |
| ff_cold_rhigh | 300u | 45.87 | 512.1 | 221.4 | 245.9 | 0.737 | 1 | thd_range 45.87 % over 5 |
| ff_cold_rhigh | 500u | 39.87 | 558.1 | 220.6 | 245.1 | 0.5319 | 1 | thd_range 39.87 % over 5 |
| ff_cold_rhigh | 1m | 21.18 | 653.1 | 239.5 | 265.9 | 0.1276 | 1 | thd_range 21.18 % over 5 |
| ff_cold_rhigh | 2m | 1.778 | 864 | 269.4 | 297.4 | -0.7514 | 1 |  |
| ss_hot_rlow | 100u | 13.79 | 362.6 | 278.5 | 312.2 | 1.692 | 1 | thd_range 13.79 % over 5 |
| ss_hot_rlow | 200u | 33.17 | 501.3 | 265.8 | 298.6 | 0.8441 | 1 | thd_range 33.17 % over 5 |
| ss_hot_rlow | 300u | 35.5 | 557.9 | 265.1 | 298.4 | 0.5877 | 1 | thd_range 35.5 % over 5 |
| ss_hot_rlow | 500u | 30.12 | 634.6 | 270 | 304.3 | 0.257 | 1 | thd_range 30.12 % over 5 |
| ss_hot_rlow | 1m | 11.43 | 799.8 | 290.4 | 326.2 | -0.4378 | 1 | thd_range 11.43 % over 5 |
| ss_hot_rlow | 2m | 1.114 | 1156 | 313.5 | 351.5 | -2.661 | 1 |  |

40 points miss an aim (thd_range at most 5, thd_2m_aim at most 3, regulated at least 1) or lack a value:

- tt amp=100u: thd_range 23.93 % over 5
- tt amp=200u: thd_range 38.95 % over 5
- tt amp=300u: thd_range 40.18 % over 5
- tt amp=500u: thd_range 34.33 % over 5
- tt amp=1m: thd_range 15.24 % over 5
- ss_hot amp=100u: thd_range 26.44 % over 5
- ss_hot amp=200u: thd_range 37.38 % over 5
- ss_hot amp=300u: thd_range 36.65 % over 5
- ss_hot amp=500u: thd_range 28.94 % over 5
- ss_hot amp=1m: thd_range 9.876 % over 5
- ss_cold amp=100u: thd_range 30.12 % over 5
- ss_cold amp=200u: thd_range 46.96 % over 5
- ss_cold amp=300u: thd_range 48.83 % over 5
- ss_cold amp=500u: thd_range 41.75 % over 5
- ss_cold amp=1m: thd_range 19.17 % over 5
- ff_cold amp=100u: thd_range 19.87 % over 5
- ff_cold amp=200u: thd_range 40.24 % over 5
- ff_cold amp=300u: thd_range 44.12 % over 5
- ff_cold amp=500u: thd_range 41.08 % over 5
- ff_cold amp=1m: thd_range 22.83 % over 5
- ss_cold_rlow amp=100u: thd_range 15.35 % over 5
- ss_cold_rlow amp=200u: thd_range 40.06 % over 5
- ss_cold_rlow amp=300u: thd_range 45.47 % over 5
- ss_cold_rlow amp=500u: thd_range 42.31 % over 5
- ss_cold_rlow amp=1m: thd_range 20.62 % over 5
- ff_hot_low amp=100u: thd_range 17.84 % over 5; regulated 0 count under 1
- ff_hot_low amp=200u: thd_range 32.14 % over 5
- ff_hot_low amp=300u: thd_range 33.69 % over 5
- ff_hot_low amp=500u: thd_range 29.59 % over 5
- ff_hot_low amp=1m: thd_range 13.52 % over 5
- ff_cold_rhigh amp=100u: thd_range 32.24 % over 5
- ff_cold_rhigh amp=200u: thd_range 45.17 % over 5
- ff_cold_rhigh amp=300u: thd_range 45.87 % over 5
- ff_cold_rhigh amp=500u: thd_range 39.87 % over 5
- ff_cold_rhigh amp=1m: thd_range 21.18 % over 5
- ss_hot_rlow amp=100u: thd_range 13.79 % over 5
- ss_hot_rlow amp=200u: thd_range 33.17 % over 5
- ss_hot_rlow amp=300u: thd_range 35.5 % over 5
- ss_hot_rlow amp=500u: thd_range 30.12 % over 5
- ss_hot_rlow amp=1m: thd_range 11.43 % over 5

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at OUT once the AGC has settled on a 100 MHz sine of amp pp with its mean, from idle: the 5% aimed for over the range | at most 5 | 48.835 | % | ss_cold amp=300u | 0.4523 | 48.835 | missed on the schematic |
| THD at OUT, 2 mA pp, at ff, 85 C, 1.71 V with passives low: the 3% aimed for | at most 3 | 1.8602 | % | ff_hot_low amp=2m | 1.8602 | 1.8602 | met on the schematic |
| 1 when settle.py finds the integrator's error within 5 mV over the last 200 ns and VCTL settled within 2%, else 0 | at least 1 | 0 | count | ff_hot_low amp=100u | 0 | 1 | missed on the schematic |
| VCTL within 2% of its final value, from the light turning on | at most 2 |  | us |  |  |  | not measured |
| mean DET - REF over the last 200 ns: the integrator's error | at least -5, at most 5 | 7.7437 | mV | ff_hot_low amp=100u | -2.661 | 7.7437 | missed on the schematic |
| final VCTL, mean over the last 200 ns (printed, gates nothing) | at least 0 | 229.36 | mV | ff_hot_low amp=100u | 229.36 | 1156.3 | met on the schematic (stretch) |
| OUT peak to peak over the last 200 ns: the regulated swing, 0.28 V within 25% | at least 210, at most 350 | 220.62 | mV | ff_cold_rhigh amp=500u | 220.62 | 313.49 | met on the schematic |
| TIA_OUT peak to peak over the last 200 ns (printed, gates nothing) | at least 0 | 245.12 | mV | ff_cold_rhigh amp=500u | 245.12 | 351.51 | met on the schematic (stretch) |
| VDD less the highest V(IN) while the AGC acquires | at least 0 | 288.82 | mV | ss_hot_rlow amp=2m | 288.82 | 1145.6 | met on the schematic |
