pq_detector envelope, settling and power-down bench

.param amp_mv=0 wake=0 probe=0

* supply and pin ammeter
vsup vdd 0 {vdd}
vpin vdd vdd_cell 0

* bias and controls
* Draw the 10 uA bias through the pin ammeter because pq_bias takes it from the same vdd.
iib vdd_cell ib pwl(0 {10u*(1-wake)} 100n {10u*(1-wake)} 110n 10u)
vbias_off bias_off_drive 0 pwl(0 {vdd*wake} 100n {vdd*wake} 101n 0)
rbias_off bias_off_drive bias_off 1k
vsettle settle_drive 0 pwl(0 0 100n 0 101n {vdd*wake} 250n {vdd*wake} 251n 0)
rsettle settle_drive settle 1k

* stage-2 burst, 25 ns per period
venv env 0 pulse(0 1 10n 2n 2n 23n 100n)
bpos src_p 0 v = {vdd} + {amp_mv*1e-3}*v(env)*sin(2*pi*2.44e9*time)
bneg src_n 0 v = {vdd} - {amp_mv*1e-3}*v(env)*sin(2*pi*2.44e9*time)
vac_p src_p feed_p dc 0 ac {1-probe}
vac_n src_n feed_n dc 0 ac {1-probe} 180
rsrc_p feed_p inp 100
rsrc_n feed_n inn 100

* detector and slicer load
xdet vdd_cell 0 inp inn det_raw det_out ib bias_off settle pq_detector
cslicer det_out 0 0.5p

* filter probe, ac only
iprobe 0 det_raw dc 0 ac {probe}

.control
save v(det_raw) v(det_out) v(inp) v(inn) v(env) i(vpin) i(vac_p) i(vac_n)
* Run 20 periods, about four filter time constants at ss, so det_out reads 1 to 2 % short of settled.
let periods = 20
let tstop = periods*100n

* measure input admittance
echo "detector: input admittance at 2.44 GHz"
ac lin 1 2.44g 2.44g
let admittance = i(vac_p)/v(inp)
let cin_ff = imag(admittance)/(2*pi*2.44e9)*1e15
let gin_us = real(admittance)*1e6
echo "cin_ff = $&cin_ff"
echo "gin_us = $&gin_us"

* find the filter corner
echo "detector: filter corner"
alterparam probe=1
reset
ac dec 50 10k 100meg
let filter = mag(v(det_out)/v(det_raw))
meas ac corner when filter=0.70711 fall=1
let tau_ns = 1e9/(2*pi*corner)
echo "tau_ns = $&tau_ns"
alterparam probe=0

* power down, enable, settle
echo "detector: power-down, then enable at 100 ns with settle high to 250 ns"
alterparam wake=1
reset
tran 0.5n 1.2u
meas tran pd_current avg i(vpin) from=20n to=90n
meas tran pd_out find v(det_out) at=90n
meas tran idle_raw avg v(det_raw) from=1.1u to=1.2u
meas tran idle_current avg i(vpin) from=1.1u to=1.2u
meas tran out_before find v(det_out) at=249n
meas tran out_after find v(det_out) at=260n
meas tran out_late find v(det_out) at=300n
let pd_ua = pd_current*1e6
let idle_v = idle_raw
let idd_ua = idle_current*1e6
let pd_step_mv = (pd_out - idle_raw)*1e3
let kick_mv = (out_after - out_before)*1e3
let settle_offset_mv = (out_late - idle_raw)*1e3
echo "pd_ua = $&pd_ua"
echo "idle_v = $&idle_v"
echo "idd_ua = $&idd_ua"
echo "pd_step_mv = $&pd_step_mv"
echo "kick_mv = $&kick_mv"
echo "settle_offset_mv = $&settle_offset_mv"
set base_raw = $&idle_raw

* sweep the burst amplitude
alterparam wake=0
foreach level 100 200 300 400 500
  echo "detector: bursts of {$level} mV a side, $&periods periods"
  alterparam amp_mv=$level
  reset
  tran 10p $&tstop 0 20p
  let last = tstop - 100n
  let five = tstop - 500n
  let flat_start = last + 14n
  let flat_end = last + 34n
  let ripple_start = last + 30n
  let ripple_end = last + 32n
  let gap_end = last + 9n
  let power_end = flat_start + 48/2.44e9
  let edge = last + 5n
  meas tran raw_burst avg v(det_raw) from=$&flat_start to=$&flat_end
  let target = 0.1*$base_raw + 0.9*raw_burst
  meas tran charge trig v(env) val=0.5 td=$&edge rise=1 targ v(det_raw) val=$&target td=$&edge rise=1
  let drive = (v(inp) - v(inn))*(i(vac_p) - i(vac_n))/4
  meas tran input_power avg drive from=$&flat_start to=$&power_end
  meas tran raw_mean avg v(det_raw) from=$&five to=$&tstop
  meas tran raw_high max v(det_raw) from=$&ripple_start to=$&ripple_end
  meas tran raw_low min v(det_raw) from=$&ripple_start to=$&ripple_end
  meas tran raw_gap find v(det_raw) at=$&gap_end
  meas tran out_mean avg v(det_out) from=$&last to=$&tstop
  meas tran out_high max v(det_out) from=$&last to=$&tstop
  meas tran out_low min v(det_out) from=$&last to=$&tstop
  meas tran burst_current avg i(vpin) from=$&five to=$&tstop
  let rise = (raw_mean - $base_raw)*1e3
  let burst = (raw_burst - $base_raw)*1e3
  let ripple = (raw_high - raw_low)*1e3
  let residue = (raw_gap - $base_raw)*1e3
  let out = (out_mean - $base_raw)*1e3
  let out_ripple = (out_high - out_low)*1e3
  let current = burst_current*1e6
  let charge_ns = charge*1e9
  let gin = 2*input_power/($level*1e-3)^2*1e6
  echo "rise_{$level}mv_mv = $&rise"
  echo "burst_{$level}mv_mv = $&burst"
  echo "out_{$level}mv_mv = $&out"
  echo "ripple_{$level}mv_mv = $&ripple"
  echo "out_ripple_{$level}mv_mv = $&out_ripple"
  echo "residue_{$level}mv_mv = $&residue"
  echo "idd_{$level}mv_ua = $&current"
  echo "charge_{$level}mv_ns = $&charge_ns"
  echo "gin_{$level}mv_us = $&gin"
end
.endc

.end
