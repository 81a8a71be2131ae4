* seqcheck: wake-up sequence of pq_seq_radio

.include $ROOT/benches/seq_radio.spi

* Supply the cell
vsupply vdd 0 {vdd}
vground vss 0 0

* Invert the quench clock in a kit cell for real edges
vclock clock_source 0 pulse({vdd} 0 99.5n 1n 1n 39n 100n)
rclock clock_source clock_gate 50
xclock clock_gate vss vss vdd vdd clk_q sky130_fd_sc_hd__inv_2 $ real clock edges

* Raise enable 5 ns after a clk_q rising edge and drop it inside a q1 pulse
venable enable_source 0 pwl(0 0 204.5n 0 205.5n {vdd} 1209.5n {vdd} 1210.5n 0)
renable enable_source en 50

* Delay q1 by about 12 ns in the bench
rdelay q1 delay_node 17k
cdelay delay_node 0 1p
xdelay delay_node vss vss vdd vdd q1_delayed sky130_fd_sc_hd__buf_2 $ squares up the RC edge

* Place the sequencer
xseq vdd vss en clk_q q1_delayed bias_en q1 q2 settle rx_ready pq_seq_radio

* Load the outputs
cload_q1 q1 0 50f
cload_q2 q2 0 50f
cload_ready rx_ready 0 10f
cload_settle settle 0 10f
cload_bias bias_en 0 10f

.control
set num_threads=1
save vdd en clk_q q1 q2 q1_delayed bias_en settle rx_ready
tran 50p 1.6u

* Take edges at half supply
let half = v(vdd)[0] / 2

* Time the enable edges
meas tran en_rise when v(en)=$&half rise=1
meas tran en_fall when v(en)=$&half fall=1

* Time the sequence after enable
meas tran bias_rise when v(bias_en)=$&half rise=1
meas tran q1_rise when v(q1)=$&half rise=1
meas tran q1_fall when v(q1)=$&half fall=1
meas tran q2_rise when v(q2)=$&half rise=1
meas tran q2_fall when v(q2)=$&half fall=1
meas tran ready_rise when v(rx_ready)=$&half rise=1
meas tran settle_rise when v(settle)=$&half rise=1
meas tran settle_fall when v(settle)=$&half fall=1

* Check the outputs while enable is low, before and after the run
meas tran ready_fall when v(rx_ready)=$&half fall=1
let idle_level = vector(5)
let cleared_level = vector(5)
let index = 0
foreach node q1 q2 rx_ready settle bias_en
  meas tran idle_peak max v($node) from=10n to=200n
  meas tran cleared_peak max v($node) from=1230n to=1600n
  let idle_level[index] = idle_peak
  let cleared_level[index] = cleared_peak
  let index = index + 1
end

* Report the figures
let first_quench_ns = (q1_rise - en_rise) * 1e9
let bias_delay_ns = (bias_rise - en_rise) * 1e9
let q1_high_ns = (q1_fall - q1_rise) * 1e9
let q2_high_ns = (q2_fall - q2_rise) * 1e9
let q2_delay_ns = (q2_rise - q1_rise) * 1e9
let rx_ready_ns = (ready_rise - en_rise) * 1e9
let settle_rise_ns = (settle_rise - en_rise) * 1e9
let settle_fall_ns = (settle_fall - en_rise) * 1e9
let clear_ns = (ready_fall - en_fall) * 1e9
let idle_max_mv = 1000 * vecmax(idle_level)
let cleared_max_mv = 1000 * vecmax(cleared_level)
print first_quench_ns bias_delay_ns q1_high_ns q2_high_ns q2_delay_ns
print rx_ready_ns settle_rise_ns settle_fall_ns clear_ns
print idle_max_mv cleared_max_mv
.endc

.end
