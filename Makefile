# dacite-lo build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dacite_lo.toml
PRESCALER_CONFIG := signoff/prescaler.toml
BUILD := build

.PHONY: all build test signoff signoff-prescaler signoff-lo loop check clean
all: build

include $(wildcard mk/*.mk)

build: $(BUILD_TARGETS)

test: build $(TEST_TARGETS)
	$(PYTHON) -m pytest -q tests

loop: build flow
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# SIGN-OFF
# Both configurations run even when the first fails, so that each verdict is printed. Only the
# loop's configuration reads the routed lo_ctrl, so the flow runs beside the tests and the
# prescaler's sign-off.
signoff-prescaler: build
	$(SIGNOFF) run $(PRESCALER_CONFIG)

signoff-lo: build flow
	$(SIGNOFF) run $(CONFIG)

signoff:
	$(MAKE) -k signoff-prescaler signoff-lo

check:
	$(MAKE) -k -j2 flow test signoff-prescaler signoff-lo

clean:
	rm -rf $(BUILD) spec

# DESIGN RUNS
.PHONY: ladder plots
ladder: build
	$(SIGNOFF) sim $(CONFIG) ladder --corner tt --out $(BUILD)/ladder

plots: build flow
	$(SIGNOFF) sim $(CONFIG) vco --corner tt --out $(BUILD)/plots_vco
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out $(BUILD)/plots_loop
	$(PYTHON) -m dacite_lo.plots --vco $(BUILD)/plots_vco/spec/vco/tt --loop $(BUILD)/plots_loop/spec/loop/tt --out doc/img
