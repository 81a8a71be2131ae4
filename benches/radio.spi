* pirquench radio bench harness
.include $ROOT/cells/pirquench.spice

* Solve with KLU, 7 to 13 % quicker than the sparse solver on the whole
* receiver. No radio bench runs .noise, which KLU breaks.
.options klu

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include $ROOT/benches/reference.spi
xref vref ibias chip_reference

* quench clock through a kit inverter, from clk_start
.param clk_start=0
vclk clk_b 0 pulse({vdd} 0 {clk_start} 0.2n 0.2n 40n 100n)
vclock_supply clock_supply 0 {vdd}
xclk clk_b 0 0 clock_supply clock_supply clk_q sky130_fd_sc_hd__inv_2

* enable 5 ns after a rising clk_q edge unless swept
.param en_at=5n
ven en 0 pwl(0 0 {en_at} 0 {en_at+0.2n} {vdd})

* trim codes
.include $ROOT/benches/code_pins.spi

* receiver, sequencer at transistor level
xdut vdd 0 rf_in en clk_q ibias t1c0 t1c1 t1c2 t2c0 t2c1 t2c2 dc0 dc1 dc2 dc3 det_out rx_ready
+ pirquench
cslicer det_out 0 0.5p
