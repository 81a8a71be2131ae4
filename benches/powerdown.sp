* pirquench powerdown bench
.include $ROOT/cells/pirquench.spice
.include $ROOT/benches/reference.spi

* receive window of the second case and the carrier
.param en_on=25n en_off=680n
.param pin=-50
.param emf={2*sqrt(100*pwr(10, (pin-30)/10))}

* trim codes, shared by both cases
.include $ROOT/benches/code_pins.spi

* power the first case with en low from time 0
vdd_cold vdd_cold 0 {vdd}
vref_cold vref_cold 0 {vdd}
xref_cold vref_cold ref_cold chip_reference
vpin_cold ref_cold ibias_cold 0
ven_cold en_cold 0 0
vclk_cold clk_cold 0 0
rsource_cold rf_cold 0 50
cslicer_cold det_cold 0 0.5p
xcold vdd_cold 0 rf_cold en_cold clk_cold ibias_cold t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_cold ready_cold pirquench

* power the second case and receive for four quench periods
vdd_after vdd_after 0 {vdd}
vref_after vref_after 0 {vdd}
xref_after vref_after ref_after chip_reference
vpin_after ref_after ibias_after 0
ven_after en_after 0 pwl(0 0 {en_on} 0 {en_on+0.2n} {vdd} {en_off} {vdd} {en_off+0.2n} 0)
cslicer_after det_after 0 0.5p
xafter vdd_after 0 rf_after en_after clk_after ibias_after t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_after ready_after pirquench

* drive seven clk_q pulses through a kit inverter, then hold clk_q low
vclk clk_b 0 pulse({vdd} 0 20n 0.2n 0.2n 40n 100n 7)
vclock_supply clock_supply 0 {vdd}
xclk clk_b 0 0 clock_supply clock_supply clk_after sky130_fd_sc_hd__inv_2

* stop the carrier with en
brf carrier 0 v={emf}*sin(2*3.14159265358979*2.44e9*time)*u({en_off}-time)
rsource_after carrier rf_after 50

* Steps are left to the error control, with at most 1 ns. A run held near 13 ps
* while receiving gave the same supply current within 0.5 %.
.save i(vdd_cold) i(vpin_cold) v(ibias_cold) i(vdd_after) i(vpin_after) v(ibias_after) v(en_after) v(vdd_after)
.tran 1n {en_off+10u}

.control
set num_threads=1
run
rusage time

* After en falls, the detector's hold and filter capacitors refill from vdd through
* the followers' subthreshold current. The tail falls as 1/t, from about 0.3 uA 1 us
* after en at ff_1v98_105, so both cases are averaged from 8 to 10 us after en falls.
let half = v(vdd_after)[0]/2
meas tran en_fall when v(en_after)=$&half fall=1
let from = en_fall + 8u
let to = en_fall + 10u
meas tran idd_cold avg i(vdd_cold) from=$&from to=$&to
meas tran pin_cold avg i(vpin_cold) from=$&from to=$&to
meas tran volt_cold avg v(ibias_cold) from=$&from to=$&to
meas tran idd_after avg i(vdd_after) from=$&from to=$&to
meas tran pin_after avg i(vpin_after) from=$&from to=$&to
meas tran volt_after avg v(ibias_after) from=$&from to=$&to

* add the currents into vdd and ibias, and take the worse case
let idd_cold_ua = (pin_cold - idd_cold)*1e6
let ibias_cold_ua = pin_cold*1e6
let idd_after_ua = (pin_after - idd_after)*1e6
let ibias_after_ua = pin_after*1e6
let idd_ua = idd_cold_ua
if idd_after_ua > idd_cold_ua
  let idd_ua = idd_after_ua
end
echo "powerdown: en and clk_q low, cold start and after four quench periods"
echo "idd_cold_ua = $&idd_cold_ua"
echo "ibias_cold_ua = $&ibias_cold_ua"
echo "ibias_pin_cold_v = $&volt_cold"
echo "idd_after_ua = $&idd_after_ua"
echo "ibias_after_ua = $&ibias_after_ua"
echo "ibias_pin_after_v = $&volt_after"
echo "idd_ua = $&idd_ua"
.endc
.end
