# Record of `make test-read-300`

Exit status 0 after 405 s, from the schematic. Lines below are the run's own verdicts.

```
testmode tt mismatch: zt_ac_ohm=4289.6..4448.3(sigma 27.4), tout_before=1.2191..1.2591(sigma 0.00674), tout_during=1.1751..1.2158(sigma 0.00679), vctl_before=0.0017909..0.0027981(sigma 0.000182), vctl_during=0.002056..0.0030943(sigma 0.000189), zt_test_ohm=4295.2..4491.3(sigma 37.3), err_pct=-0.97147..2.5864(sigma 0.613), vctl_shift_mv=0.24153..0.29783(sigma 0.00961)
row test_read, met on the schematic: 2.417238 % (at least -5, at most 5) at tt, 3sigma of 300 samples; 2 values from -1.2581 to 2.4172
row test_agc_idle, met on the schematic: 0.2978303 mV (at most 10) at tt sample 294; 300 values from 0.24153 to 0.29783
testmode ss_hot mismatch: zt_ac_ohm=4967.8..5142.6(sigma 30.7), tout_before=1.2393..1.2793(sigma 0.00676), tout_during=1.1884..1.2291(sigma 0.00682), vctl_before=0.0025644..0.0037575(sigma 0.000218), vctl_during=0.0028901..0.0041373(sigma 0.000226), zt_test_ohm=4976.7..5198.2(sigma 41.6), err_pct=-0.72861..2.5852(sigma 0.579), vctl_shift_mv=0.31572..0.38469(sigma 0.0116)
row test_read, met on the schematic: 2.441915 % (at least -5, at most 5) at ss_hot, 3sigma of 300 samples; 2 values from -1.0327 to 2.4419
row test_agc_idle, met on the schematic: 0.3846939 mV (at most 10) at ss_hot sample 294; 300 values from 0.31572 to 0.38469
testmode ss_cold mismatch: zt_ac_ohm=4782.1..4958.3(sigma 30.5), tout_before=1.4172..1.4554(sigma 0.00633), tout_during=1.368..1.4073(sigma 0.00643), vctl_before=0.0018554..0.0028013(sigma 0.000181), vctl_during=0.0019259..0.002871(sigma 0.00018), zt_test_ohm=4788.6..5027(sigma 46), err_pct=-1.0694..3.2122(sigma 0.724), vctl_shift_mv=0.042215..0.094026(sigma 0.00846)
row test_read, met on the schematic: 2.938652 % (at least -5, at most 5) at ss_cold, 3sigma of 300 samples; 2 values from -1.4038 to 2.9387
row test_agc_idle, met on the schematic: 0.09402647 mV (at most 10) at ss_cold sample 158; 300 values from 0.042215 to 0.094026
testmode ff_cold mismatch: zt_ac_ohm=3614.9..3750.7(sigma 23.6), tout_before=1.2145..1.2536(sigma 0.00656), tout_during=1.1772..1.2172(sigma 0.00661), vctl_before=0.0010811..0.0018618(sigma 0.000142), vctl_during=0.0012674..0.0020746(sigma 0.000147), zt_test_ohm=3612.7..3787.7(sigma 33.2), err_pct=-1.2193..2.6503(sigma 0.667), vctl_shift_mv=0.17067..0.21282(sigma 0.00737)
row test_read, met on the schematic: 2.489263 % (at least -5, at most 5) at ff_cold, 3sigma of 300 samples; 2 values from -1.5129 to 2.4893
row test_agc_idle, met on the schematic: 0.2128204 mV (at most 10) at ff_cold sample 256; 300 values from 0.17067 to 0.21282
```

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.4172 | % | tt, 3sigma of 300 samples | -1.2581 | 2.4172 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.29783 | mV | tt sample 294 | 0.24153 | 0.29783 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.4419 | % | ss_hot, 3sigma of 300 samples | -1.0327 | 2.4419 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.38469 | mV | ss_hot sample 294 | 0.31572 | 0.38469 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.9387 | % | ss_cold, 3sigma of 300 samples | -1.4038 | 2.9387 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.094026 | mV | ss_cold sample 158 | 0.042215 | 0.094026 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.4893 | % | ff_cold, 3sigma of 300 samples | -1.5129 | 2.4893 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.21282 | mV | ff_cold sample 256 | 0.17067 | 0.21282 | met on the schematic |
