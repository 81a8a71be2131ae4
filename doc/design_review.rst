Design review
=============

The architecture was reviewed before any circuit was drawn, by reading it
against the specification and working failing cases through it in numbers. A
second reading of the architecture added the cases C1 to C4. Each row below gives the failing
case, its severity, the fix taken, the bench or test that covers it, and its
status on the schematic at the time of writing. Figures name their bench and
corner; every one of them comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A 1 mA stage on a 230 ohm tank reaches at most 293 mV differential,
       below the 400 mV stage-swing row.
     - high
     - 3 nH tank a side (Rp about 460 ohm), stage 1 at 1.5 mA, stage 2 at
       2 mA, amplitudes budgeted on the loaded Rp.
     - core bench (tails held on, amplitude beside (4/pi) I Rp_eff);
       detect.swing_mv (stage_swing row).
     - met on the schematic. core at tt: stage 1 812 mV against 836 mV,
       stage 2 1089 mV against 1032 mV. stage_swing at ss_1v62_m40: 564 mV.
   * - R2
     - A source follower rises by less than the per-side amplitude, so the
       first slope estimate was 0.3 mV/dB.
     - high
     - Stage 2 near 1.1 V differential, follower sized for peak following.
     - detector bench (0.1 to 0.5 V a side); detect.slope_mv_db (log_slope).
     - detector at tt: 351 mV burst rise at 0.5 V a side (70 %). log_slope
       met on the schematic at the trimmed codes: 0.64, 0.55 and 0.66 mV/dB
       at tt, ss and ff.
   * - R3
     - Two regenerating tanks with strong coupling split into beating modes,
       and the log response turns into steps.
     - high
     - Stage 2 grows faster than stage 1 (0.5 and 0.25 per ns), coupling
       k = 0.013.
     - coupled bench (growth rates after t_d, smallest envelope after t_d).
     - met at tt and ss: growth 0.18 and 0.40 per ns at tt, 0.22 and 0.44
       per ns at ss, and the smallest stage-2 envelope after t_d is 1.03 and
       1.02 times its value at t_d (no null). At ff stage 1 does not saturate
       (R9), so the rates are not read there.
   * - R4
     - With a fast stage 1 the linear window lay before the shortest delay
       code, and no code met both delay_span and log_slope.
     - high
     - Slow stage 1 (tail ramp), window between the stage-1 limit for
       -40 dBm and stage 2's noise through the transfer, line of about 5 to
       22 ns in steps under half the window.
     - growth bench (tau1 and gain at every code's t_d); make trim's
       transistor sweep of contrast and slope over all 16 codes.
     - tau1 is 3.8 ns at tt. The sweep peaks inside the range (code 6,
       11.0 ns), and codes 5 or 6 are best at every corner. The window from
       stage 1's gain at t_d (14 to 29.5 dB) lies at codes 11 to 15 instead,
       because stage 1 keeps growing after t_d and saturates the -40 dBm
       case. The window must be re-derived with the model.
   * - R5
     - The agreement figure was mostly stage 2's plateau, and single readings
       of det_out move by 9 % with the quench ripple.
     - medium
     - Agreement takes the worse of two errors; settled values are means over
       whole quench periods.
     - tests/test_measure.py (period mean of a pulse train at every start
       phase); agree bench.
     - period mean tested. The model and the agree bench are not built yet
       (pending).
   * - R6
     - Wake-up at the slow corner read 0.12 us early from a short run and one
       enable phase.
     - medium
     - First quench on the first falling clk_q edge after the synchroniser,
       32 periods, en 5 ns after a rising clk_q edge, per-period means with
       an interpolated band crossing, final value extrapolated.
     - tests/test_measure.py (tau 494 ns from 0.36 us reads 1.84 us within
       10 ns); rx bench (wakeup_time).
     - unit test passes. make wakeup-phases (rx at ss_1v62_m40, en at ten
       phases of clk_q, 32 periods): 1.894 to 1.952 us, worst with en 95 ns
       after a rising clk_q edge.
   * - R7
     - The delay deck read only the committed code, so mismatch could never
       move delay_span.
     - medium
     - make trim records the best delay in ns; the deck measures all 16
       delays of each sample and counts codes around the nearest one.
     - tests/test_delay_codes.py; delay bench with 20 samples.
     - 20 samples at ss_1v62_m40 give 20 different code-15 delays.
   * - R8
     - A 2 % bank step leaves too few codes for the MIM corners.
     - medium
     - Largest step at most 2.5 %, typical code near 3, make trim fails on
       code 0 or 7.
     - tank bench; make trim at the three corners.
     - Partly met. With 3 bits the MIM corner spread (about -5.6 % and
       +6.3 % in frequency) and a spare code at each end cannot both be had
       with steps under 2.5 %. The bank uses weights 1, 2.3 and 4.6, and its
       largest step is 3.1 % at code 0 (2.5 to 3 % near 2.44 GHz, about
       0.35 dB of worst detuning loss). Codes are 3, 1 and 6 at tt, ss and
       ff. The crossings are not run yet.
   * - R9
     - Tank 2 reflects tank 1's loss back, and at kQ = 1 stage 1 would not
       start at the fast corner.
     - high at kQ = 1
     - kQ about 0.13, and the critical current is taken with the other tank
       present.
     - coupled bench with stage 2 held off at ff_1v98_105 and at 1.62 V.
     - Unmet. With stage 2 held off, stage 1 reaches 400 mV after 29.9 ns
       at tt and 31.1 ns at ss, and peaks at 388 mV at ff_1v98_105 and
       96 mV at ff with 1.62 V. Stage 1's gm is below 1.3 times critical
       when hot. Listed in signoff/pending.
   * - R10
     - The carrier-off level rested on the source's noise alone, about 10 dB
       quieter than the receiver, so contrast read high.
     - medium
     - Input noise sized from a .noise run of pq_inject and tank 1, held
       steps of at most 0.2 ns with their sinc loss corrected.
     - inject_noise bench; pirquench/noise_source.py and its tests.
     - 2.79 nV/sqrt(Hz) at tt (NF 9.9 dB), sigma 211 uV at 0.1937 ns.
   * - R11
     - At 0 dBm the common-gate device sees about 2.7 V.
     - low
     - -10 dBm is the largest input.
     - inject bench at -10 dBm, ff_1v98_105.
     - RF devices at most 1.49 V (cascode); make sim refuses PIN above
       -10 dBm.
   * - C1
     - Wake-up's 5 % band was taken of the whole bias step, about 0.34 V,
       so it passed while the detected part was still 28 % short.
     - medium
     - The band is 5 % of the rise over the level just before the first
       quench, and a switch across the filter resistor settles the bias step
       before the first quench.
     - rx bench (wakeup_time); detector bench (settle switch).
     - built; wakeup_time figure in the README.
   * - C2
     - An offset in stage 2 kicks its tank at the fast quench edge, and at
       random carrier phase the kick masks weak carriers.
     - medium
     - Stage 2's tail ramps over about 2 ns; detect with fixed-seed mismatch
       and random carrier phase; the kick in the model's sensitivity.
     - detect bench with mismatch samples; model bench.
     - Still open. The ramp is built. Detect runs without mismatch and with a
       carrier locked to the quench clock, and the model is not built
       (pending).
   * - C3
     - The common-gate device saw about 2.4 V from drain to source in every
       quench cycle at 1.98 V.
     - medium
     - nfet_01v8 cascodes with their gates high while running, on the input
       and the dummy side.
     - inject bench.
     - fixed: at most 1.49 V across any RF device at -10 dBm, ff_1v98_105.
   * - C4
     - The stage-2 delay path ran through ideal bridges, about one code of
       error, and the delay bench measured pq_delay alone.
     - medium
     - Kit AND gates at transistor level in every receiver deck, and the
       delay measured from tail to tail through them.
     - rx and detect benches (synthesised sequencer inside pirquench);
       delay bench.
     - fixed.
