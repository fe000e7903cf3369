# TRANSMIT DATAPATH BENCH
FSK_BENCH := $(BUILD)/fsk/lo_fsk_bench
FSK_RTL := rtl/lo_channel_pkg.sv rtl/lo_dsm.sv rtl/lo_clock_gate.sv rtl/lo_preemph.sv rtl/lo_tx.sv

BUILD_TARGETS += $(FSK_BENCH)

$(FSK_BENCH): $(FSK_RTL) tests/fsk/lo_fsk_bench.sv tests/fsk/fsk_bench.cpp
	rm -rf $(BUILD)/fsk/obj
	mkdir -p $(BUILD)/fsk/obj
	$(VERILATOR) -Wall --cc --exe --build -j 1 --Mdir $(BUILD)/fsk/obj --top-module lo_fsk_bench \
	  -o ../lo_fsk_bench $^

# PRE-EMPHASIS AGAINST ITS SINGLE-CYCLE REFERENCE
PREEMPH_BENCH := $(BUILD)/fsk/lo_preemph_bench
PREEMPH_SOURCES := rtl/lo_clock_gate.sv rtl/lo_preemph.sv rtl/lo_tx.sv tests/tx/lo_preemph_reference.sv \
  tests/tx/lo_preemph_bench.sv

TEST_TARGETS += preemph-bench

.PHONY: preemph-bench
preemph-bench: $(PREEMPH_BENCH)
	$(PREEMPH_BENCH) > $(PREEMPH_BENCH).log || { cat $(PREEMPH_BENCH).log; exit 1; }
	grep -E '^(pass|FAIL)|compared' $(PREEMPH_BENCH).log

$(PREEMPH_BENCH): $(PREEMPH_SOURCES)
	rm -rf $(BUILD)/fsk/preemph_obj
	mkdir -p $(BUILD)/fsk/preemph_obj
	$(VERILATOR) --binary --timing -Wall -Wno-ZERODLY -Wno-BLKSEQ -Wno-PROCASSINIT --timescale 1ns/1fs -j 1 \
	  --top-module lo_preemph_bench --Mdir $(BUILD)/fsk/preemph_obj -o ../lo_preemph_bench $^
