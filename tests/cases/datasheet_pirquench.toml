# Datasheet test configuration
include = "signoff/pirquench.limits.toml"

[[bench]]
name = "sequencer"
command = "make -s sequencer-report"
no_corners = "logic simulation in Icarus has no process corner"

[[spec]]
name = "stage1_margin"
about = "stage 1's negative conductance over the loaded tank's, tail fully on"
figure = "startup.margin1"
min = 1.5

[[spec]]
name = "function_mismatch"
about = "whole receiver tells a -60 dBm carrier from none, every mismatch sample"
figure = "detect_short.contrast_mv"
min = 10
unit = "mV"
corners = ["tt_1v80_25", "ss_1v62_m40"]
samples = 3
