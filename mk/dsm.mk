# MODULATOR BENCH AND COSIMULATION LIBRARIES
VERILATOR ?= verilator
NGSPICE ?= ngspice

DSM_RTL := rtl/lo_channel_pkg.sv rtl/lo_dsm.sv
DSM_TX_RTL := $(DSM_RTL) rtl/lo_clock_gate.sv rtl/lo_preemph.sv tests/dsm/lo_dsm_tx.sv
DSM_BENCH := $(BUILD)/dsm/lo_dsm_bench
DSM_SEQUENCE := $(BUILD)/dsm/lo_dsm_sequence
DSM_TX_SEQUENCE := $(BUILD)/dsm/lo_dsm_tx_sequence
DSM_COSIM := $(BUILD)/cosim/lo_dsm_cosim.so $(BUILD)/cosim/lo_divider_cosim.so
DSM_TX_COSIM := $(BUILD)/cosim/lo_divider_tx_cosim.so

BUILD_TARGETS += $(DSM_BENCH) $(DSM_SEQUENCE) $(DSM_TX_SEQUENCE) $(DSM_COSIM) $(DSM_TX_COSIM)
TEST_TARGETS += dsm-bench

.PHONY: dsm-bench
dsm-bench: $(DSM_BENCH)
	$(DSM_BENCH) $(BUILD)/dsm/y_ch5.txt

$(DSM_BENCH): $(DSM_RTL) tests/dsm/lo_dsm_bench.sv tests/dsm/dsm_bench.cpp
	rm -rf $(BUILD)/dsm/obj
	mkdir -p $(BUILD)/dsm/obj
	$(VERILATOR) -Wall --cc --exe --build -j 2 --Mdir $(BUILD)/dsm/obj --top-module lo_dsm_bench \
	  -o ../lo_dsm_bench $^

# N = 2P + S from reset, for the loop runs' count check
$(DSM_SEQUENCE): $(DSM_RTL) tests/dsm/lo_dsm_bench.sv tests/dsm/dsm_sequence.cpp
	rm -rf $(BUILD)/dsm/sequence_obj
	mkdir -p $(BUILD)/dsm/sequence_obj
	$(VERILATOR) -Wall --cc --exe --build -j 2 --Mdir $(BUILD)/dsm/sequence_obj --top-module lo_dsm_bench \
	  -o ../lo_dsm_sequence $^

# The same with the fraction offset through the pre-emphasis, for the transmit step
$(DSM_TX_SEQUENCE): $(DSM_TX_RTL) tests/dsm/dsm_tx_sequence.cpp
	rm -rf $(BUILD)/dsm/tx_sequence_obj
	mkdir -p $(BUILD)/dsm/tx_sequence_obj
	$(VERILATOR) -Wall --cc --exe --build -j 2 --Mdir $(BUILD)/dsm/tx_sequence_obj --top-module lo_dsm_tx \
	  -o ../lo_dsm_tx_sequence $^

# vlnggen names its library after the first argument that ends in .v, so the wrapper goes in through
# a .v link in a folder of its own (Verilator reads every file as SystemVerilog).
# Its objects are linked again with only Cosim_setup exported. Every vlnggen library defines the same
# Vlng classes, and d_cosim opens them RTLD_GLOBAL, so without this a second library in one deck
# runs the first one's model code.
define COSIM_LIBRARY
	rm -rf $(BUILD)/cosim/$*
	mkdir -p $(BUILD)/cosim/$*
	ln -s $(abspath $<) $(BUILD)/cosim/$*/$*.v
	cd $(BUILD)/cosim/$* && $(NGSPICE) vlnggen -- -Wall --no-timing --top-module $* \
	  $(abspath $(filter-out $<,$^)) $*.v </dev/null
	test -f $(BUILD)/cosim/$*/$*.so
	echo '{ global: Cosim_setup; local: *; };' > $(BUILD)/cosim/$*/exports.map
	cd $(BUILD)/cosim/$*/$*_obj_dir && $(CXX) --shared -Wl,--version-script=../exports.map \
	  verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a -pthread -o ../../$*.so
endef

$(DSM_TX_COSIM): $(BUILD)/cosim/%.so: tests/dsm/%.sv $(DSM_TX_RTL)
	$(COSIM_LIBRARY)

$(BUILD)/cosim/%.so: rtl/%.sv $(DSM_RTL)
	$(COSIM_LIBRARY)
