pq_inject with tank 1, input-referred noise at 2.44 GHz

.include $ROOT/trim/codes.spice

* tank codes
.param t1b0={tank1_code - 2*floor(tank1_code/2)}
.param t1b1={floor(tank1_code/2) - 2*floor(tank1_code/4)}
.param t1b2={floor(tank1_code/4)}
.param t2b0={tank2_code - 2*floor(tank2_code/2)}
.param t2b1={floor(tank2_code/2) - 2*floor(tank2_code/4)}
.param t2b2={floor(tank2_code/4)}

* supply
vsup vdd 0 {vdd}

* bias and controls
iib vdd ib 10u
iib1 vdd ib1 10u
iib2 vdd ib2 10u
vbias_off bias_off_drive 0 0
rbias_off bias_off_drive bias_off 1k
vq1 q1_drive 0 0
rq1 q1_drive q1 1k
vq2 q2_drive 0 0
rq2 q2_drive q2 1k
vt1c0 t1c0 0 {vdd*t1b0}
vt1c1 t1c1 0 {vdd*t1b1}
vt1c2 t1c2 0 {vdd*t1b2}
vt2c0 t2c0 0 {vdd*t2b0}
vt2c1 t2c1 0 {vdd*t2b1}
vt2c2 t2c2 0 {vdd*t2b2}

* 50 ohm source
vemf emf 0 dc 0 ac 1
rsrc emf rf_in 50

* input choke, Q 10
Lch rf_in ch 12n
Rch ch 0 18.4

* tank inductors, Q 10 at 2.44 GHz
Lt1p vdd t1p 3n
Rt1p t1p out1p 4.6
Lt1n vdd t1n 3n
Rt1n t1n out1n 4.6
Lt2p vdd t2p 3n
Rt2p t2p out2p 4.6
Lt2n vdd t2n 3n
Rt2n t2n out2n 4.6
Kp Lt1p Lt2p 0.013
Kn Lt1n Lt2n 0.013

* wire loads to the inductors and pad
Cw1p out1p 0 20f
Cw1n out1n 0 20f
Cw2p out2p 0 20f
Cw2n out2n 0 20f
Cwrf rf_in 0 50f

* injection stage and both oscillator stages, tails off
xinj vdd 0 rf_in out1p out1n ib bias_off pq_inject
xcore vdd 0 out1p out1n out2p out2n q1 q2 ib1 ib2 bias_off
+ t1c0 t1c1 t1c2 t2c0 t2c1 t2c2 pq_core

.options klu=0

.control
let kboltz = 1.380649e-23
let rsource = 50

* run .noise, keeping each device's part for the source's share
echo "inject_noise: .noise at 2.44 GHz, both tails off"
noise v(out1p,out1n) vemf lin 1 2.44g 2.44g 1
let gain = onoise_spectrum/inoise_spectrum
let source_in = onoise_rsrc/gain

* refer the excess noise to a 290 K source
let excess = inoise_spectrum^2 - source_in^2
let nf_db = 10*log10(1 + excess/(4*kboltz*290*rsource))
let vn_in_nv = inoise_spectrum*1e9
let source_nv = source_in*1e9
let gain_v_v = gain
echo "gain_v_v = $&gain_v_v"
echo "source_nv = $&source_nv"
echo "vn_in_nv = $&vn_in_nv"
echo "nf_db = $&nf_db"
.endc
