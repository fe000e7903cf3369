* dacite-lo synthesizer assembly
* The coil stays outside, across outp and outn. Each block has a supply port of its own so a
* bench can read the power of every block. Decks include the leaf files themselves.

.subckt lo_top ref en cal icp0 icp1 icp2 icp3 icp4 band0 band1 band2 band3 tail0 tail1 tail2 tail3
+ p0 p1 p2 p3 s force_lo force_mid force_hi c1_hold c1_pre vwin_en
+ outp outn lo_p lo_n clk pre_out div_out vctrl vlow vhigh amp_ok
+ vdd_bias vdd_pfd vdd_cp vdd_lpf vdd_vwin vdd_vco vdd_lobuf vdd_divbuf vdd_pre vdd_pcnt vss

* BIAS AND WINDOW
xbias en cal iref vtail vvar vlo vmid vhi vamp vdd_bias vss bias
xvwin vctrl vlo vhi vwin_en vlow vhigh vdd_vwin vss vwin
* The amplitude detector shares the window's supply pin, so its power is read with the window's.
xampdet outp outn vmid vamp en amp_ok vdd_vwin vss ampdet

* PHASE DETECTOR, PUMP, FILTER
xpfd ref div_out up upb dn dnb vdd_pfd vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 iref vctrl vdd_cp vss cp
xlpf vctrl vlo vmid vhi force_lo force_mid force_hi c1_hold c1_pre vdd_lpf vss lpf

* OSCILLATOR AND BUFFERS
xvco outp outn vctrl vvar vtail tail0 tail1 tail2 tail3 band0 band1 band2 band3 vdd_vco vss vco
xlobuf outp outn lo_p lo_n vdd_lobuf vss lobuf
xdivbuf outp outn clk vdd_divbuf vss divbuf

* DIVIDER
xpre clk mc pre_out vdd_pre vss prescaler
xpcnt pre_out p0 p1 p2 p3 s mc div_out vdd_pcnt vss pcounter

* WIRE LOADS
cw_vctrl vctrl vss 30f $ wire estimate, filter to varactor and window, about 300 um
cw_iref iref vss 10f $ wire estimate, bias to pump
cw_vtail vtail vss 20f $ wire estimate, bias to tail, about 200 um
cw_vvar vvar vss 10f $ wire estimate
cw_ladder vmid vss 10f $ wire estimate
cw_up up vss 3f $ wire estimate, PFD beside the pump
cw_dn dn vss 3f $ wire estimate
cw_clk clk vss 10f $ wire estimate, divbuf to prescaler
cw_pre pre_out vss 5f $ wire estimate
cw_mc mc vss 3f $ wire estimate
cw_div div_out vss 15f $ wire estimate, counter to PFD and to the modulator's clock pin
.ends lo_top
