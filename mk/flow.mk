# Sequencer place and route in the stock OpenROAD flow

FLOW_WORK    := build/flow
FLOW_LOGS    := $(FLOW_WORK)/logs/sky130hd/pq_sequencer/base
FLOW_STEPS   := synth floorplan place cts route finish
FLOW_INPUTS  := $(SEQUENCER_RTL) flow/config.mk flow/pq_sequencer.sdc flow/restore_clock.tcl mk/flow.mk

# Run the flow inside its work folder and keep the homes of KLayout, Qt and
# Yosys there too, because the tools write beside themselves and into ~.
# MAKEFLAGS is cleared to keep the project's own command-line variables out.
FLOW_HOMES = KLAYOUT_HOME=$(CURDIR)/$(FLOW_WORK)/klayout \
  XDG_RUNTIME_DIR=$(CURDIR)/$(FLOW_WORK)/runtime XDG_STATE_HOME=$(CURDIR)/$(FLOW_WORK)/state
FLOW_MAKE = MAKEFLAGS= TMPDIR=/tmp $(FLOW_HOMES) make -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK)

.PHONY: flow flow-report

flow: $(FLOW_WORK)/flow.done

# Run every step afresh
$(FLOW_WORK)/flow.done: $(FLOW_INPUTS)
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)/klayout $(FLOW_WORK)/state
	@mkdir -m 700 $(FLOW_WORK)/runtime
	@for step in $(FLOW_STEPS); do \
	  echo "flow: $$step, log in $(FLOW_WORK)/$$step.log"; \
	  $(FLOW_MAKE) $$step > $(FLOW_WORK)/$$step.log 2>&1 || { \
	    echo "flow: $$step failed, see $(FLOW_WORK)/$$step.log" >&2; exit 1; }; \
	done
	@touch $@

# Time the routed design at each corner and count the router's violations
flow-report: $(FLOW_WORK)/flow.done
	@rm -f $(FLOW_WORK)/slack_*.txt
	@for corner in slow fast; do \
	  echo "flow: timing at the $$corner corner, log in $(FLOW_WORK)/slack_$$corner.log"; \
	  SLACK_CORNER=$$corner SLACK_FILE=$(CURDIR)/$(FLOW_WORK)/slack_$$corner.txt \
	    $(FLOW_MAKE) run RUN_SCRIPT=$(CURDIR)/flow/slack.tcl RUN_LOG_NAME_STEM=slack_$$corner \
	    > $(FLOW_WORK)/slack_$$corner.log 2>&1 || { \
	    echo "flow: timing at the $$corner corner failed, see $(FLOW_WORK)/slack_$$corner.log" >&2; exit 1; }; \
	done
	@slacks=$$(awk -f flow/worst_slack.awk $(FLOW_WORK)/slack_slow.txt $(FLOW_WORK)/slack_fast.txt) || exit 1; \
	  violations=$$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
	    $(FLOW_LOGS)/5_2_route.json) || { echo "flow: no violation count in $(FLOW_LOGS)/5_2_route.json" >&2; exit 1; }; \
	  echo "$$slacks"; \
	  echo "route_violations = $$violations"
