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

RESULTS_TABLE

Start-up and timing
-------------------

``lo_ctrl`` runs the start-up sequence on ``ref_clk`` once CTRL.enable is set, and again on
CTRL.restart. Times are counted in reference cycles.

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

STARTUP_FIGURES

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

PHASE_NOISE

Power
-----

POWER_TABLE

Area
----

AREA_TABLE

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
     - BW_FIGURE
     - about 15 kHz
     - not stated in the pages held
   * - Phase noise at 200 kHz
     - PN200_FIGURE
     - −114 dBc/Hz
     - not stated in the pages held
   * - Settling
     - SETTLE_FIGURE
     - 80 us from one lock state to another
     - not stated in the pages held
   * - Reference spur
     - REFSPUR_FIGURE
     - −52 dBc at 150 kHz
     - not stated in the pages held
   * - Power
     - POWER_FIGURE
     - 840 uW
     - below 260 uW
   * - Area
     - AREA_FIGURE
     - 0.64 mm² active
     - not stated in the pages held

Known limits and open items
---------------------------

PENDING
