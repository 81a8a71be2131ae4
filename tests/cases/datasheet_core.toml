# Core configuration for the datasheet tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_1v80_25"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_1v62_m40"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_1v98_105"
process = "ff"
vdd = 1.98
temp = 105

[[spec]]
name = "core_swing"
about = "weaker stage's differential peak with both tails held on, extracted core"
figure = "core_alone.swing_min_mv"
min = 400
unit = "mV"
