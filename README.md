# dacite-lo

dacite-lo is a fractional-N charge-pump frequency synthesizer IP on SKY130 for the MICS transceiver of
an implantable device. It makes the ten 300 kHz channels from 402.15 to 404.85 MHz out of a 32 MHz
reference, from 1.8 V ±5 % between −20 and 85 °C. A third-order feedforward delta-sigma modulator
with a 3-bit quantizer dithers a pulse-swallow divider between 9 and 16, so the average ratio is
12.567 to 12.652. The oscillator is a complementary LC core with a 4-bit MIM bank and a pfet
inversion-mode varactor, tuned over 372 to 435 MHz at the typical corner. At start-up the logic
picks the band by a binary search, trims the pump current from the measured oscillator gain and
closes the loop.

```
 ref ─►┌─────┐ up,upb,dn,dnb ┌────┐ vctrl ┌─────┐ vctrl ┌─────────────────────┐ outp,outn ┌───────┐
       │ pfd ├──────────────►│ cp ├──────►│ lpf ├──────►│ vco_core, vco_bank, ├─────┬────►│ lobuf ├─► lo_p, lo_n
   ┌──►│     │               └────┘       └─────┘   │   │ vco_varactor        │     │     └───────┘  200 fF each
   │   └─────┘                                      │   └─────────────────────┘     │  coil outside the block
   │                                                └─► vwin ─► vlow, vhigh         │
   │   ┌──────────┐ pre_out ┌───────────┐  clk  ┌────────┐                          │
   └───┤ pcounter │◄────────┤ prescaler │◄──────┤ divbuf │◄─────────────────────────┘
div_out│          ├── mc ──►│           │       └────────┘
       └────▲─────┘         └───────────┘
            └─ p[3:0], s from lo_dsm, clocked by div_out
 bias (en, cal): iref to cp, vtail and vvar to the oscillator, vlo, vmid and vhi to lpf and vwin
```

The analog top level is `lo_top` (spice/top.sp). The logic top level is `lo_ctrl` (rtl/lo_ctrl.sv),
which contains `lo_dsm`. It takes `ref`, `pre_out`, `div_out`, `vlow` and `vhigh`, and drives `en`,
`cal`, the band and pump codes, the filter's forces and gates, `vwin_en`, `p` and `s`. The pins,
the registers and the start-up sequence are in doc/design.rst.

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 0f84369 with an empty HOME
(`signoff run signoff/prescaler.toml`, SIGNOFF PASS, then `signoff run signoff/dacite_lo.toml`,
SIGNOFF OPEN, 40 minutes and 195 CPU-minutes on 8 cores). The prescaler is drawn, and every bench
that holds it (divider, loop, model) simulates its extraction by Magic, capacitance only. The other
blocks are schematics with junction areas and estimated wire loads. The model rows come from the
real-number loop and the noise budget, whose parameters the model bench measures on those
netlists at the same corner. settle_us comes from the settling run, with transistor PFD, pump,
filter and bias cell around a Verilog-A oscillator and a d_cosim divider fitted at the corner, and
fb driven through an inverter of the counter's output size. The settling run, the model's step
and the ten-cycle runs all take the band and pump code of the model's cold start at that corner.
Static phase error is the worst of 8 mismatch samples at each corner.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency in the vwin window (MHz) | at most 400 | 372.6 | 350.7 | 395.5 | vco bench, schematic |
| Highest frequency in the vwin window (MHz) | at least 407 | 435.1 | 411.1 | 457.5 | vco bench, schematic |
| Band overlap (% of a step) | at least 25 | 109.7 | 91.0 | 122.7 | vco bench, schematic |
| Lowest oscillator amplitude, differential peak (mV) | at least 200 | 477.7 | 297.2 | 678.9 | vco bench, schematic, a project row |
| Cold start to within 10 kHz, channel 4, worst of 8 phases (us) | at most 200 | 139.6 | 146.1 | 135.3 | model bench, model, prescaler extracted |
| Closed-loop bandwidth after trim (kHz) | 140 to 260 | 206.0 | 192.5 | 165.5 | model bench, model, prescaler extracted |
| Phase margin after trim (deg) | at least 50 | 60.1 | 59.7 | 56.5 | model bench, model, prescaler extracted |
| Phase noise at 1 MHz, estimate (dBc/Hz) | at most −108 at slow | −120.4 | −119.7 | −120.1 | model bench, model |
| Jitter 10 kHz to 10 MHz, estimate (ps rms) | at most 10 at tt | 3.29 | 5.17 | 4.87 | model bench, model |
| Worst fractional spur, stretch (dBc) | at most −50 | −66.0 | −73.5 | −63.9 | model bench, model, nominal pump currents |
| Reference spur (dBc) | at most −40 | −121.3 | −127.2 | −116.1 | pfdcp bench, schematic |
| Static phase error, worst of 8 samples (ps) | at most 200 | 104.3 | 172.6 | 67.7 | pfdcp bench, schematic |
| Static phase error at slow and −20 °C, worst of 8 samples (ps) | at most 200 | | 155.9 | | pfdcp bench, schematic, a crossing kept as a row |
| Pump current against proportion, codes 4 to 31 (%) | at most 3 | 0.85 | 0.35 | 1.50 | pfdcp bench, schematic |
| Forcing error over the trim windows (mV) | at most 3 | 0.0000 | 0.0002 | 0.0000 | lpf_timing bench, schematic |
| Divider periods miscounted | 0 | 0 | 0 | 0 | divider bench, prescaler extracted, at −20, 27 or 85 °C |
| Divider clock, every count right (MHz) | at least 460 | 460 | 460 | 460 | divider bench, prescaler extracted, at −20 and 85 °C |
| Prescaler clock, every period right (MHz) | at least 460 | 1648 | 662 | 2373 | speed bench, prescaler extracted, worst of −20 and 85 °C |
| Whole-loop periods miscounted against lo_dsm | 0 | 0 | 0 | 0 | loop bench, ten-cycle runs, prescaler extracted |
| Periods checked | at least 10 | 10 | 10 | 10 | loop bench, ten-cycle runs, prescaler extracted |
| Correction, late minus early (mV) | at least 1 | 62.3 | 51.4 | 71.8 | loop bench, ten-cycle runs, prescaler extracted |
| Phase-step settling (us) | at most 20 | 9.33 | 10.11 | 9.80 | loop bench, settling run, divider fitted on the extracted prescaler |
| Model against the settling run (% of the step) | at most 20 | 2.5 | 2.4 | 3.2 | loop bench, model and settling run |
| Power (mW) | at most 4 at tt | 3.03 | 2.48 | 3.82 | loop bench, ten-cycle runs, prescaler extracted |
| Power, stretch (mW) | at most 2.5 at tt | 3.03 | | | loop bench, ten-cycle runs, prescaler extracted |
| Logic bench failures, cases | 0, at least 6 | 0, 20 | | | logic bench, model |
| Outputs unknown after reset | 0 | 0 | | | logic bench, Icarus |

The divider and prescaler speed benches drive divbuf at a floor of 200 mV differential peak
(`tb/drive_floor.sp`), below the lowest oscillator amplitude of any corner or crossing (271.9 mV
with slow transistors at −20 °C, a single vco bench run outside CI). That is why the prescaler's
slow figure at −20 °C fell from 1145 MHz (0.5 V drive) to 662 MHz. The fractional spur still takes
the schematic's nominal pump currents (0.4 % up/down mismatch), which `signoff/pending` lists.

The ten-cycle runs also show lock directly. Each run compares the count of every divider period
with the bit-true `lo_dsm` sequence and holds the divider-minus-reference phase error within the
modulator's own excursion plus the 2 ns offset and the start frequency's drift:

| Corner | Band, code | Distinct ratios | Phase error / bound (ns) | vctrl, early run / late run (mV) |
|---|---|---|---|---|
| tt | 7, 15 | 4 | 6.55 / 7.26 | −52.2 / +10.1 |
| slow | 1, 15 | 4 | 6.56 / 7.19 | −43.1 / +8.3 |
| fast | 13, 15 | 4 | 6.55 / 6.88 | −60.0 / +11.9 |

The flow rows (route violations, setup and hold slack) are not built yet and stand in
`signoff/pending`, with the other open items.

Other figures from the same run:

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| vwin window (V) | 0.484 to 1.204 | 0.456 to 1.152 | 0.520 to 1.256 | vco bench |
| Oscillator gain at vmid, band nearest channel 5 (MHz/V) | 12.89 | 13.34 | 11.53 | vco bench |
| Trim chord (vlo to vhi) against the gain at vmid | 0.891 | 0.918 | 0.891 | vco bench |
| Start-up from a 1 mV kick, lowest-Q band (ns) | 52 | 108 | 33 | vco bench |
| Varactor load on vctrl at vmid | 1.77 pF, 13.5 kOhm | 1.71 pF, 15.3 kOhm | 1.89 pF, 11.8 kOhm | vco bench |
| Band, pump code chosen by the logic, channel 4 | 7, 15 | 1, 14 | 13, 15 | model bench |
| Unity-gain frequency after trim (kHz) | 131.7 | 121.5 | 107.5 | model bench |
| Clock to div_out through divbuf, prescaler and counter (ns) | 0.753 | 1.024 | 0.572 | divider bench, prescaler extracted, 200 mV drive |
| Oscillator crossing to div_out, as fitted for the loop (ns) | 2.18 | 2.65 | 1.85 | loop bench, prescaler extracted |

At fast the channel falls near the middle of bands 13 and 14, and the loop locks 0.1 to 0.14 V
from vmid, where the gain differs from the trim's chord. The bandwidth there reads 165.5 kHz on
band 13, inside the specification's 140 to 260 kHz but below the 200 kHz aim (doc/design.rst,
Start-up sequence).

Power at tt by block, from one supply source a block in the ten-cycle runs (mW): oscillator core 1.958, LO buffer 0.738, bias 0.141, prescaler 0.054, divbuf 0.052, pump 0.049, counter 0.018, PFD 0.012, window comparator 0.006, filter 0.000, 3.027 in all.
The modulator and the rest of `lo_ctrl` run as logic models and have no power figure here.

### Prescaler layout

The prescaler and its retiming flop are drawn in Magic by `layout/prescaler.tcl` from the kit's
device generators: 37 transistors in one row of nfets and one of pfets, 22.0 by 7.75 um
(170.4 um²), DRC clean in the kit's KLayout deck and in Magic's full rules, and matched by LVS.
Its extraction carries 40.8 fF of wiring capacitance. Every net exceeds the schematic's first wire
estimates (clk 4.8 fF against 2, pre_out 5.2 fF against 3), as doc/failures.rst records. Against
the schematic with those estimates (the clean-clone run of 92158ca), the extracted prescaler moves
the divider bench's clock to div_out delay from 0.565 to 0.734 ns at tt, 0.777 to 1.014 ns at slow
and 0.430 to 0.555 ns at fast, the loop's fitted divider delay at tt from 1.99 to 2.18 ns, and the
prescaler's power at tt in the loop from 0.036 to 0.054 mW. The model rows moved by less than
1 %. The speed bench drives the prescaler through divbuf, loads it with the counter and takes mc
from the counter, drives divbuf at the 200 mV floor, and raises the clock from 460 MHz in 20 %
steps to the first failure (clean-clone CI run of 0f84369):

| Corner | −20 °C (MHz) | 85 °C (MHz) |
|---|---|---|
| tt | 1648 | 1648 |
| slow | 662 | 1145 |
| fast | 2373 | 2373 |

![Prescaler layout](doc/img/prescaler_layout.png)

The crossings of the corners that the specification's ranges allow (slow transistors cold, fast
transistors hot at low supply, and passives against transistors) are run outside CI by
`make crossings`, with their figures in doc/crossings.rst. Those runs predate the present bench
settings and the 200 mV drive floor, and were not repeated with them.

![Tuning curves](doc/img/tuning.png)

![Phase-step settling](doc/img/lock.png)

![Phase noise by source](doc/img/phase_noise.png)

The three plots above were drawn from the run folders of the clean-clone CI run of 0f84369: the
tuning and settling plots (`dacite_lo/plots.py`) from its vco and loop benches at tt, and the
phase-noise plot (`dacite_lo/noise_plot.py --label`) from its model bench at slow. `make plots`
and `make noise-plot` draw the same plots from runs of their own.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys
with read_slang, Magic, netgen and KLayout (with its Python module for the layout plot), Python 3
with numpy, scipy, matplotlib and pytest, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## Use

On a fresh machine with the tools above, these commands set everything up and run:

```
python3 -m pip install numpy scipy matplotlib pytest && make loop    # the loop bench at tt, about 15 minutes
python3 -m pip install numpy scipy matplotlib pytest && make check   # the tests, then both sign-off runs, about 40 minutes on 8 cores
```

| target | what it does |
|---|---|
| `make loop` | the loop bench at tt: the model's block fits and cold start, settling run, model comparison, ten-cycle transistor runs |
| `make test` | the lo_dsm bench, lint, synthesis, reset test and unit benches of the logic, and the Python unit tests, some of which run ngspice |
| `make check` | `make test`, then `signoff run signoff/prescaler.toml` and `signoff run signoff/dacite_lo.toml`; this is the test command that CI runs through `.ci/run` |
| `make layout` | the prescaler's layout from `layout/prescaler.tcl` (Magic), in `build/layout` |
| `make layout-plot` | the layout plot in `doc/img` (`layout/plot.py`, KLayout's Python module) |
| `make crossings` | each block's shortest bench at the four corner crossings, and `doc/crossings.rst`; outside CI, about 45 minutes on 4 cores with the pfdcp mismatch samples |
| `make logic-bench` | the logic bench around the real-number loop |
| `make ladder` | the settling run with the blocks swapped from behavioural to transistors one at a time |
| `make plots` | the tuning and settling plots in `doc/img` |
| `make noise-run`, `make noise-plot` | a noise budget at a corner and its plot |

`.ci/run` prints the whole run's CPU minutes and each bench run's wall time.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the assemblies `vco.sp`, `divider.sp` and `top.sp` |
| `rtl/` | lo_ctrl and its modules, lo_dsm, the channel table and the d_cosim wrappers |
| `model/` | real-number models of the analog blocks and the loop top |
| `va/` | the Verilog-A oscillator of the settling run |
| `layout/` | the prescaler's Magic script and its plot script |
| `tb/` | ngspice testbenches and fixtures (vco, pfdcp, divider, lpf_timing, prescaler_speed) and the coil |
| `dacite_lo/` | measurement code, the loop and model benches, the noise budget and the logic bench |
| `tests/` | unit tests, logic benches, the reset test, test cases and the planted faults |
| `signoff/` | the two configurations (the loop, and the drawn prescaler alone), their locked limits, the crossings' configurations and the pending list |
| `doc/` | design notes, the design review, the corner crossings and the failure log |
