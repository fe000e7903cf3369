prescaler speed testbench, every period against mc from the counter, clock stepped from 460 MHz
.include spice/prescaler.sp
.include spice/pcounter.sp
.include spice/divbuf.sp
.include tb/divider_fixture.sp
.include tb/drive_floor.sp

.param fclk_mhz=460

* SUPPLIES
vpre vdd_pre 0 {vdd}
vcnt vdd_cnt 0 {vdd}
vdivbuf vdd_divbuf 0 {vdd}
vword vdd_word 0 {vdd}

* CLOCK THROUGH DIVBUF
xdrive outp outn clk vdd_divbuf 0 divider_drive freq={fclk_mhz*1e6} vtank={vtank} vcm={0.5*vdd}

* PRESCALER AND ITS COUNTER
xpre clk mc pre_out vdd_pre 0 prescaler
xcnt pre_out p0 p1 p2 p3 s mc div_out vdd_cnt 0 pcounter
cpre pre_out 0 3f $ wire estimates of the divider assembly
cmc mc 0 1f $ wire estimates of the divider assembly

* LOADS
* The band-search counter on pre_out, and the PFD fb input and modulator clock on div_out.
clogic pre_out 0 5f
cdiv div_out 0 10f

* WORD, P = 4 AND S = 1
* N = 9, so every divider period holds one divide by 3 and three divides by 2.
rp0 p0 0 1k
rp1 p1 0 1k
rp2 vdd_word p2 1k
rp3 p3 0 1k
rs vdd_word s 1k

* RUN
* One run a clock, each 90 cycles long at 50 steps a cycle: 10 cycles to settle from the
* operating point, then 80 cycles, which hold at least 32 prescaler periods (8 divider periods).
* The clock rises in 20 % steps from 460 to 2848 MHz and stops after the first clock whose check
* below fails. If 460 MHz fails, the clocks under it are tried until one passes.
* The check adds up the clock cycles between the first and last rising pre_out edges after
* settling and compares them with two a period plus one for every opening edge that finds mc
* high, so a run with every period right always passes it. It only ends the sweep, and
* dacite_lo.prescaler_speed_post judges every period on its own.
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set settle = 10
set cycles = 90
set failed = 0
set lower = 0

foreach mhz 460 552 662 795 954 1145 1374 1648 1978 2373 2848 383 319 266 222
  if ($mhz ge 460 and $failed = 0) or ($mhz lt 460 and $lower = 1)
    alterparam fclk_mhz = $mhz
    reset
    let step = 1e-6/(50*$mhz)
    let stop = $cycles*1e-6/$mhz
    tran $&step $&stop 0 $&step
    set name = speed_{$mhz}.txt
    wrdata $name v(clk) v(pre_out) v(mc) v(vdd_pre)

    * STOP CHECK
    let th = 0.5*v(vdd_pre)[0]
    let last = length(time) - 1
    let before = last - 1
    let t = time[1,$&last]
    let clk = v(clk)
    let pre = v(pre_out)
    let mc = v(mc)
    let clk_up = (clk[1,$&last] ge th) * (clk[0,$&before] lt th)
    let pre_up = (pre[1,$&last] ge th) * (pre[0,$&before] lt th) * (t gt $settle*1e-6/$mhz)
    let opening = vecmin(t + stop*(1 - pre_up))
    let closing = vecmax(t*pre_up)
    let periods = mean(pre_up)*length(t) - 1
    let counted = mean(clk_up*(t gt opening)*(t le closing))*length(t)
    let threes = mean(pre_up*(mc[1,$&last] ge th)*(t lt closing))*length(t)
    let right = (abs(counted - 2*periods - threes) lt 0.5) and (periods ge 32) and (threes ge 1) and (threes lt periods)
    echo stop check at $mhz MHz: $&periods periods, $&threes of 3, $&counted cycles, right $&right

    if $mhz ge 460 and right = 0
      set failed = 1
    end
    if $mhz = 460 and right = 0
      set lower = 1
    end
    if $mhz lt 460 and right = 1
      set lower = 0
    end
    destroy all
  end
end
.endc
.end
