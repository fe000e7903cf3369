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

Every figure below comes from one `.ci/run` on a clean clone of commit 7ed5101 with an empty HOME
(`signoff run signoff/prescaler.toml`, SIGNOFF PASS, then `signoff run signoff/dacite_lo.toml`,
SIGNOFF OPEN, 48 minutes and 277 CPU-minutes on 8 cores). The run of e4b3a3a, which lacked only
the row at slow and -20 C, gave the same figures in 40 minutes and 209 CPU-minutes. The prescaler is drawn, and every bench
that holds it (divider, loop, model) simulates its extraction by Magic, capacitance only. The other
blocks are schematics with junction areas and estimated wire loads. The model rows come from the
real-number loop and the noise budget, whose parameters the model bench measures on those
netlists at the same corner. settle_us comes from the settling run, with transistor PFD, pump,
filter and bias cell around a Verilog-A oscillator and a d_cosim divider fitted at the corner.
Static phase error is the worst of 8 mismatch samples at each corner.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency in the vwin window (MHz) | at most 400 | 372.3 | 350.5 | 395.1 | vco bench, schematic |
| Highest frequency in the vwin window (MHz) | at least 407 | 434.7 | 410.8 | 457.1 | vco bench, schematic |
| Band overlap (% of a step) | at least 25 | 109.6 | 91.2 | 122.7 | vco bench, schematic |
| Cold start to within 10 kHz, channel 4, worst of 8 phases (us) | at most 200 | 140.8 | 139.6 | 136.2 | model bench, model, prescaler extracted |
| Closed-loop bandwidth after trim (kHz) | 140 to 260 | 230.5 | 216.3 | 237.5 | model bench, model, prescaler extracted |
| Phase margin after trim (deg) | at least 50 | 59.9 | 59.4 | 57.3 | model bench, model, prescaler extracted |
| Phase noise at 1 MHz, estimate (dBc/Hz) | at most −108 at slow | −119.7 | −119.3 | −118.3 | model bench, model |
| Jitter 10 kHz to 10 MHz, estimate (ps rms) | at most 10 at tt | 3.15 | 4.77 | 3.82 | model bench, model |
| Worst fractional spur, stretch (dBc) | at most −50 | −70.7 | −77.3 | −65.6 | model bench, model |
| Reference spur (dBc) | at most −40 | −122.4 | −122.9 | −117.2 | pfdcp bench, schematic |
| Static phase error, worst of 8 samples (ps) | at most 200 | 101.9 | 172.3 | 67.0 | pfdcp bench, schematic |
| Static phase error at slow and −20 °C, worst of 8 samples (ps) | at most 200 | | 140.5 | | pfdcp bench, schematic, a crossing kept as a row |
| Pump current against proportion, codes 4 to 31 (%) | at most 3 | 0.95 | 0.40 | 1.40 | pfdcp bench, schematic |
| Forcing error over the trim windows (mV) | at most 3 | 0.0000 | 0.0002 | 0.0000 | lpf_timing bench, schematic |
| Divider periods miscounted | 0 | 0 | 0 | 0 | divider bench, prescaler extracted, at −20, 27 or 85 °C |
| Divider clock, every count right (MHz) | at least 460 | 460 | 460 | 460 | divider bench, prescaler extracted, at −20 and 85 °C |
| Prescaler clock, every period right (MHz) | at least 460 | 1648 | 1145 | 2373 | speed bench, prescaler extracted, worst of −20 and 85 °C |
| Whole-loop periods miscounted against lo_dsm | 0 | 0 | 0 | 0 | loop bench, ten-cycle runs, prescaler extracted |
| Periods checked | at least 10 | 11 | 11 | 11 | loop bench, ten-cycle runs, prescaler extracted |
| Correction, late minus early (mV) | at least 1 | 65.3 | 51.2 | 94.0 | loop bench, ten-cycle runs, prescaler extracted |
| Phase-step settling (us) | at most 20 | 9.70 | 11.05 | 8.55 | loop bench, settling run, divider fitted on the extracted prescaler |
| Model against the settling run (% of the step) | at most 20 | 3.6 | 4.3 | 5.3 | loop bench, model and settling run |
| Power (mW) | at most 4 at tt | 3.03 | 2.47 | 3.78 | loop bench, ten-cycle runs, prescaler extracted |
| Power, stretch (mW) | at most 2.5 at tt | 3.03 | | | loop bench, ten-cycle runs, prescaler extracted |
| Logic bench failures, cases | 0, at least 6 | 0, 17 | | | logic bench, model |
| Outputs unknown after reset | 0 | 0 | | | logic bench, Icarus |

The ten-cycle runs also show lock directly. Each run compares the count of every divider period
with the bit-true `lo_dsm` sequence and holds the divider-minus-reference phase error within the
modulator's own excursion plus the 2 ns offset and the start frequency's drift:

| Corner | Distinct ratios | Phase error / bound (ns) | vctrl, early run / late run (mV) |
|---|---|---|---|
| tt | 5 | 6.61 / 7.57 | −55.0 / +10.4 |
| slow | 5 | 6.61 / 7.44 | −42.7 / +8.5 |
| fast | 5 | 6.60 / 7.09 | −78.5 / +15.4 |

The flow rows (route violations, setup and hold slack) are not built yet and stand in
`signoff/pending`, with the other open items.

Other figures from the same run:

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| vwin window (V) | 0.485 to 1.203 | 0.455 to 1.151 | 0.521 to 1.255 | vco bench |
| Oscillator gain at vmid, band nearest channel 5 (MHz/V) | 12.82 | 13.39 | 11.74 | vco bench |
| Start-up from a 1 mV kick, lowest-Q band (ns) | 51 | 107 | 32 | vco bench |
| Differential amplitude, lowest-Q band (mV) | 476 | 297 | 678 | vco bench |
| Varactor load on vctrl at vmid | 1.77 pF, 13.5 kOhm | 1.71 pF, 15.3 kOhm | 1.89 pF, 11.8 kOhm | vco bench |
| Band, pump code chosen by the logic, channel 4 | 7, 17 | 1, 16 | 14, 18 | model bench |
| Clock to div_out through divbuf, prescaler and counter (ns) | 0.734 | 1.014 | 0.555 | divider bench, prescaler extracted |

Power at tt by block, from one supply source a block in the ten-cycle runs (mW): oscillator core 1.958, LO buffer 0.737, bias 0.141, prescaler 0.054, divbuf 0.052, pump 0.049, counter 0.018, PFD 0.012, window comparator 0.006, filter 0.000, 3.027 in all.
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
from the counter, and raises the clock from 460 MHz in 20 % steps to the first failure:

| Corner | −20 °C (MHz) | 85 °C (MHz) |
|---|---|---|
| tt | 1648 | 1648 |
| slow | 1145 | 1374 |
| fast | 2373 | 2373 |

![Prescaler layout](doc/img/prescaler_layout.png)

The crossings of the corners that the specification's ranges allow (slow transistors cold, fast
transistors hot at low supply, and passives against transistors) are run outside CI by
`make crossings`, with their figures in doc/crossings.rst.

![Tuning curves](doc/img/tuning.png)

![Phase-step settling](doc/img/lock.png)

![Phase noise by source](doc/img/phase_noise.png)

`make plots` makes the tuning and settling plots (`dacite_lo/plots.py`) from the vco and loop
benches at tt, and `make noise-plot` makes the phase-noise plot (`dacite_lo/noise_plot.py`) from a
noise run at slow. Each plot names its run.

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
python3 -m pip install numpy scipy matplotlib pytest && make loop    # the loop bench at tt, about 20 minutes
python3 -m pip install numpy scipy matplotlib pytest && make check   # the tests, then both sign-off runs, about 50 minutes on 8 cores
```

| target | what it does |
|---|---|
| `make loop` | the loop bench at tt: band search, oscillator and divider fits, settling run, model comparison, ten-cycle transistor runs |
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
