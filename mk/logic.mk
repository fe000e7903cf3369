# CALIBRATION AND CONTROL LOGIC
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

LOGIC_DIR := $(BUILD)/logic
LOGIC_MODULES := lo_clock_gate lo_freq_counter lo_band_search lo_gain_trim lo_tail_trim lo_lock_detect lo_sequencer lo_regs lo_preemph lo_tx lo_ctrl
LOGIC_RTL := rtl/lo_channel_pkg.sv rtl/lo_dsm.sv $(addprefix rtl/,$(addsuffix .sv,$(LOGIC_MODULES)))
LOGIC_UNITS := lo_freq_counter lo_band_search lo_gain_trim lo_tail_trim lo_sequencer

TEST_TARGETS += logic-lint logic-synth reset-test logic-unit

.PHONY: logic-lint logic-synth reset-test logic-unit

# Verilator stops on any warning under -Wall, so each module must lint clean on its own.
logic-lint: $(LOGIC_RTL)
	mkdir -p $(LOGIC_DIR)
	for module in $(LOGIC_MODULES); do \
	  $(VERILATOR) --lint-only -Wall --top-module $$module $(LOGIC_RTL) || exit 1; \
	done
	@echo "logic-lint: $(words $(LOGIC_MODULES)) modules clean"

# abc hangs with a long TMPDIR or no terminal type. The kit's clock gate is read from its Liberty as a
# black box, as the flow reads it.
LOGIC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

logic-synth: $(LOGIC_RTL)
	mkdir -p $(LOGIC_DIR)
	cd $(LOGIC_DIR) && TMPDIR=/tmp TERM=xterm $(YOSYS) -l synth.log -q -p \
	  "read_liberty -lib $(LOGIC_LIBERTY); read_slang -D SYNTHESIS $(abspath $(LOGIC_RTL)); \
	   synth -top lo_ctrl; check -assert; \
	   select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	   tee -o stat.txt stat"
	! grep -E "^Warning:|[Ll]atch inferred|: warning:" $(LOGIC_DIR)/synth.log
	@echo "logic-synth: lo_ctrl synthesised with no latch"

# The stand-in with 18 unknown bits proves the count before lo_ctrl is judged.
reset-test: $(LOGIC_RTL) tests/reset/lo_ctrl_reset_tb.sv tests/reset/lo_ctrl_unknown.sv
	mkdir -p $(LOGIC_DIR)/reset
	$(IVERILOG) -g2012 -o $(LOGIC_DIR)/reset/unknown.vvp -s lo_ctrl_reset_tb \
	  tests/reset/lo_ctrl_unknown.sv tests/reset/lo_ctrl_reset_tb.sv
	$(VVP) -n $(LOGIC_DIR)/reset/unknown.vvp > $(LOGIC_DIR)/reset/unknown.log
	grep -qx 'reset_unknown_outputs = 18' $(LOGIC_DIR)/reset/unknown.log
	$(IVERILOG) -g2012 -o $(LOGIC_DIR)/reset/lo_ctrl.vvp -s lo_ctrl_reset_tb \
	  $(LOGIC_RTL) tests/reset/lo_ctrl_reset_tb.sv
	$(VVP) -n $(LOGIC_DIR)/reset/lo_ctrl.vvp > $(LOGIC_DIR)/reset/lo_ctrl.log
	cat $(LOGIC_DIR)/reset/lo_ctrl.log
	grep -qx 'reset_unknown_outputs = 0' $(LOGIC_DIR)/reset/lo_ctrl.log

# UNIT BENCHES
LOGIC_BENCH_FLAGS := --binary --timing -Wall -Wno-ZERODLY -Wno-BLKSEQ --timescale 1ns/1fs -j 2
LOGIC_UNIT_BINS := $(foreach unit,$(LOGIC_UNITS) lo_ctrl,$(LOGIC_DIR)/unit/$(unit)_tb)

logic-unit: $(LOGIC_UNIT_BINS)
	for bench in $(LOGIC_UNIT_BINS); do $$bench > $$bench.log || { cat $$bench.log; exit 1; }; \
	  grep -E '^(pass|FAIL)|checks' $$bench.log; done

$(foreach unit,$(LOGIC_UNITS),$(LOGIC_DIR)/unit/$(unit)_tb): rtl/lo_clock_gate.sv

$(LOGIC_DIR)/unit/%_tb: rtl/%.sv tests/logic_unit/%_tb.sv
	rm -rf $(LOGIC_DIR)/unit/$*_obj
	mkdir -p $(LOGIC_DIR)/unit/$*_obj
	$(VERILATOR) $(LOGIC_BENCH_FLAGS) --top-module $*_tb --Mdir $(LOGIC_DIR)/unit/$*_obj -o ../$*_tb $^

$(LOGIC_DIR)/unit/lo_ctrl_tb: $(LOGIC_RTL) tests/logic_unit/lo_ctrl_tb.sv
	rm -rf $(LOGIC_DIR)/unit/lo_ctrl_obj
	mkdir -p $(LOGIC_DIR)/unit/lo_ctrl_obj
	$(VERILATOR) $(LOGIC_BENCH_FLAGS) --top-module lo_ctrl_tb --Mdir $(LOGIC_DIR)/unit/lo_ctrl_obj \
	  -o ../lo_ctrl_tb $^
