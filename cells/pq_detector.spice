* pq_detector
.subckt pq_detector vdd vss inp inn det_raw det_out ib bias_off settle

* bias mirror
XM3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 10 uA diode, long L for matching and leakage
XM4 det_raw ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ 20 uA sink at 2x, the off device of the follower path in power-down
XM5 ib bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clamp, minimum size, no current in either state

* peak followers
XM1 vdd inp det_raw vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16 $ low Vt for headroom at the crest, wide for a short refill at each crest, 13 fF gate load
XM2 vdd inn det_raw vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16 $ matches XM1

* hold capacitor
XC1 det_raw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 20 uA droops 3 mV between crests and drains 0.4 V in 20 ns

* low-pass filter
XR1 det_raw mid1 vss sky130_fd_pr__res_high_po w=0.35 l=56.5 $ one third of 170 kohm
XR2 mid1 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=56.5 $ one third of 170 kohm
XR3 mid2 det_out vss sky130_fd_pr__res_high_po w=0.35 l=56.5 $ one third of 170 kohm
XC2 det_out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, tau 398 ns together with the 0.5 pF slicer

* settle switch
XM6 det_raw settle det_out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low Vt, det_raw sits only 0.7 V below vdd at ss
XM7 det_raw settle_b det_out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ minimum L of the lvt pfet, settles det_out within 2 mV in 150 ns at ss
XM8 settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inverter, drives only XM7
XM9 settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ inverter, L of 0.5 for power-down leakage
.ends
