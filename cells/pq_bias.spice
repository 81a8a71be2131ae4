* pq_bias reference distribution

.subckt pq_bias vdd vss ibias bias_en bias_off ib_inj ib_t1 ib_t2 ib_det

* power-down level
XPI bias_off bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives six clamp gates
XNI bias_off bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+ as=0.15 ad=0.15 ps=1.58 pd=1.58 $ L 0.5, the only off device across the supply in power-down
Cbo bias_off vss 10f $ wire load across the macro

* reference diode
XMR ibias ibias rsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58 $ takes the 10 uA reference while running
XSR rsrc bias_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
+ as=2.32 ad=2.32 ps=16.58 pd=16.58 $ opens the pin in power-down, L 0.5 for leakage, 2 to 3 mV drop at 10 uA
XMN nsw ibias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1:1 copy into the pfet diode
XSN nsrc bias_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
+ as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as XSR, so its drop cancels in the copy
XMS pg bias_en nsw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 $ stacked with XSN, two off devices below XPC in power-down

* pfet diode and its clamp
XPD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 10 uA at about 0.2 V overdrive
XPC pg bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
+ as=0.15 ad=0.15 ps=1.58 pd=1.58 $ holds the mirror off in power-down
XCP pg vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ steadies the gate against the tail edges
Cpg pg vss 20f $ wire load across the macro

* 10 uA outputs
XP1 ib_inj pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as XPD
XP2 ib_t1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XP3 ib_t2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
XP4 ib_det pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends pq_bias
