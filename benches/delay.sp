pq_delay testbench, stage-2 delay over all 16 codes

* feed the supplies, with a sense source on the cell's own vdd
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsense vdd vdd_dut 0

* drive the quench clock through a kit inverter
Vclk clk_src 0 pulse({vdd} 0 20n 0.2n 0.2n 40n 100n)
Rclk clk_src clk_in 50
Xclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* form q1 with run tied high, loaded by stage 1's tail switch
Xq1 clk vdd vss vss vdd vdd q1 sky130_fd_sc_hd__and2_1
Cq1 q1 vss 100f

* bias and code the delay line
Ib vdd ib 10u
Vbias_off bias_off 0 0
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Xdut vdd_dut vss q1 q1_delayed code0 code1 code2 code3 ib bias_off pq_delay

* form q2, loaded by stage 2's tail switch
Xq2 q1 q1_delayed vss vss vdd vdd q2 sky130_fd_sc_hd__and2_1
Cq2 q2 vss 100f

.csparam supply = {vdd}

.control
save v(q1) v(q2) v(q1_delayed) i(vsense)
let half = supply / 2
echo "code,delay_ns" > delays.csv
echo "code,fall_ns,out_high_v,out_low_v,idd_ua" > delay_edges.csv

let code = 0
while code < 16
  * set the code pins
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alter vcode0 dc = bit0 * supply
  alter vcode1 dc = bit1 * supply
  alter vcode2 dc = bit2 * supply
  alter vcode3 dc = bit3 * supply
  tran 0.05n 200n

  * measure the second quench, tail to tail
  * A failed measure keeps the value given before it, so td starts at -1 and a
  * failure is written as such rather than as the last code's delay.
  let td = -1
  meas tran td trig v(q1) val=$&half rise=2 targ v(q2) val=$&half rise=2
  if td > 0
    let td_ns = td * 1e9
    echo "$&code,$&td_ns" >> delays.csv
  else
    echo "$&code,failed" >> delays.csv
  end

  * record the falling edge, output levels and supply current
  let tf = -1
  let out_high = -1
  let out_low = -1
  let idd = -1
  meas tran tf trig v(q1) val=$&half fall=2 targ v(q1_delayed) val=$&half fall=2
  meas tran out_high max v(q1_delayed) from=150n to=160n
  meas tran out_low min v(q1_delayed) from=180n to=200n
  meas tran idd avg i(vsense) from=100n to=200n
  let tf_ns = tf * 1e9
  let idd_ua = idd * 1e6
  echo "$&code,$&tf_ns,$&out_high,$&out_low,$&idd_ua" >> delay_edges.csv

  destroy all
  let code = code + 1
end
.endc
.end
