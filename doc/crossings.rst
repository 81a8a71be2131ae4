Crossings
=========

`make crossings` runs each block's shortest bench once at four crossings of
the specification's ranges, with pq_core extracted and each crossing at the
trim codes of its process corner. The table records the run of the committed
design on 2026-12-21 (`signoff run crossings/pirquench_crossings.toml`,
verdict SIGNOFF FAIL), labelled by reading each record of its
`spec/values.csv`. The limits of stage1_margin, stage2_margin, bank_plate_low,
inject_stress and delay_supply_pull are the project's own; the others are the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 14 10

   * - Block
     - Bench
     - Crossing
     - Figure
     - Verdict
   * - pq_core
     - startup
     - ss, 1.62 V, 105 C, RC high
     - stage 1 at 1.26, stage 2 at 1.72 times critical
     - stage 1 fails 1.5
   * - pq_core
     - startup
     - ff, 1.62 V, 105 C, RC low
     - 1.23 and 1.64
     - stage 1 fails 1.5
   * - pq_core
     - startup
     - tt, 1.98 V, 25 C
     - 1.57 and 2.15
     - met
   * - pq_core
     - startup
     - tt, 1.80 V, 105 C, RC high
     - 1.20 and 1.63
     - stage 1 fails 1.5
   * - receiver
     - detect
     - ss, 1.62 V, 105 C, RC high
     - contrast 0.2 mV, slope 0.29 mV/dB, weaker stage 14 mV
     - fails
   * - receiver
     - detect
     - ff, 1.62 V, 105 C, RC low
     - contrast 4.5 mV, slope 0.56 mV/dB, weaker stage 124 mV
     - contrast and swing fail
   * - receiver
     - detect
     - tt, 1.98 V, 25 C
     - contrast 21.4 mV, slope 0.48 mV/dB, weaker stage 838 mV
     - slope fails
   * - receiver
     - detect
     - tt, 1.80 V, 105 C, RC high
     - contrast 0.0 mV, slope 0.00 mV/dB, weaker stage 1.3 mV
     - fails
   * - pq_core bank
     - bank
     - ss and ff, 1.62 V, 105 C
     - lowest plate -0.37 and -0.36 V
     - fails -0.3 V
   * - pq_core bank
     - bank
     - tt 1.98 V; tt 105 C RC high
     - -0.05 and -0.003 V
     - met
   * - pq_inject
     - inject
     - tt, 1.98 V, 25 C
     - 1.986 V across an RF device at -10 dBm
     - fails 1.98 V by 6 mV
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
     - 0.027, 0.046, 0.019 and 0.033 uA
     - met

The hot crossings fail because stage 1 is below 1.5 times critical when hot
(D1) and because the tanks keep the codes trimmed at the process corner's own
temperature: at 105 C, and with the passives high at tt, the tanks sit off the
carrier by more than the narrow regenerative bandwidth of a slow stage 1, so
neither stage regenerates within an on-phase at -60 dBm. The slope at tt with
1.98 V misses 0.5 mV/dB by 5 %, where the first cut read 0.237 mV/dB; the
delay's supply pull is no longer the cause (0.16 half steps). These cases
stand in `signoff/pending`.
