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

@README_RESULTS@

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
python3 -m pip install numpy scipy matplotlib pytest && make loop    # the loop bench at tt, about 15 minutes
python3 -m pip install numpy scipy matplotlib pytest && make check   # the tests, then both sign-off runs, about 40 minutes on 8 cores
```

| target | what it does |
|---|---|
| `make loop` | the loop bench at tt: the model's block fits and cold start, settling run, model comparison, ten-cycle transistor runs |
| `make test` | the lo_dsm bench, lint, synthesis, reset test and unit benches of the logic, and the Python unit tests, some of which run ngspice |
| `make check` | `make test` and `signoff run signoff/prescaler.toml` beside `make flow`, then `signoff run signoff/dacite_lo.toml`; this is the test command that CI runs through `.ci/run` |
| `make flow` | `lo_ctrl` through the stock OpenROAD flow for sky130hd, its routed timing at the slow, typical and fast Liberty and its power in lock at the typical Liberty, in `build/flow`; 35 minutes on 2 cores shared with a second flow run, where detailed routing reuses the stored pin access |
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
