Design notes
============

dacite-lo is split into an analog top level, ``lo_top`` (spice/top.sp), and the logic top level,
``lo_ctrl`` (rtl/lo_ctrl.sv), which contains the modulator ``lo_dsm``. The coil is a 16 nH pi
model of Q 10 outside the block, across ``outp`` and ``outn``. Each analog block has a supply pin
of its own, so that the benches can read the power of every block.

Frequency plan
--------------

The output is 402.15 + 0.3 k MHz for channels k = 0 to 9, made from a 32 MHz reference. The ratio
is 12 plus a 20-bit fraction from 0.5671875 to 0.6515625. ``lo_dsm`` adds y = -3 to +4 to the
integer every divider cycle, so the counter divides by N = 9 to 16, with N = 2P + S.

Analog ports
------------

Levels are 0 to vdd unless the table says otherwise. Logic inputs are driven by standard cells of
``lo_ctrl`` and move only on ``ref_clk`` or, for ``p`` and ``s``, on ``div_out``.

.. list-table::
   :header-rows: 1
   :widths: 16 8 20 24 32

   * - Pin
     - Dir.
     - Level
     - Driver or load
     - When it moves
   * - ``ref``
     - in
     - logic, 32 MHz
     - reference buffer
     - every 31.25 ns
   * - ``en``
     - in
     - logic
     - ``lo_ctrl``
     - high from BIAS on, low in reset
   * - ``cal``
     - in
     - logic
     - ``lo_ctrl``
     - high in BIAS, SEARCH and TRIM
   * - ``icp0`` .. ``icp4``
     - in
     - logic
     - ``lo_ctrl``
     - 0 while vctrl is forced, the trimmed code from CLOSE on
   * - ``band0`` .. ``band3``
     - in
     - logic
     - ``lo_ctrl``
     - each SEARCH step, and once on a persisting window flag
   * - ``p0`` .. ``p3``, ``s``
     - in
     - logic
     - ``lo_dsm`` registers
     - after each rising edge of ``div_out``
   * - ``force_lo``, ``force_mid``, ``force_hi``
     - in
     - logic
     - ``lo_ctrl``
     - BIAS, SEARCH and TRIM
   * - ``c1_hold``, ``c1_pre``
     - in
     - logic
     - ``lo_ctrl``
     - ``c1_pre`` in BIAS and SEARCH, ``c1_hold`` in TRIM
   * - ``vwin_en``
     - in
     - logic
     - ``lo_ctrl``
     - high while the loop is closed
   * - ``outp``, ``outn``
     - inout
     - tank, about 0.9 V common mode
     - coil outside the block
     - 372 to 435 MHz at tt
   * - ``lo_p``, ``lo_n``
     - out
     - rail to rail
     - mixer input, 200 fF each
     - every oscillator cycle
   * - ``clk``
     - out
     - rail to rail
     - prescaler (internal), probe only
     - every oscillator cycle
   * - ``pre_out``
     - out
     - logic, up to 230 MHz
     - ``lo_freq_counter`` clock (``pre_clk``)
     - every 2 or 3 oscillator cycles
   * - ``div_out``
     - out
     - logic
     - PFD, ``lo_dsm`` clock (``div_clk``)
     - once every N oscillator cycles, high for one prescaler cycle
   * - ``vctrl``
     - out
     - analog, 0.45 to 1.35 V
     - probe only
     - continuously
   * - ``vlow``, ``vhigh``
     - out
     - logic
     - ``lo_ctrl`` synchronisers
     - when vctrl leaves the window, asynchronously
   * - ``vdd_*``, ``vss``
     - supply
     - 1.71 to 1.89 V
     - one pin a block
     - never
