# pq_sequencer on sky130hd

export DESIGN_NAME = pq_sequencer
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/pq_sequencer.sv
export SEQUENCER_SDC      = $(PROJECT_DIR)/flow/pq_sequencer.sdc
export SDC_FILE           = $(SEQUENCER_SDC)
export SYNTH_HDL_FRONTEND = slang

# Give abc the period in ps, because the flow would read the SDC's 100 ns as 100 ps
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Repair at both Liberty corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the die for two met4 and two met5 straps, so the grid reaches every row
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Restore the clock waveform after global routing
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/restore_clock.tcl

# Fix the router's seed
export OR_SEED = 1

export NUM_CORES ?= $(shell nproc)
