* pirquench tuning bank bench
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

* tails held on or off, both banks at one code
.param on=0 code=0 drive=0
vq1 q1 0 pwl(0 0 10n 0 10.2n {on*vdd})
vq2 q2 0 pwl(0 0 10n 0 10.2n {on*vdd})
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

* differential test current into tank 2
iac2 xana.out2n xana.out2p dc 0 ac {drive}

xana vdd 0 rf_in ibias bias_en q1 q2 q1d settle t1c0 t1c1 t1c2 t2c0 t2c1 t2c2
+ dc0 dc1 dc2 dc3 det_out pq_analog

.include $ROOT/benches/step.spi

.control
set num_threads=1
option klu=0

* tank 2 admittance at 2.44 GHz for code 0 and each single unit
* A unit's Q is the susceptance it adds over the conductance it adds.
alterparam on=0
alterparam drive=1
foreach code 0 1 2 4
  alterparam code=$code
  reset
  ac lin 3 2.43g 2.45g
  let y = 1/(v(xana.out2p)-v(xana.out2n))
  let yr = real(y[1])
  let yi = imag(y[1])
  set g_$code = $&yr
  set b_$code = $&yi
end
let q = ($b_1 - $b_0)/($g_1 - $g_0)
set q_unit1 = $&q
let q = ($b_2 - $b_0)/($g_2 - $g_0)
set q_unit2 = $&q
let q = ($b_4 - $b_0)/($g_4 - $g_0)
set q_unit4 = $&q

* largest voltage between any two terminals of a bank device, tails held on
* The plates must also stay between vss and vdd, where no junction conducts.
alterparam drive=0
alterparam on=1
set worst = 0
set plate_low = 10
set plate_high = -10
foreach code 0 7
  alterparam code=$code
  reset
  tran $&tstep 110n 80n $&tstep
  foreach stage 1 2
    foreach unit 0 1 2
      let va = v(xana.xcore.x{$stage}_xb{$unit}_a)
      let vb = v(xana.xcore.x{$stage}_xb{$unit}_b)
      let vg = v(t{$stage}c{$unit})
      let vm = v(xana.xcore.x{$stage}_plate_mid)
      let vs = v(vdd)
      foreach pair va-vg vb-vg va-vb va vb va-vm vb-vm vs-va vs-vb vm-vg
        let spread = vecmax(abs($pair))
        if spread > $worst
          set worst = $&spread
        end
      end
      foreach plate va vb
        let edge = vecmin($plate)
        if edge < $plate_low
          set plate_low = $&edge
        end
        let edge = vecmax($plate) - vecmax(vs)
        if edge > $plate_high
          set plate_high = $&edge
        end
      end
    end
  end
end
echo "bank: stage 2 bank at 2.44 GHz, both stages at full swing for the stress, extracted core node names"
echo "q_unit1 = $q_unit1"
echo "q_unit2 = $q_unit2"
echo "q_unit4 = $q_unit4"
echo "bank_vmax = $worst"
echo "plate_min_v = $plate_low"
echo "plate_over_vdd_v = $plate_high"
.endc
.end
