* pirquench radio bench harness
.include $ROOT/trim/codes.spice
.include $ROOT/cells/pirquench.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 10u

* quench clock through a kit inverter
vclk clk_b 0 pulse({vdd} 0 0 0.2n 0.2n 40n 100n)
xclk clk_b 0 0 vref vref clk_q sky130_fd_sc_hd__inv_2

* enable 5 ns after a rising clk_q edge
ven en 0 pwl(0 0 5n 0 5.2n {vdd})

* trim codes
.param dcode=-1
.param dsel={dcode < 0 ? delay_code : dcode}
vt1c0 t1c0 0 {vdd*(floor(tank1_code/1)-2*floor(tank1_code/2))}
vt1c1 t1c1 0 {vdd*(floor(tank1_code/2)-2*floor(tank1_code/4))}
vt1c2 t1c2 0 {vdd*(floor(tank1_code/4)-2*floor(tank1_code/8))}
vt2c0 t2c0 0 {vdd*(floor(tank2_code/1)-2*floor(tank2_code/2))}
vt2c1 t2c1 0 {vdd*(floor(tank2_code/2)-2*floor(tank2_code/4))}
vt2c2 t2c2 0 {vdd*(floor(tank2_code/4)-2*floor(tank2_code/8))}
vdc0 dc0 0 {vdd*(floor(dsel/1)-2*floor(dsel/2))}
vdc1 dc1 0 {vdd*(floor(dsel/2)-2*floor(dsel/4))}
vdc2 dc2 0 {vdd*(floor(dsel/4)-2*floor(dsel/8))}
vdc3 dc3 0 {vdd*(floor(dsel/8)-2*floor(dsel/16))}

* receiver, sequencer at transistor level
xdut vdd 0 rf_in en clk_q ibias t1c0 t1c1 t1c2 t2c0 t2c1 t2c2 dc0 dc1 dc2 dc3 det_out rx_ready
+ pirquench
cslicer det_out 0 0.5p
