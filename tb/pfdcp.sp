dacite-lo PFD, pump and filter bench: charge against phase offset, code sweep, lock ripple and oscillator gain
.include spice/pfd.sp
.include spice/cp.sp
.include spice/lpf.sp
.include spice/bias.sp
.include spice/vwin.sp
.include spice/vco_core.sp
.include spice/vco_bank.sp
.include spice/vco_varactor.sp
.include spice/lobuf.sp
.include spice/divbuf.sp
.include spice/vco.sp
.include tb/coil.sp

* fb runs against ref in pairs of cycles. Pair j (cycles 2j-2 and 2j-1) has fb delayed by oj, and
* its second cycle is the one read. skip moves the second fb pulse alone, for the code runs. The
* held control voltage is frac * vdd + shift through rhold.
.param o1=0 o2=0 o3=0 o4=0 o5=0 o6=0 o7=0 o8=0
.param frac=0.47 shift=0 rhold=1k ref_td=10n ref_period=31.25n skip=0 fb_width=4.958n
.param code=16 band=8 dvc=0 ikick=0 rspoil=10

* SUPPLIES, ONE A BLOCK
vpfd vdd_pfd 0 {vdd}
vcp vdd_cp 0 {vdd}
vlpf vdd_lpf 0 {vdd}
vbias vdd_bias 0 {vdd}
vvwin vdd_vwin 0 {vdd}
vosc vdd_osc 0 {vdd}
vdiv vdd_div 0 {vdd}

* MISMATCH FLAG
* The control section cannot read a parameter, so the run's mismatch switch is brought out on a node.
vmm mm_flag 0 {MC_MM_SWITCH}

* REFERENCE AND FEEDBACK
* ref is a 32 MHz clock through 1 kOhm with 200 ps edges. fb comes from an inverter of the counter's
* own output size, as div_out does, and is high for one pre_out cycle (4.96 ns at 403.35 MHz). Its
* input fs is the counter's inner node dqb, low for that cycle and driven through 1 kOhm with
* 200 ps edges, so an offset is read at the falling edge of fs.
vref rs 0 pulse(0 {vdd} {ref_td} 200p 200p {ref_period/2-0.2n} {ref_period})
vfb fs 0 pwl(0 {vdd}
+ {10n+o1} {vdd} {10n+o1+0.2n} 0 {10n+o1+fb_width} 0 {10n+o1+fb_width+0.2n} {vdd}
+ {41.25n+o1+skip} {vdd} {41.25n+o1+skip+0.2n} 0 {41.25n+o1+skip+fb_width} 0 {41.25n+o1+skip+fb_width+0.2n} {vdd}
+ {72.5n+o2} {vdd} {72.5n+o2+0.2n} 0 {72.5n+o2+fb_width} 0 {72.5n+o2+fb_width+0.2n} {vdd}
+ {103.75n+o2} {vdd} {103.75n+o2+0.2n} 0 {103.75n+o2+fb_width} 0 {103.75n+o2+fb_width+0.2n} {vdd}
+ {135n+o3} {vdd} {135n+o3+0.2n} 0 {135n+o3+fb_width} 0 {135n+o3+fb_width+0.2n} {vdd}
+ {166.25n+o3} {vdd} {166.25n+o3+0.2n} 0 {166.25n+o3+fb_width} 0 {166.25n+o3+fb_width+0.2n} {vdd}
+ {197.5n+o4} {vdd} {197.5n+o4+0.2n} 0 {197.5n+o4+fb_width} 0 {197.5n+o4+fb_width+0.2n} {vdd}
+ {228.75n+o4} {vdd} {228.75n+o4+0.2n} 0 {228.75n+o4+fb_width} 0 {228.75n+o4+fb_width+0.2n} {vdd}
+ {260n+o5} {vdd} {260n+o5+0.2n} 0 {260n+o5+fb_width} 0 {260n+o5+fb_width+0.2n} {vdd}
+ {291.25n+o5} {vdd} {291.25n+o5+0.2n} 0 {291.25n+o5+fb_width} 0 {291.25n+o5+fb_width+0.2n} {vdd}
+ {322.5n+o6} {vdd} {322.5n+o6+0.2n} 0 {322.5n+o6+fb_width} 0 {322.5n+o6+fb_width+0.2n} {vdd}
+ {353.75n+o6} {vdd} {353.75n+o6+0.2n} 0 {353.75n+o6+fb_width} 0 {353.75n+o6+fb_width+0.2n} {vdd}
+ {385n+o7} {vdd} {385n+o7+0.2n} 0 {385n+o7+fb_width} 0 {385n+o7+fb_width+0.2n} {vdd}
+ {416.25n+o7} {vdd} {416.25n+o7+0.2n} 0 {416.25n+o7+fb_width} 0 {416.25n+o7+fb_width+0.2n} {vdd}
+ {447.5n+o8} {vdd} {447.5n+o8+0.2n} 0 {447.5n+o8+fb_width} 0 {447.5n+o8+fb_width+0.2n} {vdd}
+ {478.75n+o8} {vdd} {478.75n+o8+0.2n} 0 {478.75n+o8+fb_width} 0 {478.75n+o8+fb_width+0.2n} {vdd})
rref rs ref 1k
rfb fs dqb 1k
xfbp fb dqb vdd_div vdd_div sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xfbn fb dqb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
cfb fb 0 17f $ modulator clock pin and route; the PFD's own input is in xpfd

* STATIC CONTROLS THROUGH 1 KOHM
ven ens 0 {vdd}
ren ens en 1k
rcal cal 0 1k
rflo flo 0 1k
rfmid fmid 0 1k
rfhi fhi 0 1k
rhold_c c1hold 0 1k
rpre c1pre 0 1k
vc0 cs0 0 {vdd*(code%2)}
vc1 cs1 0 {vdd*(floor(code/2)%2)}
vc2 cs2 0 {vdd*(floor(code/4)%2)}
vc3 cs3 0 {vdd*(floor(code/8)%2)}
vc4 cs4 0 {vdd*(floor(code/16)%2)}
rc0 cs0 icp0 1k
rc1 cs1 icp1 1k
rc2 cs2 icp2 1k
rc3 cs3 icp3 1k
rc4 cs4 icp4 1k

* PFD, PUMP, FILTER, COMPARATORS AND BIAS
* vmeas carries the pump current into vctrl, and vmi the reference current into the pump.
xpfd ref fb up upb dn dnb vdd_pfd 0 pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 iref_cp vout vdd_cp 0 cp
vmeas vout vctrl 0
xlpf vctrl vlo vmid vhi flo fmid fhi c1hold c1pre vdd_lpf 0 lpf
xvwin vctrl vlo vhi en vlow vhigh vdd_vwin 0 vwin
xbias en cal iref_bias vtail vvar vlo vmid vhi vdd_bias 0 bias
vmi iref_bias iref_cp 0
clow vlow 0 2f
chigh vhigh 0 2f

* HOLD
* A locked loop keeps vctrl at its level, so the bench does too, through 1 kOhm. The ripple run
* raises rhold to 1 GOhm, so the filter alone shapes vctrl.
vhold vh 0 {frac*vdd+shift}
rhold vctrl vh {rhold}

* OSCILLATOR FOR THE GAIN
* The oscillator is powered and takes vtail in every run, as on chip, so its tail and varactor
* ladder load the bias cell. Unkicked, it still starts from numerical noise within a few hundred ns,
* and a running tank costs twenty times the steps. The pump runs therefore spoil the coil with
* 10 Ohm across it, which outweighs the core's negative resistance, so the tank rests at its
* balanced bias point. The coil already ties outp to outn through 4 Ohm at DC, so no bias moves.
* Each pump run saves the tank voltage, and the post checks that it stayed quiet. The gain runs
* raise the spoiler to 1 GOhm, far above the tank's 400 Ohm. The control pin has its own source,
* so the varactor does not load the filter twice; C2 already stands for that.
vvc vcosc 0 {0.47*vdd+dvc}
vb0 bs0 0 {vdd*(band%2)}
vb1 bs1 0 {vdd*(floor(band/2)%2)}
vb2 bs2 0 {vdd*(floor(band/4)%2)}
vb3 bs3 0 {vdd*(floor(band/8)%2)}
rb0 bs0 band0 1k
rb1 bs1 band1 1k
rb2 bs2 band2 1k
rb3 bs3 band3 1k
xvco outp outn vcosc vvar vtail band0 band1 band2 band3 vdd_osc 0 vco
xcoil outp outn coil
rspoil outp outn {rspoil}
xlobuf outp outn lo_p lo_n vdd_osc 0 lobuf
xdivbuf outp outn clk vdd_osc 0 divbuf
clo_p lo_p 0 200f
clo_n lo_n 0 200f
xpre_p pre clk vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpre_n pre clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
ikick outp outn pulse(0 {ikick} 1n 20p 20p 60p 1)

.options method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BIAS POINT
op
let iref_a = i(vmi)
let vdd_v = v(vdd_bias)
let sample_flag = v(mm_flag)
set vdd_now = "$&vdd_v"
set sample_run = "$&sample_flag"
wrdata bias_op.txt vdd_v v(vlo) v(vmid) v(vhi) v(vvar) v(vtail) iref_a sample_flag

* CHARGE AGAINST PHASE OFFSET
* Points 1 to 5: vlo, vmid, vhi, and the comparator edges vlo - 50 mV and vhi + 50 mV. vmid takes
* seven offsets, the others five. A step of 0.5 ns and a tolerance of 1e-4 hold the charge of a
* cycle to about 0.2 fC; at the default tolerance it scatters by 1 fC.
set fracs = ( 0.30 0.47 0.64 0.30 0.64 )
set shifts = ( 0 0 0 -0.05 0.05 )
foreach p 1 3 4 5
  alterparam frac = $fracs[$p]
  alterparam shift = $shifts[$p]
  alterparam o1 = -2n
  alterparam o2 = -0.5n
  alterparam o3 = 0
  alterparam o4 = 0.5n
  alterparam o5 = 2n
  alterparam o6 = 2n
  alterparam o7 = 2n
  alterparam o8 = 2n
  reset
  tran 0.5n 322.5n
  let ipump = i(vmeas)
  let held = v(vh)
  let vd = v(outp) - v(outn)
  wrdata charge_{$p}.txt ipump held v(rs) v(fs) vd
end

* The vmid run also finds the lock point. Its offsets rise, so the two read cycles that bracket
* zero charge give the lock offset by linear interpolation. Each cycle is read from 10 ns before
* its reference edge, clear of the pulses and of the falling clock edges. The charge comes from
* integ(), because meas integ misreads it by up to 1.5 fC here. Without a bracket no ripple run
* is made, and the post fails.
alterparam frac = 0.47
alterparam shift = 0
alterparam o1 = -5n
alterparam o2 = -2n
alterparam o3 = -0.5n
alterparam o4 = 0
alterparam o5 = 0.5n
alterparam o6 = 2n
alterparam o7 = 5n
alterparam o8 = 5n
reset
tran 0.5n 447.5n
let ipump = i(vmeas)
let held = v(vh)
let i_pfd = i(vpfd)
let i_cp = i(vcp)
let i_lpf = i(vlpf)
let i_bias = i(vbias)
let i_vwin = i(vvwin)
let vd = v(outp) - v(outn)
wrdata charge_2.txt ipump held v(rs) v(fs) vd v(ref) v(fb) i_pfd i_cp i_lpf i_bias i_vwin v(up) v(upb) v(dn) v(dnb) v(vlow) v(vhigh)
set lock_found = 0
set have_prev = 0
set offsets = ( -5n -2n -0.5n 0 0.5n 2n 5n )
let qsum = integ(i(vmeas))
foreach j 1 2 3 4 5 6 7
  let t_read = 10n + (2*$j - 1)*31.25n
  let t_from = t_read - 10n
  let t_to = t_read + 21.25n
  meas tran qfrom find qsum at=$&t_from > /dev/null
  meas tran qto find qsum at=$&t_to > /dev/null
  let qnow = qto - qfrom
  if $have_prev = 1
    let qbefore = $prev_q
    let dbefore = $prev_d
    if qbefore * qnow <= 0
      if $lock_found = 0
        let td_lock = dbefore - qbefore * ($offsets[$j] - dbefore) / (qnow - qbefore)
        set lock_td = "$&td_lock"
        set lock_found = 1
      end
    end
  end
  set prev_q = "$&qnow"
  set prev_d = "$offsets[$j]"
  set have_prev = 1
end

* NOMINAL RUN ONLY
* A mismatch sample needs the static phase error alone, so it stops here.
if $sample_run < 0.5

* PUMP CODES
* Each code starts from its own operating point, because a code changed within a run leaves the
* mirror gates settling for over 100 ns. With ref every 18 ns from 2 ns, fb at 8 and 14 ns holds up
* for 6 ns and then dn for 6 ns, and the post reads the current over the last 3 ns of each. The
* 0.5 ns step makes trap ring on the current, so the post reads its charge between time points.
alterparam ref_td = 2n
alterparam ref_period = 18n
alterparam o1 = -2n
alterparam skip = -25.25n
alterparam rhold = 100
reset
foreach c 1 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit0 = $c % 2
  let bit1 = floor($c / 2) % 2
  let bit2 = floor($c / 4) % 2
  let bit3 = floor($c / 8) % 2
  let bit4 = floor($c / 16) % 2
  alter vc0 dc = $&bit0 * $vdd_now
  alter vc1 dc = $&bit1 * $vdd_now
  alter vc2 dc = $&bit2 * $vdd_now
  alter vc3 dc = $&bit3 * $vdd_now
  alter vc4 dc = $&bit4 * $vdd_now
  tran 0.5n 21n
  let ipump = i(vmeas)
  let vd = v(outp) - v(outn)
  let code_run = time*0 + $c
  wrdata code_{$c}.txt ipump vd code_run v(upb) v(dn) v(icp0) v(icp1) v(icp2) v(icp3) v(icp4)
end
alterparam ref_td = 10n
alterparam ref_period = 31.25n
alterparam skip = 0
alterparam rhold = 1k

* RIPPLE IN LOCK
* Eight cycles at the lock offset with the filter free, read over the last four.
if $lock_found = 1
  alterparam o1 = $lock_td
  alterparam o2 = $lock_td
  alterparam o3 = $lock_td
  alterparam o4 = $lock_td
  alterparam o5 = $lock_td
  alterparam o6 = $lock_td
  alterparam o7 = $lock_td
  alterparam o8 = $lock_td
  alterparam rhold = 1g
  reset
  tran 0.5n 260n
  let vd = v(outp) - v(outn)
  wrdata ripple.txt v(vctrl) v(rs) v(fs) vd
end
alterparam rhold = 1k

* OSCILLATOR GAIN
* Bands are about 3.7 MHz apart and a set bit adds capacitance, so band 8 at vmid - 50 mV gives a
* first guess of the band nearest 403 MHz. A run on the guess measures the band step at this corner
* and gives the final band, which then runs at vmid - 50 mV (reused when it is the guess) and at
* vmid + 50 mV. Each run starts from a kick near the working amplitude and is read over its last
* 30 ns; 50 ps steps give 50 a cycle.
alterparam ikick = 37.5m
alterparam rspoil = 1g
alterparam band = 8
alterparam dvc = -0.05
reset
tran 50p 120n 0 50p
let vd = v(outp) - v(outn)
meas tran period10 trig vd val=0 rise=1 td=85n targ vd val=0 rise=11 td=85n > /dev/null
let f_first = 10/period10
let band_guess = floor(8 + (f_first - 403e6)/3.7e6 + 0.5)
if band_guess < 0
  let band_guess = 0
end
if band_guess > 15
  let band_guess = 15
end
set f_first = "$&f_first"
set band_guess = "$&band_guess"
set band_run = $band_guess
if $band_guess = 8
  let band_used = time*0 + 8
  let dv = time*0 - 0.05
  wrdata osc_lo.txt vd dv band_used
else
  alterparam band = $band_guess
  reset
  tran 50p 120n 0 50p
  let vd = v(outp) - v(outn)
  meas tran period10 trig vd val=0 rise=1 td=85n targ vd val=0 rise=11 td=85n > /dev/null
  let f_guess = 10/period10
  let step = ($f_first - f_guess) / ($band_guess - 8)
  let band_near = floor($band_guess + (f_guess - 403e6)/step + 0.5)
  if band_near < 0
    let band_near = 0
  end
  if band_near > 15
    let band_near = 15
  end
  set band_run = "$&band_near"
  if $band_run = $band_guess
    let band_used = time*0 + $band_run
    let dv = time*0 - 0.05
    wrdata osc_lo.txt vd dv band_used
  else
    alterparam band = $band_run
    reset
    tran 50p 120n 0 50p
    let vd = v(outp) - v(outn)
    let band_used = time*0 + $band_run
    let dv = time*0 - 0.05
    wrdata osc_lo.txt vd dv band_used
  end
end
alterparam band = $band_run
alterparam dvc = 0.05
reset
tran 50p 120n 0 50p
let vd = v(outp) - v(outn)
let band_used = time*0 + $band_run
let dv = time*0 + 0.05
wrdata osc_hi.txt vd dv band_used
end
.endc

.end
