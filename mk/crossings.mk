# CORNER CROSSINGS
# Each block's shortest bench at the crossings of signoff/crossings.toml and
# signoff/prescaler_crossings.toml, then doc/crossings.rst. Outside CI, about 25 minutes on 4 cores.
CROSSINGS_JOBS ?= 4

.PHONY: crossings
crossings: build
	$(PYTHON) -m dacite_lo.crossings -j $(CROSSINGS_JOBS)
