Crossings
=========

`make crossings` runs each block's shortest bench once at four crossings of
the specification's ranges, with pq_core extracted. Each crossing takes the
tank codes that the tank bench picks there, as a part trimmed at that point
would, and the delay code of its process corner. The table records the run of
2026-12-21 on the design with the finer delay line (`signoff run
crossings/pirquench_crossings.toml`, verdict SIGNOFF FAIL), labelled by
reading each record of its `spec/values.csv`. The tank codes come from an
earlier `signoff sim crossings/pirquench_crossings.toml tank` on the same
tanks, because signoff runs no bench without a row; the tanks have not
changed since. The limits of stage1_margin, stage2_margin, bank_plate_low,
inject_stress and delay_supply_pull are the project's own; the others are
the specification's.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 14 10

   * - Block
     - Bench
     - Crossing
     - Figure
     - Verdict
   * - pq_core
     - tank
     - all four
     - tank codes 1, 6, 3 and 1 (both tanks), largest step 2.46 %
     - no row; codes 1 to 6
   * - pq_core
     - startup
     - ss, 1.62 V, 105 C, RC high
     - stage 1 at 1.63, stage 2 at 1.81 times critical
     - met
   * - pq_core
     - startup
     - ff, 1.62 V, 105 C, RC low
     - 1.61 and 1.77
     - met
   * - pq_core
     - startup
     - tt, 1.98 V, 25 C
     - 1.99 and 2.19
     - met
   * - pq_core
     - startup
     - tt, 1.80 V, 105 C, RC high
     - 1.72 and 1.89
     - met
   * - receiver
     - detect
     - ss, 1.62 V, 105 C, RC high
     - contrast 20.2 mV, slope 1.02 mV/dB, weaker stage 710 mV
     - met
   * - receiver
     - detect
     - ff, 1.62 V, 105 C, RC low
     - contrast 10.9 mV, slope 0.97 mV/dB, weaker stage 665 mV
     - met
   * - receiver
     - detect
     - tt, 1.98 V, 25 C
     - contrast 27.8 mV, slope 0.39 mV/dB, weaker stage 1021 mV
     - slope fails
   * - receiver
     - detect
     - tt, 1.80 V, 105 C, RC high
     - contrast 14.0 mV, slope 1.30 mV/dB, weaker stage 786 mV
     - met
   * - pq_core bank
     - bank
     - all four
     - lowest plate -28, -37, -47 and -27 mV
     - met
   * - pq_inject
     - inject
     - tt, 1.98 V, 25 C
     - 1.98002 V across a bias device at -10 dBm
     - fails 1.98 V by 0.02 mV
   * - pq_inject
     - inject
     - the three other crossings
     - 1.62 to 1.80 V
     - met
   * - pq_delay
     - delay
     - all four
     - pull 0.53, 0.62, 0.41 and 0.84 half steps
     - met
   * - pq_bias, whole macro
     - powerdown
     - all four
     - 0.026, 0.046, 0.024 and 0.039 uA
     - met

The hot crossings hold every row since stage 1 follows its mirror and reaches
1.5 times critical everywhere, and since the bank covers them with a code to
spare; the thinnest is the contrast at ff with 1.62 V and 105 C, 10.9 mV.
Two cases fail and stand in `signoff/pending`. At tt with 1.98 V the
recorded delay code 5 reads 0.39 mV/dB, against 0.80 mV/dB at 1.80 V. The
window between too little contrast and too little slope is about two codes
of 0.6 ns wide at tt (make trim). At 1.98 V stage 1's tail ramp, which
charges towards vdd, passes each level sooner, so stage 1 is further grown
at t_d (doc/failures.rst, Log slope at tt with 1.98 V). Three shorter
stage-1 ramps lost the slope at 1.80 V as well; a slow edge whose end level
does not follow vdd has not been tried yet. The input stage
puts 1.98002 V across the gate of a pull-up whose source sits at vdd, from a
ripple of about 20 uV left on bias_off after three changes (doc/failures.rst,
Input stage stress at 1.98 V), 0.02 mV over the project's own limit.
