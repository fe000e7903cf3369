dacite-lo PFD, pump and filter bench: charge against phase offset, lock ripple and oscillator gain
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
* its second cycle is the one read. The held control voltage is frac * vdd + shift through rhold.
.param o1=0 o2=0 o3=0 o4=0 o5=0 o6=0 o7=0 o8=0
.param frac=0.47 shift=0 rhold=1k
.param code=16 osc_on=0 band=8 dvc=0 ikick=0

* SUPPLIES, ONE A BLOCK
vpfd vdd_pfd 0 {vdd}
vcp vdd_cp 0 {vdd}
vlpf vdd_lpf 0 {vdd}
vbias vdd_bias 0 {vdd}
vvwin vdd_vwin 0 {vdd}
vosc vdd_osc 0 {vdd}

* REFERENCE AND FEEDBACK, 32 MHZ THROUGH 1 KOHM WITH 200 PS EDGES
vref rs 0 pulse(0 {vdd} 10n 200p 200p 15.425n 31.25n)
vfb fs 0 pwl(0 0
+ {10n+o1} 0 {10n+o1+0.2n} {vdd} {10n+o1+15.625n} {vdd} {10n+o1+15.825n} 0
+ {41.25n+o1} 0 {41.25n+o1+0.2n} {vdd} {41.25n+o1+15.625n} {vdd} {41.25n+o1+15.825n} 0
+ {72.5n+o2} 0 {72.5n+o2+0.2n} {vdd} {72.5n+o2+15.625n} {vdd} {72.5n+o2+15.825n} 0
+ {103.75n+o2} 0 {103.75n+o2+0.2n} {vdd} {103.75n+o2+15.625n} {vdd} {103.75n+o2+15.825n} 0
+ {135n+o3} 0 {135n+o3+0.2n} {vdd} {135n+o3+15.625n} {vdd} {135n+o3+15.825n} 0
+ {166.25n+o3} 0 {166.25n+o3+0.2n} {vdd} {166.25n+o3+15.625n} {vdd} {166.25n+o3+15.825n} 0
+ {197.5n+o4} 0 {197.5n+o4+0.2n} {vdd} {197.5n+o4+15.625n} {vdd} {197.5n+o4+15.825n} 0
+ {228.75n+o4} 0 {228.75n+o4+0.2n} {vdd} {228.75n+o4+15.625n} {vdd} {228.75n+o4+15.825n} 0
+ {260n+o5} 0 {260n+o5+0.2n} {vdd} {260n+o5+15.625n} {vdd} {260n+o5+15.825n} 0
+ {291.25n+o5} 0 {291.25n+o5+0.2n} {vdd} {291.25n+o5+15.625n} {vdd} {291.25n+o5+15.825n} 0
+ {322.5n+o6} 0 {322.5n+o6+0.2n} {vdd} {322.5n+o6+15.625n} {vdd} {322.5n+o6+15.825n} 0
+ {353.75n+o6} 0 {353.75n+o6+0.2n} {vdd} {353.75n+o6+15.625n} {vdd} {353.75n+o6+15.825n} 0
+ {385n+o7} 0 {385n+o7+0.2n} {vdd} {385n+o7+15.625n} {vdd} {385n+o7+15.825n} 0
+ {416.25n+o7} 0 {416.25n+o7+0.2n} {vdd} {416.25n+o7+15.625n} {vdd} {416.25n+o7+15.825n} 0
+ {447.5n+o8} 0 {447.5n+o8+0.2n} {vdd} {447.5n+o8+15.625n} {vdd} {447.5n+o8+15.825n} 0
+ {478.75n+o8} 0 {478.75n+o8+0.2n} {vdd} {478.75n+o8+15.625n} {vdd} {478.75n+o8+15.825n} 0)
rref rs ref 1k
rfb fs fb 1k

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
* The oscillator stays powered, so its varactor ladder loads vvar as on chip, but its tail gate is
* held at vdd in the pump runs (osc_on = 0) and takes vtail only in the gain runs. Its control pin
* has its own source, so the varactor does not load the filter twice; C2 already stands for that.
rtail_on vtail vtail_osc {osc_on > 0.5 ? 1 : 1e12}
rtail_off vdd_osc vtail_osc {osc_on > 0.5 ? 1e12 : 1}
vvc vcosc 0 {0.47*vdd+dvc}
vb0 bs0 0 {vdd*(band%2)}
vb1 bs1 0 {vdd*(floor(band/2)%2)}
vb2 bs2 0 {vdd*(floor(band/4)%2)}
vb3 bs3 0 {vdd*(floor(band/8)%2)}
rb0 bs0 band0 1k
rb1 bs1 band1 1k
rb2 bs2 band2 1k
rb3 bs3 band3 1k
xvco outp outn vcosc vvar vtail_osc band0 band1 band2 band3 vdd_osc 0 vco
xcoil outp outn coil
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
wrdata bias_op.txt vdd_v v(vlo) v(vmid) v(vhi) v(vvar) v(vtail) iref_a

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
  wrdata charge_{$p}.txt ipump held v(rs) v(fs)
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
wrdata charge_2.txt ipump held v(rs) v(fs) i_pfd i_cp i_lpf i_bias i_vwin v(up) v(upb) v(dn) v(dnb) v(vlow) v(vhigh)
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

* PUMP CODES 1 AND 31
* Offsets of -5 and +5 ns at vmid give the current from the charge.
foreach c 1 31
  alterparam code = $c
  alterparam o1 = -5n
  alterparam o2 = 5n
  alterparam o3 = 5n
  alterparam o4 = 5n
  alterparam o5 = 5n
  alterparam o6 = 5n
  alterparam o7 = 5n
  alterparam o8 = 5n
  reset
  tran 0.5n 135n
  let ipump = i(vmeas)
  let code_now = time*0 + $c
  wrdata code_{$c}.txt ipump v(rs) v(fs) code_now
end
alterparam code = 16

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
  wrdata ripple.txt v(vctrl) v(rs) v(fs)
end
alterparam rhold = 1k

* OSCILLATOR GAIN
* Bands are about 3.7 MHz apart and a set bit adds capacitance, so band 8 at vmid - 50 mV gives a
* first guess of the band nearest 403 MHz. A run on the guess measures the band step at this corner
* and gives the final band, which then runs at vmid - 50 mV (reused when it is the guess) and at
* vmid + 50 mV. Each run starts from a kick near the working amplitude and is read over its last
* 30 ns; 50 ps steps give 50 a cycle.
alterparam osc_on = 1
alterparam ikick = 37.5m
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
.endc

.end
