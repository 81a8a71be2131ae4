* pirquench detect bench, carrier off and -60 dBm only
.include $ROOT/benches/detect.spi
.tran 20p 1.48u 0 20p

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
