# Sequencer synthesis, co-simulation model and testbench

SEQUENCER_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQUENCER_RTL := rtl/pq_sequencer.sv

.PHONY: synth cosim sequencer-test sequencer-report

synth: build/synth/pq_sequencer.spice

cosim: build/cosim/pq_sequencer.vvp

# Synthesise with Yosys
# Set TMPDIR to /tmp, because abc hangs under a long temporary path.
build/synth/pq_sequencer.json: $(SEQUENCER_RTL) scripts/synth_sequencer.tcl scripts/sequencer_gates.v
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/pq_sequencer.log -c scripts/synth_sequencer.tcl

# Write the transistor-level netlist
build/synth/pq_sequencer.spice: build/synth/pq_sequencer.json scripts/sequencer_spice.py
	python3 scripts/sequencer_spice.py $< $(SEQUENCER_KIT)/spice/sky130_fd_sc_hd.spice $@

# Compile the d_cosim model
build/cosim/pq_sequencer.vvp: rtl/pq_sequencer_cosim.sv $(SEQUENCER_RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s pq_sequencer_cosim -o $@ $^

# Compile and run the testbench
build/sequencer/sequencer_tb.vvp: tests/sequencer_tb.sv $(SEQUENCER_RTL)
	@mkdir -p build/sequencer
	iverilog -g2012 -Wall -s sequencer_tb -o $@ $^

sequencer-test: build/sequencer/sequencer_tb.vvp
	vvp -n $<

# Print the counts without failing, for the sign-off bench
sequencer-report: build/sequencer/sequencer_tb.vvp
	vvp -n $< +report_only
