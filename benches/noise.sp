* pirquench noise at regeneration start
.include $ROOT/cells/pq_analog.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include $ROOT/benches/reference.spi
xref vref ibias chip_reference
ven bias_en 0 {vdd}
vsettle settle 0 0
cslicer det_out 0 0.5p

* tails held on or off
.param on1=0 on2=0
vq1 q1 0 {on1*vdd}
vq2 q2 0 {on2*vdd}

* 50 ohm source and a differential test current into tank 2
.param emf_ac=0 drive1=0 drive2=0
vemf emf 0 dc 0 ac {emf_ac}
rsource emf rf_in 50
iac1 xana.out1n xana.out1p dc 0 ac {drive1}
iac2 xana.out2n xana.out2p dc 0 ac {drive2}

* trim codes
.include $ROOT/benches/code_pins.spi

xana vdd 0 rf_in ibias bias_en q1 q2 q1d settle t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out pq_analog

.options klu=0

.control
set num_threads=1

* Each stage is read with its tail off and fully on. The post script takes
* the pair's share of the noise down to the critical tail current, where
* regeneration starts, by the start-up margin read here.
foreach case 0 1 2 3
  if $case = 0
    alterparam on1=0
    alterparam on2=0
  end
  if $case = 1
    alterparam on1=1
    alterparam on2=0
  end
  if $case = 2
    alterparam on1=0
    alterparam on2=0
  end
  if $case = 3
    alterparam on1=0
    alterparam on2=1
  end

  * input-referred noise of stage 1, or tank-2 current noise of stage 2
  if $case < 2
    alterparam emf_ac=1
    alterparam drive1=0
    alterparam drive2=0
  else
    alterparam emf_ac=0
    alterparam drive1=0
    alterparam drive2=1
  end
  reset
  if $case < 2
    noise v(xana.out1p,xana.out1n) vemf lin 1 2.44g 2.44g 1
  else
    noise v(xana.out2p,xana.out2n) iac2 lin 1 2.44g 2.44g 1
  end
  let density = inoise_spectrum
  set density_$case = $&density

  * tank admittance at its zero-phase frequency
  if $case < 2
    alterparam emf_ac=0
    alterparam drive1=1
    alterparam drive2=0
    reset
  end
  ac lin 441 2.0g 2.9g
  if $case < 2
    let y = 1/(v(xana.out1p)-v(xana.out1n))
  else
    let y = 1/(v(xana.out2p)-v(xana.out2n))
  end
  let yr = real(y)
  let yi = imag(y)
  meas ac f0 when yi=0 cross=1
  meas ac g0 find yr at=f0
  set g_$case = $&g0
end

let margin1 = 1 - $g_1/$g_0
let margin2 = 1 - $g_3/$g_2
let input_off_nv = 1e9*$density_0
let input_on_nv = 1e9*$density_1
let tank2_off_pa = 1e12*$density_2
let tank2_on_pa = 1e12*$density_3
echo "noise: .noise at 2.44 GHz, balanced pairs"
echo "input_off_nv = $&input_off_nv"
echo "input_on_nv = $&input_on_nv"
echo "margin1 = $&margin1"
echo "tank2_off_pa = $&tank2_off_pa"
echo "tank2_on_pa = $&tank2_on_pa"
echo "margin2 = $&margin2"
.endc
.end
