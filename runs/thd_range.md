# Record of `make thd-range`

Exit status 1 after 1083 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
PASS  lock         1 of 1 items passed, 0 s
        pass files: 0 of 1 locked files are missing or changed
        note: this configuration includes no locked *.limits.toml, so its limits are its own
FAIL  spec         2 of 7 items passed, 1082 s
        fail thd_range: 48.8552 % (at most 5) at ss_cold amp=300u; 48 values from 0.83504 to 48.855, 40 outside
        fail thd_2m_aim: 3.99101 % (at most 3) at ff_hot_low amp=2m
        fail regulated: 0 count (at least 1) at ff_hot_low amp=100u; 48 values from 0 to 1, 1 outside
        fail settle: 1 of 48 runs gave no value: at ff_hot_low amp=100u, no line 'settle_us = number' was printed (only: vctl_final, out_swing, tia_swing, error_final, in_margin, vctl_mv, out_pp_mv, tia_pp_mv and 4 more); see build/thd_range/spec/agc_range/ff_hot_low_amp_100u/run.log
        fail error: 7.668104 mV (at least -5, at most 5) at ff_hot_low amp=100u; 48 values from -2.431 to 7.6681, 1 outside
        pass out_swing: 220.3158 mV (at least 210, at most 350) at ff_cold_rhigh amp=500u; 48 values from 220.32 to 312.47
        pass in_headroom: 262.555 mV (at least 0) at ss_hot_rlow amp=2m; 48 values from 262.56 to 1140
        note: bias, agc_det, agc_int, buf: simulated from the SPICE netlist, with no layout extracted
        note: thd_2m_aim: the 3% aim at 2 mA pp is stated at the crossing ff, 85 C, 1.71 V with passives low, the worst for THD
        note: stretch row vctl, met on the schematic: 230.2012 mV (at least 0) at ff_hot_low amp=100u; 48 values from 230.2 to 1134.4
        note: stretch row tia_swing, met on the schematic: 245.0896 mV (at least 0) at ff_cold_rhigh amp=500u; 48 values from 245.09 to 350.86
SIGNOFF FAIL thd_range (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
```

## points.md

| Corner | amp | thd_range (%) | vctl (mV) | out_swing (mV) | tia_swing (mV) | error (mV) | regulated (count) | Misses |
|---|---|---|---|---|---|---|---|---|
| tt | 100u | 23.6 | 392.8 | 253.3 | 282.3 | 1.274 | 1 | thd_range 23.6 % over 5 |
| tt | 200u | 38.89 | 485 | 245.8 | 274.5 | 0.8302 | 1 | thd_range 38.89 % over 5 |
| tt | 300u | 40.23 | 529.3 | 244.6 | 273.7 | 0.6342 | 1 | thd_range 40.23 % over 5 |
| tt | 500u | 34.56 | 590.1 | 247.6 | 277.5 | 0.3785 | 1 | thd_range 34.56 % over 5 |
| tt | 1m | 15.88 | 717.4 | 267.4 | 299 | -0.1373 | 1 | thd_range 15.88 % over 5 |
| tt | 2m | 1.402 | 982.5 | 291.7 | 325 | -1.235 | 1 |  |
| ss_hot | 100u | 26.24 | 401.9 | 262 | 292.5 | 1.25 | 1 | thd_range 26.24 % over 5 |
| ss_hot | 200u | 37.41 | 499.3 | 256.1 | 286.9 | 0.7496 | 1 | thd_range 37.41 % over 5 |
| ss_hot | 300u | 36.77 | 549.9 | 256.2 | 287.6 | 0.518 | 1 | thd_range 36.77 % over 5 |
| ss_hot | 500u | 29.23 | 623.4 | 263.2 | 295.5 | 0.1972 | 1 | thd_range 29.23 % over 5 |
| ss_hot | 1m | 10.41 | 788.2 | 284.1 | 317.6 | -0.5099 | 1 | thd_range 10.41 % over 5 |
| ss_hot | 2m | 1.855 | 1128 | 306.6 | 342.1 | -2.319 | 1 |  |
| ss_cold | 100u | 29.93 | 555.1 | 259.8 | 285.2 | 0.739 | 1 | thd_range 29.93 % over 5 |
| ss_cold | 200u | 46.91 | 624.1 | 256.2 | 282.5 | 0.4104 | 1 | thd_range 46.91 % over 5 |
| ss_cold | 300u | 48.86 | 660.2 | 255.4 | 282.5 | 0.2411 | 1 | thd_range 48.86 % over 5 |
| ss_cold | 500u | 41.88 | 712.2 | 254.8 | 282.7 | -0.0005225 | 1 | thd_range 41.88 % over 5 |
| ss_cold | 1m | 19.49 | 826 | 270.5 | 298.6 | -0.5249 | 1 | thd_range 19.49 % over 5 |
| ss_cold | 2m | 0.835 | 1054 | 295.9 | 324.6 | -1.638 | 1 |  |
| ff_cold | 100u | 19.53 | 401.4 | 243 | 269.3 | 1.263 | 1 | thd_range 19.53 % over 5 |
| ff_cold | 200u | 40.11 | 487 | 233.2 | 258.9 | 0.8742 | 1 | thd_range 40.11 % over 5 |
| ff_cold | 300u | 44.07 | 524.4 | 231.4 | 257.3 | 0.7152 | 1 | thd_range 44.07 % over 5 |
| ff_cold | 500u | 41.14 | 572.7 | 231.1 | 257.4 | 0.5159 | 1 | thd_range 41.14 % over 5 |
| ff_cold | 1m | 23.21 | 667.3 | 245 | 272.4 | 0.1352 | 1 | thd_range 23.21 % over 5 |
| ff_cold | 2m | 1.272 | 870.5 | 273.2 | 302.8 | -0.6471 | 1 |  |
| ss_cold_rlow | 100u | 14.99 | 532.5 | 272.6 | 301.2 | 1.116 | 1 | thd_range 14.99 % over 5 |
| ss_cold_rlow | 200u | 39.94 | 628.8 | 261.5 | 289.6 | 0.577 | 1 | thd_range 39.94 % over 5 |
| ss_cold_rlow | 300u | 45.44 | 669.1 | 261.2 | 290 | 0.3544 | 1 | thd_range 45.44 % over 5 |
| ss_cold_rlow | 500u | 42.43 | 723.4 | 263.3 | 293.2 | 0.05845 | 1 | thd_range 42.43 % over 5 |
| ss_cold_rlow | 1m | 20.97 | 837.3 | 275.4 | 305.8 | -0.56 | 1 | thd_range 20.97 % over 5 |
| ss_cold_rlow | 2m | 1.07 | 1065 | 299.4 | 331 | -1.89 | 1 |  |
| ff_hot_low | 100u | 17.18 | 230.2 | 240.9 | 273.4 | 7.668 | 0 | thd_range 17.18 % over 5; regulated 0 count under 1 |
| ff_hot_low | 200u | 31.94 | 343.2 | 235.1 | 267.3 | 1.75 | 1 | thd_range 31.94 % over 5 |
| ff_hot_low | 300u | 33.68 | 396 | 234.1 | 266.5 | 1.283 | 1 | thd_range 33.68 % over 5 |
| ff_hot_low | 500u | 29.92 | 464.7 | 239.4 | 272.8 | 0.8861 | 1 | thd_range 29.92 % over 5 |
| ff_hot_low | 1m | 14.66 | 598.6 | 259.3 | 295 | 0.2815 | 1 | thd_range 14.66 % over 5 |
| ff_hot_low | 2m | 3.991 | 874.4 | 280 | 317.7 | -0.9227 | 1 | thd_2m_aim 3.991 % over 3 |
| ff_cold_rhigh | 100u | 32.05 | 417.3 | 229.6 | 253.7 | 1.181 | 1 | thd_range 32.05 % over 5 |
| ff_cold_rhigh | 200u | 45.11 | 481.7 | 223.9 | 248.2 | 0.8757 | 1 | thd_range 45.11 % over 5 |
| ff_cold_rhigh | 300u | 45.86 | 515.2 | 221.4 | 246 | 0.7237 | 1 | thd_range 45.86 % over 5 |
| ff_cold_rhigh | 500u | 39.95 | 561.1 | 220.3 | 245.1 | 0.5198 | 1 | thd_range 39.95 % over 5 |
| ff_cold_rhigh | 1m | 21.54 | 655.4 | 239.5 | 265.5 | 0.1175 | 1 | thd_range 21.54 % over 5 |
| ff_cold_rhigh | 2m | 1.402 | 859.7 | 268.7 | 296.7 | -0.7344 | 1 |  |
| ss_hot_rlow | 100u | 13.35 | 363.9 | 279.8 | 314.1 | 1.687 | 1 | thd_range 13.35 % over 5 |
| ss_hot_rlow | 200u | 33.08 | 504.2 | 266.5 | 299.8 | 0.8306 | 1 | thd_range 33.08 % over 5 |
| ss_hot_rlow | 300u | 35.56 | 560.9 | 265.7 | 299.4 | 0.5747 | 1 | thd_range 35.56 % over 5 |
| ss_hot_rlow | 500u | 30.38 | 637.5 | 270.5 | 305.2 | 0.2446 | 1 | thd_range 30.38 % over 5 |
| ss_hot_rlow | 1m | 12.03 | 799.9 | 290.8 | 327.1 | -0.4409 | 1 | thd_range 12.03 % over 5 |
| ss_hot_rlow | 2m | 2.232 | 1134 | 312.5 | 350.9 | -2.431 | 1 |  |

41 points miss an aim (thd_range at most 5, thd_2m_aim at most 3, regulated at least 1) or lack a value:

- tt amp=100u: thd_range 23.6 % over 5
- tt amp=200u: thd_range 38.89 % over 5
- tt amp=300u: thd_range 40.23 % over 5
- tt amp=500u: thd_range 34.56 % over 5
- tt amp=1m: thd_range 15.88 % over 5
- ss_hot amp=100u: thd_range 26.24 % over 5
- ss_hot amp=200u: thd_range 37.41 % over 5
- ss_hot amp=300u: thd_range 36.77 % over 5
- ss_hot amp=500u: thd_range 29.23 % over 5
- ss_hot amp=1m: thd_range 10.41 % over 5
- ss_cold amp=100u: thd_range 29.93 % over 5
- ss_cold amp=200u: thd_range 46.91 % over 5
- ss_cold amp=300u: thd_range 48.86 % over 5
- ss_cold amp=500u: thd_range 41.88 % over 5
- ss_cold amp=1m: thd_range 19.49 % over 5
- ff_cold amp=100u: thd_range 19.53 % over 5
- ff_cold amp=200u: thd_range 40.11 % over 5
- ff_cold amp=300u: thd_range 44.07 % over 5
- ff_cold amp=500u: thd_range 41.14 % over 5
- ff_cold amp=1m: thd_range 23.21 % over 5
- ss_cold_rlow amp=100u: thd_range 14.99 % over 5
- ss_cold_rlow amp=200u: thd_range 39.94 % over 5
- ss_cold_rlow amp=300u: thd_range 45.44 % over 5
- ss_cold_rlow amp=500u: thd_range 42.43 % over 5
- ss_cold_rlow amp=1m: thd_range 20.97 % over 5
- ff_hot_low amp=100u: thd_range 17.18 % over 5; regulated 0 count under 1
- ff_hot_low amp=200u: thd_range 31.94 % over 5
- ff_hot_low amp=300u: thd_range 33.68 % over 5
- ff_hot_low amp=500u: thd_range 29.92 % over 5
- ff_hot_low amp=1m: thd_range 14.66 % over 5
- ff_hot_low amp=2m: thd_2m_aim 3.991 % over 3
- ff_cold_rhigh amp=100u: thd_range 32.05 % over 5
- ff_cold_rhigh amp=200u: thd_range 45.11 % over 5
- ff_cold_rhigh amp=300u: thd_range 45.86 % over 5
- ff_cold_rhigh amp=500u: thd_range 39.95 % over 5
- ff_cold_rhigh amp=1m: thd_range 21.54 % over 5
- ss_hot_rlow amp=100u: thd_range 13.35 % over 5
- ss_hot_rlow amp=200u: thd_range 33.08 % over 5
- ss_hot_rlow amp=300u: thd_range 35.56 % over 5
- ss_hot_rlow amp=500u: thd_range 30.38 % over 5
- ss_hot_rlow amp=1m: thd_range 12.03 % over 5

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD at OUT once the AGC has settled on a 100 MHz sine of amp pp with its mean, from idle: the 5% aimed for over the range | at most 5 | 48.855 | % | ss_cold amp=300u | 0.83504 | 48.855 | missed on the schematic |
| THD at OUT, 2 mA pp, at ff, 85 C, 1.71 V with passives low: the 3% aimed for | at most 3 | 3.991 | % | ff_hot_low amp=2m | 3.991 | 3.991 | missed on the schematic |
| 1 when settle.py finds the integrator's error within 5 mV over the last 200 ns and VCTL settled within 2%, else 0 | at least 1 | 0 | count | ff_hot_low amp=100u | 0 | 1 | missed on the schematic |
| VCTL within 2% of its final value, from the light turning on | at most 2 |  | us |  |  |  | not measured |
| mean DET - REF over the last 200 ns: the integrator's error | at least -5, at most 5 | 7.6681 | mV | ff_hot_low amp=100u | -2.431 | 7.6681 | missed on the schematic |
| final VCTL, mean over the last 200 ns (printed, gates nothing) | at least 0 | 230.2 | mV | ff_hot_low amp=100u | 230.2 | 1134.4 | met on the schematic (stretch) |
| OUT peak to peak over the last 200 ns: the regulated swing, 0.28 V within 25% | at least 210, at most 350 | 220.32 | mV | ff_cold_rhigh amp=500u | 220.32 | 312.47 | met on the schematic |
| TIA_OUT peak to peak over the last 200 ns (printed, gates nothing) | at least 0 | 245.09 | mV | ff_cold_rhigh amp=500u | 245.09 | 350.86 | met on the schematic (stretch) |
| VDD less the highest V(IN) while the AGC acquires | at least 0 | 262.56 | mV | ss_hot_rlow amp=2m | 262.56 | 1140 | met on the schematic |
