* pq_delay stage-2 delay line
.subckt pq_delay vdd vss in out code0 code1 code2 code3 bias_off

* reference current (vdd - Vgs) / R
XPR1 ref_a bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ opens the reference in power-down
XPR2 ref_top bias_off ref_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ second of the stack, and copies the drop of the comparator's switch pair
XRR ref_top dg vss sky130_fd_pr__res_high_po w=0.35 l=260 $ about 260 kohm, 4 uA at tt; the same poly as stage 1's tail ramp
XMD dg dg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ diode, 16 um2 for matching with XMS
XMC dg bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clamps the mirror gate in power-down

* ramp sink
* The sink is steered to vdd, never switched off, from the trip to the next
* quench. A sink left to collapse to vss leaves saturation, and its channel
* charge kicks dg by about 70 mV when it restarts, which would take tens of
* ns to settle.
XMS tail dg vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 nf=1 as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 4.5 times the reference, 18 uA: a step of 0.6 ns at tt, fine enough for the narrow delay window
XMN1 ramp in run vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steers the sink onto the ramp while in is high
XMN3 run trip_b tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ and until the trip
XMN2 vdd in_b tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steers it to vdd while in is low
XMN4 vdd trip tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ and after the trip
XMR ramp trip dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ empties the ramp after the trip so the comparator draws no current
XMR2 dump in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lets go as soon as in falls, so XMP1 never fights it
XMP1 ramp in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ recharges the largest load within 2 ns

* binary-weighted loads
* The ramp falls from vdd to the diode voltage at 4.5 times (vdd - Vgs) / R,
* so t_d is near R C / 4.5 at any supply. An off bit leaves its bottom plate
* floating. After power-up or a long power-down the plate starts near vss, so
* the first ramp forward-biases the switch junction and runs long. The second
* ramp is settled.
XC1A ramp bot0 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 $ unit, 11.5 fF, about 0.6 ns at tt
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
XMI1 in_b in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ off in power-down, L for leakage
XMI2 in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives the steering pair and comparator switch within 0.1 ns

* replica comparator
* XMA with XRC is a scaled copy of XMD with XRR, so sense passes the diode
* voltage when the ramp does, at any supply.
XPC1 cmp_a bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ off in power-down
XPC2 cmp_top in_b cmp_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ load on only while the ramp runs
XRC cmp_top sense vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 60 kohm, settles sense in about 1 ns
XMA sense ramp vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=1 as=0.78 ad=0.78 ps=5.98 pd=5.98 $ trips within a few mV of dg at tt, short to keep its gate off the ramp
XMF sense trip_b cmp_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ positive feedback snaps sense once tripped

* trip detector
XMT1 trip_b sense vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ strong against XMT2, so it switches near the diode voltage; L for leakage
XMT2 trip_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-up
XMU1 trip trip_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clears trip at the end of the quench
XMU2 trip trip_b stack_u vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 as=0.73 ad=0.73 ps=5.58 pd=5.58 $ stacked pair, off in power-down
XMU3 stack_u trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 as=0.73 ad=0.73 ps=5.58 pd=5.58 $ second of the stack

* supply compensation
* The kit AND gate and buffer after the line are about 0.35 ns faster at 1.98 V
* than at 1.62 V in ss and -40 C, and about 0.1 ns in ff. comp charges toward vdd
* through XRT and det falls once XDP turns off, near vdd - |Vtp|, so this
* stage takes R C ln(vdd / |Vtp|), which grows with vdd and with the passives.
XRT trip comp vss sky130_fd_pr__res_high_po w=0.35 l=170 $ about 170 kohm, R C near 3.3 ns with XCT and XDP's gate, sized against the faster ramp's supply pull
XCT comp vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ about 10 fF
XDP det comp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ wide, so det holds until comp is within about |Vtp| of vdd
XDN det trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-down, off in power-down, L for leakage
XDF det out fb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ positive feedback finishes the edge
XDG fb trip vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ releases the feedback when trip clears

* output buffer
XMO1 out det vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ holds one and2 input low
XMO2 out det stack_o vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ stacked pair, off in power-down
XMO3 stack_o det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ second of the stack
.ends
