dacite-lo datasheet
===================

dacite-lo is a fractional-N charge-pump frequency synthesizer for the MICS transceiver of an
implantable device, on SKY130 at 1.8 V. It makes the ten 300 kHz channels from 402.15 to
404.85 MHz from a 32 MHz reference. A third-order feedforward delta-sigma modulator with a 3-bit
quantizer, clocked by the divider output, dithers a pulse-swallow divider between 9 and 16. The
oscillator is a complementary LC core with a PMOS tail, a 4-bit MIM bank and a pfet inversion-mode
varactor, and a CMOS buffer drives the mixer. At start-up the logic biases the loop, lowers the
oscillator's tail current to what its amplitude needs, finds the band by a binary search, trims the
pump current from the measured oscillator gain and closes the loop.

::

    ref ──►┌─────┐  up, dn  ┌────┐ vctrl ┌─────┐     ┌─────────────────┐ outp, outn ┌───────┐
           │ pfd ├─────────►│ cp ├──────►│ lpf ├──┬─►│ LC oscillator,  ├──────┬────►│ lobuf ├─► lo_p, lo_n
       ┌──►│     │          └────┘       └─────┘  │  │ bank, varactor  │      │     └───────┘
       │   └─────┘                                └─►│ vwin ─► vlow, vhigh   │  16 nH coil outside
       │   ┌──────────┐ pre_out ┌───────────┐ clk  ┌────────┐               │
       └───┤ pcounter │◄────────┤ prescaler │◄─────┤ divbuf │◄──────────────┘
    div_out│          ├── mc ──►│  2/3      │      └────────┘
           └────▲─────┘         └───────────┘
                └── p[3:0], s ◄── lo_ctrl (lo_dsm, sequencer, search, trim, lock detect, registers, lo_tx)

The analog part is ``lo_top`` (spice/top.sp) and the logic is ``lo_ctrl`` (rtl/lo_ctrl.sv). The
prescaler and its retiming flop are drawn and extracted. The other analog blocks are schematics,
simulated with junction areas and estimated wire loads, and ``lo_ctrl`` has been placed and routed
by the kit's stock OpenROAD flow.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Condition
   * - Supply
     - 1.71 to 1.89 V on every ``vdd_*`` pin. The benches tie each block's pin to one source.
   * - Temperature
     - −20 to 85 °C. The sign-off corners are tt (typical transistors, 1.8 V, 27 °C), slow (ss,
       1.71 V, 85 °C, high resistance and capacitance) and fast (ff, 1.89 V, −20 °C, low resistance
       and capacitance). The divider rows run at both ends of the temperature range at every corner,
       and the static phase error also runs at slow and −20 °C.
   * - Reference
     - 32 MHz square wave, 0 to vdd, through 1 kOhm with 5 fF at the pin in every bench. The noise
       budget assumes a floor of −150 dBc/Hz at 32 MHz.
   * - Coil
     - 16 nH differential, Q 10 at 403 MHz, outside the block, with 100 fF to the substrate
       through 200 Ohm at each end (tb/coil.sp).
   * - LO load
     - 200 fF on each of ``lo_p`` and ``lo_n``.
   * - Logic clock
     - ``lo_ctrl`` runs on ``ref_clk`` (the same 32 MHz), ``pre_clk`` (``pre_out``) and
       ``div_clk`` (``div_out``).

Pins
----

These are the pins of the whole IP, ``lo_top`` and ``lo_ctrl`` together. The nets between the
two (band, pump and tail codes, forces, ``amp_ok``, ``p`` and ``s``) are internal and listed in the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 28 34

   * - Pin
     - Dir.
     - Type
     - Level, driver or load
     - When it moves
   * - ``ref_clk``
     - in
     - logic
     - 32 MHz reference, to the PFD and ``lo_ctrl``
     - every 31.25 ns
   * - ``rst_n``
     - in
     - logic
     - asynchronous assert, released on each clock by a synchroniser
     - at power-up
   * - ``reg_write``, ``reg_addr[2:0]``, ``reg_wdata[15:0]``
     - in
     - logic
     - register port, sampled on ``ref_clk``
     - by the host
   * - ``reg_rdata[15:0]``
     - out
     - logic
     - register read data
     - on ``ref_clk``
   * - ``locked``, ``cal_fail``
     - out
     - logic
     - the STATUS bits of the same names
     - on ``ref_clk``
   * - ``tx_data``
     - in
     - logic
     - transmit bit, sampled on the ``ref_clk`` edge at which ``tx_strobe`` is high
     - by the host, once a bit
   * - ``tx_strobe``
     - out
     - logic
     - bit clock, one ``ref_clk`` cycle in 160 (200 kb/s) while ``tx_valid`` is high
     - on ``ref_clk``
   * - ``tx_valid``
     - out
     - logic
     - CTRL bit 4, high while the carrier is modulated
     - on ``ref_clk``, low in the cycle that lock or vwin is lost
   * - ``outp``, ``outn``
     - inout
     - RF
     - coil, common mode set by the core
     - every oscillator cycle
   * - ``lo_p``, ``lo_n``
     - out
     - RF
     - rail to rail into 200 fF each
     - every oscillator cycle
   * - ``vctrl``
     - out
     - analog
     - 0.45 to 1.35 V, probe only
     - continuously
   * - ``vdd_bias``, ``vdd_pfd``, ``vdd_cp``, ``vdd_lpf``, ``vdd_vwin``, ``vdd_vco``,
       ``vdd_lobuf``, ``vdd_divbuf``, ``vdd_pre``, ``vdd_pcnt``, ``vss``
     - supply
     - supply
     - 1.71 to 1.89 V, one pin a block so that power is read by block
     - never

Electrical characteristics
--------------------------

Every row of the specification and of the project is listed with its limit and the worst figure
at each corner that its bench runs. Where a bench runs a corner at both ends of the temperature
range, or with mismatch samples, the worst of them is shown. The figures come from the ``.ci/run`` of a
clean clone of e5d8e43 with an empty HOME, pinned to six cores (``taskset -c 2-7``), which ended
SIGNOFF PASS for both configurations, written into the table by ``make datasheet-results`` from
that run's ``spec/values.csv``. It runs the same benches with the same seeds as the two-core CI run. A dash marks a corner that the row
does not name. Stretch rows gate nothing.

The sources are the schematics (simulated with junction areas and estimated wire loads, the
prescaler extracted from its layout in every bench that holds it), the real-number model of the
loop around the schematic's block fits, the self-checking bench of the logic around that model,
and the routed ``lo_ctrl``. The settling rows (lock_settle, model_agreement) run the transistor
PFD, pump and filter with a Verilog-A oscillator and the co-simulated divider fitted at the corner.
Phase noise and jitter are estimates from .noise and the oscillator's impulse sensitivity, because
ngspice has no periodic noise analysis. Every bench runs the oscillator at the tail code that its
own run of the TAIL ramp keeps at the corner.

.. list-table:: clean-clone CI run of e5d8e43 on six cores
   :header-rows: 1
   :widths: 24 16 10 10 10 18 12

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Status
   * - tuning_low
     - ≤ 400 MHz
     - 370.9
     - 350.4
     - 394.1
     - schematic
     - met
   * - tuning_high
     - ≥ 407 MHz
     - 434.7
     - 410.6
     - 461.3
     - schematic
     - met
   * - band_overlap
     - ≥ 25 %
     - 118.6
     - 91.81
     - 139.3
     - schematic
     - met
   * - cold_start
     - ≤ 200 us
     - 145.5
     - 144.5
     - 148.3
     - model
     - met
   * - bandwidth_low
     - ≥ 140 kHz
     - 185.7
     - 190.7
     - 191
     - model
     - met
   * - bandwidth_high
     - ≤ 260 kHz
     - 185.7
     - 190.7
     - 191
     - model
     - met
   * - phase_margin
     - ≥ 50 deg
     - 59.26
     - 59.85
     - 58
     - model
     - met
   * - phase_noise
     - ≤ -108 dBc/Hz
     - —
     - -123.6
     - —
     - model
     - met
   * - jitter
     - ≤ 10 ps rms
     - 1.774
     - —
     - —
     - model
     - met
   * - fractional_spur (stretch)
     - ≤ -50 dBc
     - -43.18
     - -42.47
     - -43.08
     - model
     - missed
   * - reference_spur
     - ≤ -40 dBc
     - -121.8
     - -127.2
     - -115.8
     - schematic
     - met
   * - static_phase_error
     - ≤ 200 ps
     - 104.3
     - 172.6
     - 67.41
     - schematic
     - met
   * - power
     - ≤ 4 mW
     - 2.459
     - —
     - —
     - schematic
     - met
   * - power_stretch (stretch)
     - ≤ 2.5 mW
     - 2.459
     - —
     - —
     - schematic
     - met
   * - ip_power
     - ≤ 4 mW
     - 3.729
     - —
     - —
     - schematic, routed logic
     - met
   * - ip_power_stretch (stretch)
     - ≤ 2.5 mW
     - 3.729
     - —
     - —
     - schematic, routed logic
     - missed
   * - lock_count_tt
     - ≤ 0
     - 0
     - —
     - —
     - schematic
     - met
   * - lock_periods_tt
     - ≥ 10
     - 10
     - —
     - —
     - schematic
     - met
   * - lock_correction_tt
     - ≥ 1 mV
     - 55.03
     - —
     - —
     - schematic
     - met
   * - lock_settle_tt
     - ≤ 20 us
     - 9.984
     - —
     - —
     - schematic
     - met
   * - lock_count
     - ≤ 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - lock_periods
     - ≥ 10
     - 10
     - 10
     - 10
     - schematic
     - met
   * - lock_correction
     - ≥ 1 mV
     - 55.03
     - 48.84
     - 65.88
     - schematic
     - met
   * - lock_settle
     - ≤ 20 us
     - 9.984
     - 10.61
     - 9.016
     - schematic
     - met
   * - model_agreement
     - ≤ 20 %
     - 2.494
     - 2.395
     - 2.567
     - schematic
     - met
   * - logic_failures
     - ≤ 0
     - 0
     - —
     - —
     - RTL bench
     - met
   * - logic_cases
     - ≥ 6
     - 38
     - —
     - —
     - RTL bench
     - met
   * - reset_unknowns
     - ≤ 0
     - 0
     - —
     - —
     - RTL bench
     - met
   * - route_violations
     - ≤ 0
     - 0
     - —
     - —
     - routed logic
     - met
   * - setup_slack
     - ≥ 0 ns
     - 0.7096
     - —
     - —
     - routed logic
     - met
   * - hold_slack
     - ≥ 0 ns
     - 0.107
     - —
     - —
     - routed logic
     - met
   * - phase_noise_200k (stretch)
     - ≤ -114 dBc/Hz
     - -109.9
     - -108.5
     - -111.1
     - model
     - missed
   * - fsk_error
     - ≤ 5 %
     - 1.081
     - 3.26
     - 2.393
     - model
     - met
   * - fsk_error_stretch (stretch)
     - ≤ 2 %
     - 1.081
     - 3.26
     - 2.393
     - model
     - missed
   * - tx_bandwidth
     - ≤ 300 kHz
     - 232.4
     - 230.9
     - 237.3
     - model
     - met
   * - tx_step_agreement
     - ≤ 20 %
     - 7.125
     - —
     - —
     - schematic
     - met
   * - oscillator_amplitude
     - ≥ 200 mV
     - 286.3
     - 278.4
     - 330.9
     - schematic
     - met
   * - lobuf_swing
     - ≥ 90 %
     - 100
     - 100
     - 100
     - schematic
     - met
   * - preemph_loop
     - ≤ 5 %
     - 2.681
     - —
     - —
     - model
     - met
   * - pump_proportion
     - ≤ 3 %
     - 0.8777
     - 0.3548
     - 1.553
     - schematic
     - met
   * - pump_updown_mismatch
     - ≤ 10 %
     - 7.824
     - 5.904
     - 7.85
     - schematic
     - met
   * - static_phase_error_cold
     - ≤ 200 ps
     - —
     - 148.3
     - —
     - schematic
     - met
   * - amplitude_trip
     - ≤ 320 mV
     - 290.7
     - 286.1
     - 299.5
     - schematic
     - met
   * - amplitude_trip_cold
     - ≤ 320 mV
     - —
     - 264.9
     - —
     - schematic
     - met
   * - divider_count
     - ≤ 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - divider_speed
     - ≥ 460 MHz
     - 460
     - 460
     - 460
     - schematic
     - met
   * - forcing_error
     - ≤ 3 mV
     - 2.658e-05
     - 0.0002604
     - 3.517e-05
     - schematic
     - met
   * - bandwidth_typical
     - ≥ 140 kHz, ≤ 260 kHz
     - 185.7
     - —
     - —
     - model
     - met

The prescaler's own sign-off (``signoff/prescaler.toml``) runs its extracted layout at each corner
at −20 and 85 °C. The highest clock at which it divides by 2 and 3 as ``mc`` asks, driven like
``divbuf`` drives it and loaded like the counter, is 1648 MHz at tt, 662 MHz at slow and 2373 MHz
at fast, the worst at −20 °C in each case, against at least 460 MHz (same CI run).

.. figure:: img/tuning.png

   Tuning curves of the 16 bands at tt, slow and fast (clean-clone CI run of e5d8e43 on six cores, vco bench,
   schematic).

.. figure:: img/lock.png

   Phase-step settling run at tt with the phase error of the unstepped run, which stays within the
   bound drawn (clean-clone CI run of e5d8e43 on six cores, transistor PFD, pump and filter with the fitted
   oscillator and the co-simulated divider).

Start-up and timing
-------------------

``lo_ctrl`` runs the start-up sequence on ``ref_clk`` once CTRL.enable is set, and again on
CTRL.restart or after a loss of lock that follows a band step. Times are counted in reference
cycles. With the band override set, TAIL goes straight to TRIM on the override's band. In lock, a
vhigh or vlow flag that lasts 2 us steps the band once toward the flag and trims again, and a later
loss of lock starts SEARCH again.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - State
     - Length
     - What it does
   * - BIAS
     - 128 cycles, 4 us
     - ``en`` and ``cal`` high, vctrl forced to vmid, C1 precharged to vmid, pump code 0, tail
       code 15.
   * - TAIL
     - 33 to 513 cycles, 1 to 16 us, or 1 cycle under the tail override
     - As BIAS, on band 8 or the override's band. The tail code steps down from 15 by one every 32
       cycles, and the synchronised ``amp_ok`` is read at the end of each step. The ramp stops at
       the first low read or once code 0 reads high, and the code is then one above the lowest code
       that read high, at most 15. A low read at code 15 sets STATUS2.amp_low, keeps code 15 and
       goes on.
   * - SEARCH
     - 1460 cycles, 45.6 us
     - ``lo_dsm`` held at P = 6, S = 0. A binary search from band 8 waits 32 cycles a step and
       counts ``pre_out`` over 256, keeping a bit while the count is above 128 times the ratio.
       The neighbour across the target is then counted and the nearer band kept. A tie goes to
       the faster band.
   * - TRIM
     - 2120 to 2153 cycles, about 66 us, or 584 to 617 cycles, about 19 us, after a band step
     - C1 held apart from R1, vctrl forced to vlo and then vhi, 32 cycles of wait and 1024 of count
       at each. The code is round(1676 / count difference). A code that rounds to 1 or 31, or a
       difference of 0 or less, sets cal_fail and keeps code 16. After a band step the counts are
       256 cycles long, the constant is a quarter of 1676, and C1 is precharged to vmid. At the end
       of every trim ``amp_ok`` is read once on the band in use. A low read raises the tail code by
       two, at most to 15, and sets STATUS2.amp_raised, except under the tail override.
   * - CLOSE
     - 32 cycles, 1 us
     - Forces and the hold released, ``cal`` low, the pump switched to its code at the same edge.
   * - ACQUIRE, LOCKED
     - until disabled
     - Locked after 1024 cycles in which the reference and divider edge counts stay within 1 and
       vwin is quiet. Lock is lost when they differ by 2 or vwin flags.

The cold start below is the model bench's worst of 24 reference phases at each corner, on
channel 4 (403.35 MHz), from CTRL.enable (clean-clone CI run of 9539193, model). The state times
are those of the worst run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Event
     - tt
     - slow
     - fast
   * - TAIL starts
     - 4.4 us
     - 4.4 us
     - 4.4 us
   * - SEARCH starts (tail code kept)
     - 15.4 us (code 7)
     - 7.4 us (code 15)
     - 19.4 us (code 3)
   * - TRIM starts (band found)
     - 61.2 us (band 6)
     - 53.2 us (band 1)
     - 65.2 us (band 13)
   * - CLOSE (pump code trimmed)
     - 128.1 us (code 14)
     - 120.1 us (code 15)
     - 132.0 us (code 14)
   * - Within 10 kHz of the channel
     - 141.3 us
     - 145.2 us
     - 148.4 us
   * - ``locked`` set
     - 161.1 us
     - 154.2 us
     - 167.1 us

The logic bench runs ``lo_ctrl`` around the model with the plan's parameters (``signoff sim`` of
the logic bench, commit ab59b5a):

- A channel hop from 0 to 9 while locked is within 10 kHz of channel 9 in 17.9 us, with no band
  step and no loss of lock.
- When every band moves 4.8 MHz down after lock, the loop steps one band, trims again on 256-cycle
  counts and relocks 51.8 us after the step (within 10 kHz after 37.3 us), with no new tail ramp.
- Channel 9 on an oscillator whose band 7 clips steps to band 6, is within 10 kHz 181.6 us after
  enable and locks at 197.6 us.
- The tail ramp ends on code 5 after 13 reads, 417 cycles. A restart runs it again from code 15.

.. figure:: img/coldstart.png

   Cold start of the model at fast, the slowest of the three corners (clean-clone CI run of e5d8e43 cores on six
   cores, model).

Registers
---------

The register port is written on ``ref_clk`` while ``reg_write`` is high. A refused write keeps
the old value and sets STATUS.err.

.. list-table::
   :header-rows: 1
   :widths: 8 12 48 20 12

   * - Addr.
     - Name
     - Write
     - Read
     - Reset
   * - 0
     - CTRL
     - 0 enable, 1 dither_en, 2 restart (a one-cycle pulse), 3 tx_en
     - 4 tx_valid, 3 tx_en, 1 dither_en, 0 enable
     - 0x0002
   * - 1
     - CHANNEL
     - 3:0 channel. 10 to 15 are refused
     - channel
     - 0x0000
   * - 2
     - BAND
     - 4 override, 3:0 band. Clearing the override keeps the band in use, whatever band is written
     - as written
     - 0x0008
   * - 3
     - ICP
     - 5 override, 4:0 code. Code 0 is refused, with or without the override
     - as written
     - 0x0010
   * - 4
     - STATUS
     - bit 3 set clears err, bit 1 set clears lost, nothing else changes
     - see below
     - 0x8400
   * - 5
     - TAIL
     - 4 override, 3:0 tail code. Bits 15:5 are ignored. The override with code 0 is refused, and
       so is every write while tx_en is set.
       Clearing the override drives the ramp's code, which is 15 when the override skipped the ramp
     - 12 ``amp_ok`` after its synchroniser, 11:8 the tail code driven, 4:0 as written
     - 0x0F0F
   * - 6
     - STATUS2
     - bit 1 set clears amp_lost, nothing else changes
     - see below
     - 0x0000
   * - 7
     - none
     - refused
     - 0
     - 0

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - STATUS bit
     - Meaning
   * - 0 locked
     - The lock detector's state.
   * - 1 lost
     - Sticky. Set when lock drops, not on disable or restart.
   * - 2 cal_fail
     - Set by a failed search (the target is not between the last two bands, or band 15 is still
       above it) or a failed trim. Never set by the search under the
       band override, which skips it. Cleared by disable or restart.
   * - 3 err
     - Sticky. Set by a refused write, and by the end of transmit on a loss of lock or a vwin flag.
   * - 4 overload
     - The modulator's sticky overload flag.
   * - 5, 6 vlow, vhigh
     - The window flags after their synchronisers.
   * - 10:7 band
     - The band driven: the override, or else the searched or stepped band (the trial band during
       SEARCH).
   * - 15:11 code
     - The code in use: the override, or else the trimmed code or 16. The ``icp`` pins read 0 while
       vctrl is forced.

STATUS2 bits 15:3 read 0. amp_low and amp_raised are cleared by disable or restart.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - STATUS2 bit
     - Meaning
   * - 0 amp_low
     - The TAIL ramp read ``amp_ok`` low at code 15. The oscillator may still run well, because a
       detector offset alone can cause it, so the sequence goes on and cal_fail is not set.
   * - 1 amp_lost
     - Sticky. Set by ``amp_ok`` low in LOCKED after the read at the end of the trim. Never set
       while amp_low is set, because the detector then reads low at any code. Also set by
       temperature and supply drift after calibration, with the loop still locked. A restart runs
       the ramp again.
   * - 2 amp_raised
     - The read at the end of the trim found ``amp_ok`` low on the band in use and raised the tail
       code. The channel's band can swing less than band 8, where the ramp runs.

While CTRL.tx_en is set, the fraction sent to ``lo_dsm`` is the channel's plus the pre-emphasised
GFSK offset of ``lo_tx`` (a constant one gives +1638 LSB, 49.988 kHz). The transmit rules are:

- A write that sets tx_en is refused unless the loop is locked with cal_fail clear, no ICP, band
  or tail override and both vwin flags low. It is also refused when the same write clears enable or sets
  restart.
- While tx_en is set, every write of CHANNEL, BAND, ICP or TAIL is refused, and so is a CTRL write
  that changes dither_en.
- tx_valid is tx_en while no change of channel, dither or hold is still on its way to ``lo_dsm``.
- A loss of lock or a vwin flag clears tx_en and sets err. CTRL and STATUS read the new values, and
  ``tx_valid`` is low, in the first cycle in which ``locked`` is low or the synchronised flag is high.
- Clearing tx_en returns the fraction in ``lo_dsm`` to the channel's within 20 cycles, one sample
  period.

Transmit
--------

The transmitter is GFSK (BT 0.5, modulation index 0.5, 200 kb/s) made through ``lo_dsm`` alone,
with no analog path added. ``lo_tx`` shapes each bit with a Gaussian table, 8 samples a bit, and
a fixed pre-emphasis filter at 1.6 MS/s undoes the trimmed loop's low-pass response. Its DC gain
is exactly 1, and its coefficients are fitted to the model's trimmed loop at tt. The offset is
added to the channel's fraction and crosses to ``div_clk`` through the handshake that carries the
channel's fraction. The host sets CTRL.tx_en once the loop is locked, then presents a bit after
each ``tx_strobe`` while ``tx_valid`` is high.

.. list-table:: Transmit timing, in ``ref_clk`` cycles (31.25 ns)
   :header-rows: 1
   :widths: 60 40

   * - Event
     - Time
   * - ``tx_strobe`` period
     - 160 (5 us)
   * - Sample period of the fraction offset
     - 20 (625 ns)
   * - ``tx_data`` sampled
     - the edge at which ``tx_strobe`` is high
   * - Offset of a bit's first sample, after its strobe
     - 16, and the bit is read one bit period after it is taken
   * - First offset after tx_en
     - three bits (15 us), before which the offset is 0
   * - Offset to ``lo_dsm``
     - about 7 for the handshake's round trip
   * - tx_en cleared, or lost by lock or vwin
     - ``tx_valid`` low in the same cycle, the fraction back to the channel's within 20

.. list-table:: Transmit figures, the worst of the ten channels (clean-clone CI run of e5d8e43 on six cores, model bench; the step from its loop bench)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - FSK error, PN9 through the BT 0.5 receive filter (channel)
     - 1.08 % (8)
     - 3.26 % (7)
     - 2.39 % (9)
     - 5 %, stretch 2 %
   * - The same without pre-emphasis
     - 11.7 %
     - 10.6 %
     - 13.4 %
     - none
   * - 20 dB bandwidth (channel)
     - 232.4 kHz (9)
     - 230.9 kHz (2)
     - 237.3 kHz (5)
     - 300 kHz
   * - 50 kHz step through the pre-emphasis, model against the settling run
     - 7.13 %
     - not run
     - not run
     - 20 %


.. figure:: img/transmit.png

   PN9 received frequency at slow on the channel farthest from ideal, with and without
   pre-emphasis (clean-clone CI run of e5d8e43 on six cores, model bench).

Phase noise
-----------

The phase noise is an estimate. Each device's noise comes from .noise at the bias points of the
oscillator cycle, or of the pump and filter in lock, and reaches the output through the
oscillator's impulse sensitivity and the loop's linear transfer functions. The modulator term is
the bit-true ``lo_dsm`` sequence through the same loop. The reference is assumed at −150 dBc/Hz at
32 MHz. Divider and PFD timing noise is not simulated. Figures are for channel 4, model bench of
the clean-clone CI run of 9539193, at the tail code that the corner's ramp keeps.

.. list-table:: Phase noise by source (dBc/Hz)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Source
     - tt 200 kHz
     - tt 1 MHz
     - slow 200 kHz
     - slow 1 MHz
     - fast 200 kHz
     - fast 1 MHz
   * - bias cell (oscillator tail)
     - −141.9
     - −154.3
     - −138.6
     - −149.6
     - −139.8
     - −156.6
   * - charge pump
     - −112.4
     - −135.0
     - −109.7
     - −133.3
     - −113.9
     - −135.0
   * - R1 and filter
     - −118.0
     - −140.1
     - −116.0
     - −139.2
     - −119.5
     - −140.1
   * - oscillator core
     - −116.2
     - −131.9
     - −117.3
     - −133.0
     - −116.6
     - −132.2
   * - modulator
     - −129.4
     - −124.3
     - −128.3
     - −124.2
     - −129.1
     - −122.5
   * - reference
     - −131.9
     - −154.1
     - −130.8
     - −154.1
     - −131.6
     - −152.3
   * - total
     - −110.1
     - −123.2
     - −108.1
     - −123.1
     - −111.2
     - −121.7

At 300 kHz the total is −114.1 dBc/Hz at tt, −112.3 at slow and −115.0 at fast. Jitter from
10 kHz to 10 MHz is 1.75 ps rms at tt, 1.88 at slow and 1.84 at fast. The pump's own devices lead
at 200 kHz, with the oscillator core next, and the modulator leads at 1 MHz. The bias cell's tail
mirror, which led from 10 kHz to 1 MHz before its devices were enlarged and filtered, is now far
below both. At 200 kHz the total stays 3.9 dB above the −114 dBc/Hz that the controller-based
ADPLL for MICS measured (its Section 4, Experimental Results and Comparison).

.. figure:: img/phase_noise.png

   Phase noise by source at slow (clean-clone CI run of e5d8e43 on six cores, model bench, estimate).

Power
-----

The whole IP takes 3.729 mW at tt (ip_power, against 4 mW): the transistor loop's 2.460 mW in
lock and the routed ``lo_ctrl`` at the larger of its locked and transmitting power, 1.269 mW in
transmit. The figures below come from the clean-clone CI run of e5d8e43 on six cores.

Supply power by block in lock, from the ten-cycle transistor runs of the loop bench on channel 5
(schematic), at the tail code that the bench's own ramp keeps. Each block has a supply pin of its
own.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Block
     - tt (mW)
     - slow (mW)
     - fast (mW)
   * - oscillator core (``vdd_vco``)
     - 1.375
     - 1.484
     - 1.405
   * - LO buffer
     - 0.742
     - 0.659
     - 0.853
   * - bias cell
     - 0.139
     - 0.113
     - 0.178
   * - prescaler
     - 0.054
     - 0.049
     - 0.059
   * - divider buffer
     - 0.054
     - 0.043
     - 0.076
   * - charge pump
     - 0.046
     - 0.037
     - 0.058
   * - counter
     - 0.018
     - 0.017
     - 0.020
   * - PFD
     - 0.012
     - 0.011
     - 0.013
   * - window comparator and amplitude detector
     - 0.020
     - 0.014
     - 0.029
   * - filter
     - below 0.001
     - below 0.001
     - below 0.001
   * - total
     - 2.460
     - 2.428
     - 2.691
   * - tail code
     - 7
     - 14
     - 3

The routed ``lo_ctrl`` is measured at the typical Liberty with the nominal extraction. Its routed
netlist is replayed in Icarus with the PDK's functional cell models, from reset, with the ports
that a closed-loop logic bench run recorded (a cold start on channel 4, lock, then PN9 through
tx_en). The replay must equal the RTL run at every edge of every clock, and ``locked``,
``tx_valid`` and the strobes must hold through each window. Each 50 us window's activity is then
set on all 5472 nets that are not supply nets, and OpenSTA reports the power. The replay is at zero
delay, so glitches are added by scaling the combinational power with the glitch share that a
second replay with the typical SDF measures (76.9 %, the larger of the two windows).

.. list-table:: Routed ``lo_ctrl`` (uW)
   :header-rows: 1
   :widths: 40 20 20

   * - Group or block
     - Lock
     - Transmit
   * - total at zero delay
     - 744.2
     - 961.2
   * - sequential
     - 288.9
     - 396.6
   * - combinational
     - 337.6
     - 400.7
   * - clock
     - 117.7
     - 163.9
   * - modulator (``lo_dsm``)
     - 551.4
     - 547.8
   * - transmit path (``lo_tx`` with ``lo_preemph``)
     - 0.8
     - 176.3
   * - clock tree
     - 100.3
     - 139.4
   * - registers, synchronisers and handshake at the top level
     - 34.6
     - 38.1
   * - frequency counter
     - 25.4
     - 25.4
   * - lock detector
     - 20.0
     - 20.1
   * - the rest
     - 11.7
     - 14.1
   * - total with the glitch share
     - 1003.9
     - 1269.4

The figure leaves out the start-up states (a whole cold start averages close to the locked
figure), the wires' and the clock tree's delays on the zero-delay activity, and any glitch shorter
than a gate's delay, which the delayed replay swallows. The two 200 fF mixer loads alone take about
0.52 mW of the buffer's power at 403 MHz.

Area
----

.. list-table:: Block areas
   :header-rows: 1

   * - Block
     - Area (um²)
     - Source
   * - bias
     - 115372
     - estimate
   * - vwin
     - 849
     - estimate
   * - ampdet
     - 1411
     - estimate
   * - pfd
     - 58
     - estimate
   * - cp
     - 3987
     - estimate
   * - lpf
     - 64956
     - estimate
   * - vco
     - 23890
     - estimate
   * - lobuf
     - 451
     - estimate
   * - divbuf
     - 166
     - estimate
   * - prescaler
     - 170
     - drawn, 22.00 x 7.75 um
   * - pcounter
     - 87
     - estimate
   * - lo_ctrl
     - 92285
     - flow, die
   * - total
     - 303682
     - 

An estimate is the devices' W x L x m times a layout factor (10 for a transistor, 4 for a poly resistor, 1.2 for a MIM capacitor). Kit transistors, poly resistors and MIM capacitors are counted. Wire-load estimates and the 16 nH coil, which sits outside the block, are not. MIM plates are counted beside the devices, although they can sit over them.
The same estimate gives the drawn prescaler 31 um² against 170 um² drawn, so blocks of minimum-size devices (pfd, pcounter, divbuf) read low by about that ratio.

The table is printed by ``make area`` in the clean clone of 9539193 after its CI run. Area is
reported and not bound by any row. The bias cell reads high, because the estimate gives its
27 pF gate capacitor (240 pfets of 5/8 um under the tail filter's MIM plate) the transistor factor
of 10, where an array of gates needs little more than its own area. The filter's 102 pF C1 is the
next largest block.

Published MICS synthesizers
---------------------------

The table sets our figures beside two published MICS synthesizers. Both differ from this design in
process, supply and loop. Their figures are measured on silicon or simulated after layout, while
ours are schematic or model figures with the prescaler extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - dacite-lo
     - Controller-based ADPLL for MICS
     - Ultra-low-power integer-N MICS synthesizer
   * - Source of the figure
     - this datasheet, model and schematic
     - measured, Section 4 (Experimental Results and Comparison) and Table 3
     - post-layout simulation, Abstract
   * - Process, supply
     - SKY130, 1.8 V
     - 130 nm CMOS, 0.7 V
     - 90 nm CMOS, 1.2 V
   * - Architecture
     - fractional-N charge pump, LC oscillator
     - controller-based all-digital, LC DCO with a delta-sigma fine tune
     - integer-N charge pump, two-stage ring oscillator
   * - Reference
     - 32 MHz
     - 150 kHz
     - 300 kHz
   * - Loop bandwidth
     - 182 kHz at tt, 182 to 205 kHz over corners (model)
     - about 15 kHz
     - not stated in the pages held
   * - Phase noise at 200 kHz
     - −110.1 dBc/Hz at tt, −108.1 at slow (model, estimate)
     - −114 dBc/Hz
     - not stated in the pages held
   * - Settling
     - 17.9 us for a hop from channel 0 to 9 within 10 kHz on one band (logic bench on the model
       with the plan's parameters, commit ab59b5a); a hop that needs a band step takes longer.
       141 us cold start at tt (model)
     - 80 us from one lock state to another
     - not stated in the pages held
   * - Reference spur
     - −121.8 dBc at 32 MHz at tt (schematic)
     - −52 dBc at 150 kHz
     - not stated in the pages held
   * - Power
     - 2.45 mW at tt (schematic)
     - 840 uW
     - below 260 uW
   * - Area
     - 0.30 mm², estimate with the coil outside
     - 0.64 mm² active
     - not stated in the pages held

Known limits and open items
---------------------------

These rows stand open in ``signoff/pending``, which CI prints:

- fractional_spur, a stretch row. With the pump's up/down mismatch at the 10 % budget that the
  row pump_updown_mismatch holds, the worst spur is a line near −42.5 dBc on channel 7
  (table above) against −50 dBc. Three attempts are recorded in the design failure notes, and none
  was kept.
- fsk_error_stretch, phase_noise_200k and ip_power_stretch, stretch rows. The FSK error reaches
  3.26 % at slow against 2 %, because the pre-emphasis is fitted to the tt loop. The phase noise at
  200 kHz is −109.9 dBc/Hz at tt against the published ADPLL's −114 dBc/Hz. The whole IP takes
  3.729 mW at tt against 2.5 mW, of which the loop alone takes 2.460 mW.
- vco: the drawn oscillator's configuration is not built yet.

Other limits of these figures:

- Only the prescaler is drawn. The other blocks are schematics with estimated wire loads, and
  their areas are estimates.
- Phase noise and jitter are estimates, and the divider's and PFD's own timing noise is left out.
- The logic's power is a zero-delay replay with its combinational part scaled by a glitch share
  from a replay with the typical SDF. Glitches shorter than a gate's delay are swallowed there, and
  the start-up states are not replayed.
- The model's rows (cold start, bandwidth, phase margin, phase noise, spur) are taken from block
  fits of the schematic, and the settling run agrees with the model within the model_agreement
  row at every corner.
- The amplitude detector's trip is judged on a sine through the coil's resistance, which reads
  it 21 to 25 mV below the oscillator's own threshold. The rows amplitude_trip and
  amplitude_trip_cold allow for that offset (design notes, Amplitude detector matching).
- The amplitude rows (oscillator_amplitude, lobuf_swing) hold at the tail code that the ramp keeps
  at the same corner. No bench ramps at one corner and runs at another; drift after calibration
  sets STATUS2.amp_lost (Registers).
- The vco, model and loop benches read ``amp_ok`` 399 ns after a fresh start of each code, so a
  code within about half a code of the threshold can read low where the chip reads high, and
  their ramps can keep one code more than the chip's.
- At fast the kept tail code raises band 0 at the high window threshold to 461.7 MHz, above the
  460 MHz at which the divider rows are run. The loop never runs there, and SEARCH visits band 0
  only at vmid (455.4 MHz).
- The pump's mismatch samples are judged at each corner's own temperature. The cold samples at tt
  were not run on the pump in use.

``signoff run --release`` on the clean clone of a76c274, before the quieter bias and the tail trim,
ended SIGNOFF PASS for both configurations, the loop (``signoff/dacite_lo.toml``) and the drawn
prescaler (``signoff/prescaler.toml``). It was not repeated on 9539193. Stretch rows gate nothing
at a release.
