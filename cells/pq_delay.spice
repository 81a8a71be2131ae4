* pq_delay stage-2 delay line
.subckt pq_delay vdd vss in out code0 code1 code2 code3 ib bias_off

* bias mirror
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA diode, 32 um2 for matching, L kept at 4 so the gate recovers from the switching kick within a few ns
XMC ib bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clamps the mirror gate in power-down

* starved stage
XMP1 ramp in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ recharges the ramp within 2 ns, small to keep its leakage and Miller kick off the ramp
XMN1 ramp in tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ switch, drops little of the starving source's headroom
XMS tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA starving source, drawn like the diode

* fixed load
XC0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ sets code 0 near 5 ns

* binary-weighted loads
* An off bit leaves its bottom plate floating. After power-up or a long power-down
* the plate starts near vss, so the first ramp forward-biases the switch junction
* and runs long (12.7 ns at code 0, typical). The second ramp is settled.
XC1A ramp bot0 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit step, 1.0 to 1.2 ns at 10 uA
XS0 bot0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ Ron times one unit well under 0.1 ns
XC2A ramp bot1 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XC2B ramp bot1 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XS1 bot1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ scaled with the weight
XC4A ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XC4B ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XC4C ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XC4D ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XS2 bot2 code2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ scaled with the weight
XC8A ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XC8B ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XC8C ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XC8D ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XC8E ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XC8F ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XC8G ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XC8H ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit
XS3 bot3 code3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ scaled with the weight

* input inverter
XMI1 in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ off in power-down, L for leakage
XMI2 in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ enables the comparator load within 0.2 ns

* ramp comparator
XMA1 sense ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ trips near Vtn at the load current, so the swing tracks vdd - Vtn like the MIM corner
XMA2 load in_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ load on only while the ramp runs
XMA3 sense bias_off load vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ 3.6 to 9 uA load over the corners, second off device in power-down
XMR sense in_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clears the comparator at once on the falling edge
XMF sense mid load vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ positive feedback snaps the slow trip

* output buffer
XMB1 mid sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ off in power-down, L for leakage
XMB2 mid sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ sharpens the edge
XMO1 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 as=0.19 ad=0.19 ps=1.88 pd=1.88 $ drives one and2 input with a full-swing edge
XMO2 out mid stack_o vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 as=0.38 ad=0.38 ps=2.88 pd=2.88 $ stacked pair, off in power-down
XMO3 stack_o mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 as=0.38 ad=0.38 ps=2.88 pd=2.88 $ second of the stack
.ends
