Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working from the
specification and the plan alone. Each finding below was shown with a concrete failing case, and the
plan was changed before circuits were drawn. A second reading of the plan later added four cases
(R1 to R4). The last column names the test or run that covers each finding, or says plainly why
nothing covers it yet. Items that are not covered stand in ``signoff/pending``. The figures in the
failing cases are the reviewers' arithmetic on the plan, not results of this design.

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
     - Not covered yet. The loop model and its bandwidth measurement are not built.
   * - 2
     - A modulator NTF with an out-of-band gain of 2 gives -100 to -103 dBc/Hz at 1 MHz and 9 to
       13 ps of jitter.
     - Serious
     - NTF = (1 - z^-1)^3 from a feedforward loop with delaying integrators and coefficients
       3, 3, 1.
     - The lo_dsm bench checks y - x = (1 - z^-1)^3 e exactly on every cycle and the shaped
       spectrum within 1.5 dB. The noise budget is not built yet.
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
     - Not covered yet. lo_band_search is not built.
   * - 5
     - vctrl does not settle within the 1 us waits, so the trim reads 4 to 12 % low.
     - Serious
     - C1 parked by its own gate during TRIM and precharged to vmid, ladder at 100 uA or more
       while calibrating.
     - The lpf gates are built, and the ladder draws 113 uA with cal high (pfdcp designer's run at
       tt). The timing bench through BIAS, SEARCH, TRIM and CLOSE is not built yet.
   * - 6
     - No bench started the oscillator from rest, so a core with a loop gain of 0.95 passed.
     - Serious
     - Start-up from a 1 mV kick, and no frequency is printed for a decaying envelope.
     - vco bench start-up run at every corner.
   * - 7
     - The lock detector passes a loop railed 150 kHz short of channel 9.
     - Serious
     - vwin comparators on vctrl, lock needs vwin quiet, one band step on a flag.
     - vwin is built. lo_lock_detect and its bench cases are not built yet.
   * - 8
     - SEARCH and TRIM counted while the modulator dithered, 4.5 % low.
     - Minor
     - lo_dsm held at P = 6, S = 0 while counting.
     - lo_dsm has the hold input. The logic bench case is not built yet.
   * - 9
     - Nothing timed the modulator's update against the counter's reload.
     - Minor
     - p and s leave lo_dsm through registers on div_clk.
     - The loop run bridges p and s with a 2.5 ns output delay. The flow constraint is not built
       yet.
   * - 10
     - The trim clamped at code 31 before it flagged a failure.
     - Minor
     - A clamped code sets cal_fail.
     - Not covered yet. lo_gain_trim is not built.
   * - 11
     - A pump code of 0 was accepted and stops the loop.
     - Minor
     - Code 0 is refused like channels 10 to 15.
     - Not covered yet. lo_regs is not built.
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
     - Not covered yet. lo_sequencer and the model are not built. The rule stands with them in
       the pending list.
   * - R2
     - The varactor hangs several pF on vctrl beside C2, which no run that judges margin or
       settling includes.
     - Serious
     - The vco bench measures the vctrl load and the bias-path lag. The Verilog-A oscillator
       carries both, and the load counts as part of C2.
     - vco bench (cvar_pf, rvar_kohm, tau_var_ns). The loop bench measures the load again at the
       lock point and the settling run's oscillator carries it. C2 is drawn at 6.3 pF, so the total
       stays near 7.9 pF with the 1.4 to 2.2 pF that the varactor adds. The loop model is not built
       yet.
   * - R3
     - No timing was agreed between p and s and the counter's reload, so a reload during a change
       of P can load 0 or 15.
     - Serious
     - The reload instant is the pre_out edge that raises div_out. p and s are sampled only then,
       and must be stable from div_out rising plus 0.2 ns to the next reload less setup.
     - The divider bench changes p and s 1.5 ns after div_out at 460 MHz, and the loop run uses a
       2.5 ns output delay. The flow's output-delay constraint is not built yet.
   * - R4
     - With slow transistors and MIM 11 % low the search starts near 424 MHz and ends near
       450 MHz, above a prescaler rated for 420 MHz at slow.
     - Serious
     - The prescaler and divbuf must run to 460 MHz with slow transistors at 1.71 V at both
       temperature extremes.
     - divider_speed, a row of the project's own: the divider bench at 434 and 460 MHz at every
       corner, each at -20 and 85 C, so slow transistors at 1.71 V are run at both temperature
       extremes. The divbuf at 460 MHz at slow was run once outside CI and is not a bench yet.
