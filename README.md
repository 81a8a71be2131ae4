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

The core (pq_core) is drawn and every row below runs on its extracted netlist, with the other blocks as schematics. The figures come from the last CI run (`bash .ci/run` on a clean clone of main at 4931acc with an empty HOME) of this design at the recorded codes, which ended `SIGNOFF OPEN` with every failing row on the pending list; doc/datasheet.md is generated from the same run. signoff's table calls them figures on the schematic, because every block but the core is one; each run's netlist carries the core as extracted by the project. Device noise is absent in ngspice transients, so the carrier-off level of the detect bench rests on two seeded noise sources, one at the input and one into tank 2, each sized from a .noise run at the bias where its stage starts to regenerate. They are waveforms of Gaussian samples from a fixed seed (`pirquench/noise_wave.py`), which set no breakpoints. Every contrast and slope is therefore a .noise estimate for one noise realisation, and the log slope at ss and ff moves across its limit between realisations (Open items).

| Row | Specification's limit | Figure | Run: configuration, bench, corner; netlist |
|---|---|---|---|
| function_typical, -60 dBm contrast | at least 10 mV | 21.6 mV | CI, pirquench.toml, detect, tt_1v80_25; extracted core |
| function, -60 dBm contrast | at least 10 mV | 30.7 mV, 18.5 mV | CI, pirquench.toml, detect, ss_1v62_m40 and ff_1v98_105; extracted core |
| log_slope | at least 0.5 mV/dB | 0.58, 0.45, 0.49 mV/dB, unmet at ss and ff (signoff/pending) | CI, pirquench.toml, detect, tt, ss, ff; extracted core |
| stage_swing, weaker stage | at least 400 mV | 711 mV | CI, pirquench.toml, detect, ss_1v62_m40; extracted core |
| rx_power | at most 6 mW | 3.52 mW | CI, pirquench.toml, rx, tt_1v80_25; extracted core |
| wakeup_time | at most 2 us | 1.56, 1.84, 1.34 us | CI, pirquench.toml, rx, tt, ss, ff; extracted core |
| powerdown_current, vdd and ibias | at most 2 uA | 0.051 uA | CI, pirquench.toml, powerdown, ff_1v98_105; extracted core |
| delay_span, codes to spare | at least 2 | 5, 4, 5 in every one of 20 mismatch samples | CI, pirquench.toml, delay, tt, ss, ff; schematic (pq_delay and kit gates) |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknown outputs | CI, pirquench.toml, sequencer command; RTL in Icarus |
| sensitivity, 10 dB SNR (.noise estimate) | at most -68 dBm | -74.5, -74.2, -71.3 dBm | CI, pirquench.toml, model, tt, ss, ff; model from block runs on the extracted core |
| sensitivity_stretch | at most -80 dBm, gates nothing | -74.5 dBm, missed | CI, pirquench.toml, model, tt_1v80_25; model |
| model_agreement | at most 15 % | 39.2 %, unmet (signoff/pending) | CI, pirquench.toml, agree, tt_1v80_25; model against transistors, extracted core |
| sequencer_setup_slack, sequencer_hold_slack | at least 0 ns | 8.562 ns, 0.203 ns (worst of slow and fast, 5 % derate) | CI, pirquench.toml, flow; routed sequencer, stock OpenROAD flow |
| sequencer_routing | 0 violations | 0 | CI, pirquench.toml, flow; routed sequencer |

The project adds rows of its own. They are not the specification's, and they hold the design review's fixes.

| Row | Limit | Figure | Run: configuration, bench, corner; netlist |
|---|---|---|---|
| function_mismatch, every sample | at least 10 mV | 20.4, 14.7 and 14.7 mV; 35.0, 30.0 and 36.9 mV | CI, pirquench.toml, detect_short, 3 samples at tt and at ss; extracted core |
| delay_supply_pull | at most 1 half step | at most 0.50, 0.66, 0.69 over 20 samples | CI, pirquench.toml, delay, tt, ss, ff; schematic (pq_delay and kit gates) |
| stage2_margin | at least 1.5 | 2.15, 2.28, 1.87 | CI, pirquench.toml, startup, tt, ss, ff; extracted core |
| stage1_margin | at least 1.5 | 1.95, 2.07, 1.70 | CI, pirquench.toml, startup, tt, ss, ff; extracted core |
| function_1v62, -60 dBm contrast at tt with 1.62 V | at least 10 mV | 6.29 mV, unmet (signoff/pending) | CI, pirquench.toml, detect_short, tt_1v80_25 at 1.62 V; extracted core |
| log_slope_1v98, at tt with 1.98 V | at least 0.5 mV/dB | 0.507 mV/dB | CI, pirquench.toml, detect_slope, tt_1v80_25 at 1.98 V; extracted core |
| log_slope_slow_1v98, at ss with 1.98 V and -40 C | at least 0.5 mV/dB | 0.458 mV/dB, unmet (signoff/pending) | CI, pirquench.toml, detect_slope, ss_1v62_m40 at 1.98 V; extracted core |
| log_slope_fast_m40, at ff with 1.98 V and -40 C | at least 0.5 mV/dB | 0.405 mV/dB, unmet (signoff/pending) | CI, pirquench.toml, detect_slope, ff_1v98_105 at -40 C; extracted core |
| tail_mirror and tail_mirror_stage2, tails at the end of the on-phase against the mirror ratio | within 10 % | -4.8 to -24.9 % and -3.8 to -23.6 %, unmet (signoff/pending) | CI, pirquench.toml, tail_edge, every corner at 1.62 and 1.98 V; extracted core |

The rows that are not met stand in `signoff/pending`, so the verdict is `SIGNOFF OPEN`. `signoff run signoff/core.toml` signs off the drawn core alone: DRC in both decks, LVS, extraction and its own row (the weaker stage's amplitude with the tails held on) at three corners.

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

You need the SKY130A PDK under `$PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the `signoff` command on the path. `signoff` is the project's sign-off tool and is not part of this repository. Its verdict is the last line it prints, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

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

Other targets:

| Target | What it does | Time on 8 cores |
|---|---|---|
| `make model` | the model bench at the three corners, then a table of its figures and parameters (below) | 4 minutes |
| `make trim` | sets the codes (below) | 25 minutes |
| `make sensitivity` | the receiver on transistors at tt_1v80_25 with the carrier off and on, for the SNR at one input power (below) | 71 minutes for 150 periods with the earlier trrandom sources |
| `make datasheet` | writes doc/datasheet.md from the last whole sign-off run (`make test`) | seconds |
| `make layout` | draws the core, signs it off and renders its picture | 3 minutes |
| `make flow` | takes pq_sequencer through the stock OpenROAD flow on sky130hd into build/flow | 4 minutes |
| `make crossings` | runs the crossings and detect over each process's supply and temperature box | 30 minutes |
| `make blocks CORNER=...` | runs the block benches (tank, core, growth, coupled, detector, inject, inject_noise) | 5 minutes |
| `make wakeup-phases` | runs the rx bench at ss_1v62_m40 with en at ten phases of clk_q | 15 minutes |

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, the wake-up timing, the trim procedure and every row with its margin and source.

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

`make trim` sets every code at the three corners, on the extracted core, in four steps.

1. The tank bench runs an .ac analysis of each tank for all eight bank codes, with the other tank present and its own pair at the critical tail current (the quench gate is bisected until the tank's net conductance just stays positive), and the code whose resonance lies nearest 2.44 GHz is taken. The trim fails when a tank needs code 0 or 7.
2. The noise bench sizes the detect bench's two noise sources at each corner, and `trim/noise.spice` is written.
3. The model bench computes every delay code at each corner (Model, below), and the code with the best model sensitivity is taken among the codes whose model log slope still reaches 0.5 mV/dB half a step later, which covers the delay's mismatch spread. The trim fails when that code is an end of the line.
4. The detect bench runs that code and two codes on each side on transistors, and the trim fails when the chosen code misses 10 mV of -60 dBm contrast, or 0.5 mV/dB of slope half a step later, there.

`make trim TRIM_ARGS=--transistors` skips the model in steps 3 and 4. It runs the detect bench over five codes around each recorded delay code, widens the sweep two codes at a time until its choice lies inside it, and takes the largest contrast among the codes whose slope still reaches 0.6 mV/dB half a step later. It fails when no swept code does. It has not been run on this design.

The result is `trim/codes.csv` (tank codes, delay code and its delay in ns for each corner), the generated `trim/codes.spice` and `trim/noise.spice` that select by `corner_index`, `trim/model_CORNER.csv` and `trim/sweep_CORNER.csv` with the model's and the transistors' sweeps, and the plot below. All of these are generated by `scripts/trim.py` and committed with it. Every row is taken at these codes.

The last `make trim` on this design took codes 3 and 9 at tt and ss on the model and stopped at ff, where the model's best code is 0, the short end of the line (-74.9 dBm at code 0 against -71.3 dBm at code 5). It wrote nothing, so the recorded codes below are still those of the earlier trim, which took the delay with the largest transistor contrast among the codes that held the slope bar. This stands in `signoff/pending` (trim), and `delay_span` counts its spare codes around these recorded delays, not around the model's best delay at ff.

| Corner | Tank 1 code | Tank 2 code | Delay code | t_d (ns) | -60 dBm contrast (mV) | Log slope (mV/dB) | Model sensitivity (dBm) |
|---|---|---|---|---|---|---|---|
| tt_1v80_25 | 3 | 3 | 5 | 7.97 | 19.8 | 0.80 | -74.5 |
| ss_1v62_m40 | 1 | 1 | 11 | 13.30 | 32.5 | 0.52 | -74.2 |
| ff_1v98_105 | 6 | 6 | 5 | 7.63 | 21.0 | 0.53 | -71.3 |

Contrast and slope come from the earlier trim's detect sweep, with the earlier trrandom noise sources, and the model sensitivity from the CI run. The CI run's detect bench, with the present sources, reads 21.6, 30.7 and 18.5 mV and 0.58, 0.45 and 0.49 mV/dB at these codes. The line steps 0.60, 0.73 and 0.48 ns at tt, ss and ff.

The plot shows the model (lines, from the CI run's model bench) against the detect sweep of the earlier trim (points), by delay code; `scripts/trim.py --plot FOLDER` redraws it from the model runs of a sign-off run in FOLDER. Both show the two-stage technique. The contrast rises with the delay while stage 2 samples a stage 1 that has not yet lifted the carrier above the noise, and the log slope falls once stage 2 starts so late that a -40 dBm carrier, lifted by stage 1, saturates it at once. The model's contrast is 50 to 65 % of the transistors' at the recorded codes, and its slope falls below the bar up to two codes later than theirs at tt and ff, so the model's choice needs the transistor check. The contrast also depends strongly on how closely tank 1 sits on the carrier: stage 1 grows slowly near critical, so its regenerative bandwidth is only tens of MHz, and a tank 2 % off the carrier lost most of its contrast in the design work (doc/failures.rst).

![Delay-code sweep](doc/contrast_sweep.png)

## Model

`pirquench/model.py` follows the envelopes of both tanks through one quench period and turns the stage-2 envelope into det_raw, over 500 periods with white noise from a fixed seed. Each stage grows at (gm(t) L - G) / 2C, where the tail current sets gm(t) along its edge and L is the steered pair's describing function, and the stages couple through the transformer at kappa. The model bench takes every parameter from block runs at the corner of the run: .ac and .noise of each tank against its tail current, the injection and the coupling, a transient of both tails and of the 16 delay codes, the detector on a stepped burst, and stage 2's pair offset from the kit's mismatch, which kicks tank 2 at a random carrier phase in every period. [doc/model.rst](doc/model.rst) gives the equations and the block run behind each parameter.

The sensitivity is the lowest input power at which the squared change of det_out's mean, over the variance of det_out with the carrier off after the 400 kHz filter, reaches 10 dB. It rests on .noise densities, so it is a .noise estimate. The model bench prints, at each corner (CI run, model bench; `make model` prints the same table):

| Figure | tt_1v80_25 | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|
| sensitivity at the recorded code (dBm) | -74.5 | -74.2 | -71.3 |
| model's own best code and its sensitivity (dBm) | 3, -74.6 | 9, -75.0 | 0, -74.9 |
| stage-1 gain at the recorded t_d (dB) | 0.0 | 1.7 | 3.3 |
| stage 1 at half its swing, -40 dBm carrier (ns after q1) | 20.9 | 23.8 | 20.2 |
| stage-2 offset (mV) and its kick (uV) | 5.8, 32 | 6.2, 53 | 5.3, 16 |

The model explains where the sweep's best code sits. Stage 1 has barely started to grow at the recorded delays, and the 14 to 29.5 dB window of stage-1 gain that the design review derived (R4) lies at no code of the line at any corner, because the slope bar binds first: the model's slope falls below 0.5 mV/dB once t_d comes within 10 to 12 ns of the time at which a -40 dBm carrier takes stage 1 to half its swing (codes 8, 12 and 9). The receiver therefore works as stage 2's own regeneration of the tank-1 envelope, with stage 1 as a slow filter ahead of it. The agree bench compares the model with the transistors at tt (model_agreement), and misses (Open items).

`make sensitivity` checks the model's figure on transistors: the receiver at tt_1v80_25 with both noise sources, once with the carrier off and once on at one power (by default the level that `make model` leaves in `build/model/sensitivity_tt_1v80_25.txt`), over the same noise realisation. The SNR after the 400 kHz filter comes from the per-period means of det_raw, and the record gives its standard error and the lag-1 and lag-2 autocorrelation of the carrier-off means. Like the model's, it is a .noise estimate.

| Input | Periods | SNR after the filter | Mean change, carrier-off sigma a period | Lags 1 and 2 | Run |
|---|---|---|---|---|---|
| -74.8 dBm, the model's sensitivity at 600 periods | 150 | 10.65 dB, within 0.95 dB (one standard error) | 5.17 mV, 4.29 mV | -0.11, 0.22 | `make sensitivity PERIODS=150` on this design, 141 CPU-minutes, 71 minutes |
| -72 dBm | 100 | 11.73 dB, within 1.02 dB | 5.93 mV, 4.35 mV | -0.14, 0.22 | `make sensitivity PIN=-72` on the same netlist, 105 CPU-minutes |
| -74.5 dBm, the model's sensitivity in the CI run of 2b5a102 | 150 | 5.60 dB, within 1.51 dB, so not within 1 dB (about 340 periods needed) | 3.19 mV, 4.73 mV | 0.09, 0.04 | `make sensitivity PIN=-74.5 PERIODS=150` on the design of 6bcc374 with the present noise sources, 98.4 CPU-minutes, 49 minutes |

The first two runs used the earlier trrandom noise sources and the third the present ones, another realisation of the same densities. The model then ran 600 periods, and gave -74.8 dBm at tt; with 500 periods it gives -74.5 dBm. With the trrandom sources the transistors gave 10 dB of SNR at -74.8 dBm within the run's uncertainty. With the present sources they give 5.6 dB at -74.5 dBm, with a smaller change of the mean (3.19 against 5.17 mV) and a slightly larger carrier-off sigma. The two realisations differ by more than either run's standard error, so one realisation's SNR spreads by several dB, and on the present one the model's sensitivity at tt is optimistic by a few dB. The power at which the transistors reach 10 dB with the present sources has not been run, and the third run would need about 340 periods to reach 1 dB. The runs stay outside CI.

## Layout

`make layout` draws pq_core with `layout/pq_core.tcl` (Magic, the kit's device generators, wiring by coordinates), runs `signoff run signoff/core.toml` and renders the picture below. The core is 154.3 um by 114.4 um (17,670 um2), the two stages mirrored about the centre line, each with a common-centroid pair between dummies, its bank on the tank's axis and its tank capacitor at the top edge, where the tank ports sit on top metal. Magic writes every finger as its own device, which makes a receiver transient three times slower, so `make build` merges parallel fingers back into devices with nf (`scripts/merge_fingers.py`), and the receiver benches simulate that netlist. Its capacitance is Magic's, unchanged.

The extracted wiring and MIM fringe add capacitance to each tank node (about 75 fF when first measured), so the tank capacitors (cfix 14.67 and 14.83 um) are sized for the extracted core. A run on the schematic core therefore tunes high and is not representative. Each bank unit keeps its helper devices beside its own row, because long plate wiring took a third of a unit's step and its Q (doc/failures.rst).

| Figure | Schematic | Extracted core |
|---|---|---|
| rx_power at tt | 3.03 mW (first cut) | 3.52 mW |
| log_slope at tt, ss, ff | 0.64, 0.55, 0.68 mV/dB (first cut, input noise only) | 0.58, 0.45, 0.49 mV/dB (CI run) |

![pq_core layout](doc/pq_core_layout.png)

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at slow and hot with 1.62 V, fast and hot with 1.62 V, typical with 1.98 V, and typical transistors at 105 C with passives high. Each crossing takes the tank codes that the tank bench picks there, as a part trimmed at that point would, and the delay code of its process corner. It then runs detect at 1.62 and 1.98 V and at -40, 25 and 105 C for each process with that process's recorded codes, as a part trimmed once at its corner meets them. Its configurations are `crossings/pirquench_crossings.toml` and `crossings/pirquench_box.toml`, kept out of `signoff/` because CI runs every configuration there. `doc/crossings.rst` records the last run. Over the box the contrast misses at tt with 1.62 V (3.4 to 9.4 mV) and at ff with 1.62 V and 105 C (7.2 mV), and the slope misses at 10 of 18 points (0.29 to 0.49 mV/dB), mostly at 1.98 V, because stage 1's tail ramp charges towards vdd. Four of the failing points stand as rows in CI on short decks (function_1v62, log_slope_1v98, log_slope_slow_1v98 and log_slope_fast_m40), and a trial with the quench edges set by the bias and constant-gm tails, which missed at 10 points, was not kept (doc/failures.rst). At tt with 1.98 V a bias device of the input stage also sees 1.98002 V at -10 dBm, 0.02 mV over the project's own limit. All of these stand in `signoff/pending`.

## Simulation cost

Every ngspice run uses one thread. The last clean-clone CI run of this design (`bash .ci/run` on main at 4931acc with an empty HOME) took 24.7 minutes on this 8-core machine, both configurations and the four faults included, and its process tree used 158 CPU-minutes (user and system time), over the project's bar of 150 that keeps a 2-core machine inside CI's 120-minute limit. The slope deck and the tail edge bench, new in that run, add about 18 CPU-minutes; without them the earlier clean-clone runs of 2b5a102, dbef0b6, a69f275 and 706c812 used about 148, 147, 171 and 142 CPU-minutes in 25.2, 26.0, 29.4 and 24.6 minutes, with identical figures, so the same runs spread by about 15 % from one CI run to the next here. CPU time here depends on what runs beside it: a four-period rx run at tt took 66 s of ngspice time alone and 95 s beside three others. The figures below are ngspice's analysis time in the last run, and the model and agree benches' own CPU time.

| Bench | What runs | Simulated | CPU minutes |
|---|---|---|---|
| rx | whole receiver, 32 quench periods | 3.3 us | 10.4 at most, 31.1 for three corners |
| detect | whole receiver with both noise sources, 15 periods after 2 of run-in | 1.98 us | 6.7 at most, 19.8 for three corners |
| detect_short | as detect, carrier off and -60 dBm only; 3 mismatch samples at tt and ss, and tt at 1.62 V | 1.48 us | 5.0 at most, 32.9 for seven runs |
| detect_slope | as detect, -60 dBm from the settled bias, then -40 dBm; tt at 1.98 V, ss at 1.98 V, ff at -40 C | 1.48 us | 4.0 at most, 11.8 for three runs |
| delay | 16 codes of pq_delay at three supplies through kit gates | 3 runs a sample | 0.8 at most, 30.2 for 60 samples |
| agree | receiver without noise sources, quench stopped, -60 and -50 dBm, then the model | 2.17 us | 7.7 |
| model | block runs (.ac, .noise, two transients, detector, mismatch) and the model over 16 codes | | 2.2 at most, 6.3 for three corners |
| tail_edge | whole receiver without noise, q1 switching, four quench periods; 1.62 and 1.98 V at every corner | 0.42 us | about 1 each, about 6 for six runs |
| powerdown | two macros, cold and after four quench periods | 10.7 us | 3.7 |
| flow | stock OpenROAD flow on sky130hd, then timing at slow and fast | | about 3.5 |
| startup, sequencer | balanced pairs; Icarus testbench | | under 0.5 |
| faults | coupling_decade (the model bench at three corners, 4.8), bias_copy_on_wrong_enable (startup), run_on_rising_edge (sequencer), tank_strap_short (the core) | | about 5 |
| sensitivity | receiver with both noise sources, carrier off and on, 150 periods each, outside CI | 15.6 us | 141 for the pair with the earlier trrandom sources |
| growth, coupled, tank, core, bank, noise, detector, inject, inject_noise | block benches, outside CI | | 1 to 3 each |

The noise sources cut the detect benches' time points by a quarter (doc/failures.rst, Noise breakpoints in the receiver transients). A 0.1 ns step in the delay bench would halve its cost but moves the supply pull by up to 0.13 half steps, so it was not kept. Other solver settings were tried on a four-period rx run and not kept: the sparse solver and KLU take the same time, device bypass saves about 3 %, and a looser vntol and abstol save a tenth of the Newton iterations at the cost of accuracy. `make trim` takes about 25 minutes on 8 cores when its transistor check runs, `make model` 4 minutes and `make crossings` about 30 minutes.

## Open items

Everything that is not met stands in `signoff/pending`, which CI prints. log_slope misses at ss and ff (0.45 and 0.49 mV/dB): it rests on the -60 dBm level alone, which moves by several mV between noise realisations, and the trim spends the slope's margin on contrast (doc/failures.rst, Noise breakpoints in the receiver transients). model_agreement misses at 39.2 % (the model's rise from -60 to -50 dBm, 13.9 mV against 9.9 mV; doc/failures.rst, Model agreement, five recorded versions). `make trim` on the model stops at ff, where the model's best delay is code 0, the short end of the line, so the recorded delay codes are still the earlier transistor trim's. The stretch sensitivity of -80 dBm is missed at tt (-74.5 dBm) and gates nothing. Over the supply and temperature box the contrast misses at 4 of 18 points and the slope at 10, and the input stage's stress at -10 dBm with 1.98 V is 0.02 mV over (doc/crossings.rst); three of those points miss as rows in CI (function_1v62, log_slope_slow_1v98 and log_slope_fast_m40), and a trial with the quench edges set by the bias and constant-gm tails was not kept (doc/failures.rst). Under full swing the tails average up to 25 % below their mirror ratio (tail_mirror, tail_mirror_stage2). CI's runs used 158 CPU-minutes against the bar of 150. The bank sees 37 mV over vdd at ff, the tail is 15 % below its mirror ratio at ff with 1.62 V, stage 1 alone takes 22 to 29 ns to reach 400 mV against 20 ns, and g2 - g1 is 0.19 per ns at ff against 0.2; each of these has three or more recorded attempts in `doc/failures.rst`. The design review and its status are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.
