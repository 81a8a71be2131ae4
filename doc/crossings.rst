Crossings
=========

`make crossings` runs each block's shortest bench once at four crossings of
the specification's ranges, with pq_core extracted, and then the detect bench
over the supply and temperature box of each process. Each of the four
crossings takes the tank codes that the tank bench picks there, as a part
trimmed at that point would, and the delay code of its process corner. The
table records the run of 2026-12-22 on the design of 550eab5, with the noise
sources that set no breakpoints (`signoff run
crossings/pirquench_crossings.toml`, verdict SIGNOFF FAIL), labelled by
reading each record of its `spec/values.csv`. Three of its detect points
(ss and ff with 1.62 V and 105 C, tt with 1.98 V) are also points of the box
with the same codes and passives, and the box run gave the same figures, so
the configuration now runs detect at tt with 1.80 V and 105 C only. The tank codes come from an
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
     - contrast 20.1 mV, slope 1.01 mV/dB, weaker stage 728 mV
     - met
   * - receiver
     - detect
     - ff, 1.62 V, 105 C, RC low
     - contrast 7.2 mV, slope 1.03 mV/dB, weaker stage 662 mV
     - contrast fails
   * - receiver
     - detect
     - tt, 1.98 V, 25 C
     - contrast 25.4 mV, slope 0.36 mV/dB, weaker stage 983 mV
     - slope fails
   * - receiver
     - detect
     - tt, 1.80 V, 105 C, RC high
     - contrast 13.4 mV, slope 1.19 mV/dB, weaker stage 797 mV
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

Three cases fail and stand in `signoff/pending`. At ff with 1.62 V and
105 C the contrast is 7.2 mV. It read 10.9 mV with the earlier trrandom
noise sources, so this crossing had no margin against the noise
realisation either. At tt with 1.98 V the recorded delay code 5 reads 0.36
mV/dB, against 0.58 mV/dB at 1.80 V. The window between too little contrast
and too little slope is about two codes of 0.6 ns wide at tt (make trim). At
1.98 V stage 1's tail ramp, which charges towards vdd, passes each level
sooner, so stage 1 is further grown at t_d (doc/failures.rst, Log slope at
tt with 1.98 V). Three shorter stage-1 ramps lost the slope at 1.80 V as
well; a slow edge whose end level does not follow vdd has not been tried
yet. The input stage puts 1.98002 V across the gate of a pull-up whose
source sits at vdd, from a ripple of about 20 uV left on bias_off after
three changes (doc/failures.rst, Input stage stress at 1.98 V), 0.02 mV over
the project's own limit. The other hot crossings hold every row, since
stage 1 follows its mirror and reaches 1.5 times critical everywhere, and
since the bank covers them with a code to spare.

Supply and temperature box
--------------------------

`signoff run crossings/pirquench_box.toml` runs the detect bench at 1.62 and
1.98 V and at -40, 25 and 105 C for each process, with that process's
recorded codes (tt 3/3/5, ss 1/1/11, ff 6/6/5) and its passives, as a part
trimmed once at its process corner meets them. The table records the same
run (verdict SIGNOFF FAIL, 1374 s on 8 cores), labelled by reading each
record of its `spec/values.csv`. Figures are -60 dBm contrast (limit 10 mV),
log slope (limit 0.5 mV/dB) and the weaker stage's swing (limit 400 mV).
The process corners of CI are the ss point at 1.62 V and -40 C and the ff
point at 1.98 V and 105 C.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 14 14 14

   * - Process
     - Supply
     - Contrast -40 C
     - Contrast 25 C
     - Contrast 105 C
     - Slope -40 C
     - Slope 25 C
     - Slope 105 C
   * - tt
     - 1.62 V
     - 3.4 (fails)
     - 6.3 (fails)
     - 9.4 (fails)
     - 1.26
     - 1.28
     - 1.20
   * - tt
     - 1.98 V
     - 22.3
     - 25.4
     - 23.4
     - 0.29 (fails)
     - 0.36 (fails)
     - 0.52
   * - ss
     - 1.62 V
     - 30.7
     - 32.0
     - 20.1
     - 0.45 (fails)
     - 0.42 (fails)
     - 1.01
   * - ss
     - 1.98 V
     - 10.5
     - 13.0
     - 23.7
     - 0.43 (fails)
     - 0.40 (fails)
     - 0.41 (fails)
   * - ff
     - 1.62 V
     - 15.4
     - 13.7
     - 7.2 (fails)
     - 0.58
     - 0.76
     - 1.03
   * - ff
     - 1.98 V
     - 15.1
     - 13.7
     - 18.5
     - 0.31 (fails)
     - 0.37 (fails)
     - 0.49 (fails)

The weaker stage swings 662 to 1080 mV at every point. Contrast fails at
all three temperatures of tt with 1.62 V and at ff with 1.62 V and 105 C,
and the slope at 10 of the 18 points, every 1.98 V point of ss and ff among
them. The slope falls from 1.62 to 1.98 V at every process and
temperature, as stage 1's tail ramp, which charges towards vdd, passes each
level sooner at 1.98 V. The contrast rises with the supply at tt and at
105 C, and falls with it at ss when cold. At ff and 1.98 V the slope also falls from 0.49 to
0.31 mV/dB between 105 and -40 C with the supply held. These points stand
in `signoff/pending` (crossings). They call for stage 1's edge to be set by
the bias rather than by vdd, and for its growth through the phase window to
stay put over temperature or for t_d to follow it.

Four of these points stand as rows in CI, on short decks with the process
corner's codes: function_1v62 (tt at 1.62 V, detect_short), log_slope_1v98
(tt at 1.98 V), log_slope_slow_1v98 (ss at 1.98 V and -40 C) and
log_slope_fast_m40 (ff at 1.98 V and -40 C), the last three on
detect_slope, which runs -60 dBm from the settled bias and then -40 dBm.
The slope deck reads 0.507, 0.458 and 0.405 mV/dB at those points (one
`signoff sim` run each), against 0.36, 0.43 and 0.31 mV/dB on the full
detect deck above: the -60 dBm section sits at another place in the noise
waveform, and the slope rests on that level (doc/design_review.rst, E2).
A trial design with the quench edges set by the bias and constant-gm tails
was run over the same box and was not kept (doc/failures.rst, Quench edges
from the bias and constant-gm tails, tried and not kept).

The model bench was run at four of these points with the same codes
(`signoff sim signoff/pirquench.toml model --corner CORNER --at vdd=... or
--at temp=...`, on the design of e895616), to see whether it can choose the
new edge:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Point
     - Contrast, model
     - Contrast, transistors
     - Slope, model
     - Slope, transistors
   * - tt, 1.62 V, 25 C
     - 8.8 mV
     - 6.3 mV
     - 0.85 mV/dB
     - 1.28 mV/dB
   * - tt, 1.98 V, 25 C
     - 21.4 mV
     - 25.4 mV
     - 0.76 mV/dB
     - 0.36 mV/dB
   * - ss, 1.98 V, -40 C
     - 14.2 mV
     - 10.5 mV
     - 0.43 mV/dB
     - 0.43 mV/dB
   * - ff, 1.98 V, -40 C
     - 32.7 mV
     - 15.1 mV
     - 0.17 mV/dB
     - 0.31 mV/dB

The model loses slope where the transistors do at ss and ff with 1.98 V and
-40 C. At tt with 1.98 V it keeps 0.76 mV/dB where the transistors read
0.36, and at tt with 1.62 V its slope falls below its 1.02 mV/dB at 1.80 V
where theirs rises. It reads stage 1's gain at the recorded t_d as 0.0, 1.4,
12.1 and 0.1 dB at the four points. It cannot yet be trusted to place the
new edge.
