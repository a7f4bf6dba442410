# Channel model

The Python package `model/` describes the channel from photocurrent to the limiting amplifier's
slicer in a few equations, and takes every parameter from block simulations of the same corner.
The sign-off's command bench `model` runs those simulations on the drawn core's extraction, fits
the model, compares its bandwidth with the whole channel's, and predicts the optical sensitivity
and overload over a 2^23-1 PRBS at 622 Mbit/s.

## Equations

At one AGC state the transimpedance at OUT is

```
Z_t(s) = -A(s) / (1/r_in + s C_in + A(s) (1/r_f + s C_f)) * H_b(s)
A(s)   = A0 / ((1 + s/w_o) (1 + s/w_2))
H_b(s) = g_b / (1 + s/w_b)
```

A(s) is the gain stage from IN to TIA_OUT, loaded by everything on TIA_OUT (feedback resistor,
shunts, buffer, detector and wiring). w_o is its output pole at TIA_OUT, and the second pole w_2
takes up the stage's excess phase above it. C_in is the whole input capacitance with TIA_OUT at AC
ground (photodiode, pad, input device, injector, shunts, wiring and the feedback path). C_f is the
feedback path's own capacitance, which the gain stage multiplies into the loop as it does R_F. At
AGC idle r_in and r_f are both the feedback resistor R_F. The AGC's feedback shunt lowers r_in by
its channel conductance and r_f by that and its transconductance too, because its gate is held at
VCTL while its source moves with TIA_OUT. H_b is the buffer into the limiting amplifier's input
stage.

The slicer sees OUT less OUTREF, and OUTREF is OUT through a single pole (the 850 kOhm, 2.1 pF
filter in `outref`, 1.8 us at tt). A 400 MHz fourth-order Bessel low-pass follows, as in the optical
measurement of Chen 2006 ("RFIC Applications with CMOS Technology", section 5.5). It stands in for
the limiting amplifier's bandwidth, which is not designed yet.

## Block runs

The bench writes four decks into its run folder. Each includes `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, so the core is its C-only extraction, and the other blocks are the
schematics of `cells/`. Every deck steps the same DC photocurrents with the AGC loop closed, as
the `loop` bench does, and never forces VCTL. Capacitors of 1 F and an inductor of 1 GH open or
short a node at AC while leaving the DC loop, and with it the AGC state, alone.

| Deck | Drive | Measured | Gives |
|---|---|---|---|
| `input.sp` | photocurrent, TIA_OUT at AC ground | impedance at the photodiode | r_in, C_in |
| `gain.sp` | IN (and the input device's gate) | TIA_OUT over IN | A0, w_o, w_2 |
| `feedback.sp` | TIA_OUT, IN at AC ground | current into IN over TIA_OUT | r_f, C_f |
| `channel.sp` | photocurrent | OUT, TIA_OUT, OUTREF, `.noise` at OUT, VCTL and its ceiling, V(IN) | buffer, OUTREF pole, noise, AGC state, the transistors' bandwidth |

The decks sweep from 1 kHz, two decades under the OUTREF pole, so that the pole is read against
OUTREF's level at DC. Conductances and gains are read at 10 MHz, the specification's mid-band. Poles and capacitances
are fitted from 10 MHz to 1 GHz. The gain stage's two poles are fitted to its complex gain, so
that its excess phase near the loop's crossover counts as it does in the closed loop. They are
fitted as time constants bounded at zero, so a stage that the AGC has cut to a single pole
returns w_2 at infinity. C_in and C_f are fitted to the imaginary parts of their admittances, and
the buffer's pole to its magnitude alone, because the buffer's Cgs passes a zero that a single
pole cannot follow in phase. The gain stage is driven at IN rather than at its gate alone,
because the current that the feedback path passes forward from IN to TIA_OUT rivals the input
device once the AGC has cut the gain. The ceiling of VCTL comes from a second integrator with
0.1 V of error, as in the `agc` bench.

The bench fails, and prints no figure, when ngspice reports an error or a result file is missing,
short or unreadable.

## Sensitivity and overload

The pulse response of one bit is taken from the model's transfer function. Bits are treated as
independent and equiprobable, which a 2^23-1 PRBS is over any 23 bits and close to over OUTREF's
time constant, so the ISI at each sampling phase is the distribution of the sum of the cursors
that each bit adds or not. Gaussian noise is added to every ISI value and the BER is read with
the slicer at the signal's mean, where OUTREF puts it. The clock is taken at the phase with the
lowest BER. The noise is the transistors' input-referred density from `.noise` through the
model's response, from 100 kHz to 5 GHz.

| Assumption | Value |
|---|---|
| Bit rate, pattern | 622.08 Mbit/s, 2^23-1 PRBS (bits independent) |
| BER target | 9.87e-10 (Q = 6) |
| Photodiode | 1310 nm InGaAs/InP PIN as in Chen 2006, section 5.5, quantum efficiency 0.8 (assumed), so R = eta q lambda / (h c) = 0.845 A/W |
| Extinction ratio | 10 dB (assumed) |
| Receive filter | 400 MHz fourth-order Bessel (Chen 2006, section 5.5) |
| Optical power | mean of ones and zeros, P = I_pp (r + 1) / (2 R (r - 1)) |

Sensitivity is the least peak-to-peak photocurrent that meets the BER target at AGC idle.
Overload is the largest peak-to-peak photocurrent at which the AGC still regulates: VCTL at
least 0.2 V under its ceiling (the bound of row `agc_headroom`), IN below VDD (row
`agc_in_headroom`), and VCTL still rising with the photocurrent, so that the AGC and not the
overload clamp sets the gain. The statistical eye at every regulated state above the sensitivity
must meet the BER target too. A state is a DC photocurrent equal to the ones' photocurrent,
which the peak detector follows. Between two states the limit is interpolated on a log scale. The
dynamic range is overload over sensitivity in optical dB.

The model leaves out the channel's distortion (each state is linear about its operating point), the
AGC loop's response to the data, the photodiode's shot noise, the limiting amplifier's offset and
noise, clock jitter, and mismatch.

## Figures

From the model bench of the CI run of commit e5d4bda (`signoff run signoff/preamp.toml`), on the
drawn core's extraction, with the 16 AGC states of the CI bench. Row `model_bw` is judged at tt alone, and
row `dr_stretch` is a stretch row.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| A0 | 20.5 | 21.2 | 23.4 | 18.4 |
| Output pole, second pole (MHz) | 809, 2474 | 639, 2185 | 650, 2826 | 1064, 3533 |
| R_F (kOhm) | 5.00 | 5.79 | 5.50 | 4.21 |
| C_f (fF) | 13.2 | 12.7 | 13.0 | 14.7 |
| C_in (pF) | 1.177 | 1.178 | 1.175 | 1.173 |
| Buffer gain, pole (MHz) | 0.915, 1149 | 0.910, 976 | 0.917, 1063 | 0.919, 1398 |
| Mid-band Z_t (dBOhm) | 72.79 | 74.04 | 73.70 | 71.30 |
| Bandwidth, model (MHz) | 661.7 | 584.3 | 648.2 | 693.2 |
| Bandwidth, transistors (MHz) | 651.4 | 580.1 | 638.6 | 679.2 |
| Bandwidth error (`bw_err_pct`) | +1.6% | +0.7% | +1.5% | +2.0% |
| OUTREF pole (MHz) | 0.0879 | 0.0690 | 0.0734 | 0.1157 |
| OUTREF time constant (`outref_tau_us`) | 1.81 us | 2.31 us | 2.17 us | 1.38 us |
| 72-digit margin (`cid_margin_pct`) | 93.8% | 95.5% | 94.9% | 92.4% |
| Input noise in the receive band (nA rms) | 78.8 | 81.2 | 64.1 | 74.2 |
| Sensitivity (uA pp) | 0.96 | 0.98 | 0.77 | 0.91 |
| Sensitivity (dBm) | -31.6 | -31.5 | -32.5 | -31.8 |
| Overload (mA pp) | 3.15 | 2.08 | 3.09 | 4.50 |
| Overload (dBm) | +3.6 | +1.8 | +3.5 | +5.1 |
| Dynamic range (`dr_db`) | 35.2 dB | 33.3 dB | 36.0 dB | 36.9 dB |

The model reads 0.7% to 2.0% fast at AGC idle. Most of what is left comes from the input node,
whose conductance rises with the square of frequency (from 236 uS at 10 MHz to 494 uS at 1 GHz
at ff_cold, read with the five-finger feedback shunt that preceded the present one) while the
model holds it at its mid-band value. With the measured input admittance in place of its fit, the
model then read -1.1% to +0.1%. At ff_cold the gain stage also sags by 0.3 dB between 10 and
100 MHz, which its two poles do not follow.

Above the AGC onset the fits describe the blocks less well, and the model's bandwidth at the AGC
states (`model_agc.csv`) differs from the transistors' by -17% to +27% at tt and by up to +58% at
ff_cold, leaving out the state at the null described below. There the gain stage peaks between 3
and 10 MHz and settles lower from 30 MHz up, so the gain read at 10 MHz overstates the gain in the
loop. With the five-finger shunt, the equations with every block's measured response in place of
its fit read within 6% at every regulated state at tt and ff_cold. That check has not been
repeated on the present shunts.

At ss_hot the overload is set by the AGC's headroom. A DC photocurrent, which stands for a long run of
ones, leaves less headroom than a sine of the same peak, and the headroom falls to the 0.2 V
bound near 2.3 mA, the ones' photocurrent of 2.08 mA pp at a 10 dB extinction ratio. The `agc`
bench's 100 MHz sine of 2 mA pp leaves 0.51 V, because it settles VCTL lower than a DC
photocurrent of 2 mA does. Which of the two a PRBS with long runs follows has not been simulated
on transistors, but the overload exceeds 2 mA pp in either case.

At tt and ss_cold the overload is set by a null of the transimpedance. Near 4 mA of DC
photocurrent the gain from IN to TIA_OUT passes through zero, because the current that the
feedback shunt passes forward to TIA_OUT cancels that of the input device, and the eye fails
there. The overload is then read at the state below the null without interpolation, so the 16
states put it at 3.15 mA pp.

Row `model_sensitivity` holds the model's sensitivity at every corner to -29 dBm, the figure that
Chen 2006 measured on its 622 Mbit/s preamplifier (section 5.5).

The OUTREF pole, its time constant and the 72-digit margin in the table come from the model runs
of the 850 kOhm OUTREF on the present circuit (`signoff sim signoff/preamp.toml model`); the other
rows are those of the run named above.

## 72 consecutive identical digits

Receivers on 622 Mbit/s SONET and SDH links are commonly held to 72 consecutive identical digits.
The bench computes the slicing margin left at the end of such a run from the model's response at
AGC idle, with its fitted OUTREF pole: 40 periods of PRBS7 with 72 ones then 72 zeros inserted half
way, through the model's response and the receive filter, with the slicer at zero and no noise.
The margin without the run is the worst over the two pattern periods before it, at the phase that
opens it most, and the margin with it is the worst at that phase over the run and the period
after it, which is how `scripts/cid.py` reads the transistors (bench `cid`, row `cid`). The
figure, `cid_margin_pct`, is the second over the first, and row `model_cid` holds it to at least
90% at every corner. It follows exp(-T / tau) closely, T being the 116 ns of the run: the ones
at its end are settled, and OUTREF has moved toward them by 1 - exp(-T / tau) of the half swing.
It is least at ff_cold, where the passives are low and the time constant is shortest.

The fault `tests/faults/outref_resistor_length.patch` shortens the OUTREF resistor tenfold. The
reference then follows OUT with 0.18 us, and the 72-digit margin falls to 52.7% at tt, which row
`model_cid` refuses. The sensitivity barely moves (-31.5 dBm at tt), because with bits taken as
independent a 0.18 us pole still averages over about a hundred bits, so row `model_sensitivity`
would no longer catch it.

## Files for the datasheet

The bench writes these into its run folder (`build/signoff/preamp/spec/model/CORNER/` in a whole
run):

| File | Columns |
|---|---|
| `model_response.csv` | frequency, \|Z_t\| at OUT of the model and of the transistors, AGC idle |
| `model_noise.csv` | frequency, input-referred noise density, its density at OUT through the model, and at the slicer |
| `model_bathtub_sensitivity.csv` | sampling phase against the bit's centre (UI), BER at the sensitivity |
| `model_bathtub_overload.csv` | the same at the overload, in its AGC state |
| `model_agc.csv` | DC photocurrent, VCTL, its headroom, IN's headroom, regulated, Z_t at 10 MHz and bandwidth of the transistors and of the model |

## Longer record

`make model-sweep` runs the bench at every corner with 48 AGC states from 1 uA to 6 mA
(`MODEL_STATES=sweep`), about 2 minutes a corner, and records the verdicts and each corner's
`model_agc.csv` in `runs/model_sweep.md`. `signoff sim` judges every row at the corner it runs,
so the record also judges row `model_bw` at the three corners where the sign-off does not.

The finer steps give an overload of 3.17 mA pp at tt, 2.07 mA pp at ss_hot (dynamic range
33.2 dB), 3.09 mA pp at ss_cold and 4.49 mA pp at ff_cold. Every corner meets row model_bw in the
record, within 2.1%.
