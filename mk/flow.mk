# LO_CTRL THROUGH THE OPENROAD FLOW
FLOW_HOME ?= /opt/orfs/flow
OPENROAD ?= openroad
FLOW_CORES ?= 2

FLOW_WORK := $(BUILD)/flow
FLOW_CONFIG := flow/lo_ctrl/config.mk
FLOW_INPUTS := $(FLOW_CONFIG) flow/lo_ctrl/constraint.sdc flow/lo_ctrl/pre_cts.tcl flow/lo_ctrl/post_cts.tcl flow/lo_ctrl/pre_detail_route.tcl \
  $(addprefix rtl/,lo_channel_pkg.sv lo_dsm.sv lo_clock_gate.sv lo_freq_counter.sv lo_band_search.sv lo_gain_trim.sv \
  lo_tail_trim.sv lo_lock_detect.sv lo_sequencer.sv lo_regs.sv lo_preemph.sv lo_tx.sv lo_ctrl.sv)
FLOW_LOGS := $(FLOW_WORK)/logs/sky130hd/lo_ctrl/base
FLOW_ODB := $(FLOW_WORK)/results/sky130hd/lo_ctrl/base/6_final.odb
FLOW_STA := $(FLOW_WORK)/sta
FLOW_TIMING := $(addprefix $(FLOW_STA)/,slow.txt fast.txt typical.txt)
PS_DELAY := $(FLOW_STA)/ps_delay.txt

.PHONY: flow
flow: $(PS_DELAY)

# Every run starts from an empty work folder, so no stage of an older netlist is reused. The flow's
# own make runs with -j1, because under a parallel make check it lost the SDC that each stage
# writes beside its database ("No rule to make target 2_1_floorplan.sdc").
$(FLOW_ODB): $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  DESIGN_CONFIG=$(abspath $(FLOW_CONFIG)) WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES) \
	  $(abspath $(FLOW_LOGS))/6_report.log > flow.log 2>&1 || { tail -40 flow.log; exit 1; }
	test -f $@

# Routed timing at the slow, fast and typical Liberty, one corner a session
$(FLOW_STA)/%.txt: $(FLOW_ODB) flow/lo_ctrl/sta.tcl flow/lo_ctrl/constraint.sdc
	mkdir -p $(FLOW_STA)
	rm -f $@
	LO_CTRL_CORNER=$* LO_CTRL_ODB=$(abspath $(FLOW_ODB)) LO_CTRL_SDC=$(abspath flow/lo_ctrl/constraint.sdc) \
	  LO_CTRL_REPORT=$(abspath $@) $(OPENROAD) -no_init -threads 1 -exit flow/lo_ctrl/sta.tcl \
	  > $(FLOW_STA)/$*.log 2>&1 || { tail -20 $(FLOW_STA)/$*.log; exit 1; }
	test -f $@

# POWER
# The routed netlist is replayed in Icarus from the logic bench's port record, and each window's
# activity is read into OpenSTA with the typical session's extraction (dacite_lo.replay).
FLOW_POWER := $(FLOW_WORK)/power
POWER_REPORTS := $(FLOW_POWER)/lock.txt $(FLOW_POWER)/transmit.txt

flow: $(POWER_REPORTS)

$(POWER_REPORTS) &: $(FLOW_ODB) $(FLOW_STA)/typical.txt $(BUILD)/model/lo_logic_bench dacite_lo/replay.py \
  dacite_lo/logic_bench.py dacite_lo/flow_report.py flow/lo_ctrl/replay.v flow/lo_ctrl/power.tcl flow/lo_ctrl/constraint.sdc
	$(PYTHON) -m dacite_lo.replay --out $(FLOW_POWER)

# Both windows again with the typical SDF, for the glitch share of the combinational power. The
# delays can move a handshake a cycle, so only the ref_clk and pre_clk domains must equal the RTL run.
GLITCH_REPORT := $(FLOW_POWER)/glitch/glitch.txt

.PHONY: glitch
flow glitch: $(GLITCH_REPORT)

$(GLITCH_REPORT): $(POWER_REPORTS) flow/lo_ctrl/sdf.tcl
	rm -f $@
	$(PYTHON) -m dacite_lo.replay --glitch --out $(FLOW_POWER)
	test -f $@

$(PS_DELAY): $(FLOW_TIMING) dacite_lo/flow_report.py
	$(PYTHON) -m dacite_lo.flow_report --write-delays $@
