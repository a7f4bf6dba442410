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

Figures from `signoff run signoff/preamp.toml` as run by `.ci/run` on a clean clone (SIGNOFF OPEN,
517 s of CI on 8 cores), on the schematic with junction areas and estimated wire loads. They were
taken before the core was drawn, so none comes from an extracted layout (the core's layout and its
figures are described in doc/layout.md), and the Python model is not built yet. Corners: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold
(1.71 V, -40 C) and ff_cold (1.89 V, -40 C), with the passives moving with the process.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| zt | >= 70 dBohm | 71.102 dBohm | ff_cold | 71.102 to 73.681 | met on the schematic |
| bw | >= 300 MHz | 629.15 MHz | ss_hot | 629.15 to 719.58 | met on the schematic |
| bw_stretch | >= 435 MHz | 629.15 MHz | ss_hot | 629.15 to 719.58 | met on the schematic (stretch) |
| noise | <= 100 nA rms | 84.117 nA rms | ss_hot | 65.294 to 84.117 | met on the schematic |
| agc_settle | <= 2 us | 0.73466 us | ss_hot | 0.51795 to 0.73466 | met on the schematic |
| agc_overshoot | <= 10 % | 0.031999 % | ff_cold | 0.021812 to 0.031999 | met on the schematic |
| agc_thd | <= 5 % | 6.3477 % | ss_cold | 3.5817 to 6.3477 | missed on the schematic |
| test_read | >= -5, <= 5 % | 4.4358 % | ss_cold, 3sigma of 30 samples | -1.6519 to 4.4358 | met on the schematic |
| test_agc_idle | <= 10 mV | 0.37063 mV | ss_hot sample 27 | 0.045012 to 0.37063 | met on the schematic |
| pm | >= 45 deg | 54.07 deg | ss_hot | 54.07 to 69.781 | met on the schematic |
| power | <= 15 mW | 8.0017 mW | tt | one corner | met on the schematic |
| func | >= 45 mV | 70.596 mV | ff_cold | 70.596 to 96.504 | met on the schematic |
| func_overload | >= 50 % | 96.012 % | tt | one corner | met on the schematic |
| startup | <= 5 us | 1.9883 us | ss_cold | 0.19035 to 1.9883 | met on the schematic |
| model_bw | >= -10, <= 10 % | not measured |  |  | not measured |
| dr_stretch | >= 33 dB | not measured |  |  | not measured (stretch) |
| logic_bench | <= 0 count | not measured |  |  | not measured |
| logic_reset | <= 0 count | not measured |  |  | not measured |
| logic_slack | >= 0 ns | not measured |  |  | not measured |
| logic_route | <= 0 count | not measured |  |  | not measured |

The rows that are missed or not built yet are listed, with their reasons, in `signoff/pending`,
which the CI prints. The figures below are made by `make plots` from the tt runs of the same sign-off
(benches `ac`, `agc` and `chan`).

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

Two longer runs stay outside CI and write their verdicts, failures too, to `runs/`. `make
crossings` runs the shortest benches at four crossings of supply, temperature and passives
(`signoff/crossings.toml`, which CI also runs), and `make test-read-300` runs the test read with
300 mismatch samples at every corner:

```
make crossings
make test-read-300
```

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). Only a
last line of `SIGNOFF PASS` is signed off. While rows are open, the run ends `SIGNOFF OPEN` or
`SIGNOFF FAIL`, and `signoff/pending` says why. ngspice 45, Magic and the sky130 kit in `$PDK_ROOT`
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
| `tia_core` | `cells/tia_core.sp` | the level to be drawn: gain stage, feedback resistor, shunts, injector |
| `agc_det` | `cells/agc_det.sp` | negative-peak detector against a 1/24 replica of the whole gain stage (IDLE), threshold for an onset near 52 uA at tt |
| `agc_int` | `cells/agc_int.sp` | degenerated-pair integrator on 8 pF with a cascoded output mirror, hold switch, power-up hold released by IDLE |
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
