Crossings
=========

`make crossings` runs each block's shortest bench once at four crossings of
the specification's ranges, with pq_core extracted, and then the detect
bench over the supply and temperature box of each process. Each of the four
crossings takes the tank codes that the tank bench picks there, as a part
trimmed at that point would, and the delay code of its process corner. The
table records the run of 2026-12-23 on the benches of 85963d0, with the tank
transients at their converged steps (`make crossings`, whose `signoff run
crossings/pirquench_crossings.toml` ended SIGNOFF FAIL), labelled by reading
each record of its `spec/values.csv`. The configuration runs detect at tt
with 1.80 V and 105 C only, because its three other points (ss and ff with
1.62 V and 105 C, tt with 1.98 V) are points of the box with the same codes
and passives, and their rows below come from the box run. The tank codes
come from an earlier `signoff sim crossings/pirquench_crossings.toml tank`
on the same tanks, because signoff runs no bench without a row; the tanks
have not changed since. The limits of stage1_margin, stage2_margin,
bank_plate_low, inject_stress and delay_supply_pull are the project's own;
the others are the specification's.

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
     - detect (box run)
     - ss, 1.62 V, 105 C, RC high
     - contrast 23.1 mV, slope 0.92 mV/dB, weaker stage 299 mV
     - swing fails
   * - receiver
     - detect (box run)
     - ff, 1.62 V, 105 C, RC low
     - contrast 8.9 mV, slope 0.69 mV/dB, weaker stage 708 mV
     - contrast fails
   * - receiver
     - detect (box run)
     - tt, 1.98 V, 25 C
     - contrast 20.5 mV, slope 0.19 mV/dB, weaker stage 1033 mV
     - slope fails
   * - receiver
     - detect
     - tt, 1.80 V, 105 C, RC high
     - contrast 13.6 mV, slope 1.02 mV/dB, weaker stage 797 mV
     - met
   * - pq_core bank
     - bank
     - all four
     - lowest plate -27, -34, -43 and -25 mV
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

Four cases fail and stand in `signoff/pending`. At ss with 1.62 V and
105 C stage 1, 1.63 times critical there, grows slowly and reaches only 299
to 579 mV in the five -60 dBm on-phases, against the 400 mV that the
specification asks at the slow corner's own point (849 mV at -40 C). At ff
with 1.62 V and 105 C the contrast is 8.9 mV. At tt with 1.98 V the recorded
delay code 5 reads 0.19 mV/dB, against 0.43 mV/dB at 1.80 V. At 1.98 V stage
1's tail ramp, which charges towards vdd, passes each level sooner, so stage
1 is further grown at t_d (doc/failures.rst, Log slope at tt with 1.98 V).
Three shorter stage-1 ramps, tried at the earlier 20 ps step, lost the slope
at 1.80 V as well; a slow edge whose end level does not follow vdd has not
been tried yet. The input stage puts 1.98002 V across the gate of a pull-up
whose source sits at vdd, from a ripple of about 20 uV left on bias_off
after three changes (doc/failures.rst, Input stage stress at 1.98 V), 0.02
mV over the project's own limit. The other crossings hold every row, since
stage 1 follows its mirror and reaches 1.5 times critical everywhere, and
since the bank covers them with a code to spare.

Supply and temperature box
--------------------------

`signoff run crossings/pirquench_box.toml` runs the detect bench at 1.62 and
1.98 V and at -40, 25 and 105 C for each process, with that process's
recorded codes (tt 3/3/5, ss 1/1/11, ff 6/6/5) and its passives, as a part
trimmed once at its process corner meets them. The table records the same
run (verdict SIGNOFF FAIL, 2044 s on 8 cores), labelled by reading each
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
     - 4.6 (fails)
     - 7.9 (fails)
     - 10.7
     - 0.73
     - 0.75
     - 0.77
   * - tt
     - 1.98 V
     - 18.1
     - 20.5
     - 18.9
     - 0.09 (fails)
     - 0.19 (fails)
     - 0.41 (fails)
   * - ss
     - 1.62 V
     - 24.5
     - 29.3
     - 23.1
     - 0.41 (fails)
     - 0.48 (fails)
     - 0.92
   * - ss
     - 1.98 V
     - 9.5 (fails)
     - 12.0
     - 22.9
     - 0.18 (fails)
     - 0.23 (fails)
     - 0.35 (fails)
   * - ff
     - 1.62 V
     - 15.7
     - 11.0
     - 8.9 (fails)
     - 0.24 (fails)
     - 0.56
     - 0.69
   * - ff
     - 1.98 V
     - 10.5
     - 11.2
     - 15.3
     - 0.06 (fails)
     - 0.17 (fails)
     - 0.38 (fails)

The weaker stage swings 708 to 1109 mV at every point but ss with 1.62 V
and 105 C, where stage 1 reaches only 299 mV in one -60 dBm on-phase.
Contrast fails at tt with 1.62 V at -40 and 25 C, at ss with 1.98 V and
-40 C and at ff with 1.62 V and 105 C. The slope fails at 12 of the 18
points: every 1.98 V point, and ss at 1.62 V at -40 and 25 C and ff at 1.62
V and -40 C. The slope falls from 1.62 to 1.98 V at every process and
temperature, as stage 1's tail ramp, which charges towards vdd, passes each
level sooner at 1.98 V, and it falls as the temperature drops at every
process and supply. At 1.98 V it falls from 0.41 to 0.09 mV/dB at tt and
from 0.38 to 0.06 mV/dB at ff between 105 and -40 C. The contrast rises
with the supply at tt, and falls with it at ss below 105 C. These points
stand in `signoff/pending` (crossings). They call for stage 1's edge to be
set by the bias rather than by vdd, and for its growth through the phase
window to stay put over temperature or for t_d to follow it.

Four of these points stand as rows in CI, on short decks with the process
corner's codes: function_1v62 (tt at 1.62 V, detect_short), log_slope_1v98
(tt at 1.98 V), log_slope_slow_1v98 (ss at 1.98 V and -40 C) and
log_slope_fast_m40 (ff at 1.98 V and -40 C), the last three on detect_slope,
which runs -60 dBm from the settled bias and then -40 dBm. The slope deck
reads 0.316, 0.206 and 0.129 mV/dB at those points (sign-off run of
85963d0), against 0.19, 0.18 and 0.06 mV/dB on the full detect deck above:
the -60 dBm section sits at another place in the noise waveform, and the
slope rests on that level (doc/design_review.rst, E2). A trial design with
the quench edges set by the bias and constant-gm tails was run over the same
box at the earlier 20 ps step and was not kept (doc/failures.rst, Quench
edges from the bias and constant-gm tails, tried and not kept).

The model bench was run at four of these points with the same codes
(`signoff sim signoff/pirquench.toml model --corner CORNER --at vdd=... or
--at temp=...`, on the benches of 85963d0), to see whether it can choose the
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
     - 7.9 mV
     - 0.84 mV/dB
     - 0.75 mV/dB
   * - tt, 1.98 V, 25 C
     - 21.3 mV
     - 20.5 mV
     - 0.77 mV/dB
     - 0.19 mV/dB
   * - ss, 1.98 V, -40 C
     - 13.8 mV
     - 9.5 mV
     - 0.42 mV/dB
     - 0.18 mV/dB
   * - ff, 1.98 V, -40 C
     - 32.5 mV
     - 10.5 mV
     - 0.19 mV/dB
     - 0.06 mV/dB

The model loses slope where the transistors do at ff with 1.98 V and -40 C,
but reads 0.42 mV/dB against their 0.18 at ss with 1.98 V and -40 C. At tt
with 1.98 V it keeps 0.77 mV/dB where the transistors read 0.19, and at tt
with 1.62 V its slope falls below its 0.99 mV/dB at 1.80 V where theirs
rises (0.75 against 0.43 mV/dB). It reads stage 1's gain at the recorded t_d
as 0.0, 1.4, 12.1 and 0.1 dB at the four points. It cannot yet be trusted
to place the new edge.
