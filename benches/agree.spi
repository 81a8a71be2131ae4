* pirquench agreement harness
.include $ROOT/benches/radio.spi
.include $ROOT/benches/step.spi

* hold the quench until clk_start
* This .param follows the one in radio.spi, and the later definition holds.
* det_raw charges the filter capacitor through the settle switch after en, so
* the quench waits 0.5 us and the stopped level is read over its last 0.2 us.
.param clk_start=500n

* carrier at -50 dBm with the quench stopped, then -60 dBm and -50 dBm
* The carrier sits 10 MHz / 6 above 2.44 GHz, so its phase at the quench edge
* walks through a whole cycle in each six-period section, as with a carrier
* and a quench clock from different crystals.
.param tswitch=1.47u
.param emf60={2*sqrt(100*1e-9)} emf50={2*sqrt(100*1e-8)}
.param carrier_hz={2.44e9 + 10e6/6}
brf carrier 0 v={(time < clk_start ? emf50 : time < tswitch ? emf60 : emf50)*sin(2*3.14159265358979*carrier_hz*time)}
rsource carrier rf_in 50

.save v(xdut.xanalog.det_raw) v(xdut.q1)
