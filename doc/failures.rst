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

The transmit step read on fb's crossings was lost in noise
   The first reading of the 50 kHz step counted the modulator's ratios over 20 divider periods
   between fb's crossings. A behavioural settling run with the plan's loop read it within about
   100 % of the step from one window to the next, against about 8 % in the model. Most fb
   crossings sat at one phase of the oscillator, but some came up to 0.06 of a cycle (150 ps)
   late, because they are interpolated between the solver's points, and over 625 ns that is about
   100 kHz. The settling run now integrates fout to the oscillator's phase, reads it at the fb
   edges, and checks every period against the modulator's ratio.

The model's frequency step was read to 10 ps
   The first comparison of the 50 kHz step at tt read 14.9 %, and the model's windows jumped by
   steps of about 4 % of the step while the settling run's stayed within about 3 % of each other
   once settled. The model's trace prints each divider edge to six digits, 10 ps at 16 us. The
   step run now writes its divider edges to the femtosecond in a file of its own, and the same
   model run against the same settling run read 7.4 %.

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

Band runs at 100 ps read 0.5 % low
   To halve the vco bench's time its runs step at 100 ps, where trap reads the tank about 0.5 %
   slow. A first correction read a synthetic trap tone 4e-5 low, because the partial steps at
   each end of a period were counted as whole steps. The post now counts each step by the share
   of it that lies between the crossings, and agrees with 43 ps runs within 15 to 45 kHz on band 7
   at tt. The deck's own pick of the channel 5 band read raw periods and chose band 6 where the
   post found band 7 nearer, so the deck undoes the lag too.

Drift of the band runs was not one exponential
   Extrapolating three spans of each band run to its settled frequency failed at band 2 at vmid
   (tt), whose drift did not follow a single time constant. The 80 ns band runs are read as they
   are, and the runs that set a row (band 0 at the high threshold and the two tap runs) last
   200 ns.

Too few periods for the band pick at the lowest bands
   Eight periods from 60 ns did not fit in an 80 ns run at the lowest bands at fast, and the run
   was voided. The pick uses four periods from 60 ns, which end by 75 ns down to 345 MHz.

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

Longer steps miscounted in the divider bench
   At 200 ps with ``xtrtol=7`` the divider miscounted 12 of 18 periods at slow, and at 100 ps it
   miscounted at fast and -20 C, where 43 ps counts every period. The steps were too long at the
   prescaler's edges. The bench runs at 60 ps, and its time is then Newton iterations at every
   step (4.5 to 5.8 a point), which neither trtol, gear nor reltol reduced.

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

An override during SEARCH handed a partial count to the trim
   The frequency counter's cancel was held low through both SEARCH and TRIM, so a direct step
   from SEARCH to TRIM, which an override now takes, passed the search's count in progress to the
   trim as its vlo count (code 16 and cal_fail in lo_ctrl_tb). The count is also cancelled when
   TRIM starts.

Icarus refused an enum from a ternary
   ``state_next = band_override ? TRIM : SEARCH`` needed an explicit cast in Icarus, which
   Verilator accepted. It is written as if and else.

The band step kept the first band's code
   A persisting vhigh or vlow stepped the band once and kept the pump code trimmed on the first
   band. In the logic bench's clipped channel 9 case, on the curved oscillator, that was code 21
   against 15 on the band the loop ends on, 1.4 times the loop gain. A step now goes to TRIM on the
   new band, with C1 precharged to vmid, and closes again through CLOSE and the hold-off. A trim of
   1024 cycles at each voltage after the earliest step (133 us) relocked only at 238 us, so the
   trim after a step counts 256 cycles and divides a quarter of K. Its code can be one off a full
   trim (16 against 15.03 in that case, about 7 % of the loop gain). The case now locks at 189 us,
   and a step from lock (the drift case) relocks 52 us after the band change.

The clipped channel 9 case locked after 200 us
   TAIL, between BIAS and SEARCH, delays every cold start by its ramp, 13 us with the plan's
   amplitude and threshold. The clipped channel 9 case, which steps a band after the first closing,
   then set ``locked`` 201.4 us after enable against the logic bench's 200 us, while it was within
   10 kHz at 185.4 us (logic bench on the plan parameters). BIAS now lasts 4 us instead of 8 us,
   because C1's precharge and vctrl's force go on through TAIL and SEARCH and the V/R loop settles
   within 3 us. The case locks at 197.6 us (within 10 kHz at 181.6 us), and the bench keeps its
   200 us for ``locked`` (logic bench at commit ab59b5a).

A band at the target set cal_fail
   With the larger amplitude detector the tt ramp kept tail code 8, and the model bench's cold start
   on channel 8 then locked on band 6 with cal_fail set, so its transmit run was refused. Band 6
   sits within a count of that channel's target at vmid. The search read it above the target from
   band 4 and below it again as the neighbour of band 7, and a pair that does not bracket the target
   was counted as a failed search. The search now fails such a pair only when the nearer band is
   more than 2 counts (about 0.5 MHz) from the target, and the lo_band_search unit testbench reads a
   band at the target on both sides (signoff sim of the model bench at tt on the merged transmit and
   detector work, and a rerun of that cold start).

Icarus refused lo_tx's Gaussian table
   With ``lo_tx`` inside ``lo_ctrl`` the reset test stopped at "sorry: unpacked array parameters
   are not supported yet", and Icarus 13 takes no packed array parameter either. The table is now
   read through a case function, which Icarus and Verilator both read.

A constant one read 1636 LSB
   The first ``lo_ctrl_tb`` check of a constant one read the fraction 40 us after tx_en and found
   1636 LSB against 1638. The offset starts only after three bits of history (15 us), and the
   pre-emphasis's step response closes its last few LSB slowly. The unit testbench and the logic
   bench now read it from 60 us on, where both find 1638 (``lo_ctrl_tb`` and the logic bench's
   tx_one case).

Gated registers kept zero after reset
   With the idle blocks behind clock gates, ``lo_ctrl_tb`` read 0000 from BAND, ICP and TAIL after
   reset and failed 5 of its 76 checks. Verilator starts rst_n low with no falling edge, so a
   register clears only at a clock edge inside reset, and the gates held those edges back. Every
   ``ref_clk`` and ``div_clk`` gate is now enabled while its reset is asserted.

Logic layout
------------

The first flow run took 27 CPU-minutes
   At 45 % utilization and a placement density of 0.65, OpenROAD's pin access ran twice (in global
   and in detailed routing, about 7 CPU-minutes) and detailed routing started from 1229
   violations. Detailed routing now reuses the global route's access points (``-no_pin_access``,
   the same violation sequence on the same global route) and the core runs at 35 %, which starts
   detailed routing from 887 violations. The flow takes 10 minutes and 17 CPU-minutes on two cores.
   ``pin_access -min_access_points 1`` stopped with DRT-0085.

The flow lost its stage SDC under a parallel check
   With the flow run beside the tests under ``make -j2 check``, the flow's own make inherited the
   job server and stopped after the floorplan with "No rule to make target 2_1_floorplan.sdc",
   because each stage writes its SDC beside its database as a side effect. The flow's make is now
   called with ``-j1``.

The asynchronous inputs were left unconstrained
   A ``set_max_delay -from`` on ``vlow``, ``vhigh`` and ``rst_n`` without an input delay left their
   paths without a launching clock, and check_setup listed the first synchroniser flops. The
   inputs now get a zero input delay against ``ref_clk`` and then the bound with
   ``-ignore_clock_latency``.

The modulator's integrator missed setup before repair
   After the clock tree the path from the channel payload through the 26-bit adders into the first
   integrator missed setup at slow by 0.33 ns, and by 1.48 ns after global routing. The flow's
   repair after the tree, with the SDC read again with propagated clocks, closed it (1.24 ns of
   routed slack at slow). The worst routed path is now the frequency counter's upper count.

Met3 pins against the power grid at the right edge
   With the tail ramp's logic the die grew from 293 to 301.3 um and the core ended 1.4 um from the
   right edge. Detailed routing then stopped improving at 14 met3 spacing violations, each between
   a right-edge pin (``tail[2]``, ``vhigh``, ``reg_rdata[0]`` and others) and VDD
   (5_route_drc.rpt of a six-iteration route). The core margin is now 2 um.

The route stopped on an antenna diode with no pin access
   With the amplitude monitor and the clock gate, detailed routing reached 0 violations and the
   antenna check after it found one violation and inserted a diode. The pass after the repair
   warned "Pin ANTENNA_1/DIODE not covered by guide" and stopped with DRT-0218 on net _0051_,
   because ``-no_pin_access`` left the new diode without access points. Detailed routing now finds
   its own pin access, before the first pass and again after the repair, which cost 5.9 and 6.4
   CPU-minutes in the ``make flow`` run of this change (5_2_route.log, one core).

The logic took 2.26 mW in lock
   The routed ``lo_ctrl`` read 2262 uW at typical in lock (clock tree 976, flops 696, combinational
   590 uW) against the plan's 0.15 mW, and 2597 uW (1159, 821 and 617 uW) once ``lo_tx`` was in
   (``make flow`` at commit 4b6d7a0). The calibration blocks, the register file, ``lo_tx`` and
   the payload registers took every ``ref_clk`` edge although they held in lock, the tree was
   built from clkbuf_16 with dummy loads, and the delay buffers that balanced the ``pre_clk`` gate
   ran at 194 MHz. Those blocks now take their clock through the kit's clock gate, and the tree is
   built from clkbuf_2, 4 and 8 with no dummy loads and no latency balancing. The routed
   ``lo_ctrl`` now takes 1241 uW (clock tree 267, flops 395, combinational 580 uW, ``make flow``
   and ``signoff sim`` of the flow bench on the RTL of this change), which is still over the plan.

The flow took 20 to 49 minutes
   With detailed routing finding its own pin access, pin access ran once in global routing and
   again before the first detailed pass. Detailed routing again reuses the stored access points
   (``-no_pin_access``), and flow/lo_ctrl/pre_detail_route.tcl drops the option from any pass that
   would meet a connected pin with none, such as a diode from the repair after the first pass. In
   the run of this change the diode that global routing inserted had its access points, detailed
   routing ended with no violation and the antenna check after it found none, so no second pass
   ran. That run shared its two cores with a second flow run and took 35.4 minutes, so the time on
   two free cores is not measured yet.

The logic's power estimate was neither lock nor transmit
   The typical timing session set the toggle densities of a locked RTL run on the routed nets that
   kept an RTL name (700 of 2914) and let OpenSTA propagate the rest, capped at one toggle a
   cycle. It read 1.243 mW on the routed netlist of a3798e1, against 0.977 mW in lock and 1.355 mW
   in transmit from a zero-delay replay of the same netlist (``make flow``). The estimate is
   replaced by the replay, in which every net but the supplies carries its own activity (Design
   notes, Logic power).

read_vcd annotated only the ports
   OpenSTA's read_vcd, given Icarus's dump of the whole netlist with the cells' scopes, annotated
   74 of 15829 pins, the port bits alone, and the power fell back on propagated activity. It looks
   for pins only among the variables of the named scope, and the cell ports sit one scope below.
   The replay now dumps the netlist's own nets, a reader of ours turns them into toggle rates and
   duties, and flow/lo_ctrl/power.tcl sets them on every pin of each net. The dump per window fell
   from 18.7 to 7.2 MB.

The replay differed from the RTL before the first divider edge
   The first replay found ``p`` at 6 in the netlist and 0 in the RTL run at 119.4 ns, just after
   ``rst_n`` was released and before ``div_clk`` had risen. In the two-state RTL run the
   ``div_clk`` reset synchroniser starts at 0 and never falls, so the asynchronous reset of
   ``lo_dsm``'s outputs never acts until the first ``div_clk`` edge, while the four-state netlist
   resets them at once. This is the simulator's initial value and not the design's, so the
   comparison now starts once each of the three clocks has risen after the release. It then found
   no difference in 8123 ``ref_clk``, 8334 ``div_clk`` and 50216 ``pre_clk`` compares up to 254 us.

The SDF replay ran at zero delay without a word
   OpenSTA's SDF carried each delay as (min::max) with no typical value, which Icarus reads by
   default, and the replay with it measured 0 ps from ``div_clk`` to ``p``. Escaped names such as
   ``dsm\.integrator1\[0\]...`` also failed in the reader (10636 interconnect entries and 3530 null
   handles), because it splits a name at every dot. The SDF is now written with all three values,
   the netlist and the SDF get plain names for Icarus and the activity takes the original names
   back, and the run fails unless ``p`` moves after ``div_clk`` (1.186 to 1.464 ns).

The transmit window left the RTL's modulator sequence with delays
   With the typical SDF the ``div_clk`` domain differed from the RTL run from 273.8 us on, in
   1915 of 21213 compares. A ``div_clk`` edge fell within the added delay of a payload handshake,
   which then took a cycle more, and the integrators never met again. The lock window matched in
   every domain. The glitch share is taken from both windows, the larger of the two, and the
   replay for power stays zero delay.

The whole IP took 4.16 mW at tt
   The loop bench at tt read 4.162 mW for the whole IP against the 4 mW of ip_power: 2.535 mW in
   the transistor loop and 1.627 mW of routed logic in transmit, of which 0.272 mW is the 69 %
   glitch share of the combinational power (``signoff sim`` of the loop bench at tt on commit
   a187c36). ``lo_dsm`` (0.54 mW), the clock tree (0.36 mW in transmit) and ``lo_tx`` with
   ``lo_preemph`` (0.27 mW in transmit) take most of the logic's power. Open: the row stands
   until the logic is cut.

Logic power
-----------

The logic was over its power budget
   The routed ``lo_ctrl`` of a3798e1 took 977.3 uW in lock and 1355.2 uW in transmit (zero-delay
   replay in ``make flow``) against budgets of 0.75 and 1.0 mW, which leave ``lo_dsm`` as it is.
   Apart from the modulator most of it was clock. The tree had clkbuf_8 roots and leaves
   (254.5 uW in lock), the free part of ``pre_clk`` had three clkbuf_8 for five sinks at 194 MHz,
   the sequencer's 38 registers and the lock detector's window took every ``ref_clk`` edge in lock,
   and every register of ``lo_preemph`` took every edge while transmitting, though it is busy 13
   cycles of 20. We tried three designs. The second met both budgets with 0.5 uW to spare in lock,
   and the third, which is kept, with 5.8 uW.

   .. list-table:: Routed ``lo_ctrl`` at the typical Liberty, zero-delay replay, uW
      :header-rows: 1
      :widths: 12 30 38 10 10

      * - Design
        - Run
        - Change
        - Lock
        - Transmit
      * - a3798e1
        - ``make flow``
        - none
        - 977.3
        - 1355.2
      * - 1
        - ``make flow`` on 0797024, its routed netlist replayed by the replay of f8e8f04 in a
          scratch copy with the RTL of 0797024
        - clock gates on the banks of ``lo_preemph``, the table of ``lo_tx``, the sequencer's
          registers, the lock window, the ``tail`` register and the ``pre_clk`` reset synchroniser;
          a tree of clkbuf_1, 2 and 4 under a clkbuf_2 root, with none on ``pre_clk`` ahead of its
          gates
        - 762.0
        - 999.6
      * - 2
        - ``make flow`` on f8e8f04 (the RTL of 1b0be85)
        - design 1 with gates on the handshake and on ``lo_tx``'s phase and bit history, operand
          isolation in ``lo_preemph``, the ``pre_clk`` side released without a synchroniser, a
          tree of clkbuf_1 and 2 under a clkbuf_1 root, and a placement density of 0.70
        - 749.6
        - 962.0
      * - 3
        - ``make flow`` on c451f03
        - design 2 with the ``ref_clk`` and ``div_clk`` reset synchronisers stopped once released,
          and ``lo_tx``'s ``run_last`` on the transmit clock
        - 744.2
        - 961.2

   The first design missed the lock budget by 12 uW. Its clock tree still took 118.1 uW in lock,
   most of it in the wires and sink pins of the ``div_clk`` tree, and the counter's enable
   synchroniser and gate on the free ``pre_clk`` 25.4 uW. The second design took the tree to
   102.7 uW and the top level's own flops and gates from 44.8 to 39.6 uW. The modulator rose from
   537.9 to 548.6 uW in the new placement with the same RTL, so the denser placement gave less
   than its share of the tree. The second design, with the sequencer's next values renamed, read
   749.5 and 962.0 uW again in ``make flow`` on ffb2b13, and the third took the top level's flops
   to 34.6 uW. Every design routes with no violation and keeps positive slack at slow and fast, and
   every replayed output equals the RTL run at each clock edge.

   The tree settings were first tried by clock tree synthesis alone on the placed database of
   a3798e1 (scratch OpenROAD runs, with the former activity estimate). Cluster size and diameter
   changed no tree, and below clkbuf_2 the leaves' size hardly mattered, because the wires and
   sink pins carry most of the tree's power. Naming the roots (``-clk_nets``) was the only way
   found to keep a tree off ``pre_clk`` ahead of its gates.

   With the third design and its glitch share (76.9 % in lock, ``make glitch`` on c451f03) the loop
   bench's rule gives 0.961 + 0.769 x 0.401 = 1.269 mW of logic in transmit and about 3.80 mW for
   the whole IP with the loop's 2.535 mW. That is arithmetic on the reports, and the loop bench was
   not run on it. The glitch share rose from 69.1 % on a3798e1, and we have not traced why.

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

Shorter kick runs moved the jitter at fast
   At 50 steps a cycle the kicked impulse sensitivity read its rms 13 % above a 200-step run at
   tt, and the budget at fast moved from 4.03 to 4.82 ps. The flicker term takes the ISF's
   harmonics against each device's noise, and at fast the ISF's DC term is near zero, so their
   error shows. The kicks stay at 100 steps a cycle (4.01 ps at 200).

Push runs at 25 steps a cycle
   The DC term of the impulse sensitivity read 22 % high at tt, because trap's error does not
   cancel between the two runs at that step. The push runs stay at 50 steps a cycle and were only
   shortened (250 to 170 ns, read over 40 ns).

Flicker on the common-mode current
   Taking flicker from the mean of the two tank currents dropped the commutated part of the
   tail's flicker and moved the bias cell's term by about 1.3 dB. Flicker stays on the outp
   current with both sides correlated, and white noise is taken from the differential current.

A one-point band map
   Calibrating the small-signal band table to the running oscillator at one band only, to save
   the end-band runs, was off by up to 5.8 MHz at slow, about a band step. The three-point map
   stays.

The pump's charge curve wiggled at the default tolerance
   The model bench's charge run at ngspice's default tolerance read the slope between offsets
   0.25 ns apart anywhere from 17.6 to 20.1 uA at tt, because each cycle's charge moved by about
   0.4 fC. Spur runs on that curve gave -55.7 dBc with the up and down slopes matched. At a
   tolerance of 1e-4 the slopes run smoothly from 19.8 uA at 7 ns to 19.2 uA near zero, and the
   deck keeps that tolerance.

The fractional spur missed its stretch row with the pump's mismatch
   The pfdcp bench's 8 mismatch samples at tt put the up and down charge slopes up to 7.9 % apart
   (sample 5), so the spur run takes a budget of 10 %, and there the worst spur is a line of -43.0
   dBc at tt and -44.0 dBc at fast, at 120.6 kHz on channel 7, against -50 dBc (model bench, runs
   named in the design notes). The reference mirrors of four units (xn1 and xp1 in spice/cp.sp) were
   taken to set most of that mismatch, since the output legs have sixteen units at code 16, but
   attempt 2 showed the output cascodes to weigh as much. The line falls as 20 dB a decade of
   mismatch and meets the row at about 4.4 %.

   - Attempt 1, a constant bleed out of vctrl that locks fb 6 ns late, so that the modulator's steps
     (4.9 ns at most) only lengthen and shorten up pulses. In the spur run at tt with the 10 %
     budget the worst bin fell to -76.5 dBc, below the noise floor (model estimate on the measured
     charge curve, not simulated in the pump). It was not kept, because the static phase error would
     then read about 6 ns against its 200 ps row.
   - Attempt 2, every mirror unit four times the area at the same W/L (nmos 1/4 um, pmos 2/2 um) in
     the references and the legs alike, so that they still match. The worst of the 8 samples at tt
     rose to 9.24 % (sample 5 again), and to 12.3 % at tt and -20 C (signoff sim of the pfdcp bench
     at tt with its samples, schematic). It was not kept. Re-running sample 5's deck in ngspice with
     the mismatch of every other device scaled away (mult raised) showed that the output cascodes
     (xpco4 and xnco4) gave about as much of its 6.1 % at vmid as all the mirror units together (1.8
     and 1.9 points), with 0.3 from the replicas, 0.2 from the steering pairs and 1.0 from outside
     the pump. The nmos legs sit at 0.21 V, at the edge of saturation for their 0.2 V overdrive, so
     a cascode's threshold moves its leg's current. The same knee doubled the spread of the nominal
     mismatch over the control window (2.5 % at vlo to -1.5 % at vhi).
   - Attempt 3, attempt 2 with sixteen-unit references for the pmos side (xn1 and xp1 at 20 uA,
     their replicas at bit 4's size) and every cascode four times the area at the same W/L (1.68/0.6
     um for 5 uA). At tt the worst sample fell to 3.36 % (sample 7), with the code error at 1.20 %,
     the static phase error at 85.4 ps and the reference spur at -111.1 dBc. At tt and -20 C the
     samples reach 11.43 % (sample 7), above the 10 % budget, likely because the legs' knee is
     nearer at cold. The former pump was not run cold at tt. The pump takes 76.5 uW against 50.4 uW
     in attempt 2, which keeps the former currents (pfdcp bench at tt). The model bench at tt with
     the 10 % budget gives -42.5 dBc, 201.3 kHz of bandwidth, 60.1 degrees of phase margin, a cold
     start of 139.1 us and -112.4 dBc/Hz at 200 kHz (pump term -115.6). It was not kept. With its
     samples at slow the static phase error at -20 C reached 266.1 ps (sample 7, three of eight
     above the 200 ps of static_phase_error_cold), and the up/down mismatch at slow and -20 C
     reached 17.3 % (signoff sim of the pfdcp bench at slow with its samples, commit 76e0dd8). The
     former pump reads 155.9 ps there (clean-clone CI run of a76c274).

   Without mismatch the pfdcp bench reads for attempt 3 a code error of 1.64 % at slow and 0.24 % at
   fast, reference spurs of -115.8 and -111.3 dBc, and an up/down mismatch of 1.97 % at slow but
   4.99 % at fast, where the knee alone moves the slopes apart (signoff sim with --samples 0). The
   samples at fast reach 6.32 % and those at slow 3.79 % at 85 C. The pump of spice/cp.sp is the
   former one, with the 10 % budget and -43.0 dBc at tt. The row pump_updown_mismatch reads the
   samples at the corners' own temperatures only, so it does not see the cold spread. The route left
   open is more drain headroom for the legs (vcn and vcp set further from the rails, at the cost of
   control range), after which the budget can follow the samples at every temperature.

Oscillator with the bias cell
-----------------------------

The model's oscillator fit failed at fast with the tail trimmed
   In the clean-clone CI run of 86f6a36 the model and loop benches stopped at fast with "the fitted
   oscillator gain is not positive over the whole grid". At tail code 3 the staircase flattens at
   its lowest point, 12 mV below vwin_low, where the varactor saturates, and the quartic through the
   five points turns there by -7 kHz/V. The table is now held flat where the quartic turns outside
   the vwin window and must still rise across the window. Both benches then met every row at fast
   (signoff sim of the model and loop benches at fast, commit 9539193, and the CI run of 9539193).

The tail starved at slow
   With the bias cell in place of the bench's ideal 50 uA, the ten-unit tail sink gave 0.69 mA at
   slow and the lowest-Q band settled at only 213 mV. The V/R reference runs 17 % low at slow. The
   sink now has 12 units, so the tail carries 0.81, 0.98 and 1.20 mA at slow, tt and fast.

vvar could not hold against the tank's common-mode step
   After the kick vvar dipped 47 mV and the frequency was still 0.45 MHz from its steady value at
   150 ns (slow, band 0), drifting for over 400 ns. vvar is a tap of a 360 kOhm ladder and cannot
   take the charge that the common-mode step pushes through the coupling capacitors. Adding 10 pF
   to each tap only slowed the recovery. The varactor's offset ladder now carries 100 uA, which
   brings the error at 150 ns to 0.13 MHz and costs 0.18 mW at tt (100 uA from the operating
   point). This is the likely cause
   of most of the 0.75 MHz lock-point offset that the first loop showed.

The oscillator gain read 3 % low
   The vctrl step at 200 ns came while the kick's drift still ran, so kvco read 12.97 against
   13.39 MHz/V at slow. The step now comes at 250 ns.

Oscillator readings for the model settle slowly
   After the kick the varactor's bias network settles with a time constant of about 80 ns, so a
   reading at 150 ns is about 250 kHz off. The model bench reads its first plateau at 300 ns and
   its vctrl steps after 220 ns each. The loop bench's fits keep their 150 ns runs, which carry
   this error.

The vco bench's window sweep fell back to gmin stepping
   About two thirds of the 601 points of the DC sweep of vctrl needed gmin stepping, 87 s at tt.
   Raising itl2, KLU, rshunt, gmin, the absolute tolerances and gear integration did not help, and
   the cause is not found. The sweep now runs at 10 mV steps and then at 2 mV over 44 mV around
   each coarse crossing, on the old grid, so the thresholds do not move.

``continue`` in a nested block dropped a band's points
   Inside nested ``if`` blocks in a ``foreach``, ngspice's ``continue`` also skipped band 15's
   remaining points. A flag variable replaces it.

Values of one DC sweep were lost at the next
   A ``$&`` vector of one DC plot can't be read once the next ``dc`` has started, so the coarse
   sweep's crossings were gone when the fine sweeps were set up. They are passed on through
   ``set`` variables.

``bypass`` moved the oscillator
   ``.options bypass=1`` moved the oscillator frequency by -0.64 %, so it is not used.

The divider bench rejected a quarter of its time points
   XSPICE devices set trtol to 1, and 3,545 of 15,179 time points were rejected at tt. With
   ``xtrtol=3`` a run takes 87 s in place of 118 s. Every count is still right at every corner
   and temperature, and the clock-to-output delay moved later by 4 to 11 ps (0.430 against
   0.419 ns at fast).

Loop power above the 2.5 mW stretch row
   The loop took 3.03 mW at tt (oscillator core 1.96 mW, LO buffer 0.74 mW). Four attempts are
   recorded. The first three were committed and reverted, and the fourth meets the row. Each figure
   comes from ``signoff sim`` at the corner named, on the schematic.

   - Attempt 1, the tail sink cut from 12 to 10 units (about 0.83 mA at tt), because the slow
     corner's lowest-Q band held 297 mV against the 200 mV floor. At tt the core fell from 1.97 to
     1.67 mW, but at slow band 14's envelope at the low threshold was still decaying after 80 ns
     (226 then 224 mV), so the vco bench gave no frequency rows. The loop would have read about
     2.71 mW, from the block powers.
   - Attempt 2, a leaner LO buffer (second stage 2/0.8 um, output stage 10/3.5 um, first stage at
     minimum), because the taper's own capacitance is most of the buffer's 0.21 mW above the
     0.52 mW of its two 200 fF loads. The loop read 2.968 mW with every loop row met. The
     minimum first stage stopped switching rail to rail at 206 mV of tank swing at slow and -20 C.
   - Attempt 3, the tail referenced to a weak-inversion beta multiplier with 9 sink units, the
     buffer's taper at 2/0.8 and 10/4 um and the varactor's offset ladder at 50 uA. The beta
     multiplier runs about 2 % low at slow, where the V/R reference runs 17 % low, so the tail at tt
     fell from 0.95 to 0.75 mA. The loop read 2.494 mW at tt with every loop, vco and model row met.
     It was not kept, because it met the row by 0.2 % and moved three figures to thin or untested
     margins: the jitter at tt rose from 3.29 to 5.53 ps (model, with the bias term higher), band 0
     at fast reached 461.7 MHz above the divider bench's 460 MHz clock, and the amplitude at slow
     and -20 C fell to 206 mV against the divider's 200 mV drive floor. The trim's chord ratio also
     moved from 0.891 to 0.922.

   - Attempt 4, a tail trimmed at start-up (doc/design.rst, Oscillator tail trim). The tail is cut
     into 24 switched units, and lo_ctrl's TAIL state steps the code down until an amplitude
     detector on the tank reads low. At tt the ramp keeps code 7 and the loop reads 2.451 mW, with
     the oscillator core at 1.374 mW and every lock row met (``signoff sim`` of the loop bench at tt,
     commit 94b45bf). Slow keeps code 15 and runs as before. This attempt is kept.

   The two 200 fF loads alone take 0.52 mW at 403 MHz, so a rail-to-rail buffer cannot go much
   under 0.55 mW. With the V/R reference the tail at tt must carry at least 0.84 mA to hold the slow
   corner's lowest-Q band (about 0.70 mA there), which puts the loop near 2.6 mW without a trim.

Oscillator tail trim
--------------------

Splitting a ladder resistor moved the bias taps
   The vamp tap first split the vhi-to-vmid resistor at lengths that summed to the old one. Each
   res_high_po segment carries its own contact heads, so the ladder grew by one head and vmid fell
   from 0.846 to 0.843 V at tt. The two parts now sum to one head less than the old resistor, and the
   cell's operating point gives vmid at 0.846 V again.

The trimmed tail took band 0 above the divider's clock at fast
   At fast the ramp keeps code 3, and the smaller swing raises band 0 at the high window threshold
   from 457.5 to 461.7 MHz, above the 460 MHz at which the divider bench counts (vco bench at fast,
   commit 94b45bf). The loop never runs band 0 near the high threshold, and SEARCH visits it only
   at vmid (455.4 MHz), so the design was left as it is and the case is noted in the design notes.

The amplitude detector's offset was larger than a tail code
   The trip point spread with a sigma of 20.7 mV of differential peak at slow (20 samples, 279.5
   to 344.7 mV), against about 22 mV a code, so a die whose offset raised the threshold above the
   swing of code 15 would read amp_ok low there and set cal_fail. Every matched device was small
   (rectifier 2/0.5 um, pmos pair 6/0.5 um, mirror and sinks 1/4 um). The rectifier, replica,
   sinks, pair and mirror are now sized for matching (doc/design.rst, Amplitude detector).

A fast amplitude sweep read the detector's trip tens of mV low
   The first trip bench swept the swing at about 42 mV/us and read 273.0 mV at slow for the former
   sizes, where the tail ramp had read low at 333.7 mV and high at 356.0 mV. With the former sizes
   the comparator's output node swings rail to rail at about 3 V/us, and amp_ok rose 250 ns after
   a fixed 377 mV swing was applied, though the peak node then stood 27 mV above the replica. In a
   falling sweep amp_ok therefore falls late, at a lower swing. The gain stage's input device is
   now small, and the bench sweeps at about 12 mV/us. At slow the new sizes still read 5.3 mV
   lower at twice that rate, so the bench's trip stays a few mV low.

The larger detector kept one code more in the bench's ramp
   With the new sizes the vco bench's ramp kept code 8 at tt, where the former sizes kept 7
   (threshold bracket 322.2 to 351.9 mV against 292.0 to 322.6 mV), though the trip bench reads
   both near 280 mV at tt. Each ramp code starts the detector from rest and reads it at 399 ns,
   and the larger hold caps and comparator settle more slowly. At slow, code 13 (333.2 mV) read
   low at 399 ns and high from 562 ns on. Hold caps of 0.29 pF made it high from 532 ns, and a
   16 uA comparator tail from 409 ns (scratch runs of the ramp's fixture at slow). Neither reached
   399 ns, so neither was kept, and the bench's ramp stays pessimistic by up to one code.

The trip row missed its limit at fast
   Sample 3 of 8 read 320.4 mV at fast against the limit of 320 mV (``signoff sim`` of the ampdet
   bench at fast, 8 samples, 302.5 to 320.4 mV). The limit is set by code 15 at
   slow and -20 C, where the worst sample read 283.0 mV. The replica sat on a tap 0.04 vdd above
   vmid, so its level rose with the supply, and the detector's own bias rose with it. The bench's
   nominal read 310.3 mV at fast, 283.7 mV with fast transistors at -20 C and 1.71 V, and 273.8 mV
   at slow and -20 C (scratch runs of the ampdet bench without mismatch). Of the 36.5 mV between
   fast and slow at -20 C, 26.6 mV came from the supply and 9.9 mV from the transistors, and a
   sample 10 mV above the nominal then passed the limit.

   The vamp tap is now 0.036 vdd above vmid (xrca 12.05 um, and xrc longer by the same amount, so
   vlo, vmid, vhi and vvar stay within 1 uV at tt and no other block moves). Taps of 0.035 and
   0.036 read 284.5 and 289.8 mV nominal at fast (scratch runs). We kept 0.036, the smaller cut
   that clears the limit at fast by over three sigma, so the kept codes fall as little as
   possible. With it the worst of 8 samples reads 299.5 mV at fast, 290.7 mV at tt, 286.1 mV at
   slow and 264.9 mV at slow and -20 C (``signoff sim`` of the ampdet bench, commits 720883c and
   bbe0402). The vco bench keeps code 7 at tt in place of 8, 14 at slow and at slow and -20 C in
   place of 15, and 3 at fast as before, every amplitude and LO swing row stays met, and the loop
   at tt reads 2.460 mW against 2.535 mW (doc/design.rst, Amplitude detector matching).

The lower threshold fell past the end of the trip bench's sweep
   With the 0.036 tap two of 8 samples at slow and -20 C tripped at 7.15 and 7.20 us, inside the
   last microsecond of the 8 us run, where ``dacite_lo.ampdet_post`` refuses a fall, and the others
   read 251.6 to 264.9 mV (``signoff sim`` of the ampdet bench, commit 360ce04). The sweep now runs
   10 us and decays from 340 to 220 mV at the same rate, so a trip reads the same as before and the
   bench reaches about 230 mV.

The trip bench first took a gigabyte of memory
   ngspice kept every node of a 24 us run at 100 ps steps. The deck now saves only the tank, the
   supply and amp_ok, and runs at 200 ps, which read the same trip as 100 ps within 0.1 mV.

Oscillator tail bias
--------------------

A larger pump reference mirror changed the pump current
   To cut the pump's flicker, ``xn1`` was drawn as 2/8 um units in place of 0.5/2 um. The up
   current per unit rose from 1.03 to 1.87 uA at slow, because the narrow 0.5 um units of the
   legs carry far less current per W/L than a 2 um device, and the loop model then never settled.
   The pump was restored. A quieter pump reference must keep the legs' unit width, for example
   by stacking 0.5 um units in series.

Pump code proportion
--------------------

The pump current was not proportional to its code
   Code 31 read about 8 % low at tt, because one steering pair and one cascode a side carried the
   whole coded current. Their drops grow with the code, so the units' drain nodes moved (su from
   1.22 to 1.59 V and sd from 0.36 to 0.16 V between codes 1 and 31). The third attempt is in the
   design.

   - Attempt 1, a steering pair and cascodes for each code bit at the reference replica's
     density. Codes 4 to 31 came within 1.4 % at every corner without mismatch. The static phase
     error at slow rose from 61 to 142 ps, because an off bit's source nodes float while its
     switches still toggle, so it spills charge into vctrl every cycle. With 8 mismatch samples at
     slow it reached 240 ps, against 200.
   - Attempt 2, the same with each bit's cascode gates switched to the rail while the bit is off.
     The static phase error at slow came back to 64 ps and the code error to 0.56 %. At fast the
     pfdcp bench's operating point did not converge, and no mismatch sample was run.
   - Attempt 3, attempt 2 with four minimum clamps a bit that tie an off bit's source and
     output-side steering nodes (su, au to vdd and sd, ad to vss). Clamping su and sd alone was
     not enough: au and ad of an off bit still floated whenever up and dn were low, and the first
     operating point at fast needed source stepping. With all four, the pfdcp bench gives a code
     error of 0.90, 0.44 and 1.34 % at tt, slow and fast, and a static phase error of at most
     121, 141 and 101 ps over 8 mismatch samples (schematic, ``signoff sim`` runs of the pfdcp
     bench outside CI).

The per-bit pump moved the static phase error
   The lock offset at vmid moved from -19 to -53 ps at tt. Five steering pairs load up, upb, dn
   and dnb about three times as much as the one shared pair did, so upb rises about 32 ps late
   against dn at the end of a pulse. Denser pairs for bits 3 and 4 and minimum pairs for bits 0
   and 1 halved that skew, but read code 4 1.3 % high (2.36 % worst at tt), so that variant was
   dropped. The error stays within its 200 ps limit at every corner.

The static phase error missed its limit with slow transistors cold
   At the crossing of slow transistors with -20 C and 1.71 V (ss_cold, doc/crossings.rst) the
   worst of 8 mismatch samples was 249.2 ps against 200, with three samples over, and the lock
   offset at vmid was -129 ps without mismatch (-54 ps at slow). The pump's nmos cascode gates
   (gn) are passed from vcn by minimum pmos pass gates that see only about 1 V of gate drive. Each
   dn edge swings the cascode sources by about 0.3 V and kicks gn through their gate capacitance,
   and at ss and -20 C gn took over 1 ns to recover, so the down current was still 40 % low at the
   end of the reset pulse. The minimum pull-ups of the up drivers also left upb rising 64 ps after
   dn fell, which held the up switch on longer and moved the offset by about -20 ps.

   - Attempt 1, pass gates ten times wider (4.2 um), which recover gn within about 300 ps, and the
     up drivers' pull-ups as wide as their pull-downs. The worst of 8 samples became 140.5 ps at
     ss_cold, and 101.9, 172.3 and 67.0 ps at tt, slow and fast (121.0, 140.6 and 101.0 before),
     with the reference spur and the code error still met (``signoff sim`` runs of the pfdcp
     bench outside CI, schematic, and the clean-clone CI run of e4b3a3a for the three corners).
     Slow moved closer to its limit, so it is the corner to watch. The case is kept as the row
     static_phase_error_cold, the slow corner at -20 C with 8 samples.

The pfdcp bench lost its sample flag
   The deck read the mismatch flag after the first transient, when ngspice had already changed
   the current plot. The flag is now copied into a control variable right after the operating
   point.

Filter timing bench
-------------------

The taps were still moving before TRIM
   The first version measured the forcing error against the taps' levels before TRIM, which read a
   false 1.5 mV at slow. The error is now taken against each tap's settled level over the last
   microsecond of its own force.

Model bench
-----------

Bias and pump operating points took 0.6 s each
   Each operating point of the bias cell and pump went through gmin stepping. The pump codes are
   stepped in one transient instead of one operating point a code.

DC sweeps reran gmin stepping at every point
   With ``ngbehavior=hsa`` one sweep of vctrl took 83 s against 4 s. The blocks deck runs with a
   plain init file, and its operating points agree with the other mode to six digits at tt.

Trap integration rang in the pump current
   At 10 ns steps the measured pump current rang and the PFD deck stopped on a step too small. The
   blocks deck uses gear integration, and the PFD deck has 1 TOhm shunts on its dynamic nodes.

Loop bench
----------

The settling run cost 16.5 CPU-minutes
   The adc_bridge sampled a 403 MHz sine, which held the time step near 0.1 ns for 28 us. The
   oscillator edges now come from a d_osc driven by the Verilog-A model's frequency, the run starts
   in lock and steps after 1 us, and its span comes from the linear loop. A run now takes about
   5 CPU-minutes.

A looser time-step tolerance broke the PFD
   With ``xtrtol=7`` the PFD's dynamic node was left at 0.85 V after a reset in a tt settling run,
   DN stayed on for a whole reference cycle and the run never settled. The tolerance stays at its
   default, and a test keeps it there.

CI needed more than 150 CPU-minutes
   A 2-core machine must land CI within 120 minutes, so the whole run must stay under 150
   CPU-minutes (180 when the first three attempts were made) and under 30 minutes on 8 cores.
   Four attempts are recorded, and the goal is not met.

   - Attempt 1, the settling run started in lock with d_osc oscillator edges and a span from the
     linear loop. The loop bench went from 52 to about 30 CPU-minutes a corner, and CI took 261
     CPU-minutes and 46 minutes (clean clone of 18a76b4).
   - Attempt 2, the whole-loop runs at the default charge tolerance, a 4 ns maximum step in the
     settling runs and a three-point oscillator fit. Each saved CPU at tt on its own, but the
     per-bit pump (see Pump code proportion) raised the cost of a time point by about 1.8, so a
     loop bench run at fast still needed 32.5 CPU-minutes.
   - Attempt 3, the pfdcp bench's mismatch samples read only the charge against phase offset,
     the vco bench sweeps its window coarse then fine, and the divider bench runs at
     ``xtrtol=3``. CI took 229 CPU-minutes and 40 minutes (clean clone of 92158ca).

   What remains is mostly the whole-loop transistor runs (about 90 CPU-minutes over three
   corners), the 24 mismatch samples of the static phase error that the specification asks for
   (about 50), and the fault runs, which repeat the model bench at every corner. The row stands as
   ci_time in ``signoff/pending`` with its figure.

   The drawn prescaler added its own sign-off (about 4 minutes of wall time) and the row at slow
   and -20 C added 8 more mismatch samples. CI took 209 CPU-minutes and 40 minutes for e4b3a3a,
   and 277 CPU-minutes and 48 minutes for 7ed5101, in which every bench ran about a third slower
   than in the run before it with the same netlists.

   - Attempt 4, every run's step, tolerance and length set by its row's accuracy (doc/design.rst,
     Run settings): the loop bench's fits taken from the model's block measurement and its band
     and code from the model's cold start, settling runs at reltol 3e-3, ten-cycle runs of ten
     cycles at 50 ps and reltol 3e-3, mismatch samples of four cycles a point moved by ``alter``
     and stopped after their phase runs, vco band runs at 100 ps with trap's lag taken out, the
     divider bench at 60 ps, and shorter block and push runs in the model bench. CI took 195
     CPU-minutes and 40 minutes (clean clone of 0f84369).

   In that run the loop bench's ngspice runs took 22 to 27 CPU-minutes a corner, the 32 pfdcp
   samples about 33 and its three nominal runs 14, the divider bench 21, the vco and speed benches
   13 each, and the model bench with the pump fault's reruns about 24. Under CI's own load every
   run takes about 1.8 times its idle CPU (the tt settling pair took 916 CPU-seconds against about
   500 near idle), so the same work on an idle machine comes to roughly 110 CPU-minutes. What is
   left would need fewer runs rather than cheaper ones: a settling run with no unstepped twin, or
   fewer mismatch points per sample.

   The clean-clone CI run of a76c274, with the flow added beside the tests, took 142.3 CPU-minutes
   and 27.4 minutes (1643 s) on 8 cores, so the goal is met on that run and ci_time has left
   ``signoff/pending``. The benches' runs are those of attempt 4, with the same steps and
   tolerances. They took about two thirds of their CPU in the run of 0f84369 (the tt settling pair
   622 CPU-seconds against 916), so most of the change is the machine and its load, which we did
   not measure. The margin is 5 %, so a loaded machine can miss it again. The loop bench alone
   still misses its own 12 CPU-minute goal (loop_bench_time).

   The clean-clone CI run of 9539193, after the tail trim and the spur's pump curve were added,
   took 260.5 CPU-minutes and 62.3 minutes, so ci_time is back in ``signoff/pending``. A model and
   a loop bench run at fast ran beside it for about 25 minutes, so part of the rise is load. The
   rest is new work: the vco bench runs the tail ramp's detector at each code before its bands
   (481 to 978 s a corner against 181 to 208 s), the model and loop fit stages run the ramp too,
   and the model bench measures the pump's charge curve at reltol 1e-4. The vco and model benches
   took up to 16.3 and 16.8 minutes, so their time-outs were raised to 40 minutes, twice their
   longest run. Fewer ramp runs (a ramp that starts near the code of the corner's last run is not
   possible, because benches share no results) or a shorter detector run are the routes left.

The ten-cycle runs were held to short steps by their charge tolerance
   ``chgtol=1e-15`` had been set to clear a stall where a reference edge met a bridge event. It
   gave the runs 45 % more time points and three times the rejected steps of the default. The runs
   now use the default, and a run that stops on a time step too small is repeated once with the
   tight tolerance. A 40 ps maximum step in place of 25 ps took fewer points but rejected more,
   so its CPU time stayed within 2 % and the step stays at 25 ps.

The settling runs spent a fifth of their points at the maximum step
   Between edges the 1 ns limit set the step. At 4 ns the d_osc phase error is about 6 fs a step,
   and settle_us did not move at tt and moved by one reference cycle at slow.

The oscillator fit repeated the band search's run
   The fit ran five points, one of them the band search's own deck at vmid. It now reuses that
   run and adds one run 0.2 V either side in parallel, and a quadratic through the three reads
   kvco within 0.8 % of the five-point fit on the same schematic runs.

The per-bit pump costs the whole-loop runs
   The pump grew from 57 to 129 devices, and the settling circuit from 924 to 1318 equations.
   A settling run at slow costs about 1.8 times the CPU a time point.

The ten-cycle phase bound was too tight at tt
   The measured phase tracked the modulator's prediction within 0.1 ns, but the transistor
   oscillator starts about 1 MHz from the channel, which took the early run 60 ps past a bound of
   the offset plus the modulator's excursion. The bound now adds the drift that the measured start
   frequency implies, and the bench prints start_offset_khz.

Too few oscillator edges before the first divider edge at fast
   The first divider edge came at 15.4 ns, three oscillator edges after the start. The start
   frequency is now taken over every edge before that divider edge but the first.

The divider bench's clock timing included divbuf's start-up
   Timing the clock over the whole run read 459.9 MHz at a 460 MHz drive and failed the row. The
   clock is now timed over the checked periods only.

The settling run lost its Verilog-A model on a clean machine
   The first whole CI run of the model comparison failed every loop row with "Unknown model type
   lo_vco". The loop bench runs the model's block fits beside the settling run, and the fits
   pointed the process's environment at a plain ngspice init folder while they ran, so the
   settling run started without the init file that loads the compiled oscillator. The plain init
   folder is now passed to the fits' own ngspice runs only.

The forcing error read as a missing unit prefix
   The filter timing bench prints microvolts of error in mV when the filter is right, which signoff
   took for a figure without its prefix, and the C1 hold fault then could not show a change. The
   bench's row figure is declared as printed.

A looser time-step tolerance in the ten-cycle runs
   ``xtrtol=3`` saved a quarter of the ten-cycle runs' Newton iterations, but in the settling run
   at tt it moved vctrl by up to 79 mV and the fb edges by 0.66 ns, the same dynamic-node fault as
   ``xtrtol=7``. The loop decks keep the default tolerance.

The divider delay wrapped at one oscillator period
   The fit took each div_out edge's delay from the last oscillator crossing before it, so a
   delay longer than a period read short by a period (0.17 ns at slow against 2.18 ns at tt). The
   fit now follows each div_out edge back through pre_out and clk to the crossing that clocked it,
   and reads 2.65 ns at slow.

The pfdcp bench's mismatch samples cost 98 CPU-seconds each
   Every point of a sample was a reset of the deck, which parsed the netlist again, with its own
   operating point and 10 to 14 pump cycles at 0.5 ns. The deck now moves between points with
   ``alter``, takes the bias point from the first run, reads four cycles a point (one to warm up)
   at 2 ns, and a sample stops after its phase runs. A sample takes about 39 CPU-seconds. The
   new settings read the lock 2 to 4 ps later than a converged run, where the old ones were 1.5
   to 4 ps off. The bias point cannot be shared across codes, because a code change settles over
   more than 400 ns.

Transmit datapath
-----------------

The table of sample means read 0.49 % of FSK error
   The first table held the mean of the Gaussian pulse over each 625 ns sample. Held for the
   sample, that smooths the waveform twice, and through the receive filter the table alone read
   0.49 % against the expected 0.3 %. The table now holds the pulse at each
   sample's centre and reads 0.25 % (tests/test_fsk.py).

The first pre-emphasis fit put its second pole at -0.95
   With both poles free, the weighted fit to the plan's filter (21.25 uA, 12.8 MHz/V) gave 0.19 %
   with the second pole on its bound at z = -0.95, a peak near 800 kHz where the weight is small
   and the hold's images lie. Both poles are now held at or above zero, and the second section ends
   unused (weighted error 0.34 % on that loop and 0.44 % on the trimmed tt loop, from
   rtl/lo_tx_fit.py).

The FSK error misses its 2 % stretch row at slow and fast
   The model bench (``signoff sim signoff/dacite_lo.toml model`` at slow and fast on commit
   589f07e) reads 3.41 % at slow (channel 8) and 2.73 % at fast (channel 0) at worst, against
   1.11 % at tt. The other slow channels read 2.02 to 2.42 % and the other fast ones 1.87 to
   2.40 %. The pre-emphasis is fitted to the tt loop, and the corners' R1 and C1 move the zero of
   R1 C1 to 26.9 kHz at slow and 45.0 kHz at fast against 34.4 kHz, so the fitted pole at 37.1 kHz
   no longer cancels the doublet. Slow channel 8 also locks on band 0 at 0.652 V, where the
   oscillator gain is 11.7 MHz/V and the loop about 160 kHz wide against 205 kHz on band 1. The
   slow corner's linear loop alone gives the same figures (2.13 % on channel 4 and 3.46 % on
   channel 8), so the loss is in the fit and not in the model. The 5 % row is met at every corner.
   A scratch fit to four loops together (tt channel 4, slow channels 4 and 8, fast channel 0),
   run through the same linear chain, gives 0.45 %, 1.56 %, 3.34 % and 2.50 %, so no single
   fixed filter reaches 2 % on every channel. The spread of the trimmed loop gain between lock
   points sets the figure, and no fix is taken yet.

The single-cycle pre-emphasis grew lo_ctrl and its routing time
   ``lo_preemph`` first formed its three constant products, up to 46 bits wide, in the cycle of
   each sample. lo_ctrl synthesised to 5,565 cells in the flow (54,303 um^2, a die of 398 um), and
   ``make flow FLOW_CORES=2`` on commit ca325af took 19.4 minutes, of which global routing took 6.0
   and detailed routing 9.7. The products are now formed serially over 13 of the 20 cycles between
   samples, and y follows with the same values 13 cycles later (``make preemph-bench``). The same
   flow on the serial datapath gave 4,369 cells (42,782 um^2, a die of 354 um) and took 16.7
   minutes, 5.7 in global and 8.4 in detailed routing, with no routing violation and positive
   setup and hold slack at slow and fast. Both flows ran beside other jobs on the machine, so their
   times are only a rough comparison.

Prescaler layout
----------------

The drawn wiring exceeded every wire estimate of the schematic
   The extraction of the drawn prescaler (``signoff extract signoff/prescaler.toml prescaler``)
   gives 4.84 fF on clk against the 2 fF estimate, 5.20 fF on pre_out against 3 fF, 3.73 fF on q1
   against 1 fF, 4.10 fF on q2 and 2.83 fF on q1b against 0.5 fF, and 1.67 fF on m against
   0.5 fF, each the sum of the capacitance to the rails and the coupling to other nets. A single
   gate column already costs about 0.75 fF (mc, one gate pair and no track), and clk has four.
   q2 and pre_out run the length of the cell because the second flop and the output inverters sit
   at the far end from their loads. A first floorplan with three channels joined by metal3 risers
   was worse (clk 5.1 fF, q2 5.8 fF), and so were wider track spacing and a sixth track. The
   single-channel floorplan stays. The extracted divider still counts right at 460 MHz, with the
   clock to div_out delay at slow 1.01 ns against the bare schematic's 0.73 ns (divider bench,
   ``signoff sim signoff/dacite_lo.toml divider --corner slow``, with and without ``--schematic``).

A generated device went missing in batch mode
   LVS found 16 pfets against 17. With no display, Magic has no box until one is set, and the first
   device that gencell placed went astray. The script sets a box before it places anything.

The layout was drawn over the previous run's cell
   load read the prescaler.mag of the previous run and the new layout was painted on top of it,
   which shorted pre_out to vdd. This would also have hidden the layout fault, because the fault's
   copy carries build/. The script deletes the old cells before it loads.

Metal1 too close to the pfet gate contacts and diffusion
   Magic's full rules found 48 metal1 spacing errors at the via pads beside the pfet gate contacts
   and 18 where a bar's stub ran 0.09 um from the pfet diffusion. The pfet row was moved up and the
   bars were drawn at the height of the jogs.

The speed bench wrote every clock to one file
   ngspice read ``speed_$mhz.txt`` as the variable ``mhz.txt``, so the runs did not land in their
   own files. The deck builds the name with ``set name = speed_{$mhz}.txt``, and the post fails on
   a file missing from the sweep.

Corner crossings
----------------

The reference spur run drifted at fast transistors hot
   At the crossing of fast transistors with 85 C and 1.71 V the pfdcp bench read a reference spur
   of -85.6 dBc against about -118 dBc at the other crossings. The ripple run takes its operating
   point with vctrl held through 1 GOhm, and at ff and 85 C the leakage of about 0.6 nA puts vctrl
   at 1.41 V instead of the 0.80 V it should hold. The run then measures vctrl drifting by about
   1 mV a cycle at 1.4 V rather than the ripple at lock. The row is still met by 46 dB (-86.3 dBc
   after the pump change above). The run
   should start at the held level, and until it does this stands in signoff/pending
   (pfdcp_ripple_start).
