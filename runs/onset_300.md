# Record of `make onset-300`

Exit status 0 after 3543 s. Lines below are the run's own verdicts. The sign-off says
"on the schematic" whenever a block is simulated from its schematic, and each run's last line
names those blocks ("Schematic of ..."); a block not named there, such as the drawn core, was
simulated from its extraction.

```
onset tt mismatch: onset=4.4286e-05..5.2322e-05(sigma 1.33e-06), linear=8.1981e-05..8.6155e-05(sigma 7.36e-07), onset_ua=44.286..52.322(sigma 1.33), linear_ua=81.981..86.155(sigma 0.736), onset_margin_ua=32.6..40.817(sigma 1.37)
row agc_onset, met on the schematic: 44.28643 uA (at least 30) at tt sample 253; 300 values from 44.286 to 52.322
row agc_onset_margin, met on the schematic: 32.59992 uA (at least 0) at tt sample 205; 300 values from 32.6 to 40.817
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/onset_300/tt/spec
onset ss_hot mismatch: onset=3.924e-05..4.6223e-05(sigma 1.15e-06), linear=6.7492e-05..7.0824e-05(sigma 6.09e-07), onset_ua=39.24..46.223(sigma 1.15), linear_ua=67.492..70.824(sigma 0.609), onset_margin_ua=23.611..30.57(sigma 1.17)
row agc_onset, met on the schematic: 39.23964 uA (at least 30) at ss_hot sample 253; 300 values from 39.24 to 46.223
row agc_onset_margin, met on the schematic: 23.61091 uA (at least 0) at ss_hot sample 205; 300 values from 23.611 to 30.57
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/onset_300/ss_hot/spec
onset ss_cold mismatch: onset=4.2103e-05..4.9409e-05(sigma 1.17e-06), linear=9.7221e-05..0.00010168(sigma 7.97e-07), onset_ua=42.103..49.409(sigma 1.17), linear_ua=97.221..101.68(sigma 0.797), onset_margin_ua=50.798..58.622(sigma 1.33)
row agc_onset, met on the schematic: 42.10267 uA (at least 30) at ss_cold sample 253; 300 values from 42.103 to 49.409
row agc_onset_margin, met on the schematic: 50.79805 uA (at least 0) at ss_cold sample 245; 300 values from 50.798 to 58.622
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/onset_300/ss_cold/spec
onset ff_cold mismatch: onset=5.1095e-05..6.0589e-05(sigma 1.57e-06), linear=0.00010413..0.00010973(sigma 9.75e-07), onset_ua=51.095..60.589(sigma 1.57), linear_ua=104.13..109.73(sigma 0.975), onset_margin_ua=44.496..57.687(sigma 1.82)
row agc_onset, met on the schematic: 51.09495 uA (at least 30) at ff_cold sample 253; 300 values from 51.095 to 60.589
row agc_onset_margin, met on the schematic: 44.49584 uA (at least 0) at ff_cold sample 20; 300 values from 44.496 to 57.687
Not a sign-off. Schematic of bias, agc_det, agc_int, buf; runs in build/onset_300/ff_cold/spec
```

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC photocurrent at which DET falls to REF with the AGC held: 1.5 times the 20 uA pp of row func | at least 30 | 44.286 | uA | tt sample 253 | 44.286 | 52.322 | met on the schematic |
| DC photocurrent at which the gain to OUT at full gain has fallen by 10%, less the AGC onset | at least 0 | 32.6 | uA | tt sample 205 | 32.6 | 40.817 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC photocurrent at which DET falls to REF with the AGC held: 1.5 times the 20 uA pp of row func | at least 30 | 39.24 | uA | ss_hot sample 253 | 39.24 | 46.223 | met on the schematic |
| DC photocurrent at which the gain to OUT at full gain has fallen by 10%, less the AGC onset | at least 0 | 23.611 | uA | ss_hot sample 205 | 23.611 | 30.57 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC photocurrent at which DET falls to REF with the AGC held: 1.5 times the 20 uA pp of row func | at least 30 | 42.103 | uA | ss_cold sample 253 | 42.103 | 49.409 | met on the schematic |
| DC photocurrent at which the gain to OUT at full gain has fallen by 10%, less the AGC onset | at least 0 | 50.798 | uA | ss_cold sample 245 | 50.798 | 58.622 | met on the schematic |

## table.md

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC photocurrent at which DET falls to REF with the AGC held: 1.5 times the 20 uA pp of row func | at least 30 | 51.095 | uA | ff_cold sample 253 | 51.095 | 60.589 | met on the schematic |
| DC photocurrent at which the gain to OUT at full gain has fallen by 10%, less the AGC onset | at least 0 | 44.496 | uA | ff_cold sample 20 | 44.496 | 57.687 | met on the schematic |
