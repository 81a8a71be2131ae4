* pirquench model blocks: stage-2 delay of every code
* The control section is written by pirquench/model_bench.py.

* supply and controls
vdd vdd 0 {vdd}
vbias_off bias_off 0 0

* form q1 as in the receiver
vclk clk_src 0 pulse({vdd} 0 20n 0.2n 0.2n 40n 100n)
rclk clk_src clk_b 50
xclk clk_b 0 0 vdd vdd clk_q sky130_fd_sc_hd__inv_2
xq1 clk_q vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__and2_1
cload q1 0 100f

* add one delay line for each code
* Each line has its own and2 for q1, because one and2 driving all 16 lines
* would delay the q1 edge. The 100 fF loads stand in for stage 2's quench input.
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
