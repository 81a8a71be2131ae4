* pq_osc quenched LC stage

.subckt pq_osc vdd vss outp outn q ib bias_off c0 c1 c2
+ wpair=4 lpair=0.15 nfpair=2 wtail=150 nftail=30 wswitch=20 nfswitch=4
+ lramp=100 wcramp=10 cfix=16.5

* cross-coupled pair
XMP outp outn src vss sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} nf={nfpair}
+ as={0.29*wpair/nfpair*(nfpair/2+1)} ad={0.29*wpair/2} ps={2*(wpair/nfpair+0.29)*(nfpair/2+1)} pd={(wpair/nfpair+0.29)*nfpair} $ sets gm near 1.6x critical at full tail
XMN outn outp src vss sky130_fd_pr__nfet_01v8_lvt w={wpair} l={lpair} nf={nfpair}
+ as={0.29*wpair/nfpair*(nfpair/2+1)} ad={0.29*wpair/2} ps={2*(wpair/nfpair+0.29)*(nfpair/2+1)} pd={(wpair/nfpair+0.29)*nfpair} $ matched to XMP
Csrc src vss 5f $ wire load

* tail mirror and quench switch
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 10 uA reference at about 0.2 V overdrive
XMT src ib mid vss sky130_fd_pr__nfet_01v8 w={wtail} l=0.5 nf={nftail}
+ as={0.29*wtail/nftail*(nftail/2+1)} ad={0.29*wtail/2} ps={2*(wtail/nftail+0.29)*(nftail/2+1)} pd={(wtail/nftail+0.29)*nftail} $ tail current wtail/1 times ib, L 0.5 for leakage
XMS mid ramp vss vss sky130_fd_pr__nfet_01v8 w={wswitch} l=0.15 nf={nfswitch}
+ as={0.29*wswitch/nfswitch*(nfswitch/2+1)} ad={0.29*wswitch/2} ps={2*(wswitch/nfswitch+0.29)*(nfswitch/2+1)} pd={(wswitch/nfswitch+0.29)*nfswitch} $ under 40 mV drop at 2 mA
Cmid mid vss 5f $ wire load
XCB ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the mirror gate against the switch kick
XMC ib bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+ as=0.15 ad=0.15 ps=1.58 pd=1.58 $ clamps the mirror in power-down

* quench ramp
XRR q ramp vss sky130_fd_pr__res_high_po w=0.35 l={lramp} $ with XCR sets how slowly the tail turns on
XCR ramp vss sky130_fd_pr__cap_mim_m3_1 w={wcramp} l={wcramp} $ ramp capacitor
Cq q vss 2f $ wire load

* tank capacitor
XCF outp outn sky130_fd_pr__cap_mim_m3_1 w={cfix} l={cfix} $ about 1.1 pF a side with the bank at code 3
Cwp outp vss 10f $ wire load
Cwn outn vss 10f $ wire load

* tuning bank
Xb0 vdd vss outp outn c0 pq_bank_unit wc=5.4 wl=5.4 ws=8 nfs=2 $ about 2.7 % step near 2.44 GHz
Xb1 vdd vss outp outn c1 pq_bank_unit wc=5.4 wl=12.4 ws=16 nfs=4 $ 2.3 units, evens the steps against the binary bend
Xb2 vdd vss outp outn c2 pq_bank_unit wc=11.6 wl=11.6 ws=32 nfs=8 $ 4.6 units
.ends pq_osc

.subckt pq_bank_unit vdd vss outp outn on wc=6 wl=6 ws=8 nfs=2
XCP outp a sky130_fd_pr__cap_mim_m3_1 w={wc} l={wl} $ unit in series with its twin
XCN outn b sky130_fd_pr__cap_mim_m3_1 w={wc} l={wl}
XMS a on b vss sky130_fd_pr__nfet_01v8 w={ws} l=0.15 nf={nfs}
+ as={0.29*ws/nfs*(nfs/2+1)} ad={0.29*ws/2} ps={2*(ws/nfs+0.29)*(nfs/2+1)} pd={(ws/nfs+0.29)*nfs} $ keeps the unit Q above 50
XMA a on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ as=0.12 ad=0.12 ps=1.42 pd=1.42 $ sets the plates to vss when on
XMB b on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ as=0.12 ad=0.12 ps=1.42 pd=1.42
XPA a on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ as=0.12 ad=0.12 ps=1.42 pd=1.42 $ reverse-biases the off switch
XPB b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends pq_bank_unit
