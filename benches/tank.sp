* pirquench tank bench
.include $ROOT/cells/pq_analog.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref ibias 10u

* both tails held on, so the pairs sit at their regenerating bias
ven bias_en 0 {vdd}
vq1 q1 0 {vdd}
vq2 q2 0 {vdd}
vsettle settle 0 0
rsource rf_in 0 50
cslicer det_out 0 0.5p

* bank codes under test
.param code=3 drive1=1 drive2=0
vt1c0 t1c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1c1 t1c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt1c2 t1c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt2c0 t2c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt2c1 t2c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2c2 t2c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vdc0 dc0 0 0
vdc1 dc1 0 0
vdc2 dc2 0 0
vdc3 dc3 0 0

xana vdd 0 rf_in ibias bias_en q1 q2 q1d settle t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out pq_analog

* differential test currents
iac1 xana.out1p xana.out1n dc 0 ac {drive1}
iac2 xana.out2p xana.out2n dc 0 ac {drive2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  alterparam drive1=1
  alterparam drive2=0
  reset
  ac lin 551 1.9g 3.0g
  wrdata tank1_code_$code mag(v(xana.out1p)-v(xana.out1n))
  alterparam drive1=0
  alterparam drive2=1
  reset
  ac lin 551 1.9g 3.0g
  wrdata tank2_code_$code mag(v(xana.out2p)-v(xana.out2n))
end
echo "tank: impedance curves written"
.endc
.end
