Crossings
=========

`make crossings` runs each block's shortest bench once at four crossings of
the specification's ranges, with pq_core extracted. Each crossing takes the
tank codes that the tank bench picks there, as a part trimmed at that point
would, and the delay code of its process corner. The table records the run of
2026-12-21 (`signoff run crossings/pirquench_crossings.toml`, verdict SIGNOFF
FAIL), labelled by reading each record of its `spec/values.csv`. That run had
the committed design but for the input stage's cascode-gate resistor, added
afterwards, and the inject rows come from a run after it. The tank codes come from
`signoff sim crossings/pirquench_crossings.toml tank` on the same design,
because signoff runs no bench without a row. The limits of stage1_margin,
stage2_margin, bank_plate_low, inject_stress and delay_supply_pull are the
project's own; the others are the specification's.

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
     - 1.98 and 2.19
     - met
   * - pq_core
     - startup
     - tt, 1.80 V, 105 C, RC high
     - 1.72 and 1.89
     - met
   * - receiver
     - detect
     - ss, 1.62 V, 105 C, RC high
     - contrast 15.9 mV, slope 1.17 mV/dB, weaker stage 711 mV
     - met
   * - receiver
     - detect
     - ff, 1.62 V, 105 C, RC low
     - contrast 11.1 mV, slope 0.99 mV/dB, weaker stage 659 mV
     - met
   * - receiver
     - detect
     - tt, 1.98 V, 25 C
     - contrast 24.0 mV, slope 0.43 mV/dB, weaker stage 1016 mV
     - slope fails
   * - receiver
     - detect
     - tt, 1.80 V, 105 C, RC high
     - contrast 12.5 mV, slope 1.40 mV/dB, weaker stage 793 mV
     - met
   * - pq_core bank
     - bank
     - all four
     - lowest plate -28, -37, -47 and -27 mV
     - met
   * - pq_inject
     - inject
     - tt, 1.98 V, 25 C
     - 1.9804 V across a bias device at -10 dBm
     - fails 1.98 V by 0.4 mV
   * - pq_inject
     - inject
     - the three other crossings
     - 1.62 to 1.80 V
     - met
   * - pq_delay
     - delay
     - all four
     - pull 0.27, 0.33, 0.16 and 0.49 half steps
     - met
   * - pq_bias, whole macro
     - powerdown
     - all four
     - 0.026, 0.046, 0.024 and 0.040 uA
     - met

The hot crossings hold every row since stage 1 follows its mirror and reaches
1.5 times critical everywhere, and since the bank covers them with a code to
spare. Two cases fail and stand in `signoff/pending`. At tt with 1.98 V the
recorded delay code 3 reads 0.43 mV/dB: stage 1 grows a little faster there,
and the window between too little contrast and too little slope is about one
and a half codes wide at tt (doc/failures.rst, Contrast under mismatch). The
input stage put 1.987 V across its cascode gate's pull-down at -10 dBm with a
1.98 V supply, from the tank's ripple on a gate held at vdd. A resistor now
holds that gate 135 mV below vdd at 1.98 V, and the inject rows above come from
`signoff sim crossings/pirquench_crossings.toml inject` after that change.
The largest voltage is then 1.9804 V, from a 0.4 mV ripple on bias_off across
the gate of a pull-up whose source sits at vdd, still 0.4 mV over the
project's own limit.
