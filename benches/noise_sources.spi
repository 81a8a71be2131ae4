* noise at regeneration start, from the noise bench
* The transient's devices are silent, so these two sources alone set the
* carrier-off level. Their steps are kept off the clock's 0.1 ns grid, because
* noise steps that land on the clock and enable breakpoints stop the transient
* with "timestep too small". Both share one step, so they add no breakpoints.
.include $ROOT/trim/noise.spice
vnoise carrier noisy trrandom(2 0.1937n 0.0113n {input_sigma} 0)
rsource noisy rf_in 50
vnoise2 tank2_drive 0 trrandom(2 0.1937n 0.0113n {tank2_sigma} 0)
gnoise2 xdut.xanalog.out2p xdut.xanalog.out2n tank2_drive 0 1m
