# Quench clock after global routing

# Read the SDC again, because the flow's reference-period step recreates clk_q
# without its waveform, and every later step would time a 50 ns high phase.
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
