# currentpreamp

currentpreamp is hard IP for a sky130 fibre-link transceiver: the optical receiver front end of a
622 Mbit/s channel. A shunt-feedback transimpedance amplifier (TIA) turns the photocurrent of a
0.6 pF PIN photodiode into a voltage for an on-chip limiting amplifier. Its gain stage is a
common-source input device cascoded by a common-gate device and closed by a 5 kOhm `res_high_po`
feedback resistor. The response has two poles and no compensation capacitor: the input pole
(feedback resistor on the whole input capacitance) dominates, and the gain stage's output pole is
placed for a flat response. An AGC shunts the feedback resistor and the stage's load on one control
voltage, so a 2 mA pp overload is handled with the response still flat. A test injector lets a wafer
tester read the transimpedance without light.

Every block is hand-written SPICE on the kit's devices (`sky130_fd_pr`), simulated in ngspice 45.

```
                 VDD                                         VDD
   photodiode     |                                           |
  I || 0.6 pF --[pad]-- IN --+-- tia_gain ----- TIA_OUT --+-- buf ---- OUT ---> limiting amplifier
                             |  (CS + cascode,     |       |  (PMOS      |        input stage
                             |   resistor load)    |       |  follower)  +-- 100 kOhm -- OUTREF ---> (second input)
  tester -> ITEST --> inj ---+                     |       |             +-- 10 kOhm -- TOUT --[pad]--> tester
  (100 uA)   (10:1) INJ_EN   +------ tia_rf -------+       |
                             +-- agc_shunt (R_F, load) <---+-- agc_det --> agc_int --> VCTL
                             |                                 (peak vs.     (integrator,
                  bias (beta multiplier, start-up) --> all      idle replica)  AGC_HOLD)
```

## Results

Figures from `signoff run signoff/preamp.toml -j 8` (the run that `make signoff` starts, also in
CI), at the four corners of the specification: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold
(1.71 V, -40 C) and ff_cold (1.89 V, -40 C), with the passives moving with the process. In every
bench the drawn core (`tia_core`: gain stage, feedback resistor, AGC shunts, injector) is Magic's
C-only extraction of `layout/core.py`'s GDS, and the other blocks are simulated from their
schematics, with junction areas and estimated wire loads on the nets outside the core. The
sign-off calls such a run "on the schematic", because not every block is drawn. Rows with a sample
count have 30 fixed-seed mismatch samples at every corner. The rows under the line are the
project's own, for the findings of `doc/design_review.rst`.

| Row | Limit | Worst | Where | Range | Netlist | Status |
|---|---|---|---|---|---|---|
| zt | >= 70 dBohm | 71.316 dBohm | ff_cold | 71.316 to 74.066 | extracted core | met |
| bw | >= 300 MHz | 575.82 MHz | ss_hot | 575.82 to 663.35 | extracted core | met |
| bw_stretch | >= 435 MHz | 575.82 MHz | ss_hot | 575.82 to 663.35 | extracted core | met (stretch) |
| noise | <= 100 nA rms | 75.366 nA rms | ss_hot | 59.26 to 75.366 | extracted core | met |
| agc_settle | <= 2 us | 0.64356 us | ss_hot | 0.22459 to 0.64356 | extracted core | met |
| agc_overshoot | <= 10 % | 1.3807 % | ff_cold | 0.032916 to 1.3807 | extracted core | met |
| agc_thd | <= 5 % | 3.378 % | ff_cold | 1.994 to 3.378 | extracted core | met |
| test_read | >= -5, <= 5 % | 3.6277 % | ss_cold, 3sigma of 30 samples | -1.9351 to 3.6277 | extracted core | met |
| test_agc_idle | <= 10 mV | 0.54724 mV | ss_hot sample 17 | 0.048158 to 0.54724 | extracted core | met |
| pm | >= 45 deg | 49.206 deg | ss_hot | 49.206 to 57.53 | extracted core | met |
| power | <= 15 mW | 6.9881 mW | tt | one corner | extracted core | met |
| func | >= 45 mV | 69.07 mV | ss_cold | 69.07 to 92.757 | extracted core | met |
| func_overload | >= 50 % | 92.194 % | tt | one corner | extracted core | met |
| startup | <= 5 us | 1.9883 us | ss_cold | 0.19035 to 1.9883 | extracted core | met |
| model_bw | >= -10, <= 10 % | not measured | | | | not built yet |
| dr_stretch | >= 33 dB | not measured | | | | not built yet (stretch) |
| logic_bench | <= 0 count | not measured | | | | not built yet |
| logic_reset | <= 0 count | not measured | | | | not built yet |
| logic_slack | >= 0 ns | not measured | | | | not built yet |
| logic_route | <= 0 count | not measured | | | | not built yet |
| *project rows* | | | | | | |
| agc_headroom | >= 200 mV | 395.28 mV | ss_hot | 395.28 to 899.96 | extracted core | met |
| agc_in_headroom | >= 0 mV | 279.17 mV | ss_hot | 279.17 to 677.92 | extracted core | met |
| agc_onset | >= 30 uA | 39.59 uA | ss_hot sample 11 | 39.59 to 60.348 | extracted core | met |
| agc_onset_margin | >= 0 uA | 24.177 uA | ss_hot sample 20 | 24.177 to 57.745 | extracted core | met |
| agc_powerup | <= 20 mV | 4.4587 mV | ss_hot sample 11 | 0.36154 to 4.4587 | extracted core | met |
| agc_idle | <= 100 mV | 50.195 mV | ss_cold sample 22 | 12.348 to 50.195 | extracted core | met |
| li_eye | >= 40 mV | 65.971 mV | tt sample 12 | 65.971 to 142.03 | extracted core | met |
| li_eye_overload | >= 40 mV | 297.77 mV | ss_hot | 297.77 to 394.22 | extracted core | met |

The rows not built yet are listed, with their reasons, in `signoff/pending`, which CI prints. The
THD row is met at every corner. Its worst value, 3.4% at ff_cold, stays above the 3% aimed for,
and at the crossing ff, 85 C, 1.71 V with passives low it reads 4.3%.

The same rows at four crossings of supply, temperature and passives (ss, -40 C and ss, 85 C at
1.71 V with passives low; ff, 85 C, 1.71 V with passives low; ff, -40 C, 1.89 V with passives
high) come from `signoff run signoff/crossings.toml`, also on the extracted core and in CI;
`runs/crossings.md` records them. The core's own rows (core_zt, core_bw), its DRC and its LVS come
from `signoff run signoff/tia_core.toml`, which `doc/layout.md` describes.

The figures below are made by `make plots` from the tt runs of the same sign-off (benches `ac`,
`agc` and `chan`, with the extracted core).

![Transimpedance at OUT](doc/response_tt.png)
![AGC acquisition](doc/agc_tt.png)
![Eye at OUT](doc/eye_tt.png)

## Commands

The main job, the whole channel from a supply ramp with a 622 Mbit/s PRBS7 at the typical corner:

```
make channel
```

The tests, which are the CI's test command: the measurement scripts' own tests, then the whole
sign-off:

```
make test
```

The core's layout is drawn by `layout/core.py`. `make layout` writes its GDS under `build/`, which
`make signoff` does first, and `make layout-picture` redraws `doc/layout.png`:

```
make layout
make layout-picture
```

Four longer runs stay outside CI and write their verdicts, failures too, to `runs/`. `make
crossings` runs the shortest benches at four crossings of supply, temperature and passives
(`signoff/crossings.toml`, which CI also runs), `make test-read-300` and `make onset-300` run
the test read and the AGC onset with 300 mismatch samples at every corner, and `make model-sweep`
runs the channel model (`doc/model.md`) over 48 AGC states at every corner:

```
make crossings
make test-read-300
make onset-300
make model-sweep
```

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). Only a
last line of `SIGNOFF PASS` is signed off. While rows are open, the run ends `SIGNOFF OPEN` or
`SIGNOFF FAIL`, and `signoff/pending` says why. ngspice 45, Magic, netgen, KLayout and the sky130 kit in `$PDK_ROOT`
are needed too. `.ci/run` installs the Python packages in `requirements.txt`.

## Ports

| Port | Direction | Description |
|---|---|---|
| IN | input | Photodiode anode, through the kit's analog pad. Photocurrent flows into IN. |
| OUT | output | Buffer output, DC coupled to the limiting amplifier's input stage (about 1.2 V at tt). |
| OUTREF | output | Slicing reference for the limiting amplifier's second input: OUT low-passed at 0.75 MHz (100 kOhm, 2.1 pF). It must drive a gate only, because any DC load shifts it from the mean of OUT. |
| TOUT | output | Test output for the wafer tester: OUT through 10 kOhm, to an analog pad. |
| ITEST | input | Test current. The tester draws 100 uA out of this pin. Left open in the product. |
| TEST_EN | input | Test mode (IP top `preamp`). While high, 10 uA are stepped into IN and the AGC is held idle. |
| INJ_EN, AGC_HOLD | input | Injector enable and AGC hold (analog top `preamp_ana`). `preamp` drives both from TEST_EN through kit inverters. |
| VDD, VSS | supply | 1.71 to 1.89 V, -40 to 85 C. |

## Blocks

| Cell | File | Contents |
|---|---|---|
| `tia_gain` | `cells/tia_gain.sp` | `nfet_01v8_lvt` input device (120 um), `nfet_01v8` cascode, 1.7 kOhm load with a 2.2 mA PMOS current source whose gate is filtered at 0.3 MHz |
| `tia_rf` | `cells/tia_rf.sp` | four equal `res_high_po` segments, 5 kOhm |
| `agc_shunt` | `cells/agc_shunt.sp` | feedback shunt and load shunt (`nfet_03v3_nvt`, native on the substrate), overload clamp (`nfet_01v8_lvt` in deep n-well) |
| `inj` | `cells/inj.sp` | cascoded `pfet_01v8_lvt` 10:1 mirror, L = 4 um units, enable |
| `tia_core` | `cells/tia_core.sp` | the drawn level: gain stage, feedback resistor, shunts, injector (`layout/core.py`, `doc/layout.md`) |
| `agc_det` | `cells/agc_det.sp` | negative-peak detector against a 1/24 replica of the whole gain stage (IDLE), threshold at 7/10 of the replica's idle level from a resistor ratio, for an onset near 48 uA at tt |
| `agc_int` | `cells/agc_int.sp` | degenerated-pair integrator on 8 pF with a cascoded output mirror, hold switch, power-up hold released by IDLE, which also lifts DET |
| `bias` | `cells/bias.sp` | cascoded beta multiplier with start-up, five 20 uA outputs and VCAS |
| `buf` | `cells/buf.sp` | `pfet_01v8_lvt` source follower in its own n-well, 0.75 mA from a degenerated source |
| `channel` | `cells/channel.sp` | all of the above, the OUTREF low-pass and the TOUT resistors, with the input device's gate as its own port (GATE) |
| `preamp_ana` | `cells/preamp_ana.sp` | analog top: `channel` with GATE joined to IN |
| `preamp` | `cells/preamp.sp` | IP top: `preamp_ana` with TEST_EN decoded by kit inverters |

Each IBIAS pin is a 20 uA current sunk by the bias block from a diode-connected PMOS in the block.
The benches (`benches/`) include the photodiode model (0.6 pF, 20 Ohm), the kit's analog pad with
its capacitance from Magic's extraction of the kit's layout (`scripts/pad_cap.sh`), the limiting
amplifier's input stage, and in test mode the tester's forced current and voltmeter
(`benches/lib/frontend.sp`).

Design notes are in `doc/`: the design review (`doc/design_review.rst`), the failures met while
designing (`doc/failures.md`) and the datasheet with the tester's procedure (`doc/datasheet.md`).
