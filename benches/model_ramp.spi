* pirquench model blocks: tail currents of both stages, no carrier
* The control section is written by pirquench/model_bench.py.

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include $ROOT/benches/reference.spi
xref vref ibias chip_reference
ven bias_en 0 {vdd}

* form q1 as in the receiver, with run held high
vclk clk_src 0 pulse({vdd} 0 20n 0.2n 0.2n 40n 100n)
rclk clk_src clk_b 50
xclk clk_b 0 0 vdd vdd clk_q sky130_fd_sc_hd__inv_2
xq1 clk_q vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__and2_1

* form q2 from the receiver's own line at the trim code
xdelay vdd 0 q1 q1d dc0 dc1 dc2 dc3 bias_off pq_delay
xq2 q1 q1d 0 0 vdd vdd q2 sky130_fd_sc_hd__and2_1

* set the trim codes
.include $ROOT/benches/code_pins.spi
.include $ROOT/benches/step.spi

* bias and both stages on their own tanks
* The transformer is left out, so each inductor pair carries its own stage's
* tail current. The loads on the unused mirror outputs stand in for pq_inject
* and pq_detector.
xbias vdd 0 ibias bias_en bias_off ib_inj ib_t1 ib_t2 ib_det pq_bias
rinj ib_inj 0 60k
rdet ib_det 0 60k
xcore vdd 0 out1p out1n out2p out2n q1 q2 ib_t1 ib_t2 bias_off t1c0 t1c1 t1c2 t2c0 t2c1 t2c2 pq_core
lt1p vdd t1p 3n
rt1p t1p out1p 4.6
lt1n vdd t1n 3n
rt1n t1n out1n 4.6
lt2p vdd t2p 3n
rt2p t2p out2p 4.6
lt2n vdd t2n 3n
rt2n t2n out2n 4.6

* start both tanks at the second q1 edge
* A short differential charge leaves each tank a few mV when its pair starts
* to regenerate, so both stages reach their full swing within the on-phase.
ikick1 out1n out1p pulse(0 1m 120.5n 0.1n 0.1n 0.3n 1)
ikick2 out2n out2p pulse(0 1m 120.5n 0.1n 0.1n 0.3n 1)

