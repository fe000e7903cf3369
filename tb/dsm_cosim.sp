dacite-lo behavioural divider and modulator in d_cosim at channel 5

* The d_cosim library and the output table are given relative to the project root, so ngspice must
* be started there (make and pytest do). Under signoff the same paths take a $ROOT/ prefix.

.param vdd=1.8
.param fvco=403.65e6
.param tvco={1/fvco}

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vdd} 0.5n 200p 200p {tvco/2-200p} {tvco})
* Verilator is two-state, so a reset that is low from time zero has no falling edge and leaves lo_dsm
* at its zero state (N = 0). rst_n therefore starts high and falls at 1 ns.
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 20n 0 20.2n {vdd})
vdith dith_src 0 {vdd}
vch3 ch3_src 0 0
vch2 ch2_src 0 {vdd}
vch1 ch1_src 0 0
vch0 ch0_src 0 {vdd}

rclk clk_src clk 1k
rrst rst_src rst_n 1k
rdith dith_src dither_en 1k
rch3 ch3_src ch3 1k
rch2 ch2_src ch2 1k
rch1 ch1_src ch1 1k
rch0 ch0_src ch0 1k
cclk clk 0 5f
crst rst_n 0 5f

* BRIDGES AND DIVIDER
ain [clk rst_n dither_en ch3 ch2 ch1 ch0] [d_clk d_rst_n d_dither_en d_ch3 d_ch2 d_ch1 d_ch0] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

* d_cosim takes each vector MSB first: in[6:0] = {channel[3:0], dither_en, rst_n, vco_clk}.
adiv [d_ch3 d_ch2 d_ch1 d_ch0 d_dither_en d_rst_n d_clk]
+ [d_overload d_s d_p3 d_p2 d_p1 d_p0 d_div_out] divider
.model divider d_cosim simulation="build/cosim/lo_divider_cosim.so" delay=100p

aout [d_div_out d_p3 d_p2 d_p1 d_p0 d_s d_overload] [div_out p3 p2 p1 p0 s overload] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p

* MODULATOR ALONE
* A second modulator, clocked from the bridged div_out, must follow the divider's own P and S.
* It is a separate library, because instances of one library share the shim's output memory.
* Every d_cosim instance needs its own irreversible place, since two at the default of 1 crash ngspice.
adclk [div_out] [d_div_clk] to_digital
adsm [d_ch3 d_ch2 d_ch1 d_ch0 d_dither_en d_rst_n d_div_clk]
+ [d_dsm_overload d_dsm_s d_dsm_p3 d_dsm_p2 d_dsm_p1 d_dsm_p0] modulator
.model modulator d_cosim simulation="build/cosim/lo_dsm_cosim.so" delay=100p irreversible=2
adsmout [d_dsm_p3 d_dsm_p2 d_dsm_p1 d_dsm_p0 d_dsm_s d_dsm_overload]
+ [dsm_p3 dsm_p2 dsm_p1 dsm_p0 dsm_s dsm_overload] to_analog

.options method=trap

.control
set num_threads=1
tran 20p 2u 0 20p
set wr_singlescale
set wr_vecnames
wrdata build/dsm/dsm_cosim.txt v(clk) v(div_out) v(p3) v(p2) v(p1) v(p0) v(s) v(overload)
+ v(dsm_p3) v(dsm_p2) v(dsm_p1) v(dsm_p0) v(dsm_s) v(dsm_overload)
.endc

.end
