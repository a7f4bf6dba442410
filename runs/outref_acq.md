# Record of `make outref-acq`

Exit status 0 after 566 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
outref_acq tt: vctl_overload=1.0704, vctl_end=0.041114, acq_powerup_us=5.7876, acq_overload_us=2.7697, acq_recover_us=5.3088, half_swing_mv=38.756, half_swing_overload_mv=121.78
row outref_acq_powerup, met on the schematic: 5.78755 us (at most 8) at tt
row outref_acq_overload, met on the schematic: 2.76971 us (at most 3.5) at tt
row outref_acq_recover, met on the schematic: 5.30877 us (at most 7) at tt
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/outref_acq/tt/spec
outref_acq ss_hot: vctl_overload=1.2508, vctl_end=0.054893, acq_powerup_us=6.0027, acq_overload_us=2.937, acq_recover_us=6.1254, half_swing_mv=44.657, half_swing_overload_mv=127.56
row outref_acq_powerup, met on the schematic: 6.00265 us (at most 8) at ss_hot
row outref_acq_overload, met on the schematic: 2.93696 us (at most 3.5) at ss_hot
row outref_acq_recover, met on the schematic: 6.12542 us (at most 7) at ss_hot
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/outref_acq/ss_hot/spec
outref_acq ss_cold: vctl_overload=1.1159, vctl_end=0.046268, acq_powerup_us=7.6249, acq_overload_us=2.7876, acq_recover_us=5.9213, half_swing_mv=43.933, half_swing_overload_mv=123.07
row outref_acq_powerup, met on the schematic: 7.62485 us (at most 8) at ss_cold
row outref_acq_overload, met on the schematic: 2.78756 us (at most 3.5) at ss_cold
row outref_acq_recover, met on the schematic: 5.92127 us (at most 7) at ss_cold
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/outref_acq/ss_cold/spec
outref_acq ff_cold: vctl_overload=0.92781, vctl_end=0.026812, acq_powerup_us=5.1748, acq_overload_us=2.3614, acq_recover_us=4.4918, half_swing_mv=32.44, half_swing_overload_mv=115.31
row outref_acq_powerup, met on the schematic: 5.1748 us (at most 8) at ff_cold
row outref_acq_overload, met on the schematic: 2.36141 us (at most 3.5) at ff_cold
row outref_acq_recover, met on the schematic: 4.49177 us (at most 7) at ff_cold
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/outref_acq/ff_cold/spec
outref_dark tt: fast_off=3.699e-06, vctl_end=0.041072, acq_dark_us=4.5301, half_swing_mv=38.755
row outref_acq_dark, met on the schematic: 4.5301 us (at most 6.5) at tt
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/outref_dark/tt/spec
outref_dark ss_hot: fast_off=4.5687e-06, vctl_end=0.05487, acq_dark_us=5.646, half_swing_mv=44.657
row outref_acq_dark, met on the schematic: 5.64595 us (at most 6.5) at ss_hot
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/outref_dark/ss_hot/spec
outref_dark ss_cold: fast_off=5.5962e-06, vctl_end=0.046264, acq_dark_us=5.2375, half_swing_mv=43.933
row outref_acq_dark, met on the schematic: 5.2375 us (at most 6.5) at ss_cold
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/outref_dark/ss_cold/spec
outref_dark ff_cold: fast_off=3.1076e-06, vctl_end=0.026765, acq_dark_us=3.4003, half_swing_mv=32.439
row outref_acq_dark, met on the schematic: 3.4003 us (at most 6.5) at ff_cold
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/outref_dark/ff_cold/spec
```

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 20 uA pp through a 1 us supply ramp: time from the end of the ramp until OUTREF stays within 10% of the half swing of OUT's mean over a pattern period | at most 8 | 5.7876 | us | tt | 5.7876 | 5.7876 | met on the schematic |
| 2 mA pp from 20 uA pp: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean | at most 3.5 | 2.7697 | us | tt | 2.7697 | 2.7697 | met on the schematic |
| 20 uA pp after 5.1 us of 2 mA pp: time from the last bit of the overload until OUTREF stays within 10% of the 20 uA pp half swing of OUT's mean | at most 7 | 5.3088 | us | tt | 5.3088 | 5.3088 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 20 uA pp through a 1 us supply ramp: time from the end of the ramp until OUTREF stays within 10% of the half swing of OUT's mean over a pattern period | at most 8 | 6.0027 | us | ss_hot | 6.0027 | 6.0027 | met on the schematic |
| 2 mA pp from 20 uA pp: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean | at most 3.5 | 2.937 | us | ss_hot | 2.937 | 2.937 | met on the schematic |
| 20 uA pp after 5.1 us of 2 mA pp: time from the last bit of the overload until OUTREF stays within 10% of the 20 uA pp half swing of OUT's mean | at most 7 | 6.1254 | us | ss_hot | 6.1254 | 6.1254 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 20 uA pp through a 1 us supply ramp: time from the end of the ramp until OUTREF stays within 10% of the half swing of OUT's mean over a pattern period | at most 8 | 7.6249 | us | ss_cold | 7.6249 | 7.6249 | met on the schematic |
| 2 mA pp from 20 uA pp: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean | at most 3.5 | 2.7876 | us | ss_cold | 2.7876 | 2.7876 | met on the schematic |
| 20 uA pp after 5.1 us of 2 mA pp: time from the last bit of the overload until OUTREF stays within 10% of the 20 uA pp half swing of OUT's mean | at most 7 | 5.9213 | us | ss_cold | 5.9213 | 5.9213 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 20 uA pp through a 1 us supply ramp: time from the end of the ramp until OUTREF stays within 10% of the half swing of OUT's mean over a pattern period | at most 8 | 5.1748 | us | ff_cold | 5.1748 | 5.1748 | met on the schematic |
| 2 mA pp from 20 uA pp: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean | at most 3.5 | 2.3614 | us | ff_cold | 2.3614 | 2.3614 | met on the schematic |
| 20 uA pp after 5.1 us of 2 mA pp: time from the last bit of the overload until OUTREF stays within 10% of the 20 uA pp half swing of OUT's mean | at most 7 | 4.4918 | us | ff_cold | 4.4918 | 4.4918 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 20 uA pp from darkness, 9 us after the end of a 1 us supply ramp and so after the power-up fast path: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean. The 4.4 us at tt scales to 5.6 us at ss_hot, where the time constant is longest (2.31 us against 1.81 us), and the bound leaves about 15% over that, because the step of OUT's mean and what is left of OUTREF's power-up settling at the light differ between corners | at most 6.5 | 4.5301 | us | tt | 4.5301 | 4.5301 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 20 uA pp from darkness, 9 us after the end of a 1 us supply ramp and so after the power-up fast path: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean. The 4.4 us at tt scales to 5.6 us at ss_hot, where the time constant is longest (2.31 us against 1.81 us), and the bound leaves about 15% over that, because the step of OUT's mean and what is left of OUTREF's power-up settling at the light differ between corners | at most 6.5 | 5.646 | us | ss_hot | 5.646 | 5.646 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 20 uA pp from darkness, 9 us after the end of a 1 us supply ramp and so after the power-up fast path: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean. The 4.4 us at tt scales to 5.6 us at ss_hot, where the time constant is longest (2.31 us against 1.81 us), and the bound leaves about 15% over that, because the step of OUT's mean and what is left of OUTREF's power-up settling at the light differ between corners | at most 6.5 | 5.2375 | us | ss_cold | 5.2375 | 5.2375 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 20 uA pp from darkness, 9 us after the end of a 1 us supply ramp and so after the power-up fast path: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean. The 4.4 us at tt scales to 5.6 us at ss_hot, where the time constant is longest (2.31 us against 1.81 us), and the bound leaves about 15% over that, because the step of OUT's mean and what is left of OUTREF's power-up settling at the light differ between corners | at most 6.5 | 3.4003 | us | ff_cold | 3.4003 | 3.4003 | met on the schematic |
