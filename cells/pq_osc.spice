* pq_osc quenched LC stage

.subckt pq_osc vdd vss outp outn q ib bias_off c0 c1 c2
+ wpair=4 lpair=0.15 nfpair=2 wtail=150 nftail=30 wswitch=20 nfswitch=4
+ lramp=100 wcramp=10 cfix=16.5

* cross-coupled pair
XMP outp outn src vss sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} nf={nfpair}
+ as={0.29*wpair/nfpair*(nfpair/2+1)} ad={0.29*wpair/2} ps={2*(wpair/nfpair+0.29)*(nfpair/2+1)} pd={(wpair/nfpair+0.29)*nfpair} $ a weak stage 1 grows slowly near critical, which narrows its noise bandwidth
XMN outn outp src vss sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} nf={nfpair}
+ as={0.29*wpair/nfpair*(nfpair/2+1)} ad={0.29*wpair/2} ps={2*(wpair/nfpair+0.29)*(nfpair/2+1)} pd={(wpair/nfpair+0.29)*nfpair} $ matched to XMP

* tail mirror and quench switch
XMD ib ib sd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 10 uA reference at about 0.2 V overdrive
XMSD sd vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ as=0.12 ad=0.12 ps=1.42 pd=1.42 $ copy of the quench switch at the mirror ratio, so the tail follows the mirror
XMT src ib mid vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.5 nf={nftail}
+ as={0.29*wtail/nftail*(nftail/2+1)} ad={0.29*wtail/2} ps={2*(wtail/nftail+0.29)*(nftail/2+1)} pd={(wtail/nftail+0.29)*nftail} $ L 0.5 for leakage
XMS mid ramp vss vss sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 nf={nfswitch}
+ as={0.29*wswitch/nfswitch*(nfswitch/2+1)} ad={0.29*wswitch/2} ps={2*(wswitch/nfswitch+0.29)*(nfswitch/2+1)} pd={(wswitch/nfswitch+0.29)*nfswitch} $ second off device below the tail in power-down
XCB ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the mirror gate against the switch kick
XMC ib bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+ as=0.15 ad=0.15 ps=1.58 pd=1.58 $ clamps the mirror in power-down

* quench ramp
XRR q ramp vss sky130_fd_pr__res_high_po w=0.35 l={lramp} $ with XCR sets how slowly the tail turns on
XCR ramp vss sky130_fd_pr__cap_mim_m3_1 w={wcramp} l={wcramp} $ ramp capacitor

* tank capacitor
XCF outp outn sky130_fd_pr__cap_mim_m3_1 w={cfix} l={cfix} $ centres code 3 on 2.44 GHz at tt

* bank plate bias
* Off plates sit at mid-rail, so the tank swing around vdd never puts much
* more than vdd across a bank device or forward-biases a plate junction.
XPM mtop bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 $ opens the divider in power-down, wide enough to drop little at ss and 1.62 V
XRM1 mtop plate_mid vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 42 k, divider draws about 20 uA
XRM2 plate_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=40 $ matches XRM1
XCM plate_mid vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ holds mid-rail against plate kicks

* tuning bank
Xb0 vdd vss outp outn c0 plate_mid pq_bank_unit wc=6.5 wl=6.29 ws=42 nfs=6 $ 2.4 % step near 2.44 GHz on the extracted core
Xb1 vdd vss outp outn c1 plate_mid pq_bank_unit wc=6.5 wl=11.89 ws=66 nfs=12 $ 2.06 steps, a little over binary against the 1/sqrt(C) bend
Xb2 vdd vss outp outn c2 plate_mid pq_bank_unit wc=10 wl=15.22 ws=120 nfs=20 $ 4.2 steps
.ends pq_osc

.subckt pq_bank_unit vdd vss outp outn on plate_mid wc=6 wl=6 ws=8 nfs=2
XCP outp a sky130_fd_pr__cap_mim_m3_1 w={wc} l={wl} $ unit in series with its twin
XCN outn b sky130_fd_pr__cap_mim_m3_1 w={wc} l={wl}
XMS a on b vss sky130_fd_pr__nfet_01v8 w={ws} l=0.15 nf={nfs}
+ as={0.29*ws/nfs*(nfs/2+1)} ad={0.29*ws/2} ps={2*(ws/nfs+0.29)*(nfs/2+1)} pd={(ws/nfs+0.29)*nfs} $ wide for an on-state Q above 30, though its off capacitance costs range
XMA a on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ as=0.12 ad=0.12 ps=1.42 pd=1.42 $ sets the plates to vss when on
XMB b on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ as=0.12 ad=0.12 ps=1.42 pd=1.42
XPA a on plate_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
+ as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull to mid-rail when off, long L keeps the plate loss low; low Vt so it still conducts from the lower mid-rail at ss and 1.62 V
XPB b on plate_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
+ as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends pq_bank_unit
