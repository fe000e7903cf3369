# PRESCALER SPEED BENCH
# tests/test_prescaler_speed_post.py runs with the rest of tests/, so TEST_TARGETS gets nothing.
# SPEED_FLAGS=--schematic runs it before the prescaler's layout exists.
SPEED_CORNER ?= tt
SPEED_FLAGS ?=

.PHONY: prescaler-speed
prescaler-speed:
	$(SIGNOFF) sim signoff/prescaler.toml speed --corner $(SPEED_CORNER) $(SPEED_FLAGS) \
	  --out $(BUILD)/prescaler_speed/$(SPEED_CORNER)
