Design failures
===============

Each entry gives what failed, why, and what was changed. Figures are from the
schematic at tt_1v80_25 unless a corner is named. Every transient with an
oscillating tank in the entries before Time step of the tank transients ran
with a 20 ps largest step, which overstates the log response (that entry).

Stage pair below critical gm
----------------------------
The first pair (nfet_01v8_lvt, 4 um, 0.15 um) gave 1.9 mS at 0.55 mA, below the
2.2 mS that the tank loss needs, so the stage decayed with its tail fully on.
The common source sits about 0.74 V above vss, and the body effect raised the
device threshold to 0.63 V. The pair was widened to 9 um (stage 1) and 12 um
(stage 2), which gives 3.5 and 5 mS.

Tank bank step too coarse
-------------------------
With 6 um unit capacitors the largest step between bank codes was 3.06 % of
2.44 GHz, above the 2.5 % that the detuning budget allows. The unit capacitors
were reduced to 5.2 um, which gives 2.09 %, and the fixed capacitor was
re-centred so that code 3 lies near 2.44 GHz.

Noise steps on clock breakpoints
--------------------------------
The detect bench stopped at 5 ns, and later at 40 ns and 100 ns, with
"timestep too small" whenever the 0.2 ns steps of the trrandom input noise
landed on a breakpoint of the enable or the quench clock. The noise step was
moved off that grid (0.1937 ns with a 0.0113 ns offset), and its sigma is
sized for that step.

Icarus co-simulation in the whole receiver
------------------------------------------
With the sequencer in d_cosim, ngspice rejected analog time steps after the
Icarus side had already advanced, and the Icarus shim reported "time reversal"
as an error, which voids the run. The receiver benches now run the synthesised
sequencer at transistor level inside the pirquench cell. The d_cosim harness
is kept for the sequencer's own check bench (seqcheck), where it runs clean.

Low contrast from a late stage 1
--------------------------------
The first whole-receiver run gave 9.6 mV of -60 dBm contrast, below the 10 mV
row. Stage 1's tail ramp (20 ns) held its growth back until about 15 ns into
the on-phase, so stage 2 saturated only in the last 6 to 10 ns and the
detector saw little of its plateau. The ramp resistor was halved (10 ns).

Delay line too slow at the slow corner
--------------------------------------
A first delay line that tripped at an inverter threshold reached 30.4 ns at
code 15 at ss_1v62_m40, beyond the 25 ns that leaves stage 2 its 15 ns. The
ramp now ends at an nfet comparator that trips near Vtn, so the ramp swing
tracks vdd - Vtn and the MIM corner largely cancels (23.05 ns at ss).

Input device current at the fast corner
---------------------------------------
The common-gate device at 0.15 um length drew 1.14 mA at ff_1v98_105 instead
of 0.6 mA, because its current against the replica rose about 100 % per volt
of drain voltage. It was lengthened to 0.25 um, and the replica got a source
resistor that copies the choke's DC drop.

Contrast at the slow corner
---------------------------
With the best delay found at tt (9.9 ns, code 5) carried to the other corners
as the nearest code in ns, ss_1v62_m40 ran at code 4 (10.3 ns) and gave
8.49 mV of -60 dBm contrast, below 10 mV. Stage 1 grows later at the slow
corner, so that delay sampled it before it had lifted the carrier above the
noise. At ss codes 5, 6 and 7 gave 13.8, 24.1 and 26.2 mV. make trim now
sweeps a window of codes at each corner around the delay found at tt and
takes the one with the largest contrast whose log slope reaches 0.5 mV/dB.

Tank bank range against the MIM corners
---------------------------------------
The MIM corners move the tank by -5.6 % (ss_1v62_m40) and +6.3 %
(ff_1v98_105). A binary bank with steps under 2.5 % put ss on code 0 and ff on
code 7, which make trim refuses. The bank weights are now 1, 2.3 and 4.6 with
a larger unit, which gives codes 1, 3 and 6 at ss, tt and ff but a largest
step of 3.1 % at code 0.

Stage 1 at 1.5 times critical everywhere
----------------------------------------
The first cut's stage 1 reaches only 1.25 times critical at ff_1v98_105 with
1.62 V (startup bench), against the 1.5 that the start-up budget asks at
every corner and crossing. Three ways of raising it were tried at tt_1v80_25
with both noise sources in the detect bench (schematic, one seed):

1. A 12 um pair with a 63 um quench switch and a matched switch in the
   mirror's diode leg. Stage 1 sat at 1.59 to 2.15 times critical over the
   corners and crossings, and its tail followed the mirror within 6 %. The
   -60 dBm contrast fell to 4 to 9 mV and the log slope to 0.15 to 0.27
   mV/dB over delay codes 1 to 9, because the stronger stage crosses
   critical quickly, widens its noise bandwidth and saturates the -40 dBm
   case early.
2. The same pair with its tail quenched at the mirror gate through a 7 to
   10 ns res_high_po ramp, which holds the growth near 0.25/ns. Contrast
   was 9.7 to 11.3 mV and the slope 0.12 to 0.32 mV/dB.
3. A 9 um pair with an 8 um switch and its diode-leg copy, so the tail
   follows the mirror within 8 % over the corners and supplies. Stage 1
   reached 1.32 to 1.33 times critical at the hot 1.62 V crossings. detect
   at ff with 1.62 V met both rows (11.9 mV, 0.57 mV/dB), but at tt the
   slope stayed at 0.29 to 0.44 mV/dB over codes 1 to 6.

The first cut's stage 1 was kept at that point. The contrast and slope depend
on stage 1's tuning as much as on its strength: moving tank 1 by 2 % with the
same circuit took the contrast from 13 mV to 2 mV, because the carrier then
falls outside the narrow regenerative bandwidth that a slow stage 1 gives.

4. After the bank was rebuilt (unit Q above 30, even steps), the quench
   switch got a copy in the mirror's diode leg at the mirror ratio (0.42 by
   0.5 um), both tails a ratio of 180 (1.77 mA at tt), and stage 1 an 11 um
   pair. Stage 1 is then 1.94, 2.06 and 1.69 times critical at tt, ss and
   ff and 1.61 to 1.71 at the hot crossings (startup bench, extracted core).
   On the extracted core at tt, detect gave 21.0 mV and 0.77 mV/dB at delay
   code 3, 23.3 mV and 0.55 mV/dB at code 4, and a slope of 0.24 to 0.41
   mV/dB at codes 5 to 8, so the stronger stage needs a shorter delay. At
   the hot crossings with 1.62 V it gave 12.5 mV and 0.88 mV/dB (ff) and
   28.5 mV and 0.57 mV/dB (ss). This circuit is kept, and make trim sets
   the shorter delay codes.

Stage-2 noise lowers the contrast
---------------------------------
With a second noise source into tank 2, sized from a .noise run of tank 2
with its pair at the critical tail current, the -60 dBm contrast of attempt
1 above fell from 9.0 to 3.6 mV at tt. The carrier-off level then rests on
both sources, and make trim sweeps the delay with both in place.

Hot crossings
-------------
With the codes trimmed at each process corner's own temperature, detect at
105 C gave no usable contrast: 0.2 mV at ss with 1.62 V, 4.5 mV at ff with
1.62 V and 0.0 mV at tt with the passives high (make crossings). Stage 1 was
only 1.20 to 1.26 times critical there, and the tanks sat off the carrier by
more than the regenerative bandwidth of a slow stage 1, so neither stage
reached its limit within an on-phase. Trimming the tank codes at the crossing
alone did not mend it (0.85 mV at ss, 4.7 mV at tt with the passives high,
first bank and stage 1). The stronger stage 1 of attempt 4 above did, and the
crossings now take the tank codes that the tank bench picks at each of them.

Extracted tanks below the carrier
---------------------------------
The first drawn core put about 52 fF of MIM fringe and 20 fF of wiring on
each tank node, and both extracted tanks sat 4.6 % below the schematic at
the same codes. The tank capacitors were made smaller (cfix 15.46 and 15.50
against 16.22 and 16.38), so the extracted tanks take codes 3, 1 and 6 again.

Bank range with wider switches
------------------------------
Switches twice as wide lifted the on-state unit Q above 30 on the schematic,
but their off-state capacitance narrowed the bank's range, and ss_1v62_m40
needed code 0, which make trim refuses. The units had to grow by 15 %, which
raised the step to 3.2 %. At that point the bank kept switches 1.5 times the
first cut's, with Q below 30. The next three entries found why.

Plate spines loading the bank
-----------------------------
On the extracted core a unit added 29 % less capacitance than on the
schematic, and its Q fell from 28 to 18 (bank bench, ff_1v98_105). Each plate
ran a metal3 spine up the stage to its helper devices at the foot of the bias
column, next to the code and vss spines, which put about 15 fF from every
plate to AC ground. The helpers were moved up the column beside their own
bank row, so that the plate spines are a few microns long.

Uneven bank steps
-----------------
The helper devices, the switch wiring and the plate spines are about the same
for every unit, so the smallest unit lost the largest share of its step. The
extracted units stepped 1 : 2.6 : 5.5 instead of 1 : 2 : 4, and the bank's
steps alternated between 1.2 % and 2.8 %. The units were resized from their
extracted steps (tank and bank benches) to about 1 : 2.06 : 4.2, with the
two larger units slightly over binary against the bend of 1/sqrt(C), and the
switches were widened from 12, 24 and 48 um to 42, 66 and 120 um for Q. The
largest step is now 2.46 % of 2.44 GHz at the three corners and the
crossings, and every corner and crossing takes a code from 1 to 6.

Off plates at vss at low supply
-------------------------------
At ss with 1.62 V and 105 C the off plates sat near vss, not at mid-rail, and
swung to -0.35 V on the tank's swing. The divider's supply switch dropped
0.49 V, which left the mid-rail at 0.57 V, and the plate pull-ups
(pfet_01v8, gate at vss) were then below threshold. The pull-ups were changed
to pfet_01v8_lvt and the divider switch widened from 0.42 um to 1 um. The
lowest plate is now -28 mV at that crossing (make crossings) and -41 mV at
ss_1v62_m40 (bank bench).

Contrast under mismatch
-----------------------
With the stronger stage 1 and the trimmed delay codes, the short detect deck
gave 18.9, 20.1 and 3.9 mV in its three mismatch samples at tt and 17.4,
14.7 and 9.6 mV at ss, against 10 mV (signoff run of pirquench.toml). At tt
the contrast rises from 10.5 mV at delay code 2 to 21.1 mV at code 3, so a
sample whose stage 1 grows a little later or whose delay is a little short
loses most of it. Three ways were tried at tt:

1. The trimmed code 3: 3.9 mV in sample 3.
2. Code 4 with the same samples: 22.6 to 26.6 mV. Its log slope is 0.545
   mV/dB and falls to 0.48 half a step later, so the trim's rule, which holds
   the slope over the delay's mismatch spread, does not take it.
3. A stage-1 ramp capacitor 1.6 times larger, to slow stage 1 through the
   window. The window moved to codes 6 to 8, but the contrast still rose from
   10.4 to 18.0 mV over one code, so the edge stayed as steep. Not kept.

The row stood unmet with the trimmed codes. After the input stage's
cascode-gate resistor was added (Input stage stress at 1.98 V), the same deck
gave 22.4, 15.0 and 13.3 mV at tt and 23.3, 9.98 and 14.1 mV at ss.

Two probes with scratch copies of the deck (not kept) showed what sets the
spread. With ten periods in each section in place of five, the same three
samples gave 24.3, 11.3 and 13.3 mV at tt and 26.6, 11.2 and 14.2 mV at ss,
and the per-period levels spread by 3 to 5 mV, so sample 2 is weak at both
corners and noise adds about 2.5 mV to a five-period figure. With both noise
sources off and no carrier, stage 2 still starts from a kick that its tail
gives it when it turns on: 0.11 mV without mismatch and 0.16, 0.27 and 0.18
mV in samples 1 to 3, against 0.1 to 0.4 mV of noise at t_d. A mismatch sample therefore moves the edge of the contrast by up to
about 1 ns of delay.

4. A finer delay line. The line's sink now carries 4.5 times its reference
   in place of three times, so a step is 0.60, 0.73 and 0.48 ns at tt, ss
   and ff in place of 0.92, 1.12 and 0.73 ns (delay bench), and its supply
   stage takes 170 k in place of 140 k against the faster ramp's supply
   pull. make trim then set delay codes 5, 11 and 5 (7.97, 13.30 and 7.63
   ns), where the contrast is 19.8, 32.5 and 21.0 mV, and the slope 0.80,
   0.52 and 0.53 mV/dB. The three samples gave 12.4 to 15.1 mV at tt and
   30.0 to 36.5 mV at ss (`signoff sim signoff/pirquench.toml detect_short
   --samples 3`), and the row is met. At ss the finer step let the trim take
   a delay 1.2 ns later than before, past the edge.

Input stage stress at 1.98 V
----------------------------
At tt with 1.98 V and -10 dBm (make crossings) the cascode gate's pull-down
saw 1.987 V. The cascode gate is held at vdd by two pfets, and the tank's
swing rippled it 7 mV above vdd through the cascodes. A 100 k res_high_po
from the cascode gate to vss now draws 18 uA through the pfets, which holds
the gate 135 mV below vdd at 1.98 V (operating point of the inject bench at
tt with 1.98 V). The largest voltage is then 1.9804 V, a
0.4 mV ripple on bias_off across the gate of a pfet whose source is at vdd,
so the project's own limit of 1.98 V is still missed by 0.4 mV. The input
resistance moved from 83 to 84 ohm at tt.

Two more changes went at the ripple itself, each run by `signoff sim
crossings/pirquench_crossings.toml inject --corner tt_1v98_25` (schematic of
pq_inject with tank 1):

2. A 0.5 pF MIM from bias_off to vss inside pq_inject: 1.98005 V, still on
   the gate of XPI1.
3. The same capacitor at 1.6 pF: 1.98002 V. bias_off then swings between
   -18 and +19 uV while the cascode gate swings by 20 mV and the common gate
   by 17 mV (a probe of the same run), so the ripple falls as one over the
   capacitance and does not go away.

The 1.6 pF capacitor is kept. The figure compares the gate of a pfet whose
source is at vdd with vdd itself, and a logic-low gate that carries any
ripple at all reads above vdd. Analysis and the three attempts show that the
limit, which equals the supply, is out of reach to the printed six digits, so
the case stays listed with its best figure of 1.98002 V.

Stage 1 alone within 20 ns
--------------------------
With stage 2 held off, stage 1 must reach 400 mV within 20 ns of its quench
edge at -60 dBm (design review R9). It takes 22.5, 26.2 and 24.5 ns at tt,
ss and ff on the extracted core (coupled bench). Three changes were run with
the coupled bench at ff_1v98_105 on the schematic, where the kept circuit
takes 26.4 ns with stage 1 growing at 0.24 per ns and g2 - g1 at 0.21 per ns:

1. A stage-1 ramp resistor of 30 um in place of 50 um, so the tail turns on
   in about 6 ns: 24.6 ns, growth 0.23 per ns.
2. A 13 um stage-1 pair in place of 11 um: 23.3 ns, growth 0.29 per ns, and
   g2 - g1 falls to 0.19 per ns, under 2 kappa (design review D9).
3. Both: 21.5 ns, growth 0.32 per ns, g2 - g1 0.19 per ns.

None reaches 20 ns, and the two that come nearest take stage 1 off the slow
growth that the phase window needs and break D9; earlier, a faster stage 1
took the log slope down to 0.15 to 0.27 mV/dB (Stage 1 at 1.5 times critical
everywhere, attempt 1). At the planned growth of 0.25 per ns, stage 1 needs
ln(400 / 2) / 0.25 = 21 ns to grow from the 2 mV that it holds at -60 dBm
about 7 ns after its edge (coupled bench at ff) to 400 mV, so about 28 ns in
all. The kept circuit stays, and the case is listed with its best figure.

Stage-2 growth margin at ff
---------------------------
With both tails on, g2 - g1 is 0.19 per ns at ff_1v98_105 against 2 kappa =
0.2 per ns (design review D9; coupled bench, extracted core). Three changes
were run, each with the coupled bench at ff and make trim on the extracted
core with the finer delay line (Contrast under mismatch, attempt 4):

1. A 14 um stage-2 pair in place of 12 um (1.27 times stage 1): g2 - g1
   rose to 0.27, 0.38 and 0.35 per ns at ff, tt and ss. But a faster stage 2
   compresses the log response: at tt the slope fell from 0.98 mV/dB at
   the chosen code to 0.56 and 0.30 mV/dB over the next two, 0.6 ns apart,
   and make trim set codes whose contrast was 14.1, 22.6 and 18.0 mV at tt,
   ss and ff, against 19.8, 32.5 and 21.0 mV with the 12 um pair.
2. A 13 um pair: g2 - g1 0.23 per ns at ff. make trim set codes with 16.3,
   18.5 and 17.8 mV, and at ss the choice sits on the contrast's edge (7.7 to
   31.8 mV over three codes), where the mismatch samples failed before.
3. A slower stage-1 ramp (a 70 um ramp resistor in place of 50 um), so
   that stage 1 stays on its slow edge while stage 2 grows: g2 - g1 0.24
   per ns at ff. The contrast moved past the line: make trim found 6.3 to
   10.6 mV at tt codes 3 to 7 and 2.9 to 4.6 mV at ss codes 9 to 13, and was
   stopped there.

The 12 um pair is kept, with g2 - g1 at 0.30, 0.29 and 0.19 per ns at tt,
ss and ff at the recorded codes (coupled bench, extracted core). Stage 2's
envelope shows no beat at ff (it never falls below its level at t_d), and
detect meets its rows there, but the margin that the review asks is
missing, so the case is listed with its best figure.

Log slope at tt with 1.98 V
---------------------------
At tt with 1.98 V, detect reads 0.39 mV/dB at tt's delay code 5, against
0.80 mV/dB at 1.80 V, and a contrast of 27.8 mV against 19.8 mV (make
crossings), as if the delay were a code or two longer. t_d itself moves by
only 0.13 ns (7.71 to 7.84 ns, coupled bench). Stage 1 moves instead: with
`signoff sim signoff/pirquench.toml coupled startup --corner tt_1v80_25 --at
vdd=1.98`, stage 1 holds 2.31 mV at t_d against 1.82 mV at 1.80 V, grows at
0.36 per ns after t_d against 0.30, and alone reaches 400 mV after 20.6 ns
against 22.5 ns, while its full-tail margin moves only from 1.95 to 1.99
times critical. Its tail switch's gate charges towards vdd through a 50 k
res_high_po and a 0.2 pF MIM, a time constant of about 12 ns, and t_d falls
in the middle of that ramp, so at a higher supply the gate passes each level
sooner and the tail current at t_d is higher. Stage 2's ramp is about ten
times shorter and moves far less.

The shift grows with the ramp's time constant, so three shorter stage-1
ramps were run, each drawn and extracted (make layout) and run through
detect at tt with delay codes 5 and 6 at 1.80 and 1.98 V (`signoff sim
signoff/pirquench.toml detect --corner tt_1v80_25 --at dcode=N --at
vdd=V`):

1. Ramp resistor 30 um (about 7 ns): slope 0.27 and 0.24 mV/dB at 1.80 V,
   0.20 and 0.18 at 1.98 V; contrast 8.0 to 13.7 mV.
2. 20 um (about 5 ns): slope 0.20 and 0.18 at 1.80 V, 0.15 and 0.12 at
   1.98 V; contrast 6.8 to 8.1 mV.
3. 10 um (about 2.4 ns, as fast as stage 2): slope 0.14 and 0.12 at 1.80
   V, 0.09 and 0.07 at 1.98 V; contrast 6.6 to 7.6 mV.

Each fails at 1.80 V already: stage 1 needs its slow edge (Stage 1 at 1.5
times critical everywhere, attempt 1, met the same). Earlier codes were not
run. The change that this calls for is a slow stage-1 edge whose end level
does not follow vdd, for example the slow edge moved onto the tail mirror's
gate, which charges towards a level set by the reference, or a ramp charged
by a current from the bias. It adds devices to both stages' layout and
needs a retrim, and has not been run, so the case stays listed with its best
figure of 0.39 mV/dB at the recorded code.

Bank device stress at 1.98 V
----------------------------
The bank bench at ff_1v98_105 finds 2.017 V between two terminals of a bank
device, 37 mV over vdd: a plate dips to -37 mV, below vss, and a terminal
at vdd then sees 2.017 V from it. Three changes were drawn, extracted (make
layout, DRC and LVS clean) and run through the bank and tank benches at
ff_1v98_105:

1. Every bank switch 1.3 times wider (55, 86 and 156 um): unit Q rose from
   51, 42 and 39 to 62, 50 and 46, but the plate dipped to -38.5 mV and the
   figure rose to 2.0185 V. The largest step fell to 2.30 %.
2. The plate pull-downs 1 um wide in place of 0.42 um: -35.3 mV and
   2.0153 V, Q unchanged.
3. Both: -35.7 mV and 2.0157 V.

A pull-down of 1.68 um did not fit beside its unit (DRC). The dip does not
follow the switch's resistance, so it is not the ripple of an on switch, and
which plate sets it has not been isolated. The bank is kept as it was; the
case is listed with its best figure, 2.0153 V in the second attempt, which
was not kept because it moves the figure by 2 mV only.

Model tail edges from the quench gate
-------------------------------------
The first cut of the model (doc/model.rst) mapped each stage's quench gate,
taken from a transient, through the tail current of a DC sweep of that gate.
It grew stage 1 about 1 ns early and stage 2 too fast, because the tail
mirror's gate sags by about 0.2 V when the quench switch turns on and then
recovers through the 10 uA diode (design review E6): stage 2's tail reaches
0.84 mA 10 ns after its q2 edge and 1.59 mA after 30 ns (tt_1v80_25, pq_core
on its inductors, kicked into oscillation). The model bench now takes both
tail currents from the inductor currents of that transient, and gm, C and the
resonance against the tail current from the DC sweep.

Model agreement
---------------
The agree bench holds the model to 15 % of the transistors at tt_1v80_25 on
two rises of det_raw's period mean (design review R5). Its transistor run
gives 102.3 mV at -50 dBm over the level with the quench stopped, and 9.9 mV
from -60 to -50 dBm. Versions 1 to 4 of the model were compared with it with
the model's carrier at exactly 2.44 GHz:

1. Tails from the quench gate through the DC sweep, tanh pair: 70.7 mV
   (30.9 %) and 10.2 mV (2.7 %).
2. Tails from the inductor currents, square-law pair with its steered
   current scaled by the swing at the end of the on-phase: 91.6 mV (10.4 %)
   and 13.2 mV (32.8 %).
3. As 2, with the follower's rise time constant (1.34 ns at tt, from the
   detector's step response): 86.9 mV (15.0 %) and 13.0 mV (30.8 %).
4. As 3 with a tanh or a clipped-linear pair in place of the square law:
   77.9 mV (23.8 %) and 11.1 mV (11.6 %), and 89.3 mV (12.7 %) and 14.0 mV
   (40.6 %).

The bench's carrier sits 10 MHz / 6 above 2.44 GHz so that its phase walks
against the quench, and the model now runs that carrier too. Version 3 then
gives 87.5 mV (14.4 %) and 13.9 mV (39.2 %), the figure that the bench
prints. A first transistor run read the stopped level from 0.1 to 0.3 us
after en, while det_raw was still charging the filter through the settle
switch (3 mV apart between the two periods), so the bench now holds the
quench to 0.5 us and reads that level over its last 0.2 us.

A DC sweep of the extracted stage-2 pair with its tail fully on followed the
square law within 2 %, so the square law is kept. In version 3 the stage-2
envelope grows at the transistors' rate (the coupled bench at -60 dBm), but
its plateau keeps a larger gap between -60 and -50 dBm to the end of the
on-phase (30 mV against 16 mV of det_raw at 40 ns). That gap comes from the
two stages pulling each other once both swing: the second rise moved from
3.5 to 8.3 mV with the coupling halved or raised by half, and from 11.1 to
15.9 mV with the carrier 5 MHz below or above.

5. A fifth version carried the shift of each stage's own frequency with its
   swing, read cycle by cycle from the tail-current transient (30 and 21 MHz
   at full swing at tt, 58 and 27 MHz at ss). At tt it gave 90.7 mV (11.3 %)
   and 11.9 mV (19.6 %), but at ss it turned the -60 dBm contrast negative
   (-3.1 mV against 32.5 mV on transistors) and the sensitivity to -28.6 dBm,
   so it was not kept. How much of the measured shift is the tail current's
   own pull, which that reading did not separate, has not been checked.

The row stands in signoff/pending with the kept version's figure.

Model trim at the fast corner
-----------------------------
make trim now takes the delay code with the best model sensitivity among the
codes whose model slope holds 0.5 mV/dB half a step later. Its runs on this
design picked codes 5, 9 and 0 at tt, ss and ff (600 periods a code) and 3,
9 and 0 (500 periods, the delay lines at a 0.2 ns step), and failed at ff
both times, because code 0 is the short end of the line: the model's
sensitivity there is -74.9 dBm at code 0 against -71.3 dBm at the recorded
code 5 (CI run, model bench), and improves towards shorter delays over codes
0 to 8. The trim wrote nothing, so the recorded
codes are still those of the transistor sweep (5, 11 and 5), and delay_span
counts its spare codes around those delays. Both are listed.

The transistors do not bear the model's preference out on contrast. detect
at ff_1v98_105 gives 10.1 and 13.4 mV of -60 dBm contrast at codes 0 and 2
(slope 1.09 and 0.86 mV/dB), against 18.8 and 21.0 mV at codes 4 and 5 from
the trim sweep, while the model's contrast stays between 9.0 and 10.6 mV
over codes 0 to 5 (make model, 600 periods). The model's -60 dBm response is low at every
corner (50 to 65 % of the transistors' contrast at the recorded codes, and
73.9 against 92.3 mV over the stopped level on the agree bench), so its
sensitivity ranking between codes at ff is not trusted until that is found.
The SNR on transistors at ff has not been run.

The model was then run at delays between the codes, from the block runs of
the CI run at ff_1v98_105 (500 periods). It gives -74.3, -75.2, -74.9,
-75.5, -75.2, -74.9 and -74.2 dBm at 3.5, 4.0, 4.25, 4.5, 4.75, 4.97 (code 0)
and 5.44 ns (code 1): a plateau within about 1 dB from 3.5 to 5 ns with its
best near 4.5 ns, one step below code 0. Two spare codes below it would
need the line to start near 3.5 ns at ff, 1.5 ns shorter than now, and most
of the fixed 4.9 ns is the supply-compensation stage (2.15 ns at tt) that
holds delay_supply_pull. At tt the model is flat within 0.2 dB from 6.5 to
7.7 ns (codes 3 to 5). A shorter line was not tried, because the
transistors give 10.1 mV of contrast at 4.97 ns at ff, so the model's choice
would sit where the function row has no margin. Which of the two is right
waits on the model's -60 dBm response (Model agreement).

Noise breakpoints in the receiver transients
--------------------------------------------
The detect benches took a third more time points than their 20 ps step
needs (133 165 against 99 000 over 1.98 us), because ngspice sets a
breakpoint at every 0.1937 ns step of a trrandom source and restarts its
step control there at a tenth of the step. Both noise sources are now B
sources of pwl(time, ...) over unit Gaussian samples every 0.1 ns from a
fixed seed (pirquench/noise_wave.py, written to build/noise), linearly
interpolated and sized for the interpolation's sinc squared at 2.44 GHz.
They set no breakpoints, and a detect run takes 99 251 points and 490 to
540 s of ngspice time in place of 770 to 800 s.

A first version split the samples into sources that were meant to hold zero
outside their own span, but ngspice's pwl() carries its end segments on,
and the noise grew to 0.57 V rms. Each source now ends in two zero points on
either side, and tests/test_noise_wave.py models the extrapolation.

The new realisation moves the -60 dBm level by 1.5 to 5.7 mV against the
old one, and the log slope, which rests on that level, reads 0.58, 0.45 and
0.49 mV/dB at tt, ss and ff, against 0.79, 0.52 and 0.52 with the trrandom
sources (detect bench, one run a corner, extracted core). The ss and ff
rows are missed and stand in signoff/pending. The -40 dBm level, which the
noise barely moves, is within 1.4 mV of the old runs. The contrast reads
21.6, 30.7 and 18.5 mV, and the mismatch samples 14.7 to 20.4 mV at tt and
30.0 to 36.9 mV at ss.

A 0.1 ns step in the delay bench was tried for the same reason and not
kept. It halves the bench's cost, but against a 0.01 ns run it moves the
delays by up to 31 ps and lowers the supply pull by up to 41 ps (0.13 half
steps), where 0.05 ns stays within 14 and 9 ps.

Contrast at 1.62 V over the box
-------------------------------
detect over each process's supply and temperature box, with the process's
recorded codes (make crossings, on the design of 550eab5), misses 10 mV of
-60 dBm contrast at tt with 1.62 V at -40, 25 and 105 C (3.4, 6.3 and 9.4
mV) and at ff with 1.62 V and 105 C (7.2 mV; 10.9 mV with the earlier
trrandom noise sources). At 1.62 V stage 1's tail ramp, which charges
towards vdd, reaches each level later, so stage 1 has grown less by the
fixed t_d and stage 2 starts from less of the carrier. This is the other
side of the slope lost at 1.98 V (Log slope at tt with 1.98 V). No change
has been tried yet: the fix is a stage-1 edge set by the bias rather than
by vdd, and the points stand in signoff/pending (crossings).

Quench edges from the bias and constant-gm tails, tried and not kept
--------------------------------------------------------------------
Three changes were tried against the box failures above, on the extracted
core unless the schematic is named, one `signoff sim` run a point.

1. The RC ramp's driver was taken from an ideal 1.3 V rail, with the
   matched switch of the mirror's diode leg at the same rail (schematic,
   recorded codes). Stage 1's envelope at t_d (coupled bench, tt, -60 dBm)
   read 1.57, 1.74 and 1.88 mV at 1.62, 1.80 and 1.98 V, against 1.42, 1.70
   and 2.50 mV with the ramp to vdd, but detect still read 6.1 and 6.3 mV of
   contrast at 1.62 and 1.98 V.
2. The edges became steered currents from the reference (24 uA onto stage
   1's switch gate, 60 uA onto stage 2's), with the ramp resistors cut to 2
   um. Stage 1's envelope at t_d read 1.87, 1.85 and 2.00 mV over the
   supply. With tank codes 3 and 3 and delay code 7, detect read 5.4, 14.3
   and 20.2 mV of contrast and 1.36, 0.94 and 0.51 mV/dB of slope at 1.62,
   1.80 and 1.98 V, so the contrast still followed vdd. A bench that
   switches q1 at 10 MHz (tail_edge) showed why: stage 1's switch gate was
   at 0.64 V at t_d and its tail still off at every supply, and the model
   bench read 0 dB of stage-1 gain at t_d up to code 10. What follows vdd is
   stage 2's growth after t_d (0.593, 0.627 and 0.640 per ns on the coupled
   bench) and its saturated swing (869, 961 and 1038 mV at -60 dBm), which
   the -60 dBm level, saturating stage 2 late in the on-phase, turns into
   contrast. Holding the bank gates at 1.8 V moved stage 2's growth by less
   than 0.2 %, and the tails at .op read 1.79, 1.81 and 1.82 mA.
3. The tails came from a constant-gm reference whose output rose about in
   proportion to absolute temperature (0.777 and 1.250 times its 25 C value
   at -40 and 105 C at tt, supply pull at most 1.1 %). With ideal sources of
   that law at ff and 1.98 V, stage 2's growth read 0.588, 0.594 and 0.545
   per ns at -40, 25 and 105 C, against 0.720, 0.611 and 0.414 with the
   flat reference; a law of T to the power 1.5 over-corrected (0.487, 0.613
   and 0.637). At delay codes 7, 10 and 6 the slope held at the three
   corners (0.94, 0.87 and 0.79 mV/dB), but the saturated swing now follows
   the tail, so the cold points lost contrast (tt at 1.80 V and -40 C: 3.6
   mV with a 747 mV swing). Over the box 10 of 18 points missed (contrast at
   tt and ff with 1.62 V and at the cold 1.98 V points of tt and ff, slope
   at the three ss points with 1.98 V), against 14 with the ramp to vdd.

The trial was not merged, for three reasons. The reference's own mismatch
(about 9 % sigma of its output, from its pfet mirror) spread the slow
corner's mismatch samples over 3.5 to 19.3 mV of contrast at code 10,
where the present design reads 30.0 to 36.9 mV. Under full swing the tails
averaged 4 to 23 % below the mirror ratio times the reference (tail_edge),
most at ff and 105 C. And after the core change tank 1 at tt sat halfway
between codes 3 and 4 (2.469 and 2.413 GHz at the critical tail), the tank
bench took code 4, and the detect sweep then read 4.6 to 7.6 mV and 0.31 to
0.32 mV/dB at delay codes 3 to 7, against 14.3 mV and 0.94 mV/dB at code 7
with tank code 3, so the trim stopped before it wrote any code. The trial
stands on the branch edge-gm-trial. Still to try: a tail law between flat
and proportional to absolute temperature, a larger reference mirror for
its matching, a tank rule for a near tie that the detect sweep supports
(here the code above the carrier was the better one), and a stage-2 swing
limited by the supply headroom at every point rather than by its tail.

Time step of the tank transients
--------------------------------
Every transient with an oscillating tank ran with a largest step of 20 ps,
about 20 points a carrier cycle. Trapezoidal integration lowers an LC tank's
frequency by about (w h)^2 / 12, 0.8 % or 19 MHz at that step, and the tanks
sit up to 26 MHz above the carrier at the recorded codes, so they answered
the carrier as if they sat closer to it. No bench checked its step. The
detect bench at tt_1v80_25 (recorded codes, extracted core, both noise
sources) gave these five-period means of det_raw at four steps:

.. list-table::
   :header-rows: 1

   * - Step
     - Carrier off (V)
     - -60 dBm (V)
     - -40 dBm (V)
     - Contrast (mV)
     - Slope (mV/dB)
     - ngspice time (s)
   * - 20 ps
     - 1.22768
     - 1.24927
     - 1.26088
     - 21.59
     - 0.581
     - 178
   * - 8 ps
     - 1.22909
     - 1.24574
     - 1.25467
     - 16.65
     - 0.447
     - 399
   * - 4 ps
     - 1.22922
     - 1.24544
     - 1.25402
     - 16.21
     - 0.429
     - 761
   * - 2 ps
     - 1.22925
     - 1.24536
     - 1.25388
     - 16.11
     - 0.426
     - 1447

Halving 8 ps moved single period means by up to 0.66 mV. The -40 dBm level
moved by that much in every period, because the carrier is locked to the
quench clock and each on-phase starts at the same carrier phase. Halving 4
ps moved the period means by at most 0.15 mV, under a sixtieth of the 10 mV
that the slope's limit asks over the 20 dB step, and the slope by 0.003
mV/dB. The detect, detect_short, detect_slope and sensitivity decks now run
at 4 ps (benches/step.spi). The other benches with a tank run at 8 ps, where
halving the step moved each figure by well under a tenth of its margin
(tt_1v80_25 unless named): rx's wake-up by 0.2 ns and its power by under
0.01 %, the core bench's amplitudes by 1.1 mV and core_alone's by 3.9 mV,
growth's tau1 by 0.6 ps and its stage-1 gains by 0.01 dB, coupled's growth
rates by 0.003 per ns, bank's largest device voltage by 0.4 mV
(ff_1v98_105), tail_edge's mirror figures by 0.3 percentage points
(ff_1v98_105 at 1.62 V), the model's sensitivity by 0.05 dB and
model_agreement by 2.4 percentage points (75.1 % at 8 ps, 77.6 % at 4 ps).
The detector bench has no tank, and its burst rises moved by 0.01 mV between
its own step and 2 ps, so it keeps its step. The powerdown bench leaves its
step to the error control, and its figure is a leakage current long after
the last quench.

At 4 ps the contrast at tt falls from 21.6 to 16.2 mV and the log slope from
0.58 to 0.43 mV/dB, so log_slope misses at tt as well. The whole sign-off run
at the new steps (make test on a clean clone at 85963d0) reads log_slope at
0.429, 0.410 and 0.384 mV/dB at tt, ss and ff, and log_slope_1v98, met at
20 ps, at 0.316 mV/dB. Over the supply and temperature box the slope misses
at 12 of 18 points, and at ss with 1.62 V and 105 C stage 1 swings only 299
mV in one -60 dBm on-phase (doc/crossings.rst). The cost of the detect
benches roughly quadruples. KLU, 7 to 13 % quicker than the sparse solver on a
0.5 us detect run at 8 ps, now solves the radio benches.

