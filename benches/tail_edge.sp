* pirquench tail edge bench
.include $ROOT/cells/pq_analog.spice

* feed the supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include $ROOT/benches/reference.spi
xref vref ibias chip_reference
ven bias_en 0 {vdd}
vsettle settle 0 0
rsource rf_in 0 50
cslicer det_out 0 0.5p

* form q1 as in the receiver, and q2 from t_d to the end of q1
vclk clk_src 0 pulse({vdd} 0 20n 0.2n 0.2n 40n 100n)
rclk clk_src clk_b 50
xclk clk_b 0 0 vdd vdd clk_q sky130_fd_sc_hd__inv_2
xq1 clk_q vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__and2_1
xq2 q1 q1d 0 0 vdd vdd q2 sky130_fd_sc_hd__and2_1

* set the trim codes
.include $ROOT/benches/code_pins.spi

xana vdd 0 rf_in ibias bias_en q1 q2 q1d settle t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out pq_analog

.save v(vdd) v(q1) v(q2) @m.xana.xbias.xp2.msky130_fd_pr__pfet_01v8[id] @m.xana.xbias.xp3.msky130_fd_pr__pfet_01v8[id] l.xana.lt1p#branch l.xana.lt1n#branch l.xana.lt2p#branch l.xana.lt2n#branch
.include $ROOT/benches/step.spi
.tran {tstep} 420n 0 {tstep}

.control
set num_threads=1
run

* Each tank's inductors carry its pair's drain current, which is the tail
* current, and in tank 1 also the injection stage's. The level just before the
* quench edge, with both tails off, is taken off.
let tail1 = l.xana.lt1p#branch + l.xana.lt1n#branch
let tail2 = l.xana.lt2p#branch + l.xana.lt2n#branch
let half = v(vdd)[0]/2

* take the last quench period, after three of run-in
meas tran t_on when v(q1)=$&half rise=4
meas tran t_d when v(q2)=$&half rise=4
meas tran t_off when v(q1)=$&half fall=4
* average over whole carrier cycles, since a saturated tank puts its second
* harmonic on the tail
let td_from = t_d - 0.41e-9
let td_to = t_d + 0.41e-9
let end_from = t_off - 2.55e-9
let end_to = t_off - 0.5e-9
let quiet_from = t_on - 5.3e-9
let quiet_to = t_on - 0.2e-9
meas tran quiet1 avg tail1 from=$&quiet_from to=$&quiet_to
meas tran quiet2 avg tail2 from=$&quiet_from to=$&quiet_to
meas tran tail1_td avg tail1 from=$&td_from to=$&td_to
meas tran tail1_end avg tail1 from=$&end_from to=$&end_to
meas tran tail2_end avg tail2 from=$&end_from to=$&end_to
meas tran reference1 avg @m.xana.xbias.xp2.msky130_fd_pr__pfet_01v8[id] from=$&end_from to=$&end_to
meas tran reference2 avg @m.xana.xbias.xp3.msky130_fd_pr__pfet_01v8[id] from=$&end_from to=$&end_to
let td_ns = 1e9*(t_d - t_on)
let tail1_td_ma = 1e3*(tail1_td - quiet1)
let tail1_end_ma = 1e3*(tail1_end - quiet1)
let tail2_end_ma = 1e3*(tail2_end - quiet2)
let reference1_ua = 1e6*abs(reference1)
let reference2_ua = 1e6*abs(reference2)
let mirror1_pct = 100*(tail1_end_ma/(0.180*reference1_ua) - 1)
let mirror2_pct = 100*(tail2_end_ma/(0.180*reference2_ua) - 1)
echo "tail_edge: q1 switching at 10 MHz, last of four quench periods"
echo "td_ns = $&td_ns"
echo "tail1_td_ma = $&tail1_td_ma"
echo "tail1_end_ma = $&tail1_end_ma"
echo "tail2_end_ma = $&tail2_end_ma"
echo "reference1_ua = $&reference1_ua"
echo "reference2_ua = $&reference2_ua"
echo "mirror1_pct = $&mirror1_pct"
echo "mirror2_pct = $&mirror2_pct"
.endc
.end
