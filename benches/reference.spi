* chip bias reference for the ibias pin

* The output pfet goes into triode when the macro opens its pin, so only leakage
* flows and the pin rises to the supply. An ideal current source would still force
* 10 uA there.
.subckt chip_reference supply out
XPD gate gate supply supply sky130_fd_pr__pfet_01v8 w=16 l=2
+ as=4.64 ad=4.64 ps=32.58 pd=32.58 $ wide for a low overdrive, long for a flat output
XPO out gate supply supply sky130_fd_pr__pfet_01v8 w=16 l=2
+ as=4.64 ad=4.64 ps=32.58 pd=32.58 $ matched to XPD, 9.92 to 10.02 uA with the pin at 0.7 to 0.9 V
isink gate 0 10u
.ends chip_reference
