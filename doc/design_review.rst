Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the
specification and the plan alone. Each finding below was shown with a concrete failing case, and the
plan was changed before circuits were drawn. A second reading of the plan later added four cases
(R1 to R4), a review of the first loop added rows 13 to 23, and a review of the logic, the model
and the drawn prescaler added rows 24 to 37, a review of the transmit plan added rows 38 to 43, a
review of the quiet bias, the tail trim and the flow added rows 44 to 51, a review of the plan
for transmit, the drawn tank and the matched pump added rows 52 to 60, and a review of the
transmit mode, the matched detector, the gated logic and the plan for the whole IP's power added
rows 61 to 72, and a reading of the documents added row 73 below. The last column names the test
or run that covers each finding, or says plainly why nothing covers it yet. Items that are not
covered stand in ``signoff/pending``. The figures in the failing cases are the reviewers'
arithmetic on the plan, not results of this design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Loop sized with 200 kHz at open-loop unity gain, so the closed-loop bandwidth is 312 kHz with
       1.7 dB of peaking and the bandwidth row fails at every corner.
     - Serious
     - Bandwidth is the closed-loop -3 dB frequency. Unity gain 128 kHz, zero 34 kHz, pole
       479 kHz, Icp 20 uA, R1 45.5 kOhm, C1 102 pF, C2 7.9 pF.
     - Model bench, bandwidth_low, bandwidth_high and phase_margin at every corner.
       tests/test_loopmodel.py: a loop with 200 kHz of unity gain and 60 degrees of margin must
       give 312 kHz.
   * - 2
     - A modulator NTF with an out-of-band gain of 2 gives -100 to -103 dBc/Hz at 1 MHz and 9 to
       13 ps of jitter.
     - Serious
     - NTF = (1 - z^-1)^3 from a feedforward loop with delaying integrators and coefficients
       3, 3, 1.
     - The lo_dsm bench checks y - x = (1 - z^-1)^3 e exactly on every cycle and the shaped
       spectrum within 1.5 dB. The noise budget takes the bit-true sequence, and
       tests/test_noise.py tells the two NTFs apart by their 15 dB. phase_noise at slow.
   * - 3
     - A typical range of 382 to 428 MHz starts at 402.6 MHz at fast, because the MIM density
       moves -11 % and +12 %.
     - Serious
     - Typical range of about 373 to 434 MHz with a 4-bit bank.
     - vco bench, f_low_mhz and f_high_mhz at tt, slow and fast.
   * - 4
     - The binary search always ends on one side of the target, so lock can sit at 1.26 to
       1.30 V with the gain at 0.56 of its trimmed value.
     - Serious
     - Count the neighbour band across the target and keep the nearer one.
     - Logic bench cases with the target 3 MHz above and below a band's vmid frequency, and
       tests/logic_unit/lo_band_search_tb.sv.
   * - 5
     - vctrl does not settle within the 1 us waits, so the trim reads 4 to 12 % low.
     - Serious
     - C1 parked by its own gate during TRIM and precharged to vmid, ladder at 100 uA or more
       while calibrating.
     - lpf_timing bench at every corner (forcing_error, at most 3 mV), and the c1_hold_inverted
       fault that it must catch.
   * - 6
     - No bench started the oscillator from rest, so a core with a loop gain of 0.95 passed.
     - Serious
     - Start-up from a 1 mV kick, and no frequency is printed for a decaying envelope.
     - vco bench start-up run at every corner.
   * - 7
     - The lock detector passes a loop railed 150 kHz short of channel 9.
     - Serious
     - vwin comparators on vctrl, lock needs vwin quiet, one band step on a flag.
     - Logic bench case with channel 9 clipped 150 kHz short (one band step, lock within 200 us),
       and the edge-count checks of tests/logic_unit/lo_ctrl_tb.sv.
   * - 8
     - SEARCH and TRIM counted while the modulator dithered, 4.5 % low.
     - Minor
     - lo_dsm held at P = 6, S = 0 while counting.
     - Logic bench case with dither left on during the search.
   * - 9
     - Nothing timed the modulator's update against the counter's reload.
     - Minor
     - p and s leave lo_dsm through registers on div_clk.
     - The flow constrains p and s against div_clk (R3), and the loop's ten-cycle runs bridge them
       with the routed div_clk to p and s delay at the corner's Liberty.
   * - 10
     - The trim clamped at code 31 before it flagged a failure.
     - Minor
     - A clamped code sets cal_fail.
     - Logic bench case with an oscillator gain too low to trim (cal_fail, code 16, loop closed),
       and tests/logic_unit/lo_gain_trim_tb.sv at count differences of 117, 40 and 16.
   * - 11
     - A pump code of 0 was accepted and stops the loop.
     - Minor
     - Code 0 is refused like channels 10 to 15.
     - Logic bench case of bad writes, and tests/logic_unit/lo_ctrl_tb.sv.
   * - 12
     - The power table summed to 3.02 mW, not 2.9, and the two 200 fF loads alone take 0.52 mW.
     - Minor
     - lobuf at 1.0 mW, total about 3.2 mW.
     - The loop run has one supply source a block and prints the breakdown.
   * - R1
     - Closing the loop with a random phase error of up to one cycle swings vctrl by about
       0.6 V, which trips vwin, steps the band the wrong way and spends the single step.
     - Serious
     - lo_sequencer ignores vwin for about 10 us after CLOSE and after each band step, and acts
       only on a flag that persists. Cold start is run from several initial phases and the worst
       is reported.
     - Logic bench cases that step the reference phase at CLOSE from -12 to +15 ns, the model
       bench's cold start over eight phases, and the logic_holdoff fault.
   * - R2
     - The varactor hangs several pF on vctrl beside C2, which no run that judges margin or
       settling includes.
     - Serious
     - The vco bench measures the vctrl load and the bias-path lag. The Verilog-A oscillator
       carries both, and the load counts as part of C2.
     - vco bench (cvar_pf, rvar_kohm, tau_var_ns). The loop bench measures the load again at the
       lock point and the settling run's oscillator carries it. C2 is drawn at 6.3 pF, so the total
       stays near 7.9 pF with the 1.4 to 2.2 pF that the varactor adds. The model bench measures
       the load at each corner and the real-number loop carries it.
   * - R3
     - No timing was agreed between p and s and the counter's reload, so a reload during a change
       of P can load 0 or 15.
     - Serious
     - The reload instant is the pre_out edge that raises div_out. p and s are sampled only then,
       and must be stable from div_out rising plus 0.2 ns to the next reload less setup.
     - The divider bench changes p and s 1.5 ns after div_out at 460 MHz, and the loop run uses a
       routed div_clk to p and s delay (1.48 ns at typical). The flow's SDC gives p and s output
       delays of -0.2 ns (minimum) and 5.43 ns (maximum) against div_clk, and the flow bench's
       setup_slack and hold_slack rows check them.
   * - R4
     - With slow transistors and MIM 11 % low the search starts near 424 MHz and ends near
       450 MHz, above a prescaler rated for 420 MHz at slow.
     - Serious
     - The prescaler and divbuf must run to 460 MHz with slow transistors at 1.71 V at both
       temperature extremes.
     - divider_speed, a row of the project's own: the divider bench at 434 and 460 MHz at every
       corner, each at -20 and 85 C, so slow transistors at 1.71 V are run at both temperature
       extremes. prescaler_speed, a row of the drawn prescaler's own configuration, drives the
       extracted prescaler through divbuf from 460 MHz up in 20 % steps to the first failure
       (1145 MHz at slow and -20 C, ``signoff sim signoff/prescaler.toml speed --corner slow``).

Review of the first loop
------------------------

The first transistor loop was read as at a design review, and short single-corner runs checked
each suspicion. The rows below are numbered as that review numbered them. The figures in the
failing cases come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With the modulator frozen at N = 12 and the oscillator at 403.65 MHz the divider slips a
       whole reference cycle in ten cycles, and the ten-cycle rows still pass.
     - Serious
     - Every counted ratio is compared with the bit-true ``lo_dsm`` sequence from Verilator, the
       phase error is bounded by the modulator's own excursion plus the offset, the early run's
       vctrl must fall and the late run's rise, and the distinct ratios are printed.
     - Loop bench at every corner (count_errors, phase_error_ns against phase_bound_ns,
       vctrl_early_mv, vctrl_late_mv, distinct_ratios). tests/test_lockcheck.py holds a case with N
       frozen at 12 and a drifting phase that must fail.
   * - 14
     - An ideal 50 uA source and an ideal vvar source stood in for the bias cell in the
       oscillator bench and fit. With the bias cell the tail carries 678 uA at slow and start-up
       from 1 mV is still growing after 250 ns.
     - Serious
     - The bias cell drives vtail and vvar in one fixture (tb/vco_fixture.sp) that the bench and
       the fits include. The tail sink has 12 units (0.81 mA at slow, from an operating-point run of
       the schematic outside CI), and the varactor's offset
       ladder carries 100 uA so that vvar holds against the tank's common-mode step.
     - vco bench at every corner: start-up from 1 mV must settle within its 400 ns run (107 ns at
       slow, 297 mV at the lowest-Q band, schematic, in the CI run of 18a76b4).
   * - 15
     - Two identical settling runs print 0.5 us, so a missing step passes.
     - Serious
     - A run is refused when its reference edges do not move by the step within 1 %, when the
       normalised response at the first stepped edge is outside 0.9 to 1.1, or when the
       unstepped run's phase error is unbounded.
     - tests/test_loop.py: a pair without a step and a doubled step must fail.
   * - 16
     - settle_us, correction_mv, count_errors, power and the fits come from code that no test
       reaches.
     - Serious
     - Known-answer tests of the loop scripts.
     - tests/test_loop.py, tests/test_loopdecks.py, tests/test_lockcheck.py.
   * - 17
     - The pump current is not proportional to its code (1.07 uA at code 1 and 35.7 uA at code 31
       at tt), while the trim assumes it is.
     - Serious
     - Each code bit has its own steering pair and cascodes at the reference replica's density.
       An off bit's cascode gates go to the rail and its source and steering nodes are clamped,
       so it neither spills charge nor floats. Two earlier attempts are in doc/failures.rst.
     - pfdcp bench at every corner, row pump_proportion (code_error_pct, at most 3 %).
   * - 18
     - Tuning and overlap were read at 0.45 and 1.25 V, outside the window that vwin lets the loop
       use.
     - Minor
     - The vco bench measures the window's trip points with a DC sweep of vwin and reads every
       band at them.
     - vco bench, tuning_low, tuning_high and band_overlap at every corner.
   * - 19
     - The settling run's divider delay leaves out divbuf, and two fit fixtures are hand copies of
       the benches.
     - Minor
     - The divider delay runs from the oscillator crossing through divbuf, prescaler and counter
       (1.99 ns at tt in the CI run of 18a76b4, 0.53 ns in the first loop's CI run, both
       schematic). tb/vco_fixture.sp and tb/divider_fixture.sp are the only
       fixtures, and the benches and the fits include them.
     - Loop bench (divider_delay_ns), tests/test_loopdecks.py.
   * - 20
     - The divider bench's clock is stronger than divbuf, and the pfdcp bench's feedback pulse is
       15.6 ns wide against about 5 ns from the counter.
     - Minor
     - The divider bench drives divbuf itself from a differential sine of 0.5 V peak through
       202 Ohm a side. The pfdcp bench drives fb from an inverter of the counter's output size,
       high for one prescaler cycle (4.96 ns), and its oscillator takes vtail in every run.
     - Divider bench and pfdcp bench at every corner (fb_skew_ps).
   * - 21
     - The README's block diagram disagrees with the top level, a Verilog-A run is labelled
       schematic, the top level's pins are listed nowhere, and two quoted figures come from runs
       that no target repeats.
     - Minor
     - The diagram is drawn from spice/top.sp, each plot names its run, doc/design.rst lists the
       pins, and the two figures are dropped.
     - Reading of the README and the plots.
   * - 22
     - CI passed only on an idle machine: the loop bench at tt ran past its 30-minute time-out on
       a loaded 8-core machine.
     - Serious
     - The settling run starts in lock with the PFD idle, steps after 32 cycles, stops after a
       span set by the linear loop with margin, and takes its oscillator edges from a d_osc. The
       whole-loop runs keep the default charge tolerance, the settling runs a 4 ns maximum step,
       and the oscillator fit reuses the band search's run. Mismatch samples of the pfdcp bench
       run only the charge readings, and the vco and divider benches take fewer points. The
       per-bit pump (row 17) costs the whole-loop runs about 1.8 times a time point. The loop
       bench's time-out is 45 minutes. The clean-clone CI run of a76c274 took 142.3 CPU-minutes
       and 27.4 minutes, so ci_time left signoff/pending, while loop_bench_time stands there with
       its figure.
     - .ci/run prints the CPU minutes of the whole run and the wall time of every bench run.
   * - 23
     - The whole-transistor runs did not start in lock. The PFD powers up with DN asserted and
       both runs lose about 72 mV of vctrl before the first reference edge.
     - Serious
     - The PFD starts idle through initial conditions on its internal nodes, so vctrl holds until
       the first divider edge.
     - Loop bench, vctrl_early_mv and vctrl_late_mv from the start value.
   * - 24
     - The fractional spur run uses the schematic's nominal pump currents, so its only up/down
       mismatch is 0.4 %. The spur search gives -63, -53.4 and -49.0 dBc at 1, 3 and 5 %
       mismatch (channel 7, 120.6 kHz), and the -77.3 dBc printed at slow is a noise bin.
     - Serious
     - The spur run takes the pump's worst up/down mismatch and its charge curve around zero.
     - Not covered yet. The spur run still takes the nominal currents, and the change waits for
       the work on the oscillator's bias noise and the pump's matching (signoff/pending,
       spur_pump_mismatch).
   * - 25
     - The frequency counter's 14-bit increment misses timing at slow: -0.86 ns of slack at
       230 MHz on sky130hd at ss, 100 C and 1.60 V.
     - Serious
     - The count is split into a low counter that enables the upper one through a registered
       carry, and done comes one pre_clk cycle later.
     - tests/logic_unit/lo_freq_counter_tb.sv (counts of 1600 and 6400, whose last carry lands
       after the gate), and the flow bench's setup_slack row at slow.
   * - 26
     - CI can't land on a 2-core machine. It took 277 to 330 CPU-minutes and 48 to 58 minutes on
       8 cores.
     - Serious
     - Each run's step, tolerance and length set by the accuracy its row needs, the mismatch
       samples reduced to the readings their rows use, and the loop bench's fits taken from one
       block measurement (doc/design.rst, Run settings).
     - .ci/run prints the CPU minutes and each bench run's wall time (ci_time in signoff/pending
       until met).
   * - 27
     - The gain trim's constant assumes a linear oscillator, so every corner trims 10 to 14 %
       hot (216 to 238 kHz).
     - Minor
     - The constant is scaled by the chord-to-vmid ratio that the vco bench measures at tt.
     - Logic bench case curved_trim, whose expected code comes from the curve. The model bench's
       bandwidth rows at every corner (206.0, 192.5 and 165.5 kHz at tt, slow and fast in the
       clean-clone CI run of 0f84369). At fast the loop locks away from vmid on band 13, where the
       gain is below the chord's (doc/design.rst, Start-up sequence).
   * - 28
     - Under a band override the search reads one band's count at every step, ends at band 0
       with cal_fail, and clearing the override in lock jumps to band 0.
     - Minor
     - No search under an override, and clearing it keeps the band in use.
     - Logic bench case override (set before enable, lock, cleared in lock without a lock drop),
       tests/logic_unit/lo_sequencer_tb.sv and lo_ctrl_tb.sv.
   * - 29
     - When no band fits, the band step can't move band 0 or 15 and the sequencer searches
       again every 137.6 us without raising lost.
     - Minor
     - A step that can't move is not taken, and a failed search after a step holds with
       cal_fail until restart.
     - Logic bench case no_fit (oscillator 60 MHz low: one search, cal_fail held, no step), and
       tests/logic_unit/lo_sequencer_tb.sv.
   * - 30
     - The model is compared with the settling run at a pump code from a formula, about 12 %
       below the trimmed loop gain.
     - Minor
     - Both runs take the band and code of the model's cold start.
     - Loop bench (icp_code, band, model_error_pct) at every corner, tests/test_loop.py.
   * - 31
     - The reference spur run holds vctrl through 1 GOhm, so leakage parks it at 1.41 V at ff,
       85 C and 1.71 V.
     - Minor
     - The ripple run holds vctrl at its lock level through 1 MOhm.
     - pfdcp bench, ref_spur_dbc at every corner. A run at that crossing reads -115.1 dBc.
   * - 32
     - The divider and speed benches drive divbuf at 0.5 V at every corner, above the
       oscillator's own amplitude at slow.
     - Minor
     - Both benches drive divbuf at a floor of 200 mV differential peak (tb/drive_floor.sp),
       below the lowest amplitude of any corner or crossing (271.9 mV at slow transistors and
       -20 C), and the row oscillator_amplitude holds the oscillator above it.
     - Divider bench and speed bench at every corner, vco bench (oscillator_amplitude).
   * - 33
     - The settling run feeds fb to the transistor PFD straight from a bridge.
     - Minor
     - fb passes an inverter of the counter's output size after the bridge.
     - Loop bench, settle_us and model_error_pct at every corner.
   * - 34
     - The noise budget doubles the oscillator's white noise read at outp only, states neither
       the divider's timing noise nor the reference floor, and overestimates the modulator below
       10 kHz.
     - Minor
     - White noise from the differential tank current with the differential sensitivity, the
       modulator's offsets from its tenth bin up, the reference floor printed and drawn, and the
       divider's and PFD's timing noise stated as left out.
     - tests/test_noise.py, the model bench's phase_noise and jitter rows.
   * - 35
     - A failure note gave the varactor ladder as 0.135 mW.
     - Minor
     - The note gives 0.18 mW (100 uA at tt).
     - Reading of doc/failures.rst.
   * - 36
     - The bias cell's tail mirror sets the oscillator's noise from 10 kHz to about 1 MHz
       (xnt at about 870 pA/rtHz of flicker at 10 kHz at slow, against 71 pA/rtHz from the
       core). The rows are met.
     - Minor
     - Large-area devices in the tail's reference chain and an RC filter before the tail's gate.
     - Not covered yet. The change to the bias cell waits for its own work (signoff/pending,
       bias_tail_noise), and the phase-noise and jitter rows stay met meanwhile.
   * - 37
     - The divider fit wraps its delay at one oscillator period, so it reads 0.17 ns at slow
       against 2.18 ns at tt.
     - Minor
     - The delay is taken from the oscillator crossing that clocked the edge.
     - tests/test_divider_fit.py, with delays of 2.74 to 4.84 ns, more than one period. The loop
       bench's divider_delay_ns at every corner.
   * - 38
     - The FSK error named no receive filter. Read once a reference cycle, lo_dsm's own noise is
       41 % of the deviation, 2.5 % averaged over a sample.
     - Serious
     - The frequency is read through a Gaussian filter of BT 0.5, delay and offset removed, at
       symbol centres, against ideal GFSK through the same filter.
     - tests/test_fsk.py: ideal GFSK 0.006 %, the table and hold alone 0.25 %, lo_dsm alone
       0.03 %, a doubled deviation or a swapped sign above 50 %, garbled and missing traces fail.
       The model bench's fsk_error at every corner.
   * - 39
     - A flat inverse fit to 300 kHz fails within the trim's residual (4.2 % at nominal gain,
       6.4 % at 0.8 times).
     - Serious
     - A fit weighted by the GFSK spectrum, with the DC gain exactly 1 by the filter's structure
       (rtl/lo_tx_fit.py).
     - tests/test_lo_tx_fit.py holds the RTL's coefficients and table equal to the script's output.
       The model bench's fsk_error at every corner.
   * - 40
     - tx_en accepted a locked loop whose trim had clamped, or an ICP override (13 to 14 % FSK error).
     - Serious
     - tx_en is refused with err unless LOCKED without cal_fail and without the ICP override.
     - Logic bench cases tx_refused_unlocked, tx_refused_cal_fail (a clamped trim that locks) and
       tx_refused_override. The lo_ctrl unit bench.
   * - 41
     - Transmit carried on through a vwin flag or a loss of lock, with nothing to tell the power
       amplifier.
     - Serious
     - Any exit from LOCKED or any vwin flag clears tx_en, raises err and drops tx_valid in the
       same cycle.
     - Logic bench case tx_flag. Both logic benches count every cycle in which tx_valid is high out
       of lock or with a flag.
   * - 42
     - A constant one can't give exactly +50 kHz.
     - Minor
     - The deviation is 1638 LSB (49.988 kHz), checked to 1 LSB.
     - Logic bench case tx_one.
   * - 43
     - A transistor transmit run of its own and a second PN9 run would add CPU.
     - Minor
     - The frequency step rides at the end of the tt settling run, and the figure without
       pre-emphasis comes from the same run's fraction sequence.
     - Loop bench, tx_step_agreement at tt. The model bench prints fsk_error_nopre_pct.
   * - 44
     - The amplitude detector's offset (sigma 20.7 mV of differential peak at slow against about
       22 mV a tail code) sets cal_fail on a share of good slow dies.
     - Serious
     - Larger rectifier, replica and comparator devices. A low read at code 15 sets STATUS2.amp_low
       in place of cal_fail, and the loop goes on and locks.
     - ampdet bench, rows amplitude_trip (tt, slow, fast) and amplitude_trip_cold (slow, -20 C),
       8 samples each. One fast sample misses by 0.4 mV (``signoff/pending``). Logic bench case
       amp_low_ch9 and the lo_ctrl unit bench.
   * - 45
     - The power rows read the transistor loop alone, and the pre_clk counter runs at about
       200 MHz in lock for nothing.
     - Minor
     - The routed lo_ctrl's power from the flow with the activity of a locked logic bench run, the
       sum in the datasheet, and the pre_clk counter behind the kit's clock gate outside SEARCH and
       TRIM.
     - Flow bench, logic_power_uw. The datasheet's power table.
   * - 46
     - The vco bench read band 15 at the low window threshold at code 15, not at the kept code.
     - Minor
     - That point runs at the kept tail code.
     - vco bench, amplitude_band15_low_mv and the rows oscillator_amplitude and lobuf_swing at
       every corner.
   * - 47
     - tb/lpf_timing.sp still ran the former 8 us BIAS straight into SEARCH.
     - Minor
     - The bench follows the 4 us BIAS, a TAIL ramp and SEARCH.
     - lpf_timing bench, forcing_error at every corner, and the fault c1_hold_inverted.
   * - 48
     - Register 5 accepted tail code 0 under the override, and nothing watched amp_ok after TAIL.
     - Minor
     - Code 0 under the override is refused with err. A low amp_ok in LOCKED, after the read on
       the band in use, sets the sticky STATUS2.amp_lost.
     - Logic bench cases tail_code0 and amp_lost. The lo_ctrl unit bench.
   * - 49
     - The band pins showed the stale loop band for one cycle on the TAIL to SEARCH edge.
     - Minor
     - The search's first band is driven from the edge where it starts.
     - lo_sequencer unit bench, "a search starts on band 8".
   * - 50
     - The loop bench ran only at the three sign-off corners, because the modulator's routed delay
       was looked up by corner name.
     - Minor
     - A crossing takes the Liberty corner of its transistors' process.
     - tests/test_loop.py.
   * - 51
     - CI's time was read as CPU minutes on eight loaded cores.
     - Minor
     - The measure is the wall time of a clean clone's ``.ci/run`` pinned to two cores, within
       100 minutes. The pump fault reruns the model bench at tt alone (row bandwidth_typical).
     - The clean-clone CI run pinned to two cores that the README names.
   * - 52
     - tx_valid stayed high through writes that move the carrier or the loop gain (a channel
       write slews the carrier through eight channels with no vwin flag).
     - Serious
     - While tx_en is set, writes of CHANNEL, BAND, ICP, TAIL and CTRL.dither_en are refused with
       err, and tx_valid is evaluated every cycle.
     - Logic bench case tx_writes_ch0, with the carrier unmoved. The lo_ctrl unit bench.
   * - 53
     - A DC servo can't reach the fractional spur, because the pump's charge slopes near zero
       differ by 6 % at ss and -20 C while the DC currents differ by 0.75 %.
     - Serious
     - Split the slope mismatch into its DC and transient parts and aim the pump's design at the
       transient part.
     - Not covered yet. It belongs to the later work on the matched pump, and the fractional_spur
       stretch row stays missed in ``signoff/pending``.
   * - 54
     - No single amplifier input of a servo follows vctrl over the slow corner's window.
     - Serious
     - Name the servo's input and include both pairs' offsets in the mismatch samples.
     - Not covered yet. It belongs to the later work on the matched pump.
   * - 55
     - The pre-emphasis was fitted to the plan's loop, and the landed loop sits at 0.77 to 0.85
       times its gain.
     - Serious
     - The fit takes the model bench's measured trimmed tt loop, a test holds the RTL to the
       script, and the FSK row runs all ten channels.
     - tests/test_lo_tx_fit.py. The model bench's fsk_error, the worst of ten channels at every
       corner.
   * - 56
     - The whole IP misses the 2.5 mW stretch row once the logic is counted.
     - Minor
     - The datasheet gives the loop's and the logic's power and their sum.
     - The datasheet's power table, from the loop bench and the flow bench.
   * - 57
     - With C1 at 408 pF, the trim after a band step moves the vlo tap by up to 28 mV.
     - Minor
     - A band-step trim case in lpf_timing and a harder precharge.
     - Not covered yet. It belongs to the later work on the matched pump, which changes C1.
   * - 58
     - One band step sets the overlap at every corner, so the range is set by the slow corner's
       overlap.
     - Minor
     - Set the step by the slow corner's overlap, about 40 %.
     - Not covered yet. It belongs to the later work on the drawn oscillator.
   * - 59
     - A sticky amp_lost could flag good dies, because the ramp sets its margin on band 8 and the
       channel's band swings about 10 % less.
     - Minor
     - amp_ok is read once on the band in use after TRIM, and a low read raises the code there
       before any flag.
     - Logic bench case amp_band_swing. The lo_ctrl unit bench, "band read raises the code".
   * - 60
     - The pre-emphasis raises the fraction's excursion to about ±2876 LSB.
     - Minor
     - lo_tx's offset is 13 bits and saturates.
     - The pre-emphasis bench (make preemph-bench), with full-scale steps and saturation. The model
       run read its largest offset, 3475 LSB, on the first sample of a transmission.
   * - 61
     - No row holds the whole IP's power. The power rows read the transistor loop alone, so a logic
       change that doubled ``lo_ctrl`` would still pass, and the logic's figure came from a locked run
       with no transmit activity and only about a quarter of the nets annotated.
     - Serious
     - Rows ip_power and ip_power_stretch on the loop's supplies plus the routed ``lo_ctrl`` at the
       larger of its locked and transmitting power, from a replay of the routed netlist.
     - ip_power and ip_power_stretch at tt (loop bench). tests/test_flow_report.py and tests/test_loop.py: the sum, the larger window in both orders, and a
       missing, garbled or half-written report.
   * - 62
     - The two-core CI time was read with other runs on the pinned cores, and some runs last longer
       than their readings need.
     - Minor
     - Take the measure with every other run pinned off cores 0 and 1, and remove the rows it meets.
     - The clean-clone ``.ci/run`` of e5d8e43 with an empty HOME pinned to cores 0 and 1, with
       every other run on cores 2 to 7: 4330 s (72.2 minutes, 137.4 CPU-minutes), the loop bench's
       longest run 685 s. ci_time and loop_bench_time were removed from ``signoff/pending``.
   * - 63
     - A band override did not refuse tx_en, so a channel forced one band off transmitted with
       the loop at about two thirds of its trimmed gain.
     - Minor
     - tx_en is refused under the band and tail overrides, as under the ICP override.
     - Logic bench cases tx_refused_band_override and tx_refused_tail_override.
   * - 64
     - Nothing held the pre-emphasis to the loop in hand, so a change of tank or pump could leave a
       stale fit that only the FSK row would notice.
     - Minor
     - The model bench compares the trimmed tt loop with the fit's loop file.
     - Row preemph_loop (model.preemph_loop_error_pct at tt, 5 %). tests/test_model.py.
   * - 65
     - The FSK error follows the loop gain at the lock point, which the chord trim leaves up to about
       10 % off, and the corners move the loop's zero.
     - Minor
     - A transmit path that follows the loop in hand.
     - Not covered yet. fsk_error_stretch stays open in ``signoff/pending``.
   * - 66
     - A logic budget of 0.4 mW can't be met with ``lo_dsm`` bit-true, because the clocks alone take
       0.555 mW with every gate closed and ``lo_dsm`` about 0.65 mW in lock.
     - Serious
     - Budgets from the blocks' floors, 0.75 mW in lock and 1.0 mW in transmit with ``lo_dsm`` as
       it is.
     - The replay's power in lock and transmit (``make flow``), 744.2 and 961.2 uW on c451f03. The
       three designs in the failure notes (Logic power).
   * - 67
     - Glitch power and a cycle-exact replay can't both hold, and a back-annotated run can silently
       run at zero delay.
     - Serious
     - The row's activity is zero delay. The glitch share is bounded once by a back-annotated run
       that shows its delays took, compared domain by domain.
     - The replay with the typical SDF in ``make flow``, which fails unless ``p`` moves after
       ``div_clk`` and the ``ref_clk`` and ``pre_clk`` domains equal the RTL run.
       tests/test_flow_report.py.
   * - 68
     - The row's margin in transmit was smaller than the combinational power that zero delay leaves
       out.
     - Serious
     - The row scales the combinational power by the measured glitch share, and the logic is cut
       before the matched pump lands.
     - ip_power at tt with the glitch share that every flow run measures.
   * - 69
     - Nothing checked that the transmit window transmitted, and a replay that starts after reset
       leaves ``lo_dsm``'s integrators unknown.
     - Serious
     - The replay starts at reset and fails unless locked is high through the lock window and
       tx_valid through the transmit window, with a strobe every 160 cycles and eight samples a bit.
     - The replay's checks in ``make flow``. tests/test_replay.py and tests/test_flow_report.py.
   * - 70
     - A whole PN9 dumped net by net is about 1.2 GB of VCD.
     - Minor
     - Dump windows of about 50 us.
     - The replay dumps two windows of 50 us, about 7 MB each, and deletes them after use.
   * - 71
     - The window inside lock matters little, since a whole cold start averages 1.01 mW against
       0.987 mW locked.
     - Minor
     - None needed.
     - Nothing, by design.
   * - 72
     - Only a four-state simulator can show unknowns after reset, and Verilator is two-state.
     - Minor
     - The replay runs in Icarus with the kit's functional cell models.
     - The replay in ``make flow``. tests/test_replay.py, a window with an unknown net.
   * - 73
     - The notes called the spare tail code a drift margin; a die ramped cold at high supply and
       run hot at low supply can set amp_lost in lock.
     - Minor
     - The documents say so.
     - Nothing, by design: the flag reports it.
