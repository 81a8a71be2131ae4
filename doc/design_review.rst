Design review
=============

The architecture was reviewed before any circuit was drawn, by reading it
against the specification and working failing cases through it in numbers. A
second reading of the architecture added the cases C1 to C4, a review of the
first cut by running it added D1 to D13, and a review of the drawn core added
E1 to E10. Each row gives the failing case, its severity, the fix taken, the
bench or test that covers it, and its status.
Figures name their bench and corner. They come from `signoff sim` runs of
the committed design at the recorded codes, with pq_core extracted and the
tank transients at their converged steps (8 ps, and 4 ps in the detect
benches), unless a row says otherwise.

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
     - met. core at tt: stage 1 1074 mV against 1040 mV, stage 2 1116 mV
       against 1073 mV. stage_swing at ss_1v62_m40: 849 mV (sign-off run of
       85963d0, extracted core).
   * - R2
     - A source follower rises by less than the per-side amplitude, so the
       first slope estimate was 0.3 mV/dB.
     - high
     - Stage 2 near 1.1 V differential, follower sized for peak following.
     - detector bench (0.1 to 0.5 V a side); detect.slope_mv_db (log_slope).
     - detector at tt (schematic): 351 mV burst rise at 0.5 V a side.
       log_slope at the recorded codes: 0.43, 0.41 and 0.38 mV/dB at tt, ss
       and ff (sign-off run of 85963d0, extracted core), unmet at every
       corner (E2).
   * - R3
     - Two regenerating tanks with strong coupling split into beating modes,
       and the log response turns into steps.
     - high
     - Stage 2 grows faster than stage 1 (0.5 and 0.25 per ns), coupling
       k = 0.013.
     - coupled bench (growth rates after t_d, smallest envelope after t_d).
     - met: growth of stage 1 and stage 2 after t_d 0.33 and 0.60 per ns at
       tt, 0.34 and 0.67 at ss, 0.27 and 0.46 at ff, and the smallest stage-2
       envelope after t_d is 1.00, 1.02 and 1.02 times its value at t_d (no
       null; coupled bench, extracted core, recorded codes). See D9 for the
       margin at ff.
   * - R4
     - With a fast stage 1 the linear window lay before the shortest delay
       code, and no code met both delay_span and log_slope.
     - high
     - Slow stage 1 (tail ramp), window between the stage-1 limit for
       -40 dBm and stage 2's noise through the transfer, line of about 5 to
       22 ns in steps under half the window.
     - growth bench (tau1 and gain at every code's t_d); make trim's
       transistor sweep of contrast and slope over all 16 codes.
     - Re-derived on the model (make model, doc/model.rst). The model's stage
       1 gains 0.0, 1.7 and 3.4 dB by the recorded t_d at tt, ss and ff, and
       the 14 to 29.5 dB window lies at no code of the line at any corner.
       The slope bar binds first: stage 1 under a -40 dBm carrier reaches half
       its swing 20.4, 23.9 and 20.4 ns after q1 rises, and the model's slope
       falls below 0.5 mV/dB once t_d comes within 10 to 11 ns of that (codes
       8, 12 and 9). The receiver therefore works as stage 2's own
       regeneration of the tank-1 envelope, with stage 1 as a slow filter,
       not in R4's window. The model's own best code is 5, 9 and 0; at ff
       code 0 is the short end of the line, so make trim fails there (listed
       under trim).
   * - R5
     - The agreement figure was mostly stage 2's plateau, and single readings
       of det_out move by 9 % with the quench ripple.
     - medium
     - Agreement takes the worse of two errors; settled values are means over
       whole quench periods.
     - tests/test_measure.py (period mean of a pulse train at every start
       phase); agree bench.
     - period mean tested; agree bench built (pirquench/model_run.py, tests in
       tests/test_model.py). Unmet: 75.1 % at tt, from the rise between -60
       and -50 dBm (13.5 mV on the model against 7.7 mV); the rise at -50 dBm
       over the stopped level is within 11.7 % (doc/failures.rst, Model
       agreement); listed.
   * - R6
     - Wake-up at the slow corner read 0.12 us early from a short run and one
       enable phase.
     - medium
     - First quench on the first falling clk_q edge after the synchroniser,
       32 periods, en 5 ns after a rising clk_q edge, per-period means with
       an interpolated band crossing, final value extrapolated.
     - tests/test_measure.py (tau 494 ns from 0.36 us reads 1.84 us within
       10 ns); rx bench (wakeup_time).
     - unit test passes. rx: 1.55, 1.81 and 1.34 us at tt, ss and ff
       (sign-off run of 85963d0). make wakeup-phases has not been run on the
       extracted core at the present step.
   * - R7
     - The delay deck read only the committed code, so mismatch could never
       move delay_span.
     - medium
     - make trim records the best delay in ns; the deck measures all 16
       delays of each sample and counts codes around the nearest one.
     - tests/test_delay_codes.py; delay bench with 20 samples.
     - The delay bench now runs three supplies in each sample. Three samples
       at ss gave different pulls (0.35 to 0.43 half steps) and spare codes
       (6 and 7); the 20-sample runs are CI's.
   * - R8
     - A 2 % bank step leaves too few codes for the MIM corners.
     - medium
     - Largest step at most 2.5 %, typical code near 3, make trim fails on
       code 0 or 7.
     - tank bench; make trim at the three corners.
     - Fixed. The units were resized from their extracted steps to about
       1 : 2.06 : 4.2, with their helper devices beside each row. The largest
       step is 2.42, 2.46 and 2.46 % at tt, ss and ff (make trim's tank
       runs, extracted core) and at most 2.46 % at the crossings. The codes
       are 3, 1 and 6 at the corners and 1, 6, 3 and 1 at the crossings
       (doc/failures.rst, Uneven bank steps).
   * - R9
     - Tank 2 reflects tank 1's loss back, and at kQ = 1 stage 1 would not
       start at the fast corner.
     - high at kQ = 1
     - kQ about 0.13, and the critical current is taken with the other tank
       present.
     - coupled bench with stage 2 held off at ff_1v98_105 and at 1.62 V.
     - Open (listed). With stage 2 held off, stage 1 reaches 400 mV after
       22.3, 26.1 and 24.5 ns at tt, ss and ff and after 29.3 ns at ff with
       1.62 V and 105 C (coupled bench), against 20 ns. Three attempts at
       the earlier 20 ps step (doc/failures.rst, Stage 1 alone within 20 ns)
       each took stage 1 off the slow growth that the phase window needs.
   * - R10
     - The carrier-off level rested on the source's noise alone, about 10 dB
       quieter than the receiver, so contrast read high.
     - medium
     - Input noise sized from a .noise run of pq_inject and tank 1, held
       steps of at most 0.2 ns with their sinc loss corrected.
     - inject_noise bench; pirquench/noise_source.py and its tests.
     - inject_noise at tt (tails off): 2.95 nV/sqrt(Hz), NF 10.3 dB. The
       detect bench now sizes its source at regeneration start (D4).
   * - R11
     - At 0 dBm the common-gate device sees about 2.7 V.
     - low
     - -10 dBm is the largest input.
     - inject bench at -10 dBm, ff_1v98_105.
     - inject at ff_1v98_105: drain to source at most 1.33 V, largest
       voltage between any two terminals 1.99 V; make sim refuses PIN above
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
     - In the model: stage 2's offset from 40 pair devices with the kit's
       mismatch (5.8, 6.2 and 5.3 mV at tt, ss and ff) rings 35, 45 and 8 uV
       into tank 2 on its tail edge, at a carrier phase drawn for each period
       (make model). The transistor benches still lock the carrier to the
       quench clock except the agree bench (design review E3).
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

Review of the first cut
-----------------------

The first whole-receiver cut was reviewed by running it at the crossings of
the specification's ranges, with mismatch samples and with variants that
isolate a cause. No specification limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - detect at ff_1v98_105 with 1.62 V: -60 dBm contrast 6.68 mV, stage 1
       at 235 mV. Stage 1 is 1.16 times critical there, and the quench switch
       in the mirror's source loses 40 to 50 % of the mirrored current.
     - high
     - Both pairs at least 1.5 times critical everywhere; the tail within
       10 % of the mirror ratio.
     - startup bench (stage1_margin, stage2_margin rows); crossings.
     - Fixed, with one residue. A copy of the quench switch in the mirror's
       diode leg, tails at a ratio of 180 and an 11 um stage-1 pair (fourth
       attempt in doc/failures.rst). Stage 1 is 1.95, 2.07 and 1.70 times
       critical at tt, ss and ff (CI) and at least 1.61 at the hot
       crossings, stage 2 at least 1.77. The tail is 1.77 mA at tt against
       1.80 mA from the ratio and within 9 % at the three corners, but 15 %
       low (1.54 mA) at ff with 1.62 V and 105 C. It is listed.
   * - D2
     - t_d follows vdd: 9.18 / 9.91 / 11.09 ns at 1.62 / 1.80 / 1.98 V, and
       detect at tt with 1.98 V reads 0.237 mV/dB.
     - high
     - See D11.
     - delay bench (delay_supply_pull); crossings (detect at tt, 1.98 V).
     - t_d fixed: the pull is at most 0.50, 0.66 and 0.69 half steps at tt,
       ss and ff over 20 samples (sign-off run of 85963d0). detect at tt
       with 1.98 V still reads 0.19 mV/dB (make crossings), although t_d no
       longer moves; listed under crossings.
   * - D3
     - In power-down 10 uA flows into ibias: 10.02 uA from all pins at ff.
     - high
     - A source switch (nfet_01v8, L 0.5) in the diode leg of pq_bias, gated
       by bias_en, with a matched one in its copy.
     - powerdown bench (powerdown_current), cold start and after four quench
       periods.
     - Fixed. 0.031 uA cold and 0.051 uA after receiving at ff_1v98_105, of
       which 0.0002 uA enters ibias; the pin rises to the reference's supply.
   * - D4
     - detect carries no noise of stage 2 while stage 1 gives about 4.5 dB
       at t_d, so the contrast reads optimistic.
     - high for sensitivity
     - A second seeded source into tank 2 (a voltage waveform driving a G
       element), and the input source, both sized at the critical tail
       current from .noise runs (noise bench); retrimmed; stage 1's gain at
       t_d printed.
     - noise bench; tests/test_noise_source.py; growth bench (gain_trim_db).
     - Fixed. At tt the input is 3.37 nV/sqrt(Hz) and tank 2 6.93
       pA/sqrt(Hz) (make trim). Stage 1's gain at the recorded t_d is 0.2,
       4.6 and 4.8 dB at tt, ss and ff (growth bench), so stage 2's noise
       matters (doc/failures.rst).
   * - D5
     - Off bank plates ride to vdd + 0.36 V, 2.34 V across a switch at ff,
       and the pfet drain junction forward-biases at 105 C. Unit Q 18 to 23.
     - medium-high
     - Off plates pulled to a switched mid-rail divider through low-Vt
       pfets with long L; switches widened to 42, 66 and 120 um; plate
       spines kept short.
     - bank bench at ff_1v98_105, and at the corners and crossings.
     - Fixed, with one residue. On-state unit Q is 39 to 51 at ff, 36 to 43
       at tt and 31 to 44 at ss (extracted core), against 30. The lowest
       plate is -34 mV at ff and -43 mV at tt. The largest voltage across a
       bank device is 2.014 V at 1.98 V, 34 mV over vdd, because a plate
       dips below vss. Three attempts at the earlier 20 ps step
       (doc/failures.rst, Bank device stress at 1.98 V) were not kept. It is
       listed.
   * - D6
     - make trim chose the edge of its window at ss and ff.
     - medium
     - The window widens by two codes while the choice sits on its edge;
       an end of the line fails.
     - tests/test_trim_choice.py; make trim.
     - Fixed. The last trim chose codes inside its windows at all corners.
   * - D7
     - Contrast 12.18 mV in one of three mismatch samples at tt; the delay
       spreads 0.7 ns under mismatch at ss.
     - medium
     - function_mismatch row on a short detect deck, 3 samples at tt and
       ss; the trim holds the slope half a step past the chosen delay.
     - detect_short bench; tests/test_trim_choice.py.
     - Met. A finer delay line (steps of 0.60, 0.73 and 0.48 ns at tt, ss
       and ff) lets make trim take codes 5, 11 and 5, and the samples give
       14.9, 13.7 and 13.6 mV at tt and 29.5, 24.1 and 29.7 mV at ss
       (sign-off run of 85963d0). The four attempts before it are in
       doc/failures.rst (Contrast under mismatch).
   * - D8
     - On a loaded machine every rx and detect run hit its 30-minute limit.
     - medium
     - See D13.
     - CI run.
     - Limits raised to 90 minutes for rx, detect and detect_short.
   * - D9
     - With stage 1 at 1.5 times critical, g2 - g1 falls below 2 kappa and
       the modes split at ff with 1.62 V.
     - high
     - g2 - g1 at least 2 kappa, or stage 1 on its slow edge until stage 2
       saturates.
     - coupled bench.
     - Open (listed), 3 % short at ff. g2 - g1 is 0.27, 0.33 and 0.19 per
       ns at tt, ss and ff at the recorded codes against 2 kappa = 0.2 per
       ns (coupled bench, extracted core). Stage 2's envelope never falls
       below its t_d level at any corner. Three attempts at the earlier
       20 ps step met the margin but cost contrast at every corner or moved
       it past the line (doc/failures.rst, Stage-2 growth margin at ff).
   * - D10
     - An R C delay moves 1.22 and 0.81 times with the passives while
       stage 1's growth moves otherwise, so the line cannot be sized at both
       extremes.
     - high
     - The line's current comes from a res_high_po, so t_d is about R C/3
       and moves with the same passives as stage 1's res_high_po and MIM
       ramp.
     - growth bench (window width in codes); delay_span.
     - The line now steps 0.60, 0.73 and 0.48 ns at tt, ss and ff and
       reaches 13.9, 16.1 and 12.4 ns (delay bench). The recorded delays
       are 7.97, 13.30 and 7.63 ns with 5, 4 and 5 codes to spare around
       them in every mismatch sample, but the model's best delay at ff is
       code 0, the short end of the line, so delay_span is unmet at ff
       (listed). They lie where stage 1 has grown by only 0.2, 4.6
       and 4.8 dB (growth bench), so the growth bench's 14 to 29.5 dB window
       of R4 now lies past the line's end at ss and covers only codes 14 to
       15 at tt and 15 at ff. Re-deriving that window is left to the model
       (listed under model).
   * - D11
     - The delay rule allowed a level that follows vdd, and CI runs each
       corner at one supply.
     - high
     - Ramp current (vdd - Vgs)/R and swing vdd - Vgs, a replica
       comparator, and a small stage that cancels the kit gates' supply
       pull; every code measured at 1.62 and 1.98 V besides the corner's own.
     - delay bench (delay_supply_pull, 20 samples a corner in CI).
     - Fixed (see D2).
   * - D12
     - An ideal 10 uA source into an opened ibias pin still forces 10 uA.
     - medium
     - Every bench feeds ibias from a kit pfet mirror whose diode runs from
       its own bench supply (benches/reference.spi).
     - powerdown bench (ibias current and pin voltage).
     - Fixed. The pin sits at the reference's supply in power-down.
   * - D13
     - A time-out guards only against a hang; the extracted core and the
       mismatch samples add CPU.
     - medium
     - 90-minute limits; a short detect deck for mismatch; faults aimed at
       short benches; the extracted core simulated with its fingers merged.
     - CI run; the README's cost table.
     - Merging the extracted fingers cut a receiver transient to about a
       third of its time. The README gives the CPU of every
       bench.

Review of the drawn core
------------------------

The drawn and extracted core was reviewed by running it: the clean-clone CI,
detect at the supply and temperature ends of each process corner with that
corner's codes, and a carrier whose phase walks against the quench. That
review found E1 to E5, and a reading of its fixes found E6 to E9. The status
column gives the state of this design (85963d0) and names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - A part trimmed at its process corner fails its rows elsewhere in the
       range: tt with 1.62 V loses contrast, and tt with 1.98 V, ss and ff
       with 1.98 V and ss cold with 1.62 V lose slope. Stage 1's slow edge
       charges towards vdd, and its crossing of the critical gm moves with
       gm/I over temperature, while t_d stays put.
     - high
     - Stage 1's edge set by the bias at every point, and its growth
       through the window held over temperature or followed by t_d; stage
       2 alike; chosen on the model at every point of the box.
     - make crossings (box); rows on short decks at the failing points.
     - Open. The box run misses contrast at 4 and slope at 12 of 18 points,
       and stage 1 swings only 299 mV at ss with 1.62 V and 105 C
       (doc/crossings.rst). A trial with the edges as steered bias currents
       and constant-gm tails, at the earlier 20 ps step, was not kept: stage
       1's tail is off at t_d, and the contrast follows stage 2's growth
       and swing rather than the edge (doc/failures.rst, Quench edges from
       the bias and constant-gm tails, tried and not kept). Rows
       function_1v62, log_slope_1v98, log_slope_slow_1v98 and
       log_slope_fast_m40 hold four failing points in CI on short decks.
   * - E2
     - log_slope rests on the -60 dBm level alone, which moves with the
       noise realisation and the carrier phase, and the trim takes the
       largest contrast whose slope just reaches 0.5 mV/dB.
     - high
     - The trim takes the best model sensitivity among codes whose slope
       reaches 0.6 mV/dB half a step later and at the supply and
       temperature ends of the corner.
     - make trim; log_slope at the corners and crossings.
     - Open. The slope reads 0.43, 0.41 and 0.38 mV/dB at tt, ss and ff
       (sign-off run of 85963d0) and stands in signoff/pending at every
       corner.
   * - E3
     - The carrier is locked to the quench clock, so every quench starts
       at one carrier phase and stage 2's start kick adds at one angle.
     - medium
     - A detect carrier offset so that its phase at the quench edge walks
       through a whole cycle in each measured section.
     - detect and detect_short.
     - Open.
   * - E4
     - CI took 1672 s on a quiet 8-core machine with about 110 CPU-minutes
       of runs, before the model, agreement and flow rows were added.
     - medium
     - See E9.
     - The README's cost table; a clean-clone run.
     - See E9.
   * - E5
     - make crossings ran four points and missed the points of E1.
     - medium
     - detect over the supply and temperature box of each process (1.62
       and 1.98 V at -40, 25 and 105 C) with that process's codes, outside
       CI.
     - make crossings (crossings/pirquench_box.toml); doc/crossings.rst.
     - Fixed for the check. The run on the benches of 85963d0 is recorded;
       the points it misses belong to E1.
   * - E6
     - A slow edge on the tail mirror's gate fed from the 10 uA diode
       starves it (0.36 pC needed, 0.08 pC delivered by t_d).
     - high
     - A diode leg of its own for the edge, or the RC edge kept on the
       quench switch with its driver's high level set by the bias.
     - startup point with q1 switching at 10 MHz, tail current at t_d and
       at the end of the on-phase.
     - Open. The tail_edge bench switches q1 at 10 MHz and prints each
       tail at t_d and at the end of the on-phase against the mirror ratio
       times its reference, at 1.62, 1.80 and 1.98 V at every corner (rows
       tail_mirror and tail_mirror_stage2). The edge itself is unchanged.
   * - E7
     - At ss a slope bar of 0.6 mV/dB leaves only code 9, on the contrast
       edge.
     - high
     - The trim fails, and says so, on an empty set; the window is widened
       in the circuit, never the bar lowered.
     - make trim at the three corners; tests of the empty case.
     - Open. make trim TRIM_ARGS=--transistors takes the largest contrast
       among the codes whose slope reaches 0.6 mV/dB half a step later on
       the detect sweep, and fails when none does; it does not yet judge
       the mismatch spread or the supply and temperature ends, and it has
       not been run on this design.
   * - E8
     - At ff and 1.98 V the slope falls with temperature at a fixed supply
       (0.52, 0.37 and 0.31 mV/dB at 105, 25 and -40 C in the review).
     - high
     - A tail reference that holds gm times Rp_eff over temperature, or
       t_d that follows stage 1's growth; the model chooses.
     - coupled bench at -40, 25 and 105 C; delay deck at -40 and 105 C.
     - Open. The box run reads 0.38, 0.17 and 0.06 mV/dB there, and stage
       2 grows at 0.460, 0.621 and 0.734 per ns at 105, 25 and -40 C
       (coupled bench). In the trial of E1, at the earlier 20 ps step, tails
       proportional to absolute temperature flattened that growth, but the
       saturated swing then fell when cold and the cold points lost
       contrast. No coupled or delay row at -40 and 105 C exists yet.
   * - E9
     - The CPU cap must keep CI within 30 minutes on 8 cores and within
       120 minutes on 2.
     - medium
     - CI within 30 minutes on a quiet 8-core clean clone and under 150
       CPU-minutes of runs, from cheaper decks and no duplicated runs.
     - The README's cost table; a clean-clone run.
     - The noise sources set no breakpoints, and the radio benches solve
       with KLU. With the tank transients at their converged steps (E10) the
       sign-off run of 85963d0 took 33.8 minutes and 207 CPU-minutes on a
       clean clone, over both bars. Open.
   * - E10
     - Tank transients ran at 20 ps, lowering tank frequency 0.8 %; detect
       at tt read 0.58 mV/dB, 0.43 at 4 ps.
     - high
     - 4 ps for detect benches, 8 ps elsewhere, each checked by halving.
     - benches/step.spi
     - Fixed; log_slope unmet everywhere.
