pq_delay testbench, stage-2 delay over all 16 codes at three supplies

* feed the supplies, with a sense source on the cell's own vdd
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsense vdd vdd_dut 0

* drive 40 ns quenches through a kit inverter, one every 60 ns
* The line settles within a few ns of the falling edge of q1, so a 20 ns gap
* gives the delays of the receiver's 60 ns gap (within 6 ps at the three
* corners) in less run time.
Vclk clk_src 0 pulse({vdd} 0 2n 0.2n 0.2n 40n 60n)
Rclk clk_src clk_in 50
Xclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* form q1 as the sequencer does, with run tied high, loaded by stage 1's tail switch
Xq1 clk vdd vss vss vdd vdd q1_gate sky130_fd_sc_hd__and2_1
Xq1_buffer q1_gate vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2
Cq1 q1 vss 100f

* count the code up by one per quench
* The first quench settles the line after its operating point and is not
* measured. Quench n + 1 measures code n. The code steps 36 ns into a quench,
* after the trip, while the ramp is held at vss, so an off bit's floating
* plate starts at the ramp's own level.
Vcount0 count0 0 pulse(0 1 98n 0.2n 0.2n 59.8n 120n)
Vcount1 count1 0 pulse(0 1 158n 0.2n 0.2n 119.8n 240n)
Vcount2 count2 0 pulse(0 1 278n 0.2n 0.2n 239.8n 480n)
Vcount3 count3 0 pulse(0 1 518n 0.2n 0.2n 479.8n 960n)
Bcode0 code0 0 v = v(vdd) * v(count0)
Bcode1 code1 0 v = v(vdd) * v(count1)
Bcode2 code2 0 v = v(vdd) * v(count2)
Bcode3 code3 0 v = v(vdd) * v(count3)

* place the delay line
Vbias_off bias_off 0 0
Xdut vdd_dut vss q1 q1_delayed code0 code1 code2 code3 bias_off pq_delay

* form q2 as the sequencer does, loaded by stage 2's tail switch
Xq2 q1_delayed q1_gate vss vss vdd vdd q2_gate sky130_fd_sc_hd__and2_1
Xq2_buffer q2_gate vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
Cq2 q2 vss 100f

.csparam corner_supply = {vdd}

.control
save v(q1) v(q2) v(q1_delayed) i(vsense)

* run the corner's own supply first, then the two ends of the range
* A corner that sits on an end of the range reuses its own run there.
let supplies = vector(3)
let supplies[0] = corner_supply
let supplies[1] = 1.62
let supplies[2] = 1.98
let delays = vector(48)
let edges = vector(64)

let index = 0
while index < 3
  let supply = supplies[index]
  if index > 0 & abs(supply - corner_supply) < 1e-3
    let code = 0
    while code < 16
      let delays[16 * index + code] = delays[code]
      let code = code + 1
    end
  else
    * set the supply and the clock, then run all 16 quenches
    alter vdd dc = supply
    alter @vclk[pulse] = [ $&supply 0 2n 0.2n 0.2n 40n 60n ]
    tran 0.05n 1010n
    let half = supply / 2

    let code = 0
    while code < 16
      let start = 62n + 60n * code
      let before = start - 2n

      * measure quench code + 1, tail to tail
      * A failed measure keeps the value given before it, so td starts at -1 and
      * a failure is written as such rather than as the last code's delay.
      let td = -1
      meas tran td trig v(q1) val=$&half td=$&before rise=1 targ v(q2) val=$&half td=$&start rise=1
      if td > 0 & td < 38n
        let delays[16 * index + code] = td * 1e9
      else
        let delays[16 * index + code] = -1
      end

      * record the falling edge, output levels and supply current at the corner's supply
      * The falling edge comes after the code has stepped. The current over the
      * receiver's 100 ns period adds 40 ns of the settled current at the end of the gap.
      if index = 0
        let tf = -1
        let out_high = -1
        let out_low = -1
        let idd_settled = -1
        let idd_60ns = -1
        let fall_from = start + 30n
        let high_from = start + 30n
        let high_to = start + 36n
        let low_from = start - 8n
        let low_to = start - 1n
        let gap_from = start - 6n
        let period_from = start - 19.6n
        let period_to = start + 40.4n
        meas tran tf trig v(q1) val=$&half td=$&fall_from fall=1 targ v(q1_delayed) val=$&half td=$&fall_from fall=1
        meas tran out_high max v(q1_delayed) from=$&high_from to=$&high_to
        meas tran out_low min v(q1_delayed) from=$&low_from to=$&low_to
        meas tran idd_settled avg i(vsense) from=$&gap_from to=$&low_to
        meas tran idd_60ns avg i(vsense) from=$&period_from to=$&period_to
        let edges[4 * code] = tf * 1e9
        let edges[4 * code + 1] = out_high
        let edges[4 * code + 2] = out_low
        let edges[4 * code + 3] = (0.6 * idd_60ns + 0.4 * idd_settled) * 1e6
      end
      let code = code + 1
    end
    echo "delay: 16 codes run at $&supply V"
    destroy all
  end
  let index = index + 1
end

* write the tables, marking a failed measure
echo "code,delay_ns,delay_1v62_ns,delay_1v98_ns" > delays.csv
echo "code,fall_ns,out_high_v,out_low_v,idd_ua" > delay_edges.csv
let code = 0
while code < 16
  set row = "$&code"
  foreach position 0 16 32
    let value = delays[$position + code]
    if value > 0
      set row = "$row,$&value"
    else
      set row = "$row,failed"
    end
  end
  echo "$row" >> delays.csv
  let tf_ns = edges[4 * code]
  let out_high = edges[4 * code + 1]
  let out_low = edges[4 * code + 2]
  let idd_ua = edges[4 * code + 3]
  echo "$&code,$&tf_ns,$&out_high,$&out_low,$&idd_ua" >> delay_edges.csv
  let code = code + 1
end
rusage time
.endc
.end
