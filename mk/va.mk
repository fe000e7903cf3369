# Verilog-A oscillator
build/va/lo_vco.osdi: va/lo_vco.va
	mkdir -p build/va
	openvaf -o $@ $<

BUILD_TARGETS += build/va/lo_vco.osdi
