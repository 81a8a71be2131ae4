* pirquench model blocks: detector law on a stepped burst
* The control section is written by pirquench/model_bench.py.

* supply, bias and controls
vsup vdd 0 {vdd}
iib vdd ib 10u
vbias_off bias_off 0 0
vsettle settle 0 0

* stage-2 nodes around vdd, amplitude a side in steps
bpos src_p 0 v = {vdd} + v(amp)*sin(2*pi*2.44e9*time)
bneg src_n 0 v = {vdd} - v(amp)*sin(2*pi*2.44e9*time)
rsrc_p src_p inp 100
rsrc_n src_n inn 100

xdet vdd 0 inp inn det_raw det_out ib bias_off settle pq_detector
cslicer det_out 0 0.5p

* filter probe, ac only
iprobe 0 det_raw dc 0 ac 1
