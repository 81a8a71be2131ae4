# pirquench

CONFIG  := signoff/pirquench.toml
CORNERS := tt_1v80_25 ss_1v62_m40 ff_1v98_105
CORNER  ?= tt_1v80_25
PIN     ?= -50
PERIODS ?= 25
PYTHON  ?= python3

include mk/sequencer.mk

.PHONY: all build sim trim test unit blocks wakeup-phases model layout datasheet clean check-corner check-pin

all: build

# Install the pinned Python packages once
build/.requirements: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

build: build/.requirements synth cosim

# Check the user's corner and input power before anything runs
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; use one of: $(CORNERS)" >&2; exit 2;; esac

check-pin:
	@$(PYTHON) scripts/check_pin.py '$(PIN)'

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
trim: build
	$(PYTHON) scripts/trim.py

# Run the block benches at one corner
blocks: check-corner build
	signoff sim $(CONFIG) tank core growth coupled detector inject inject_noise --corner $(CORNER) \
	  --out build/blocks/$(CORNER)

unit: build/.requirements
	$(PYTHON) -m pytest -q tests

test: build unit sequencer-test
	signoff run $(CONFIG)

model layout datasheet:
	@echo "error: 'make $@' is not built yet; signoff/pending lists it" >&2; exit 2

clean:
	rm -rf build
