# Record of `make test-read-300`

Exit status 0 after 249 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
testmode tt mismatch: zt_ac_ohm=4278.4..4443.5(sigma 25.5), tout_before=1.2349..1.2793(sigma 0.00731), tout_during=1.1901..1.2358(sigma 0.00735), vctl_before=0.00093135..0.0018241(sigma 0.000146), vctl_during=0.0012915..0.0022634(sigma 0.000158), zt_test_ohm=4281.7..4494.3(sigma 37.3), err_pct=-0.91855..2.1267(sigma 0.636), vctl_shift_mv=0.35367..0.43924(sigma 0.0132), v0_v=1.2349..1.2793(sigma 0.00731), v1_v=1.1901..1.2358(sigma 0.00735), itest_v=1.0353..1.0381(sigma 0.000455), itest_inj_v=1.0353..1.0381(sigma 0.000455)
row test_read, met on the schematic: 2.494046 % (at least -5, at most 5) at tt, 3sigma of 300 samples; 2 values from -1.3208 to 2.494
row test_agc_idle, met on the schematic: 0.4392375 mV (at most 10) at tt sample 242; 300 values from 0.35367 to 0.43924
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/test_read_300/tt/spec
testmode ss_hot mismatch: zt_ac_ohm=4944.2..5130(sigma 28.7), tout_before=1.2598..1.3036(sigma 0.00728), tout_during=1.2081..1.2533(sigma 0.00735), vctl_before=0.0014203..0.0024818(sigma 0.000176), vctl_during=0.0019156..0.003057(sigma 0.000187), zt_test_ohm=4956.3..5196.9(sigma 41.6), err_pct=-0.7124..2.2345(sigma 0.603), vctl_shift_mv=0.48532..0.5753(sigma 0.0141), v0_v=1.2598..1.3036(sigma 0.00728), v1_v=1.2081..1.2533(sigma 0.00735), itest_v=0.94912..0.95208(sigma 0.000491), itest_inj_v=0.9491..0.95207(sigma 0.000491)
row test_read, met on the schematic: 2.557341 % (at least -5, at most 5) at ss_hot, 3sigma of 300 samples; 2 values from -1.0587 to 2.5573
row test_agc_idle, met on the schematic: 0.5752973 mV (at most 10) at ss_hot sample 242; 300 values from 0.48532 to 0.5753
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/test_read_300/ss_hot/spec
testmode ss_cold mismatch: zt_ac_ohm=4754.5..4942.3(sigma 30), tout_before=1.429..1.4706(sigma 0.00677), tout_during=1.3788..1.4225(sigma 0.00688), vctl_before=0.0011319..0.0021658(sigma 0.000178), vctl_during=0.0011969..0.0022198(sigma 0.000176), zt_test_ohm=4760.8..5024.3(sigma 47.4), err_pct=-1.0623..2.8863(sigma 0.77), vctl_shift_mv=0.041026..0.072783(sigma 0.00524), v0_v=1.429..1.4706(sigma 0.00677), v1_v=1.3788..1.4225(sigma 0.00688), itest_v=0.78342..0.78937(sigma 0.000878), itest_inj_v=0.78341..0.78936(sigma 0.000877)
row test_read, met on the schematic: 3.20609 % (at least -5, at most 5) at ss_cold, 3sigma of 300 samples; 2 values from -1.4168 to 3.2061
row test_agc_idle, met on the schematic: 0.07278264 mV (at most 10) at ss_cold sample 225; 300 values from 0.041026 to 0.072783
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/test_read_300/ss_cold/spec
testmode ff_cold mismatch: zt_ac_ohm=3603.3..3746.7(sigma 22.1), tout_before=1.2252..1.2687(sigma 0.00719), tout_during=1.1874..1.2321(sigma 0.00723), vctl_before=0.00048138..0.0011446(sigma 0.000108), vctl_during=0.00070214..0.0014407(sigma 0.00012), zt_test_ohm=3599.4..3789.9(sigma 33.4), err_pct=-1.1446..2.1901(sigma 0.692), vctl_shift_mv=0.21615..0.29612(sigma 0.0123), v0_v=1.2252..1.2687(sigma 0.00719), v1_v=1.1874..1.2321(sigma 0.00723), itest_v=1.111..1.1136(sigma 0.000428), itest_inj_v=1.111..1.1136(sigma 0.000428)
row test_read, met on the schematic: 2.579907 % (at least -5, at most 5) at ff_cold, 3sigma of 300 samples; 2 values from -1.5724 to 2.5799
row test_agc_idle, met on the schematic: 0.2961209 mV (at most 10) at ff_cold sample 242; 300 values from 0.21615 to 0.29612
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/test_read_300/ff_cold/spec
```

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.494 | % | tt, 3sigma of 300 samples | -1.3208 | 2.494 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.43924 | mV | tt sample 242 | 0.35367 | 0.43924 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.5573 | % | ss_hot, 3sigma of 300 samples | -1.0587 | 2.5573 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.5753 | mV | ss_hot sample 242 | 0.48532 | 0.5753 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 3.2061 | % | ss_cold, 3sigma of 300 samples | -1.4168 | 3.2061 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.072783 | mV | ss_cold sample 225 | 0.041026 | 0.072783 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transimpedance read through test mode (100 uA forced, 10:1 assumed) against the AC mid-band value (10 MHz) of the same run, untrimmed; mean and 3 sigma | at least -5, at most 5 | 2.5799 | % | ff_cold, 3sigma of 300 samples | -1.5724 | 2.5799 | met on the schematic |
| AGC control voltage shift while test mode injects: the AGC stays idle | at most 10 | 0.29612 | mV | ff_cold sample 242 | 0.21615 | 0.29612 | met on the schematic |
