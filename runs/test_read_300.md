# Record of `make test-read-300`

Exit status 0 after 225 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
testmode tt mismatch: zt_ac_ohm=4299.3..4433.2(sigma 25.3), tout_before=1.2169..1.2561(sigma 0.00699), tout_during=1.173..1.2125(sigma 0.00704), vctl_before=0.001001..0.0016787(sigma 0.00013), vctl_during=0.0013677..0.0020944(sigma 0.00014), zt_test_ohm=4266.4..4481.7(sigma 39.3), err_pct=-1.2758..2.4099(sigma 0.655), vctl_shift_mv=0.35989..0.42141(sigma 0.012)
row test_read, met on the schematic: 2.646213 % (at least -5, at most 5) at tt, 3sigma of 300 samples; 2 values from -1.2821 to 2.6462
row test_agc_idle, met on the schematic: 0.4214094 mV (at most 10) at tt sample 275; 300 values from 0.35989 to 0.42141
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/test_read_300/tt/spec
testmode ss_hot mismatch: zt_ac_ohm=4974.6..5128.1(sigma 28.5), tout_before=1.2398..1.2787(sigma 0.00694), tout_during=1.1889..1.2282(sigma 0.007), vctl_before=0.0015072..0.0023194(sigma 0.000156), vctl_during=0.0020097..0.0028678(sigma 0.000166), zt_test_ohm=4948.6..5186.7(sigma 43.7), err_pct=-1.0537..2.4509(sigma 0.621), vctl_shift_mv=0.48742..0.55729(sigma 0.0132)
row test_read, met on the schematic: 2.665133 % (at least -5, at most 5) at ss_hot, 3sigma of 300 samples; 2 values from -1.0608 to 2.6651
row test_agc_idle, met on the schematic: 0.5572864 mV (at most 10) at ss_hot sample 275; 300 values from 0.48742 to 0.55729
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/test_read_300/ss_hot/spec
testmode ss_cold mismatch: zt_ac_ohm=4788.3..4945.6(sigma 28.6), tout_before=1.4174..1.4542(sigma 0.00646), tout_during=1.3682..1.4056(sigma 0.00655), vctl_before=0.0011899..0.0020751(sigma 0.00016), vctl_during=0.0012539..0.0021187(sigma 0.000158), zt_test_ohm=4745.2..5022.3(sigma 49.3), err_pct=-1.4756..2.9012(sigma 0.787), vctl_shift_mv=0.043682..0.070504(sigma 0.00496)
row test_read, met on the schematic: 3.241273 % (at least -5, at most 5) at ss_cold, 3sigma of 300 samples; 2 values from -1.4792 to 3.2413
row test_agc_idle, met on the schematic: 0.07050355 mV (at most 10) at ss_cold sample 242; 300 values from 0.043682 to 0.070504
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/test_read_300/ss_cold/spec
testmode ff_cold mismatch: zt_ac_ohm=3621.5..3738(sigma 21.8), tout_before=1.2097..1.2478(sigma 0.00681), tout_during=1.1727..1.2111(sigma 0.00685), vctl_before=0.00053005..0.0010356(sigma 9.65e-05), vctl_during=0.00075775..0.0013138(sigma 0.000107), zt_test_ohm=3584.7..3781(sigma 35.1), err_pct=-1.5427..2.4778(sigma 0.713), vctl_shift_mv=0.2277..0.28043(sigma 0.0109)
row test_read, met on the schematic: 2.733725 % (at least -5, at most 5) at ff_cold, 3sigma of 300 samples; 2 values from -1.542 to 2.7337
row test_agc_idle, met on the schematic: 0.2804339 mV (at most 10) at ff_cold sample 275; 300 values from 0.2277 to 0.28043
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/test_read_300/ff_cold/spec
```

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.6462 | % | tt, 3sigma of 300 samples | -1.2821 | 2.6462 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.42141 | mV | tt sample 275 | 0.35989 | 0.42141 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.6651 | % | ss_hot, 3sigma of 300 samples | -1.0608 | 2.6651 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.55729 | mV | ss_hot sample 275 | 0.48742 | 0.55729 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 3.2413 | % | ss_cold, 3sigma of 300 samples | -1.4792 | 3.2413 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.070504 | mV | ss_cold sample 242 | 0.043682 | 0.070504 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.7337 | % | ff_cold, 3sigma of 300 samples | -1.542 | 2.7337 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.28043 | mV | ff_cold sample 275 | 0.2277 | 0.28043 | met on the schematic |
