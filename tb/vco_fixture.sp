* SUPPLIES, ONE A BLOCK
vcore vdd_vco 0 {vdd}
vlobuf vdd_lobuf 0 {vdd}
vdivbuf vdd_divbuf 0 {vdd}
vbias vdd_bias 0 {vdd}
vvwin vdd_vwin 0 {vdd}
vlpf vdd_lpf 0 {vdd}
vbench vdd_bench 0 {vdd}

* LOGIC LEVELS THROUGH 1 KOHM
* The sequencer raises en in its BIAS state, microseconds before any count, and holds cal and the
* filter gates low while the loop runs. Every run therefore starts from the operating point with
* these levels, and none of them moves within a run.
ven en_src 0 {vdd}
ren en_src en 1k
rcal cal 0 1k
rflo flo 0 1k
rfmid fmid 0 1k
rfhi fhi 0 1k
rhold c1hold 0 1k
rpre c1pre 0 1k
cen en 0 3f
ccal cal 0 2f

* BIAS CELL AND ITS LOADS
* xiref stands for the pump's input, a four-unit nmos diode of the same size, with its hold capacitor.
xbias en cal iref vtail vvar vlo vmid vhi vamp vdd_bias 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 mult=4 m=4 as=0.15 ad=0.15 ps=1.58 pd=1.58
xciref iref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlpf vctrl vlo vmid vhi flo fmid fhi c1hold c1pre vdd_lpf 0 lpf
xvwin vctrl vlo vhi en vlow vhigh vdd_vwin 0 vwin
xampdet outp outn vmid vamp en amp_ok vdd_vwin 0 ampdet
camp amp_ok 0 2f
clow vlow 0 2f
chigh vhigh 0 2f

* CONTROL VOLTAGE
* vosc carries only the oscillator's own current, so the vctrl admittance leaves out the filter.
vvc vctrl 0 dc {vc} ac 1 pwl(0 {vc} {tstep} {vc} {tstep+0.2n} {vc+dvstep})
vosc vctrl vctrl_osc 0

* BAND CODE, STATIC, THROUGH 1 KOHM
vb0 bs0 0 {vdd*(band%2)}
vb1 bs1 0 {vdd*(floor(band/2)%2)}
vb2 bs2 0 {vdd*(floor(band/4)%2)}
vb3 bs3 0 {vdd*(floor(band/8)%2)}
rb0 bs0 band0 1k
rb1 bs1 band1 1k
rb2 bs2 band2 1k
rb3 bs3 band3 1k

* TAIL CODE, STATIC, THROUGH 1 KOHM
vt0 ts0 0 {vdd*(tcode%2)}
vt1 ts1 0 {vdd*(floor(tcode/2)%2)}
vt2 ts2 0 {vdd*(floor(tcode/4)%2)}
vt3 ts3 0 {vdd*(floor(tcode/8)%2)}
rt0 ts0 tail0 1k
rt1 ts1 tail1 1k
rt2 ts2 tail2 1k
rt3 ts3 tail3 1k

* OSCILLATOR AND COIL
xvco outp outn vctrl_osc vvar vtail tail0 tail1 tail2 tail3 band0 band1 band2 band3 vdd_vco 0 vco
xcoil outp outn coil

* BUFFERS AND THEIR LOADS
xlobuf outp outn lo_p lo_n vdd_lobuf 0 lobuf
xdivbuf outp outn clk vdd_divbuf 0 divbuf
clo_p lo_p 0 200f
clo_n lo_n 0 200f
xpre_p pre clk vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpre_n pre clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
cpre pre 0 5f

* KICK
* A charge pulse across the tank at 1 ns, ikick for 80 ps.
ikick outp outn pulse(0 {ikick} 1n 20p 20p 60p 1)
