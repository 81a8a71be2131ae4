* pirquench sequencer for radio benches

.subckt pq_seq_radio vdd vss en clk_q q1_delayed bias_en q1 q2 settle rx_ready

* Bridge delays are set to 10 ps and the DAC edges to 100 ps, because the
* XSPICE default of 1 ns would add to the quench timing.
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* The model file is built by make cosim and must exist before the run.
.model seq_state d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pq_sequencer.vvp"] delay=10p

* Sample the inputs
aadc [clk_q en] [clk_d en_d] seq_adc

* Run the sequencer state in Icarus
astate [clk_d en_d] [settle_d ready_d run_d bias_d] seq_state

* Return to analog levels
adac [settle_d ready_d run_d bias_d] [settle_a ready_a run_a bias_a] seq_dac

* Buffer every output
xbuf_bias   bias_a   vss vss vdd vdd bias_en  sky130_fd_sc_hd__buf_2 $ same drive as the synthesised netlist
xbuf_settle settle_a vss vss vdd vdd settle   sky130_fd_sc_hd__buf_2 $ same drive as the synthesised netlist
xbuf_ready  ready_a  vss vss vdd vdd rx_ready sky130_fd_sc_hd__buf_2 $ same drive as the synthesised netlist
xbuf_run    run_a    vss vss vdd vdd run      sky130_fd_sc_hd__buf_2 $ keeps the bridge off the quench gate

* Gate the quench phases at transistor level, so the stage-2 delay path holds no ideal element
xand_q1 clk_q run          vss vss vdd vdd q1_gate sky130_fd_sc_hd__and2_1 $ same cell as synthesised
xbuf_q1 q1_gate            vss vss vdd vdd q1      sky130_fd_sc_hd__buf_2  $ same drive as synthesised
xand_q2 q1_gate q1_delayed vss vss vdd vdd q2_gate sky130_fd_sc_hd__and2_1 $ same cell as synthesised
xbuf_q2 q2_gate            vss vss vdd vdd q2      sky130_fd_sc_hd__buf_2  $ same drive as synthesised

.ends pq_seq_radio
