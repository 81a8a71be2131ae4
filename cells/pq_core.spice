* pq_core two quenched stages
.include pq_osc.spice

.subckt pq_core vdd vss out1p out1n out2p out2n q1 q2 ib1 ib2 bias_off
+ t1c0 t1c1 t1c2 t2c0 t2c1 t2c2

* stage 1
X1 vdd vss out1p out1n q1 ib1 bias_off t1c0 t1c1 t1c2 pq_osc
+ wpair=11 nfpair=4 wtail=180 nftail=36 lramp=50 wcramp=10 cfix=14.67 $ slow stage, about 1.8 mA over a 10 ns ramp; 11 um keeps 1.5 times critical when fast and hot at 1.62 V

* stage 2
X2 vdd vss out2p out2n q2 ib2 bias_off t2c0 t2c1 t2c2 pq_osc
+ wpair=12 nfpair=4 wtail=180 nftail=36 lramp=10 wcramp=4 cfix=14.83 $ fast stage, about 1.8 mA over a 2 ns ramp
.ends pq_core
