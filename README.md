# dacite-lo

dacite-lo is a fractional-N charge-pump frequency synthesizer IP on SKY130 for the MICS transceiver of
an implantable device. It makes the ten 300 kHz channels from 402.15 to 404.85 MHz out of a 32 MHz
reference, from 1.8 V ±5 % between −20 and 85 °C. A third-order feedforward delta-sigma modulator
with a 3-bit quantizer dithers a pulse-swallow divider between 9 and 16, so the average ratio is
12.567 to 12.652. The oscillator is a complementary LC core with a 4-bit MIM bank and a pfet
inversion-mode varactor, tuned over 371 to 435 MHz at the typical corner. At start-up the logic
lowers the oscillator's tail current to what its amplitude needs, picks the band by a binary search,
trims the pump current from the measured oscillator gain and closes the loop. In lock it can
transmit GFSK at 200 kb/s by direct modulation through the modulator, with a pre-emphasis filter
that undoes the loop's low-pass response.

```
 ref ─►┌─────┐ up,upb,dn,dnb ┌────┐ vctrl ┌─────┐ vctrl ┌─────────────────────┐ outp,outn ┌───────┐
       │ pfd ├──────────────►│ cp ├──────►│ lpf ├──────►│ vco_core, vco_bank, ├─────┬────►│ lobuf ├─► lo_p, lo_n
   ┌──►│     │               └────┘       └─────┘   │   │ vco_varactor        │     │     └───────┘  200 fF each
   │   └─────┘                                      │   └──────────┬──────────┘     │  coil outside the block
   │                                                └─► vwin ─► vlow, vhigh  ampdet ─► amp_ok
   │   ┌──────────┐ pre_out ┌───────────┐  clk  ┌────────┐                          │
   └───┤ pcounter │◄────────┤ prescaler │◄──────┤ divbuf │◄─────────────────────────┘
div_out│          ├── mc ──►│           │       └────────┘
       └────▲─────┘         └───────────┘
            └─ p[3:0], s from lo_dsm, clocked by div_out
 bias (en, cal): iref to cp, vtail and vvar to the oscillator, vlo, vmid, vhi and vamp to lpf, vwin and ampdet

 lo_ctrl: registers, sequencer, tail ramp, band search, gain trim, lock detect, lo_dsm, and lo_tx
          (tx_data, tx_strobe, tx_valid) whose pre-emphasised GFSK offset is added to the fraction
```

The analog top level is `lo_top` (spice/top.sp). The logic top level is `lo_ctrl` (rtl/lo_ctrl.sv),
which contains `lo_dsm` and `lo_tx`. It takes `ref`, `pre_out`, `div_out`, `vlow`, `vhigh`,
`amp_ok` and `tx_data`, and drives `en`, `cal`, the band, pump and tail codes, the filter's forces
and gates, `vwin_en`, `p`, `s`, `tx_strobe` and `tx_valid`. The pins, the registers, the start-up
sequence and the transmit timing are in doc/datasheet.rst.

## Results

Every row is judged at tt, slow (ss, 1.71 V, 85 °C, high R and C) and fast (ff, 1.89 V, −20 °C,
low R and C), some also at the other end of the temperature range. The table gives the worst figure
of each row of `signoff/dacite_lo.toml` over the corners, the specification's rows first and the
transmit rows among them, with the source of each figure (schematic, model or the routed logic).
The datasheet, doc/datasheet.rst, has every corner, the registers, the start-up and transmit timing,
phase noise by source, power and area by block, and the published figures of two MICS synthesizers
beside ours.

Worst figure over the corners, clean-clone CI run of e5d8e43 on six cores.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| tuning_low | ≤ 400 MHz | 394.1 | fast | schematic | met |
| tuning_high | ≥ 407 MHz | 410.6 | slow | schematic | met |
| band_overlap | ≥ 25 % | 91.81 | slow | schematic | met |
| cold_start | ≤ 200 us | 148.3 | fast | model | met |
| bandwidth_low | ≥ 140 kHz | 185.7 | tt | model | met |
| bandwidth_high | ≤ 260 kHz | 191 | fast | model | met |
| phase_margin | ≥ 50 deg | 58 | fast | model | met |
| phase_noise | ≤ -108 dBc/Hz | -123.6 | slow | model | met |
| jitter | ≤ 10 ps rms | 1.774 | tt | model | met |
| fractional_spur (stretch) | ≤ -50 dBc | -42.47 | slow | model | missed |
| reference_spur | ≤ -40 dBc | -115.8 | fast | schematic | met |
| static_phase_error | ≤ 200 ps | 172.6 | slow sample 2 | schematic | met |
| power | ≤ 4 mW | 2.459 | tt | schematic | met |
| power_stretch (stretch) | ≤ 2.5 mW | 2.459 | tt | schematic | met |
| ip_power | ≤ 4 mW | 3.729 | tt | schematic, routed logic | met |
| ip_power_stretch (stretch) | ≤ 2.5 mW | 3.729 | tt | schematic, routed logic | missed |
| lock_count_tt | ≤ 0 | 0 | tt | schematic | met |
| lock_periods_tt | ≥ 10 | 10 | tt | schematic | met |
| lock_correction_tt | ≥ 1 mV | 55.03 | tt | schematic | met |
| lock_settle_tt | ≤ 20 us | 9.984 | tt | schematic | met |
| lock_count | ≤ 0 | 0 | tt | schematic | met |
| lock_periods | ≥ 10 | 10 | tt | schematic | met |
| lock_correction | ≥ 1 mV | 48.84 | slow | schematic | met |
| lock_settle | ≤ 20 us | 10.61 | slow | schematic | met |
| model_agreement | ≤ 20 % | 2.567 | fast | schematic | met |
| logic_failures | ≤ 0 | 0 | tt | RTL bench | met |
| logic_cases | ≥ 6 | 38 | tt | RTL bench | met |
| reset_unknowns | ≤ 0 | 0 | tt | RTL bench | met |
| route_violations | ≤ 0 | 0 | tt | routed logic | met |
| setup_slack | ≥ 0 ns | 0.7096 | tt | routed logic | met |
| hold_slack | ≥ 0 ns | 0.107 | tt | routed logic | met |
| phase_noise_200k (stretch) | ≤ -114 dBc/Hz | -108.5 | slow | model | missed |
| fsk_error | ≤ 5 % | 3.26 | slow | model | met |
| fsk_error_stretch (stretch) | ≤ 2 % | 3.26 | slow | model | missed |
| tx_bandwidth | ≤ 300 kHz | 237.3 | fast | model | met |
| tx_step_agreement | ≤ 20 % | 7.125 | tt | schematic | met |
| oscillator_amplitude | ≥ 200 mV | 278.4 | slow | schematic | met |
| lobuf_swing | ≥ 90 % | 100 | tt | schematic | met |
| preemph_loop | ≤ 5 % | 2.681 | tt | model | met |
| pump_proportion | ≤ 3 % | 1.553 | fast | schematic | met |
| pump_updown_mismatch | ≤ 10 % | 7.85 | fast sample 2 | schematic | met |
| static_phase_error_cold | ≤ 200 ps | 148.3 | slow temp=-20 sample 7 | schematic | met |
| amplitude_trip | ≤ 320 mV | 299.5 | fast sample 3 | schematic | met |
| amplitude_trip_cold | ≤ 320 mV | 264.9 | slow temp=-20 sample 3 | schematic | met |
| divider_count | ≤ 0 | 0 | tt | schematic | met |
| divider_speed | ≥ 460 MHz | 460 | tt temp=-20 | schematic | met |
| forcing_error | ≤ 3 mV | 0.0002604 | slow | schematic | met |
| bandwidth_typical | ≥ 140 kHz, ≤ 260 kHz | 185.7 | tt | model | met |

The rows still open are listed in `signoff/pending`, and CI prints that list. The stretch rows gate
nothing.

The figures come from the `.ci/run` of a clean clone of e5d8e43 with an empty HOME, pinned to six
cores (`taskset -c 2-7`), which ended SIGNOFF PASS for both configurations with the four faults
caught. It runs the same benches with the same seeds as the two-core CI run. In that run the whole
IP takes 3.729 mW at tt: the loop 2.460 mW in lock at tail code 7, and the routed `lo_ctrl`
1.269 mW in transmit (0.961 mW at zero delay with its combinational power scaled by the measured
glitch share of 76.9 %; 0.744 mW in lock at zero delay). The FSK error is at worst 3.26 % at slow
(channel 7, 1.08 % at tt), the phase noise at slow is −123.6 dBc/Hz at 1 MHz, and the phase noise at
200 kHz is −109.9 dBc/Hz at tt against the −114 dBc/Hz that the controller-based ADPLL for MICS
measured.

CI's time is measured as the wall time of a clean clone's `.ci/run` with an empty HOME pinned to
two cores (`taskset -c 0,1 bash .ci/run`), with every other run kept off those cores, against
100 minutes. For e5d8e43 that run took 4330 s (72.2 minutes, 137.4 CPU-minutes) and ended
SIGNOFF PASS for both configurations with the same figures as the six-core run. Its longest bench
runs were the loop bench at 685 s (tt), the model bench at 324 s and the vco bench at 293 s. The same
run of ab36c89 on a slower machine took 9869 s (164.5 minutes, 314.0 CPU-minutes), each bench
2.3 to 2.6 times as long, so `ci_time` stands in `signoff/pending` as not met.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Yosys
with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Magic, netgen and KLayout (with its Python module for the layout plot), Python 3
with numpy, scipy, matplotlib and pytest, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## Use

On a fresh machine with the tools above, these commands set everything up and run:

```
python3 -m pip install numpy scipy matplotlib pytest && make loop    # the loop bench at tt, about 30 minutes
python3 -m pip install numpy scipy matplotlib pytest && make check   # the tests, then both sign-off runs, about an hour on 8 cores
```

| target | what it does |
|---|---|
| `make loop` | the loop bench at tt: the model's block fits and cold start, settling run, model comparison, ten-cycle transistor runs |
| `make test` | the lo_dsm bench, lint, synthesis, reset test and unit benches of the logic, and the Python unit tests, some of which run ngspice |
| `make check` | `make test` and `signoff run signoff/prescaler.toml` beside `make flow`, then `signoff run signoff/dacite_lo.toml`; this is the test command that CI runs through `.ci/run` |
| `make flow` | `lo_ctrl` through the stock OpenROAD flow for sky130hd, its routed timing at the slow, typical and fast Liberty, then its power in lock and in transmit at the typical Liberty from a replay of the routed netlist in Icarus, at zero delay and again with the typical SDF for the glitch share, in `build/flow` |
| `make glitch` | the replay with the typical SDF alone, after `make flow` |
| `make layout` | the prescaler's layout from `layout/prescaler.tcl` (Magic), in `build/layout` |
| `make layout-plot` | the layout plot in `doc/img` (`layout/plot.py`, KLayout's Python module) |
| `make crossings` | each block's shortest bench at the four corner crossings, and `doc/crossings.rst`; outside CI, about 45 minutes on 4 cores with the pfdcp mismatch samples |
| `make logic-bench` | the logic bench around the real-number loop |
| `make ladder` | the settling run with the blocks swapped from behavioural to transistors one at a time |
| `make plots` | the tuning and settling plots in `doc/img` from runs of its own |
| `make datasheet-plots RUN=... LABEL=...` | every datasheet plot in `doc/img` from the run folders of one sign-off run, each naming that run |
| `make datasheet-results RUN=... LABEL=...` | the datasheet's results table, an RST list-table of every row at each corner, from the run's `spec/values.csv` |
| `make area` | the area table of the datasheet: the drawn prescaler, the routed `lo_ctrl` and estimates of the schematic blocks |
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
| `flow/` | the OpenROAD flow's configuration, SDC and scripts for `lo_ctrl` |
| `tb/` | ngspice testbenches and fixtures (vco, pfdcp, divider, lpf_timing, prescaler_speed) and the coil |
| `dacite_lo/` | measurement code, the loop and model benches, the noise budget and the logic bench |
| `tests/` | unit tests, logic benches, the reset test, test cases and the planted faults |
| `signoff/` | the two configurations (the loop, and the drawn prescaler alone), their locked limits, the crossings' configurations and the pending list |
| `doc/` | the datasheet, design notes, the design review, the corner crossings and the failure log |
