Receiver model
==============

The model in ``pirquench/model.py`` follows the complex envelopes of both tanks
through one quench period, in the frame of the 2.44 GHz carrier, and turns the
stage-2 envelope into det_raw. It runs many periods with white noise and a
fixed seed, and takes the detector's per-period means. Because det_out is
det_raw through a first-order RC of unity gain, the mean of det_raw over a
period is the level that det_out settles to.

Every parameter comes from block simulations that the model bench
(``pirquench/model_bench.py`` with ``benches/model_*.spi``) runs at the corner
of the run, on the configured netlist, so the extracted core wherever the
configuration has it. Its sensitivity rests on noise densities from .noise
runs, because ngspice devices are silent in transient, so it is a .noise
estimate wherever it appears.

Equations
---------

With a1 and a2 the differential envelopes of tank 1 and tank 2:

.. code-block:: text

   da1/dt = [(gm1 L(x1) - G1) / 2C1 + j dw1] a1 + j kappa a2 + Y (e + n_e) / 2C1
   da2/dt = [(gm2 L(x2) - G2) / 2C2 + j dw2] a2 + j kappa a1 + n_2 / 2C2
   x      = 2 gm |a| / (xi I)

G is the tank's loss with its tail off, gm the pair's negative conductance at
the tail current I(t), and dw the tank's offset from the carrier, which moves
with I. The model does not carry the shift of a stage's own frequency with its
swing (doc/failures.rst, Model agreement). L is the describing function of a
square-law pair, 1 while the pair is linear and (4/pi)/x once it is fully
steered. xi scales the steered current, because a switching pair's tail
current is not flat over a carrier cycle. A DC sweep of the extracted pair
with its tail fully on followed the square law within 2 % up to full steering
(tt_1v80_25). Y is the current that the injection stage puts into tank 1 per
volt of source emf. The input noise n_e is referred to the same emf, so the
antenna signal e and the noise of the injection stage, tank 1 and its pair
share one path. Each noise term is white, with each quadrature carrying the
one-sided .noise density, and the pair's share of the noise power follows its
gm along the tail's edge. The transient benches instead hold each noise source
at its density where regeneration starts, so the two differ once a tail is
fully on.

Stage 2's tail turns on at t_d. An input offset V_os of stage 2's pair puts a
current gm2(t) V_os into tank 2 on that edge, and only its content at the
carrier rings the tank:

.. code-block:: text

   kick = | integral of d(gm2 V_os)/dt exp(-j w t) dt | / (w C2)

The kick enters a2 with a carrier phase drawn afresh for each period, because
the transmitter and the quench clock come from different crystals (design
review C2). V_os is the spread of 40 instances of the stage-2 pair device
drawn from the kit's mismatch models, times the square root of 2.

det_raw rises towards the follower's settled level F(|a2|) with the
follower's time constant, and falls at the sink current over the hold
capacitor once the crest drops below it. The 400 kHz filter leaves
(1 - a) / (1 + a) of a white per-period variance, a = exp(-100 ns / tau).
SNR is the squared change of the mean level with the carrier on over that
filtered variance with the carrier off, and the sensitivity is the lowest
power from which the SNR stays at 10 dB or more.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - G, C, resonance and gm of each stage against its tail current
     - .op and .ac of each tank with its quench gate held at 17 levels, the
       other tank present with its tail off (``model_ac.spi``)
   * - Y, the injection per volt of emf, and kappa
     - .ac with both tails off: tank 1 per volt of emf, and tank 2 over tank 1
   * - Noise densities, tails off and fully on
     - .noise of pq_inject with tank 1 (input-referred) and of tank 2 with its
       pair (current into the tank)
   * - I(t) of both tails and xi
     - transient of pq_core on its inductors with the kit gates that form q1
       and q2, tail currents from the inductor currents, xi from each stage's
       swing at the end of the on-phase (``model_ramp.spi``)
   * - t_d of every code
     - transient of 16 delay lines through the kit gates, anchored at the
       receiver's own line (``model_delay.spi``)
   * - F, follower time constant, sink slew, filter tau
     - pq_detector alone on a stepped 2.44 GHz burst, and an .ac of its filter
       (``model_detector.spi``)
   * - V_os of stage 2's pair
     - .op of 40 pair devices with the kit's mismatch on
       (``model_mismatch.spi``)

Benches and targets
-------------------

The model bench (a command bench of ``signoff/pirquench.toml``) prints
``sensitivity_dbm`` at the recorded delay code for the rows sensitivity and
sensitivity_stretch, with the model's contrast, slope and stage-1 gain at that
code, its own best code and delay (``best_code``, ``best_delay_ns``) beside the
recorded one, and every parameter. It also leaves ``model_sweep.csv`` (every
code) and ``model_response.csv`` (level and SNR against input power) in its
run folder. ``make model`` runs it at the three corners and prints a table of
figures and parameters.

The agree bench runs the receiver on transistors at tt with no noise sources,
first with the quench held off and a -50 dBm carrier, then at -60 dBm and at
-50 dBm, six periods each, with the carrier 10 MHz / 6 above 2.44 GHz so that
its phase at the quench edge walks through a whole cycle in each section. It
runs the model the same way, noise-free and with a nominal pair, and prints
``error_pct``, the worse of the two relative errors of the rise at -50 dBm
over the stopped level and the rise from -60 to -50 dBm (design review R5).
