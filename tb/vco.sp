dacite-lo oscillator bench: core, bank, varactor and coil with the buffers as loads
.include spice/vco_core.sp
.include spice/vco_bank.sp
.include spice/vco_varactor.sp
.include spice/lobuf.sp
.include spice/divbuf.sp
.include spice/vco.sp
.include tb/coil.sp

* vctrl: 0 gives 0.45 V, 1 gives vmid (0.47 vdd), 2 gives 1.25 V, 3 is the step run from vmid - 50 mV
.param band=15 vc_mode=0 ikick=142.5u dvstep=0 tstep=200n vvar_frac=0.8333
.param vc={vc_mode==0 ? 0.45 : vc_mode==1 ? 0.47*vdd : vc_mode==2 ? 1.25 : 0.47*vdd-0.05}

* SUPPLIES, ONE A BLOCK
vcore vdd_vco 0 {vdd}
vlobuf vdd_lobuf 0 {vdd}
vdivbuf vdd_divbuf 0 {vdd}
vbench vdd_bench 0 {vdd}

* BIAS
* Replica of the vtail reference (50 uA into a diode-connected pfet W = 4 L = 0.3), and vvar from
* a source until the bias cell provides both.
ibias vtail 0 50u
xref vtail vtail vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
vvar vvar 0 {vvar_frac*vdd}
vvc vctrl 0 dc {vc} ac 1 pwl(0 {vc} {tstep} {vc} {tstep+0.2n} {vc+dvstep})

* BAND CODE, STATIC, THROUGH 1 KOHM
vb0 bs0 0 {vdd*(band%2)}
vb1 bs1 0 {vdd*(floor(band/2)%2)}
vb2 bs2 0 {vdd*(floor(band/4)%2)}
vb3 bs3 0 {vdd*(floor(band/8)%2)}
rb0 bs0 band0 1k
rb1 bs1 band1 1k
rb2 bs2 band2 1k
rb3 bs3 band3 1k

* OSCILLATOR AND COIL
xvco outp outn vctrl vvar vtail band0 band1 band2 band3 vdd_vco 0 vco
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
* A charge pulse across the tank at 1 ns. 142.5 uA for 80 ps puts about 1 mV on band 15. The
* frequency runs use 37.5 mA, about 0.3 V, below every steady amplitude so the envelope grows.
ikick outp outn pulse(0 {ikick} 1n 20p 20p 60p 1)

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* START-UP
* Band 15 closes every switch, so the bank's loss is highest, and 0.45 V gives the lowest
* frequency, where the coil's parallel resistance (omega L Q) is lowest. That is the lowest-Q
* setting, and it starts from 1 mV.
alterparam band=15
alterparam vc_mode=0
alterparam ikick=142.5u
reset
tran 43p 250n 0 43p
let vd = v(outp) - v(outn)
wrdata startup.txt vd v(clk) v(vdd_vco) i(vcore) i(vlobuf) i(vdivbuf)
destroy all

* EVERY BAND AT 0.45 V, VMID AND 1.25 V
* Each run starts from a kick near the operating amplitude, with 50 steps a cycle up to 465 MHz.
* The tank's common mode drops by about 70 mV as the swing builds, and the varactor drains take
* about 40 ns to recover, so each run lasts 150 ns and is read over its last 40 ns.
* The vmid runs also find the band nearest channel 5 (403.65 MHz) for the step run.
let best_error = 1e12
let best_band = -1
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach k 0 1 2
    alterparam band=$b
    alterparam vc_mode=$k
    alterparam ikick=37.5m
    reset
    tran 43p 150n 0 43p
    let vd = v(outp) - v(outn)
    wrdata freq{$b}_{$k}.txt vd v(clk) i(vcore) i(vlobuf) i(vdivbuf)
    if $k = 1
      meas tran period12 trig vd val=0 rise=1 td=110n targ vd val=0 rise=13 td=110n > /dev/null
      let error = abs(12/period12 - 403.65e6)
      if error < best_error
        let best_error = error
        let best_band = $b
      end
    end
    destroy all
  end
end

* STEP OF VCTRL AT VMID
* vctrl steps from vmid - 50 mV to vmid + 50 mV at 200 ns. 30 ps steps resolve the period of
* each cycle.
alterparam band=$&best_band
alterparam vc_mode=3
alterparam dvstep=0.1
alterparam ikick=37.5m
reset
tran 30p 400n 0 30p
let vd = v(outp) - v(outn)
wrdata step{$&best_band}.txt vd
destroy all

* VCTRL LOADING
* Small-signal admittance into vctrl at the operating point, band as in the step run, vctrl at vmid.
alterparam vc_mode=1
alterparam dvstep=0
reset
ac dec 20 10k 10meg
let yr = real(-i(vvc))
let yi = imag(-i(vvc))
wrdata vctrl_ac.txt yr yi
.endc
.end
