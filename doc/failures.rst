Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix that was taken.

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
