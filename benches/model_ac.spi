* pirquench model blocks: tank admittance, injection, coupling and noise
* The control section is written by pirquench/model_bench.py.

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include $ROOT/benches/reference.spi
xref vref ibias chip_reference
ven bias_en 0 {vdd}
vsettle settle 0 0
cslicer det_out 0 0.5p

* quench gates held at a level
vq1 q1 0 0
vq2 q2 0 0

* 50 ohm source and differential test currents
.param emf_ac=0 drive1=0 drive2=0
vemf emf 0 dc 0 ac {emf_ac}
rsource emf rf_in 50
iac1 xana.out1p xana.out1n dc 0 ac {drive1}
iac2 xana.out2p xana.out2n dc 0 ac {drive2}

* trim codes
.include $ROOT/benches/code_pins.spi

xana vdd 0 rf_in ibias bias_en q1 q2 q1d settle t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out pq_analog

.options klu=0

