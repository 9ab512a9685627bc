Classic generator
=================

The classic two-phase generator is a pair of cross-coupled NAND gates, each followed by an inverter
delay chain. Each NAND takes its own clock (clk for phase 1, the inverted clk for phase 2) and the
core-side drive of the other phase at the end of that phase's chain. The level shifters, gate
buffers and switches sit behind the drive outputs and outside the loop, so the non-overlap at the
switch gates is the loop delay less the difference between the shifters' rise and fall delays.
clockphase instead releases each request when the other phase's 3.3 V NMOS gate is seen low through
a down-shifter, and the shifters and buffers sit inside its loop.

The cell classic is built for this comparison alone. It has the ports of clockphase and the same
level shifters, gate buffers, transmission gates and 1 pF MIM capacitor, without the down-shifters.
Its generator, classic_generator, is built from 1.8 V devices with the kit's junction areas.

.. list-table::
   :header-rows: 1

   * - Stage
     - PMOS, W/L (um)
     - NMOS, W/L (um)
     - Function
   * - clock inverter
     - 2/0.15
     - 1/0.15
     - inverted clk for the phase-2 NAND
   * - pd inverter
     - 0.84/0.15
     - 0.42/0.15
     - pd low enables both NANDs
   * - NAND3, one a phase
     - three of 0.84/0.15 in parallel
     - three of 1/0.15 in series
     - clock, the other phase's drive and the inverted pd
   * - delay stages, four a phase
     - 0.84/0.72
     - 0.42/0.72
     - delay chain
   * - driver stages, two a phase
     - 2/0.15, then 4/0.15
     - 1/0.15, then 2/0.15
     - drive1 or drive2, falling as the phase turns on

pd high holds both drives high, which keeps both switches open. The channel length of the delay
stages was set by whole-circuit runs at tt with the bench and conditions of the comparison below, so
that the least non-overlap at the switch gates equals that of clockphase on the schematic, 1.03 ns.
The earlier length of 1.15 um had been sized for slower level shifters and gave more than twice
that. A first guess of 0.70 um, taking each stage's delay to scale with the square of its length,
gave 0.98 ns. A fit of the non-overlap against the square of the length through these two runs then
gave 0.72 um.

.. list-table::
   :header-rows: 1

   * - Delay stage length (um)
     - Least non-overlap, classic (ns)
     - Least non-overlap, clockphase (ns)
   * - 1.15
     - 2.443
     - 1.030
   * - 0.70
     - 0.978
     - 1.030
   * - 0.72
     - 1.029
     - 1.030

Running the comparison
----------------------

``make classic`` runs ``python3 benches/classic.py``, which calls ``signoff sim benches/classic.toml
phases classic --schematic --samples 0 -j 2`` with its output in build/classic. Both designs are
driven by the same testbench at 40 MHz with 45 % and 55 % duty, and measured by ``python3 -m measure
phases --skip 2``. At each corner the least and the largest non-overlap and the largest gate skew are
taken over both duties. Every figure is from the schematic netlists, without wire loads and without
mismatch. The script writes doc/classic.csv and doc/classic.png, and exits non-zero if a run failed
or left a figure out. An overlap is recorded as a negative non-overlap, and a gate that misses a
handover is recorded as a result without figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - vdda (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 3.3
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.6
     - 3.0
     - 85
     - high
   * - ss_cold
     - ss
     - 1.6
     - 3.0
     - -40
     - high
   * - ff_cold
     - ff
     - 1.95
     - 3.6
     - -40
     - low
   * - fs_cold
     - fs
     - 1.6
     - 3.6
     - -40
     - high
   * - ff_cold_low
     - ff
     - 1.95
     - 3.0
     - -40
     - low

The first five are the corners of the specification. ff_cold_low is added because the delay chain is
fastest there and the shifters' rise and fall delays differ most.

Results
-------

.. image:: classic.png

The figures come from ``make classic`` on commit 0183746, which sets the delay stages to 0.72 um.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least non-overlap, clockphase (ns)
     - Least non-overlap, classic (ns)
     - Largest non-overlap, clockphase (ns)
     - Largest non-overlap, classic (ns)
     - Gate skew, clockphase (ps)
     - Gate skew, classic (ps)
   * - tt
     - 1.03
     - 1.03
     - 1.09
     - 1.07
     - 47
     - 50
   * - ss_hot
     - 1.46
     - 1.58
     - 1.53
     - 1.62
     - 71
     - 69
   * - ss_cold
     - 1.42
     - 1.72
     - 1.47
     - 1.75
     - 52
     - 55
   * - ff_cold
     - 0.79
     - 0.73
     - 0.84
     - 0.77
     - 34
     - 36
   * - fs_cold
     - 1.18
     - 1.47
     - 1.21
     - 1.50
     - 64
     - 65
   * - ff_cold_low
     - 0.82
     - 0.65
     - 0.87
     - 0.69
     - 43
     - 45

At tt the two designs give the same non-overlap, as sized. At the fast corners the classic generator
has less margin, with 0.73 ns against 0.79 ns at ff_cold and 0.65 ns against 0.82 ns at ff_cold_low.
These two corners differ only in the analog supply. When vdda falls from 3.6 V to 3.0 V the
shifters' rising output slows more than their falling one. The classic generator loses 0.08 ns
there, while clockphase, whose loop waits for the NMOS gate itself, gains 0.03 ns.

The classic generator is not worse at the slow corners. Its chain is gate delay alone and slows more
than the loop of clockphase, so it gives 0.12 to 0.30 ns more non-overlap at ss_hot, ss_cold and
fs_cold. Its largest non-overlap, 1.75 ns at ss_cold, is well within the 5 ns limit. The gate skew
is set by the buffers, which are the same in both designs, and differs by 1 to 3 ps. At ss_hot the
classic generator's skew is the lower of the two.

Over the six corners the least non-overlap of clockphase spans 0.79 to 1.46 ns, and that of the
classic generator 0.65 to 1.72 ns. On the schematic neither design overlaps or misses a handover at
any corner. Both fall below the 1 ns limit at ff_cold and ff_cold_low, clockphase by up to 0.21 ns
and the classic generator by up to 0.35 ns.

Limits of the comparison
------------------------

The classic generator has no layout, so the comparison is made on the schematic and its figures
cannot be set beside the extracted sign-off figures of clockphase. Mismatch, power-down, power-up,
pd pulses and the 80 MHz clock are not compared. Note that the classic generator releases pd without
a synchroniser, so a pd release can start either phase, and the first pulse can be shorter than half
a clock period.
