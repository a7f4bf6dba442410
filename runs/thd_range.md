# Record of `make thd-range`

Exit status 1 after 1238 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
PASS  lock         1 of 1 items passed, 0 s
        pass files: 0 of 1 locked files are missing or changed
        note: this configuration includes no locked *.limits.toml, so its limits are its own
FAIL  spec         3 of 7 items passed, 1236 s
        fail thd_range: 48.6488 % (at most 5) at ss_cold amp=300u; 48 values from 0.46246 to 48.649, 40 outside
        pass thd_2m_aim: 1.8476 % (at most 3) at ff_hot_low amp=2m
        fail regulated: 0 count (at least 1) at ff_hot_low amp=100u; 48 values from 0 to 1, 1 outside
        fail settle: 1 of 48 runs gave no value: at ff_hot_low amp=100u, no line 'settle_us = number' was printed (only: vctl_final, out_swing, tia_swing, error_final, in_margin, vctl_mv, out_pp_mv, tia_pp_mv and 4 more); see build/thd_range/spec/agc_range/ff_hot_low_amp_100u/run.log
        fail error: 7.744352 mV (at least -5, at most 5) at ff_hot_low amp=100u; 48 values from -2.661 to 7.7444, 1 outside
        pass out_swing: 219.1214 mV (at least 210, at most 350) at ff_cold_rhigh amp=500u; 48 values from 219.12 to 310.71
        pass in_headroom: 288.7683 mV (at least 0) at ss_hot_rlow amp=2m; 48 values from 288.77 to 1145.6
        note: bias, agc_det, agc_int, buf: simulated from the SPICE netlist, with no layout extracted
        note: thd_2m_aim: the 3% aim at 2 mA pp is stated at the crossing ff, 85 C, 1.71 V with passives low, the worst for THD
        note: stretch row vctl, met on the schematic: 229.3445 mV (at least 0) at ff_hot_low amp=100u; 48 values from 229.34 to 1156.3
        note: stretch row tia_swing, met on the schematic: 244.8683 mV (at least 0) at ff_cold_rhigh amp=500u; 48 values from 244.87 to 351.47
SIGNOFF FAIL thd_range (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```

## points.md

| Corner | amp | thd_range (%) | vctl (mV) | out_swing (mV) | tia_swing (mV) | error (mV) | regulated (count) | Misses |
|---|---|---|---|---|---|---|---|---|
| tt | 100u | 23.88 | 390.5 | 250.7 | 280.7 | 1.289 | 1 | thd_range 23.88 % over 5 |
| tt | 200u | 38.85 | 482.1 | 243.5 | 273.4 | 0.8423 | 1 | thd_range 38.85 % over 5 |
| tt | 300u | 40.06 | 526.3 | 242.6 | 272.9 | 0.6476 | 1 | thd_range 40.06 % over 5 |
| tt | 500u | 34.22 | 587.2 | 245.7 | 276.9 | 0.3897 | 1 | thd_range 34.22 % over 5 |
| tt | 1m | 15.2 | 716.3 | 265.6 | 298.3 | -0.1331 | 1 | thd_range 15.2 % over 5 |
| tt | 2m | 0.9278 | 996.8 | 290.7 | 325.3 | -1.296 | 1 |  |
| ss_hot | 100u | 26.35 | 399.4 | 259.3 | 290.9 | 1.281 | 1 | thd_range 26.35 % over 5 |
| ss_hot | 200u | 37.23 | 496.4 | 253.5 | 285.6 | 0.7637 | 1 | thd_range 37.23 % over 5 |
| ss_hot | 300u | 36.48 | 547 | 253.8 | 286.4 | 0.5316 | 1 | thd_range 36.48 % over 5 |
| ss_hot | 500u | 28.8 | 620.7 | 260.8 | 294.5 | 0.2102 | 1 | thd_range 28.8 % over 5 |
| ss_hot | 1m | 9.826 | 788.3 | 281.6 | 316.6 | -0.5073 | 1 | thd_range 9.826 % over 5 |
| ss_hot | 2m | 1.052 | 1153 | 305.9 | 343 | -2.523 | 1 |  |
| ss_cold | 100u | 30.04 | 553.2 | 257.7 | 284.2 | 0.7458 | 1 | thd_range 30.04 % over 5 |
| ss_cold | 200u | 46.82 | 622.1 | 254.1 | 281.6 | 0.4192 | 1 | thd_range 46.82 % over 5 |
| ss_cold | 300u | 48.65 | 658.1 | 253.3 | 281.7 | 0.2501 | 1 | thd_range 48.65 % over 5 |
| ss_cold | 500u | 41.56 | 710.2 | 252.8 | 281.9 | 0.008138 | 1 | thd_range 41.56 % over 5 |
| ss_cold | 1m | 19.07 | 824.6 | 268.8 | 298.5 | -0.5132 | 1 | thd_range 19.07 % over 5 |
| ss_cold | 2m | 0.7892 | 1060 | 294.8 | 324.9 | -1.662 | 1 |  |
| ff_cold | 100u | 19.84 | 399 | 240.9 | 268.3 | 1.274 | 1 | thd_range 19.84 % over 5 |
| ff_cold | 200u | 40.17 | 483.8 | 231.5 | 258.3 | 0.8875 | 1 | thd_range 40.17 % over 5 |
| ff_cold | 300u | 44.04 | 521.1 | 229.8 | 256.9 | 0.7285 | 1 | thd_range 44.04 % over 5 |
| ff_cold | 500u | 40.98 | 569.5 | 229.7 | 257.3 | 0.5286 | 1 | thd_range 40.98 % over 5 |
| ff_cold | 1m | 22.78 | 664.7 | 243.5 | 272.8 | 0.149 | 1 | thd_range 22.78 % over 5 |
| ff_cold | 2m | 1.148 | 874.2 | 272.3 | 303.4 | -0.666 | 1 |  |
| ss_cold_rlow | 100u | 15.24 | 531.2 | 269.4 | 299.9 | 1.116 | 1 | thd_range 15.24 % over 5 |
| ss_cold_rlow | 200u | 39.9 | 626.7 | 258.6 | 288.6 | 0.5821 | 1 | thd_range 39.9 % over 5 |
| ss_cold_rlow | 300u | 45.26 | 666.8 | 258.3 | 289 | 0.3623 | 1 | thd_range 45.26 % over 5 |
| ss_cold_rlow | 500u | 42.06 | 721.2 | 260.5 | 292.5 | 0.06899 | 1 | thd_range 42.06 % over 5 |
| ss_cold_rlow | 1m | 20.43 | 835.8 | 272.8 | 305.3 | -0.5407 | 1 | thd_range 20.43 % over 5 |
| ss_cold_rlow | 2m | 0.4625 | 1070 | 297.1 | 331.1 | -1.903 | 1 |  |
| ff_hot_low | 100u | 17.79 | 229.3 | 237.6 | 271 | 7.744 | 0 | thd_range 17.79 % over 5; regulated 0 count under 1 |
| ff_hot_low | 200u | 32.06 | 340 | 232.7 | 266 | 1.787 | 1 | thd_range 32.06 % over 5 |
| ff_hot_low | 300u | 33.59 | 392.5 | 232.2 | 265.6 | 1.304 | 1 | thd_range 33.59 % over 5 |
| ff_hot_low | 500u | 29.5 | 461.4 | 237.4 | 272 | 0.9021 | 1 | thd_range 29.5 % over 5 |
| ff_hot_low | 1m | 13.48 | 599 | 257.6 | 294.4 | 0.2776 | 1 | thd_range 13.48 % over 5 |
| ff_hot_low | 2m | 1.848 | 905.4 | 280.8 | 320.2 | -1.073 | 1 |  |
| ff_cold_rhigh | 100u | 32.19 | 414.6 | 227.8 | 252.9 | 1.195 | 1 | thd_range 32.19 % over 5 |
| ff_cold_rhigh | 200u | 45.08 | 478.7 | 222.4 | 247.6 | 0.8893 | 1 | thd_range 45.08 % over 5 |
| ff_cold_rhigh | 300u | 45.76 | 512.1 | 220 | 245.6 | 0.7371 | 1 | thd_range 45.76 % over 5 |
| ff_cold_rhigh | 500u | 39.76 | 558.1 | 219.1 | 244.9 | 0.5319 | 1 | thd_range 39.76 % over 5 |
| ff_cold_rhigh | 1m | 21.13 | 653.1 | 238.4 | 265.9 | 0.1291 | 1 | thd_range 21.13 % over 5 |
| ff_cold_rhigh | 2m | 1.781 | 864 | 268.1 | 297.4 | -0.7534 | 1 |  |
| ss_hot_rlow | 100u | 13.69 | 362.6 | 276.1 | 312.2 | 1.692 | 1 | thd_range 13.69 % over 5 |
| ss_hot_rlow | 200u | 33.01 | 501.3 | 263.3 | 298.5 | 0.8442 | 1 | thd_range 33.01 % over 5 |
| ss_hot_rlow | 300u | 35.32 | 557.9 | 262.6 | 298.2 | 0.5874 | 1 | thd_range 35.32 % over 5 |
| ss_hot_rlow | 500u | 29.93 | 634.6 | 267.4 | 304.1 | 0.2555 | 1 | thd_range 29.93 % over 5 |
| ss_hot_rlow | 1m | 11.31 | 799.8 | 287.8 | 326.2 | -0.4347 | 1 | thd_range 11.31 % over 5 |
| ss_hot_rlow | 2m | 1.11 | 1156 | 310.7 | 351.5 | -2.661 | 1 |  |

40 points miss an aim (thd_range at most 5, thd_2m_aim at most 3, regulated at least 1) or lack a value:

- tt amp=100u: thd_range 23.88 % over 5
- tt amp=200u: thd_range 38.85 % over 5
- tt amp=300u: thd_range 40.06 % over 5
- tt amp=500u: thd_range 34.22 % over 5
- tt amp=1m: thd_range 15.2 % over 5
- ss_hot amp=100u: thd_range 26.35 % over 5
- ss_hot amp=200u: thd_range 37.23 % over 5
- ss_hot amp=300u: thd_range 36.48 % over 5
- ss_hot amp=500u: thd_range 28.8 % over 5
- ss_hot amp=1m: thd_range 9.826 % over 5
- ss_cold amp=100u: thd_range 30.04 % over 5
- ss_cold amp=200u: thd_range 46.82 % over 5
- ss_cold amp=300u: thd_range 48.65 % over 5
- ss_cold amp=500u: thd_range 41.56 % over 5
- ss_cold amp=1m: thd_range 19.07 % over 5
- ff_cold amp=100u: thd_range 19.84 % over 5
- ff_cold amp=200u: thd_range 40.17 % over 5
- ff_cold amp=300u: thd_range 44.04 % over 5
- ff_cold amp=500u: thd_range 40.98 % over 5
- ff_cold amp=1m: thd_range 22.78 % over 5
- ss_cold_rlow amp=100u: thd_range 15.24 % over 5
- ss_cold_rlow amp=200u: thd_range 39.9 % over 5
- ss_cold_rlow amp=300u: thd_range 45.26 % over 5
- ss_cold_rlow amp=500u: thd_range 42.06 % over 5
- ss_cold_rlow amp=1m: thd_range 20.43 % over 5
- ff_hot_low amp=100u: thd_range 17.79 % over 5; regulated 0 count under 1
- ff_hot_low amp=200u: thd_range 32.06 % over 5
- ff_hot_low amp=300u: thd_range 33.59 % over 5
- ff_hot_low amp=500u: thd_range 29.5 % over 5
- ff_hot_low amp=1m: thd_range 13.48 % over 5
- ff_cold_rhigh amp=100u: thd_range 32.19 % over 5
- ff_cold_rhigh amp=200u: thd_range 45.08 % over 5
- ff_cold_rhigh amp=300u: thd_range 45.76 % over 5
- ff_cold_rhigh amp=500u: thd_range 39.76 % over 5
- ff_cold_rhigh amp=1m: thd_range 21.13 % over 5
- ss_hot_rlow amp=100u: thd_range 13.69 % over 5
- ss_hot_rlow amp=200u: thd_range 33.01 % over 5
- ss_hot_rlow amp=300u: thd_range 35.32 % over 5
- ss_hot_rlow amp=500u: thd_range 29.93 % over 5
- ss_hot_rlow amp=1m: thd_range 11.31 % over 5

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at OUT once the AGC has settled on a 100 MHz sine of amp pp with its mean, from idle: the 5% aimed for over the range | at most 5 | 48.649 | % | ss_cold amp=300u | 0.46246 | 48.649 | missed on the schematic |
| THD at OUT, 2 mA pp, at ff, 85 C, 1.71 V with passives low: the 3% aimed for | at most 3 | 1.8476 | % | ff_hot_low amp=2m | 1.8476 | 1.8476 | met on the schematic |
| 1 when settle.py finds the integrator's error within 5 mV over the last 200 ns and VCTL settled within 2%, else 0 | at least 1 | 0 | count | ff_hot_low amp=100u | 0 | 1 | missed on the schematic |
| VCTL within 2% of its final value, from the light turning on | at most 2 |  | us |  |  |  | not measured |
| mean DET - REF over the last 200 ns: the integrator's error | at least -5, at most 5 | 7.7444 | mV | ff_hot_low amp=100u | -2.661 | 7.7444 | missed on the schematic |
| final VCTL, mean over the last 200 ns (printed, gates nothing) | at least 0 | 229.34 | mV | ff_hot_low amp=100u | 229.34 | 1156.3 | met on the schematic (stretch) |
| OUT peak to peak over the last 200 ns: the regulated swing, 0.28 V within 25% | at least 210, at most 350 | 219.12 | mV | ff_cold_rhigh amp=500u | 219.12 | 310.71 | met on the schematic |
| TIA_OUT peak to peak over the last 200 ns (printed, gates nothing) | at least 0 | 244.87 | mV | ff_cold_rhigh amp=500u | 244.87 | 351.47 | met on the schematic (stretch) |
| VDD less the highest V(IN) while the AGC acquires | at least 0 | 288.77 | mV | ss_hot_rlow amp=2m | 288.77 | 1145.6 | met on the schematic |
