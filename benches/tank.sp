* pirquench tank bench
.include $ROOT/cells/pq_analog.spice

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include $ROOT/benches/reference.spi
xref vref ibias chip_reference

* tail gates set by the control block below
ven bias_en 0 {vdd}
vq1 q1 0 0
vq2 q2 0 0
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

.csparam supply = {vdd}

.control
set num_threads=1
option klu=0
set wr_singlescale
set wr_vecnames

* Each tank is read with its pair at the critical tail current, where
* regeneration starts, because the pair's capacitance moves with its bias.
* The quench gate is bisected until the tank's net conductance at its
* zero-phase frequency just stays positive. The other tank is present with
* its tail off.
foreach code 0 1 2 3 4 5 6 7
  alterparam code=$code
  foreach tank 1 2
    if $tank = 1
      alterparam drive1=1
      alterparam drive2=0
    else
      alterparam drive1=0
      alterparam drive2=1
    end
    reset
    set low = 0.3
    set high = $&supply
    foreach round 1 2 3 4 5 6 7 8 9 10 11 12
      let gate = ($low + $high)/2
      if $tank = 1
        alter vq1 dc = gate
        alter vq2 dc = 0
      else
        alter vq1 dc = 0
        alter vq2 dc = gate
      end
      op
      ac lin 181 1.9g 3.0g
      if $tank = 1
        let y = 1/(v(xana.out1n)-v(xana.out1p))
      else
        let y = 1/(v(xana.out2n)-v(xana.out2p))
      end
      let yr = real(y)
      let yi = imag(y)
      meas ac f0 when yi=0 cross=1
      meas ac g0 find yr at=f0
      if g0 > 0
        set low = $&gate
      else
        set high = $&gate
      end
    end
    if $tank = 1
      alter vq1 dc = $low
    else
      alter vq2 dc = $low
    end
    op
    ac lin 551 1.9g 3.0g
    if $tank = 1
      wrdata tank1_code_$code mag(v(xana.out1p)-v(xana.out1n))
    else
      wrdata tank2_code_$code mag(v(xana.out2p)-v(xana.out2n))
    end
    echo "tank: code $code tank $tank, critical quench gate $low V"
  end
end
echo "tank: impedance curves written"
.endc
.end
