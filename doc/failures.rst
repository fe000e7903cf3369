Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix that was taken.
The figures in these notes come from scratch runs of the schematic at the corner named, made
outside CI while the block was designed, unless a make target is named.

Modulator and co-simulation
---------------------------

lo_dsm never reset in d_cosim
   The first divider period counted 45 cycles (N = 0). Verilator is two-state, so an rst_n that is
   low from time zero has no falling edge and the asynchronous reset never fires. Every deck now
   starts rst_n high and pulls it low at 1 ns.

Two co-simulated libraries in one deck ran the same model
   The second d_cosim library gave the first one's P and S. Every vlnggen library defines the same
   symbols and d_cosim opens them with global binding. The build re-links each library with a
   version script that exports only its setup entry.

ngspice crashed with two d_cosim instances
   ngspice warned "Duplicate value 1 in cm_irreversible()" and then crashed. Each instance now has
   its own ``irreversible`` value.

A missing co-simulation library passed silently
   ngspice reports "d_cosim failed to load simulation binary" and still exits 0. The run wrapper
   now treats that message as a failed run.

Behavioural loop
----------------

Event-driven alternation at the operating point
   The first behavioural loop stopped at time zero with "Too many analog/event-driven solution
   alternations". The fitted oscillator started at sin(0), exactly on the bridge threshold. The
   oscillator now starts a quarter cycle in, at its positive peak.

Block swaps in the settling run
   The loop was first closed at tt with the Verilog-A oscillator, the d_cosim divider and an XSPICE
   PFD, a behavioural pump and an ideal filter, then the transistor PFD, the transistor pump with
   the bias cell and the transistor filter were swapped in one at a time. None of the swaps lost
   lock. ``make ladder`` repeats the sequence with the plan's oscillator gain, and its last run
   settled from the 3 ns step in 9.45, 9.64, 10.08 and 9.79 us for the four steps (model of the
   oscillator and divider, schematic for the rest). The whole transistor loop counted every
   divider period right once its runs completed.

The settling run started away from lock
   vctrl fell by 30 mV in the first microsecond and took several microseconds to come back. The
   reference started 40 ns in, at a fixed time unrelated to the first divider edge, and the
   modulator's first periods after reset add their own phase error. A short probe run now finds
   the first divider edge, the reference is aligned to it, and the step comes at 6 us.

Whole transistor loop stalled on trap at a reference edge
   The ten-cycle run stopped with "Timestep too small" at 79 ns, exactly on a reference edge, where
   a bridge event from the modulator also fell. A charge tolerance of 1e-15 C removes the stall
   and keeps trap integration.

Operating point of the whole loop failed at fast
   At the fast corner the ten-cycle run's operating point failed in gmin and source stepping, and
   the transient operating point that ngspice tried next never finished, so the bench ran out of
   time. Dynamic TSPC nodes between two off transistors have no DC path. A 1 TOhm shunt on every
   node (rshunt) gives them one and the operating point converges by source stepping. The shunt
   leaks 1 pA at 1 V, against the 20 uA of the pump.

The tank started with a large coil current
   Starting the ten-cycle run from an initial differential voltage on outp and outn gave a swing
   of 5 V. The operating point holds that voltage across the coil, so the run starts with a coil
   current of V/R. The tank now starts balanced, and a 220 ps bench current pulse charges it to
   its running amplitude.

Oscillator
----------

Coil loss
   With a series loss of 40.5 Ohm the tank had a Q of 1 and did not oscillate. That value is the
   coil's reactance. Q 10 at 403 MHz needs 4.05 Ohm.

Standard-threshold core starved its tail
   The stacked cross-coupled pairs took 1.55 to 1.71 V, which left the tail in triode at 0.34 to
   0.75 mA. The core now uses low-threshold devices, made wide.

Start-up margin at slow
   The small-signal loop gain at the lowest-Q band was only 1.28 at slow. Wider core devices and
   16 um bank switches raised it to 1.5.

Standard pfet varactor did not tune monotonically
   Its C-V step sat at or below 0.9 V with the drains at or below vdd, and with the well tied to
   the drains it went into accumulation. The varactor now uses the low-threshold pfet with its
   well at vdd and its drains at vvar plus and minus 0.2 V.

Helper subcircuits in leaf files
   signoff left a second copy of a helper subcircuit in the deck and ngspice stopped with "Too few
   parameters for subcircuit type vco". Every leaf file now holds one flat subcircuit.

Frequency drift in short runs
   The tank common mode falls about 70 mV as the swing builds, which pushed charge into the
   varactor drains through 20 kOhm and gave about 1 MHz of drift in a 120 ns run. The drain
   resistors are now 11 kOhm on a 25 uA ladder, and each fit run lasts 150 ns and is read over its
   last 40 ns.

Ladder taps off by 23 mV
   Short res_high_po resistors carry about 1 kOhm of head resistance, so vvar sourced 3.9 uA and
   the low tap sat 23 mV low. The resistor lengths were corrected for the heads.

Divider
-------

Counter outputs dipped at each clock edge
   With minimum devices, counter bits that stay high dipped by 0.47 V at slow and 0.56 V at fast
   on each pre_out edge, because the TSPC output stage briefly pulls down while its precharged
   node is still high. A stronger evaluation stage and longer output devices cut the dip to
   0.35 V. No count was wrong before or after.

First divider period after power-up
   At slow with 500 ps clock edges the first period counted 8 instead of 12. The divider has no
   reset and its first edge came during power-up. Every later period is right from any of the 16
   counter states, so the benches skip the first period.

Calibration and control logic
-----------------------------

The pump code was 0 for one cycle with the loop closed
   The real-number loop's assertion fired at 121.071 us. ``icp`` was registered one cycle after
   the forces were released. ``band`` and ``icp`` are now registered inside ``lo_sequencer`` from
   the next state, so the pump comes on at the same edge as the forces go.

vctrl floated between the calibration steps
   It floated for one cycle from SEARCH to TRIM and for up to 35 cycles while the trim divided.
   The search and trim now start from the next state, a start wins over a cancel, and
   ``force_hi`` is held until the division is done. ``lo_ctrl_tb`` checks every cycle that vctrl
   is either forced or pumped.

A dead oscillator gave band 1
   With equal distances, or both counts 0, the search kept the last trial band. A tie now goes to
   the faster band, so a dead oscillator ends on band 0.

Icarus 13 rejected enum ternaries
   It asked for an explicit cast. The affected selects are written as if and else.

Real-number loop model
----------------------

Oscillator edges landed on whole nanoseconds
   Verilator 5.046 truncates ``$realtime`` to the time unit inside an expression. Every model
   reads it into a real variable first.

The runs never stopped
   A variable declared with an initial value inside an ``always`` block is static, so the stop
   time was computed once. It is now declared and then assigned.

The divider stalled at the start
   In a two-state simulator a reset that starts low has no edge, so the divider and ``lo_dsm``
   were never reset and P read 0. ``rst_n`` starts high and falls after 0.5 ps, and the divider
   model counts down in 4 bits as the counter does, so P = 0 would give 16.

Cold start never counted as settled
   The oscillator phase read at reference edges moved in half cycles, 0.25 MHz of error over the
   2 us averaging window. The phase since the last oscillator edge is now added.

The parameter reader rejected good numbers
   ``$sscanf`` with ``%g%s`` did not return the expected count on a bare number. A marker is
   appended after the token and checked.

A hand-picked phase bound failed on the channel hop
   The logic bench first bounded the phase error while locked at 10 ns. The 0 to 9 hop peaked at
   10.66 ns with no cycle slip, past the PFD's linear range of 5 ns. The bound is now half a
   reference period, which is a cycle slip, as the model bench uses.

Noise budget
------------

Impulse sensitivity over its CPU budget
   32 kicks at 200 steps a cycle took 172 CPU-s at slow. 20 kicks, 8 cycles apart, at 100 steps a
   cycle after 150 ns of settling take 42 s.

Kick phases biased by frequency drift
   The start-up frequency drifts about 130 kHz over 150 ns, and local line fits turned that into
   an offset on every kick. One global fit of a smooth drift plus one step a kick removes it.

The ISF's DC term from kicks was too low
   Kicks gave 0.080, while a constant 20 uA into outp, each sign, gave 0.122. The varactor drains
   and the tank common mode settle over tens of ns, which short kicks do not see. The DC term,
   which sets the flicker contribution, comes from the two constant-current runs.

The modulator spectrum leaked
   The count's spectrum rises as f^4, beyond the window's sidelobes. The sequence is integrated
   twice more before the estimate and the integrators are divided out, which matches the closed
   form within 0.2 dB from 10 kHz up.

The coil shorted the held tank nodes in .noise
   The coil is left out of the .noise run and its loss is added from its model.
