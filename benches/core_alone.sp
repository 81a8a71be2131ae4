* pq_core alone, tails held on
.include $ROOT/cells/pq_core.spice
.include $ROOT/benches/reference.spi

* supplies and the 10 uA references
vdd vdd 0 {vdd}
vref vref 0 {vdd}
xref1 vref ib1 chip_reference
xref2 vref ib2 chip_reference
vbias_off bias_off 0 0

* tank inductors, Q 10 at 2.44 GHz
Lt1p vdd t1p 3n
Rt1p t1p out1p 4.6
Lt1n vdd t1n 3n
Rt1n t1n out1n 4.6
Lt2p vdd t2p 3n
Rt2p t2p out2p 4.6
Lt2n vdd t2n 3n
Rt2n t2n out2n 4.6

* inter-stage transformer
Kp Lt1p Lt2p 0.013
Kn Lt1n Lt2n 0.013

* tails on after 10 ns
vq1 q1 0 pwl(0 0 10n 0 10.2n {vdd})
vq2 q2 0 pwl(0 0 10n 0 10.2n {vdd})

* A short differential kick starts each symmetric tank.
ikick1 out1p out1n pulse(0 50u 11n 0.1n 0.1n 0.5n 1)
ikick2 out2p out2n pulse(0 50u 11n 0.1n 0.1n 0.5n 1)

* trim codes
.include $ROOT/trim/codes.spice
vt1c0 t1c0 0 {vdd*(floor(tank1_code/1)-2*floor(tank1_code/2))}
vt1c1 t1c1 0 {vdd*(floor(tank1_code/2)-2*floor(tank1_code/4))}
vt1c2 t1c2 0 {vdd*(floor(tank1_code/4)-2*floor(tank1_code/8))}
vt2c0 t2c0 0 {vdd*(floor(tank2_code/1)-2*floor(tank2_code/2))}
vt2c1 t2c1 0 {vdd*(floor(tank2_code/2)-2*floor(tank2_code/4))}
vt2c2 t2c2 0 {vdd*(floor(tank2_code/4)-2*floor(tank2_code/8))}

xcore vdd 0 out1p out1n out2p out2n q1 q2 ib1 ib2 bias_off
+ t1c0 t1c1 t1c2 t2c0 t2c1 t2c2 pq_core

.include $ROOT/benches/step.spi

.control
set num_threads=1
save out1p out1n out2p out2n vdd#branch
tran $&tstep 150n 0 $&tstep
let d1 = v(out1p)-v(out1n)
let d2 = v(out2p)-v(out2n)
meas tran amp1 max d1 from=130n to=150n
meas tran amp2 max d2 from=130n to=150n
meas tran idd avg i(vdd) from=130n to=150n
let stage1_amp_mv = 1e3*amp1
let stage2_amp_mv = 1e3*amp2
let swing_min_mv = 1e3*min(amp1, amp2)
let core_current_ma = -1e3*idd
echo "core alone: both tails held on"
echo "stage1_amp_mv = $&stage1_amp_mv"
echo "stage2_amp_mv = $&stage2_amp_mv"
echo "swing_min_mv = $&swing_min_mv"
echo "core_current_ma = $&core_current_ma"
.endc
.end
