pq_inject with tank 1, stress at -10 dBm and input match

.include $ROOT/trim/codes.spice
.param qon=0 wake=1 rf_delay=5n pin_dbm=-10
.param emf_peak={sqrt(8*50*1e-3*pow(10, pin_dbm/10))}

* tank codes
.param t1b0={tank1_code - 2*floor(tank1_code/2)}
.param t1b1={floor(tank1_code/2) - 2*floor(tank1_code/4)}
.param t1b2={floor(tank1_code/4)}
.param t2b0={tank2_code - 2*floor(tank2_code/2)}
.param t2b1={floor(tank2_code/2) - 2*floor(tank2_code/4)}
.param t2b2={floor(tank2_code/4)}

* supply and ammeters
vsup vdd 0 {vdd}
vpin vdd vdd_cell 0
vtank vdd vdd_tank 0

* bias and controls
iib vdd_cell ib {10u*wake}
iib1 vdd ib1 10u
iib2 vdd ib2 10u
vbias_off bias_off_drive 0 {vdd*(1-wake)}
rbias_off bias_off_drive bias_off 1k
vq1 q1_drive 0 {vdd*qon}
rq1 q1_drive q1 1k
vq2 q2_drive 0 0
rq2 q2_drive q2 1k
vt1c0 t1c0 0 {vdd*t1b0}
vt1c1 t1c1 0 {vdd*t1b1}
vt1c2 t1c2 0 {vdd*t1b2}
vt2c0 t2c0 0 {vdd*t2b0}
vt2c1 t2c1 0 {vdd*t2b1}
vt2c2 t2c2 0 {vdd*t2b2}

* 50 ohm source, -10 dBm available
vemf emf 0 dc 0 ac 1 sin(0 {emf_peak} 2.44g {rf_delay} 0)
rsrc emf rf_in 50

* input choke, Q 10
Lch rf_in ch 12n
Rch ch 0 18.4

* tank inductors, Q 10 at 2.44 GHz
Lt1p vdd_tank t1p 3n
Rt1p t1p out1p 4.6
Lt1n vdd_tank t1n 3n
Rt1n t1n out1n 4.6
Lt2p vdd_tank t2p 3n
Rt2p t2p out2p 4.6
Lt2n vdd_tank t2n 3n
Rt2n t2n out2n 4.6
Kp Lt1p Lt2p 0.013
Kn Lt1n Lt2n 0.013

* wire loads to the inductors and pad
Cw1p out1p 0 20f
Cw1n out1n 0 20f
Cw2p out2p 0 20f
Cw2n out2n 0 20f
Cwrf rf_in 0 50f

* tank ammeters and load probes
vlp out1p tank_p 0
vln out1n tank_n 0
ipp 0 out1p dc 0 ac 0
ipn 0 out1n dc 0 ac 0

* injection stage and both oscillator stages
xinj vdd_cell 0 rf_in tank_p tank_n ib bias_off pq_inject
xcore vdd 0 out1p out1n out2p out2n q1 q2 ib1 ib2 bias_off
+ t1c0 t1c1 t1c2 t2c0 t2c1 t2c2 pq_core

.control
save v(vdd) v(vdd_cell) v(rf_in) v(out1p) v(out1n) v(tank_p) v(tank_n) v(ib) v(bias_off) i(vemf) i(vlp) i(vln) i(vpin)
+ v(xinj.gate) v(xinj.cgate) v(xinj.pmid) v(xinj.rsrc) v(xinj.drain_i) v(xinj.drain_d) v(xinj.dsrc)
let f0 = 2.44e9

* measure match and gain with stage 1 quenched
echo "inject: input match and injected current at 2.44 GHz"
ac lin 1 2.44g 2.44g
let zin = v(rf_in)/(-i(vemf))
let rin_ohm = real(zin)
let xin_ohm = imag(zin)
let s11_db = 20*log10(mag((zin - 50)/(zin + 50)))
let gi_ma_v = mag(i(vlp))*1e3
echo "rin_ohm = $&rin_ohm"
echo "xin_ohm = $&xin_ohm"
echo "s11_db = $&s11_db"
echo "gi_ma_v = $&gi_ma_v"

* drive the tank differentially and measure each side's load
echo "inject: drain load on each side of tank 1"
alter vemf ac = 0
alter ipp ac = 1
alter ipn ac = 1
alter ipn acphase = 180
ac lin 1 2.44g 2.44g
let load_p = i(vlp)/v(tank_p)
let load_n = i(vln)/v(tank_n)
let cload_p_ff = imag(load_p)/(2*pi*f0)*1e15
let cload_n_ff = imag(load_n)/(2*pi*f0)*1e15
let gload_p_us = real(load_p)*1e6
let gload_n_us = real(load_n)*1e6
echo "cload_p_ff = $&cload_p_ff"
echo "cload_n_ff = $&cload_n_ff"
echo "gload_p_us = $&gload_p_us"
echo "gload_n_us = $&gload_n_us"

* hold stage 1 on, quiet and then driven
echo "inject: stage 1 on, -10 dBm from 5 ns to 35 ns"
alterparam qon=1
reset
tran 5p 35n
meas tran idle_p avg i(vlp) from=2n to=5n
meas tran idle_n avg i(vln) from=2n to=5n
meas tran idle_pin avg i(vpin) from=2n to=5n
let idd_ma = (idle_p + idle_n + idle_pin)*1e3
let iinj_ma = idle_p*1e3
echo "idd_ma = $&idd_ma"
echo "iinj_ma = $&iinj_ma"
meas tran swing_p max v(out1p) from=25n to=35n
meas tran trough_p min v(out1p) from=25n to=35n
meas tran supply avg v(vdd) from=25n to=35n
let tank_peak_v = swing_p - supply
let tank_trough_v = supply - trough_p
echo "tank_peak_v = $&tank_peak_v"
echo "tank_trough_v = $&tank_trough_v"

* find the largest terminal voltage on any device
let vmax_v = 0
let stress = vecmax(abs(v(ib) - v(xinj.rsrc)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMR ds"
end
let stress = vecmax(abs(v(ib) - v(xinj.rsrc)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMR gs"
end
let stress = vecmax(abs(v(xinj.gate)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMK ds"
end
let stress = vecmax(abs(v(bias_off)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMK gs"
end
let stress = vecmax(abs(v(bias_off) - v(xinj.gate)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMK gd"
end
let stress = vecmax(abs(v(ib)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMK2 ds"
end
let stress = vecmax(abs(v(bias_off)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMK2 gs"
end
let stress = vecmax(abs(v(bias_off) - v(ib)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMK2 gd"
end
let stress = vecmax(abs(v(xinj.pmid) - v(vdd_cell)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XPI1 ds"
end
let stress = vecmax(abs(v(bias_off) - v(vdd_cell)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XPI1 gs"
end
let stress = vecmax(abs(v(bias_off) - v(xinj.pmid)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XPI1 gd"
end
let stress = vecmax(abs(v(xinj.cgate) - v(xinj.pmid)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XPI2 ds"
end
let stress = vecmax(abs(v(bias_off) - v(xinj.pmid)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XPI2 gs"
end
let stress = vecmax(abs(v(bias_off) - v(xinj.cgate)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XPI2 gd"
end
let stress = vecmax(abs(v(xinj.cgate)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XNI ds"
end
let stress = vecmax(abs(v(bias_off)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XNI gs"
end
let stress = vecmax(abs(v(bias_off) - v(xinj.cgate)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XNI gd"
end
let stress = vecmax(abs(v(xinj.drain_i) - v(rf_in)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMI ds"
end
let stress = vecmax(abs(v(xinj.gate) - v(rf_in)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMI gs"
end
let stress = vecmax(abs(v(xinj.gate) - v(xinj.drain_i)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMI gd"
end
let stress = vecmax(abs(v(out1p) - v(xinj.drain_i)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMC ds"
end
let stress = vecmax(abs(v(xinj.cgate) - v(xinj.drain_i)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMC gs"
end
let stress = vecmax(abs(v(xinj.cgate) - v(out1p)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMC gd"
end
let stress = vecmax(abs(v(xinj.drain_d) - v(xinj.dsrc)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMDI ds"
end
let stress = vecmax(abs(v(xinj.gate) - v(xinj.dsrc)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMDI gs"
end
let stress = vecmax(abs(v(xinj.gate) - v(xinj.drain_d)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMDI gd"
end
let stress = vecmax(abs(v(out1n) - v(xinj.drain_d)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMDC ds"
end
let stress = vecmax(abs(v(xinj.cgate) - v(xinj.drain_d)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMDC gs"
end
let stress = vecmax(abs(v(xinj.cgate) - v(out1n)))
if stress > vmax_v
  let vmax_v = stress
  set worst = "XMDC gd"
end
echo "inject: largest stress on $worst"
let vds_input_v = vecmax(abs(v(xinj.drain_i) - v(rf_in)))
let vds_cascode_v = vecmax(abs(v(out1p) - v(xinj.drain_i)))
echo "vds_input_v = $&vds_input_v"
echo "vds_cascode_v = $&vds_cascode_v"
echo "vmax_v = $&vmax_v"

* measure the stage's own power-down leakage
echo "inject: power-down, bias_off high and ib off"
alterparam qon=0
alterparam wake=0
reset
tran 0.5n 200n
meas tran leak_p avg i(vlp) from=100n to=200n
meas tran leak_n avg i(vln) from=100n to=200n
meas tran leak_pin avg i(vpin) from=100n to=200n
let pd_na = (leak_p + leak_n + leak_pin)*1e9
echo "pd_na = $&pd_na"
.endc
