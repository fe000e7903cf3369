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

Every figure below comes from one `.ci/run` on a clean clone of commit 92158ca with an empty HOME
(`signoff run signoff/dacite_lo.toml`, SIGNOFF OPEN, 40 minutes and 229 CPU-minutes on 8 cores). No layout is drawn yet, so every
transistor figure is from the schematic with junction areas and estimated wire loads. The model
rows come from the real-number loop and the noise budget, whose parameters the model bench
measures on the schematic at the same corner. settle_us comes from the settling run, with
transistor PFD, pump, filter and bias cell around a Verilog-A oscillator and a d_cosim divider
fitted at the corner. Static phase error is the worst of 8 mismatch samples at each corner.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency in the vwin window (MHz) | at most 400 | 372.3 | 350.5 | 395.1 | vco bench, schematic |
| Highest frequency in the vwin window (MHz) | at least 407 | 434.7 | 410.8 | 457.1 | vco bench, schematic |
| Band overlap (% of a step) | at least 25 | 109.6 | 91.2 | 122.7 | vco bench, schematic |
| Cold start to within 10 kHz, channel 4, worst of 8 phases (us) | at most 200 | 140.8 | 138.7 | 136.2 | model bench, model |
| Closed-loop bandwidth after trim (kHz) | 140 to 260 | 230.5 | 216.3 | 237.4 | model bench, model |
| Phase margin after trim (deg) | at least 50 | 59.9 | 59.4 | 57.3 | model bench, model |
| Phase noise at 1 MHz, estimate (dBc/Hz) | at most −108 at slow | −119.7 | −119.3 | −118.3 | model bench, model |
| Jitter 10 kHz to 10 MHz, estimate (ps rms) | at most 10 at tt | 3.15 | 4.76 | 3.82 | model bench, model |
| Worst fractional spur, stretch (dBc) | at most −50 | −70.6 | −77.3 | −65.4 | model bench, model |
| Reference spur (dBc) | at most −40 | −122.6 | −117.4 | −115.5 | pfdcp bench, schematic |
| Static phase error, worst of 8 samples (ps) | at most 200 | 121.0 | 140.6 | 101.0 | pfdcp bench, schematic |
| Pump current against proportion, codes 4 to 31 (%) | at most 3 | 0.90 | 0.44 | 1.34 | pfdcp bench, schematic |
| Forcing error over the trim windows (mV) | at most 3 | 0.0000 | 0.0002 | 0.0000 | lpf_timing bench, schematic |
| Divider periods miscounted | 0 | 0 | 0 | 0 | divider bench, schematic, at −20, 27 or 85 °C |
| Divider clock, every count right (MHz) | at least 460 | 460 | 460 | 460 | divider bench, schematic, at −20 and 85 °C |
| Whole-loop periods miscounted against lo_dsm | 0 | 0 | 0 | 0 | loop bench, ten-cycle runs, schematic |
| Periods checked | at least 10 | 11 | 11 | 11 | loop bench, ten-cycle runs, schematic |
| Correction, late minus early (mV) | at least 1 | 65.5 | 51.3 | 94.4 | loop bench, ten-cycle runs, schematic |
| Phase-step settling (us) | at most 20 | 9.70 | 11.02 | 8.52 | loop bench, settling run |
| Model against the settling run (% of the step) | at most 20 | 3.6 | 4.2 | 5.5 | loop bench, model and settling run |
| Power (mW) | at most 4 at tt | 3.00 | 2.45 | 3.75 | loop bench, ten-cycle runs, schematic |
| Power, stretch (mW) | at most 2.5 at tt | 3.00 | | | loop bench, ten-cycle runs, schematic |
| Logic bench failures, cases | 0, at least 6 | 0, 17 | | | logic bench, model |
| Outputs unknown after reset | 0 | 0 | | | logic bench, Icarus |

The ten-cycle runs also show lock directly. Each run compares the count of every divider period
with the bit-true `lo_dsm` sequence and holds the divider-minus-reference phase error within the
modulator's own excursion plus the 2 ns offset and the start frequency's drift:

| Corner | Distinct ratios | Phase error / bound (ns) | vctrl, early run / late run (mV) |
|---|---|---|---|
| tt | 5 | 6.61 / 7.57 | −54.7 / +10.7 |
| slow | 5 | 6.61 / 7.46 | −42.4 / +8.9 |
| fast | 5 | 6.60 / 7.09 | −78.4 / +16.1 |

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

Power at tt by block, from one supply source a block in the ten-cycle runs (mW): oscillator core 1.958, LO buffer 0.737, bias 0.141, pump 0.049, divbuf 0.048, prescaler 0.036, counter 0.018, PFD 0.012, window comparator 0.006, filter 0.000, 3.005 in all.
The modulator and the rest of `lo_ctrl` run as logic models and have no power figure here.

![Tuning curves](doc/img/tuning.png)

![Phase-step settling](doc/img/lock.png)

![Phase noise by source](doc/img/phase_noise.png)

`make plots` makes the tuning and settling plots (`dacite_lo/plots.py`) from the vco and loop
benches at tt, and `make noise-plot` makes the phase-noise plot (`dacite_lo/noise_plot.py`) from a
noise run at slow. Each plot names its run.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys
with read_slang, Python 3 with numpy, scipy, matplotlib and pytest, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## Use

On a fresh machine with the tools above, these commands set everything up and run:

```
python3 -m pip install numpy scipy matplotlib pytest && make loop    # the loop bench at tt, about 20 minutes
python3 -m pip install numpy scipy matplotlib pytest && make check   # the tests, then signoff run, about 40 minutes on 8 cores
```

| target | what it does |
|---|---|
| `make loop` | the loop bench at tt: band search, oscillator and divider fits, settling run, model comparison, ten-cycle transistor runs |
| `make test` | the lo_dsm bench, lint, synthesis, reset test and unit benches of the logic, and the Python unit tests, some of which run ngspice |
| `make check` | `make test`, then `signoff run signoff/dacite_lo.toml`; this is the test command that CI runs through `.ci/run` |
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
| `tb/` | ngspice testbenches and fixtures (vco, pfdcp, divider, lpf_timing) and the coil |
| `dacite_lo/` | measurement code, the loop and model benches, the noise budget and the logic bench |
| `tests/` | unit tests, logic benches, the reset test, test cases and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review and the failure log |
