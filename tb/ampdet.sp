dacite-lo amplitude detector bench: the trip point under a slowly falling tank swing
.include spice/bias.sp
.include spice/lpf.sp
.include spice/ampdet.sp

* SWING
* The tank is a 410 MHz sine, inside band 8's 376 to 422 MHz at vmid over the corners, from
* 200 Ohm a side, the coil's own parallel resistance (Q omega L, 405 Ohm across the tank). The
* detector's gates load it through their coupling caps, so the bench reads the swing at outp and
* outn, never the source's setting. The envelope decays from 340 mV of differential peak to 220 mV
* over the 10 us run, about 12 mV/us near the threshold. amp_ok falls a few tenths of a microsecond
* after the crossing, which reads the trip a few mV low (5.3 mV less at twice the rate, slow
* corner).
.param f_tank=410meg swing_start=0.34 decay={ln(0.34/0.22)/10u} vcm={vdd/2}

* SUPPLIES, ONE A BLOCK
vbias vdd_bias 0 {vdd}
vvwin vdd_vwin 0 {vdd}
vlpf vdd_lpf 0 {vdd}

* LOGIC LEVELS THROUGH 1 KOHM, AS IN TAIL
* en and cal are high, vctrl is forced to vmid and C1 precharged there. None of them moves.
ven en_src 0 {vdd}
ren en_src en 1k
vcal cal_src 0 {vdd}
rcal cal_src cal 1k
vfmid fmid_src 0 {vdd}
rfmid fmid_src fmid 1k
vpre pre_src 0 {vdd}
rpre pre_src c1pre 1k
rflo flo 0 1k
rfhi fhi 0 1k
rhold c1hold 0 1k
cen en 0 3f
ccal cal 0 2f

* BIAS CELL AND ITS LOADS
* xiref stands for the pump's input diode with its hold capacitor, as in the vco bench. The filter
* holds vctrl and C1 on vmid. The vwin comparators load only vlo and vhi, so they are left out.
xbias en cal iref vtail vvar vlo vmid vhi vamp vdd_bias 0 bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 mult=4 m=4 as=0.15 ad=0.15 ps=1.58 pd=1.58
xciref iref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlpf vctrl vlo vmid vhi flo fmid fhi c1hold c1pre vdd_lpf 0 lpf

* TANK
vcm cm 0 {vcm}
vsp sp cm sin(0 {swing_start/2} {f_tank} 0 {decay})
vsn sn cm sin(0 {-swing_start/2} {f_tank} 0 {decay})
rsp sp outp 200
rsn sn outn 200

* DETECTOR AND ITS LOAD
xampdet outp outn vmid vamp en amp_ok vdd_vwin 0 ampdet
camp amp_ok 0 2f

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 200 ps steps, 12 a cycle, read the same trip as 100 ps within 0.1 mV at half the time.
save outp outn amp_ok vdd_vwin
tran 200p 10u 0 200p
let vd = v(outp) - v(outn)
let vdd_v = v(vdd_vwin)
wrdata trip.txt vd v(amp_ok) vdd_v
.endc
.end
