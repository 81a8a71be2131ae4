* pirquench powerdown bench
.include $ROOT/cells/pirquench.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 10u

* enable and quench clock held low by the chip
ven en 0 0
vclk clk_q 0 0

* antenna and slicer
rsource rf_in 0 50
cslicer det_out 0 0.5p

* trim codes
.include $ROOT/benches/code_pins.spi

xdut vdd 0 rf_in en clk_q ibias t1c0 t1c1 t1c2 t2c0 t2c1 t2c2 dc0 dc1 dc2 dc3 det_out rx_ready pirquench

* Leakage is read from a transient, because a failed operating point would
* silently leave latches in a transient state.
.tran 1n 1u
.control
set num_threads=1
run
rusage time
meas tran idd_avg avg i(vdd) from=0.5u to=1u
let idd_ua = -idd_avg*1e6
echo "powerdown: schematic, en and clk_q low"
echo "idd_ua = $&idd_ua"
.endc
.end
