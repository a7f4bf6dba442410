# Record of `make outref-acq`

Exit status 0 after 783 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
outref_acq tt: vctl_overload=1.0478, vctl_end=0.04072, acq_powerup_us=5.7985, acq_overload_us=2.7747, acq_recover_us=5.3196, half_swing_mv=38.695, half_swing_overload_mv=122.85
row outref_acq_powerup, met on the schematic: 5.79855 us (at most 8) at tt
row outref_acq_overload, met on the schematic: 2.77466 us (at most 3.5) at tt
row outref_acq_recover, met on the schematic: 5.31957 us (at most 7) at tt
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/tt/spec
outref_acq ss_hot: vctl_overload=1.2128, vctl_end=0.054489, acq_powerup_us=6.003, acq_overload_us=2.9916, acq_recover_us=6.1364, half_swing_mv=44.819, half_swing_overload_mv=128.41
row outref_acq_powerup, met on the schematic: 6.00305 us (at most 8) at ss_hot
row outref_acq_overload, met on the schematic: 2.99161 us (at most 3.5) at ss_hot
row outref_acq_recover, met on the schematic: 6.13637 us (at most 7) at ss_hot
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/ss_hot/spec
outref_acq ss_cold: vctl_overload=1.1069, vctl_end=0.046652, acq_powerup_us=7.6251, acq_overload_us=2.9225, acq_recover_us=5.932, half_swing_mv=44.117, half_swing_overload_mv=124.11
row outref_acq_powerup, met on the schematic: 7.6251 us (at most 8) at ss_cold
row outref_acq_overload, met on the schematic: 2.92246 us (at most 3.5) at ss_cold
row outref_acq_recover, met on the schematic: 5.93197 us (at most 7) at ss_cold
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/ss_cold/spec
outref_acq ff_cold: vctl_overload=0.92133, vctl_end=0.026663, acq_powerup_us=5.175, acq_overload_us=2.3615, acq_recover_us=4.4919, half_swing_mv=32.408, half_swing_overload_mv=116.32
row outref_acq_powerup, met on the schematic: 5.17505 us (at most 8) at ff_cold
row outref_acq_overload, met on the schematic: 2.36146 us (at most 3.5) at ff_cold
row outref_acq_recover, met on the schematic: 4.49192 us (at most 7) at ff_cold
Not a sign-off. Schematic of bias, agc_det, agc_int, buf, outref; runs in build/outref_acq/ff_cold/spec
```

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 20 uA pp through a 1 us supply ramp: time from the end of the ramp until OUTREF stays within 10% of the half swing of OUT's mean over a pattern period | at most 8 | 5.7985 | us | tt | 5.7985 | 5.7985 | met on the schematic |
| 2 mA pp from 20 uA pp: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean | at most 3.5 | 2.7747 | us | tt | 2.7747 | 2.7747 | met on the schematic |
| 20 uA pp after 5.1 us of 2 mA pp: time from the last bit of the overload until OUTREF stays within 10% of the 20 uA pp half swing of OUT's mean | at most 7 | 5.3196 | us | tt | 5.3196 | 5.3196 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 20 uA pp through a 1 us supply ramp: time from the end of the ramp until OUTREF stays within 10% of the half swing of OUT's mean over a pattern period | at most 8 | 6.003 | us | ss_hot | 6.003 | 6.003 | met on the schematic |
| 2 mA pp from 20 uA pp: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean | at most 3.5 | 2.9916 | us | ss_hot | 2.9916 | 2.9916 | met on the schematic |
| 20 uA pp after 5.1 us of 2 mA pp: time from the last bit of the overload until OUTREF stays within 10% of the 20 uA pp half swing of OUT's mean | at most 7 | 6.1364 | us | ss_hot | 6.1364 | 6.1364 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 20 uA pp through a 1 us supply ramp: time from the end of the ramp until OUTREF stays within 10% of the half swing of OUT's mean over a pattern period | at most 8 | 7.6251 | us | ss_cold | 7.6251 | 7.6251 | met on the schematic |
| 2 mA pp from 20 uA pp: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean | at most 3.5 | 2.9225 | us | ss_cold | 2.9225 | 2.9225 | met on the schematic |
| 20 uA pp after 5.1 us of 2 mA pp: time from the last bit of the overload until OUTREF stays within 10% of the 20 uA pp half swing of OUT's mean | at most 7 | 5.932 | us | ss_cold | 5.932 | 5.932 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 20 uA pp through a 1 us supply ramp: time from the end of the ramp until OUTREF stays within 10% of the half swing of OUT's mean over a pattern period | at most 8 | 5.175 | us | ff_cold | 5.175 | 5.175 | met on the schematic |
| 2 mA pp from 20 uA pp: time from the first bit until OUTREF stays within 10% of the half swing of OUT's mean | at most 3.5 | 2.3615 | us | ff_cold | 2.3615 | 2.3615 | met on the schematic |
| 20 uA pp after 5.1 us of 2 mA pp: time from the last bit of the overload until OUTREF stays within 10% of the 20 uA pp half swing of OUT's mean | at most 7 | 4.4919 | us | ff_cold | 4.4919 | 4.4919 | met on the schematic |
