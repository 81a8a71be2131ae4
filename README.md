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

The core (pq_core) is drawn and every row below runs on its extracted netlist, with the other blocks as schematics. The figures come from a whole sign-off run of this design at the recorded codes (`make test` on a clean clone at 85963d0 with an empty HOME), and doc/datasheet.md is generated from the same run. That run ended `SIGNOFF FAIL` only because log_slope_1v98 was not yet on the pending list, where it stands now. Transients with an oscillating tank take a largest step of 8 ps, and the detect benches 4 ps, because trapezoidal integration lowers a tank's frequency as the step grows. Halving either step moves every figure by well under a tenth of its margin (`benches/step.spi`, doc/failures.rst). signoff's table calls them figures on the schematic, because every block but the core is one; each run's netlist carries the core as extracted by the project. Device noise is absent in ngspice transients, so the carrier-off level of the detect bench rests on two seeded noise sources, one at the input and one into tank 2, each sized from a .noise run at the bias where its stage starts to regenerate. They are waveforms of Gaussian samples from a fixed seed (`pirquench/noise_wave.py`), which set no breakpoints. Every contrast and slope is therefore a .noise estimate for one noise realisation.

| Row | Specification's limit | Figure | Run: configuration, bench, corner; netlist |
|---|---|---|---|
| function_typical, -60 dBm contrast | at least 10 mV | 16.2 mV | sign-off run, pirquench.toml, detect, tt_1v80_25; extracted core |
| function, -60 dBm contrast | at least 10 mV | 24.5 mV, 15.3 mV | sign-off run, pirquench.toml, detect, ss_1v62_m40 and ff_1v98_105; extracted core |
| log_slope | at least 0.5 mV/dB | 0.43, 0.41, 0.38 mV/dB, unmet at every corner, tt included (signoff/pending) | sign-off run, pirquench.toml, detect, tt, ss, ff; extracted core |
| stage_swing, weaker stage | at least 400 mV | 849 mV | sign-off run, pirquench.toml, detect, ss_1v62_m40; extracted core |
| rx_power | at most 6 mW | 3.52 mW | sign-off run, pirquench.toml, rx, tt_1v80_25; extracted core |
| wakeup_time | at most 2 us | 1.55, 1.81, 1.34 us | sign-off run, pirquench.toml, rx, tt, ss, ff; extracted core |
| powerdown_current, vdd and ibias | at most 2 uA | 0.051 uA | sign-off run, pirquench.toml, powerdown, ff_1v98_105; extracted core |
| delay_span, codes to spare | at least 2 | unmet at ff, where the model's best delay is code 0, the short end of the line (signoff/pending); the 5, 4 and 5 spare codes in every one of 20 mismatch samples are counted around the recorded delays | sign-off run, pirquench.toml, delay, tt, ss, ff; schematic (pq_delay and kit gates) |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknown outputs | sign-off run, pirquench.toml, sequencer command; RTL in Icarus |
| sensitivity, 10 dB SNR (.noise estimate) | at most -68 dBm | -74.7, -74.1, -71.0 dBm | sign-off run, pirquench.toml, model, tt, ss, ff; model from block runs on the extracted core |
| sensitivity_stretch | at most -80 dBm, gates nothing | -74.7 dBm, missed | sign-off run, pirquench.toml, model, tt_1v80_25; model |
| model_agreement | at most 15 % | 75.1 %, unmet (signoff/pending) | sign-off run, pirquench.toml, agree, tt_1v80_25; model against transistors, extracted core |
| sequencer_setup_slack, sequencer_hold_slack | at least 0 ns | 8.562 ns, 0.203 ns (worst of slow and fast, 5 % derate) | sign-off run, pirquench.toml, flow; routed sequencer, stock OpenROAD flow |
| sequencer_routing | 0 violations | 0 | sign-off run, pirquench.toml, flow; routed sequencer |

The project adds rows of its own. They are not the specification's, and they hold the design review's fixes.

| Row | Limit | Figure | Run: configuration, bench, corner; netlist |
|---|---|---|---|
| function_mismatch, every sample | at least 10 mV | 14.9, 13.7 and 13.6 mV; 29.5, 24.1 and 29.7 mV | sign-off run, pirquench.toml, detect_short, 3 samples at tt and at ss; extracted core |
| delay_supply_pull | at most 1 half step | at most 0.50, 0.66, 0.69 over 20 samples | sign-off run, pirquench.toml, delay, tt, ss, ff; schematic (pq_delay and kit gates) |
| stage2_margin | at least 1.5 | 2.15, 2.28, 1.87 | sign-off run, pirquench.toml, startup, tt, ss, ff; extracted core |
| stage1_margin | at least 1.5 | 1.95, 2.07, 1.70 | sign-off run, pirquench.toml, startup, tt, ss, ff; extracted core |
| function_1v62, -60 dBm contrast at tt with 1.62 V | at least 10 mV | 7.93 mV, unmet (signoff/pending) | sign-off run, pirquench.toml, detect_short, tt_1v80_25 at 1.62 V; extracted core |
| log_slope_1v98, at tt with 1.98 V | at least 0.5 mV/dB | 0.316 mV/dB, unmet (signoff/pending) | sign-off run, pirquench.toml, detect_slope, tt_1v80_25 at 1.98 V; extracted core |
| log_slope_slow_1v98, at ss with 1.98 V and -40 C | at least 0.5 mV/dB | 0.206 mV/dB, unmet (signoff/pending) | sign-off run, pirquench.toml, detect_slope, ss_1v62_m40 at 1.98 V; extracted core |
| log_slope_fast_m40, at ff with 1.98 V and -40 C | at least 0.5 mV/dB | 0.129 mV/dB, unmet (signoff/pending) | sign-off run, pirquench.toml, detect_slope, ff_1v98_105 at -40 C; extracted core |
| tail_mirror and tail_mirror_stage2, tails at the end of the on-phase against the mirror ratio | within 10 % | -5.2 to -24.9 % and -4.9 to -23.5 %, unmet (signoff/pending) | sign-off run, pirquench.toml, tail_edge, every corner at 1.62 and 1.98 V; extracted core |

The rows that are not met stand in `signoff/pending`, so the verdict is `SIGNOFF OPEN`. `signoff run signoff/core.toml` signs off the drawn core alone: DRC in both decks, LVS, extraction and its own row (the weaker stage's amplitude with the tails held on) at three corners.

The block benches carry no rows, and CI does not run them. They were run with `signoff sim signoff/pirquench.toml BENCH --corner CORNER` at the recorded codes, with pq_core extracted wherever the bench contains it. core, growth, coupled and bank ran on the benches of 85963d0. The others run no transient with an oscillating tank, and their figures come from earlier runs of the same circuit.

| Bench | Figures | Corner; netlist |
|---|---|---|
| tank | resonance at the critical tail current 2.466 GHz (tank 1) and 2.462 GHz (tank 2) at code 3, largest step 2.42 % (2.46 % at ss and ff) | tt_1v80_25 (make trim); extracted core |
| core, tails held on | stage 1 1074 mV against (4/pi) I Rp_eff = 1040 mV at 1.78 mA, stage 2 1116 mV against 1073 mV at 1.79 mA | tt_1v80_25; extracted core |
| startup | stage 1 at 1.95, 2.07 and 1.70 times critical, stage 2 at 2.15, 2.28 and 1.87 | tt, ss, ff (signoff run); extracted core |
| growth | tau1 2.44, 2.31 and 3.11 ns; stage-1 gain at the recorded t_d 0.2, 4.6 and 4.8 dB; the 14 to 29.5 dB window of the design review (R4) at codes 14 to 15 at tt and 15 at ff, and past the line's end at ss | tt, ss, ff; extracted core |
| coupled | growth 0.33 and 0.60 per ns after t_d at tt, 0.34 and 0.67 at ss, 0.27 and 0.46 at ff (g2 - g1 0.27, 0.33 and 0.19 per ns); stage 2 never falls below its t_d level; stage 1 alone reaches 400 mV after 22.3, 26.1 and 24.5 ns | tt, ss, ff; extracted core |
| bank | on-state unit Q 39 to 51 (36 to 43 at tt, 31 to 44 at ss), largest voltage across a bank device 2.014 V, lowest plate -34 mV (-43 mV at tt) | ff_1v98_105; extracted core |
| detector | det_raw rises 351 mV during a 0.5 V burst a side, tau 398 ns | tt_1v80_25; schematic (pq_detector alone) |
| inject | input resistance 84, 74 and 101 ohm (S11 -11.8, -14.3 and -9.4 dB), 1.04 mA with the dummy | tt, ss, ff; extracted core |
| noise | input 3.37 nV/rtHz and tank 2 6.93 pA/rtHz at regeneration start | tt_1v80_25 (make trim); extracted core |

## Running it

You need the SKY130A PDK under `$PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the `signoff` command on the path. `signoff` is the project's sign-off tool and is not part of this repository. Its verdict is the last line it prints, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Simulate the whole receiver from enable through 25 quench periods at one corner and input power:

```
make sim CORNER=ss_1v62_m40 PIN=-50
```

It prints the rx bench's figures and writes `build/sim/rx_CORNER_PIN.png` with det_out and both tank envelopes. The plot below was drawn by the same script from the sign-off run's rx bench at ss_1v62_m40 and -50 dBm with 32 periods, on the extracted core. det_out falls from its power-down level to its idle level while settle shorts the filter resistor, then rises by 100 mV with the carrier, and settles within 5 % 1.81 us after en.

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
| `make trim` | sets the codes (below) | about 60 minutes, estimated from the detect bench's cost at 4 ps |
| `make sensitivity` | the receiver on transistors at tt_1v80_25 with the carrier off and on, for the SNR at one input power (below) | about 2 hours for 150 periods, estimated from the detect bench's cost at 4 ps |
| `make datasheet` | writes doc/datasheet.md from the last whole sign-off run (`make test`) | seconds |
| `make layout` | draws the core, signs it off and renders its picture | 3 minutes |
| `make flow` | takes pq_sequencer through the stock OpenROAD flow on sky130hd into build/flow | 4 minutes |
| `make crossings` | runs the crossings and detect over each process's supply and temperature box | 47 minutes |
| `make blocks CORNER=...` | runs the block benches (tank, core, growth, coupled, detector, inject, inject_noise) | about 10 minutes |
| `make wakeup-phases` | runs the rx bench at ss_1v62_m40 with en at ten phases of clk_q | about 25 minutes, estimated from the rx bench's cost at 8 ps |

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

The model bench of the sign-off run puts the best delay code at 5, 9 and 0 at tt, ss and ff. At ff code 0 is the short end of the line (-74.9 dBm against -71.0 dBm at the recorded code 5), so `make trim` on the model stops there and writes nothing, as its last run did. The recorded codes below therefore come from an earlier transistor trim, which took the delay with the largest transistor contrast among the codes that held the slope bar. Its detect sweep ran at a 20 ps step that had not converged, so its figures are not given, and no trim has completed at the present steps. This stands in `signoff/pending` (trim). `delay_span` counts its spare codes around these recorded delays, so it reads 5, 4 and 5 codes, but around the model's best delay at ff, code 0, no code is spare below, and delay_span is unmet there (`signoff/pending`, delay_span).

| Corner | Tank 1 code | Tank 2 code | Delay code | t_d (ns) | -60 dBm contrast (mV) | Log slope (mV/dB) | Model sensitivity (dBm) |
|---|---|---|---|---|---|---|---|
| tt_1v80_25 | 3 | 3 | 5 | 7.97 | 16.2 | 0.43 | -74.7 |
| ss_1v62_m40 | 1 | 1 | 11 | 13.30 | 24.5 | 0.41 | -74.1 |
| ff_1v98_105 | 6 | 6 | 5 | 7.63 | 15.3 | 0.38 | -71.0 |

Contrast, slope and model sensitivity come from the sign-off run. The line steps 0.60, 0.73 and 0.48 ns at tt, ss and ff.

The plot shows the model's sweep over every delay code (lines) and the detect bench at the recorded code (points), both from the sign-off run; `scripts/trim.py --plot FOLDER` redraws it from a sign-off run in FOLDER. The model shows the two-stage technique. The contrast rises with the delay while stage 2 samples a stage 1 that has not yet lifted the carrier above the noise, and the log slope falls once stage 2 starts so late that a -40 dBm carrier, lifted by stage 1, saturates it at once. At the recorded codes the model's contrast is 69 to 82 % of the transistors', but its slope is 0.99, 0.61 and 0.88 mV/dB against their 0.43, 0.41 and 0.38, so the model's choice needs the transistor check. The contrast also depends strongly on how closely tank 1 sits on the carrier, because stage 1 grows slowly near critical and its regenerative bandwidth is only tens of MHz.

![Delay-code sweep](doc/contrast_sweep.png)

## Model

`pirquench/model.py` follows the envelopes of both tanks through one quench period and turns the stage-2 envelope into det_raw, over 500 periods with white noise from a fixed seed. Each stage grows at (gm(t) L - G) / 2C, where the tail current sets gm(t) along its edge and L is the steered pair's describing function, and the stages couple through the transformer at kappa. The model bench takes every parameter from block runs at the corner of the run: .ac and .noise of each tank against its tail current, the injection and the coupling, a transient of both tails and of the 16 delay codes, the detector on a stepped burst, and stage 2's pair offset from the kit's mismatch, which kicks tank 2 at a random carrier phase in every period. [doc/model.rst](doc/model.rst) gives the equations and the block run behind each parameter.

The sensitivity is the lowest input power at which the squared change of det_out's mean, over the variance of det_out with the carrier off after the 400 kHz filter, reaches 10 dB. It rests on .noise densities, so it is a .noise estimate. The model bench prints, at each corner (sign-off run, model bench; `make model` prints the same table):

| Figure | tt_1v80_25 | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|
| sensitivity at the recorded code (dBm) | -74.7 | -74.1 | -71.0 |
| model's own best code and its sensitivity (dBm) | 5, -74.7 | 9, -75.1 | 0, -74.9 |
| stage-1 gain at the recorded t_d (dB) | 0.0 | 1.7 | 3.4 |
| stage 1 at half its swing, -40 dBm carrier (ns after q1) | 20.4 | 23.9 | 20.4 |
| stage-2 offset (mV) and its kick (uV) | 5.8, 35 | 6.2, 45 | 5.3, 8 |

The model explains where its best code sits. Stage 1 has barely started to grow at the recorded delays, and the 14 to 29.5 dB window of stage-1 gain that the design review derived (R4) lies at no code of the line at any corner, because the slope bar binds first: the model's slope falls below 0.5 mV/dB once t_d comes within 10 to 11 ns of the time at which a -40 dBm carrier takes stage 1 to half its swing (codes 8, 12 and 9). The receiver therefore works as stage 2's own regeneration of the tank-1 envelope, with stage 1 as a slow filter ahead of it. The agree bench compares the model with the transistors at tt (model_agreement), and misses (Open items).

`make sensitivity` checks the model's figure on transistors: the receiver at tt_1v80_25 with both noise sources, once with the carrier off and once on at one power (by default the level that `make model` leaves in `build/model/sensitivity_tt_1v80_25.txt`), over the same noise realisation. The SNR after the 400 kHz filter comes from the per-period means of det_raw, and the record gives its standard error and the lag-1 and lag-2 autocorrelation of the carrier-off means. Like the model's, it is a .noise estimate.

The runs recorded so far used transients at a 20 ps step, which overstates the carrier's effect on det_raw (doc/failures.rst, Time step of the tank transients), so their figures are withdrawn. `make sensitivity` has not yet been run at the present 4 ps step, so the model's sensitivity has no transistor check at present. The runs stay outside CI.

## Layout

`make layout` draws pq_core with `layout/pq_core.tcl` (Magic, the kit's device generators, wiring by coordinates), runs `signoff run signoff/core.toml` and renders the picture below. The core is 154.3 um by 114.4 um (17,670 um2), the two stages mirrored about the centre line, each with a common-centroid pair between dummies, its bank on the tank's axis and its tank capacitor at the top edge, where the tank ports sit on top metal. Magic writes every finger as its own device, which makes a receiver transient three times slower, so `make build` merges parallel fingers back into devices with nf (`scripts/merge_fingers.py`), and the receiver benches simulate that netlist. Its capacitance is Magic's, unchanged.

The extracted wiring and MIM fringe add capacitance to each tank node (about 75 fF when first measured), so the tank capacitors (cfix 14.67 and 14.83 um) are sized for the extracted core. A run on the schematic core therefore tunes high and is not representative. Each bank unit keeps its helper devices beside its own row, because long plate wiring took a third of a unit's step and its Q (doc/failures.rst).

![pq_core layout](doc/pq_core_layout.png)

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at slow and hot with 1.62 V, fast and hot with 1.62 V, typical with 1.98 V, and typical transistors at 105 C with passives high. Each crossing takes the tank codes that the tank bench picks there, as a part trimmed at that point would, and the delay code of its process corner. It then runs detect at 1.62 and 1.98 V and at -40, 25 and 105 C for each process with that process's recorded codes, as a part trimmed once at its corner meets them. Its configurations are `crossings/pirquench_crossings.toml` and `crossings/pirquench_box.toml`, kept out of `signoff/` because CI runs every configuration there. `doc/crossings.rst` records the last run, on the benches of 85963d0. Over the box the contrast misses at 4 of 18 points (4.6 to 9.5 mV), at tt with 1.62 V when cold, at ss with 1.98 V and -40 C and at ff with 1.62 V and 105 C. The slope misses at 12 points (0.06 to 0.48 mV/dB), every 1.98 V point among them, because stage 1's tail ramp charges towards vdd, and it falls further as the temperature drops. At ss with 1.62 V and 105 C stage 1 reaches only 299 mV in one -60 dBm on-phase. Four of the failing points stand as rows in CI on short decks (function_1v62, log_slope_1v98, log_slope_slow_1v98 and log_slope_fast_m40), and a trial with the quench edges set by the bias and constant-gm tails, run at the earlier 20 ps step, was not kept (doc/failures.rst). At tt with 1.98 V a bias device of the input stage also sees 1.98002 V at -10 dBm, 0.02 mV over the project's own limit. All of these stand in `signoff/pending`.

## Simulation cost

Every ngspice run uses one thread. The sign-off run behind the figures above (`make test` on a clean clone at 85963d0 with an empty HOME, alone on this 8-core machine) took 33.8 minutes, both configurations and the four faults included, and its process tree used 207 CPU-minutes (user and system time). That is over the project's bar of 150 CPU-minutes, which keeps a 2-core machine inside CI's 120-minute limit, and stands in `signoff/pending` (ci_cost). Most of it is the tank transients at their converged steps (`benches/step.spi`), 4 ps in the detect benches and 8 ps elsewhere. CPU time here depends on what runs beside it, so the rx bench's analysis time at tt in the same run, 643 s, gives the machine's yardstick. The figures below are ngspice's analysis time in that run, and the model and agree benches' own CPU time.

| Bench | What runs | Simulated | CPU minutes |
|---|---|---|---|
| rx | whole receiver, 32 quench periods, 8 ps step | 3.3 us | 10.7 at most, 31.7 for three corners |
| detect | whole receiver with both noise sources, 15 periods after 2 of run-in, 4 ps step | 1.98 us | 12.6 at most, 37.2 for three corners |
| detect_short | as detect, carrier off and -60 dBm only; 3 mismatch samples at tt and ss, and tt at 1.62 V | 1.48 us | 9.8 at most, 66.4 for seven runs |
| detect_slope | as detect, -60 dBm from the settled bias, then -40 dBm; tt at 1.98 V, ss at 1.98 V, ff at -40 C | 1.48 us | 9.1 at most, 27.1 for three runs |
| delay | 16 codes of pq_delay at three supplies through kit gates | 3 runs a sample | 0.5 at most, 19.0 for 60 samples |
| agree | receiver without noise sources, quench stopped, -60 and -50 dBm, then the model | 2.17 us | 7.8 |
| model | block runs (.ac, .noise, two transients, detector, mismatch) and the model over 16 codes | | 1.2 at most, 3.3 for three corners |
| tail_edge | whole receiver without noise, q1 switching, four quench periods; 1.62 and 1.98 V at every corner | 0.42 us | about 1 each, about 5 for six runs |
| powerdown | two macros, cold and after four quench periods | 10.7 us | 1.6 |
| flow | stock OpenROAD flow on sky130hd, then timing at slow and fast | | about 3.5 |
| startup, sequencer | balanced pairs; Icarus testbench | | under 0.5 |
| faults | coupling_decade (the model bench at three corners, 2.7), bias_copy_on_wrong_enable (startup), run_on_rising_edge (sequencer), tank_strap_short (the core) | | about 4 |
| sensitivity | receiver with both noise sources, carrier off and on, 150 periods each, outside CI | 15.6 us | about 180 for the pair, estimated from the detect bench |
| growth, coupled, tank, core, bank, noise, detector, inject, inject_noise | block benches, outside CI | | 1 to 3 each |

The noise sources set no breakpoints, which keeps the detect benches at one time point a step (doc/failures.rst, Noise breakpoints in the receiver transients). The radio benches solve with KLU, 7 to 13 % quicker than the sparse solver on a detect run at 8 ps. A 0.1 ns step in the delay bench would halve its cost but moves the supply pull by up to 0.13 half steps, so it was not kept. Device bypass and a looser vntol and abstol were tried on an rx run at the earlier 20 ps step and not kept: bypass saved about 3 %, and the looser tolerances cost accuracy.

## Open items

Everything that is not met stands in `signoff/pending`, which CI prints. log_slope misses at every corner, tt included (0.43, 0.41 and 0.38 mV/dB). It rests on the -60 dBm level, which moves by several mV between noise realisations, and the recorded delay codes come from a trim whose detect sweep ran at a 20 ps step that had not converged (doc/failures.rst, Time step of the tank transients). model_agreement misses at 75.1 % (the model's rise from -60 to -50 dBm, 13.5 mV against 7.7 mV; doc/failures.rst, Model agreement). `make trim` on the model stops at ff, where the model's best delay is code 0, the short end of the line, so the recorded delay codes are still the earlier transistor trim's, and delay_span is unmet at ff, where no code is spare below the model's best delay. The stretch sensitivity of -80 dBm is missed at tt (-74.7 dBm) and gates nothing, and `make sensitivity` has not been run at the present step. Over the supply and temperature box the contrast misses at 4 of 18 points and the slope at 12, stage 1 swings only 299 mV at ss with 1.62 V and 105 C, and the input stage's stress at -10 dBm with 1.98 V is 0.02 mV over (doc/crossings.rst); four of those points miss as rows in CI (function_1v62, log_slope_1v98, log_slope_slow_1v98 and log_slope_fast_m40), and a trial with the quench edges set by the bias and constant-gm tails was not kept (doc/failures.rst). Under full swing the tails average up to 25 % below their mirror ratio (tail_mirror, tail_mirror_stage2). The sign-off run used 207 CPU-minutes against the bar of 150. The bank sees 34 mV over vdd at ff, the tail is 15 % below its mirror ratio at ff with 1.62 V, stage 1 alone takes 22 to 29 ns to reach 400 mV against 20 ns, and g2 - g1 is 0.19 per ns at ff against 0.2; each of these has three or more recorded attempts in `doc/failures.rst`, made at the earlier 20 ps step. The design review and its status are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.
