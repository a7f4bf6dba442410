# Record of `make test-read-300`

Exit status 0 after 193 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
testmode tt mismatch: zt_ac_ohm=4272.8..4449.2(sigma 26.5), tout_before=1.2143..1.2592(sigma 0.00715), tout_during=1.1694..1.2157(sigma 0.00721), vctl_before=0.00092833..0.00182(sigma 0.000146), vctl_during=0.0012846..0.0022553(sigma 0.000158), zt_test_ohm=4278.5..4502(sigma 38.2), err_pct=-0.83133..2.2227(sigma 0.636), vctl_shift_mv=0.34941..0.43532(sigma 0.0132)
row test_read, met on the schematic: 2.58293 % (at least -5, at most 5) at tt, 3sigma of 300 samples; 2 values from -1.2355 to 2.5829
row test_agc_idle, met on the schematic: 0.4353243 mV (at most 10) at tt sample 242; 300 values from 0.34941 to 0.43532
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/test_read_300/tt/spec
testmode ss_hot mismatch: zt_ac_ohm=4957..5145.3(sigma 29.5), tout_before=1.2372..1.2815(sigma 0.00711), tout_during=1.1853..1.2311(sigma 0.00718), vctl_before=0.0014174..0.0024783(sigma 0.000176), vctl_during=0.001908..0.003049(sigma 0.000187), zt_test_ohm=4969.3..5212.3(sigma 42.2), err_pct=-0.65594..2.2739(sigma 0.604), vctl_shift_mv=0.48029..0.57067(sigma 0.0142)
row test_read, met on the schematic: 2.605819 % (at least -5, at most 5) at ss_hot, 3sigma of 300 samples; 2 values from -1.0173 to 2.6058
row test_agc_idle, met on the schematic: 0.5706674 mV (at most 10) at ss_hot sample 242; 300 values from 0.48029 to 0.57067
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/test_read_300/ss_hot/spec
testmode ss_cold mismatch: zt_ac_ohm=4773.6..4964.7(sigma 29.6), tout_before=1.4152..1.457(sigma 0.00667), tout_during=1.3648..1.4087(sigma 0.00676), vctl_before=0.0011443..0.0021818(sigma 0.000179), vctl_during=0.0012066..0.0022331(sigma 0.000177), zt_test_ohm=4781.1..5044.5(sigma 47.6), err_pct=-1.0576..2.7952(sigma 0.77), vctl_shift_mv=0.038786..0.070092(sigma 0.00516)
row test_read, met on the schematic: 3.178759 % (at least -5, at most 5) at ss_cold, 3sigma of 300 samples; 2 values from -1.4416 to 3.1788
row test_agc_idle, met on the schematic: 0.0700918 mV (at most 10) at ss_cold sample 225; 300 values from 0.038786 to 0.070092
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/test_read_300/ss_cold/spec
testmode ff_cold mismatch: zt_ac_ohm=3603..3752.9(sigma 22.8), tout_before=1.2073..1.2508(sigma 0.00699), tout_during=1.1694..1.2142(sigma 0.00704), vctl_before=0.00048246..0.0011444(sigma 0.000108), vctl_during=0.0006987..0.0014381(sigma 0.00012), zt_test_ohm=3601.5..3798.4(sigma 34.1), err_pct=-1.0516..2.2826(sigma 0.693), vctl_shift_mv=0.21387..0.29371(sigma 0.0122)
row test_read, met on the schematic: 2.664772 % (at least -5, at most 5) at ff_cold, 3sigma of 300 samples; 2 values from -1.4927 to 2.6648
row test_agc_idle, met on the schematic: 0.2937113 mV (at most 10) at ff_cold sample 242; 300 values from 0.21387 to 0.29371
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/test_read_300/ff_cold/spec
```

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.5829 | % | tt, 3sigma of 300 samples | -1.2355 | 2.5829 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.43532 | mV | tt sample 242 | 0.34941 | 0.43532 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.6058 | % | ss_hot, 3sigma of 300 samples | -1.0173 | 2.6058 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.57067 | mV | ss_hot sample 242 | 0.48029 | 0.57067 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 3.1788 | % | ss_cold, 3sigma of 300 samples | -1.4416 | 3.1788 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.070092 | mV | ss_cold sample 225 | 0.038786 | 0.070092 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.6648 | % | ff_cold, 3sigma of 300 samples | -1.4927 | 2.6648 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.29371 | mV | ff_cold sample 242 | 0.21387 | 0.29371 | met on the schematic |
