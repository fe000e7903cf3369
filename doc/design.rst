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
   * - ``tail0`` .. ``tail3``
     - in
     - logic
     - ``lo_ctrl``
     - each TAIL step, back to 15 on disable or restart, and on a write of the tail override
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
     - ``c1_pre`` in BIAS, SEARCH and the TRIM after a band step, ``c1_hold`` in TRIM
   * - ``vwin_en``
     - in
     - logic
     - ``lo_ctrl``
     - high while the loop is closed
   * - ``tail0`` .. ``tail3``
     - in
     - logic
     - ``lo_ctrl``
     - 15 from reset and through BIAS, one step down every 32 cycles in TAIL, then held
   * - ``outp``, ``outn``
     - inout
     - tank, common mode set by the core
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
   * - ``amp_ok``
     - out
     - logic
     - ``lo_ctrl`` synchroniser
     - when the tank's amplitude crosses the detector's threshold, asynchronously, low while en is low
   * - ``vdd_*``, ``vss``
     - supply
     - 1.71 to 1.89 V
     - one pin a block
     - never

Oscillator tail bias
--------------------

The tail (at code 15 the width of 18 units of 4/0.3 um, about 1 mA) copies vtail from the bias cell, so any noise on vtail
reaches the tank multiplied by the tail's 8 mS. With the former mirror the tail current carried about
1.5 nA/rtHz at 10 kHz at slow, most of it from the sink master, against 90 pA/rtHz from the tail
device itself. The
mirror devices now have large areas (the sink master and its twelve units 4/8 um, the pmos mirror
4/2 um), and vtail reaches the tail's gate through an RC filter. The filter is a chain of sixteen
long nmos devices in triode (about 4 MOhm at slow) into 27 pF of pmos gate capacitance with 19 pF
of MIM above it, both returned to vdd, a corner near 900 Hz. A switch shorts the chain while
``cal`` is high, so vtail settles within BIAS as before.

The budget of the model bench (signoff sim of the model bench at slow and tt, schematic, with this
bias cell) gives these sources at slow, in dBc/Hz.

.. list-table::
   :header-rows: 1

   * - Source
     - 200 kHz
     - 1 MHz
   * - bias
     - -138.6
     - -149.6
   * - pump
     - -109.7
     - -133.3
   * - loop filter R1
     - -115.9
     - -139.2
   * - oscillator
     - -117.3
     - -133.0
   * - modulator
     - -128.3
     - -124.2
   * - total
     - -108.1
     - -123.1

At tt the totals are -110.0 dBc/Hz at 200 kHz and -122.1 dBc/Hz at 1 MHz. The jitter is 1.81 ps at
tt and 1.88 ps at slow, against 3.29 ps and 5.17 ps with the former bias. The pump now leads at
200 kHz, and most of it is the flicker of ``xn1`` in spice/cp.sp. The vco bench is unchanged within
1 % (slow, 294.7 mV lowest amplitude, start-up in 110 ns from a 0.97 mV kick, and slow at -20 C,
257.1 mV and 86 ns).

Oscillator tail trim
--------------------

The tail is cut into 24 units of 3/0.3 um. Nine are always on, and ``tail0`` to ``tail3`` switch
1, 2, 4 and 8 more, so code 15 has the 72 um of the former 18 units and each step removes one unit,
4.2 % of the width. Code 0 keeps 37.5 %. A code switches only the segments' gates, each through a
5/0.15 um nfet pass from vtail, with a minimum pfet that holds an off segment's gate at vdd. The
drain path never carries a switch, so the tail keeps its headroom.

With 3 um units in place of 4 um the tail no longer has its reference's unit shape (xpv in
spice/bias.sp is 4/0.3 um). At tt, code 15 draws 1.118 mA over the last 40 ns of the start-up run
(band 15 at the low threshold) against 1.098 mA in the clean-clone CI run of a76c274, and the
amplitude there is 484.2 against 477.6 mV, so the shape costs about 2 % of current. One step is about 44 uA at band
8 and vmid, 3.9 % of code 15.

The amplitude detector (spice/ampdet.sp) runs on ``vdd_vwin``. The tank drives the gates of two
nmos source followers (8/1 um) through 0.29 pF, with the gates held at vmid through 110 kOhm, so
the detector does not see the tank's common mode. The followers share a 1 uA sink and 0.58 pF, so
their source follows the higher gate's peaks. A replica follower of four such units on ``vamp``, a
tap of the bias ladder 0.036 vdd above vmid, sets the level to beat, and a pmos comparator drives
``amp_ok`` high while the peak node is above the replica. ``amp_ok`` is the nor of the comparator
and the inverse of en, so it is low while en is low. Each side of the tank sees about 25 fF, the
coupling cap in series with a follower's gate, which is about 0.1 % of the tank's capacitance.

In TAIL the code steps down from 15, one code a microsecond, and the ramp keeps two codes above
the first low read. The vco bench and the model fits, which the model and
loop benches share, follow that rule on their own detector runs. Each code is run from a fresh
37.5 mA kick at band 8 and vmid for 400 ns, and ``amp_ok`` is read at 399 ns. The swing settles
within about 150 ns. The detector then has about 250 ns to settle from rest, which is enough while
the swing is half a code or more from its threshold. Closer than that the read can still be low
where the chip's read, 0.9 us after a step down from a settled detector, would be high, so the
bench's ramp can keep one code more than the chip's. At slow, code 13 (333.2 mV) reads low at
399 ns and high from 562 ns on (scratch run of the ramp's fixture, 1.5 us). The bench then runs
every band at the code it kept, band 15 at the low window threshold included, and
``dacite_lo.vco_post`` repeats the rule on the ramp's files and fails if the deck ran at another
code.

The vco bench at each corner (``signoff sim`` of the vco bench, schematic, with the detector of
the next section and its 0.036 tap, commit 360ce04 at tt and fast and a287611 at slow, whose
netlists are the same, outside CI) gives these figures at the code it kept. The threshold lies
between the two band 8 amplitudes of the ramp, the lowest that read high and the one that read low.
The lowest amplitude is that of band 15 at the low window threshold at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code kept
     - Threshold bracket at band 8
     - Code 15 at band 8
     - Core current
     - Lowest amplitude, every band
     - LO buffer swing
   * - tt
     - 7
     - 291.6 to 322.2 mV
     - 568.9 mV
     - 0.765 mA
     - 286.3 mV
     - 100 %
   * - slow
     - 14
     - 310.8 to 333.3 mV
     - 377.1 mV
     - 0.875 mA
     - 278.4 mV
     - 100 %
   * - fast
     - 3
     - 308.9 to 349.4 mV
     - 756.4 mV
     - 0.743 mA
     - 330.9 mV
     - 100 %
   * - slow, -20 C
     - 14
     - 287.0 to 306.0 mV
     - 342.9 mV
     - 0.752 mA
     - 262.1 mV
     - 100 %

With the tap at 0.04 vdd the ramp kept codes 8, 15, 3 and 15 at tt, slow, fast and slow at -20 C,
with thresholds between 322.2 and 351.9 mV, 333.3 and 355.7 mV, 309.1 and 349.4 mV, and 306.0 and
324.6 mV, and the lowest amplitude read 313.1, 298.6, 330.9 and 278.6 mV (same bench, the runs
this table held before the tap was cut). The fast corner keeps its code because its steps near
code 3 are about 40 mV.

With the former detector the tt ramp kept code 7, and band 15 at the low threshold read 286.5 mV
at that code (same bench, former detector), against 290.2 mV when the start-up run at code 15 stood
for that point. The former detector kept codes 15, 3 and 15 at slow, fast and slow at -20 C
(commits 81f946e, 94b45bf and 8713240).

The threshold sits between about 287 and 350 mV of differential peak at band 8 and vmid in the
ramp's reads, so the lowest band at its worst threshold keeps at least 62 mV above the 200 mV
floor. At slow the ramp keeps code 14, one code under full current. The core's current at tt falls
from 1.118 mA at code 15 to 0.765 mA at code 7, 43 uA less than at code 8. The loop bench at tt
reads 2.460 mW (oscillator core 1.375 mW) at code 7 with the 0.036 tap, with every lock row met
(``signoff sim`` of the loop bench at tt, commit bb998d6, schematic), against 2.535 mW at code 8
with the 0.04 tap and 2.451 mW at code 7 with the former detector (commit 94b45bf). The detector draws about 9 uA by its sizes (1 uA of bias,
3 uA in the peak and replica loads, 4.5 uA in the comparator). The varactor's offset ladder keeps its
100 uA (0.18 mW at tt). That current was set by the ladder's recovery from the tank's common-mode
step after a kick (doc/failures.rst), which a smaller current would slow, so it was not cut.

Three effects of the trim are left as they are:

- At fast the kept code 3 raises band 0 at the high window threshold from 457.5 to 461.7 MHz, above
  the divider bench's 460 MHz. The loop never runs there, and SEARCH visits band 0 only at vmid,
  455.4 MHz.
- The chord ratio at tt rises from 0.891 at code 15 to 0.909 at code 7, so the gain trim, whose
  constant assumes 0.891, runs about 2 % cold.
- At slow and -20 C code 13 reads high and code 12 low (306.0 and 287.0 mV), so code 15 clears the
  threshold by about two steps. A detector offset that large would read low at code 15 there. The
  sequence then sets STATUS2.amp_low, keeps code 15 and goes on.

Start-up runs at code 15, because BIAS holds it there. The vco bench's start-up run (band 15 at
the low threshold, from a kick of about 1 mV) reaches its swing in 107.9 ns at slow and in 78.6 ns
at slow and -20 C, with 297.7 and 277.7 mV.

The noise budget runs at the code that the fit stage's ramp keeps. At tt, with code 7, the model
bench gives -110.0 dBc/Hz at 200 kHz, -123.2 dBc/Hz at 1 MHz and 1.75 ps of jitter (``signoff
sim`` of the model bench at tt, commit 8713240), against -110.0, -122.1 and 1.81 ps at code 15.
With the detector's 0.036 tap it keeps code 7 and gives -109.9 dBc/Hz, -123.0 dBc/Hz and 1.77 ps
(``signoff sim`` of the model bench at tt, commit d72352b).
At slow the ramp kept code 15, and the bench gave -108.1 dBc/Hz at 200 kHz, -123.1 dBc/Hz at
1 MHz and 1.88 ps, as before (``signoff sim`` of the model bench at slow, commit 8713240). With
the detector's 0.036 tap its ramp keeps code 14 at slow, and the bench gives -108.5 dBc/Hz at
200 kHz, -123.6 dBc/Hz at 1 MHz and 1.84 ps, with its cold start, bandwidth and phase margin rows
met (``signoff sim`` of the model bench at slow, commit 3f9d7b2).
The ramp adds 274 CPU-seconds to the model bench's fit stage at tt (11 detector runs) and 63 s at
slow (3 runs, now 4 with code 14 kept), and 233 s of wall time to the loop bench's at tt.

Amplitude detector matching
---------------------------

With its first sizes the detector's trip spread with a sigma of 20.7 mV of differential peak at
slow (20 samples), about one tail code, so a die whose threshold sat above the swing of code 15
would set cal_fail on every start. The matched devices are now sized for area:

.. list-table::
   :header-rows: 1

   * - Device
     - Former
     - Now
     - Note
   * - rectifier ``xr1``, ``xr2``
     - 2/0.5 um
     - 8/1 um
     - on the tank through the coupling cap, so kept to 8 um2
   * - replica ``xr3``
     - 2 of 2/0.5 um
     - 4 of 8/1 um
     - off the tank, at the rectifier's current density
   * - loads ``xsk``, ``xsr``
     - 1/4 um each
     - 2 and 4 of 2/8 um
     - 1 and 2 uA
   * - hold caps ``xck``, ``xcr``
     - 0.3 pF
     - 0.58 pF
     - 4 mV of droop a cycle at 1 uA
   * - coupling caps ``xcp``, ``xcn``
     - 0.13 pF
     - 0.29 pF
     - pass 88 % of the swing into the larger gate
   * - pair ``xpa``, ``xpb``
     - 6/0.5 um
     - 20/4 um
     - 80 um2
   * - mirror ``xna``, ``xnb``
     - 1/4 um
     - 4 of 2/8 um
     - 64 um2
   * - gain stage ``xnc``
     - 1/4 um
     - 1/1 um
     - small so that its gate node slews fast
   * - tail ``xpt``
     - 2/4 um, 1 uA
     - 8/4 um, 4 uA
     - speed of the larger comparator

A DC estimate at tt (the operating point and a sweep of the comparator's inputs in each sample,
scratch runs) puts the offset at the peak node at 7.1 mV sigma for the former sizes (30 samples)
and 1.8 mV for the new ones (20 samples).

The trip bench (tb/ampdet.sp) drives the detector from a 410 MHz differential sine through 200 Ohm
a side, the coil's parallel resistance, with the bias cell's vmid and vamp as in TAIL (en and cal
high, vctrl forced to vmid). The swing decays from 340 to 220 mV over 10 us, and
``dacite_lo.ampdet_post`` reads the envelope of the tank's swing at the fall of ``amp_ok``. The row
amplitude_trip takes 8 mismatch samples at tt, slow and fast, and amplitude_trip_cold 8 at slow and
-20 C. Each run takes about a minute.

The replica's tap sets the threshold. The trip follows the tap's 0.036 vdd, and the detector's own
bias rises with the supply as well, so the fast corner (1.89 V) reads highest. With the former tap
of 0.04 vdd the bench's nominal read 310.3 mV at fast, 283.7 mV with fast transistors at -20 C and
1.71 V, and 273.8 mV at slow and -20 C (scratch runs of the ampdet bench without mismatch). Of the
36.5 mV between fast and slow at -20 C, 26.6 mV came from the supply and 9.9 mV from the
transistors, and the worst fast sample read 320.4 mV. Each 0.001 vdd of tap moves the trip at fast
by about 5 mV (284.5 mV at 0.035 and 289.8 mV at 0.036, scratch runs).

The trip bench gives these figures with the 0.036 tap (``signoff sim`` of the ampdet bench with
8 samples at each corner, schematic, outside CI). The nominal is the same bench without mismatch.
The fast samples and the nominals were run at commit bbe0402 and the others at 720883c, whose
netlists are the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal
     - Mean of 8 samples
     - Sigma
     - Range
     - Range with the 0.04 tap
   * - tt
     - 281.2 mV
     - 279.1 mV
     - 6.11 mV
     - 272.9 to 290.7 mV
     - 292.8 to 310.3 mV
   * - slow
     - 277.1 mV
     - 275.0 mV
     - 6.02 mV
     - 268.8 to 286.1 mV
     - 287.8 to 304.9 mV
   * - fast
     - 289.7 mV
     - 287.9 mV
     - 6.09 mV
     - 281.8 to 299.5 mV
     - 302.5 to 320.4 mV
   * - slow, -20 C
     - 255.6 mV
     - 254.0 mV
     - 5.94 mV
     - 247.8 to 264.9 mV
     - 266.4 to 283.0 mV

The sigma is about 0.27 of a tail code at every corner, and sample 3 is the worst at each. Both
rows are met, amplitude_trip by 20.5 mV at fast. The former sizes gave a sigma of 17.3 mV at slow
on the same bench and samples (254.3 to 304.2 mV, 0.04 tap).

The sine reads the threshold lower than the oscillator does. The oscillator's common mode dips by
about 27 mV at each peak of the differential swing, so each side's upper crest is about 4 % below
half the differential peak, and the rectifier only sees upper crests. amp_ok also falls a few
tenths of a microsecond late in the sweep. At slow, code 13 of the real oscillator (333.2 mV at
band 8) settles with the peak node 5.8 mV above the replica. With the peak node moving 0.44 mV
for each mV of swing (half the swing, 88 % of it through the coupling caps), that puts its
threshold near 320.0 mV, 24.4 mV above the bench's nominal. At slow and -20 C code 13 (305.1 mV)
settles 4.3 mV above, which puts the threshold near 295.3 mV, 21.5 mV above the bench's nominal
(scratch runs of the ramp's fixture, 1.5 and 1.2 us, with the 0.04 tap).

The limit of both rows is 320 mV. Code 15 swings 342.9 mV at band 8 and vmid at slow and -20 C
(``signoff sim`` of the vco bench at slow with ``--at temp=-20``, amplitude_code15_band8_mv), the
lowest code-15 swing of every corner. Less the 21.5 mV between the bench and the oscillator there,
that leaves 321.4 mV, and the limit is rounded down from it. A sample under the limit therefore
reads code 15 high at slow and -20 C. With the 0.036 tap the worst sample there reads 264.9 mV,
56.5 mV under that bound, about two and a half codes.

Start-up sequence
-----------------

``lo_ctrl`` runs the sequence on ``ref_clk`` once CTRL.enable is set, and again on CTRL.restart or
after a loss of lock that follows a band step. Times are counted in reference cycles. With the band
override set, TAIL goes straight to TRIM on the override's band, and setting the override during
SEARCH ends the search there.

The states, their lengths and what each does are tabled in the datasheet (doc/datasheet.rst,
Start-up and timing). The notes below give the reasons.

The tail is sized for start-up at the slow corner, so at tt and fast the oscillator draws more
current than its swing needs. TAIL lowers the tail current to what this die needs:

- The ramp starts at code 15, the current the oscillator starts with in BIAS, and steps down. Each
  lower code only has to sustain an oscillation that is already running. A ramp up from a low code
  would instead wait at each step for a start-up that slows as the loop gain nears one.
- The code kept is one above the lowest code that read high, one step of current (about 4 % of the
  code-15 current) above what the threshold needs. The code is not visited again until restart. One
  step covers small drift only. A die that ramps at −20 °C and 1.89 V and then runs at 85 °C and
  1.71 V can swing below the detector's trip on the bands that the fast corner's channels use, so
  ``amp_ok`` reads low in lock and STATUS2.amp_lost is set while the loop stays locked. A restart
  runs the ramp again.
- The ramp runs on band 8 at vmid before the band is known, and a band step does not run it again.
  A slower band swings less (band 13 about 10 % less than band 8 at fast, against a margin of 8 to
  17 % at code 3), so ``amp_ok`` is read once more at the end of every trim, on the band in use. A
  low read raises the code by the ramp's two codes, at most to 15, and sets STATUS2.amp_raised.
  Under the tail override the code is left alone.
- ``amp_ok`` low already at code 15 means that the tank misses the threshold at full current, or
  that the detector's offset puts its threshold above a good swing. The code stays at 15, the most
  current there is, STATUS2.amp_low is set and the sequence goes on without cal_fail, because the
  oscillator may well run. cal_fail is left to a failed search or trim, which the host can act on.
- After that read, ``amp_ok`` low in LOCKED sets the sticky STATUS2.amp_lost. It is not set while
  amp_low is set, since the detector then reads low at any code and says nothing of the swing in
  lock.

``tail`` is registered and ``amp_ok`` passes two flops, so the read at the end of a step sees the
detector 29 cycles (0.9 us) after the code changed. The detector must settle within that time.
In the real-number model the amplitude is proportional to the tail current of the code, one
switched unit of 24 a code, and the detector compares it with a threshold at once. The model bench
first runs the transistor ramp (dacite_lo/tailramp.py) and fits the oscillator at the code it
keeps. It then scales the staircase's amplitude at vmid to code 15 and places the model's threshold
halfway between the amplitudes of the last code read high and the first read low, so the model's
ramp keeps the same code and takes as many reads as the transistor ramp. The logic bench keeps its
own plan values (4 % a code, 0.25 V), which make its ramp read 13 codes.

The trim constant is 1880, which gives code 16 (20 uA) on a linear 12 MHz/V oscillator, times
0.891. The trim reads the oscillator's gain over the vlo-to-vhi chord, while the loop locks near
vmid, where the LC oscillator's gain is higher. At tt the chord is 0.891 of the gain at vmid (vco
bench, chord_ratio, schematic), so without the factor the loop would trim about 12 % hot. The
logic bench's curved_trim case runs an oscillator with a ratio of 0.888 (12.825 MHz/V at vmid) on the model and expects
the code from the curve (code 15), not from the constant.

With this constant the model bench trims to code 15 and reads 206.0 kHz at tt and 192.5 kHz at
slow (clean-clone CI run of 0f84369, model around the schematic's block fits). At fast the channel
falls near the middle of bands 13 and 14, and the loop locks 0.1 to 0.14 V either side of vmid,
where the gain is 9.8 or 12.2 MHz/V. The bench then reads 165.5 kHz on band 13, its worst cold
start. The chord taken at vlo and vhi cannot tell where on the curve the loop will lock.

vwin is ignored for 320 cycles (10 us) after CLOSE, and a flag counts only once it has lasted 64
cycles (2 us). A persisting vhigh in ACQUIRE or LOCKED steps the band down by one (a faster band),
and vlow steps it up, once. The step goes straight to TRIM on the new band and the loop closes
again through CLOSE and the hold-off, so the loop gain is trimmed on the band that the loop ends
on. C1 is precharged to vmid during that trim, because it still holds the railed voltage that
caused the step. A later loss of lock restarts SEARCH.

The trim after a step counts 256 cycles at each voltage, so it takes about 19 us instead of 66 us.
The earliest step comes 12 us after the first CLOSE, about 133 us after enable, and a trim on
1024-cycle counts would then relock the loop only 238 us after enable. A 256-cycle count reads the
chord to one count in about 28, so the code after a step can be one away from the code of a full
trim. We measured these times in the logic bench on the real-number model with the plan's
parameters (``signoff sim`` of the logic bench, commit 6d89eaa):

- A band step takes 52 us from the band change to ``locked``, which is 19 us of trim, 1 us of
  CLOSE and the lock detector's 1024 cycles. The loop is within 10 kHz 37 us after the band change
  (drift case, every band moved 4.8 MHz down after lock).
- In the clipped channel 9 case the loop steps from band 7 to band 6, trims code 16 against 15 from
  the curve's gain at vmid, and locks 189 us after enable (within 10 kHz at 173 us). The sequencer
  that kept the first band's code gave code 21 in the same case, 1.4 times the loop gain.
- The same case with 1024-cycle counts after the step locked at 238 us (trial build of the logic
  bench, not kept).

TAIL adds its ramp to every cold start. With the plan's amplitude law the ramp reads 13 codes and
ends on code 5, and the logic bench then reads (``signoff sim`` of the logic bench, commit
ab59b5a):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - Tail code
     - Within 10 kHz
     - ``locked``
   * - Channel 0
     - 5
     - 142.3 us
     - 162.7 us
   * - Channel 9
     - 5
     - 149.1 us
     - 162.9 us
   * - Channel 9, ramp to code 0 (16 reads)
     - 1
     - 151.8 us
     - 165.7 us
   * - Channel 4, ``amp_ok`` never high
     - 15
     - 130.5 us
     - 150.7 us
   * - Clipped channel 9, one band step
     - 5
     - 181.6 us
     - 197.6 us

BIAS lasts 4 us, since C1's precharge and vctrl's force continue through TAIL and SEARCH, so the
ramp costs a cold start at most 12 us more than before it was added. The clipped case, which steps
a band after its first closing, still sets ``locked`` within 200 us.

A step is taken only when it can move the band. Band 0 on vhigh, band 15 on vlow and any band
under the override stay where they are, and the flag neither counts as a step nor starts a search.
When no band reaches the channel, the search fails and sets cal_fail, and the loop stays closed on
the end band with vhigh or vlow set and ``locked`` low until restart or disable. A search that
follows a step and fails also holds the band and cal_fail, with no further steps or searches,
until restart or disable.

``lo_freq_counter`` counts ``pre_out`` in a 6-bit low part and an 8-bit high part. The high part
takes each carry of the low part one ``pre_out`` cycle late through a register, which keeps the
carry chain short enough for 230 MHz at the slow corner, so the count is handed over one
``pre_out`` cycle later than with a single counter. At 186 to 230 MHz a 256-cycle count is still
read 260 reference cycles after its start (``lo_freq_counter`` unit testbench), so SEARCH and TRIM
keep their lengths.

The counter's ``pre_out`` side counts only in SEARCH and TRIM, and in lock ``pre_out`` runs near
200 MHz. Its 20 flops therefore take their clock through the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp_1, wrapped in ``lo_clock_gate``), whose latch holds the enable while the
clock is high, so the gated clock has no glitch. The enable leaves the ``ref_clk`` side as a flop
(SEARCH or TRIM, or a count still open) and passes a two-flop synchroniser on the free ``pre_out``.
It falls one reference cycle after a cancelled count, so the ``pre_out`` side sees the count end
before its clock stops. Only the synchroniser and the gate itself stay on the free clock. The
``pre_out`` side is released from reset without a synchroniser of its own, because its gated flops
have no clock until a count starts and the enable synchroniser holds zero across the release, so
no flop can see the release near an edge that changes it. In simulation the wrapper models the latch, and synthesis (``logic-synth`` and the
flow) instantiates the cell, which yosys reads from the typical Liberty as a black box.

The other blocks that hold still in lock take their clock through the same wrapper. Each enable is
logic on the block's own registers and its start or load inputs, all in the domain of the clock it
gates, and it is high in every cycle whose edge can change a register, so each register, state and
output follows the same cycles as with a free clock. The sequencer's registers, the lock
detector's window and the ``tail`` register take a simpler enable: some next value differs from
the present one, which holds them exactly as a free clock would. We compared both versions of ``lo_ctrl``
side by side in ``lo_ctrl_tb`` (all outputs and the payload, count and trim results every 0.5 ns
over its 76 checks, scratch Verilator run) and found no difference. Every ``ref_clk`` and
``div_clk`` enable is also high during reset, so the gated registers take their reset values in a
two-state simulator.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Gate
     - Clock
     - Enabled while
   * - ``band_search``
     - ``ref_clk``
     - a start, a search in progress, or ``done`` or ``count_start`` still high
   * - ``gain_trim``
     - ``ref_clk``
     - a start, a trim in progress, or ``done``, ``count_start`` or a force still high
   * - ``tail_trim``
     - ``ref_clk``
     - a clear, a start, the band check after TRIM, a ramp, or ``done`` still high. The ``tail``
       output register has a gate of its own, open when the override or the ramp's code moves it.
   * - ``freq_counter`` reference side
     - ``ref_clk``
     - SEARCH or TRIM, a start, an open count, ``valid`` or ``awake``. ``done_sync`` stays on the
       free clock, because the ``pre_out`` side can toggle ``done`` after a cancel.
   * - ``sequencer`` timers
     - ``ref_clk``
     - a change of state, or the BIAS and CLOSE timer or the hold-off above zero
   * - ``sequencer`` state, persistence and outputs
     - ``ref_clk``
     - any of their next values differs from the present one
   * - ``lock_detect`` window and flag
     - ``ref_clk``
     - a slip, a vwin flag or a low enable with the window or flag still set, or not yet locked
   * - ``regs``
     - ``ref_clk``
     - a write, a restart pulse, a transmit abort or a loss event
   * - ``tx``, with ``lo_preemph``
     - ``ref_clk``
     - ``tx_valid`` and the cycle after it, whose edge clears every register. Within it the
       phase and bit history take the last cycle of each sample, the table register its load, and
       ``lo_preemph``'s datapath its busy cycles (13 of 20), its difference the cycles of its
       window and ``x_last`` and ``y`` the sample and the last digit
   * - handshake control
     - ``ref_clk``
     - a send, a setting on its way, or a request not yet acknowledged
   * - ``payload_sent``
     - ``ref_clk``
     - a new payload leaves for ``div_clk``
   * - ``payload_div``
     - ``div_clk``
     - a new request is taken

In lock the free ``ref_clk`` reaches only the synchronisers, the lock detector's edge count and
running difference and the clock gates, and the free ``div_clk`` reaches the modulator, the
divider edge count and the request synchroniser. The reset synchronisers of both stop once they
have released their domain, and ``rst_n`` opens their gates again at once.

Divider edges cross into the ``ref_clk`` domain as a 3-bit Gray count, because in lock two divider
edges can fall within one reference cycle. ``vlow``, ``vhigh`` and ``amp_ok`` pass two-flop
synchronisers, and channel changes reach ``lo_dsm`` by handshake.

Each transmit sample crosses by the same handshake. The round trip is about 7 reference cycles
against the 20 between samples, so a sample never waits for the one before it. Only a change of
channel, dither or hold counts as pending for ``tx_valid``, because the offset changes at every
sample. ``tx_valid`` and the transmit bits that CTRL and STATUS read are logic on the registered
``locked`` and the synchronised flags, so transmit ends in the cycle in which either changes, one
edge before the registers clear tx_en and set err. ``lo_tx`` runs from ``tx_valid``, so its
offset is zero from that same cycle.

Registers
---------

The register map and the STATUS bits are in the datasheet (doc/datasheet.rst, Registers).

Logic layout
------------

``lo_ctrl``, with ``lo_dsm``, ``lo_freq_counter`` and ``lo_tx`` inside it, goes through the stock
OpenROAD-flow-scripts flow for sky130hd. The design configuration, SDC and scripts are in
flow/lo_ctrl/, and ``make flow`` runs the flow into build/flow whenever the RTL, the configuration
or the SDC changes. The routed design is then timed again at each Liberty corner in a session of
its own (flow/lo_ctrl/sta.tcl), and the ``flow`` bench reads those reports and the detailed
route's violation count.

The three clocks are asynchronous to each other. Every crossing passes a synchroniser, a Gray count
or a handshake with held data, so the SDC bounds each crossing's delay by the shorter period of the
two clocks and checks no hold across it. ``vlow``, ``vhigh``, ``amp_ok`` and ``rst_n`` are
asynchronous and get a 4 ns bound to their first flops.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Clock
     - Period
     - Source of the period
   * - ``ref_clk``
     - 31.25 ns
     - the 32 MHz reference
   * - ``div_clk``
     - 19.56 ns
     - N = 9 at 460 MHz, the divider's rated clock (the vco bench reaches 461.7 MHz at fast on band
       0 at the high threshold, where the loop never runs, Oscillator tail trim)
   * - ``pre_clk``
     - 4.34 ns
     - two oscillator cycles at 460 MHz, also abc's target period

The counter samples ``p`` and ``s`` at the ``pre_out`` edge that raises ``div_out``, and
``lo_dsm`` launches new values from that ``div_out`` edge. The values must be stable from 0.2 ns
after ``div_out`` rises to the next reload less the counter's setup time. We constrain them against
``div_clk`` with a minimum output delay of -0.2 ns and a maximum output delay of 5.43 ns, made of
two bounds:

- ``pre_out`` to ``div_out`` is below 1.08 ns. The divider bench's clock to ``div_out`` delay at
  slow is 1.074 ns at -20 C and 1.024 ns at 85 C, and it includes the prescaler's own delay.
- The counter's setup time is below one shortest ``pre_out`` period, 4.35 ns. The counter's own
  count-down reaches the same load gate in less than one ``pre_out`` cycle, and the divider bench
  counts right at 460 MHz at every corner.

The flow repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
together, with 0.1 ns of setup and hold margin, from the platform's wire estimates. After clock
tree synthesis the SDC is read again with propagated clocks and the repair is run then. The SDC
carries a 5 % early and late derate on cells and nets. The routed design is extracted with the
kit's maximum RC rules for the slow corner, its minimum rules for the fast corner and its nominal
rules for typical (tt, 25 C, 1.80 V). Register inputs and control outputs are budgeted 10 ns
against ``ref_clk``, inputs are driven by a ``buf_2`` and outputs carry 10 fF.

Flow run of the clean-clone CI run of 9539193, with the tail ramp (routed layout, OpenSTA in
OpenROAD, read by the flow bench):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Typical
   * - Setup slack
     - 0.464 ns
     - 3.204 ns
     - 2.525 ns
   * - Hold slack
     - 0.319 ns
     - 0.159 ns
     - 0.216 ns
   * - ``div_clk`` to ``p``, ``s``, latest
     - 2.75 ns
     - 0.93 ns
     - 1.43 ns
   * - ``div_clk`` to ``p``, ``s``, earliest
     - 2.07 ns
     - 0.74 ns
     - 1.12 ns

Detailed routing ends with no violation. The die is 303 um square with a 2 um core margin, and it
holds 3,338 logic cells with 449 flip-flops, without fill and taps. The worst setup path runs at
slow from the ``pre_clk`` reset synchroniser to the frequency counter's upper count, and the worst
hold path is the removal of the ``ref_clk`` reset at fast. The flow's steps logged 9.2 minutes and
15.6 CPU-minutes in that CI run, beside the unit tests and the prescaler's sign-off, most of it in
pin access and detailed routing.

With ``lo_tx`` inside ``lo_ctrl`` (``make flow`` at commit d6049e5 with FLOW_CORES=2, read by
``signoff sim`` of the flow bench) detailed routing again ends with no violation. The setup and
hold slack are 0.455 and 0.326 ns at slow, 3.191 and 0.158 ns at fast and 2.518 and 0.220 ns at
typical. The die grows to 398 um square and holds 5,827 logic cells with 546 flip-flops. The worst
setup path is still the frequency counter's reset recovery at slow. The flow's steps logged 19.7
minutes and 32.5 CPU-minutes with nothing beside them, 17.5 minutes of it in global and detailed
routing.

With the clock gates and the smaller tree (``make flow`` on the committed RTL of this change with
FLOW_CORES=2, read by ``signoff sim`` of the flow bench) detailed routing ends with no violation
and the antenna check after it finds none. The setup and hold slack are 0.726 and 0.260 ns at slow,
3.271 and 0.102 ns at fast and 2.621 and 0.147 ns at typical. The die stays 399 um square and holds
5,854 logic cells with 545 flip-flops, 10 clock gates and 75 clock buffers. The worst setup path is
the ``pre_clk`` reset synchroniser's recovery at slow. Detailed routing again reuses the access
points of global routing. The run took 35.4 minutes and 30.5 CPU-minutes on two cores that it
shared with a second flow run, 13.0 minutes in global routing (most of it pin access) and 9.5
minutes in detailed routing, so it does not show the time on two free cores.

With the power changes below (``make flow`` on c451f03 with FLOW_CORES=2, read by
``dacite_lo.flow_report``) detailed routing again ends with no violation. The setup and hold slack
are 0.710 and 0.411 ns at slow, 3.271 and 0.107 ns at fast and 2.633 and 0.156 ns at typical. The
worst setup path is now the frequency counter's low count at slow. The die is 356 um square and
holds 21 clock gates and 103 clock buffers (87 clkbuf_1, 16 clkbuf_2), against 10 gates and 83
clkbuf_8 on a3798e1, and 83 hold delay cells against 40, because the gated clocks reach their
flops later than the free ones. The flow's steps logged 11.8 minutes, 8.9 of them in detailed
routing.

The loop bench's ten-cycle runs take the latest of the routed ``div_clk`` to ``p`` and ``s``
delays (build/flow/sta/ps_delay.txt) as the modulator's output delay, and fail when that report is
missing. The Liberty corner follows the process of the transistors (ss to slow, tt to typical, ff
to fast), so the loop also runs at a crossing such as ss_cold or ff_hot_low.

Logic power
-----------

The routed ``lo_ctrl`` is simulated as a netlist. The logic bench's replay case runs a cold start on
channel 4 around the real-number loop, holds lock, and sets CTRL.tx_en at 255 us with PN9 on
``tx_data``. Every change of every port of ``lo_ctrl`` is written to a text file with its time in
fs. ``dacite_lo.replay`` then drives the routed netlist (6_final.v) in Icarus with the kit's
functional cell models and zero delay, from reset, with the recorded inputs at their times
(flow/lo_ctrl/replay.v). Icarus is four-state, so the integrators and the generator of
``lo_dsm``, which have no reset, would show as unknown if reset left them so.

The replay fails unless all of these hold:

- every output of the netlist equals the RTL run's just before each recorded input event, which
  takes in every edge of ``ref_clk``, ``div_clk`` and ``pre_clk``, from the first edge of all
  three after ``rst_n`` is released;
- ``locked`` is high and ``tx_valid`` low at every ``ref_clk`` edge of the lock window;
- ``locked`` and ``tx_valid`` are high at every edge of the transmit window, with a ``tx_strobe``
  every 160 cycles, and the RTL run counts eight samples of ``lo_tx`` in each whole bit;
- no net of the netlist is unknown in either window.

Comparison starts only after each clock has risen once, because the two-state RTL run holds its
initial values until then (Design failures, Logic layout).

.. list-table:: Power windows
   :header-rows: 1
   :widths: 20 25 55

   * - Window
     - Time
     - State
   * - lock
     - 204 to 254 us
     - locked on channel 4 since about 150 us, no transmit
   * - transmit
     - 275 to 325 us
     - tx_en since 255 us, offset running since 270 us, PN9

Each window is replayed from reset to its end with the netlist's own nets dumped over the window
alone (about 7 MB of VCD, deleted after use). Each net's toggle rate and duty are set on every pin
of the net in OpenSTA (flow/lo_ctrl/power.tcl), with the routed database, the typical Liberty
(sky130_fd_sc_hd__tt_025C_1v80) and the nominal extraction of the typical timing session. The
clocks take their replayed periods. Every net but the two supply nets must be annotated, so no
activity is propagated or guessed. The reports go to build/flow/power/lock.txt and transmit.txt.
The power by block sums the instances by the first component of their name (``dsm.integrator1...``
is in ``lo_dsm``). Synthesis left the combinational gates at the top level unnamed, so each unnamed
gate or buffer takes the block of the named cells that its output reaches through other unnamed
gates, and is "shared" when it reaches more than one. The whole run takes about 30 s on one core
and is part of ``make flow``.

The figures leave out glitches, because every gate switches at once, and leave out the clock
tree's and the wires' delay on the activity. They also leave out the supply's own decoupling and
the power of any state other than lock and transmit, such as the start-up.

.. list-table:: Routed ``lo_ctrl`` at the typical Liberty (``make flow`` on the routed netlist of
   a3798e1, zero-delay replay, routed logic), uW
   :header-rows: 1
   :widths: 30 20 20

   * - Group or block
     - Lock
     - Transmit
   * - total
     - 977.3
     - 1355.2
   * - sequential
     - 387.6
     - 583.9
   * - combinational
     - 322.9
     - 393.5
   * - clock
     - 266.9
     - 377.8
   * - leakage
     - 0.02
     - 0.02
   * - ``lo_dsm`` (dsm)
     - 537.7
     - 532.1
   * - ``lo_tx`` with ``lo_preemph`` (tx)
     - 2.1
     - 271.5
   * - clock tree
     - 254.5
     - 364.1
   * - ``lo_ctrl``'s own registers and their logic (top)
     - 60.4
     - 63.0
   * - sequencer
     - 50.0
     - 50.0
   * - lock_detect
     - 34.6
     - 34.7
   * - freq_counter
     - 25.5
     - 25.5
   * - tail_trim
     - 5.9
     - 5.9
   * - gates that reach only output ports (ports)
     - 2.5
     - 2.5
   * - band_search, gain_trim, regs, the handshake's clock gates, shared gates, fill and taps
     - 4.1
     - 5.9

Of the 271.5 uW of ``lo_tx`` in transmit, ``lo_preemph`` takes 228.4 uW (its registers and the
gates that reach them, the same reports grouped by ``tx.preemph``). 5256 of the 5258 nets were
annotated in each window (the two others are VDD and VSS). The lock
figure replaces the 1.280 mW of the former estimate, which took an RTL run's activity for the 700
of 2914 nets that kept an RTL name and propagated the rest with a cap of one toggle a cycle.

Glitches are bounded by the same replay with delays, which ``make flow`` runs after the zero-delay
replay (``make glitch`` runs it alone).
OpenSTA writes an SDF of the routed design at the typical Liberty with the nominal extraction, and
Icarus reads it into the kit's timing cell models (``-gspecify -ginterconnect``). Icarus's path
delays are inertial, so a pulse shorter than a gate's delay does not pass it. An SDF that annotates
nothing runs as zero delay without a word, so the run measures the time from each ``div_clk`` edge
to each change of ``p``, and fails if it is zero. With delays an output moves after the edge that
launches it, so the outputs are compared domain by domain: each output bit belongs to the clock at
whose edges it changes in the RTL run, and is compared just before each edge of that clock.

.. list-table:: Replay with the typical SDF (``make glitch`` on the routed netlist of a3798e1,
   routed logic with extracted delays)
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Lock
     - Transmit
   * - ``div_clk`` to ``p``, in the run
     - 1.186 to 1.464 ns
     - 1.186 to 1.464 ns
   * - differing compares, ``ref_clk`` domain
     - 0 of 16247
     - 0 of 20791
   * - differing compares, ``div_clk`` domain
     - 0 of 16669
     - 1915 of 21213, from 273.8 us
   * - differing compares, ``pre_clk`` domain
     - 0 of 100432
     - 0 of 127917
   * - total power
     - 1193.8 uW
     - 1633.5 uW
   * - combinational power
     - 534.7 uW
     - 665.4 uW
   * - glitch share of the combinational power
     - 65.6 %
     - 69.1 %

The clock-to-``p`` delays agree with the routed timing at typical (1.13 to 1.54 ns). In the lock
window every domain equals the RTL run. In transmit a ``div_clk`` edge fell within the added delay
of a payload handshake at 273.8 us, the handshake took one cycle more, and the modulator's
integrators never met the RTL run's again. ``locked``, ``tx_valid`` and the strobes held through
the window, so the run is the same mode with a different modulator sequence. The run therefore
fails unless the ``ref_clk`` and ``pre_clk`` domains equal the RTL run in both windows, the delays
took, no net is unknown and the mode held, and it prints the ``div_clk`` domain's differences. The
glitch share carried into the whole IP's figure is the larger of the two windows', 69.1 % here,
read from build/flow/power/glitch/glitch.txt, so every flow run measures its own netlist. The SDF reader reported six errors,
all on the header's voltage and temperature and the two antenna diodes, which have no timing.

The whole IP's power is made by the loop bench at tt (``loop.ip_power_mw``): the transistor loop's
supply power in lock (``power_mw``) plus the routed ``lo_ctrl`` in the larger of its two windows,
with the combinational part scaled by 1 plus the glitch share. The bench prints the parts beside it
(``logic_lock_mw``, ``logic_tx_mw``, ``logic_mw`` and ``glitch_share``) and
stops before its runs when a report is missing or fails its checks. The logic then counts
1.355 + 0.691 x 0.394 = 1.627 mW in transmit, against 0.977 + 0.691 x 0.323 = 1.200 mW in lock.
With the loop's 2.535 mW the whole IP takes 4.162 mW at tt, over the 4 mW of ip_power (``signoff
sim`` of the loop bench at tt on commit a187c36, schematic and routed logic). Without the glitch
share it would take 3.890 mW.

Power changes
~~~~~~~~~~~~~

The figures above are those of a3798e1. The logic has since been cut to the budgets of 0.75 mW in
lock and 1.0 mW in transmit that ``lo_dsm`` allows as it is, with its sequence unchanged:

- the tree is built from clkbuf_1 and 2 under a clkbuf_1 root, and only from ``ref_clk``,
  ``div_clk`` and the clock gates' outputs (flow/lo_ctrl/pre_cts.tcl names them), so ``pre_clk``
  ahead of its gates has no buffer;
- the sequencer's state, persistence and output registers, the lock detector's window, the
  ``tail`` register and the handshake's control flops take their clock only when they can change,
  so in lock they are still;
- the ``pre_clk`` side has no reset synchroniser, which leaves the enable synchroniser and one
  gate on the free ``pre_clk``, and the ``ref_clk`` and ``div_clk`` reset synchronisers stop once
  they have released their domain;
- ``lo_preemph`` clocks its datapath only in its 13 busy cycles of 20, its difference in its
  window, and ``x_last`` and ``y`` at a sample and at the last digit, and its output adder and the
  difference's adder see their operands only in the cycle that uses them;
- ``lo_tx`` clocks its phase and bit history once a sample and its table register at its load,
  and ``run_last`` takes the transmit clock;
- the placement density is 0.70 rather than 0.55.

.. list-table:: Routed ``lo_ctrl`` at the typical Liberty, zero-delay replay, uW (``make flow`` on
   c451f03, and the routed netlist of a3798e1 replayed by the same replay, routed logic)
   :header-rows: 1
   :widths: 30 15 15 15 15

   * - Group or block
     - Lock, a3798e1
     - Lock
     - Transmit, a3798e1
     - Transmit
   * - total
     - 977.3
     - 744.2
     - 1355.2
     - 961.2
   * - sequential
     - 387.6
     - 288.9
     - 583.9
     - 396.6
   * - combinational
     - 322.9
     - 337.6
     - 393.5
     - 400.7
   * - clock
     - 266.9
     - 117.7
     - 377.8
     - 163.9
   * - dsm
     - 537.7
     - 551.4
     - 532.1
     - 547.8
   * - clock tree
     - 254.5
     - 100.3
     - 364.1
     - 139.4
   * - tx, with lo_preemph
     - 2.1
     - 0.8
     - 271.5
     - 176.3
   * - top level
     - 60.4
     - 34.6
     - 63.0
     - 38.1
   * - sequencer
     - 50.0
     - 1.7
     - 50.0
     - 1.7
   * - lock_detect
     - 34.6
     - 20.0
     - 34.7
     - 20.1
   * - freq_counter
     - 25.5
     - 25.4
     - 25.5
     - 25.4
   * - other blocks and ports
     - 12.5
     - 10.0
     - 14.3
     - 12.4

The lock figure sits 5.8 uW under its budget, so a change to any free-running part of the logic
must be measured again. The modulator is now three quarters of the lock figure, and the rest of
the tree is mostly the wires and sink pins of ``div_clk``. The smaller tree is slower, so
``div_clk`` to ``p`` and ``s`` is 2.38 to 2.65 ns at typical and 4.63 to 5.18 ns at slow (latest),
against 1.28 to 1.54 and 2.43 to 2.97 ns before, still far inside the counter's window.

``make glitch`` on the same routed netlist reads glitch shares of 76.9 % in lock and 76.3 % in
transmit (1009.3 and 1274.1 uW with delays), with ``div_clk`` to ``p`` at 2.24 to 2.52 ns in the
run. The transmit window again leaves the RTL's modulator sequence at 273.8 us, as on a3798e1, and
every other domain of both windows equals the RTL run, so the share carried is 0.769. The SDF reader's 14 errors are the header's two and the six antenna diodes. By the loop
bench's rule the logic counts 0.961 + 0.769 x 0.401 = 1.269 mW in transmit, against the 1.627 mW
above. With the detector's lower tap the loop keeps tail code 7 at tt and takes 2.460 mW, and the
loop bench reads ip_power at 3.729 mW, 0.271 mW under the 4 mW limit (clean-clone CI run of
e5d8e43 on six cores, schematic and routed logic). ip_power_stretch stays missed, because the loop
alone takes 98 % of its 2.5 mW.

Fractional spur
---------------

The model bench estimates the fractional spur with a sampled loop, one step a reference cycle,
driven by ``lo_dsm``'s ratios on each of the ten channels (65536 cycles after 4096 of warm-up).
Each cycle the pump puts into the filter the charge that a measured curve gives at the delay of
fb's edge after ref's. The model bench measures that curve on the PFD and pump at vmid and code
16, with fb held at 15 offsets from -7 to +7 ns for two cycles each and the second cycle read. The
modulator moves fb by up to 4.9 ns either way, so the curve covers its span, and the pump's DC
currents continue it beyond. At tt the slope runs from 19.8 uA at 7 ns to 19.2 uA near zero on
both sides.

The up and down sides of the curve are then scaled so that their charge slopes within 0.5 ns of
zero differ by the design budget of 10 %, once with up stronger and once with down stronger, and
the reset pulse, where both legs conduct, carries the change as well. The pfdcp bench reads the
same two slopes in every mismatch sample at the five control voltages of its phase runs, and the
row pump_updown_mismatch holds the largest magnitude (``pfdcp.updown_mismatch_pct``) to the
budget. The budget is set once, as PUMP_MISMATCH_PCT in dacite_lo/noise.py.

The spur search takes a flattop spectrum of the output phase from 3 kHz up and prints its largest
bin as ``frac_spur_dbc``. The floor around that bin is the level that the tallest bin of noise
alone would reach there: the median power of the 512 bins around it, outside its main lobe, over
ln 2, times ln n + 0.58 for the n = 132 independent bins among them (7.4 dB above the mean noise of
a bin). When the largest bin lies within 6 dB of that floor, the bench prints "fractional spur
below the noise floor", and ``frac_spur_dbc`` is then the largest noise bin, an upper bound of any
line that the run holds.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - Figure
     - tt
     - fast
     - Source
   * - Worst up/down slope mismatch of 8 samples
     - 7.91 %
     - not run
     - pfdcp bench, schematic
   * - Fractional spur at 10 % mismatch
     - -43.0 dBc
     - -44.0 dBc
     - model bench
   * - Its offset, channel and side
     - 120.6 kHz, channel 7, up stronger
     - 120.6 kHz, channel 7, up stronger
     - model bench
   * - Noise floor there
     - -52.2 dBc
     - -53.5 dBc
     - model bench

The spur comes from ``signoff sim`` of the model bench at tt and at fast on commit 8512b90, and
the mismatch from ``signoff sim`` of the pfdcp bench at tt with its samples on the same deck and
post. The samples at slow and fast were not run. Both spurs are lines, 9.2 and 9.5 dB above their
floors, and miss the stretch row, so it stays open. The attempts are in the failure notes.

Transmit datapath
-----------------

We transmit GFSK (BT 0.5, modulation index 0.5, 200 kb/s) through ``lo_dsm`` alone, with no
analog path added. ``lo_tx`` (rtl/lo_tx.sv) takes ``tx_data`` at every ``tx_strobe``, one
ref_clk cycle in 160, and every 20 cycles (1.6 MS/s) reads a table indexed by the last three bits
and the sample's phase within the bit. The table holds the Gaussian pulse sum at the centre of
each sample, scaled so that three equal bits give exactly +1638 or -1638 LSB of the 20-bit
fraction (49.988 kHz). It reads each bit one bit period after taking it, and it gives 0 until
three bits have been taken. ``lo_preemph`` then raises the high frequencies that the loop loses,
and lo_ctrl adds the result to the channel's fraction through the payload handshake.

Counting the cycle in which ``tx_strobe`` is asserted as 0, the table value of the new bit's first
sample (``shaped``) appears in cycle 2, and ``offset`` takes its new value in cycle 16, where
``sample`` is asserted. Later samples follow every 20 cycles.

The pre-emphasis is::

    y = x + (1 - z^-1) (r1 / (1 - p1 z^-1) + r2 / (1 - p2 z^-1)) x

in two real first-order sections. The difference comes first, so a constant input drives the
sections with zero. Each state's decay product is truncated toward zero, so the states then shrink
to exactly zero, and no rounding can hold a limit cycle or an offset. The DC gain is exactly 1
whatever the coefficients. The output is rounded and saturated to 13 bits, and the state carries 10
fractional bits and 16 integer bits, which covers any 13-bit input.

The arithmetic is serial. At each sample ``lo_preemph`` takes x and its difference from the last
input, and over the next 13 cycles it reads the state and the difference as radix-4 Booth digits,
one digit a cycle and the low digit first. The decay and the output sum each have an accumulator
sized to the coefficients (17 and 18 bits for the present ones), and the decay's low bits shift
into the state register as the state's own digits leave it. The truncation toward zero enters as a
carry into the new state's LSB, once the decay's bits below it are known. The rounding
adds the bit just below the output's LSB. A section whose output weight is zero is not built.

The new y appears 13 cycles after the sample and is held until the next one. Samples must
therefore be at least 14 cycles apart, and a sample that comes sooner is ignored. ``clear`` and
reset set y and the state to zero at once. ``lo_tx`` raises ``sample`` 14 cycles after its table
value changes, in the cycle that ``offset`` changes.

The serial datapath gives the same sequence of y as the former single-cycle one, 13 cycles later.
``make preemph-bench`` keeps the former datapath as its reference (tests/tx/lo_preemph_reference.sv)
and compares the two in every cycle on random input and on a PN9 through ``lo_tx``. The random input
holds uniform values, full-scale square waves and steps, small noise on a level, long decays and
full-scale extremes, with clears at random, mostly while the products are being formed. Some blocks
space the samples by anything from 14 to 40 cycles. ``lo_tx``'s own ``offset`` is checked against
the reference in each cycle where its ``sample`` is asserted.

.. list-table::
   :header-rows: 1

   * - ``make preemph-bench``
     - Count
   * - Samples compared
     - 207,618
   * - Cycles compared
     - 4,537,560
   * - Saturated outputs among them
     - 53,412
   * - Clears while the products were being formed
     - 486
   * - ``lo_tx`` samples compared
     - 8,104
   * - Mismatches
     - 0

The coefficients are fitted by rtl/lo_tx_fit.py to the inverse of the trimmed loop at tt, that is
the closed loop of ``dacite_lo.loopmodel`` at the model bench's lock point times the hold of each
sample. The error is weighted by the spectrum of the GFSK pulse through the receive filter, and a
pure delay is left free because the receiver removes it. A flat fit cannot follow the loop's
zero-pole doublet and its fall at 300 kHz together, so the weighting matters. Both poles are kept
at or above zero, because a negative pole would raise the images near 800 kHz.

.. list-table::
   :header-rows: 1

   * - Fit figure (model bench run of 2ecbe86 at tt)
     - Value
   * - Pole p1
     - 37.1 kHz
   * - Second section
     - unused (p2 = 0)
   * - Gain at 300 kHz
     - +6.1 dB
   * - Weighted error with and without pre-emphasis
     - 0.44 % and 25.0 %

The kept tail code at tt moved from 7 to 8 after this fit, with the larger amplitude detector. The
loop stayed within the tolerance below, so the fit was not repeated. With the detector's tap at
0.036 vdd the vco and loop benches keep code 7 at tt again (Amplitude detector matching).

The loop's figures sit in rtl/lo_tx_loop.txt, which the script writes from a model bench run's
command.log. tests/test_lo_tx_fit.py fails when the coefficients or the table in the RTL differ
from the script's output on that file, so a change of tank, pump or filter must refit them::

    python3 rtl/lo_tx_fit.py --from-log RUN/spec/model/tt/command.log --source "COMMIT (signoff sim of the model bench at tt, schematic)"

The printed P1, P2, Q1, Q2 and C0 then go into rtl/lo_preemph.sv and the table into the case of
rtl/lo_tx.sv.

At tt the model bench also compares the trimmed loop it measured with rtl/lo_tx_loop.txt. It prints
each of the fit's inputs on its own line with its difference in % of the fitted value, and the
largest difference as ``preemph_loop_error_pct``, which the project row ``preemph_loop`` holds to
5 %. A missing or unreadable loop file prints no figure, so the row fails. A change of tank, pump
or filter that moves any input by more than 5 % therefore fails sign-off at tt until the fit is
repeated.

The tolerance comes from the fit's sensitivity to loop gain. The review of the transmit plan gives
the FSK error with the fit held and the loop's gain scaled (Design review, row 55).

.. list-table::
   :header-rows: 1

   * - Loop gain, relative to the fitted loop
     - 1.0
     - 0.85
     - 0.80
     - 0.75
   * - FSK error
     - 0.69 %
     - 2.16 %
     - 3.05 %
     - 4.13 %

That is about 0.1 point of FSK error for each percent of gain near the fitted loop, so an input
5 % off costs at most about half a point. The slow corner has 1.6 points left to the 5 % limit
(3.39 % on channel 7 in the clean-clone CI run of 19ca738), and tt stays under the 2 % stretch. We
apply the same tolerance to every input. Each moves the loop's gain, its zero or a pole by about its
own proportion, though only the gain's effect on the FSK error was measured.

The check on the present design, from ``signoff sim`` of the model bench at tt on 3c0c5ba
(schematic, real-number loop), is below. The varactor's capacitance is the worst input, and the
fit was not repeated.

.. list-table::
   :header-rows: 1

   * - Input
     - Measured
     - Fitted (2ecbe86)
     - Difference
   * - ``icp_ua``
     - 16.9084
     - 16.9084
     - 0.000 %
   * - ``kvco_mhz_v``
     - 12.8729
     - 12.9097
     - 0.285 %
   * - ``n_div``
     - 12.6047
     - 12.6047
     - 0.000 %
   * - ``r1_kohm``
     - 45.381
     - 45.381
     - 0.000 %
   * - ``c1_pf``
     - 102.054
     - 102.054
     - 0.000 %
   * - ``c2_pf``
     - 6.34879
     - 6.34879
     - 0.000 %
   * - ``cvar_pf``
     - 2.04654
     - 2.05383
     - 0.355 %
   * - ``rvar_kohm``
     - 13.7056
     - 13.7084
     - 0.020 %

The same run reads an FSK error of 1.06 % at worst (channel 9, 0.42 to 1.06 % over the ten
channels) and 12.1 % without pre-emphasis.

Note that the offset reaches 3475 LSB once, at the first sample after ``run`` rises, where the
table steps from 0 to a full deviation and the pre-emphasis gives that step its high-frequency
gain of 2.12. Within the PN9 it stays within +-1638 LSB, because the emphasis is near 0 dB below
100 kHz where the GFSK power lies.

FSK error and bandwidth
~~~~~~~~~~~~~~~~~~~~~~~

The model bench runs ``lo_loop_model +mode=tx`` on each of the ten channels. Each run makes a cold
start, waits until the frequency has held within 10 kHz for 50 us, writes CTRL with ``tx_en``
(0x000B), and sends 32 lead-in bits (the end of the pattern), the 511-bit PN9 (x^9 + x^5 + 1,
seeded with ones) and 8 more bits. The bench changes ``tx_data`` 1 ns after each strobe's edge and
fails if ``tx_valid`` or lock falls, or if the divider's phase error passes half a reference period.

``dacite_lo.fsk`` reads the FSK error as a receiver would. The frequency comes from the oscillator
phase at every reference edge and passes a Gaussian filter of BT 0.5. The delay and offset that fit
best are removed, and the error is taken at the centre of each PN9 bit against ideal GFSK through the
same filter, as rms % of 49.988 kHz. The figure without pre-emphasis applies the channel's linear
loop to the same run's ``shaped`` values. The 20 dB bandwidth is read from the spectrum of the
phase over the PN9, averaged over 512 us Hann segments (about 2.9 kHz of resolution bandwidth).
The run folder keeps each channel's bits, ``lo_tx`` samples and a table of the received frequency
with and without pre-emphasis (tx/tx_CHANNEL.txt), which ``dacite_lo.plots`` draws.

The measurement's known answers (tests/test_fsk.py) are these.

.. list-table::
   :header-rows: 1

   * - Case
     - FSK error
   * - Ideal GFSK
     - 0.006 %
   * - Table and hold, no loop
     - 0.25 %
   * - ``lo_dsm`` alone against its own input, no loop
     - 0.03 %
   * - Deviation doubled, or its sign swapped
     - above 50 %

Ideal GFSK reads a 20 dB bandwidth of 236 kHz.

The model bench of the clean-clone CI run of 19ca738, pinned to two cores (schematic, real-number
loop), gives these figures, each the worst of the ten channels. The tt figures of that run are the
ones of its logic with the serial pre-emphasis and the larger amplitude detector (tail code 8 at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - FSK error (``fsk_error_pct``), channel
     - 1.06 %, 9
     - 3.39 %, 7
     - 2.40 %, 9
     - 5 %, stretch 2 %
   * - Without pre-emphasis (``fsk_error_nopre_pct``)
     - 12.1 %
     - 10.7 %
     - 13.4 %
     - none
   * - 20 dB bandwidth (``tx_bandwidth_khz``), channel
     - 232.3 kHz, 9
     - 231.4 kHz, 0
     - 237.3 kHz, 7
     - 300 kHz

The stretch row is missed at slow and fast, because the pre-emphasis is fitted to the tt loop and
the corners move the filter's zero (see the failure notes). The ten transmit runs take 52 to 68
CPU-seconds a corner.

Transmit step
-------------

At tt the settling run also carries a step of the transmit fraction. Its unstepped run goes on
after the stepped run ends, and at the next divider edge where a sample falls (edge 519 at tt) the
fraction offset steps by 1638 LSB (49.988 kHz) through ``lo_preemph``. The offset enters the
co-simulated divider (tests/dsm/lo_divider_tx_cosim.sv) on 13 bench sources that switch half a
reference cycle before that edge. The real-number model runs the same step in its step mode, with
``+fstep_lsb`` and ``+fstep_us``, on the same channel (5), band and pump code, and
build/dsm/lo_dsm_tx_sequence gives the ratio sequence of both.

The harness tests/dsm/lo_dsm_tx.sv takes a sample every 20 ``div_clk`` edges from reset, which in
lock is the 1.6 MS/s of ``lo_tx``. We count the samples on ``div_clk`` rather than ``ref_clk``
because then the settling run, the model and the sequence program give exactly one ratio sequence,
whatever the order of the reference and divider edges. The model's step mode repeats the harness's
sample counter, and every divider period of both runs is checked against that sequence.

Both runs are read as the oscillator's mean frequency over 20 whole divider periods, a window
starting at every divider edge, with 0 before the step and 1 for the step. The settling run
integrates the Verilog-A oscillator's ``fout`` to its phase and reads it at fb's edges. The model
counts the modulator's ratios between its divider edges, which the step run logs to the
femtosecond. A run is refused when its windows before the step average more than 0.1 of the step
from 0, or its last 64 windows more than 0.1 from 1. ``loop.tx_step_error_pct`` is the largest
difference between the two responses from 40 cycles before the step to the end of the run. Both
runs carry the same ratio sequence, so most of the modulator's noise (about 8 % of the step from
one window to the next) cancels.

The model runs first, and the settling run goes on after the step for 1.25 times the model's
settling time (within 5 % over 16 windows) and 100 cycles more.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - tt
     - Source
   * - tx_step_error_pct
     - 7.35 %
     - loop bench against the model
   * - Model's settling after the step
     - 4.80 us
     - model
   * - Extra span of the unstepped run
     - 9.13 us (292 cycles)
     - settling run
   * - Newton iterations, unstepped and stepped run
     - 330,809 and 205,398
     - settling run
   * - Wall time, unstepped and stepped run
     - 967 and 784 s
     - settling run

The figures come from ``signoff sim`` of the loop bench at tt on commit 6aea514 (transistor PFD,
pump and filter, Verilog-A oscillator and co-simulated divider fitted at the corner, schematic),
on a shared and loaded machine. The step costs the unstepped run 61 % more iterations. In an
earlier run of the same bench, with the model's edges read from its trace, the two runs took 854
and 522 s, so the step adds about 5 CPU-minutes. The settling stage waits for the longer of its
two runs, so the step adds as much to the tt loop bench's wall time. The bench's other figures
equal those of the clean-clone CI run of 9539193 (settle_us 10.11, model_error_pct 2.49,
correction_mv 54.84). The model's response overshoots by about 4 % from 2 to 6 us, since
``lo_preemph``'s coefficients come from a fit to the plan's loop rather than the trimmed tt loop,
and that tail sets most of the extra span.

Run settings
------------

Each bench run's step, tolerance and length is set by the accuracy that its row needs, so that the
whole of CI fits a small machine. For every setting that changed we ran the old and the new deck
once at one corner (schematic, prescaler extracted where the bench holds it). The table gives how
far each row figure moved against its margin. Runs were made with ``signoff sim`` on a shared
machine, with the corner named.

.. list-table::
   :header-rows: 1
   :widths: 10 28 22 26 14

   * - Bench
     - Setting, old to new
     - Figure, old to new
     - Margin to the limit after
     - Corner
   * - loop
     - Band and code from a formula to the model's cold start
     - icp_code 15 to 17, settle_us 9.70 to 8.70, model_error_pct 3.60 to 2.49
     - 11.3 us, 17.5 %
     - tt
   * - loop
     - Band search, oscillator fit and divider fit of its own to measure_params' fits
     - divider_delay_ns 2.175 to 2.176
     - no row
     - tt
   * - loop
     - Settling runs at reltol 1e-3 to 3e-3
     - settle_us and model_error_pct unchanged in the fourth digit, vctrl within 0.21 mV, fb
       edges within 20 ps
     - 11.3 us, 17.5 %
     - tt
   * - loop
     - Ten-cycle runs at reltol 1e-3, 25 ps and 11 cycles to 3e-3, 50 ps and 10 cycles
     - correction_mv 65.3 to 70.2, power_mw 3.027 to 3.032, phase error 6.61 to 6.54 ns against
       bounds of 7.57 and 7.25 ns
     - 69.2 mV, 0.97 mW, periods_checked at its limit of 10
     - tt
   * - model
     - Staircase plateaus 300/220/40 ns to 200/160/30 ns, end-band runs 200 to 150 ns, tank AC
       521 to 131 points, vwin sweep 2 to 5 mV, pump sweeps 5 to 10 mV, pump code slots 200 to
       120 ns, PFD reset step 50 to 100 ps
     - bandwidth 230.5 to 231.9 kHz, cold start 140.8 to 140.0 us, margin 59.92 to 59.91 deg,
       fractional spur -70.7 to -70.0 dBc
     - 28 kHz, 60 us, 9.9 deg, 20 dB
     - tt
   * - model
     - Push runs 250 ns read over 80 ns to 170 ns over 40 ns
     - phase noise at 1 MHz -119.67 to -119.65 dBc/Hz, jitter 3.154 to 3.174 ps
     - 11.6 dB, 6.8 ps
     - tt
   * - pfdcp
     - Phase runs of 10 to 14 cycles at 0.5 ns, reset at each point, to four cycles at 2 ns
       moved by alter
     - phase_error_ps, worst of 2 samples, 172.30 to 172.56
     - 27.4 ps
     - slow
   * - pfdcp
     - Code sweep at reltol 1e-4 to 1e-3
     - code_error_pct 0.400 to 0.354
     - 2.65 %
     - slow
   * - pfdcp
     - Ripple run held through 1 GOhm to 1 MOhm at the lock level, 8 to 6 cycles, oscillator runs
       120 ns to 40 ns
     - ref_spur_dbc -122.9 to -127.2 (at fast transistors, 85 C and 1.71 V, -86.3 to -115.1)
     - 87 dB
     - slow
   * - vco
     - Band runs at 43 ps and 120 ns to 100 ps and 80 ns with trap's lag taken out in the post,
       window sweeps of 167 to 55 points
     - f_low_mhz 395.13 to 395.49, f_high_mhz 457.06 to 457.51, overlap 122.8 to 122.7 %
     - 4.5 MHz, 50.5 MHz, 98 points
     - fast
   * - vco
     - The same
     - f_high_mhz 410.76 to 411.06, overlap 91.2 to 91.0 %, amplitude 297.0 to 297.2 mV
     - 4.1 MHz, 66 points, 97 mV
     - slow
   * - divider
     - 43 ps steps at xtrtol 3 to 60 ps at xtrtol 7, and a 330 ns run holding every ratio
     - count_errors 0 to 0, f_max_ok_mhz 460 to 460
     - none for a count, 0 MHz above 460
     - slow, fast and tt

The divider bench at 100 ps miscounted at fast and -20 C, and the ten-cycle runs at ``xtrtol=3``
broke the PFD in the settling run, so neither is used (doc/failures.rst).
