* pirquench detect bench, carrier off and -60 dBm only
.param tswitch1=0.97u tswitch2=1.47u
.include $ROOT/benches/detect.spi
.include $ROOT/benches/step.spi
.tran {tstep_level} 1.48u 0 {tstep_level}

.control
set num_threads=1
run
rusage time
set wr_singlescale
set wr_vecnames
* refuse a run that outlasts its noise waveform
let run_end = time[length(time) - 1]
if run_end > noise_stop
  echo "detect: error: the run ends at $&run_end s, after the noise waveform at $&noise_stop s"
else
  wrdata detect.txt v(xdut.xanalog.det_raw) v(xdut.xanalog.out1p)-v(xdut.xanalog.out1n) v(xdut.xanalog.out2p)-v(xdut.xanalog.out2n) v(xdut.q1)
  echo "detect: waveforms written"
end
.endc
.end
