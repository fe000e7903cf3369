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
* 200 ps edges, so an offset is read at the falling edge of fs. Cycle k (from 0) has its reference
* edge at 10 ns + k * 31.25 ns and fb delayed by ok. The netlist holds the phase runs' four cycles;
* the other runs alter vfb and vref.
.param o0=-0.5n o1=-0.5n o2=0 o3=0.5n fb_width=4.958n
vref rs 0 pulse(0 {vdd} 10n 200p 200p 15.425n 31.25n)
vfb fs 0 pwl(0 {vdd}
+ {10n+o0} {vdd} {10n+o0+0.2n} 0 {10n+o0+fb_width} 0 {10n+o0+fb_width+0.2n} {vdd}
+ {41.25n+o1} {vdd} {41.25n+o1+0.2n} 0 {41.25n+o1+fb_width} 0 {41.25n+o1+fb_width+0.2n} {vdd}
+ {72.5n+o2} {vdd} {72.5n+o2+0.2n} 0 {72.5n+o2+fb_width} 0 {72.5n+o2+fb_width+0.2n} {vdd}
+ {103.75n+o3} {vdd} {103.75n+o3+0.2n} 0 {103.75n+o3+fb_width} 0 {103.75n+o3+fb_width+0.2n} {vdd})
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
vc0 cs0 0 0 $ pump code 16
vc1 cs1 0 0
vc2 cs2 0 0
vc3 cs3 0 0
vc4 cs4 0 {vdd}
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
xbias en cal iref_bias vtail vvar vlo vmid vhi vamp vdd_bias 0 bias
vmi iref_bias iref_cp 0
clow vlow 0 2f
chigh vhigh 0 2f

* HOLD
* A locked loop keeps vctrl at its level, so the bench does too, through 1 kOhm. The ripple run
* raises rhold to 1 MOhm, so the filter alone shapes the ripple while the hold still carries the
* pump's and filter's leakage (1.3 nA at fast transistors and 85 C, 1.3 mV across 1 MOhm).
vhold vh 0 {0.47*vdd}
rhold vctrl vh 1k

* OSCILLATOR FOR THE GAIN
* The oscillator is powered and takes vtail in every run, as on chip, so its tail and varactor
* ladder load the bias cell. Unkicked, it still starts from numerical noise within a few hundred ns,
* and a running tank costs twenty times the steps. The pump runs therefore spoil the coil with
* 10 Ohm across it, which outweighs the core's negative resistance, so the tank rests at its
* balanced bias point. The coil already ties outp to outn through 4 Ohm at DC, so no bias moves.
* Each pump run saves the tank voltage, and the post checks that it stayed quiet. The gain runs
* raise the spoiler to 1 GOhm, far above the tank's 400 Ohm. The control pin has its own source,
* so the varactor does not load the filter twice; C2 already stands for that.
vvc vcosc 0 {0.47*vdd}
vb0 bs0 0 0 $ band 8
vb1 bs1 0 0
vb2 bs2 0 0
vb3 bs3 0 {vdd}
rb0 bs0 band0 1k
rb1 bs1 band1 1k
rb2 bs2 band2 1k
rb3 bs3 band3 1k
* Tail code 15, the code that TAIL keeps when the ramp is skipped, from the logic through 1 kOhm.
vtcode tcode_src 0 {vdd}
rtail0 tcode_src tail0 1k
rtail1 tcode_src tail1 1k
rtail2 tcode_src tail2 1k
rtail3 tcode_src tail3 1k
xvco outp outn vcosc vvar vtail tail0 tail1 tail2 tail3 band0 band1 band2 band3 vdd_osc 0 vco
xcoil outp outn coil
rspoil outp outn 10
xlobuf outp outn lo_p lo_n vdd_osc 0 lobuf
xdivbuf outp outn clk vdd_osc 0 divbuf
clo_p lo_p 0 200f
clo_n lo_n 0 200f
xpre_p pre clk vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpre_n pre clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
ikick outp outn pulse(0 0 1n 20p 20p 60p 1)

.options method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STATIC PHASE ERROR
* Points 1 to 5: vlo, vmid, vhi, and the comparator edges vlo - 50 mV and vhi + 50 mV, each from its
* own operating point. The first pulse after an operating point carries up to 1 fC more or less than
* the steady ones, so cycle 0 only warms the pump, and cycles 1 to 3 are read at -0.5, 0 and +0.5 ns.
* A step of 0.5 ns in offset changes the next cycle's charge by under 0.02 fC. Trap at a tolerance of
* 1e-4 reads the lock 2 to 4 ps later than at 1e-5, and 1e-3 moves it by 20 ps, so the tolerance
* stays; the 2 ns step only thins the quiet part of each cycle. vmid runs first, and its first point
* is the bias point that the post reads.
tran 2n 126n
let vdd_v = v(vdd_bias)
let sample_flag = v(mm_flag)
let vdd_first = vdd_v[0]
let flag_first = sample_flag[0]
set vdd_now = "$&vdd_first"
set sample_run = "$&flag_first"
let ipump = i(vmeas)
let held = v(vh)
let iref_a = i(vmi)
let i_pfd = i(vpfd)
let i_cp = i(vcp)
let i_lpf = i(vlpf)
let i_bias = i(vbias)
let i_vwin = i(vvwin)
let vd = v(outp) - v(outn)
wrdata charge_2.txt ipump held v(rs) v(fs) vd v(ref) v(fb) i_pfd i_cp i_lpf i_bias i_vwin v(upb) v(dn) v(vlow) v(vhigh) vdd_v v(vlo) v(vmid) v(vhi) v(vvar) v(vtail) iref_a sample_flag

* The lock offset at vmid, for the ripple run, from the two read cycles that bracket zero charge.
* Each cycle is read from 10 ns before its reference edge, clear of the pulses and of the falling
* clock edges. The charge comes from integ(), because meas integ misreads it by up to 1.5 fC here.
* Without a bracket no ripple run is made, and the post fails.
set lock_found = 0
set offsets = ( -0.5n -0.5n 0 0.5n )
let qsum = integ(i(vmeas))
let qbefore = 0
foreach j 2 3 4
  let t_from = 10n + ($j - 1) * 31.25n - 10n
  let t_to = t_from + 31.25n
  meas tran qfrom find qsum at=$&t_from > /dev/null
  meas tran qto find qsum at=$&t_to > /dev/null
  let qnow = qto - qfrom
  if $j > 2
    if qbefore * qnow <= 0
      if $lock_found = 0
        let offset_now = $offsets[$j]
        let offset_before = $offsets[$jprev]
        let td_lock = offset_before - qbefore * (offset_now - offset_before) / (qnow - qbefore)
        set lock_td = "$&td_lock"
        set lock_found = 1
      end
    end
  end
  let qbefore = qnow
  set jprev = $j
end

set shares = ( 0.30 0.47 0.64 0.30 0.64 )
set shifts = ( 0 0 0 -0.05 0.05 )
foreach p 1 3 4 5
  let shift = $shifts[$p]
  let level = $shares[$p] * $vdd_now + shift
  alter vhold dc = $&level
  tran 2n 126n
  let ipump = i(vmeas)
  let held = v(vh)
  let vd = v(outp) - v(outn)
  wrdata charge_{$p}.txt ipump held v(rs) v(fs) vd
end
let level = 0.47 * $vdd_now
alter vhold dc = $&level

* NOMINAL RUN ONLY
* A mismatch sample needs the static phase error alone, so it stops here.
if $sample_run < 0.5

* CHARGE GAIN AT 5 NS
* Cycles at -5, -5, +5 and +5 ns at vmid. The jump to +5 ns leaves 0.09 fC in the next cycle, so
* the post reads the second cycle of each pair.
set wide = ( -5n -5n 5n 5n )
set fb_points = ( 0 $vdd_now )
foreach cycle 1 2 3 4
  let fb_edge = 10n + ($cycle - 1) * 31.25n + $wide[$cycle]
  let fb_back = fb_edge + 4.958n
  let fb_edge_end = fb_edge + 0.2n
  let fb_back_end = fb_back + 0.2n
  set fb_points = ( $fb_points $&fb_edge $vdd_now $&fb_edge_end 0 $&fb_back 0 $&fb_back_end $vdd_now )
end
alter vfb pwl = [ $fb_points ]
tran 2n 126n
let ipump = i(vmeas)
let held = v(vh)
let vd = v(outp) - v(outn)
wrdata charge_wide.txt ipump held v(rs) v(fs) vd

* RIPPLE IN LOCK
* Six cycles at the lock offset with the filter free, read over the last four.
if $lock_found = 1
  set fb_points = ( 0 $vdd_now )
  foreach cycle 0 1 2 3 4 5
    let fb_edge = 10n + $cycle * 31.25n + $lock_td
    let fb_back = fb_edge + 4.958n
    let fb_edge_end = fb_edge + 0.2n
    let fb_back_end = fb_back + 0.2n
    set fb_points = ( $fb_points $&fb_edge $vdd_now $&fb_edge_end 0 $&fb_back 0 $&fb_back_end $vdd_now )
  end
  alter vfb pwl = [ $fb_points ]
  alter rhold = 1meg
  tran 2n 170n
  let vd = v(outp) - v(outn)
  wrdata ripple.txt v(vctrl) v(rs) v(fs) vd
  alter rhold = 1k
end

* PUMP CODES
* Each code starts from its own operating point, because a code changed within a run leaves the
* mirror gates settling for over 100 ns. With ref every 18 ns from 2 ns, fb at 8 and 14 ns holds up
* for 6 ns and then dn for 6 ns, and the post reads the current over the last 3 ns of each. The
* 0.5 ns step makes trap ring on the current, so the post reads its charge between time points.
* A tolerance of 1e-3 moves the currents by under 0.06 % from 1e-4, and the runs hold vctrl through
* 100 Ohm.
option reltol=1e-3
alter vref pulse = [ 0 $vdd_now 2n 200p 200p 8.8n 18n ]
alter vfb pwl = [ 0 $vdd_now 8n $vdd_now 8.2n 0 12.958n 0 13.158n $vdd_now 14n $vdd_now 14.2n 0 18.958n 0 19.158n $vdd_now ]
alter rhold = 100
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
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = $vdd_now
alter rhold = 1k

* OSCILLATOR GAIN
* Bands are about 3.7 MHz apart and a set bit adds capacitance, so band 8 at vmid - 50 mV gives a
* first guess of the band nearest 403 MHz. A run on the guess measures the band step at this corner
* and gives the final band, which then runs at vmid - 50 mV (reused when it is the guess) and at
* vmid + 50 mV. Each run starts from a kick near the working amplitude. The first run lasts 40 ns
* and the others 45 ns, the band step is read over 10 cycles from 15 ns and the post reads the last
* 25 ns, and 50 ps steps give 50 a cycle. The frequency still drifts by about 0.3 MHz at 45 ns,
* much the same in both runs of a band, so the gain reads 5 % above that of 120 ns runs and the
* spur 0.4 dB higher.
alter rspoil = 1g
alter ikick pulse = [ 0 37.5m 1n 20p 20p 60p 1 ]
let vc_low = 0.47 * $vdd_now - 0.05
let vc_high = 0.47 * $vdd_now + 0.05
set vc_high = "$&vc_high"
alter vvc dc = $&vc_low
tran 50p 40n 0 50p
let vd = v(outp) - v(outn)
meas tran period10 trig vd val=0 rise=1 td=10n targ vd val=0 rise=11 td=10n > /dev/null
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
let bit0 = $band_guess % 2
let bit1 = floor($band_guess / 2) % 2
let bit2 = floor($band_guess / 4) % 2
let bit3 = floor($band_guess / 8) % 2
alter vb0 dc = $&bit0 * $vdd_now
alter vb1 dc = $&bit1 * $vdd_now
alter vb2 dc = $&bit2 * $vdd_now
alter vb3 dc = $&bit3 * $vdd_now
tran 50p 45n 0 50p
let vd = v(outp) - v(outn)
set band_run = $band_guess
if $band_guess = 8
  let f_guess = $f_first
else
  meas tran period10 trig vd val=0 rise=1 td=15n targ vd val=0 rise=11 td=15n > /dev/null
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
end
if $band_run = $band_guess
  let band_used = time*0 + $band_run
  let dv = time*0 - 0.05
  wrdata osc_lo.txt vd dv band_used
else
  let bit0 = $band_run % 2
  let bit1 = floor($band_run / 2) % 2
  let bit2 = floor($band_run / 4) % 2
  let bit3 = floor($band_run / 8) % 2
  alter vb0 dc = $&bit0 * $vdd_now
  alter vb1 dc = $&bit1 * $vdd_now
  alter vb2 dc = $&bit2 * $vdd_now
  alter vb3 dc = $&bit3 * $vdd_now
  tran 50p 45n 0 50p
  let vd = v(outp) - v(outn)
  let band_used = time*0 + $band_run
  let dv = time*0 - 0.05
  wrdata osc_lo.txt vd dv band_used
end
alter vvc dc = $vc_high
tran 50p 45n 0 50p
let vd = v(outp) - v(outn)
let band_used = time*0 + $band_run
let dv = time*0 + 0.05
wrdata osc_hi.txt vd dv band_used
end
.endc

.end
