* pirquench stage-1 growth bench
.include $ROOT/cells/pq_analog.spice

* feed the supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include $ROOT/benches/reference.spi
xref vref ibias chip_reference
ven bias_en 0 {vdd}
vsettle settle 0 0
cslicer det_out 0 0.5p

* form q1 as in the receiver, with run held high
vclk clk_src 0 pulse({vdd} 0 20n 0.2n 0.2n 40n 100n)
rclk clk_src clk_b 50
xclk clk_b 0 0 vdd vdd clk_q sky130_fd_sc_hd__inv_2
xq1 clk_q vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__and2_1

* hold stage 2 off
vq2 q2 0 0

* drive a -60 dBm carrier from 50 ohm
brf carrier 0 v={2*sqrt(100*1e-9)*sin(2*3.14159265358979*2.44e9*time)}
rsource carrier rf_in 50

* set the trim codes
.include $ROOT/benches/code_pins.spi

* place the receiver, its own delay line at the trim code
xana vdd 0 rf_in ibias bias_en q1 q2 q1d settle t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out pq_analog

* form q2 from the receiver's own line and bias
xatrim q1 q1d 0 0 vdd vdd q2trim sky130_fd_sc_hd__and2_1
cqtrim q2trim 0 100f

* add one delay line for each code, with its own q1 and q2
* Each line has its own and2 for q1, because one and2 driving all 16 lines
* would delay the q1 edge by about 0.75 ns. The 100 fF loads stand in for
* stage 2's quench input.
xq1_0 clk_q vdd 0 0 vdd vdd q1_0 sky130_fd_sc_hd__and2_1
xd0 vdd 0 q1_0 q1d0 0 0 0 0 0 pq_delay
xa0 q1_0 q1d0 0 0 vdd vdd q2_0 sky130_fd_sc_hd__and2_1
cq0 q2_0 0 100f
xq1_1 clk_q vdd 0 0 vdd vdd q1_1 sky130_fd_sc_hd__and2_1
xd1 vdd 0 q1_1 q1d1 vdd 0 0 0 0 pq_delay
xa1 q1_1 q1d1 0 0 vdd vdd q2_1 sky130_fd_sc_hd__and2_1
cq1 q2_1 0 100f
xq1_2 clk_q vdd 0 0 vdd vdd q1_2 sky130_fd_sc_hd__and2_1
xd2 vdd 0 q1_2 q1d2 0 vdd 0 0 0 pq_delay
xa2 q1_2 q1d2 0 0 vdd vdd q2_2 sky130_fd_sc_hd__and2_1
cq2 q2_2 0 100f
xq1_3 clk_q vdd 0 0 vdd vdd q1_3 sky130_fd_sc_hd__and2_1
xd3 vdd 0 q1_3 q1d3 vdd vdd 0 0 0 pq_delay
xa3 q1_3 q1d3 0 0 vdd vdd q2_3 sky130_fd_sc_hd__and2_1
cq3 q2_3 0 100f
xq1_4 clk_q vdd 0 0 vdd vdd q1_4 sky130_fd_sc_hd__and2_1
xd4 vdd 0 q1_4 q1d4 0 0 vdd 0 0 pq_delay
xa4 q1_4 q1d4 0 0 vdd vdd q2_4 sky130_fd_sc_hd__and2_1
cq4 q2_4 0 100f
xq1_5 clk_q vdd 0 0 vdd vdd q1_5 sky130_fd_sc_hd__and2_1
xd5 vdd 0 q1_5 q1d5 vdd 0 vdd 0 0 pq_delay
xa5 q1_5 q1d5 0 0 vdd vdd q2_5 sky130_fd_sc_hd__and2_1
cq5 q2_5 0 100f
xq1_6 clk_q vdd 0 0 vdd vdd q1_6 sky130_fd_sc_hd__and2_1
xd6 vdd 0 q1_6 q1d6 0 vdd vdd 0 0 pq_delay
xa6 q1_6 q1d6 0 0 vdd vdd q2_6 sky130_fd_sc_hd__and2_1
cq6 q2_6 0 100f
xq1_7 clk_q vdd 0 0 vdd vdd q1_7 sky130_fd_sc_hd__and2_1
xd7 vdd 0 q1_7 q1d7 vdd vdd vdd 0 0 pq_delay
xa7 q1_7 q1d7 0 0 vdd vdd q2_7 sky130_fd_sc_hd__and2_1
cq7 q2_7 0 100f
xq1_8 clk_q vdd 0 0 vdd vdd q1_8 sky130_fd_sc_hd__and2_1
xd8 vdd 0 q1_8 q1d8 0 0 0 vdd 0 pq_delay
xa8 q1_8 q1d8 0 0 vdd vdd q2_8 sky130_fd_sc_hd__and2_1
cq8 q2_8 0 100f
xq1_9 clk_q vdd 0 0 vdd vdd q1_9 sky130_fd_sc_hd__and2_1
xd9 vdd 0 q1_9 q1d9 vdd 0 0 vdd 0 pq_delay
xa9 q1_9 q1d9 0 0 vdd vdd q2_9 sky130_fd_sc_hd__and2_1
cq9 q2_9 0 100f
xq1_10 clk_q vdd 0 0 vdd vdd q1_10 sky130_fd_sc_hd__and2_1
xd10 vdd 0 q1_10 q1d10 0 vdd 0 vdd 0 pq_delay
xa10 q1_10 q1d10 0 0 vdd vdd q2_10 sky130_fd_sc_hd__and2_1
cq10 q2_10 0 100f
xq1_11 clk_q vdd 0 0 vdd vdd q1_11 sky130_fd_sc_hd__and2_1
xd11 vdd 0 q1_11 q1d11 vdd vdd 0 vdd 0 pq_delay
xa11 q1_11 q1d11 0 0 vdd vdd q2_11 sky130_fd_sc_hd__and2_1
cq11 q2_11 0 100f
xq1_12 clk_q vdd 0 0 vdd vdd q1_12 sky130_fd_sc_hd__and2_1
xd12 vdd 0 q1_12 q1d12 0 0 vdd vdd 0 pq_delay
xa12 q1_12 q1d12 0 0 vdd vdd q2_12 sky130_fd_sc_hd__and2_1
cq12 q2_12 0 100f
xq1_13 clk_q vdd 0 0 vdd vdd q1_13 sky130_fd_sc_hd__and2_1
xd13 vdd 0 q1_13 q1d13 vdd 0 vdd vdd 0 pq_delay
xa13 q1_13 q1d13 0 0 vdd vdd q2_13 sky130_fd_sc_hd__and2_1
cq13 q2_13 0 100f
xq1_14 clk_q vdd 0 0 vdd vdd q1_14 sky130_fd_sc_hd__and2_1
xd14 vdd 0 q1_14 q1d14 0 vdd vdd vdd 0 pq_delay
xa14 q1_14 q1d14 0 0 vdd vdd q2_14 sky130_fd_sc_hd__and2_1
cq14 q2_14 0 100f
xq1_15 clk_q vdd 0 0 vdd vdd q1_15 sky130_fd_sc_hd__and2_1
xd15 vdd 0 q1_15 q1d15 vdd vdd vdd vdd 0 pq_delay
xa15 q1_15 q1d15 0 0 vdd vdd q2_15 sky130_fd_sc_hd__and2_1
cq15 q2_15 0 100f

.save v(q1) v(xana.out1p) v(xana.out1n) v(q2trim) v(q2_0) v(q2_1) v(q2_2) v(q2_3) v(q2_4) v(q2_5) v(q2_6) v(q2_7) v(q2_8) v(q2_9) v(q2_10) v(q2_11) v(q2_12) v(q2_13) v(q2_14) v(q2_15)
.include $ROOT/benches/step.spi
.tran {tstep} 280n 0 {tstep}

.control
set num_threads=1
run
let stage1 = v(xana.out1p) - v(xana.out1n)
set wr_singlescale
set wr_vecnames
wrdata growth.txt stage1 v(q1) v(q2trim) v(q2_0) v(q2_1) v(q2_2) v(q2_3) v(q2_4) v(q2_5) v(q2_6) v(q2_7) v(q2_8) v(q2_9) v(q2_10) v(q2_11) v(q2_12) v(q2_13) v(q2_14) v(q2_15)
echo "growth: waveforms written"
.endc
.end
