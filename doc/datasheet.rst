clockphase datasheet
====================

clockphase is a two-phase non-overlapping clock generator and switch driver for the sampling front
end of a switched-capacitor ADC on SKY130. It takes the 1.8 V core clock and drives two 3.3 V
transmission gates around a 1 pF MIM sampling capacitor. Phase 1 connects vin to the capacitor's top
plate (vsamp) while clk is high, and phase 2 connects vsamp to vout while clk is low. Its main figure
is the non-overlap at the switch gates, which holds at every corner because the delays of the level
shifters and gate buffers lie inside the loop that sets it.

Function
--------

Each phase has a request in the core domain, and the two requests meet in an arbiter. Request 1 is
set while clk and the buffered clock are both high, pd is low and the NMOS gate of switch 2 (g2n)
is seen low through its down-shifter. Request 2 mirrors it while both clocks are low. Each set
enable is a NOR3 of the clock, the buffered clock and pd, so the two enables are never open
together. Each arbiter node is low for a granted request. Its own hold inverter keeps it there until
its NMOS gate is seen high and clk has left its level, and its stack stands on the other node, so a
granted request holds the other off. Each grant leaves through a filter, an inverter of its node
supplied from the other node, which passes nothing while the two nodes are within a threshold of
each other. A clock edge that arrives while a request is being set can leave the arbiter undecided
for a moment, and the filter then holds both grants off, so that moment delays a phase and never
starts both. Each grant drives one inverter, whose output (drive1 or drive2) feeds both level
shifters of its phase. The chain adds no delay of its own, because the shifters and buffers inside
the loop already give the non-overlap, and every added delay would lower the highest clock rate.
Each shifter drives a tapered gate buffer, with three stages for the NMOS gate and two for the PMOS
gate, so both gates of a switch take each edge from the same drive edge.

The loop of one handover therefore runs from the off-going request through its chain, shifter and
buffer to its NMOS gate, back through that phase's down-shifter to the other side of the arbiter, and through the
other chain, shifter and buffer to the on-going gates. The non-overlap is the second half of that
loop. It cannot fall below the delay of the down-shifter, the arbiter, the drive inverter, the
shifter's fast falling edge and the buffer's turn-on, whatever the shifters' rise and fall delays
do.

::

              core domain (vdd)                                 analog domain (vdda)

   clk ─┬─► arbiter, side 1 ─► filter ─► inverter ─► drive1 ─┬─► level shifter ─► buffer, 3 stages ─► g1n ─┐
        │     set: both clocks high, g2n seen low             └─► level shifter ─► buffer, 2 stages ─► g1p ─┤ switch 1
   pd ──┤     held until g1n seen high                                                                      │
        │          ▲ │  each side's node holds the other off                                                │ 1 pF MIM
        │          │ ▼                                                                                      │
        └─► arbiter, side 2 ─► filter ─► inverter ─► drive2 ─┬─► level shifter ─► buffer, 3 stages ─► g2n ─┤
              set: both clocks low, g1n seen low              └─► level shifter ─► buffer, 2 stages ─► g2p ─┘ switch 2
              held until g2n seen high

      g1n ─► down-shifter 1 ─► both sides            g2n ─► down-shifter 2 ─► both sides

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - clk
     - input
     - vdd
     - core clock, up to 40 MHz, 45 to 55 % duty; phase 1 follows its high level
   * - pd
     - input
     - vdd
     - power-down, static; high opens both switches at once, and its release is synchronised to clk
   * - vin
     - analog
     - vdda
     - sampled input pin, 0 V to vdda
   * - vout
     - analog
     - vdda
     - converter side of the phase-2 switch
   * - vdd
     - supply
     -
     - core supply, 1.6 to 1.95 V
   * - vdda
     - supply
     -
     - analog supply, 3.0 to 3.6 V
   * - vss
     - ground
     -
     - common ground and substrate

The switch gates (g1n, g1p, g2n, g2p) and vsamp are labelled nets of the top cell. pd must be high
while the supplies ramp.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - core supply vdd
     - 1.6 to 1.95 V
   * - analog supply vdda
     - 3.0 to 3.6 V
   * - temperature
     - -40 to 85 C
   * - clock frequency
     - up to 40 MHz, and 80 MHz as a stretch goal
   * - clock duty
     - 45 to 55 %

No clk pulse of any width overlaps the phases (section Clock pulses of any width). Outside the duty
range the phases can be shortened or dropped, and the figures below hold only inside it.

Every figure below is taken at five corners. tt is typical process at 27 C, 1.8 V and 3.3 V.
ss_hot (85 C) and ss_cold (-40 C) are slow process at 1.6 V and 3.0 V with high passives. ff_cold is
fast process at -40 C, 1.95 V and 3.6 V with low passives. fs_cold is fast NMOS and slow PMOS at
-40 C, 1.6 V and 3.6 V, where the level shifters need the most core supply.

Timing
------

After pd is released, request 1 is set at the second rising edge of clk, and the phases then
alternate with the clock. In the diagram the gates lag the clock by the loop delays, which are not
to scale.

::

                release        first rise          second rise
   pd    ‾‾‾‾‾‾‾‾‾\______________________________________________________________________
   clk   ___/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\______
   g1n   _________________________________________________/‾‾‾‾‾‾\____________/‾‾‾‾‾‾\___
   g1p   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______/‾‾‾‾‾‾‾‾‾‾‾‾\______/‾‾‾
   g2n   ___________________________________________________________/‾‾‾‾‾‾\_____________
   g2p   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______/‾‾‾‾‾‾‾‾‾‾‾‾‾

The non-overlap runs from the last 50 % crossing of either gate of the phase turning off to the
first 50 % crossing of either gate of the phase turning on. The loop senses only the NMOS gate,
which is the last of its pair to turn off at the five corners, by 1.9 ps at ff_cold and by up to
32 ps elsewhere, but not at every crossing of the ranges. The non-overlap figures therefore take
the last crossing of either gate.

.. image:: gates.png

The plot shows the four gates around both handovers at tt on the extracted netlist, at 40 MHz with
45 % duty (``make plots``, which runs the phases bench through ``signoff sim`` and draws with
doc/plots/gates.py, on commit 16e2d06). The non-overlap there is 1.61 ns at the rising edge and at
the falling edge.

Electrical characteristics
--------------------------

Each figure names its source and its run. Extracted figures are from the extracted netlist of the
drawn top, with its wiring capacitance, in ``signoff run signoff/clockphase.toml`` of ``.ci/run``
on a clean clone of commit 104196d. The level shifter's figures are from its schematic in
the same run, because those benches instance the shifter alone. Min and max are over the five
corners and name the corner, and typ is tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Source
   * - Least non-overlap
     - 40 MHz, 45 and 55 % duty
     - 1.18 ns, ff_cold
     - 1.60 ns
     - 2.33 ns, ss_hot
     - extracted
   * - Largest non-overlap
     - 40 MHz, 45 and 55 % duty
     - 1.19 ns, ff_cold
     - 1.61 ns
     - 2.34 ns, ss_hot
     - extracted
   * - Gate skew, NMOS to PMOS gate of a switch
     - vin at 0 V, vdda/2 and vdda
     - 63 ps, ff_cold
     - 92 ps
     - 140 ps, ss_hot
     - extracted
   * - Least non-overlap at 80 MHz
     - 45 and 55 % duty
     - 1.18 ns, ff_cold
     - 1.60 ns
     - 2.33 ns, ss_hot
     - extracted
   * - Track error
     - sine of fclk/64 through 50 ohm
     - 1.03 mV, ff_cold
     - 1.97 mV
     - 4.34 mV, ss_cold
     - extracted
   * - Switch on-resistance
     - 0 V to vdda, ss_hot only
     -
     -
     - met, limit 300 ohm
     - extracted
   * - Power from both supplies
     - 40 MHz, tt only
     -
     - 0.675 mW
     -
     - extracted
   * - Shifter rise delay
     - loaded by a buffer input
     - 0.40 ns, ff_cold
     - 0.54 ns
     - 0.74 ns, ss_hot
     - level shifter schematic
   * - Model's least non-overlap
     - 40 MHz, 45 and 55 % duty
     - 1.18 ns, ff_cold
     - 1.59 ns
     - 2.31 ns, ss_hot
     - model
   * - Model against extracted circuit
     - largest difference in non-overlap
     - 7.4 ps, ff_cold
     - 11.1 ps
     - 21.5 ps, ss_cold
     - model and extracted

The on-resistance row gives no figure. Its bench ramps each pin from -0.1 V to vdda + 0.1 V in
40 ns and divides the pin voltage less vsamp by the pin current. Part of that current charges the
switch's own pin-side junction and overlap capacitance and never flows through the channel, so the
quotient reads below the switch's resistance at DC and would understate the time constant of the
sampling network.

Mismatch
--------

Over 100 mismatch samples with a fixed seed, in the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Mean
     - Sigma
     - Limit
     - Source
   * - Least non-overlap
     - ff_cold
     - 1.18 ns
     - 6.0 ps
     - mean less 4 sigma at least 0.6 ns
     - extracted
   * - Flip supply, each of 4 shifters
     - ss_cold, 3.6 V
     - 1.137 to 1.139 V
     - 4.1 to 4.9 mV
     - mean plus 4 sigma at most 1.5 V
     - level shifter schematic
   * - Flip supply, each of 4 shifters
     - fs_cold, 3.6 V
     - 1.197 to 1.198 V
     - 3.7 to 4.7 mV
     - mean plus 4 sigma at most 1.5 V
     - level shifter schematic

The flip supply is the lowest core supply at which a shifter flips within 5 ns. The bench steps the
core supply by 10 mV from 1.05 V to 1.35 V, and the measurement interpolates the delay between the
last failing and the first passing step. Where the failing step gives no edge at all, it takes the
passing step, which is an upper bound. Of the 400 shifter figures, 6 at ss_cold and 19 at fs_cold
are such bounds. The worst mean plus four sigma is 1.159 V at ss_cold and 1.217 V at fs_cold, within
the 1.35 V stretch goal.

.. image:: flip.png

The histogram shows the flip supply of every shifter over the 100 samples at ss_cold and at fs_cold,
both at 3.6 V (``make plots``, doc/plots/flip.py, on commit b8612e1).

Clock frequency and duty
------------------------

The real-number model (model/clockphase.sv) takes every delay of the loop from the extracted top at
the corner, whose phase generator senses stand-ins for the gates. A half period must hold the whole
loop: the off-going phase's turn-off, the handover to the other NMOS gate, and the on-going gate
seen high, which releases its request's hold. When the clock edge comes first, the request is
withdrawn late, the gates slip against the clock and a pulse is lost.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop of one half period (ns)
     - First failing frequency, 50 % duty
     - First failing frequency, 45 and 55 % duty
     - Least non-overlap below it (ns)
   * - tt
     - 3.55
     - above 100 MHz
     - above 100 MHz
     - 1.59
   * - ss_hot
     - 5.05
     - 94 MHz
     - 86 MHz
     - 2.31
   * - ss_cold
     - 4.77
     - 100 MHz
     - 90 MHz
     - 2.30
   * - ff_cold
     - 2.64
     - above 100 MHz
     - above 100 MHz
     - 1.18
   * - fs_cold
     - 3.76
     - above 100 MHz
     - above 100 MHz
     - 1.84

.. image:: model_sweep.png

The sweep runs the model from 1 to 100 MHz at 40 to 60 % duty, 20 clock periods a point (the loop
bench at each corner from ``make model-runts`` on commit c1003e9, then model/sweep.py on the same
parameters, into doc/model_sweep.csv and doc/model_sweep.png). The non-overlap stays flat up to the
frequency at which the loop no longer fits in the shorter half period. At 80 MHz with 45 % duty the
high time is 5.63 ns, and the longest loop, 5.05 ns at ss_hot, fits in it. The extracted circuit
agrees: the 80 MHz stretch row is met at every corner, with 1.18 ns at ff_cold. At ss_hot phase 1
turns on 0.30 ns before clk falls with 45 % duty, and phase 2 0.64 ns before clk rises with 55 %,
against 0.19 ns before the arbiter (ngspice runs of the extracted top of commit 1dc78f3, whose
layout main still has). doc/failures.rst gives the loop before and after it was shortened for 80
MHz, and the arbiter's reset path.

The model agrees with the extracted circuit on the non-overlap at 40 MHz, 45 and 55 % duty, within
21.5 ps at every corner (row model_agreement, limit 150 ps, model bench in the CI run of commit
104196d).

Clock pulses of any width
-------------------------

No clock waveform overlaps the phases. Each set enable needs the clock and the buffered clock at its
level, so the two are never open together, and the arbiter passes at most one grant. A clock edge
that comes while a request is being set either lets that request through, to be held until its own
gate is seen high, or drops it before its grant leaves the filter, and while the arbiter is
undecided neither grant passes. A clk level shorter than the loop can still shorten or swallow the
phase that is on, and near the width at which the arbiter resolves the next phase starts late.

The clock pulse bench drives single clk pulses from 0.2 ns to 10 ns, high and low, each from a
settled level, through the core inverter with 100 ps source edges, and counts an off gate as on once
it has moved 15 % of vdda from its off rail. At tt and ff_cold it also steps pulses by 1 ps across
the width at which the arbiter resolves, high and low, and each of those sweeps must straddle a
change of outcome. A gap is the least time from the last gate of one phase within 15 % of vdda of
its off rail to the first gate of the other leaving it. The figures are from the extracted top in
the CI run of commit 104196d, and at ss_cold, whose coarse run stopped there on a time step at its
last point, from the CI run of commit c1d1a7a, which ends the run off the time grid.

.. list-table:: Single clock pulses on the extracted top
   :header-rows: 1

   * - Corner
     - Coarse sweep: overlaps, least gap
     - 1 ps sweeps, high and low: least gap
     - Runts, shortest on time
   * - tt
     - 0, 1.456 ns
     - 1.459 and 1.459 ns
     - 0, 2.05 ns
   * - ss_hot
     - 0, 2.145 ns
     -
     - 3, 2.88 ns
   * - ss_cold
     - 0, 2.193 ns
     -
     - 0, 2.55 ns
   * - ff_cold
     - 0, 1.063 ns
     - 1.065 and 1.065 ns
     - 0, 1.53 ns
   * - fs_cold
     - 0, 1.764 ns
     -
     - 0, 1.97 ns

The runts at ss_hot are dips of the gates that are on, down to 79 % of vdda on g2n after the shortest
high pulses, which turn phase 2 off part way and back on. The 1 ps sweeps resolved at source widths
near 2.345 ns (high) and 2.285 ns (low) at tt, and 1.715 ns and 1.665 ns at ff_cold, and their least
gap is that of a normal handover, so the arbiter's late resolution did not shorten any gap that the
sweep found. On the wired schematic, with estimated wiring on the arbiter's own nets, the arbiter held a
node at 0.76 to 0.86 V for about 0.5 ns at the resolving width while its grant stayed below 0.34 V
and the drive within 20 mV of vdd (doc/failures.rst).

The 45 to 55 % duty range still buys the rest of the specification: each phase-1 pulse inside the
clock's high time, whole pulses on the gates, a switch closed for most of its half period, and the
figures that are anchored to the clock edges (non-overlap limits, skew and track error).

The real-number model describes the same generator: the inverted, buffered and reinverted clocks
one inverter delay apart, the two set enables, request latches that a set pulse of a least width
flips, and the arbiter. The loop's delays come from the extracted top, and each latch's least set
pulse from races on the drawn generator alone, in which clk ends the set pulse at a swept time after
the stand-in of the other phase's gate has fallen. The model decides every set pulse at once, so it
cannot show metastability, which is left to the transistor bench. Its pulse sweep (``make
model-runts`` on commit c1003e9, into doc/model_runts.csv) runs single high and low pulses, each from
a settled level, from 0.1 ns to 25 ns in 10 ps steps, one Icarus run for each corner and kind, with
the same 15 % rule.

.. list-table:: Model pulse sweep, 2491 pulses of each kind at each corner
   :header-rows: 1

   * - Corner
     - Kind
     - Overlaps
     - Least non-overlap
     - Runts
     - Shortest on time
   * - tt
     - high
     - 0
     - 1.442 ns
     - 0
     - 2.086 ns
   * - tt
     - low
     - 0
     - 1.442 ns
     - 0
     - 2.086 ns
   * - ss_hot
     - high
     - 0
     - 2.110 ns
     - 0
     - 2.902 ns
   * - ss_hot
     - low
     - 0
     - 2.110 ns
     - 0
     - 2.900 ns
   * - ss_cold
     - high
     - 0
     - 2.159 ns
     - 0
     - 2.569 ns
   * - ss_cold
     - low
     - 0
     - 2.159 ns
     - 0
     - 2.570 ns
   * - ff_cold
     - high
     - 0
     - 1.057 ns
     - 0
     - 1.558 ns
   * - ff_cold
     - low
     - 0
     - 1.057 ns
     - 0
     - 1.558 ns
   * - fs_cold
     - high
     - 0
     - 1.736 ns
     - 0
     - 1.984 ns
   * - fs_cold
     - low
     - 0
     - 1.736 ns
     - 0
     - 1.983 ns

The model can race. A patch that puts the set gates and NAND latches of the generator before the
arbiter back into a copy of the model (tests/faults/model_overlapping_enables.patch, applied by
tests/test_model_pulses.py in ``make test``) makes it overlap the phases after high pulses of 2.39 to
2.52 ns at tt and 1.73 to 1.83 ns at ff_cold, with that circuit's delays (bench delays on commit
d20f549). The transistor bench on that circuit overlapped from 2.394 to 2.528 ns and from 1.718 to
1.832 ns (widths at clk), and the test holds each end of the model's window within 50 ps of them.
At the other corners the patched model overlaps from 3.50 to 3.66 ns at ss_hot, 3.32 to 3.51 ns at
ss_cold and 2.54 to 2.68 ns at fs_cold. Without the patch, and with the arbiter's delays, it finds
no overlap.

Power-down and power-up
-----------------------

pd high clears both requests at once, whatever state the latches and the clock are in, so both
switches open after the turn-off path of the loop. It also sets both flip-flops of the release
synchroniser, so that a release waits for two rising edges of clk and request 1 always sets first.
The first phase-1 pulse is therefore whole. This holds for a static pd and for pd pulses of 2 ns
and longer, which the pulses bench covers. A shorter pulse can fail to clear both requests or to
set both flip-flops, so that its power-down comes a clock period late or its release follows a
single rising edge of clk.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - tt
     - Worst
     - Limit
     - Source
   * - pd high with clk running or stopped
     - gate distance from its off rail, % of vdda
     - 0.013 %
     - 0.014 %, ss_hot
     - at most 5 %
     - extracted
   * - pd released at 8 points over the period, both supply orders
     - least non-overlap
     - 1.61 ns
     - 1.18 ns, ff_cold
     - at least 1 ns
     - extracted
   * - pd pulses of 2 and 10 ns ending near either clock edge
     - least non-overlap
     - 1.60 ns
     - 1.18 ns, ff_cold
     - at least 1 ns
     - extracted
   * - the same pulses
     - rising clk edges before the first phase
     - 2
     - 2
     - at least 2
     - extracted
   * - the same pulses
     - releases that start with phase 2
     - 0
     - 0
     - none
     - extracted
   * - power-up with a request forced set, both supply orders
     - gate distance from its off rail while pd is high
     - 0.027 %
     - 0.030 %, ss_hot
     - at most 5 %
     - extracted
   * - the same power-up
     - least non-overlap after pd falls
     - 1.60 ns
     - 1.18 ns, ff_cold
     - at least 1 ns
     - extracted

The supplies must ramp with pd high. Power-up from 0 V in both supply orders was also run over 30
mismatch samples at tt and at ff, 85 C, 3.6 V on the extracted netlist (``make powerup-mismatch``
on commit b7b0f26). No switch gate left its off rail by more than 0.016 % of vdda while pd was high,
and the least non-overlap after pd fell was 1.41 ns.

Held sample
-----------

The converter receives the charge that the capacitor holds when phase 1 opens, shared with its own
input capacitance in phase 2. As phase 1 opens, the channel charge of the switch's two devices and
the coupling of their gate edges land on vsamp. The NMOS device conducts most near 0 V and injects
negative charge, and the PMOS device conducts most near vdda and injects positive charge, so the held
value less vin runs from about -80 mV at 0 V to +120 mV at vdda at tt. A line takes up most of it
as offset and gain error. The rest, 9 to 19 mV over the corners, distorts a sine and gives its third
harmonic. The switch's resistance also changes with vin, so a fast input lags by a different time at
each level. At 31/64 of the clock and at the slow corners this gives the second harmonic, which is
then the largest spur. Phase 2's own injection adds to the converter's sample. Together they limit
the driver to 5.6 to 7.0 effective bits, far short of a 12-bit converter. Bottom-plate
sampling, in which a switch on the capacitor's other plate opens first at a fixed voltage, removes
the part of the injection that depends on vin. A bootstrapped input switch, whose gate follows vin,
holds its resistance nearly constant. Both are options that are not built yet.

The figures come from two benches on the extracted top (``make sampling`` on commit 6702f13, before
the arbiter). The CI run of commit 104196d, with the arbiter, repeats the rows at tt and the worst
corners within 0.1 dB and 0.1 mV: 41.93 dB at 31/64 and 14.43 mV of residual at tt, 39.57 dB at
ss_hot, 19.16 mV at ff_cold, and 1.43 % and 1.58 % of feedthrough. The
sine bench drives a coherent sine of 0.1 V to vdda - 0.1 V through 50 ohm at 7/64 and 31/64 of a
40 MHz clock and takes 64 samples after two periods for the release of pd and ten for settling. It
reads vsamp in the middle of the gap after phase 1 opens, and the converter's node in the middle of
the gap after phase 2 opens. There the gates of the opening phase must be within 5 % of vdda of
their off rails and those of the closing phase within 1 %, because a closing gate couples into the
held node as soon as it moves. Read where the first gate of phase 2 has moved 5 % of vdda, vsamp is
already about 5 mV lower. The converter's node must be read before phase 1 closes again, since vsamp
then follows vin and reaches vout through the open switch 2, which is drawn like switch 1. At
ff_cold vout moved by up to 9 mV within 2.3 ns of phase 1 closing. A 1 pF MIM capacitor stands in
for the converter and is reset to vdda/2 by a kit transmission gate from a quarter to 0.45 of every
clock period, after its value has been read, so that it keeps no memory of the last sample. A
transient carries no device noise, so SNDR and the effective bits count distortion and numerical
error only. The DC bench holds vin at 17 levels from 0 V to vdda for two periods each
and reads vsamp in the same gap. The hold feedthrough is the share of a 1 V step on vin that reaches
vsamp while pd holds both switches open. Both benches run at a relative tolerance of 1e-4, at which
a finer tolerance or step moved a held value by 0.2 mV and the SFDR by 0.03 dB.

.. list-table:: Held value over DC levels
   :header-rows: 1

   * - Corner
     - Held less vin at 0 V
     - Held less vin at vdda
     - Offset of the line
     - Gain error
     - Residual from the line
     - Hold feedthrough
   * - tt
     - -80.1 mV
     - +120.0 mV
     - -93.9 mV
     - +6.88 %
     - 14.5 mV
     - 1.43 %
   * - ss_hot
     - -66.8 mV
     - +95.6 mV
     - -77.5 mV
     - +6.15 %
     - 11.6 mV
     - 1.30 %
   * - ss_cold
     - -66.8 mV
     - +96.4 mV
     - -75.2 mV
     - +5.97 %
     - 8.9 mV
     - 1.30 %
   * - ff_cold
     - -97.0 mV
     - +149.8 mV
     - -114.2 mV
     - +7.75 %
     - 19.2 mV
     - 1.58 %
   * - fs_cold
     - -81.2 mV
     - +131.2 mV
     - -93.5 mV
     - +6.65 %
     - 14.8 mV
     - 1.31 %

.. list-table:: Converter's samples of a sine, with the held samples' SFDR
   :header-rows: 1

   * - Corner
     - SFDR, 7/64
     - Effective bits, 7/64
     - SFDR, 31/64
     - Effective bits, 31/64
     - Largest spur, 31/64
     - SFDR of vsamp, 31/64
   * - tt
     - 43.6 dB
     - 6.62
     - 41.9 dB
     - 6.05
     - third harmonic
     - 41.9 dB
   * - ss_hot
     - 44.3 dB
     - 6.74
     - 39.6 dB
     - 5.65
     - second harmonic
     - 39.9 dB
   * - ss_cold
     - 47.0 dB
     - 6.95
     - 40.0 dB
     - 5.63
     - second harmonic
     - 40.4 dB
   * - ff_cold
     - 42.7 dB
     - 6.45
     - 42.0 dB
     - 6.20
     - third harmonic
     - 41.9 dB
   * - fs_cold
     - 44.1 dB
     - 6.80
     - 42.6 dB
     - 6.28
     - third harmonic
     - 42.6 dB

At 7/64 the third harmonic is the largest spur at every corner. The offset is the fitted line's value
at 0 V. The held samples of vsamp give the same figures as the converter's within 0.5 dB, so phase
2's injection adds little distortion of its own.

.. image:: held_error.png
   :alt: held value less vin and its residual from a line, over 17 DC levels at tt and ff_cold

The plot shows the held value less vin and its residual from a fitted line at tt and at ff_cold,
where both are largest (``make sampling`` on commit 6702f13, doc/plots/held_error.py).

Sampling noise
--------------

The sampled value carries the thermal noise of the input path, kT/C of the 1 pF capacitor, whatever
the switch resistance: 56.7 uV rms at -40 C, 64.4 uV at 27 C and 70.3 uV at 85 C. This is an
estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient
run. A ``.noise`` analysis of switch 1 held closed at tt, on the schematic (``make noise`` on commit
5aaa45c, whose switch is unchanged since), reads about 0.9 of kT/C in rms at mid-scale. It cannot confirm the estimate: the kit's
fully-on nfet_g5v0d10v5 gives its channel a negative thermal noise, so with vin at 0 V the integral
is negative, and the analysis leaves out charge injection and the opening instant. doc/noise.rst
gives the figures.

Comparison with the classic generator
-------------------------------------

The classic generator closes its loop with two cross-coupled NANDs fed back from their own core-side
outputs through inverter delay chains. Its level shifters, buffers and switches sit outside the
loop, so the non-overlap at the switch gates is the chain delay less the difference between the
shifters' rising and falling delays, which the loop does not see. clockphase instead releases each
request only when the other phase's 3.3 V NMOS gate is seen low, so every delay from the latch to
the gates lies inside the loop, and holds a request until its own gate is seen high, so a pd
release gives a whole first pulse. Its delay chain shrinks to one inverter, because
the shifters and buffers already give the non-overlap.

The cell classic puts a classic generator, with four delay stages a phase, in front of the same
shifters, buffers, switches and capacitor. Its stages are sized to the same least non-overlap at
tt (``make classic`` on commit 0183746, schematic netlists without wire loads or mismatch, 40 MHz
at 45 and 55 % duty).

.. image:: classic.png

.. list-table::
   :header-rows: 1

   * - Corner
     - Least non-overlap, clockphase (ns)
     - Least non-overlap, classic (ns)
   * - tt
     - 1.03
     - 1.03
   * - ss_hot
     - 1.46
     - 1.58
   * - ss_cold
     - 1.42
     - 1.72
   * - ff_cold
     - 0.79
     - 0.73
   * - fs_cold
     - 1.18
     - 1.47
   * - ff (1.95 V, 3.0 V, -40 C)
     - 0.82
     - 0.65

The classic generator loses its margin where its chain is fastest and the shifters' edges differ
most. At fast process with 1.95 V core and 3.0 V analog it keeps 0.65 ns against 0.82 ns, and
lowering vdda from 3.6 V to 3.0 V at that corner costs it 0.08 ns while clockphase gains 0.03 ns.
It is not worse at the slow corners, where its chain of gate delays slows more than the loop of
clockphase and gives 0.12 to 0.30 ns more non-overlap. Over the six corners clockphase spans 0.79
to 1.46 ns and the classic generator 0.65 to 1.72 ns, a spread 1.6 times as wide. Without the drawn
wiring both fall below 1 ns at the fast corners; clockphase meets its rows with the wiring of its
layout, which the classic cell does not have. The gate skew, set by the same buffers, differs by 1
to 3 ps. doc/classic.rst describes the run.

Layout
------

.. image:: layout.png

The drawn core measures 85 x 79 um (0.0067 mm2). The switches sit at the bottom with the capacitor
between them, the gate buffers stand on their switch, the shifters and down-shifter of each phase
above them, and the phase generator on top. The phase-2 path mirrors the phase-1 path about the
capacitor's centre line. The extracted netlist holds 773 fF of wiring capacitance, which lengthens
the loop, so the extracted non-overlap is 0.68 ns longer than the bare schematic's at tt and
0.48 ns longer at ff_cold, where the schematic without wiring gives only 0.79 ns. The layout is therefore
part of the non-overlap guarantee.
