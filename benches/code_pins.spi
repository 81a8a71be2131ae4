* pirquench code pins from the recorded trim codes
.include $ROOT/trim/codes.spice

* A delay code of -1 keeps the recorded one; sweeps set dcode.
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
