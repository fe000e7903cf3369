# PRESCALER LAYOUT
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

LAYOUT_GDS := $(BUILD)/layout/prescaler.gds

BUILD_TARGETS += $(LAYOUT_GDS)

.PHONY: layout layout-plot
layout: $(LAYOUT_GDS)

# Magic falls back to its prompt after a script error, so stdin is closed and the GDS is checked.
$(LAYOUT_GDS): layout/prescaler.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/prescaler.tcl </dev/null
	test -f $@

layout-plot: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot.py
