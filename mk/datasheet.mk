# DATASHEET PLOTS, RESULTS AND AREA
# datasheet-plots draws every datasheet figure in doc/img from the run folders of one signoff run
# (RUN, as build/signoff/dacite_lo of a CI run) and the prescaler's GDS of the same checkout. LABEL
# names the run on every figure, for example LABEL="clean-clone CI run of 0f84369".
RUN ?= $(BUILD)/signoff/dacite_lo
RUN_GDS ?= $(RUN)/../../layout/prescaler.gds
DATASHEET_IMG ?= doc/img
AREA_GDS ?= $(BUILD)/layout/prescaler.gds
FLOW_REPORT ?= $(BUILD)/flow/results/sky130hd/lo_ctrl/base/6_final.def
AREA_FLAGS ?=

.PHONY: datasheet-plots datasheet-results readme-results area
datasheet-plots:
	$(if $(LABEL),,$(error LABEL must name the run of $(RUN)))
	$(PYTHON) -m dacite_lo.plots --run $(RUN) --label "$(LABEL)" --out $(DATASHEET_IMG)
	$(PYTHON_EXE) layout/plot.py --gds $(RUN_GDS) --label "$(LABEL)" --out $(DATASHEET_IMG)/prescaler_layout.png

# datasheet-results prints the results table of the run as an RST list-table, for doc/datasheet.rst.
datasheet-results:
	$(if $(LABEL),,$(error LABEL must name the run of $(RUN)))
	$(PYTHON) -m dacite_lo.results --config signoff/dacite_lo.toml --run $(RUN) --caption "$(LABEL)"

# readme-results prints the worst figure of every row over the corners, a Markdown table for README.md.
readme-results:
	$(if $(LABEL),,$(error LABEL must name the run of $(RUN)))
	$(PYTHON) -m dacite_lo.results --config signoff/dacite_lo.toml --run $(RUN) --caption "$(LABEL)" --summary

# AREA_FLAGS=--no-flow prints the table before the flow has run, with lo_ctrl left empty.
area: $(AREA_GDS)
	$(PYTHON) -m dacite_lo.area --gds $(AREA_GDS) --flow-report $(FLOW_REPORT) $(AREA_FLAGS)
