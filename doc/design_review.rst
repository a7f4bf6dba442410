Design review
=============

The plan was reviewed once before design work, by reviewers who had only the requirements and
the plan, and a second set of cases was found later by reading the plan. The first cut (D1 to D8),
the whole channel with every row met (E1 to E6), the plan beyond the specification (P1 to P5),
the channel after the AGC-range work (F1 to F6) and the first plan of its revision (G1 to G5)
were reviewed in the same way. The table keeps each
failing case, its severity, the fix in the design and the bench, row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A 2 mA pp overload from idle drives TIA_OUT to its floor. A detector that compares the
       negative peak with TIA_OUT's own mean then reads almost nothing, and the AGC locks out.
     - ``agc_det`` compares the negative peak with a replica of the idle TIA_OUT level (the whole
       gain stage at 1/24, see D3), so a saturated TIA reads as a full-size peak.
     - ``agc`` at every corner; ``scripts/settle.py`` gives no figure unless VCTL passes the
       shunt onset and the final OUT swing is within 25% of its target.
   * - R2
     - high
     - With its body on VSS the feedback shunt has almost no overdrive at ss, -40 C, so the AGC
       cannot reach its range and the triode shunt distorts.
     - The shunts are native ``nfet_03v3_nvt`` devices (see D2), whose threshold near 0 V leaves
       a large overdrive at every corner with VCTL well under its ceiling.
     - ``agc`` (row agc_thd) at every corner; ``loop`` at full AGC.
   * - R3
     - high
     - A slow detector decay with a fast loop overshoots; a slow loop misses 2 us.
     - The peak detector droops at 2 mV/ns (1 uA on 0.5 pF), which clears a 100 mV excursion in
       about 50 ns. The integrator is a degenerated pair (6 kOhm) on 8 pF, which slews at
       2.5 V/us and settles with under 2% overshoot.
     - ``agc`` (rows agc_settle, agc_overshoot) at every corner; ``chan_ovl``.
   * - R4
     - high
     - A Tian probe in series with R_F leaves the loop closed through the shunts, and forcing VCTL
       misses the overload operating point.
     - The input device's gate is a port of ``tia_core`` (GATE); the cell ``channel`` brings it
       out, and ``preamp_ana`` joins it to IN. The probe goes between IN and GATE. AGC states
       come from DC photocurrent with the AGC loop closed.
     - ``loop`` (row pm), 27 states from idle to 3 mA.
   * - R5
     - high
     - Short mirror units give 6 to 9% of ratio error at 3 sigma, and a standard-threshold cascode
       pushes ITEST below VSS into the pad's diode.
     - ``inj``: ``pfet_01v8_lvt`` units with L = 4 um, each its own instance, and a wide-swing
       cascode on its own bias. The bench models the ITEST pad and a compliance-limited tester.
     - ``testmode`` (rows test_read, test_agc_idle), 30 mismatch samples at every corner.
   * - R6
     - high
     - A ``pfet_01v8`` follower would put OUT above VDD.
     - ``buf`` is a ``pfet_01v8_lvt`` follower in its own n-well.
     - ``ac`` (row zt) at ss, -40 C and ff, -40 C.
   * - R7
     - medium
     - Running the testmode samples through the sequencer would take 25 to 50 minutes of CI.
     - ``testmode`` drives ``preamp_ana`` directly through 1 kOhm drivers with 1 ns edges,
       3 us of transient. The whole sequence through the sequencer runs once, at tt.
     - CI wall time, printed by ``.ci/run``; ``testseq`` (about 90 s).
   * - R8
     - medium
     - On a 100 us ramp the supply still rises after 1.71 V, so a supply-sensitive bias misses a
       settling limit counted from 1.71 V.
     - Time counts from the end of each ramp. The bias is cascoded (line sensitivity 4 to 5 %/V).
     - ``startup`` at every corner.
   * - R9
     - low
     - ngspice's fourier on a 10 MHz fundamental over ten periods is meaningless.
     - ``scripts/thd.py`` resamples whole periods of 100 MHz at the end of the record and takes
       an FFT, with tests of its own.
     - ``agc`` (row agc_thd); ``tests/test_thd.py``.
   * - S1
     - high
     - With TCK stopped and RST_N tied high, the sequencer's flops can power up with AGC_HOLD or
       INJ_EN high, and nothing clears them.
     - Every flop of ``tmseq`` is cleared asynchronously while RST_N or TEST_EN is low, so
       TEST_EN low alone holds AGC_HOLD, INJ_EN and TRDY low with no clock. ``preamp`` runs the
       sequencer from its gate netlist on the kit's transistors.
     - ``tmseq_reset`` (row logic_reset) on the RTL and the gate netlist, with TCK stopped and
       RST_N high among its seven cases; ``testseq`` (row testseq_idle) on transistors from the
       supply ramp; the fault ``tmseq_clear_by_reset_only`` is caught by logic_reset.
   * - S2
     - high
     - A bias that never starts on the slow ramp reads as settled at once, and the 1 us ramp
       hides it.
     - ``startup`` also finds the running current from an operating point forced into the
       conducting state, and prints settle_us only if the final current after each ramp is within
       10% of it.
     - ``startup`` at every corner; the guard was shown to trip with the start-up device removed.
   * - S3
     - medium
     - A 45 degree margin allows 2.3 dB of peaking, and a drooping response raises the margin, so
       the pm row alone does not hold the response flat over the AGC range.
     - At each AGC state ``loop`` also takes the closed-loop transimpedance, and
       ``scripts/phase_margin.py`` gives no pm_deg if it peaks more than 0.7 dB above its 10 MHz
       value or its bandwidth is under 300 MHz.
     - ``loop`` (row pm); ``tests/test_phase_margin.py``.
   * - S4
     - high
     - The tester cannot reach OUT. The plan gave it no pad, and a pad wired straight to OUT would
       load the buffer with pad capacitance that no bench sees.
     - ``channel`` has a test output TOUT: OUT through 10 kOhm of ``res_high_po`` to the kit's
       analog pad. Every bench carries the pad; ``testmode`` reads TOUT through the tester's
       voltmeter (100 MOhm, 20 pF).
     - Every bench; ``testmode`` (row test_read).
   * - D1
     - high
     - ``agc``: VCTL settled 95 mV under VDD (the integrator's ceiling) with DET - REF still
       -125 mV at ss_hot, so the loop did not regulate and settling timed a slew.
     - Native shunts regulate with VCTL 0.2 V or more under the ceiling. The integrator's NMOS
       output mirror is cascoded and its PMOS side is low-threshold with L = 4 um, so it
       balances within 5 mV of DET = REF. A copy of ``agc_int`` in the bench reads the ceiling.
     - ``agc`` (row agc_headroom) at every corner; ``scripts/settle.py --error`` gives no figure
       unless the mean DET - REF over the final window is within 5 mV; ``tests/test_settle.py``.
   * - D2
     - high
     - agc_thd 5.3 to 6.4% at three corners, after three resizes of the same devices.
     - A split with each shunt replaced by a resistor showed that the feedback shunt was not the
       main source of H2, and that wide low-threshold shunts sharing one small overdrive let the
       load shunt take the stage's gain down until the input device distorted. Both shunts are
       now ``nfet_03v3_nvt`` (24 um and 8 um, L = 0.5 um).
     - ``agc`` (row agc_thd) at every corner; ``loop`` (row pm); ``ac`` (rows bw, zt).
   * - D3
     - high
     - The AGC onset ran from 18.6 uA at ss_cold to 39 uA at ff_cold, because the replica carried
       only its bias, and with mismatch the AGC engaged with no light.
     - The replica is the whole gain stage at 1/24 (input device, cascode, current source and
       load). The threshold is a resistor ratio of its idle level (the reference follower sees
       7/10 of IDLE), so the onset follows the TIA's linear range: 40 to 62 uA over the corners
       and crossings.
     - ``onset`` (rows agc_onset, agc_onset_margin), 30 mismatch samples at every corner, and at
       the crossings; ``make onset-300``.
   * - D4
     - high
     - ``chan`` at ss_cold: VCTL wound up to 1.24 V while the bias started and was still 0.90 V at
       4.8 us, so row func was read while the AGC released.
     - ``agc_int`` clamps VCTL until the replica's output (IDLE) has come down from VDD, which
       needs both the bias and the cascode gate, and for about 0.5 us after that, while
       TIA_OUT settles. DET is lifted to VDD over the same time, so the detector does not hold
       the start-up dip as light.
     - ``powerup`` (rows agc_powerup, agc_idle), 30 mismatch samples at every corner and
       crossing; ``chan`` (row func).
   * - D5
     - high
     - ``agc``: IN reached 1.845 V at ss_hot (VDD 1.71 V) while the AGC acquired, which
       forward-biases the photodiode and the pad's ESD diode.
     - A wider overload clamp (8 um) and the stronger native shunts keep IN well under VDD.
     - ``agc`` (row agc_in_headroom) at every corner and crossing.
   * - D6
     - high
     - The limiting amplifier's input stage takes its reference from a fixed divider, while OUT
       idles at 1.485 V (ss_cold) and 1.308 V (ff_cold) against 1.230 and 1.359 V. The offsets
       of +255 and -51 mV exceed the 90 mV signal, so the stage never switches.
     - ``channel`` has an output OUTREF, OUT low-passed by 100 kOhm and 2.1 pF, and every bench
       drives the stage's second input from it.
     - ``eye_li`` (row li_eye, 30 samples at every corner) and ``eye_li_ovl`` (row
       li_eye_overload); ``tests/test_eye.py``.
   * - D7
     - high
     - At the crossings zt reads 69.97 dBOhm (ss, -40 C, 1.71 V, passives low), noise 99.3 nA
       (ff, 85 C, 1.71 V, passives low) and the test read +3.35% (ss, -40 C, passives low).
     - The buffer's source gets headroom (zt at that crossing rises to 71.05 dBOhm), the gain
       stage's source gate is filtered and the buffer's source degenerated (noise at most
       85.1 nA with the six-finger feedback shunt and the wire estimates).
       At ff, 85 C, 1.71 V the AGC onset sat above the TIA's linear range, which the threshold
       ratio of D3 mends.
     - ``signoff/crossings.toml``, on the drawn core, in CI and recorded by ``make crossings``:
       rows zt, bw, noise, test_read, test_agc_idle, the AGC rows (agc_onset_margin holds the
       failing case), pm, li_eye and startup at four crossings.
   * - D8
     - medium
     - The test read's systematic error is +1.8% at ss_cold and +3.35% at ss, -40 C with
       passives low, against a budget of 1%.
     - The cause was the buffer's current source in triode. It runs 0.75 mA now, with a lower
       Vdsat and a stiffer gate. The read comes from operating points with the AGC held.
     - ``testmode`` (row test_read, 30 samples at every corner and crossing); ``make
       test-read-300``.
   * - E1
     - high
     - The loop bench took six DC-light states and missed the least margin between them (46.9
       degrees at 150 uA, ss_hot, against 47.6 reported). The low-frequency loop gain rose from
       25 at idle to 70 at 200 uA.
     - The loop bench takes 27 states from idle to 3 mA, dense where the shunts turn on, and
       ``scripts/phase_margin.py`` names the worst state and the loop gain's largest ratio to
       idle. The rise was traced to the feedback shunt running saturated (its Vds, the regulated
       swing, exceeds its overdrive), which feeds TIA_OUT into IN as a transconductance. Three
       gate drives that make it a triode resistor were tried and each broke the 2 mA THD row or
       the AGC's range (``doc/failures.md``), so the ratio is unmet and listed as pending.
     - ``loop`` (rows pm and loop_gain_ratio) at every corner and crossing;
       ``tests/test_phase_margin.py``; ``signoff/pending``.
   * - E2
     - high
     - The wire loads outside the drawn core had been removed with the core's estimates; 30 fF on
       TIA_OUT and 3 fF on VCTL take 1.8 degrees off the least margin.
     - Every net that crosses a block boundary carries its planned route at 0.1 fF/um of met2
       in ``cells/channel.sp`` (``doc/layout.md`` lists them, 25 fF on TIA_OUT and 14 fF on IN).
     - Every bench of the channel; row pm holds 46.95 degrees at ss_hot with them in (45.6 before the follower was narrowed, F1).
   * - E3
     - medium
     - In the middle of the AGC range the native shunts sit near threshold and clip the low
       excursions: 19.5% THD at 100 uA pp (ff_cold), 36.6% at 300 uA pp (ss_hot).
     - Not mended. The same saturation as E1 causes it, and the three attempts of E1 each
       raised the 2 mA THD over 5%. The limiting amplifier's eye at 100 uA, 300 uA and 1 mA pp
       stays open, which rows hold.
     - ``make thd-range`` (``runs/thd_range.md``); rows li_eye_100u, li_eye_300u, li_eye_1m and
       their widths.
   * - E4
     - medium
     - At ss_cold and 2 mA of DC light the input device left saturation (Vds 0.115 V against
       0.141 V), carrying the idle current, the light and about 1 mA from the load shunt.
     - The input device is budgeted at that sum. VCAS rises by 60 mV (0.3 V over the bias
       replica's resistor), which leaves at least 53 mV of Vds - Vdsat up to 1 mA of mean light
       at every corner and crossing. States past 1 mA are printed, not held.
     - ``loop`` (row input_headroom, figure vds_margin_past_mv recorded).
   * - E5
     - medium
     - The datasheet's V0 window (1.15 to 1.50 V) had no run behind it. At 27 C and 1.8 V, fast
       dies read V0 down to 1.06 V and would have failed sort.
     - The test read runs at sort conditions over every process with the passives low and high,
       30 samples each, and every sort limit in the datasheet is derived from that record by
       ``scripts/sort_limits.py``, with its guard bands stated.
     - ``make sort-read`` (``runs/sort_read.md``, its rows hold the derived limits);
       ``tests/test_sort_limits.py``.
   * - E6
     - medium
     - 72 identical digits inside PRBS7 at 20 uA pp took 31 to 37% of the slicing margin,
       because OUTREF followed OUT with 0.21 us.
     - OUTREF is its own cell: 850 kOhm on 2.1 pF (1.8 us at tt), with a switched 100 kOhm path
       that puts it on OUT while the channel powers up. At 2 mA pp the loss is the AGC's (VCTL
       moves over the run), which is not mended.
     - ``cid`` (row cid) at every corner; ``eye_li_ovl`` (row cid_overload, pending);
       ``make outref-acq`` (``runs/outref_acq.md``).
   * - P1
     - high
     - At 2 mA of DC light the input device carries the idle current, the light and the load
       shunt's current, and no load-shunt design alone keeps it saturated.
     - Budgeted at that sum and held to 1 mA of mean light, with VCAS raised (E4). The load shunt
       is judged as the follower it is, by the THD and the eyes.
     - ``loop`` (row input_headroom); ``make thd-range``; rows li_eye_100u to li_eye_1m.
   * - P2
     - high
     - Holding the crossover within 1.5 times idle contradicts the two-pole technique, since the
       crossover rises as the square root of R_F over R_F,eff.
     - The budget holds the low-frequency loop gain at or under idle instead, with the margin
       searched over the range. The ratio is not met (E1).
     - ``loop`` (rows pm and loop_gain_ratio).
   * - P3
     - high
     - With a longer OUTREF time constant the planted tenfold OUTREF resistor slip barely moves
       the sensitivity, so the fault escapes.
     - The model computes the 72-digit margin from its fitted OUTREF pole, row model_cid holds
       it, and the fault is aimed at that row.
     - ``model`` (row model_cid); ``tests/faults/outref_resistor_length.patch``.
   * - P4
     - medium
     - A 1.5 us OUTREF needs about 11 us to acquire after power-up and 4.5 us after each change
       of the AGC's state, which would push the eye benches over CI's time.
     - A fast-acquire path during power-up. The eye benches hold OUTREF on OUT's mean over the
       last pattern period before the eye is read (a bench aid), and the mid-range eyes run at
       the two corners where they are least open. Each new bench states its CPU time.
     - ``make outref-acq``; CI wall time printed by ``.ci/run``.
   * - P5
     - medium
     - Kind models checks no DRC, LVS or LEF, so a drawn channel listed there would have its
       assembly unchecked.
     - Not built yet. Only the core is drawn, and its own analog configuration checks it. The
       channel's layout and its own analog configuration are the next work.
     - ``signoff/tia_core.toml``.
   * - F1
     - high
     - With 30 mismatch samples at ss_hot, over DC-light states from 90 to 330 uA, the least
       phase margin is 44.92 degrees in one sample, under the specification's 45. Row pm held
       only at the nominal devices (45.56 degrees).
     - The output buffer's follower, part of TIA_OUT's load, is narrowed from 200 to 160 um:
       46.95 degrees at the nominal devices and at least 46.33 over the 30 samples. The cause
       (F2) is not removed, and 50 degrees is not reached.
     - ``loop_mc`` (row pm_mismatch, 30 samples at ss_hot); ``loop`` (row pm).
   * - F2
     - high
     - The mean photocurrent stands across a feedback shunt whose gate is tied to a
       ground-referred VCTL, so it runs saturated, multiplies the feedback factor and clips the
       low excursions.
     - Not mended. Ten cuts of a segmented shunt gated at the midpoint of IN and TIA_OUT were
       run. They brought the loop gain to 1.00 to 1.54 times idle, and every one broke another
       row or rule, because every segment starts saturated (``doc/failures.md``). Two later rounds
       of hybrid cuts reached 1.00 to 1.02 times idle and 57.6 degrees or more on the schematic;
       the nearest meets the loop, AGC and onset rows at tt, ss_hot and ss_cold, but not at
       ff_cold (closed loop at 231 MHz at the onset, THD 7.7% at 2 mA pp), and leaves THD at
       300 uA pp at 22 to 23%. The 1.01 to 1.02 left lies below the AGC's onset at ss_cold,
       where the stage's own gain rises with DC light with today's shunt as well. The loop bench
       had also been counting the AGC loop's own gain at 1 MHz (VCTL free with DC light); it now
       holds VCTL at each state's settled value for its AC runs, which leaves the margin as it was
       and reads today's shunt at 2.08 to 2.56 times idle (2.79 to 4.09 free). A third round,
       read that way, holds 1.00 at ss_hot, tt and ff_cold with every gate buffered and the load
       shunt on the string, but misses THD at 2 mA pp at ss_hot (6.1%) and the onset margin.
     - ``loop`` (row loop_gain_ratio, pending); ``agc_mid`` (row thd_mid, pending);
       ``make thd-range``.
   * - F3
     - medium
     - When light appears from darkness after the power-up window, OUT's mean steps by about
       half the swing and OUTREF follows at 1.8 us; the datasheet gave the acquisition only after
       power-up and after an overload.
     - Measured and stated in the datasheet beside the other two. The acquisition itself is
       unchanged, because no DC loop holds OUT's mean yet.
     - ``outref_dark`` in ``make outref-acq`` (row outref_acq_dark).
   * - F4
     - medium
     - The sign-off ends SIGNOFF OPEN on the project's rows loop_gain_ratio and cid_overload.
     - Still open. Both stay in ``signoff/pending`` with their best figures and the recorded
       attempts; row thd_mid joins them.
     - ``signoff/pending``, printed by CI.
   * - F5
     - low
     - DC light engages the AGC: 20 uA pp PRBS7 on 1 mA of DC light leaves a centred margin of
       about 2 mV.
     - Not mended, because this revision keeps DC light as the AGC's state-setter (G3). Stated
       among the datasheet's known limits.
     - None; a DC loop is later work.
   * - F6
     - low
     - IN rises above VDD during power-up, and ``cells/channel.sp`` still gave OUTREF's time
       constant as 1.5 us.
     - The powerup bench prints IN's excursion above VDD at every corner and sample, and the
       datasheet states it. The comment is corrected.
     - ``powerup`` (figure in_over_vdd_mv).
   * - G1
     - high
     - A slow DC loop would leave the mean across the shunt for microseconds after the light
       comes on, while settle.py takes VCTL's final value from the last 200 ns and would report a
       settled loop.
     - No DC loop is built. settle.py now also measures VCTL's drift over the last microsecond and
       gives no settling figure if it exceeds the 2% band.
     - ``agc`` (figure vctl_drift_pct); ``tests/test_settle.py``.
   * - G2
     - high
     - A dead band in a DC loop leaves every lit state with TIA_OUT's mean below idle and pulls
       the onset under 30 uA.
     - No DC loop is built, so nothing is changed. The rule stands for that later work.
     - None yet.
   * - G3
     - high
     - With a free DC loop the loop bench's DC-light states would all sit at idle, and faults aimed
       at them would escape.
     - DC light still sets the AGC's state in ``loop`` and ``loop_mc``.
     - ``loop``; ``loop_mc``.
   * - G4
     - high
     - Bootstrap capacitors from IN and TIA_OUT to the shunt's gate act as feedback capacitance
       and cost about 30 MHz for each 10 fF a side at ss_hot.
     - None is used. The segmented cuts showed that the gate's own capacitance sets where its
       drive stops following the midpoint (``doc/failures.md``).
     - Row bw and bw_stretch.
   * - G5
     - medium
     - A gate drive with an RC corner relaxes over 72 identical digits, and OUTREF already takes
       6 to 9% of the margin at 2 mA pp.
     - No gate drive with a corner is used. The 72-digit budget stays in rows cid, model_cid and
       cid_overload; the integrator and detector changes tried on cid_overload are recorded.
     - ``cid`` (row cid); ``model`` (row model_cid); ``eye_li_ovl`` (row cid_overload, pending).
