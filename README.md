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

RESULTS_TABLE

## Running it

You need the SKY130A PDK under `$PDK_ROOT`, ngspice 45, Yosys, Icarus Verilog and the `signoff` command on the path. `signoff` is the project's sign-off tool and is not part of this repository. Its verdict is the last line it prints, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Simulate the whole receiver from enable through 25 quench periods at one corner and input power:

```
make sim CORNER=ss_1v62_m40 PIN=-50
```

It prints the rx bench's figures and writes `build/sim/rx_CORNER_PIN.png` with det_out and both tank envelopes. CORNER is one of tt_1v80_25, ss_1v62_m40 and ff_1v98_105. PIN is the available power in dBm and must not exceed -10 dBm.

Run the tests and the whole sign-off, as CI does:

```
make test
```

Both commands install the pinned Python packages of `requirements.txt` and build the sequencer netlist and its co-simulation model first.

Other targets: `make trim` sets the codes (below), and `make blocks CORNER=...` runs the block benches (tank, core, growth, detector, inject, inject_noise). `make model`, `make layout` and `make datasheet` are not built yet and stop with an error.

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

`make trim` sets every code at the three corners. It runs the tank bench, an .ac run of each tank with both tails on and the other tank present, for all eight bank codes, and takes the code whose resonance lies nearest 2.44 GHz. It fails, and writes nothing, when a tank needs code 0 or 7. It then runs the detect bench at tt_1v80_25 for all 16 delay codes and takes the code with the largest -60 dBm contrast among those whose log slope reaches 0.5 mV/dB. At the other two corners it sweeps a window of codes around the same delay in ns and applies the same rule. The result is `trim/codes.csv` (tank codes, delay code and its delay in ns for each corner), the generated `trim/codes.spice` that selects them by `corner_index`, `trim/sweep_CORNER.csv` with every point, and the plot below. All of these are generated by `scripts/trim.py` and committed with it. Every row is taken at these codes.

TRIM_TABLE

The sweep shows the two-stage technique. The contrast rises with the delay while stage 2 samples a stage 1 that has not yet lifted the carrier above the noise, peaks where stage 1 has, and falls as stage 1 saturates on the carrier before stage 2 starts. The log slope falls over the same range, because a saturated stage 1 no longer tells -60 dBm from -40 dBm. The points are from the schematic with the input noise source of the detect bench, so device noise is only present as referred to the input.

![Delay-code sweep](doc/contrast_sweep.png)

## Simulation cost

CPU_SECTION

## Open items

Everything that is not met or not built yet stands in `signoff/pending`, which CI prints. The Python model (and with it the rows sensitivity and model_agreement), the drawn core (and the extracted-core rows rx_power and log_slope), the sequencer's OpenROAD flow, the datasheet, the corner crossings and the faults of the model and the layout are not built yet. The design review and its status are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.
