* pirquench coupled-stage bench
.include $ROOT/cells/pq_analog.spice

* feed the supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include $ROOT/benches/reference.spi
xref vref ibias chip_reference
xref2 vref ibias2 chip_reference
ven bias_en 0 {vdd}
vsettle settle 0 0
cslicer det_out 0 0.5p
cslicer2 det_out2 0 0.5p

* form q1 as in the receiver, with run held high
vclk clk_src 0 pulse({vdd} 0 20n 0.2n 0.2n 40n 100n)
rclk clk_src clk_b 50
xclk clk_b 0 0 vdd vdd clk_q sky130_fd_sc_hd__inv_2
xq1 clk_q vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__and2_1

* form q2 from t_d to the end of q1
xq2 q1 q1d 0 0 vdd vdd q2 sky130_fd_sc_hd__and2_1

* drive a -60 dBm carrier from 50 ohm into each receiver
brf carrier 0 v={2*sqrt(100*1e-9)*sin(2*3.14159265358979*2.44e9*time)}
rsource carrier rf_in 50
rsource2 carrier rf_in2 50

* set the trim codes
.include $ROOT/benches/code_pins.spi

* place the receiver with both stages quenched
xana vdd 0 rf_in ibias bias_en q1 q2 q1d settle t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out pq_analog

* place a second receiver with stage 2 held off
* Stage 2's tank is still present, so stage 1 sees the loss it reflects.
xq1solo clk_q vdd 0 0 vdd vdd q1solo sky130_fd_sc_hd__and2_1
vq2solo q2solo 0 0
xsolo vdd 0 rf_in2 ibias2 bias_en q1solo q2solo q1dsolo settle t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out2 pq_analog

.save v(q1) v(q2) v(q1solo) v(xana.out1p) v(xana.out1n) v(xana.out2p) v(xana.out2n) v(xsolo.out1p) v(xsolo.out1n)
.include $ROOT/benches/step.spi
.tran {tstep} 280n 0 {tstep}

.control
set num_threads=1
run
let stage1 = v(xana.out1p) - v(xana.out1n)
let stage2 = v(xana.out2p) - v(xana.out2n)
let solo1 = v(xsolo.out1p) - v(xsolo.out1n)
set wr_singlescale
set wr_vecnames
wrdata coupled.txt stage1 stage2 solo1 v(q1) v(q2) v(q1solo)
echo "coupled: waveforms written"
.endc
.end
