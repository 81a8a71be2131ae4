* pirquench sensitivity bench
.include $ROOT/benches/radio.spi

* carrier on or off from the start
.param pin=-70 carrier=0 periods=60
.param power_dbm={pin} carrier_on={carrier} measured_periods={periods}
.param emf={carrier_on*2*sqrt(100*pwr(10, (power_dbm-30)/10))}
brf carrier 0 v={emf*sin(2*3.14159265358979*2.44e9*time)}

.include $ROOT/build/noise/wave_long.spi
.include $ROOT/benches/noise_sources.spi

* measured periods after bias settling and three periods of run-in
* The stop lies 10 ns past the last measured period, so that its window
* ends inside the waveform.
.param measure_start=0.57u
.param tstop={measure_start + measured_periods*100n + 10n}

.save v(xdut.xanalog.det_raw) v(xdut.q1)
.include $ROOT/benches/step.spi
.tran {tstep_level} {tstop} 0 {tstep_level}

.control
set num_threads=1
run
rusage time
set wr_singlescale
set wr_vecnames
* refuse a run that outlasts its noise waveform
let run_end = time[length(time) - 1]
if run_end > noise_stop
  echo "sensitivity: error: the run ends at $&run_end s, after the noise waveform at $&noise_stop s"
else
  wrdata sensitivity.txt v(xdut.xanalog.det_raw) v(xdut.q1)
  echo "sensitivity: waveforms written"
end
.endc
.end
