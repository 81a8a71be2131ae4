* largest time steps of transients with an oscillating tank
* Trapezoidal integration lowers a tank's frequency by about (w h)^2 / 12, 0.8 %
* at 20 ps. Halving 8 ps moves the tank benches' figures and the rx bench's
* wake-up and power by well under a tenth of their margins.
.param tstep=8p
.csparam tstep={tstep}

* det_raw's period means with the carrier locked to the quench clock need a
* finer step: halving 8 ps moved them by up to 0.66 mV, halving 4 ps by up to
* 0.15 mV (detect, tt_1v80_25).
.param tstep_level=4p
