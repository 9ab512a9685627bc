Bench times
===========

Each bench was run once at tt with ``signoff sim signoff/clockphase.toml BENCH --corner tt
--samples 0`` on the 8-core development machine, with the five benches started together. ngspice
runs on one thread, so the CPU time of one run is its time on a free core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Runs in this call
     - CPU time
     - CPU time of one run
   * - phases
     - 230 ns at 40 MHz, 118 ns at 80 MHz
     - 5 (two duties, two duties at 80 MHz, the power run)
     - 106 s
     - about 21 s
   * - function
     - 1.71 us
     - 1
     - 174 s
     - 174 s
   * - ron
     - 185 ns
     - 1
     - 21 s
     - 21 s
   * - flip
     - 13 steps of 24 ns
     - 1
     - 15 s
     - 15 s
   * - powerdown
     - 5.96 us
     - 1
     - 284 s
     - 284 s

A whole ``signoff run`` makes 121 phases runs (four at each corner, the power run at tt and 100
mismatch samples at ff_cold), 5 function runs, 5 powerdown runs, one ron run and 100 flip samples.
That is about 105 minutes of CPU time. The plan's hand estimate for these runs was 10 to 20 minutes of
wall time on 8 cores.

The whole of ``.ci/run`` on a clean clone of commit 48ed016 took 1016 s (17 minutes) of wall time on
the same machine, of which the sign-off run took 1001 s. The runs of all benches share the 8 cores, so
the longest single run, a powerdown run at a slow corner, sets a floor of about 5 minutes.
