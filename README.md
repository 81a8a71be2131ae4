# pirquench

pirquench is a SKY130 hard macro that wakes a sensor-node chip on a 2.44 GHz on-off-keyed signal at 100 kb/s. It is a two-stage super-regenerative receiver. A common-gate stage injects the antenna signal into stage 1, an LC oscillator whose tail turns on slowly in each quench period. Stage 2, a matching oscillator weakly coupled to stage 1 through the tank transformer, is switched on while stage 1 is still growing. Stage 2 therefore starts from an envelope that still carries the input, and the time it needs to saturate falls with the logarithm of the input power. A source-follower detector on stage 2 and a 400 kHz RC filter turn that time into a voltage on det_out.

```
                 +------------------------ pq_analog ------------------------+
 rf_in --> pq_inject --> tank 1 ==k== tank 2 --> pq_detector --> det_out      |
           (CG, 74-101 ohm)  |  pq_core    |       (SF, 400 kHz RC)             |
                           |  stage 1    stage 2                               |
                           q1            q2                                    |
 ibias --> pq_bias --> 10 uA to every block (pin opened by bias_en)           |
 delay_code[3:0] --> pq_delay (own res_high_po reference): q1 -> q1_delayed    |
 tank1_code[2:0], tank2_code[2:0] --> the two MIM banks                        |
                 +-------------------------------------------------------------+
 en, clk_q --> pq_sequencer --> bias_en, q1 = clk_q & run, q2 = q1 & q1_delayed, settle, rx_ready
```

## Results

The core (pq_core) is drawn and every row below runs on its extracted netlist, with the other blocks as schematics. The figures come from the CI run (`bash .ci/run` on a clean clone of main with an empty HOME) that signed off this design at the recorded codes. signoff's table calls them figures on the schematic, because every block but the core is one; each run's netlist carries the core as extracted by the project. Device noise is absent in ngspice transients, so the carrier-off level of the detect bench rests on two seeded noise sources, one at the input and one into tank 2, each sized from a .noise run at the bias where its stage starts to regenerate. Every contrast and slope is therefore a .noise estimate for one noise realisation.

| Row | Specification's limit | Figure | Run: configuration, bench, corner; netlist |
|---|---|---|---|
| function_typical, -60 dBm contrast | at least 10 mV | 19.8 mV | CI, pirquench.toml, detect, tt_1v80_25; extracted core |
| function, -60 dBm contrast | at least 10 mV | 32.5 mV, 21.0 mV | CI, pirquench.toml, detect, ss_1v62_m40 and ff_1v98_105; extracted core |
| log_slope | at least 0.5 mV/dB | 0.79, 0.52, 0.52 mV/dB | CI, pirquench.toml, detect, tt, ss, ff; extracted core |
| stage_swing, weaker stage | at least 400 mV | 731 mV | CI, pirquench.toml, detect, ss_1v62_m40; extracted core |
| rx_power | at most 6 mW | 3.52 mW | CI, pirquench.toml, rx, tt_1v80_25; extracted core |
| wakeup_time | at most 2 us | 1.56, 1.84, 1.34 us | CI, pirquench.toml, rx, tt, ss, ff; extracted core |
| powerdown_current, vdd and ibias | at most 2 uA | 0.051 uA | CI, pirquench.toml, powerdown, ff_1v98_105; extracted core |
| delay_span, codes to spare | at least 2 | 5, 4, 5 in every one of 20 mismatch samples | CI, pirquench.toml, delay, tt, ss, ff; schematic (pq_delay and kit gates) |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknown outputs | CI, pirquench.toml, sequencer command; RTL in Icarus |
| sensitivity, sensitivity_stretch (-80 dBm), model_agreement | -68 dBm, -80 dBm, 15 % | not built yet | model and agree benches, not built |
| sequencer slack and routing | 0 ns, 0 violations | not built yet | flow bench, not built |

The project adds rows of its own. They are not the specification's, and they hold the design review's fixes.

| Row | Limit | Figure | Run: configuration, bench, corner; netlist |
|---|---|---|---|
| function_mismatch, every sample | at least 10 mV | 15.1, 12.4 and 12.7 mV; 30.0, 32.4 and 36.5 mV | CI, pirquench.toml, detect_short, 3 samples at tt and at ss; extracted core |
| delay_supply_pull | at most 1 half step | at most 0.50, 0.66, 0.69 over 20 samples | CI, pirquench.toml, delay, tt, ss, ff; schematic (pq_delay and kit gates) |
| stage2_margin | at least 1.5 | 2.15, 2.28, 1.87 | CI, pirquench.toml, startup, tt, ss, ff; extracted core |
| stage1_margin | at least 1.5 | 1.95, 2.07, 1.70 | CI, pirquench.toml, startup, tt, ss, ff; extracted core |

The rows not built yet stand in `signoff/pending`, so the verdict is `SIGNOFF OPEN`. `signoff run signoff/core.toml` signs off the drawn core alone: DRC in both decks, LVS, extraction and its own row (the weaker stage's amplitude with the tails held on) at three corners.

The block benches carry no rows, and CI does not run them. They were run with `signoff sim signoff/pirquench.toml BENCH --corner CORNER` at the recorded codes, with pq_core extracted wherever the bench contains it.

| Bench | Figures | Corner; netlist |
|---|---|---|
| tank | resonance at the critical tail current 2.466 GHz (tank 1) and 2.462 GHz (tank 2) at code 3, largest step 2.42 % (2.46 % at ss and ff) | tt_1v80_25 (make trim); extracted core |
| core, tails held on | stage 1 1069 mV against (4/pi) I Rp_eff = 1042 mV at 1.78 mA, stage 2 1118 mV against 1071 mV at 1.79 mA | tt_1v80_25; extracted core |
| startup | stage 1 at 1.95, 2.07 and 1.70 times critical, stage 2 at 2.15, 2.28 and 1.87 | tt, ss, ff (signoff run); extracted core |
| growth | tau1 2.44, 2.34 and 3.11 ns; stage-1 gain at the recorded t_d -0.3, 3.3 and 4.5 dB; the 14 to 29.5 dB window of the design review (R4) at codes 14 to 15 at tt and 15 at ff, and past the line's end at ss | tt, ss, ff; extracted core |
| coupled | growth 0.30 and 0.60 per ns after t_d at tt, 0.35 and 0.64 at ss, 0.26 and 0.45 at ff (g2 - g1 0.30, 0.29 and 0.19 per ns); stage 2 never falls below its t_d level; stage 1 alone reaches 400 mV after 22.5, 26.2 and 24.5 ns | tt, ss, ff; extracted core |
| bank | on-state unit Q 39 to 51 (36 to 43 at tt, 32 to 44 at ss), largest voltage across a bank device 2.017 V, lowest plate -37 mV | ff_1v98_105; extracted core |
| detector | det_raw rises 351 mV during a 0.5 V burst a side, tau 398 ns | tt_1v80_25; schematic (pq_detector alone) |
| inject | input resistance 84, 74 and 101 ohm (S11 -11.8, -14.3 and -9.4 dB), 1.04 mA with the dummy | tt, ss, ff; extracted core |
| noise | input 3.37 nV/rtHz and tank 2 6.93 pA/rtHz at regeneration start | tt_1v80_25 (make trim); extracted core |

## Running it

You need the SKY130A PDK under `$PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog and the `signoff` command on the path. `signoff` is the project's sign-off tool and is not part of this repository. Its verdict is the last line it prints, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Simulate the whole receiver from enable through 25 quench periods at one corner and input power:

```
make sim CORNER=ss_1v62_m40 PIN=-50
```

It prints the rx bench's figures and writes `build/sim/rx_CORNER_PIN.png` with det_out and both tank envelopes. The plot below was drawn by the same script from the rx bench at ss_1v62_m40 and -50 dBm with 32 periods, on the extracted core. det_out falls from its power-down level to its idle level while settle shorts the filter resistor, then rises by 105 mV with the carrier, and settles within 5 % 1.84 us after en.

![make sim at the slow corner](doc/rx_ss_1v62_m40.png)

CORNER is one of tt_1v80_25, ss_1v62_m40 and ff_1v98_105. PIN is the available power in dBm and must not exceed -10 dBm.

Run the tests and the whole sign-off, as CI does:

```
make test
```

Both commands install the pinned Python packages of `requirements.txt` and build the sequencer netlist and its co-simulation model first.

Other targets: `make trim` sets the codes (below), `make layout` draws and signs off the core, `make crossings` runs the crossings, `make blocks CORNER=...` runs the block benches (tank, core, growth, coupled, detector, inject, inject_noise), and `make wakeup-phases` runs the rx bench at ss_1v62_m40 with en at ten phases of clk_q. `make model` and `make datasheet` are not built yet and stop with an error.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| rf_in | input | 50 ohm source, 2.44 GHz | source of the common-gate device, at vss in DC through a 12 nH choke; -10 dBm at most |
| en | input | CMOS, asynchronous | low is power-down |
| clk_q | input | CMOS, 10 MHz, 40 ns high | held low by the chip in power-down |
| ibias | input | 10 uA sunk | the chip's reference; the macro opens the pin while en is low, so no current enters it in power-down |
| tank1_code[2:0], tank2_code[2:0] | input | CMOS, static | bank codes from make trim |
| delay_code[3:0] | input | CMOS, static | stage-2 delay code from make trim |
| det_out | output | analog | idles near vdd - Vgs, rises with the input; drives 0.5 pF |
| rx_ready | output | CMOS | high once quenching runs |

## Timing

bias_en follows en at once. en is synchronised in two flops on rising edges of clk_q, and run rises on the next falling edge, so the first quench comes 0.2 to 0.3 us after en and q1 never carries a runt pulse. Stage 1 runs while q1 = clk_q & run is high, 40 ns of each 100 ns period, and its tail turns on over about 10 ns. The delay line delays the rising edge of q1 by t_d, and q2 = q1 & q1_delayed, so stage 2 runs from t_d to the end of q1. t_d is measured from tail to tail, through the kit AND gate. settle is high from en until the first quench and shorts the detector's filter resistor, so det_out settles from its power-down level before the first quench. The bias mirrors settle within 92 ns of en, well before the first quench. en going low clears the sequencer asynchronously.

## Trim

`make trim` sets every code at the three corners, on the extracted core. It runs the tank bench, an .ac run of each tank for all eight bank codes with the other tank present and its own pair at the critical tail current (the quench gate is bisected until the tank's net conductance just stays positive), and takes the code whose resonance lies nearest 2.44 GHz. It fails, and writes nothing, when a tank needs code 0 or 7. It then sizes the two noise sources of the detect bench from the noise bench at each corner and writes `trim/noise.spice`. Last, it runs the detect bench over a window of five delay codes around the delay recorded before, and takes the code with the largest -60 dBm contrast among those whose log slope still reaches 0.5 mV/dB half a step later, which covers the delay's mismatch spread. The window widens by two codes while the choice sits on its edge, and the trim fails when the choice is an end of the line. The result is `trim/codes.csv` (tank codes, delay code and its delay in ns for each corner), the generated `trim/codes.spice` and `trim/noise.spice` that select by `corner_index`, `trim/sweep_CORNER.csv` with every point of the last sweep, and the plot below. All of these are generated by `scripts/trim.py` and committed with it. Every row is taken at these codes.

| Corner | Tank 1 code | Tank 2 code | Delay code | t_d (ns) | -60 dBm contrast (mV) | Log slope (mV/dB) |
|---|---|---|---|---|---|---|
| tt_1v80_25 | 3 | 3 | 5 | 7.97 | 19.8 | 0.80 |
| ss_1v62_m40 | 1 | 1 | 11 | 13.30 | 32.5 | 0.52 |
| ff_1v98_105 | 6 | 6 | 5 | 7.63 | 21.0 | 0.53 |

The line steps 0.60, 0.73 and 0.48 ns at tt, ss and ff. At tt, code 6 gives 20.2 mV at 0.48 mV/dB, below the bar. At ss, code 12 gives 33.2 mV at 0.49 mV/dB. At ff, code 6 gives 22.3 mV at 0.48 mV/dB. The sweep comes from the same design as the Results above, from the last `make trim`.

The sweep shows the two-stage technique. The contrast rises with the delay while stage 2 samples a stage 1 that has not yet lifted the carrier above the noise, and the log slope falls as stage 1 saturates on the -40 dBm carrier before stage 2 starts. The contrast also depends strongly on how closely tank 1 sits on the carrier: stage 1 grows slowly near critical, so its regenerative bandwidth is only tens of MHz, and a tank 2 % off the carrier lost most of its contrast in the design work (doc/failures.rst).

![Delay-code sweep](doc/contrast_sweep.png)

## Layout

`make layout` draws pq_core with `layout/pq_core.tcl` (Magic, the kit's device generators, wiring by coordinates), runs `signoff run signoff/core.toml` and renders the picture below. The core is 154.3 um by 114.4 um (17,670 um2), the two stages mirrored about the centre line, each with a common-centroid pair between dummies, its bank on the tank's axis and its tank capacitor at the top edge, where the tank ports sit on top metal. Magic writes every finger as its own device, which makes a receiver transient three times slower, so `make build` merges parallel fingers back into devices with nf (`scripts/merge_fingers.py`), and the receiver benches simulate that netlist. Its capacitance is Magic's, unchanged.

The extracted wiring and MIM fringe add capacitance to each tank node (about 75 fF when first measured), so the tank capacitors (cfix 14.67 and 14.83 um) are sized for the extracted core. A run on the schematic core therefore tunes high and is not representative. Each bank unit keeps its helper devices beside its own row, because long plate wiring took a third of a unit's step and its Q (doc/failures.rst).

| Figure | Schematic | Extracted core |
|---|---|---|
| rx_power at tt | 3.03 mW (first cut) | 3.52 mW |
| log_slope at tt, ss, ff | 0.64, 0.55, 0.68 mV/dB (first cut, input noise only) | 0.79, 0.52, 0.52 mV/dB (CI run) |

![pq_core layout](doc/pq_core_layout.png)

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at slow and hot with 1.62 V, fast and hot with 1.62 V, typical with 1.98 V, and typical transistors at 105 C with passives high. Each crossing takes the tank codes that the tank bench picks there, as a part trimmed at that point would, and the delay code of its process corner. Its configuration is `crossings/pirquench_crossings.toml`, kept out of `signoff/` because CI runs every configuration there. `doc/crossings.rst` records the last run. Every hot crossing meets its rows. At tt with 1.98 V the log slope is 0.39 mV/dB, and a bias device of the input stage sees 1.98002 V at -10 dBm, 0.02 mV over the project's own limit. Both stand in `signoff/pending`.

## Simulation cost

Every ngspice run uses one thread. The clean-clone CI run of this design took 16.3 minutes on a quiet 8-core machine, both configurations and the three faults included. The times below are ngspice's analysis time in that run's `signoff run signoff/pirquench.toml`, on the extracted core with its fingers merged.

| Bench | What runs | Simulated | CPU minutes |
|---|---|---|---|
| rx | whole receiver, 32 quench periods | 3.3 us | 10.1 at most, 28.4 for three corners |
| detect | whole receiver with both noise sources, 15 periods after 2 of run-in | 1.98 us | 7.2 at most, 21.2 for three corners |
| detect_short | as detect, carrier off and -60 dBm only; 3 mismatch samples at tt and ss | 1.48 us | 4.7 at most, 26.3 for six samples |
| delay | 16 codes of pq_delay at three supplies through kit gates | 3 runs a sample | 0.7 at most, 28.4 for 60 samples |
| powerdown | two macros, cold and after four quench periods | 10.7 us | 3.3 |
| startup, sequencer | balanced pairs; Icarus testbench | | under 0.5 |
| growth, coupled, tank, core, bank, noise, detector, inject, inject_noise | block benches, outside CI | | 1 to 3 each |

Before the fingers were merged, a detect run on the extracted core took 11 to 15 CPU minutes. The last `make trim` ran 15 detect points and took about 13 minutes on 8 cores, and `make crossings` about 11 minutes.

## Open items

Everything that is not met or not built yet stands in `signoff/pending`, which CI prints. The Python model (and with it the rows sensitivity, sensitivity_stretch and model_agreement), the sequencer's OpenROAD flow, the datasheet and the model's fault are not built yet. At the crossings the log slope at tt with 1.98 V and the input stage's stress at -10 dBm with 1.98 V (0.02 mV over) miss (doc/crossings.rst). The bank sees 37 mV over vdd at ff, the tail is 15 % below its mirror ratio at ff with 1.62 V, stage 1 alone takes 22 to 29 ns to reach 400 mV against 20 ns, and g2 - g1 is 0.19 per ns at ff against 0.2; each of these has three or more recorded attempts in `doc/failures.rst`. The design review and its status are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.
