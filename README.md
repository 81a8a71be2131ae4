# pirquench

pirquench is a SKY130 hard macro that wakes a sensor-node chip on a 2.44 GHz on-off-keyed signal at 100 kb/s. It is a two-stage super-regenerative receiver. A common-gate stage injects the antenna signal into stage 1, an LC oscillator whose tail turns on slowly in each quench period. Stage 2, a matching oscillator weakly coupled to stage 1 through the tank transformer, is switched on while stage 1 is still growing. Stage 2 therefore starts from an envelope that still carries the input, and the time it needs to saturate falls with the logarithm of the input power. A source-follower detector on stage 2 and a 400 kHz RC filter turn that time into a voltage on det_out.

```
                 +------------------------ pq_analog ------------------------+
 rf_in --> pq_inject --> tank 1 ==k== tank 2 --> pq_detector --> det_out      |
           (CG, ~70 ohm)   |  pq_core    |       (SF, 400 kHz RC)             |
                           |  stage 1    stage 2                               |
                           q1            q2                                    |
 ibias --> pq_bias --> 10 uA to every block (cut by bias_en)                   |
 delay_code[3:0] --> pq_delay: q1 -> q1_delayed                                |
 tank1_code[2:0], tank2_code[2:0] --> the two MIM banks                        |
                 +-------------------------------------------------------------+
 en, clk_q --> pq_sequencer --> bias_en, q1 = clk_q & run, q2 = q1 & q1_delayed, settle, rx_ready
```

## Results

Every figure below is from the schematic (no layout is drawn yet), taken by `signoff run signoff/pirquench.toml` on the configuration's bench at the corner named, at the codes recorded by `make trim`. Device noise is absent in ngspice transients, so the carrier-off level of the detect bench rests on an input noise source sized from a .noise run of the injection stage and tank 1.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| function_typical, -60 dBm contrast | at least 10 mV | 18.7 mV | detect, tt_1v80_25 |
| function, -60 dBm contrast | at least 10 mV | 24.0 mV, 12.5 mV | detect, ss_1v62_m40, ff_1v98_105 |
| log_slope | at least 0.5 mV/dB | 0.64, 0.55, 0.68 mV/dB | detect, tt, ss, ff (schematic; the row asks for the extracted core) |
| stage_swing, weaker stage | at least 400 mV | 564 mV | detect, ss_1v62_m40 |
| rx_power | at most 6 mW | 3.03 mW | rx, tt_1v80_25 (schematic; the row asks for the extracted core) |
| wakeup_time | at most 2 us | 1.63, 1.90, 1.43 us; 1.89 to 1.95 us over ten en phases at ss | rx, tt, ss, ff; make wakeup-phases |
| powerdown_current | at most 2 uA | 0.020 uA | powerdown, ff_1v98_105 |
| delay_span, codes to spare | at least 2 | 5, 6, 3 in every one of 20 mismatch samples | delay, tt, ss, ff |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknown outputs | sequencer (Icarus) |
| sensitivity, model_agreement | -68 dBm, 15 % | not built yet | model, agree |
| sequencer slack and routing | | not built yet | flow |

The rows not built yet stand in `signoff/pending`, so the verdict is `SIGNOFF OPEN`.

The block benches carry no rows. They were run with `signoff sim signoff/pirquench.toml BENCH --corner CORNER` on the schematic, at the recorded codes, and give the figures below.

| Bench | Figures | Corner |
|---|---|---|
| tank | resonance 2.464 GHz (tank 1) and 2.447 GHz (tank 2) at code 3, largest step 3.0 % | tt_1v80_25 |
| core, tails held on | stage 1 784 mV against (4/pi) I Rp_eff = 804 mV at 1.46 mA, stage 2 1049 mV against 1010 mV at 1.79 mA, Rp_eff 864 and 888 ohm differential | tt_1v80_25 |
| growth | tau1 3.8 ns from 1.9 mV, stage-1 gain 4.5 dB at the recorded t_d | tt_1v80_25 |
| coupled | growth 0.18 and 0.40 per ns after t_d, no null (1.03); stage 1 alone reaches 400 mV after 29.9 ns | tt_1v80_25 |
| coupled | stage 1 alone peaks at 388 mV, and at 96 mV with 1.62 V | ff_1v98_105 |
| detector | det_raw rises 351 mV during a 0.5 V burst a side, tau 398 ns, 30.5 uA | tt_1v80_25 |
| inject | input resistance 83 ohm (S11 -12.2 dB), 1.04 mA with the dummy, NF 10.3 dB | tt_1v80_25 |
| inject at -10 dBm | largest drain-source voltage of an RF device 1.32 V, input resistance 99 ohm | ff_1v98_105 |

## Running it

You need the SKY130A PDK under `$PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog and the `signoff` command on the path. `signoff` is the project's sign-off tool and is not part of this repository. Its verdict is the last line it prints, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Simulate the whole receiver from enable through 25 quench periods at one corner and input power:

```
make sim CORNER=ss_1v62_m40 PIN=-50
```

It prints the rx bench's figures and writes `build/sim/rx_CORNER_PIN.png` with det_out and both tank envelopes. The plot below is the one this command wrote (schematic, ss_1v62_m40, -50 dBm). det_out falls from its power-down level to its idle level while settle shorts the filter resistor, then rises by 61 mV with the carrier, and settles within 5 % 1.90 us after en.

![make sim at the slow corner](doc/rx_ss_1v62_m40.png)

CORNER is one of tt_1v80_25, ss_1v62_m40 and ff_1v98_105. PIN is the available power in dBm and must not exceed -10 dBm.

Run the tests and the whole sign-off, as CI does:

```
make test
```

Both commands install the pinned Python packages of `requirements.txt` and build the sequencer netlist and its co-simulation model first.

Other targets: `make trim` sets the codes (below), `make blocks CORNER=...` runs the block benches (tank, core, growth, coupled, detector, inject, inject_noise), and `make wakeup-phases` runs the rx bench at ss_1v62_m40 with en at ten phases of clk_q. `make model`, `make layout` and `make datasheet` are not built yet and stop with an error.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| rf_in | input | 50 ohm source, 2.44 GHz | source of the common-gate device, at vss in DC through a 12 nH choke; -10 dBm at most |
| en | input | CMOS, asynchronous | low is power-down |
| clk_q | input | CMOS, 10 MHz, 40 ns high | held low by the chip in power-down |
| ibias | input | 10 uA sunk | the chip's reference, present in power-down too |
| tank1_code[2:0], tank2_code[2:0] | input | CMOS, static | bank codes from make trim |
| delay_code[3:0] | input | CMOS, static | stage-2 delay code from make trim |
| det_out | output | analog | idles near vdd - Vgs, rises with the input; drives 0.5 pF |
| rx_ready | output | CMOS | high once quenching runs |

## Timing

bias_en follows en at once. en is synchronised in two flops on rising edges of clk_q, and run rises on the next falling edge, so the first quench comes 0.2 to 0.3 us after en and q1 never carries a runt pulse. Stage 1 runs while q1 = clk_q & run is high, 40 ns of each 100 ns period, and its tail turns on over about 10 ns. The delay line delays the rising edge of q1 by t_d, and q2 = q1 & q1_delayed, so stage 2 runs from t_d to the end of q1. t_d is measured from tail to tail, through the kit AND gate. settle is high from en until the first quench and shorts the detector's filter resistor, so det_out settles from its power-down level before the first quench. en going low clears the sequencer asynchronously.

## Trim

`make trim` sets every code at the three corners. It runs the tank bench, an .ac run of each tank with both tails fully on and the other tank present, for all eight bank codes, and takes the code whose resonance lies nearest 2.44 GHz. It fails, and writes nothing, when a tank needs code 0 or 7. It then runs the detect bench at tt_1v80_25 for all 16 delay codes and takes the code with the largest -60 dBm contrast among those whose log slope reaches 0.5 mV/dB. At the other two corners it sweeps a window of codes around the same delay in ns and applies the same rule. The result is `trim/codes.csv` (tank codes, delay code and its delay in ns for each corner), the generated `trim/codes.spice` that selects them by `corner_index`, `trim/sweep_CORNER.csv` with every point, and the plot below. All of these are generated by `scripts/trim.py` and committed with it. Every row is taken at these codes. Note that the tank bench biases the pairs with their whole tail current, not at the critical current, so the pair capacitance it sees is that of a fully regenerating stage.

| Corner | Tank 1 code | Tank 2 code | Delay code | t_d (ns) | -60 dBm contrast (mV) |
|---|---|---|---|---|---|
| tt_1v80_25 | 3 | 3 | 5 | 9.91 | 18.7 |
| ss_1v62_m40 | 1 | 1 | 6 | 12.57 | 24.0 |
| ff_1v98_105 | 6 | 6 | 3 | 7.62 | 12.5 |

At tt the contrast peaks at code 6 (23.0 mV), but its log slope is 0.35 mV/dB, so code 5 is taken.

The sweep shows the two-stage technique. The contrast rises with the delay while stage 2 samples a stage 1 that has not yet lifted the carrier above the noise, peaks where stage 1 has, and falls as stage 1 saturates on the carrier before stage 2 starts. The log slope falls over the same range, because a saturated stage 1 no longer tells -60 dBm from -40 dBm. The points are from the schematic with the input noise source of the detect bench, so device noise is only present as referred to the input.

![Delay-code sweep](doc/contrast_sweep.png)

## Simulation cost

Every ngspice run uses one thread. The times below are CPU minutes of single runs on this project's development machine, read from `time` or from ngspice's own `rusage time` line in the run log. The rx and detect figures are ngspice's analysis time in two whole `signoff run`s with eight runs sharing the machine: one in the working tree and the CI run on a clean clone. A whole-receiver transient costs 2.6 to 3.1 CPU minutes per simulated microsecond on the schematic, so it meets the 3 CPU minutes budgeted for it in the first run and is 2 % over it at tt in the CI run. The detect bench costs 3.3 to 4.0 CPU minutes per microsecond, because its input noise source forces a step every 0.19 ns, within the 4.5 budgeted with the noise source.

| Bench | What runs | Simulated | CPU minutes |
|---|---|---|---|
| rx | whole receiver, 32 quench periods | 3.2 us | 8.4 to 9.8 |
| detect | whole receiver with input noise, 21 periods | 2.4 us | 7.7 to 9.5 |
| delay | 16 codes of pq_delay with kit AND gates | 16 short runs | 0.3 a sample, 6 for 20 samples |
| powerdown | pirquench with the synthesised sequencer | 1 us | under 0.1 |
| tank | .ac of both tanks, 8 codes | | 0.1 |
| core | tails held on, three cases | 0.45 us | 0.4 |
| growth | stage 1 and 16 delay copies | | 3.2 |
| coupled | both stages at the recorded code | | 0.8 |
| detector | pq_detector at five amplitudes | | 0.6 |
| inject, inject_noise | pq_inject at -10 dBm, .noise | | 0.1 |
| sequencer | Icarus testbench | | under 0.1 |

A whole `signoff run` takes 15 minutes on 8 cores, faults included. `make trim` runs 16 detect points at tt and 5 at each other corner, which took 31 minutes on 8 cores (190 CPU minutes).

## Open items

Everything that is not met or not built yet stands in `signoff/pending`, which CI prints. The Python model (and with it the rows sensitivity and model_agreement), the drawn core (and the extracted-core rows rx_power and log_slope), the sequencer's OpenROAD flow, the datasheet, the corner crossings and the faults of the model and the layout are not built yet. The design review and its status are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.
