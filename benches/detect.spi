* pirquench detect harness
.include $ROOT/benches/radio.spi

* carrier: off until tswitch1, then -60 dBm, then -40 dBm from tswitch2, switched
* in the quench-off gap; each deck sets the two times
.param emf60={2*sqrt(100*1e-9)} emf40={2*sqrt(100*1e-7)}
brf carrier 0 v={(time < tswitch1 ? 0 : time < tswitch2 ? emf60 : emf40)*sin(2*3.14159265358979*2.44e9*time)}

.include $ROOT/build/noise/wave_short.spi
.include $ROOT/benches/noise_sources.spi

.save v(xdut.xanalog.det_raw) v(xdut.xanalog.out1p) v(xdut.xanalog.out1n) v(xdut.xanalog.out2p) v(xdut.xanalog.out2n) v(xdut.q1) i(vdd)
