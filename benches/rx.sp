* pirquench rx bench
.include $ROOT/benches/radio.spi

* carrier from the start
.param pin=-50
.param power_dbm={pin}
.param emf={2*sqrt(100*pwr(10, (power_dbm-30)/10))}
.param periods={quench_periods}
.param tstop={en_at + periods*100n}
brf carrier 0 v={emf*sin(2*3.14159265358979*2.44e9*time)}
rsource carrier rf_in 50

.save v(en) v(det_out) v(xdut.xanalog.det_raw) v(xdut.xanalog.out1p) v(xdut.xanalog.out1n) v(xdut.xanalog.out2p) v(xdut.xanalog.out2n) v(xdut.q1) i(vdd)
.include $ROOT/benches/step.spi
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata rx.txt v(en) v(det_out) v(xdut.xanalog.det_raw) v(xdut.xanalog.out1p)-v(xdut.xanalog.out1n) v(xdut.xanalog.out2p)-v(xdut.xanalog.out2n) v(xdut.q1) i(vdd)
echo "rx: waveforms written"
.endc
.end
