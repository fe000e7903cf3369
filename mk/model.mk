# REAL-NUMBER LOOP MODEL AND LOGIC BENCH
MODEL_DIR := $(BUILD)/model
MODEL_LOGIC := rtl/lo_channel_pkg.sv $(filter-out rtl/lo_channel_pkg.sv %_cosim.sv,$(wildcard rtl/*.sv))
MODEL_BLOCKS := model/lo_params.sv model/lo_vco_model.sv model/lo_pfd_model.sv model/lo_cp_model.sv \
  model/lo_lpf_model.sv model/lo_vwin_model.sv model/lo_divider_model.sv model/lo_loop.sv
# The models are event-driven behavioural code, so blocking assignments in edge-triggered
# processes, run-time delays and initialised variables are expected there.
MODEL_FLAGS := --binary --timing -O3 --no-sched-zero-delay --timescale 1ns/1fs -j 2 \
  -Wall -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-ZERODLY -Wno-PINCONNECTEMPTY -Wno-SYNCASYNCNET

BUILD_TARGETS += $(MODEL_DIR)/lo_loop_model $(MODEL_DIR)/lo_logic_bench $(MODEL_DIR)/lo_model_checks

$(MODEL_DIR)/lo_loop_model: $(MODEL_LOGIC) $(MODEL_BLOCKS) model/lo_loop_model.sv
	rm -rf $(MODEL_DIR)/loop_obj
	mkdir -p $(MODEL_DIR)/loop_obj
	$(VERILATOR) $(MODEL_FLAGS) --top-module lo_loop_model --Mdir $(MODEL_DIR)/loop_obj \
	  -o ../lo_loop_model $^ > $(MODEL_DIR)/loop_build.log 2>&1 || { tail -40 $(MODEL_DIR)/loop_build.log; exit 1; }

$(MODEL_DIR)/lo_logic_bench: $(MODEL_LOGIC) $(MODEL_BLOCKS) tests/logic/lo_logic_bench.sv
	rm -rf $(MODEL_DIR)/bench_obj
	mkdir -p $(MODEL_DIR)/bench_obj
	$(VERILATOR) $(MODEL_FLAGS) --top-module lo_logic_bench --Mdir $(MODEL_DIR)/bench_obj \
	  -o ../lo_logic_bench $^ > $(MODEL_DIR)/bench_build.log 2>&1 || { tail -40 $(MODEL_DIR)/bench_build.log; exit 1; }

$(MODEL_DIR)/lo_model_checks: $(MODEL_BLOCKS) tests/logic/lo_model_checks.sv
	rm -rf $(MODEL_DIR)/checks_obj
	mkdir -p $(MODEL_DIR)/checks_obj
	$(VERILATOR) $(MODEL_FLAGS) --top-module lo_model_checks --Mdir $(MODEL_DIR)/checks_obj \
	  -o ../lo_model_checks $^ > $(MODEL_DIR)/checks_build.log 2>&1 || { tail -40 $(MODEL_DIR)/checks_build.log; exit 1; }

.PHONY: logic-bench
logic-bench: $(MODEL_DIR)/lo_logic_bench
	$(PYTHON) -m dacite_lo.logic_bench --out $(MODEL_DIR)/logic_bench
