* pq_inject common-gate injection

.subckt pq_inject vdd vss rf_in tank_p tank_n ib bias_off

* gate bias replica
XMR ib ib rsrc vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.25
+ as=1.31 ad=1.31 ps=9.58 pd=9.58 $ 1/53 of XMI, 10 uA sets 0.6 mA at the input device's higher Vds
XRS rsrc vss vss sky130_fd_pr__res_high_po w=0.69 l=0.95 $ 0.97 k, copies the choke's DC drop at 1/53 of the current
XRG ib gate vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 k, isolates the replica from the RF gate
XCG gate vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, holds the common gate still against the source swing

* power-down clamps
XMK gate bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+ as=0.15 ad=0.15 ps=1.58 pd=1.58 $ L 0.5 for leakage
XCO bias_off vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, shunts the tank ripple that the clamps and pull-ups couple onto bias_off (20x less at 1.98 V)
XMK2 ib bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+ as=0.15 ad=0.15 ps=1.58 pd=1.58 $ L 0.5 for leakage

* cascode gate, high while running
XPI1 pmid bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 $ static load only, stacked for leakage
XPI2 cgate bias_off pmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 $ second off device in power-down
XNI cgate bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ as=0.15 ad=0.15 ps=1.58 pd=1.58 $ static load only
XCC cgate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, AC ground shared by both cascodes
XRL cgate vss vss sky130_fd_pr__res_high_po w=0.35 l=95 $ 100 k through the pull-ups holds cgate below vdd, so its tank ripple never lifts it over vdd
Cpm pmid vss 1f $ wire load

* input device and cascode
XMI drain_i gate rf_in vss sky130_fd_pr__nfet_01v8 w=240 l=0.25 nf=96
+ as=35.5 ad=34.8 ps=273.4 pd=267.8 $ near weak inversion for 70 ohm at 0.6 mA, L 0.25 to cut DIBL against the replica
XMC tank_p cgate drain_i vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20
+ as=8.0 ad=7.3 ps=61.4 pd=55.8 $ keeps XMI near 1 V Vds while tank 1 swings, 34 fF on the tank
Cdi drain_i vss 5f $ wire load
Crf rf_in vss 10f $ wire load to the pad

* matching dummy on the other tank side
XMDI drain_d gate dsrc vss sky130_fd_pr__nfet_01v8 w=240 l=0.25 nf=96
+ as=35.5 ad=34.8 ps=273.4 pd=267.8 $ same as XMI
XRD dsrc vss vss sky130_fd_pr__res_high_po w=30 l=0.4 $ 18 ohm, the choke's DC resistance
XMDC tank_n cgate drain_d vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20
+ as=8.0 ad=7.3 ps=61.4 pd=55.8 $ same as XMC
Cdd drain_d vss 5f $ wire load
Cds dsrc vss 10f $ wire load
.ends pq_inject
