# dacite-lo build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dacite_lo.toml
PRESCALER_CONFIG := signoff/prescaler.toml
BUILD := build

.PHONY: all build test signoff loop check clean
all: build

include $(wildcard mk/*.mk)

build: $(BUILD_TARGETS)

test: build $(TEST_TARGETS)
	$(PYTHON) -m pytest -q tests

loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Both configurations run even when the first fails, so that each verdict is printed.
signoff: build
	status=0; \
	$(SIGNOFF) run $(PRESCALER_CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

check: test signoff

clean:
	rm -rf $(BUILD) spec

# DESIGN RUNS
.PHONY: ladder plots
ladder: build
	$(SIGNOFF) sim $(CONFIG) ladder --corner tt --out $(BUILD)/ladder

plots: build
	$(SIGNOFF) sim $(CONFIG) vco --corner tt --out $(BUILD)/plots_vco
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(BUILD)/plots_loop
	$(PYTHON) -m dacite_lo.plots --vco $(BUILD)/plots_vco/spec/vco/tt --loop $(BUILD)/plots_loop/spec/loop/tt --out doc/img
