dacite-lo oscillator bench: core, bank, varactor and coil, fed by the bias cell, with the buffers as loads
.include spice/bias.sp
.include spice/vwin.sp
.include spice/lpf.sp
.include spice/vco_core.sp
.include spice/vco_bank.sp
.include spice/vco_varactor.sp
.include spice/lobuf.sp
.include spice/divbuf.sp
.include spice/ampdet.sp
.include spice/vco.sp
.include tb/coil.sp

* vctrl: 0 is the low vwin threshold, 1 the bias cell's vmid, 2 the high vwin threshold, 3 the
* step run from vmid - 50 mV, 4 the vlo tap and 5 the vhi tap. The deck sets the levels from its
* own DC sweep.
.param band=15 tcode=15 vc_mode=0 ikick=142.5u dvstep=0 tstep=250n
.param vc_low=0.45 vc_mid=0.846 vc_high=1.25 vc_lo=0.54 vc_hi=1.152
.param vc={vc_mode==0 ? vc_low : vc_mode==1 ? vc_mid : vc_mode==2 ? vc_high : vc_mode==3 ? vc_mid-0.05 : vc_mode==4 ? vc_lo : vc_hi}
.include tb/vco_fixture.sp

* Trap integration at 100 ps, 23 to 27 points a cycle. dacite_lo.vco_post puts back the phase
* that trap loses in each step, which leaves the frequency within 0.01 % of a run at 43 ps.
* trtol = 20 lets the 100 ps limit set nearly every step; at the default of 7 the truncation check
* rejects about a fifth of them, and the uneven steps scatter the frequency by about 10 kHz.
.options method=trap trtol=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* VWIN THRESHOLDS
* vctrl is swept across both comparators. vlow falls as vctrl rises past vlo - 50 mV and vhigh
* rises past vhi + 50 mV, so the loop can use vctrl only between the two crossings. Every point
* needs gmin stepping, about 0.3 s, so the whole range is swept in 50 mV steps and only 56 mV
* around each coarse crossing in 4 mV steps, on the same 4 mV grid from 0.25 V as a single fine
* sweep. A coarse crossing lies within half a step, 25 mV, of the flag's edge, and a fine one
* within 0.5 mV for flags about 3 mV wide.
dc vvc 0.25 1.45 50m
let half = v(vdd_vco)[0] / 2
meas dc coarse_low when v(vlow)=$&half fall=1 > /dev/null
meas dc coarse_high when v(vhigh)=$&half rise=1 > /dev/null
meas dc vmid_level find v(vmid) at=0.8 > /dev/null
meas dc vlo_level find v(vlo) at=0.8 > /dev/null
meas dc vhi_level find v(vhi) at=0.8 > /dev/null
wrdata window.txt v(vctrl) v(vlow) v(vhigh) v(vlo) v(vmid) v(vhi) v(vvar) v(vtail) v(vdd_vco)
let low_start = 0.25 + 4m * floor((coarse_low - 0.276) / 4m)
let low_stop = low_start + 56m
let high_start = 0.25 + 4m * floor((coarse_high - 0.276) / 4m)
let high_stop = high_start + 56m
set half_supply = $&half
set low_from = $&low_start
set low_to = $&low_stop
set high_from = $&high_start
set high_to = $&high_stop
set level_mid = $&vmid_level
set level_lo = $&vlo_level
set level_hi = $&vhi_level
dc vvc $low_from $low_to 4m
meas dc vwin_low when v(vlow)=$half_supply fall=1 > /dev/null
wrdata window_low.txt v(vctrl) v(vlow) v(vhigh) v(vdd_vco)
set threshold_low = $&vwin_low
dc vvc $high_from $high_to 4m
meas dc vwin_high when v(vhigh)=$half_supply rise=1 > /dev/null
wrdata window_high.txt v(vctrl) v(vlow) v(vhigh) v(vdd_vco)
set threshold_high = $&vwin_high
destroy all
alterparam vc_low = $threshold_low
alterparam vc_high = $threshold_high
alterparam vc_mid = $level_mid
alterparam vc_lo = $level_lo
alterparam vc_hi = $level_hi

* START-UP
* Band 15 closes every switch, so the bank's loss is highest, and the low threshold gives the
* lowest frequency, where the coil's parallel resistance (omega L Q) is lowest. That is the
* lowest-Q setting, and it starts from a kick of 142.5 uA for 80 ps, about 1 mV. BIAS holds tail
* code 15 while the oscillator starts, so this run is at code 15. It lasts 400 ns, so the envelope
* is seen flat over its last 160 ns. The band run of that setting comes later, at the kept code.
alterparam band=15
alterparam vc_mode=0
alterparam ikick=142.5u
reset
tran 100p 400n 0 100p
let vd = v(outp) - v(outn)
wrdata startup.txt vd v(clk) v(vctrl) v(vdd_vco) i(vcore) i(vlobuf) i(vdivbuf)
destroy all

* TAIL RAMP
* The deck follows lo_ctrl's TAIL state at band 8 and vmid: from code 15 down, one run a code, with
* amp_ok read at 400 ns, and a stop at the first low read. The kept code is one above the lowest
* code that read high, or 15 if code 15 reads low. Every run below uses it, and
* dacite_lo.vco_post repeats the rule on the ramp files. A 37.5 mA kick settles the swing within
* 150 ns, and the detector follows it within another 200 ns, so 400 ns stands for the 1 us step.
set lowest = -1
foreach c 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  alterparam band=8
  alterparam vc_mode=1
  alterparam ikick=37.5m
  alterparam tcode=$c
  reset
  tran 100p 400n 0 100p
  let vd = v(outp) - v(outn)
  wrdata ramp{$c}.txt v(amp_ok) vd i(vcore)
  meas tran ok_level find v(amp_ok) at=399n > /dev/null
  if ok_level < $half_supply
    destroy all
    break
  end
  set lowest = $c
  destroy all
end
let kept = $lowest + 1
if kept = 0
  let kept = 15
end
if kept = 16
  let kept = 15
end
set tail_kept = $&kept
alterparam tcode = $tail_kept
let tail_code = kept
wrdata tail_code.txt tail_code
destroy all

* EVERY BAND AT BOTH THRESHOLDS AND VMID
* Each run starts from a 37.5 mA kick, about 0.3 V, and is read over its last 20 ns. The tank's
* common mode drops by about 70 mV as the swing builds, and the varactor drains recover with a
* time constant of 30 to 100 ns, so at 80 ns the frequency still reads 0.2 to 1 MHz above where
* it settles. That reads the overlap up to 5 points low (ss_cold), but the highest frequency is
* a row of its own, so band 0 at the high threshold runs for 200 ns. Band 15 at the low threshold,
* the lowest-Q setting, runs here at the kept code like every other point. The vmid runs also find the band nearest channel 5
* (403.65 MHz) for the tap and step runs, from four periods after 60 ns with trap's lag of 0.5 %
* at 100 ps undone. Four periods end by 75 ns down to 345 MHz.
let best_error = 1e12
let best_band = -1
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach k 0 1 2
    let stop = 80e-9
    if $b = 0
      if $k = 2
        let stop = 200e-9
      end
    end
    alterparam band=$b
    alterparam vc_mode=$k
    alterparam ikick=37.5m
    reset
    tran 100p $&stop 0 100p
    let vd = v(outp) - v(outn)
    wrdata freq{$b}_{$k}.txt vd v(clk) v(vctrl) v(vdd_vco) v(xvco.xvaractor.xp_high) i(vcore) i(vlobuf) i(vdivbuf) i(vbias) i(vvwin) v(lo_p) v(lo_n)
    if $k = 1
      meas tran period4 trig vd val=0 rise=1 td=60n targ vd val=0 rise=5 td=60n > /dev/null
      let error = abs(tan(3.14159265e-10*4/period4)/3.14159265e-10 - 403.65e6)
      if error < best_error
        let best_error = error
        let best_band = $b
      end
    end
    destroy all
  end
end

* CHORD OF THE GAIN TRIM
* The trim counts the oscillator with vctrl forced to vlo and then to vhi, so the band nearest
* channel 5 is also run at both taps. At 80 ns the drift would differ between the taps by up to
* 0.2 MHz of the 7 MHz between them, so these runs last 200 ns.
foreach k 4 5
  alterparam band=$&best_band
  alterparam vc_mode=$k
  alterparam ikick=37.5m
  reset
  tran 100p 200n 0 100p
  let vd = v(outp) - v(outn)
  wrdata chord{$&best_band}_{$k}.txt vd v(vctrl)
  destroy all
end

* STEP OF VCTRL AT VMID
* vctrl steps from vmid - 50 mV to vmid + 50 mV at 250 ns. Before 200 ns the frequency still
* drifts after the kick by several percent of the step, which would read as a lower gain.
alterparam band=$&best_band
alterparam vc_mode=3
alterparam dvstep=0.1
alterparam ikick=37.5m
reset
tran 100p 450n 0 100p
let vd = v(outp) - v(outn)
wrdata step{$&best_band}.txt vd
destroy all

* VCTRL LOADING
* Small-signal admittance into the oscillator's vctrl pin, band as in the step run, vctrl at vmid.
alterparam vc_mode=1
alterparam dvstep=0
alterparam ikick=0
reset
ac dec 20 10k 10meg
let yr = real(i(vosc))
let yi = imag(i(vosc))
wrdata vctrl_ac.txt yr yi
.endc
.end
