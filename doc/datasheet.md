# currentpreamp datasheet

The preamplifier converts the photocurrent of a 0.6 pF PIN photodiode into a voltage at OUT for
an on-chip limiting amplifier, at 622 Mbit/s. Photocurrent flows into IN and pulls OUT down. The
figures below come from the CI's `signoff run signoff/preamp.toml`, with the drawn core (gain
stage, feedback resistor, AGC shunts and injector) taken from Magic's extraction of its layout and
the other blocks from their schematics. The ITEST levels come from the injector's own block check.
The README's table gives each row's worst value and its corner.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Photodiode | 0.6 pF, 20 Ohm series, cathode on a supply |
| Load on OUT | limiting amplifier's NMOS input pair (10/0.15 um per side), 30 fF of wire |
| Load on OUTREF | the pair's second gate and 30 fF of wire, no DC current |
| Bias | internal beta multiplier; no external reference |

## Normal operation

With TEST_EN low (`preamp`) the injector is off and the AGC is free. For small signals the AGC is
idle (VCTL near VSS), and the channel has its full transimpedance of about 4.2 kOhm at tt. The
detector compares the negative peak of TIA_OUT with 7/10 of the idle level of a replica of the
whole gain stage. The AGC therefore begins to act at a DC photocurrent of about 48 uA at tt (the
`onset` bench, 40 to 60 uA over the corners and mismatch). That is above 1.5 times the 20 uA pp of
the sensitivity case and below the photocurrent at which the full-gain TIA leaves its linear
range. For a 2 mA pp input at 100 MHz the AGC regulates OUT to 0.28 to 0.31 V pp within 0.7 us,
with under 2% overshoot of VCTL, and VCTL settles 0.39 V or more below its ceiling. During that
acquisition IN stays at least 0.27 V below VDD, so the photodiode stays reverse biased and the
pad's ESD diodes stay off.

The bias starts by itself from supply ramps of 1 us and 100 us, and settles within 2 us of the end
of the ramp at every corner. The AGC is held idle until about 0.5 us after the gain stage has its
bias, and the detector is reset over the same time, so VCTL stays within 5 mV of its idle level
through the start-up.

## Optical sensitivity and overload

These figures come from the channel model (`doc/model.md`), whose parameters are fitted to block
runs of the extracted core at each corner. They assume a 1310 nm InGaAs PIN photodiode of
0.845 A/W, a 10 dB extinction ratio, a 2^23-1 PRBS at 622 Mbit/s, a 400 MHz Bessel receive filter
in place of the limiting amplifier, and a BER of 1e-9 (Q = 6). Powers are mean optical powers.

| Corner | Sensitivity | Overload | Dynamic range |
|---|---|---|---|
| tt | -31.5 dBm (0.98 uA pp) | +3.2 dBm (2.92 mA pp) | 34.7 dB |
| ss_hot | -31.3 dBm (1.02 uA pp) | +1.1 dBm (1.78 mA pp) | 32.4 dB |
| ss_cold | -32.3 dBm (0.82 uA pp) | +2.8 dBm (2.66 mA pp) | 35.1 dB |
| ff_cold | -31.7 dBm (0.93 uA pp) | +4.2 dBm (3.60 mA pp) | 35.9 dB |

## Test mode for wafer sort

At wafer sort there is no light. The tester reads the transimpedance through the test injector
instead:

1. Power the die at 1.8 V. Leave IN open (no light) and keep TCK stopped.
2. Force 100 uA out of ITEST with a source whose compliance is -0.5 V to VDD. ITEST settles near
   1.0 V at tt (0.8 V at ss, -40 C).
3. Raise TEST_EN. This holds the AGC idle (AGC_HOLD) and steps 10 uA into IN (INJ_EN).
   With the sequencer not built yet, both follow TEST_EN at once through inverters.
4. Read TOUT with a DC voltmeter of 100 MOhm or more, once with TEST_EN low (V0) and once with
   TEST_EN high (V1), each after 2 us of settling. TOUT is OUT through 10 kOhm, so a 20 pF probe
   settles within 2 us.
5. The transimpedance is Z_t = (V0 - V1) / 10 uA, untrimmed. The 10:1 mirror ratio is taken as
   exact.

The specification holds this reading to within 5% of the AC mid-band transimpedance (at 10 MHz) of
the same die, at mean plus three standard deviations over mismatch. The step moves OUT by about
43 mV at tt, well below the AGC's onset, and AGC_HOLD keeps VCTL within a millivolt of VSS.

## Known limits of this version

The THD at OUT with the AGC settled on 2 mA pp at 100 MHz is 2.0% at tt and reaches 3.4% at
ff_cold, and 4.3% at the crossing ff, 85 C, 1.71 V with passives low, within the specification's
5%. Only the core is drawn. The detector, integrator, bias and buffer are simulated from their
schematics, the sequencer is not built, and `signoff/pending` lists every open row. The model's
overload at ss_hot is 1.78 mA pp, short of 2 mA pp (see below).
