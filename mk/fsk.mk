# TRANSMIT DATAPATH BENCH
FSK_BENCH := $(BUILD)/fsk/lo_fsk_bench
FSK_RTL := rtl/lo_channel_pkg.sv rtl/lo_dsm.sv rtl/lo_clock_gate.sv rtl/lo_preemph.sv rtl/lo_tx.sv

BUILD_TARGETS += $(FSK_BENCH)

$(FSK_BENCH): $(FSK_RTL) tests/fsk/lo_fsk_bench.sv tests/fsk/fsk_bench.cpp
	rm -rf $(BUILD)/fsk/obj
	mkdir -p $(BUILD)/fsk/obj
	$(VERILATOR) -Wall --cc --exe --build -j 1 --Mdir $(BUILD)/fsk/obj --top-module lo_fsk_bench \
	  -o ../lo_fsk_bench $^
