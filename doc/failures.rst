Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the change that
fixed it. Figures name the bench and the corner that showed them.

Non-overlap close to its limit at ff_cold
-----------------------------------------

With a delay chain of three inverters and an early level shifter, the schematic at ff_cold gave a
least non-overlap of 1.03 ns against the limit of 1.0 ns, and 1.38 ns at tt (phases bench, run by
hand outside sign-off). Gate delay spread the loop by about
1.9 between ff_cold and the slow corners, so more inverters would have pushed the slow corners
up as fast as they lifted ff_cold. A 20 kohm high-poly resistor into a 2/2 um MOS capacitor was
put in each chain. It added about 0.75 ns at every corner, which lifted the least non-overlap to
1.78 ns at ff_cold and 2.14 ns at tt, with 2.78 ns at ss_hot, in the same runs. The resistor and
capacitor were removed again when the loop was shortened for 80 MHz (see the entry on phase 1
late at 80 MHz below).

Measures inside a control block cannot read parameters
------------------------------------------------------

A ``meas`` line with ``val={0.9*vdda}`` inside ``.control`` failed with a syntax error, because
braces are not evaluated there. The gate-buffer bench divides each waveform by ``v(vdda)`` and
measures at fixed fractions instead.

A bench that never used vdd
---------------------------

``signoff sim`` refused the gate-buffer bench at corners other than tt, because the deck never used
``{vdd}``. The bench now carries a vdd source.

Turn-off order of the gate buffers at ff_cold
---------------------------------------------

A 0.42/0.75 um long-channel first-stage NMOS in gate_buffer_n, meant to make gkn the last gate to
cross at turn-off, flipped the order at ff_cold (-7 ps with vin at vdda), because its delay shrinks
with the faster input edge there. An oversized second-stage PMOS that loads the first stage now sets
the order, with at least 12 ps at ff_cold.

Skew spread over the input level
--------------------------------

Widening gate_buffer_p's output stage (up to 12/64 um) did not bring the spread of turn-off skew
over vin below about 62 ps, because the 1/0.5 um first stage turns the output PMOS on slowly. The
switch's gate load moves with vin in opposite directions on its two gates. The gate-buffer bench at
tt gives 122 ps at vin = 0 V, against an aim of 100 ps and the specification's 300 ps.

Level-shifter power-up state under mismatch
-------------------------------------------

With only a 1/1 um PMOS capacitor from vdda to out, the shifter's output latched low at power-up in
8 % (tt) to 51 % (ff, 85 C) of mismatch samples, which would close a switch. The output carries more
load to ground (its wire and the buffer's gate) than the other latch node, and PMOS mismatch added to
it. A 1.5/1.5 um PMOS capacitor on out and a 2/1.5 um NMOS capacitor from out_b to vss now set the
state, and 100 mismatch samples pass at tt, ss -40 C, fs -40 C and four processes at 85 C, also with
5 fF more on out. The capacitors cost about 0.27 ns of rise, which a wider latch pair (1/0.5 um)
won back.

Slow shifter rise
-----------------

Capacitors of 2/2 um on both latch nodes slowed the rise at tt to 1.77 ns, and a 0.6/0.5 um latch
pair gave 1.22 ns. Smaller capacitors, the current limiter moved next to the output and a 1/0.5 um
latch pair give 1.05 ns.

Static current read from a transient
------------------------------------

An average over a quiet window of a transient read 3 to 7 nA from vdda even at -40 C, because the
stack nodes that a PMOS pulls low settle slowly. The level-shifter bench takes its static current
from an operating point instead (0.25 nA at tt).

Clock edges at 80 MHz stalled the time step
-------------------------------------------

At 80 MHz the phases bench stopped with "timestep too small" at 35.625 ns, on the clock source's
falling edge, because two breakpoints rounded to times 1e-23 s apart. The configuration passes
``minbreak=1e-15`` to ngspice, which merges them.

Mismatch redrawn by reset
-------------------------

In plain ngspice with the kit's mismatch switched on, each ``reset`` between the flip bench's supply
steps drew new mismatch: the threshold of one untouched device moved by about 1 mV from step to step.
Under ``signoff sim`` it stays the same within a sample. The flip bench records that threshold at
every step, and the measurement fails a sample in which it moves.

Phase 1 late at 80 MHz
----------------------

On the schematic with estimated wire loads the stretch row at 80 MHz gave no figure at ss_hot and
ss_cold, and at fs_cold with 55 % duty (signoff run of commit 48ed016). There phase 1 first crosses
after clk has fallen, because the off-going phase's turn-off (3.2 to 3.6 ns from the clock edge at
40 MHz) and the non-overlap (3.3 to 3.4 ns) outlast the high time of 5.6 to 6.9 ns, and the
measurement refuses a phase outside its half period. On the extracted netlist the non-overlap is
3.24 ns at tt and 4.65 ns at ss_cold, against 2.20 ns and 2.96 ns on the schematic without wire
loads, and the row gives a figure at ff_cold alone (2.46 ns), with none at tt, ss_hot, ss_cold and
fs_cold (signoff run of commit a007235). On the schematic without wire loads it gives a figure at
tt, ff_cold and fs_cold (``make schematic`` on commit a007235).
The model shows where the time goes (``make model-sweep`` on commit 5aaa45c, which takes the delays
from the loop bench on the extracted top at each corner). A half period must hold the whole loop
along the NMOS gates, which the down-shifters sense. The turn-off runs from the withdrawn request
through its chain, the shifter's current-limited rise and the buffer's turn-off. The handover runs
from that gate through its down-shifter, the other latch and chain, the shifter's fast fall and the
buffer's turn-on, and it is the non-overlap. The release runs from the on-going gate through its
down-shifter to the latch, whose hold it lets go, so that the next clock edge can withdraw the
request. The clock buffer and the latch's reset delay every edge alike and drop out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Turn-off (ns)
     - Handover (ns)
     - Release (ns)
     - Loop (ns)
     - First failing frequency at 45 and 55 % duty
   * - tt
     - 3.25
     - 3.27
     - 0.55
     - 7.07
     - 64 MHz
   * - ss_hot
     - 4.52
     - 4.51
     - 0.80
     - 9.82
     - 46 MHz
   * - ss_cold
     - 4.03
     - 4.60
     - 0.78
     - 9.41
     - 48 MHz
   * - ff_cold
     - 2.42
     - 2.53
     - 0.42
     - 5.37
     - 84 MHz
   * - fs_cold
     - 3.38
     - 3.90
     - 0.61
     - 7.89
     - 56 MHz

The loop given is the longer of the two half periods'. At the frequency where 45 % of the period
equals it, the shorter half period no longer holds the loop, and each figure of the last column is
within one 2 MHz step of that frequency. At 80 MHz the shorter half period is 5.63 ns, 57 % of the
loop at ss_hot.

The handover spreads by 1.8 between ff_cold and ss_hot, so keeping 1.2 ns of non-overlap at
ff_cold leaves about 2.1 ns of handover at ss_hot, and the turn-off and release there must then fit
in 3.5 ns against 5.3 ns. Neither the chain alone nor the RC stage moved behind the down-shifters
(review case F5) does that. Model runs by hand on the same parameters, with delays scaled, gave the
first failing frequency at 45 and 55 % duty and the least non-overlap at ff_cold and 40 MHz:

.. list-table::
   :header-rows: 1

   * - Delays changed
     - ss_hot
     - ss_cold
     - fs_cold
     - tt
     - Least non-overlap, ff_cold
   * - none
     - 46 MHz
     - 48 MHz
     - 56 MHz
     - 64 MHz
     - 2.53 ns
   * - chain's off edge removed
     - 54 MHz
     - 56 MHz
     - 68 MHz
     - 76 MHz
     - 2.53 ns
   * - both chain edges removed
     - 66 MHz
     - 72 MHz
     - 88 MHz
     - 94 MHz
     - 1.52 ns
   * - chains at 0.13 (one inverter), shifters' rise and buffers at 0.6
     - 82 MHz
     - 84 MHz
     - above 100 MHz
     - above 100 MHz
     - 1.39 ns

Only the last reaches 80 MHz at every corner with 1.2 ns or more at ff_cold, so one attempt was
made in that direction (commit 464a7b2). The chain's resistor, MOS capacitor and middle inverter
were removed, so that one 4/2 inverter drives both shifters straight from the request. The
shifter's latch PMOS went from 1/0.5 to 2/0.5, its limiters from 0.6/0.5 to 1.2/0.5 and its input
NMOS from 4.5/1 to 4.5/0.5, which holds the flip supply against twice the pull-up current. Both
gate buffers were retapered so that the gates of a switch still turn on together. The NMOS gate still
turns off last at the five corners, by 1.7 ps at ff_cold, but not at every crossing of the ranges
(case S5 of the design review, and the turn-off order in the timing record). The layout followed. The loop bench on the new extracted top gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Turn-off (ns)
     - Handover (ns)
     - Release (ns)
     - Loop (ns)
     - First failing frequency at 45 and 55 % duty
   * - tt
     - 1.40
     - 1.71
     - 0.58
     - 3.70
     - above 100 MHz
   * - ss_hot
     - 1.94
     - 2.47
     - 0.83
     - 5.24
     - 86 MHz
   * - ss_cold
     - 1.65
     - 2.53
     - 0.81
     - 4.99
     - 88 MHz
   * - ff_cold
     - 1.04
     - 1.30
     - 0.44
     - 2.78
     - above 100 MHz
   * - fs_cold
     - 1.31
     - 2.00
     - 0.64
     - 3.96
     - above 100 MHz

A whole ``signoff run signoff/clockphase.toml`` on commit 464a7b2, outside CI, met every binding
row at every corner on the extracted netlist, and the 80 MHz stretch row at all five with at least
1.27 ns (ff_cold). The change was kept. It costs margin at ff_cold, where the least non-overlap fell
from 2.46 ns to 1.27 ns. On the schematic without wire loads it is 0.79 ns there, below the 1 ns
limit, so the drawn wiring carries part of the non-overlap. Power at tt fell from 0.731 mW to
0.670 mW.

A short pd pulse skipped the release synchroniser
-------------------------------------------------

pd was released through two flip-flops on rising clk, but en was NOR(pd, q2) and pd set neither
flop. A pd pulse that no rising edge carried into q2 was therefore released the moment pd fell. A
10 ns pulse ending 0.2 ns before a rising edge at ff_cold gave phase 2 for 1.98 ns while clk was
high, and a pulse that spanned one rising edge was released at once. Each flop's forward and
feedback inverters are now NOR2 gates with pd, so pd sets q1 and q2 at once and the release of a
pulse of 2 ns or longer waits for two rising edges. The pulses bench covers pulses of 2 ns and
10 ns that end around both clock edges. A shorter pulse can still fail to set both flops, and its
release can then follow a single rising edge.

Forced power-up states that no ramp can reach
---------------------------------------------

The first powerup bench set the request latches with ``.ic`` at half the core supply and solved an
operating point. That point also held the shifters flipped, since the core drivers win at DC even
below the flip supply, and both switches stayed closed for 145 ns until vdd reached 1.1 V. Starting
from 0 V instead (``uic``) stepped vdda at time zero, which coupled both gates up to 2 V for 0.3 ns.
Neither state follows from a supply ramp. The bench keeps the operating point, and its gates are
judged from the moment both supplies are in range, with pd still high for 100 ns after it.

The top layout script rewrote the leaf cells
--------------------------------------------

``writeall force`` in the top cell's script wrote every loaded cell again, and the kit's device
cells lost half of their grid on the way, which gave 918 poly width errors in the phase generator
alone. The top script now saves only itself and the capacitor.

PMOS gates below half of vdda early in the power-up ramp
--------------------------------------------------------

On the extracted netlist at ss_cold the powerdown bench read an overlap of 3.69 ns while vdda
ramped ahead of vdd (signoff run of commit 722f382). At 1.5 V of vdda, where the measurement starts
to judge the gates, both PMOS gates sat near 0.64 V, just under half of vdda, because no stage of
the buffers conducts yet. The first-stage output of gate_buffer_p floated up with vdda and half
opened the output NMOS. Neither switch conducted, but both counted as on. A 3/1 um NMOS capacitor
from that node to vss in gate_buffer_p now holds it low while vdda ramps, so the PMOS gates stay at
0.87 V at 1.5 V and reach vdda from 1.6 V (ramp bench on the extracted netlist at ss_cold, both
orders). The capacitor also slows the turn-on of the PMOS gate, which cut the largest skew at ss_hot
from 237 ps to 139 ps.

The flip bench's probe moved with its operating point
------------------------------------------------------

The flip bench reads the threshold of the switch NMOS after every supply step, and the measurement
refuses a sample in which it moves, because that means mismatch drawn anew. With a largest step of
30 ps it moved by 0.02 to 0.03 mV in 30 of 100 samples at ss_cold and 21 at fs_cold (signoff run of
commit 722f382), and even at 10 ps by up to 0.09 mV in 5 samples at fs_cold (signoff run of commit
0f3ba1b), with the operating point that each step ends in. A new mismatch draw moves it by about
1 mV. The bench now reads a device of its own whose terminals sit on fixed sources, whose threshold
stayed the same to six digits over every step of the worst of those samples at 30 ps.

Flip supply steps too coarse for the faster shifter
---------------------------------------------------

The faster shifter of commit 464a7b2 goes from no flip at all to a flip within 5 ns over about
20 mV of core supply. The flip bench stepped the supply by 50 mV, so a failing step seldom had an
edge to interpolate from, and the figure fell on the passing step, an upper bound. Steps of 25 mV
still left 73 to 86 of the 100 fs_cold samples of each shifter on a step (whole signoff run of
commit 464a7b2), which made the sigma too small. The bench now steps by 10 mV from 1.05 V to
1.35 V, and 6 of 400 shifter figures at ss_cold and 19 of 400 at fs_cold fall on a step (``make
plots`` on commit b8612e1). The 31 steps cost about 2.6 times the CPU time of the 12.

Hold feedthrough through the switch wiring
------------------------------------------

With both switches open, a 1 V step on vin moved vsamp by 2.64 % of the step at tt and by 2.91 % at
ff_cold (sampling_dc bench with pd high, on the extracted top of commit 8be2373, whose layout is that
of commit ed102b5). The extracted top held 34.2 fF from vin to
vsamp, and as much from vout to vsamp (``signoff extract signoff/clockphase_drawn.toml clockphase``
on commit ed102b5). The transmission gate collected its source and drain strips through four metal2
teeth, which alternated between a and b over the whole cell and faced each other across 0.4 um
gaps, so that every strip ran under two teeth of the other net. Magic's extraction of the
transmission gate alone, redrawn with parts left out, split the coupling as follows.

.. list-table::
   :header-rows: 1

   * - Structure
     - Commit ed102b5 (fF)
     - Commit b6a5433 (fF)
   * - the devices' own source and drain strips (local interconnect and metal1)
     - 16.9
     - 16.9
   * - metal1 strips widened to 0.4 um over the devices' own
     - 3.0
     -
   * - metal2 teeth and straps facing each other
     - 4.0
     -
   * - metal2 teeth over strips of the other net, with their vias
     - 10.3
     -
   * - via pads and stacks on the strips
     -
     - 0.5
   * - metal2 a bus below the devices
     -
     - 0.3
   * - metal3 b bus across the devices
     -
     - 0.4
   * - transmission gate alone
     - 34.2
     - 18.0
   * - vin to vsamp in the extracted top
     - 34.2
     - 18.1

The a strips now drop through vias below the devices onto a metal2 bus, and the b strips climb
through via stacks onto a 1 um metal3 bus across the devices, so that this bus is the only wire of
one net over strips of the other. Each strip is the device's own 0.23 um metal1, with a pad at its
vias. The same step on vin now moves vsamp by 1.43 % at tt and 1.58 % at ff_cold (``make
sampling`` on commit 6702f13). What remains is almost all in the devices.
It grows with the total gate width, at 0.093 fF per um, and moved by less than 0.2 % when the same
devices were drawn with 4 or 12 NMOS fingers and 8 or 20 PMOS fingers, so no finger count lowers
it. The a bus adds 1.6 fF from vin to vdda.

``signoff run signoff/clockphase_drawn.toml`` passed on commit b6a5433. Without mismatch, the least
non-overlap at ff_cold went from 1.268 ns to 1.267 ns, the largest gate skew at ff_cold and tt from
92.0 ps to 92.3 ps, and the on-resistance at ss_hot from 156.8 ohm to 156.4 ohm (phases and ron
benches under ``signoff sim`` on commits ed102b5 and b6a5433). The wiring's resistance is not
extracted. A strip now carries its finger's current up to 10 um to a bus instead of at most 3 um to
a tooth, which adds a few ohms to a finger whose channel has about 3 kohm.

Held value read while phase 2 began to close
--------------------------------------------

The sampling benches first read vsamp where the first gate of phase 2 had moved 5 % of vdda from its
off rail, and the converter's node as its reset began. Both readings were off. By the time a gate of
phase 2 has moved 165 mV, its overlap capacitance has already pulled vsamp down by about 5 mV, which
read -82.3 mV at 0 V and +113.4 mV at vdda at tt, against -77.7 mV and +118.2 mV in the middle of
the gap (sampling_dc on the extracted top of commit 8be2373). The converter's node, read just before
its reset, had followed vsamp through the open switch 2 for several nanoseconds after phase 1 closed,
by up to 9 mV at ff_cold (sampling at 31/64 on commit 580cab9). Both nodes are now read in the middle
of the gap after their switch opens, and the measurement fails unless the closing phase's gates are
still within 1 % of vdda of their off rails there.

Held sample short of the 12-bit goal
------------------------------------

The stretch rows sampling_sfdr_12bit (at least 74 dB at 31/64 of the clock) and
sampling_residual_12bit (at most 0.8 mV) are missed at every corner: 39.6 dB at ss_hot and 19.2 mV
at ff_cold (``make sampling`` on commit 6702f13, and the CI run of commit a4fe757 at tt and the worst
corners). The switch's charge injection and its resistance, which changes with vin, set both, so no
change of the driver's timing or sizes reaches them. The one change made here, the redrawn source
and drain wiring of the switch (commit b6a5433), was aimed at the hold feedthrough, which fell from
2.64 % to 1.43 % at tt. It left the residual at 14.5 mV and the SFDR at 31/64 at 41.9 dB at tt,
where the layout of commit ed102b5 gave 14.1 mV and 41.9 dB (sampling benches on the extracted
tops). No attempt at the goal itself has been made yet. Bottom-plate sampling, which removes the
injection that depends on vin, and a bootstrapped input switch, which holds its resistance nearly
constant, are the cells that address it, and the goal stays in signoff/pending until they are built.

Both requests set by one falling clk edge
-----------------------------------------

A falling clk edge that arrived while request 1 was being set, after a high time of about 2.4 ns at
tt or 1.8 ns at ff_cold, set both requests, and the phases overlapped for up to 2 ns (case S3 of the
design review). The inverted clock rose one inverter delay before the buffered clock fell, so both
set enables were open together, and request 2's set gate still saw request 1 withdrawn because its
inverted copy had not yet fallen. An ngspice run of the wired schematic (make schematic's netlist)
at tt overlapped for 2.02 ns after a 2.40 ns high pulse and for 1.94 ns after a 2.45 ns one. The set
gates and request latches were replaced by an arbiter. Each set enable is a NOR3 of the clock, the
buffered clock and pd, so the two enables are never open together. The two arbiter nodes cross
couple, so a granted request keeps the other off, and each grant leaves through a filter supplied
from the other node, so that no grant passes while the two nodes are near each other.

Arbiter reset through two series PMOS
-------------------------------------

The arbiter's first cut was a plain complex gate, whose pull-up on reset ran through two series
1/0.15 PMOS devices. That edge starts the turn-off of the phase, and at ss_hot with an 80 MHz clock
and 45 % duty it came 0.57 ns later than the old latch's reset. Phase 1 then turned on 0.21 ns after
clk fell instead of 0.32 ns before it (ngspice runs of the wired schematic, with estimated wiring on
the new nets). The reset now pulls the node up through one 2/0.15 PMOS of its own. It cannot fight
the set stack, because the set enable is low whenever the reset is asserted, apart from the clock
edge itself. The same runs then gave phase 1 on 0.44 ns before clk fell and phase 2 0.69 ns before
clk rose, against 0.32 ns and 0.30 ns for the old latches.

Request held through the arbiter's filter
-----------------------------------------

In a second cut each arbiter node held itself through its own filter output. A high pulse that ended
at the point where the arbiter resolved (2.2905 ns at tt on the wired schematic) left arbiter1 at 0.6
to 0.7 V for about 0.5 ns while the filter passed 0.85 V, and drive1 sagged to 1.45 V, half a request
on its way to the shifters. The filter is supplied from the other node, which sat at 1.6 V, so it did
not block, and its weak output made the hold loop slow to resolve. Each node now has a 1/0.5 hold
inverter of its own. At the resolving point (2.2736 ns) the grant stayed below 0.34 V and drive1
within 20 mV of vdd while the node hung at 0.76 to 0.86 V, and the request then went through whole.

Shortest clock pulse lost at the clock input
--------------------------------------------

On the arbiter's extracted top, the 0.2 ns high pulse of the clock pulse bench, made with the 200 ps
source edges of the other benches, did not reach clk at ss_cold, so the coarse sweep had one high
pulse too few, and at the other corners it arrived 51 to 92 ps short. The arbiter's set enable of
phase 2 loads clk with one more gate, and the core inverter in front of clk narrows a short high
pulse. The bench now drives its source with 100 ps edges, and the measurement takes a listed width
within 100 ps of its nominal value and requires each pulse to be wider than the one before. At
ss_cold the 0.2 ns pulse then reaches clk as 0.115 ns.

Stand-in gate not late at ss_cold
---------------------------------

The model's delay bench raises its stand-in NMOS gates once after the clock edge that ends their
request, to measure the release of a request by its own gate seen high. With the arbiter the buffered
clock that resets request 2 comes later at ss_cold, and a gate raised 0.5 ns after the edge was seen
high before it, so the loop bench stopped there. The stand-ins now rise 1 ns after the edge.

Model fault that no longer reached the model
--------------------------------------------

The planted fault tests/faults/long_shifter_input.patch lengthens the shifter's input NMOS in its
schematic, and was caught by the model's handover budget while the model's delays came from the
leaf schematics. Once they came from the extracted top, the patch no longer moved them, and the
loop bench read the same 2.31 ns at ss_hot with and without it (faults check of the CI run of
commit 104196d). Drawing the longer devices in the shifter's layout script as well broke its
wiring, since the script places the terminals for 0.5 um devices. The fault now stands against
shifter_rise, which it moves from 0.74 ns to 1.26 ns at ss_hot on the shifter's block bench, and
the model has a planted fault of its own, shifter delays given in the wrong order, which the
model_agreement row catches.
