* noise at regeneration start, from the noise bench
* The transient's devices are silent, so these two sources alone set the
* carrier-off level. The waveforms come from build/noise, included by the
* bench, and set no breakpoints.
.include $ROOT/trim/noise.spice
xnoise carrier noisy tank2_drive 0 noise_wave
rsource noisy rf_in 50
gnoise2 xdut.xanalog.out2p xdut.xanalog.out2n tank2_drive 0 1m
