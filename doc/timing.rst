Bench times
===========

ngspice takes its largest time step (TMAX) from the print step unless the ``.tran`` line gives one,
so a print step of 10 ps also held every run to 10 ps steps. Each deck now sets its own TMAX through
``.param tmax``. The step was chosen against the finer reference at tt, ff_cold and ss_cold, so that
non-overlap moves by at most 5 ps and track error by at most 0.2 mV. Every comparison below was run
with ``signoff sim CONFIG BENCH --corner CORNER --samples 0 --at tmax=STEP -j 1`` on the schematic
netlists without wire loads, with the same deck on both sides, on the 8-core development machine
while other runs shared it. The CPU time is the user time of the whole call.

Step study
----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Reference, chosen step
     - Corner
     - Figure at reference step
     - Figure at chosen step
     - CPU time, reference and chosen
   * - phases (5 runs)
     - 10 ps, 20 ps
     - tt
     - 2.4417, 2.4637 ns, 88.5 ps
     - 2.4437, 2.4650 ns, 88.2 ps
     - 249 s, 142 s
   * -
     -
     - ff_cold
     - 1.9076, 1.9266 ns, 55.8 ps
     - 1.9099, 1.9288 ns, 55.4 ps
     - 246 s, 142 s
   * -
     -
     - ss_cold
     - 3.3931, 3.4064 ns, 106.6 ps
     - 3.3939, 3.4073 ns, 106.3 ps
     - 271 s, 142 s
   * - function
     - 10 ps, 20 ps
     - tt
     - 3.1196 mV, 2.2341 ns
     - 3.1185 mV, 2.2355 ns
     - 343 s, 180 s
   * -
     -
     - ff_cold
     - 2.3554 mV, 1.7633 ns
     - 2.3447 mV, 1.7664 ns
     - 324 s, 182 s
   * -
     -
     - ss_cold
     - 2.3197 mV, 3.0006 ns
     - 2.3073 mV, 3.0017 ns
     - 352 s, 188 s
   * - pulses
     - 10 ps, 20 ps
     - tt
     - 2.2371 ns
     - 2.2386 ns
     - 465 s, 233 s
   * -
     -
     - ff_cold
     - 1.7656 ns
     - 1.7675 ns
     - 255 s, 138 s
   * -
     -
     - ss_cold
     - 3.0055 ns
     - 3.0059 ns
     - 346 s, 171 s
   * - powerdown
     - 20 ps, 30 ps
     - tt
     - 2.2384 ns, 0.0092 %
     - 2.2403 ns, 0.0092 %
     - 568 s, 353 s
   * -
     -
     - ff_cold
     - 1.7675 ns, 0.0080 %
     - 1.7682 ns, 0.0080 %
     - 559 s, 336 s
   * -
     -
     - ss_cold
     - 3.0058 ns, 0.0071 %
     - 3.0075 ns, 0.0071 %
     - not recorded, 371 s
   * - powerup (6 runs)
     - 10 ps, 20 ps
     - tt
     - 2.2367 ns
     - 2.2386 ns
     - 398 s, 213 s
   * -
     -
     - ff_cold
     - 1.7655 ns
     - 1.7675 ns
     - 381 s, 220 s
   * -
     -
     - ss_cold
     - 3.0048 ns
     - 3.0057 ns
     - 397 s, 233 s

The phases figures are the least and largest non-overlap and the skew, at 45 % duty. The phases runs
were made before the estimated wire loads were dropped from the assembly, the others after, so the
two groups differ by about 0.2 ns. Coarser steps were tried first. With 30 ps the largest
non-overlap of phases moved by 5.2 ps at tt and 7.6 ps at ff_cold, with 50 ps by up to 17 ps, and
with 40 ps the powerdown bench moved by 8.7 ps at ff_cold. A tighter relative tolerance (1e-4) or
truncation tolerance (trtol of 1) at 50 ps left the non-overlap error at about 10 ps, so the step
itself sets it. The flip bench steps at 30 ps, at which its flip supplies agreed
with the 10 ps step within 0.1 mV at ss_cold and fs_cold.

KLU, which ngspice takes with ``.option klu``, ran an extracted phases run in 68 s of CPU time
against 83 s for the default solver, and its figures agreed within 0.01 ps.

Sampling decks
--------------

The sampling and sampling_dc decks run at a relative tolerance of 1e-4 with a 20 ps step, because
the default tolerance moves a held value by a few tenths of a millivolt and 1 ps of edge error moves a
sample of the 31/64 sine by about 0.2 mV. Each setting was made one step finer alone at tt, with
``signoff sim signoff/clockphase.toml BENCH --corner tt --samples 0 -j 1`` on the extracted netlist
of commit 580cab9 (``--at reltol=1e-5`` or ``--at tmax=10p``, and ``--at bins=31`` for the sine),
whose decks and circuit are those of commit 6702f13, and the waveforms were measured again by the
measurement of commit 6702f13. The CPU time is the user time of the whole call, with the three calls
of each deck running side by side.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - reltol 1e-4, 20 ps (chosen)
     - reltol 1e-5, 20 ps
     - reltol 1e-4, 10 ps
   * - sampling, 31/64
     - SFDR of the converter's samples
     - 41.936 dB
     - 41.910 dB
     - 41.913 dB
   * -
     - effective bits
     - 6.053
     - 6.051
     - 6.051
   * -
     - SFDR of the held samples
     - 41.900 dB
     - 41.876 dB
     - 41.877 dB
   * -
     - CPU time
     - 2.7 min
     - 3.5 min
     - 4.4 min
   * - sampling_dc
     - held value less vin at 0 V
     - -80.07 mV
     - -80.25 mV
     - -80.23 mV
   * -
     - residual from a line
     - 14.523 mV
     - 14.527 mV
     - 14.504 mV
   * -
     - feedthrough
     - 1.4323 %
     - 1.4323 %
     - 1.4323 %
   * -
     - CPU time
     - 1.4 min
     - 1.9 min
     - 2.4 min

Both finer settings agree with each other, and the chosen one moves the SFDR by 0.03 dB, the
residual by 0.02 mV and a single held value by 0.2 mV, a quarter of a 12-bit step at 3.3 V. That is
enough for the figures that the circuit reaches now. A residual near the 12-bit goal of 0.8 mV would
need the finer tolerance, at a third more CPU time.

Model delays
------------

The model's delays come from the block deck on the extracted top and from three passes of races on
the drawn generator alone, which the delays, loop and model benches all run. On commit d20f549, with
the circuit of commit 8a56fc6, ``signoff sim signoff/clockphase.toml delays --samples 0 -j 3`` took
1 min 40 s of wall time and 4.0 CPU minutes for the five corners, about 48 s a corner against the
11 s of a loop run in the CI run of commit a4fe757. The loop and model benches and the fault that
reruns loop_handover_max at five corners each carry the same extra time, about 9 CPU minutes in a
whole run.

Both decks step at 20 ps. At tt, with ``--at tmax=10e-12``, every delay moved by at most 3.5 ps, a
gate's fall time, and the least set pulses and the set gates' race delays by at most 1.1 ps.

``model/runts.py`` at the five corners, one Icarus run of 2491 pulses for each corner and kind,
took 47 s of CPU time.

Whole run
---------

The whole ``.ci/run`` on a clean clone of commit c1d1a7a, with every row on the extracted netlist,
took 23 min 18 s of wall time on the 8-core development machine and 159.1 CPU minutes (157.1 min
user, 2.0 min system), within the budget of 200; a 2-core machine needs about 80 minutes, within
CI's limit of 120 minutes. The run of commit 104196d before it took 25 min 41 s and 180.5 CPU
minutes. The clock pulse bench added 17.6 minutes of runs, its coarse sweep at
five corners, four 1 ps sweeps and the short sweep, and the model bench now takes its delays from
the extracted top, about 1.5 minutes more at each corner. The run of commit 104196d stopped on three items that were
then mended (doc/failures.rst): the coarse clock-pulse run at ss_cold, two planted faults that no
longer gave a figure or reached the model. The run of commit a4fe757, before the arbiter, took 16
min 56 s and 120.6 CPU minutes.

``make schematic`` on commit 16e2d06, with its extraction and 31 runs at ``-j 3``, ran beside other
benches, so its time was not taken. ``make sampling``, 15 runs at ``-j 6``, took about 9 minutes of wall
time on commit 6702f13.

``make clock-pulses`` on commit ccf062f, the coarse sweep at five corners at ``-j 3`` and then six
fine sweeps one after another, took 13 min 12 s of wall time and 18.9 CPU minutes. One coarse run at
tt (1.62 us, 54 pulses) took 2.0 CPU minutes and one fine run at tt (1.22 us, 41 pulses) 1.6 CPU
minutes, each the user time of a ``signoff sim`` call with ``-j 1`` beside one or two others on the
same circuit and stimulus. The fine run took 2.6 CPU minutes at a 10 ps step.

The time of each bench is the sum over its runs, taken from the file times of the run folders of
the CI run of commit c1d1a7a:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Longest run
   * - flip (ss_cold and fs_cold, 100 samples each, 31 supply steps)
     - 200
     - 44.7
     - 17 s
   * - phases (10 at 40 MHz, 10 at 80 MHz, 100 mismatch samples, 1 for power)
     - 121
     - 19.8
     - 14 s
   * - clock_pulses (coarse at five corners, four 1 ps sweeps, short at five corners)
     - 14
     - 17.6
     - 115 s
   * - sampling (tt at both frequencies, ff_cold at 7/64, ss_hot and ss_cold at 31/64)
     - 5
     - 14.6
     - 179 s
   * - powerdown
     - 5
     - 12.3
     - 163 s
   * - function
     - 5
     - 10.1
     - 123 s
   * - powerup (forced latches)
     - 30
     - 9.2
     - 22 s
   * - pulses
     - 5
     - 7.3
     - 92 s
   * - model (delays from the extracted top, the model and the whole circuit at two duties)
     - 5
     - 5.2
     - 65 s
   * - loop (delays and model)
     - 5
     - 3.9
     - 54 s
   * - sampling_dc (tt and ff_cold)
     - 2
     - 3.1
     - 95 s
   * - level_shifter (shifter_rise)
     - 5
     - 0.5
     - 6 s
   * - ron
     - 1
     - 0.3
     - 21 s

Turn-off order
--------------

The phases bench prints the turn-off order of each switch: its NMOS gate's crossing less its PMOS
gate's crossing, the least over every handover. A negative figure means that the PMOS gate crossed
last, which the loop does not see; the non-overlap figures take the last crossing of either gate,
so they hold either way. On the extracted netlist (signoff run in ``.ci/run`` of commit a4fe757)
the least figures at 40 MHz were:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_cold
   * - NMOS less PMOS crossing
     - +10.5 ps
     - +31.6 ps
     - +21.4 ps
     - +1.9 ps
     - +22.1 ps

The NMOS gate crosses last at every corner, by only 1.9 ps at ff_cold. At crossings of the ranges
the PMOS gate can be last, by 11.0 ps at sf, 1.6 V, 3.0 V, 85 C and by 3.3 ps at ff_cold with 3.0 V
analog (case S5 of the design review).
