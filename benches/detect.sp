* pirquench detect bench
.include $ROOT/benches/radio.spi

* carrier: off, then -60 dBm, then -40 dBm, switched in the quench-off gap
.param tswitch1=1.17u tswitch2=1.77u tstop=2.4u
.param emf60={2*sqrt(100*1e-9)} emf40={2*sqrt(100*1e-7)}
brf carrier 0 v={(time < tswitch1 ? 0 : time < tswitch2 ? emf60 : emf40)*sin(2*3.14159265358979*2.44e9*time)}

* input noise, all device noise referred to the source
* The transient's devices are silent, so this source alone sets the carrier-off level.
* The step is kept off the clock's 0.1 ns grid, because noise steps that land on
* the clock and enable breakpoints stop the transient with "timestep too small".
* Sigma comes from the inject_noise bench's input noise at each corner.
.param noise_sigma={corner_index == 0 ? 223.2u : corner_index == 1 ? 183.7u : 272.7u}
vnoise carrier noisy trrandom(2 0.1937n 0.0113n {noise_sigma} 0)
rsource noisy rf_in 50

.save v(xdut.xanalog.det_raw) v(xdut.xanalog.out1p) v(xdut.xanalog.out1n) v(xdut.xanalog.out2p) v(xdut.xanalog.out2n) v(xdut.q1) i(vdd)
.tran 20p {tstop} 0 20p

.control
set num_threads=1
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata detect.txt v(xdut.xanalog.det_raw) v(xdut.xanalog.out1p)-v(xdut.xanalog.out1n) v(xdut.xanalog.out2p)-v(xdut.xanalog.out2n) v(xdut.q1)
echo "detect: waveforms written"
.endc
.end
