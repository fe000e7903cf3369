dacite-lo filter forcing bench: vctrl against the ladder taps through BIAS, TAIL, SEARCH, TRIM and CLOSE
.include spice/pfd.sp
.include spice/cp.sp
.include spice/lpf.sp
.include spice/bias.sp
.include spice/vwin.sp
.include spice/vco_core.sp
.include spice/vco_bank.sp
.include spice/vco_varactor.sp
.include spice/vco.sp
.include tb/coil.sp

* SEQUENCE
* Times in seconds. BIAS starts at t_bias and lasts 128 reference cycles of 31.25 ns (4 us). TAIL
* runs the shortest ramp that keeps a code without cal_fail, 65 cycles: code 15 reads high, code 14
* reads low and code 15 is kept. That ramp leaves the least time before TRIM. Nothing in the filter
* or the bias cell changes during SEARCH, so 2 us of its 45.6 us are run. TRIM forces vlo, then vhi,
* each for 32 + 1024 cycles, and CLOSE releases every force for 1 us.
.param t_bias=0.1u t_tail={t_bias+128*31.25n} t_step={t_tail+33*31.25n} t_search={t_tail+65*31.25n}
.param t_trim={t_search+2u} t_hi={t_trim+1056*31.25n} t_close={t_hi+1056*31.25n}
.param edge=150p

* SUPPLIES, ONE A BLOCK
vpfd vdd_pfd 0 {vdd}
vcp vdd_cp 0 {vdd}
vlpf vdd_lpf 0 {vdd}
vbias vdd_bias 0 {vdd}
vvwin vdd_vwin 0 {vdd}
vosc vdd_osc 0 {vdd}

* CONTROL LINES
* The sequencer's outputs reach the blocks through 1.5 kOhm with 150 ps edges, as a logic cell
* and its route drive them.
ven ens 0 pwl(0 0 {t_bias} 0 {t_bias+edge} {vdd})
vcal cals 0 pwl(0 0 {t_bias} 0 {t_bias+edge} {vdd} {t_close} {vdd} {t_close+edge} 0)
vfmid fmids 0 pwl(0 0 {t_bias} 0 {t_bias+edge} {vdd} {t_trim} {vdd} {t_trim+edge} 0)
vpre pres 0 pwl(0 0 {t_bias} 0 {t_bias+edge} {vdd} {t_trim} {vdd} {t_trim+edge} 0)
vhold holds 0 pwl(0 0 {t_trim} 0 {t_trim+edge} {vdd} {t_close} {vdd} {t_close+edge} 0)
vflo flos 0 pwl(0 0 {t_trim} 0 {t_trim+edge} {vdd} {t_hi} {vdd} {t_hi+edge} 0)
vfhi fhis 0 pwl(0 0 {t_hi} 0 {t_hi+edge} {vdd} {t_close} {vdd} {t_close+edge} 0)
ren ens en 1.5k
rcal cals cal 1.5k
rfmid fmids fmid 1.5k
rpre pres c1pre 1.5k
rhold holds c1hold 1.5k
rflo flos flo 1.5k
rfhi fhis fhi 1.5k

* PUMP, IDLE
* The logic holds the code at 0 while vctrl is forced, and the PFD rests with ref and fb low.
rref ref 0 1k
rfb fb 0 1k
rc0 icp0 0 1k
rc1 icp1 0 1k
rc2 icp2 0 1k
rc3 icp3 0 1k
rc4 icp4 0 1k
xpfd ref fb up upb dn dnb vdd_pfd 0 pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 iref vctrl vdd_cp 0 cp

* FILTER, COMPARATORS AND BIAS
xlpf vctrl vlo vmid vhi flo fmid fhi c1hold c1pre vdd_lpf 0 lpf
xvwin vctrl vlo vhi en vlow vhigh vdd_vwin 0 vwin
xbias en cal iref vtail vvar vlo vmid vhi vamp vdd_bias 0 bias
clow vlow 0 2f
chigh vhigh 0 2f

* OSCILLATOR
* The oscillator takes vtail and vvar from the bias cell and puts its varactor on vctrl, as on chip.
* 10 Ohm across the coil outweighs the core's negative resistance, so the tank rests at its bias
* point instead of starting from numerical noise. The coil already ties outp to outn through 4 Ohm
* at DC, so no bias moves, and the varactor loads vctrl with its small-signal capacitance. Band 8 is set through 1 kOhm.
rb0 band0 0 1k
rb1 band1 0 1k
rb2 band2 0 1k
vb3 bs3 0 {vdd}
rb3 bs3 band3 1k
* The tail code from the logic through 1 kOhm, as TAIL steps it: 15, then 14 for one step, then
* 15 kept. Only tail0 moves.
vtcode tcode_src 0 {vdd}
vtcode0 tcode0_src 0 pwl(0 {vdd} {t_step} {vdd} {t_step+edge} 0 {t_search} 0 {t_search+edge} {vdd})
rtail0 tcode0_src tail0 1k
rtail1 tcode_src tail1 1k
rtail2 tcode_src tail2 1k
rtail3 tcode_src tail3 1k
xvco outp outn vctrl vvar vtail tail0 tail1 tail2 tail3 band0 band1 band2 band3 vdd_osc 0 vco
xcoil outp outn coil
rspoil outp outn 10

.options method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The run ends 1 us after t_close.
tran 10n 75.13125u 0 50n
let vdd_v = v(vdd_lpf)
let vd = v(outp) - v(outn)
wrdata timing.txt vdd_v v(vctrl) v(vlo) v(vmid) v(vhi) v(flo) v(fhi) v(c1hold) vd
.endc

.end
