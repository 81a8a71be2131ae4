# pirquench

CONFIG  := signoff/pirquench.toml
CONFIGS := signoff/pirquench.toml signoff/core.toml
CORE_GDS := build/layout/pq_core.gds
CORE_NET := build/extracted/pq_core_merged.spice
NOISE_WAVE := build/noise/wave_short.spi
CORNERS := tt_1v80_25 ss_1v62_m40 ff_1v98_105
CORNER  ?= tt_1v80_25
comma   := ,
empty   :=
space   := $(empty) $(empty)
CORNER_LIST := $(subst $(space),$(comma),$(CORNERS))
PIN     ?= -50
PERIODS ?= 25
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

include mk/sequencer.mk
include mk/sensitivity.mk
include mk/flow.mk

.PHONY: all build sim trim test unit blocks wakeup-phases crossings model layout datasheet clean check-corner check-pin

all: build

# Install the pinned Python packages into the project's own environment
build/.requirements: requirements.txt
	@mkdir -p build
	@echo "build: Python environment in $(VENV)"
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

build: build/.requirements synth cosim $(CORE_GDS) $(CORE_NET) $(NOISE_WAVE)

# Write the noise waveform of the detect benches, 2 us from a fixed seed
$(NOISE_WAVE): pirquench/noise_wave.py build/.requirements
	@echo "build: noise waveform $@"
	@$(PYTHON) -m pirquench.noise_wave $@ --stop 2.0e-6

# Draw the core
$(CORE_GDS): layout/pq_core.tcl
	@mkdir -p build/layout
	@echo "layout: drawing pq_core with Magic"
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pq_core.tcl

# Extract the core and merge its fingers
# Magic writes every finger as its own device, which triples the time of a
# receiver transient, so parallel fingers are merged back into nf devices.
$(CORE_NET): $(CORE_GDS) cells/pq_core.spice cells/pq_osc.spice scripts/merge_fingers.py
	@echo "layout: extracting pq_core"
	signoff extract signoff/core.toml pq_core
	python3 scripts/merge_fingers.py build/extracted/pq_core.spice $@

# Check the user's corner and input power before anything runs
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 2;; esac

check-pin:
	@python3 scripts/check_pin.py '$(PIN)'

# Run the whole receiver at one corner and input power
sim: check-corner check-pin build
	signoff sim $(CONFIG) rx --corner $(CORNER) --at pin=$(PIN) --at quench_periods=$(PERIODS) \
	  --out build/sim/$(CORNER)_$(PIN)
	$(PYTHON) scripts/plot_rx.py build/sim/$(CORNER)_$(PIN) build/sim/rx_$(CORNER)_$(PIN).png

# Sweep en over ten clk_q phases at the slow corner
PHASES := 5e-9,15e-9,25e-9,35e-9,45e-9,55e-9,65e-9,75e-9,85e-9,95e-9
wakeup-phases: build
	signoff sim $(CONFIG) rx --corner ss_1v62_m40 --at en_at=$(PHASES) --at quench_periods=32 \
	  --out build/wakeup_phases

# Set the tank codes and the stage-2 delay
# TRIM_ARGS=--transistors takes the delay from the detect sweep alone.
TRIM_ARGS ?=
trim: build
	$(PYTHON) scripts/trim.py $(TRIM_ARGS)

# Run the block benches at one corner
blocks: check-corner build
	signoff sim $(CONFIG) tank core growth coupled detector inject inject_noise --corner $(CORNER) \
	  --out build/blocks/$(CORNER)

# Run each block's shortest bench at the crossings of the supply, temperature
# and passive ranges, then detect over each process's supply and temperature
# box, outside CI
crossings: build
	@status=0; \
	echo "crossings: signoff run crossings/pirquench_crossings.toml, about 15 minutes on 8 cores"; \
	signoff run crossings/pirquench_crossings.toml || status=1; \
	echo "crossings: signoff run crossings/pirquench_box.toml, 18 detect runs, about 35 minutes on 8 cores"; \
	signoff run crossings/pirquench_box.toml || status=1; \
	exit $$status

unit: build/.requirements
	$(PYTHON) -m pytest -q tests

# Sign off every configuration, and fail if any run fails
test: build unit sequencer-test
	@status=0; for config in $(CONFIGS); do \
	  echo "test: signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Draw the core, sign it off and render its picture
layout: build
	@mkdir -p doc
	signoff run signoff/core.toml
	$(PYTHON_EXE) layout/render.py build/layout/pq_core.gds doc/pq_core_layout.png

# Run the model at the three corners and print its figures and parameters
model: build
	@echo "model: block runs and the envelope model at $(CORNER_LIST), about 4 minutes"
	@signoff sim $(CONFIG) model --corner $(CORNER_LIST) -j 3 --out build/model > build/model.log 2>&1 \
	  || { tail -n 20 build/model.log >&2; exit 1; }
	$(PYTHON) -m pirquench.model_run report build/model

# Write doc/datasheet.md from the last whole sign-off run
datasheet: build/.requirements
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
