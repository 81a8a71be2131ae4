* pirquench start-up margin bench
.include $ROOT/cells/pq_analog.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include $ROOT/benches/reference.spi
xref vref ibias chip_reference
ven bias_en 0 {vdd}
vsettle settle 0 0
rsource rf_in 0 50
cslicer det_out 0 0.5p

* tails held on or off
.param on1=0 on2=0
vq1 q1 0 {on1*vdd}
vq2 q2 0 {on2*vdd}

* trim codes
.include $ROOT/benches/code_pins.spi

* differential test currents
.param drive1=0 drive2=0
iac1 xana.out1p xana.out1n dc 0 ac {drive1}
iac2 xana.out2p xana.out2n dc 0 ac {drive2}

xana vdd 0 rf_in ibias bias_en q1 q2 q1d settle t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out pq_analog

.control
set num_threads=1
option klu=0

* The pair sits at its balanced operating point, which is where regeneration
* starts. The margin is the negative conductance of the pair over the loaded
* tank conductance, both read at the tank's own zero-phase frequency.

* supply current with both tails off
alterparam on1=0
alterparam on2=0
reset
op
let idd_off = -i(vdd)
set idd_off = $&idd_off

foreach case 0 1 2 3
  if $case < 2
    alterparam drive1=1
    alterparam drive2=0
    alterparam on1=$case
    alterparam on2=0
  else
    alterparam drive1=0
    alterparam drive2=1
    alterparam on1=0
    alterparam on2=0
  end
  if $case = 3
    alterparam on2=1
  end
  reset
  op
  let tail = -i(vdd) - $idd_off
  set tail_$case = $&tail
  ac lin 441 2.0g 2.9g
  if $case < 2
    let y = 1/(v(xana.out1n)-v(xana.out1p))
  else
    let y = 1/(v(xana.out2n)-v(xana.out2p))
  end
  let yr = real(y)
  let yi = imag(y)
  meas ac f0 when yi=0 cross=1
  meas ac g0 find yr at=f0
  set g_$case = $&g0
  set f_$case = $&f0
end

* margins and tail currents
let margin1 = 1 - $g_1/$g_0
let margin2 = 1 - $g_3/$g_2
let tail1_ma = 1e3*$tail_1
let tail2_ma = 1e3*$tail_3
let rp1_ohm = 1/$g_0
let rp2_ohm = 1/$g_2
let f1_ghz = 1e-9*$f_0
let f2_ghz = 1e-9*$f_2
echo "startup: balanced pair, each stage alone with its tail fully on"
echo "margin1 = $&margin1"
echo "margin2 = $&margin2"
echo "tail1_ma = $&tail1_ma"
echo "tail2_ma = $&tail2_ma"
echo "rp1_ohm = $&rp1_ohm"
echo "rp2_ohm = $&rp2_ohm"
echo "f1_ghz = $&f1_ghz"
echo "f2_ghz = $&f2_ghz"
.endc
.end
