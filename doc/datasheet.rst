dacite-lo datasheet
===================

dacite-lo is a fractional-N charge-pump frequency synthesizer for the MICS transceiver of an
implantable device, on SKY130 at 1.8 V. It makes the ten 300 kHz channels from 402.15 to
404.85 MHz from a 32 MHz reference. A third-order feedforward delta-sigma modulator with a 3-bit
quantizer, clocked by the divider output, dithers a pulse-swallow divider between 9 and 16. The
oscillator is a complementary LC core with a PMOS tail, a 4-bit MIM bank and a pfet inversion-mode
varactor, and a CMOS buffer drives the mixer. At start-up the logic biases the loop, finds the band
by a binary search, trims the pump current from the measured oscillator gain and closes the loop.

::

    ref ──►┌─────┐  up, dn  ┌────┐ vctrl ┌─────┐     ┌─────────────────┐ outp, outn ┌───────┐
           │ pfd ├─────────►│ cp ├──────►│ lpf ├──┬─►│ LC oscillator,  ├──────┬────►│ lobuf ├─► lo_p, lo_n
       ┌──►│     │          └────┘       └─────┘  │  │ bank, varactor  │      │     └───────┘
       │   └─────┘                                └─►│ vwin ─► vlow, vhigh   │  16 nH coil outside
       │   ┌──────────┐ pre_out ┌───────────┐ clk  ┌────────┐               │
       └───┤ pcounter │◄────────┤ prescaler │◄─────┤ divbuf │◄──────────────┘
    div_out│          ├── mc ──►│  2/3      │      └────────┘
           └────▲─────┘         └───────────┘
                └── p[3:0], s ◄── lo_ctrl (lo_dsm, sequencer, search, trim, lock detect, registers)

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
two (band and pump codes, forces, ``p`` and ``s``) are internal and listed in the design notes.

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
   * - ``outp``, ``outn``
     - inout
     - RF
     - coil, about 0.9 V common mode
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
range, the worse of the two is shown. The figures come from the clean-clone CI run of a76c274
(``.ci/run`` with an empty HOME, 142.3 CPU-minutes), written into the table by ``make
datasheet-results`` from that run's ``spec/values.csv``. A dash marks a corner that the row does not
name. Stretch rows gate nothing.

The sources are the schematics (simulated with junction areas and estimated wire loads, the
prescaler extracted from its layout in every bench that holds it), the real-number model of the
loop around the schematic's block fits, the self-checking bench of the logic around that model,
and the routed ``lo_ctrl``. The settling rows (lock_settle, model_agreement) run the transistor
PFD, pump and filter with a Verilog-A oscillator and the co-simulated divider fitted at the corner.
Phase noise and jitter are estimates from .noise and the oscillator's impulse sensitivity, because
ngspice has no periodic noise analysis.

.. list-table:: clean-clone CI run of a76c274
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
     - 372.6
     - 350.7
     - 395.5
     - schematic
     - met
   * - tuning_high
     - ≥ 407 MHz
     - 435.1
     - 411.1
     - 457.5
     - schematic
     - met
   * - band_overlap
     - ≥ 25 %
     - 109.7
     - 90.98
     - 122.7
     - schematic
     - met
   * - cold_start
     - ≤ 200 us
     - 139.6
     - 146.1
     - 135.2
     - model
     - met
   * - bandwidth_low
     - ≥ 140 kHz
     - 206
     - 192.5
     - 165.5
     - model
     - met
   * - bandwidth_high
     - ≤ 260 kHz
     - 206
     - 192.5
     - 165.5
     - model
     - met
   * - phase_margin
     - ≥ 50 deg
     - 60.11
     - 59.67
     - 56.5
     - model
     - met
   * - phase_noise
     - ≤ -108 dBc/Hz
     - —
     - -119.7
     - —
     - model
     - met
   * - jitter
     - ≤ 10 ps rms
     - 3.29
     - —
     - —
     - model
     - met
   * - fractional_spur (stretch)
     - ≤ -50 dBc
     - -66.01
     - -73.5
     - -63.89
     - model
     - met
   * - reference_spur
     - ≤ -40 dBc
     - -121.3
     - -127.2
     - -116.1
     - schematic
     - met
   * - static_phase_error
     - ≤ 200 ps
     - 104.3
     - 172.6
     - 67.74
     - schematic
     - met
   * - power
     - ≤ 4 mW
     - 3.027
     - —
     - —
     - schematic
     - met
   * - power_stretch (stretch)
     - ≤ 2.5 mW
     - 3.027
     - —
     - —
     - schematic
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
     - 62.26
     - —
     - —
     - schematic
     - met
   * - lock_settle_tt
     - ≤ 20 us
     - 9.328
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
     - 62.26
     - 51.47
     - 71.89
     - schematic
     - met
   * - lock_settle
     - ≤ 20 us
     - 9.328
     - 10.11
     - 9.797
     - schematic
     - met
   * - model_agreement
     - ≤ 20 %
     - 2.491
     - 2.396
     - 3.168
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
     - 21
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
     - 0.4388
     - —
     - —
     - routed logic
     - met
   * - hold_slack
     - ≥ 0 ns
     - 0.1583
     - —
     - —
     - routed logic
     - met
   * - oscillator_amplitude
     - ≥ 200 mV
     - 477.7
     - 297.2
     - 678.9
     - schematic
     - met
   * - lobuf_swing
     - ≥ 90 %
     - 100
     - 100
     - 100
     - schematic
     - met
   * - pump_proportion
     - ≤ 3 %
     - 0.8538
     - 0.3542
     - 1.502
     - schematic
     - met
   * - static_phase_error_cold
     - ≤ 200 ps
     - —
     - 155.9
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
     - 1.584e-05
     - 0.0002344
     - 3.04e-05
     - schematic
     - met

The prescaler's own sign-off (``signoff/prescaler.toml``) runs its extracted layout at each corner
at −20 and 85 °C. The highest clock at which it divides by 2 and 3 as ``mc`` asks, driven like
``divbuf`` drives it and loaded like the counter, is 1648 MHz at tt, 662 MHz at slow and 2373 MHz
at fast, the worst at −20 °C in each case, against at least 460 MHz (same CI run).

.. figure:: img/tuning.png

   Tuning curves of the 16 bands at tt, slow and fast (clean-clone CI run of a76c274, vco bench,
   schematic).

.. figure:: img/lock.png

   Phase-step settling run at tt with the phase error of the unstepped run, which stays within the
   bound drawn (clean-clone CI run of a76c274, transistor PFD, pump and filter with the fitted
   oscillator and the co-simulated divider).

Start-up and timing
-------------------

``lo_ctrl`` runs the start-up sequence on ``ref_clk`` once CTRL.enable is set, and again on
CTRL.restart or after a loss of lock that follows a band step. Times are counted in reference
cycles. With the band override set, BIAS goes straight to TRIM on the override's band. In lock, a
vhigh or vlow flag that lasts 2 us steps the band once toward the flag and trims again, and a later
loss of lock starts SEARCH again.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - State
     - Length
     - What it does
   * - BIAS
     - 256 cycles, 8 us
     - ``en`` and ``cal`` high, vctrl forced to vmid, C1 precharged to vmid, pump code 0.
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
       256 cycles long, the constant is a quarter of 1676, and C1 is precharged to vmid.
   * - CLOSE
     - 32 cycles, 1 us
     - Forces and the hold released, ``cal`` low, the pump switched to its code at the same edge.
   * - ACQUIRE, LOCKED
     - until disabled
     - Locked after 1024 cycles in which the reference and divider edge counts stay within 1 and
       vwin is quiet. Lock is lost when they differ by 2 or vwin flags.

The cold start below is the model bench's worst of 24 reference phases at each corner, on
channel 4 (403.35 MHz), from CTRL.enable (clean-clone CI run of a76c274, model). The state times are
those of the worst run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Event
     - tt
     - slow
     - fast
   * - SEARCH starts
     - 8.4 us
     - 8.4 us
     - 8.4 us
   * - TRIM starts (band found)
     - 54.2 us (band 7)
     - 54.2 us (band 1)
     - 54.2 us (band 14)
   * - CLOSE (code trimmed)
     - 121.0 us (code 15)
     - 121.0 us (code 14)
     - 121.1 us (code 16)
   * - Within 10 kHz of the channel
     - 139.6 us
     - 146.1 us
     - 135.2 us
   * - ``locked`` set
     - 154.1 us
     - 155.1 us
     - 154.1 us

The logic bench runs ``lo_ctrl`` around the model at tt (same CI run):

- A channel hop from 0 to 9 while locked is within 10 kHz of channel 9 in 17.8 us, with no band
  step and no loss of lock.
- When every band moves 4.8 MHz down after lock, the loop steps one band, trims again on 256-cycle
  counts and relocks 51.8 us after the step (within 10 kHz after 37.3 us).
- Channel 9 on an oscillator whose band 7 clips steps to band 6 and locks 189 us after enable.

.. figure:: img/coldstart.png

   Cold start of the model at slow, the slowest of the three corners (clean-clone CI run of
   a76c274, model).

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
     - 0 enable, 1 dither_en, 2 restart (a one-cycle pulse)
     - dither_en, enable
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
   * - 5 to 7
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
       above it) or a failed trim. Never set by the search under the band override, which skips
       it. Cleared by disable or restart.
   * - 3 err
     - Sticky. Set by a refused write.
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

Phase noise
-----------

The phase noise is an estimate. Each device's noise comes from .noise at the bias points of the
oscillator cycle, or of the pump and filter in lock, and reaches the output through the
oscillator's impulse sensitivity and the loop's linear transfer functions. The modulator term is
the bit-true ``lo_dsm`` sequence through the same loop. The reference is assumed at −150 dBc/Hz at
32 MHz. Divider and PFD timing noise is not simulated. Figures are for channel 4, model bench of
the clean-clone CI run of a76c274.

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
     - −104.8
     - −125.9
     - −100.3
     - −121.9
     - −101.6
     - −122.8
   * - charge pump
     - −111.5
     - −133.5
     - −110.2
     - −133.9
     - −115.3
     - −136.7
   * - R1 and filter
     - −117.8
     - −139.3
     - −115.9
     - −139.2
     - −121.6
     - −142.4
   * - oscillator core
     - −120.0
     - −135.3
     - −117.3
     - −133.1
     - −121.4
     - −137.3
   * - modulator
     - −128.3
     - −122.5
     - −128.9
     - −124.8
     - −130.3
     - −124.0
   * - reference
     - −130.8
     - −152.4
     - −131.3
     - −154.7
     - −132.8
     - −153.8
   * - total
     - −103.6
     - −120.4
     - −99.7
     - −119.7
     - −101.3
     - −120.1

At 300 kHz the total is −108.2 dBc/Hz at tt, −104.7 at slow and −106.4 at fast. Jitter from
10 kHz to 10 MHz is 3.29 ps rms at tt, 5.17 at slow and 4.87 at fast. The bias cell's tail mirror
leads from 10 kHz to about 1 MHz at every corner, and the modulator above that.

.. figure:: img/phase_noise.png

   Phase noise by source at slow (clean-clone CI run of a76c274, model bench, estimate).

Power
-----

Supply power by block in lock, from the ten-cycle transistor runs of the loop bench on channel 5
(clean-clone CI run of a76c274, schematic). Each block has a supply pin of its own.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Block
     - tt (mW)
     - slow (mW)
     - fast (mW)
   * - oscillator core (``vdd_vco``)
     - 1.958
     - 1.540
     - 2.525
   * - LO buffer
     - 0.738
     - 0.659
     - 0.831
   * - bias cell
     - 0.141
     - 0.112
     - 0.180
   * - prescaler
     - 0.054
     - 0.049
     - 0.059
   * - divider buffer
     - 0.052
     - 0.043
     - 0.067
   * - charge pump
     - 0.049
     - 0.039
     - 0.063
   * - counter
     - 0.018
     - 0.017
     - 0.020
   * - PFD
     - 0.012
     - 0.011
     - 0.013
   * - window comparator
     - 0.006
     - 0.004
     - 0.008
   * - filter
     - below 0.001
     - below 0.001
     - below 0.001
   * - total
     - 3.027
     - 2.474
     - 3.766

The binding limit is 4 mW at tt. The 2.5 mW stretch row is missed at tt. The tail's twelve units
are sized for the reference's shortfall at slow, so the core takes more than it needs at tt and
fast. ``lo_ctrl`` is not in these figures. The two 200 fF mixer loads alone take about 0.52 mW of
the buffer's power at 403 MHz.

Area
----

.. list-table:: Block areas
   :header-rows: 1

   * - Block
     - Area (um²)
     - Source
   * - bias
     - 4420
     - estimate
   * - vwin
     - 849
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
     - 23858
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
     - 85966
     - flow, die
   * - total
     - 184968
     - 

An estimate is the devices' W x L x m times a layout factor (10 for a transistor, 4 for a poly resistor, 1.2 for a MIM capacitor). Kit transistors, poly resistors and MIM capacitors are counted. Wire-load estimates and the 16 nH coil, which sits outside the block, are not. MIM plates are counted beside the devices, although they can sit over them.
The same estimate gives the drawn prescaler 31 um² against 170 um² drawn, so blocks of minimum-size devices (pfd, pcounter, divbuf) read low by about that ratio.

The table is printed by ``make area`` in the clean clone of a76c274 after its CI run. Area is
reported and not bound by any row. The filter's 102 pF C1 is most of the analog area.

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
     - 206 kHz at tt, 165.5 to 206 kHz over corners (model)
     - about 15 kHz
     - not stated in the pages held
   * - Phase noise at 200 kHz
     - −103.6 dBc/Hz at tt, −99.7 at slow (model, estimate)
     - −114 dBc/Hz
     - not stated in the pages held
   * - Settling
     - 17.8 us for a hop from channel 0 to 9 within 10 kHz (logic bench on the model), 140 us cold start at tt (model)
     - 80 us from one lock state to another
     - not stated in the pages held
   * - Reference spur
     - −121.3 dBc at 32 MHz at tt (schematic)
     - −52 dBc at 150 kHz
     - not stated in the pages held
   * - Power
     - 3.03 mW at tt (schematic)
     - 840 uW
     - below 260 uW
   * - Area
     - 0.185 mm², estimate with the coil outside
     - 0.64 mm² active
     - not stated in the pages held

Known limits and open items
---------------------------

These rows stand open in ``signoff/pending``, which CI prints:

- power_stretch, a stretch row: 3.03 mW at tt against 2.5 mW. Three attempts are recorded in the
  design failure notes, the best kept figure is 3.03 mW, and 2.494 mW was reached only by a tail
  that cost jitter and range.
- bias_tail_noise: the bias cell's tail mirror sets the phase noise from 10 kHz to about 1 MHz
  (the table above). Its large-area devices and the filter before the tail's gate are not drawn.
- fractional_spur, a stretch row: the figures in the table above take the schematic's nominal pump
  currents (0.4 % of up/down mismatch). With the mismatch budget of 10 % that the pfdcp samples
  are held to, the model bench reads −43.0 dBc at tt and −44.0 dBc at fast (design notes,
  Fractional spur).
- loop_bench_time: the loop bench's ngspice runs take 15.8 to 17.6 CPU-minutes a corner against a
  goal of 12.

Other limits of these figures:

- Only the prescaler is drawn. The other blocks are schematics with estimated wire loads, and
  their areas are estimates.
- Phase noise and jitter are estimates, and the divider's and PFD's own timing noise is left out.
- The supply power leaves out ``lo_ctrl``, which the flow has placed and routed but no bench has
  simulated for power.
- The model's rows (cold start, bandwidth, phase margin, phase noise, spur) are taken from block
  fits of the schematic. The settling run agrees with the model within 3.2 % at every corner.

``signoff run --release`` on the clean clone of a76c274 ended SIGNOFF PASS for both
configurations, the loop (``signoff/dacite_lo.toml``) and the drawn prescaler
(``signoff/prescaler.toml``). Stretch rows gate nothing at a release.
