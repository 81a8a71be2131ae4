* pirquench core bench
.include $ROOT/cells/pq_analog.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include $ROOT/benches/reference.spi
xref vref ibias chip_reference
ven bias_en 0 {vdd}
vsettle settle 0 0
cslicer det_out 0 0.5p

* tails held on or off, a weak carrier to start from
.param on1=1 on2=1
vq1 q1 0 pwl(0 0 10n 0 10.2n {on1*vdd})
vq2 q2 0 pwl(0 0 10n 0 10.2n {on2*vdd})
brf carrier 0 v={2*sqrt(100*1e-9)*sin(2*3.14159265358979*2.44e9*time)}
rsource carrier rf_in 50

* trim codes
vt1c0 t1c0 0 {vdd*(floor(tank1_code/1)-2*floor(tank1_code/2))}
vt1c1 t1c1 0 {vdd*(floor(tank1_code/2)-2*floor(tank1_code/4))}
vt1c2 t1c2 0 {vdd*(floor(tank1_code/4)-2*floor(tank1_code/8))}
vt2c0 t2c0 0 {vdd*(floor(tank2_code/1)-2*floor(tank2_code/2))}
vt2c1 t2c1 0 {vdd*(floor(tank2_code/2)-2*floor(tank2_code/4))}
vt2c2 t2c2 0 {vdd*(floor(tank2_code/4)-2*floor(tank2_code/8))}
vdc0 dc0 0 0
vdc1 dc1 0 0
vdc2 dc2 0 0
vdc3 dc3 0 0
.include $ROOT/trim/codes.spice

* test currents for the loaded tank resistance
iac1 xana.out1p xana.out1n dc 0 ac 1
iac2 xana.out2p xana.out2n dc 0 ac 1

xana vdd 0 rf_in ibias bias_en q1 q2 q1d settle t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out pq_analog

.include $ROOT/benches/step.spi

.control
set num_threads=1

* loaded tank resistance with both tails off
alterparam on1=0
alterparam on2=0
reset
op
let idd_off = -i(vdd)
set idd_off = $&idd_off
ac lin 221 2.2g 2.75g
let z1 = mag(v(xana.out1p)-v(xana.out1n))
let z2 = mag(v(xana.out2p)-v(xana.out2n))
meas ac rp1_diff max z1
meas ac rp2_diff max z2
set rp1 = $&rp1_diff
set rp2 = $&rp2_diff

* each stage alone, then both, tails held on
foreach case 1 2 3
  if $case = 1
    alterparam on1=1
    alterparam on2=0
  end
  if $case = 2
    alterparam on1=0
    alterparam on2=1
  end
  if $case = 3
    alterparam on1=1
    alterparam on2=1
  end
  reset
  tran $&tstep 150n 0 $&tstep
  let d1 = v(xana.out1p)-v(xana.out1n)
  let d2 = v(xana.out2p)-v(xana.out2n)
  meas tran amp1 max d1 from=130n to=150n
  meas tran amp2 max d2 from=130n to=150n
  meas tran idd avg i(vdd) from=130n to=150n
  let tail = -idd - $idd_off
  if $case = 1
    set a1 = $&amp1
    set t1 = $&tail
  end
  if $case = 2
    set a2 = $&amp2
    set t2 = $&tail
  end
  if $case = 3
    set b1 = $&amp1
    set b2 = $&amp2
  end
end
let limit1 = 4/pi*$t1*$rp1/2
let limit2 = 4/pi*$t2*$rp2/2
let stage1_amp_mv = 1e3*$a1
let stage1_tail_ma = 1e3*$t1
let stage1_limit_mv = 1e3*limit1
let stage2_amp_mv = 1e3*$a2
let stage2_tail_ma = 1e3*$t2
let stage2_limit_mv = 1e3*limit2
let both_amp1_mv = 1e3*$b1
let both_amp2_mv = 1e3*$b2
echo "core: tails held on"
echo "rp1_ohm = $rp1"
echo "rp2_ohm = $rp2"
echo "stage1_amp_mv = $&stage1_amp_mv"
echo "stage1_tail_ma = $&stage1_tail_ma"
echo "stage1_limit_mv = $&stage1_limit_mv"
echo "stage2_amp_mv = $&stage2_amp_mv"
echo "stage2_tail_ma = $&stage2_tail_ma"
echo "stage2_limit_mv = $&stage2_limit_mv"
echo "both_amp1_mv = $&both_amp1_mv"
echo "both_amp2_mv = $&both_amp2_mv"
.endc
.end
