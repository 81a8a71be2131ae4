* pq_analog receiver blocks and lumped passives
.include pq_inject.spice
.include pq_core.spice
.include pq_delay.spice
.include pq_detector.spice
.include pq_bias.spice

.subckt pq_analog vdd vss rf_in ibias bias_en q1 q2 q1_delayed settle
+ t1c0 t1c1 t1c2 t2c0 t2c1 t2c2 dc0 dc1 dc2 dc3 det_out

* bias
Xbias vdd vss ibias bias_en bias_off ib_inj ib_t1 ib_t2 ib_det pq_bias

* injection into tank 1
Xinject vdd vss rf_in out1p out1n ib_inj bias_off pq_inject

* both stages
Xcore vdd vss out1p out1n out2p out2n q1 q2 ib_t1 ib_t2 bias_off
+ t1c0 t1c1 t1c2 t2c0 t2c1 t2c2 pq_core

* stage-2 delay
Xdelay vdd vss q1 q1_delayed dc0 dc1 dc2 dc3 bias_off pq_delay

* detector
Xdetector vdd vss out2p out2n det_raw det_out ib_det bias_off settle pq_detector

* tank inductors, Q 10 at 2.44 GHz
Lt1p vdd t1p 3n
Rt1p t1p out1p 4.6
Lt1n vdd t1n 3n
Rt1n t1n out1n 4.6
Lt2p vdd t2p 3n
Rt2p t2p out2p 4.6
Lt2n vdd t2n 3n
Rt2n t2n out2n 4.6

* inter-stage transformer
Kp Lt1p Lt2p 0.013
Kn Lt1n Lt2n 0.013

* input choke, Q 10
Lch rf_in ch 12n
Rch ch vss 18.4

* wire loads to the inductors and pad
Cw1p out1p vss 20f
Cw1n out1n vss 20f
Cw2p out2p vss 20f
Cw2n out2n vss 20f
Cwrf rf_in vss 50f
.ends pq_analog
