* pirquench macro
.include pq_analog.spice

.subckt pirquench vdd vss rf_in en clk_q ibias t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out rx_ready

* wake-up sequencer
Xsequencer vdd vss en clk_q q1_delayed bias_en q1 q2 settle rx_ready pq_sequencer

* receiver
Xanalog vdd vss rf_in ibias bias_en q1 q2 q1_delayed settle t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out pq_analog
.ends pirquench
