# Receiver SNR on transistors, outside CI

# make model writes the model's sensitivity at tt here
SENSITIVITY_PIN_FILE ?= build/model/sensitivity_tt_1v80_25.txt

# Take PIN and PERIODS only from the command line or the environment, because
# the Makefile's own defaults belong to make sim.
sensitivity_given = $(if $(filter command line environment environment override,$(origin $(1))),$($(1)))
SENSITIVITY_ARGS = --pin '$(call sensitivity_given,PIN)' --pin-file '$(SENSITIVITY_PIN_FILE)' \
  $(if $(call sensitivity_given,PERIODS),--periods '$(PERIODS)')

.PHONY: sensitivity

# Check the arguments, build, then run the carrier-off and carrier-on pair
sensitivity:
	@python3 scripts/sensitivity.py --check $(SENSITIVITY_ARGS)
	@$(MAKE) --no-print-directory build
	$(PYTHON) scripts/sensitivity.py $(SENSITIVITY_ARGS)
