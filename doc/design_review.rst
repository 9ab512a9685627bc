Design review
=============

The plan was reviewed twice before design work began, by readers who had only the specification
and the plan and who worked concrete cases by hand. Each finding below names the case that fails,
its severity, the change made to the design or its benches, and the run or test that covers it.
The status column gives the state of the circuit with the run that showed it. Figures from runs
before commit 464a7b2 describe the circuit before its loop was shortened (case F5); the README and
the datasheet give the figures of the circuit as it stands.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - O1
     - The two shifters of a phase take opposite input polarities, so one switch gate follows the
       latch's fast falling node and the other its current-limited rising node. Skew is about
       0.5 ns at tt with opposite signs on the two edges.
     - serious
     - Both shifters of a phase take the same input (drive1 or drive2). The NMOS-gate buffer has
       three stages and the PMOS-gate buffer two, so both gates take each edge from the same node.
     - phases, skew_max_ps at every corner. Met: at most 147 ps, at ss_hot (signoff run of commit 48ed016).
   * - O2
     - Track error read at 90 % of the opening gate swings from a few mV to 30 mV with tens of
       picoseconds of skew, because channel charge decides the reading.
     - serious
     - Track error is read when the first phase-1 gate has moved 5 % of vdda from its on level,
       on a sine of fclk/64.
     - measurement tests with g1p leading and lagging g1n by 50 ps (passing); function at every
       corner. Met: at most 3.94 mV, at ss_hot (signoff run of commit 48ed016).
   * - O3
     - Holding vin at mid-scale hides the extra gate charge of a channel that forms near a rail,
       about 80 ps of skew.
     - serious
     - The phases bench steps vin through 0 V, vdda/2 and vdda, two judged periods each.
     - phases at ss_hot and ff_cold. Met: 147 ps at ss_hot and 56 ps at ff_cold, worst over the three levels (signoff run of commit 48ed016).
   * - O4
     - The loop senses only the off-going NMOS gate, so a PMOS gate that crosses later eats into
       the non-overlap.
     - minor
     - The NMOS-gate buffer is the slower of the pair at turn-off, so the NMOS gate crosses last.
     - phases nonoverlap_min_ns at ff_cold and its 100 mismatch samples. Met: 1.91 ns at ff_cold, and a mean of 1.90 ns with a sigma of 12 ps over 100 samples (signoff run of commit 48ed016).

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - L1
     - A request in flight is invisible to the other phase. With pd released 0.3 to 2 ns before
       clk falls, both phases launch and the gates overlap.
     - fatal
     - Each request latch is set only while the other gate is seen low and the other request is
       withdrawn, and holds its request until its own NMOS gate is seen high through its
       down-shifter.
     - powerdown, pd released at 24 points, at every corner. Met: no overlap, least non-overlap 1.91 ns at ff_cold (signoff run of commit 48ed016).
   * - L2
     - On-resistance is worst at ss, -40 C and 3.0 V, which no corner covered.
     - serious
     - The corner ss_cold (1.6 V, 3.0 V, -40 C) holds the function rows.
     - function and function_nonoverlap at ss_cold; ron at ss_hot. Met: 2.22 mV and 3.39 ns at ss_cold, 159.5 ohm at ss_hot (signoff run of commit 48ed016).
   * - L3
     - The shifter's worst process is fs, where it needs about 1.59 V of core supply.
     - serious
     - The corner fs_cold (1.6 V, 3.6 V, -40 C) holds every whole-circuit row.
     - phases and function at fs_cold. Met: 2.87 ns, 86 ps and 1.21 mV at fs_cold (signoff run of commit 48ed016). A block-level sweep outside sign-off gave a flip supply of 1.28 V at fs, -40 C and 3.6 V, which is not a row.
   * - L4
     - powerdown_off reads 100 % on a correct circuit, because a gate stays on for one loop delay
       after pd rises and cannot follow vdda during a ramp.
     - serious
     - gate_off_error_pct is judged from 50 ns after pd rises until it falls, with both supplies
       in range. The bench ramps the supplies in both orders.
     - powerdown at every corner. Met: at most 0.013 % at ss_hot (signoff run of commit 48ed016).
   * - L5
     - A non-overlap taken as a bare minimum passes an overlap or a swapped phase.
     - serious
     - Each handover is anchored to its clk edge and signed. Each gate must cross once in each
       half period with phase 1 in the clock's high time, and runts, missing edges and garbled
       files fail.
     - measurement tests: 0.3 ns overlap in both handovers, swapped phases, runts, truncated and
       garbled files (passing).

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - B1
     - A deliberate pull-up skew that sets the shifter's power-up state costs about 65 mV of flip
       supply.
     - serious
     - Equal pull-ups. The power-up state comes from a separate small device that acts only
       while vdda ramps.
     - flip at ss_cold and 3.6 V; powerdown with vdda ahead of vdd. Met: mean plus four sigma at most 1.251 V, and power-up correct at every corner (signoff run of commit 48ed016).
   * - B2
     - The plan's CI time was a hand estimate that was low by a factor of two.
     - serious
     - Phases runs six judged periods, and flip steps all four shifters in one ngspice session
       a sample. Each bench is timed.
     - Bench times in the timing record. Recorded: the whole sign-off run took 17 minutes on 8 cores (signoff run of commit 48ed016).
   * - B3
     - Buffer power was about half of its real cost.
     - minor
     - The budget carries 185 to 310 uW for the buffers.
     - phases power_mw at tt. Met: 0.574 mW at tt on the schematic (signoff run of commit 48ed016). The extracted figure waits for the layout.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - Non-overlap, skew, sine sampling and model agreement are required on the extracted circuit,
       but the configuration of kind models judges the schematic with estimated wire loads.
       Layout coupling can move skew past 300 ps with every schematic row met.
     - serious
     - The drawn top is the one cell of signoff/clockphase.toml, so every row that instances it
       runs on its extracted netlist at all five corners. signoff/clockphase_drawn.toml, of kind
       analog, checks its DRC and LVS, which kind models does not.
     - Met: every locked row but model_agreement met at all five corners on the extracted netlist, and DRC, LVS and extraction of the top passed (signoff run in ``.ci/run`` on a clean clone of commit a007235). The model row waits for the model.
   * - R2
     - pd falling just before clk rises lets request 2 start to set, and request 1 sets on the
       clock edge before it sees request 2. Both requests are then held and both switches close.
     - serious
     - pd is released through two flip-flops on rising clk, and sets both of them at once (F1
       below), so every release follows two rising edges and only request 1 can set first. Its
       assertion stays asynchronous.
     - powerdown, with releases at 8 points over the period and 0.1 ns either side of both clock
       edges, and pulses. Met on the extracted netlist: no gate above 0.012 % of vdda while pd was high, least non-overlap after a release 2.50 ns at ff_cold, and every release after two rising edges with phase 1 first (signoff run in ``.ci/run`` on a clean clone of commit a007235).
   * - R3
     - pd blocks new requests but does not clear a set one. A latch that powers up set, or a
       phase that is on when clk stops high and pd rises, keeps its switch closed.
     - serious
     - pd clears both requests directly, over the hold and the clock (the reset gate of each
       latch takes pd).
     - powerdown, with clk stopped high in phase 1 and low in phase 2 while pd rises, and
       powerup, with request 1, request 2 or both forced set at power-up in both supply orders.
       Met on the extracted netlist: no gate more than 0.025 % of vdda off its rail while pd was
       high, and 2.50 ns least non-overlap after release (signoff run in ``.ci/run`` on a clean clone of commit a007235). Over 30 mismatch samples of
       the power-up from 0 V at tt and at ff, 85 C, 3.6 V on the schematic: 0.011 % and 1.92 ns
       (``make powerup-mismatch`` on commit a007235).
   * - R4
     - ngspice's reset evaluates the netlist again, with new mismatch, so the 13 supply steps of
       one flip sample are 13 different circuits and sigma reads low.
     - serious
     - The flip bench records the threshold of a device that no step's supply reaches, after
       every step, and the measurement fails the sample when it moves.
     - measurement tests with a threshold that moves at one step (passing); flip at ss_cold
       with 100 samples. Met: the threshold did not move within any of the 100 samples at ss_cold (signoff run of commit 48ed016).
   * - R5
     - A switch NMOS in a deep n-well with its body on vsamp forward-biases its body junction when
       vsamp holds 3.0 V and the pin falls to 0 V.
     - serious
     - The switch NMOS keeps its body on vss, and no deep n-well option is built. Should ss_cold
       need the option, its body must stay on vss until vin and vsamp are within 0.3 V, with
       full-scale falling steps in its bench.
     - ron at ss_hot and function at ss_cold with the body on vss. Not applicable while no deep n-well is used: 159.5 ohm at ss_hot and 2.22 mV at ss_cold (signoff run of commit 48ed016).

Review of the first landing
---------------------------

These cases were run on the schematic of the first whole circuit. Each is mended or stated below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - F1
     - A pd pulse shorter than a clock period is released without synchronisation, because pd set
       neither flop and en was NOR(pd, q2). A 10 ns pulse ending 0.2 ns before a rising edge at
       ff_cold gave phase 2 for 1.98 ns while clk was high.
     - serious
     - pd sets both flops at once (each flop's inverters are NOR2 gates with pd), so every release
       waits for two rising edges.
     - pulses, with pd pulses of 2 ns and 10 ns ending around both clock edges, at every corner:
       met on the extracted netlist. Every release waited two rising edges, none started with
       phase 2, and the least non-overlap was 2.50 ns at ff_cold (signoff run in ``.ci/run`` on a clean clone of commit a007235).
   * - F2
     - The shifter's worst process is fs, not ss: a block run at fs, 3.6 V and -40 C needed about
       60 mV more core supply than at ss.
     - serious
     - A project row holds the flip supply at fs_cold (mean plus four sigma at most 1.50 V) over
       the same 100 samples as the locked rows at ss_cold.
     - flip at fs_cold, 100 samples: met. Means 1.293 to 1.294 V, sigmas 9.2 to 9.7 mV, mean plus
       four sigma at most 1.332 V against 1.50 V (signoff run in ``.ci/run`` on a clean clone of commit a007235, on the level shifter's schematic).
   * - F3
     - At turn-off the PMOS gate of a switch can cross after its NMOS gate, which the loop does not
       see. On the schematic at ff_cold the PMOS gate was up to 9.7 ps late.
     - minor
     - No change. The phases bench prints the turn-off order (NMOS gate crossing less PMOS gate
       crossing, least over every handover), and the non-overlap figures take the last crossing of
       either gate.
     - phases at every corner: stated, not restored. On the extracted netlist the PMOS gate
       crossed last by up to 37.7 ps at ff_cold, 26.5 ps at tt, 13.5 ps at ss_cold and 5.5 ps at
       fs_cold; at ss_hot the NMOS gate was last by 11.1 ps (signoff run in ``.ci/run`` on a clean clone of commit a007235). The timing record has
       the table.
   * - F4
     - The print step of 10 ps also capped ngspice's time step, so the benches took 2 to 5 times
       more CPU time than they need, and the extracted netlist and a 2-core machine would have
       run past CI's time limit.
     - serious
     - Each deck sets its own TMAX, chosen against the finer step at tt, ff_cold and ss_cold, and
       the extracted runs use KLU.
     - the step study in the timing record; met. The whole ``.ci/run`` took 30 min 14 s on 8
       cores and 220 CPU minutes, about 110 minutes on 2 cores (signoff run in ``.ci/run`` on a clean clone of commit a007235).
   * - F5
     - Moving the chain's RC stage behind the down-shifters does not shorten the loop that limits
       the clock rate, because the same sensed node releases the own request's hold. At ss_cold
       the loop of a half period was about 7.1 ns against 6.25 ns at 80 MHz, with or without the
       move.
     - serious, for the 80 MHz stretch row
     - The move was not made. The model's loop budget showed that the turn-off, the handover and
       the release must all shrink, and the loop was shortened instead (commit 464a7b2): the
       chain became one inverter, and the shifters' rise and the buffers got faster.
     - model sweep and loop bench, then a whole signoff run of commit 464a7b2 outside CI. Met: the
       80 MHz stretch row at every corner, least 1.27 ns at ff_cold, with every binding row
       held; doc/failures.rst has the budget before and after. The change had its own review,
       below.
   * - C1
     - The README said that the classic generator loses its margin at low core supply and at the
       slow corner, which the project has not measured.
     - minor
     - The README says what this design does. A classic generator built from the same shifters,
       buffers and switches is run beside it, sized to the same non-overlap at tt.
     - ``make classic`` on commit 0183746, on the schematic: the classic generator has less margin
       at the fast corners (0.65 against 0.82 ns at ff with 3.0 V analog) and more at the slow
       ones (0.12 to 0.30 ns). doc/classic.rst and the datasheet give the run.

Review of the shortened loop
----------------------------

The change of commit 464a7b2 (case F5) was reviewed by a reader who had no part in it, with
simulations of the extracted netlist of that commit and of its parent.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - Both circuit faults stopped applying: the chain resistor was gone and the limiter patch
       expected 0.6 um limiters. The faults check failed and no fault moved the model.
     - serious
     - The limiter patch names the 1.2 um limiters, and the shifter_rise row holds the rise to
       1 ns, the loop's budget for it. The model fault draws the shifter's input NMOS 1.5 um long,
       caught by a handover budget of 2.8 ns on the model's largest non-overlap (loop_handover_max).
     - faults check in ``.ci/run``. By hand on patched copies: shifter_rise 1.55 ns at ss_hot, and
       loop_handover_max 3.45 ns at ss_hot (``signoff sim`` of commit b8612e1 with each patch).
   * - S2
     - The 25 mV flip grid put 20 to 28 of 30 fs_cold samples on a step, which read the sigma as
       0.9 to 4.5 mV against 3.9 to 5.1 mV on a 5 mV grid.
     - minor
     - The flip bench steps by 10 mV from 1.05 V to 1.35 V.
     - ``make plots`` on commit b8612e1: 19 of 400 fs_cold and 6 of 400 ss_cold figures on a step,
       sigmas 3.7 to 4.9 mV.
   * - S3
     - A clk high pulse far shorter than the duty range allows can set both requests. The
       inverted clock rises one inverter delay before the buffered clock falls, so both set
       enables are open for that delay. At ff_cold a 1.80 ns pulse inside phase 2 set both
       latches, and both NMOS gates stayed above half of vdda for 1.34 ns; at tt pulses of 2.42
       to 2.62 ns did the same. The parent circuit fails the same way for 3.05 to 3.20 ns pulses.
     - serious, outside the specified 45 to 55 % duty
     - Made as case G2 below: set enables that need the clock and the buffered clock at their
       level, and an arbiter whose two grants cannot both pass.
     - fixed, case G2.
   * - S4
     - Short clk pulses leave runts, the glitch that the chain's RC used to filter: at ff_cold a
       0.8 ns high pulse took g2n down to 63.5 % of vdda. The parent made runts at 1.3 to 1.4 ns.
       No runt overlapped the other phase.
     - minor, outside the specified duty
     - None in the circuit. The README no longer says that a short clock pulse gives no runt.
     - README and datasheet.
   * - S5
     - The NMOS gate is not the last to cross at turn-off at every corner: the PMOS gate was last
       by 11.0 ps at sf, 1.6 V, 3.0 V, 85 C and by 3.3 ps at ff_cold with 3.0 V analog.
     - minor
     - None. The non-overlap figures take the last crossing of either gate.
     - phases prints turnoff_order_min_ps; the timing record has the figures of the CI run.

Cases worked without a fault: the 80 MHz margin at ss_hot with 45 % duty (phase 1 on 0.19 ns
before clk falls, least 0.135 ns over 20 mismatch samples, 0.145 ns with 1.2 ns clock edges), the
80 MHz margin at the crossing corners (0.39 ns or more), the least non-overlap at the crossing
corners (1.268 ns at ff_cold is the least), power-up at six corners in both supply orders and over
16 mismatch samples, and the gate skew with vin at the rails (at most 139.7 ps). The reader did not
run a whole sign-off, the function, powerdown and pulses benches, or the short-pulse sweep at the
slow corners.


Review of the drawn circuit and of the held sample
--------------------------------------------------

Cases run on the extracted layout of commit ed102b5, together with a plan for the cells beyond the
specification. The cases that concern the held sample and the clock-pulse race (the project's case
S3) are answered here. The bottom-plate cell has its own work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - G1
     - The held sample was not judged. The track-error row reads vsamp as phase 1 begins to open,
       before the switch's charge injection. Read after it has opened, the sample differs from vin
       by -78 mV at 0 V and +118 mV at vdda at tt, with 9 to 18 mV of residual after a line, an
       SFDR of 40.0 dB at ss_hot and 42.1 dB at tt for a sine at 31/64 of the clock, and 2.5 % of a
       step on vin reaching vsamp with both switches open.
     - serious
     - The sampling bench (a coherent sine at 7/64 and 31/64 of a 40 MHz clock, read on vsamp in
       the gap after phase 1 opens and on the converter's node after phase 2 opens) and its DC
       deck (17 levels, and a 1 V step with pd high) run on the extracted top. Project rows hold
       the present figures with a margin, and stretch rows carry the 12-bit goal. The switch's
       source and drain wiring was redrawn, which cut the coupling from vin to vsamp from 34.2 fF
       to 18.1 fF. The charge injection itself stays. Bottom-plate sampling and a bootstrapped
       switch are the options that remove it.
     - sampling and sampling_dc rows at tt and the worst corners in ``.ci/run``; ``make sampling``
       at every corner on commit 6702f13: -80.1 mV at 0 V and +120.0 mV at vdda at tt, residual
       8.9 to 19.2 mV, SFDR of the converter's samples at 31/64 from 39.6 dB (ss_hot) to 42.6 dB,
       feedthrough 1.30 to 1.58 %. Met against the project rows; the 12-bit stretch rows stay unmet
       and are listed in signoff/pending. On the layout of commit ed102b5 the same benches gave
       -77.7 mV and +118.2 mV at tt, an SFDR of vsamp at 31/64 of 39.9 dB at ss_hot and 42.1 dB at
       tt, and 2.64 % of feedthrough, close to the figures above.
   * - G2
     - Any falling clk edge that arrives while request 1 is being set overlaps the phases, whether
       it ends a short high pulse or starts a short low pulse inside a high half period. The
       inverted clock rose one inverter delay before the buffered clock fell, so both set enables
       were open together. On the extracted top before the fix, high pulses of 2.394 to 2.528 ns at
       tt, 1.718 to 1.832 ns at ff_cold and about 3.6 ns at ss_hot (widths at clk) overlapped the
       phases by up to 2.12, 1.58 and 2.78 ns, and a 2.6275 ns low pulse at tt by 1.74 ns, with an
       off gate counted as on from 15 % of vdda (``make clock-pulses`` on commit ccf062f).
     - serious, outside the specified 45 to 55 % duty
     - The set gates and request latches are replaced by an arbiter. Each set enable is a NOR3 of
       the clock, the buffered clock and pd. Each arbiter node is a complex gate, held by its own
       inverter, whose stack stands on the other node and which the other node pulls up, so a
       granted request keeps the other off. Each grant leaves through a filter, an inverter of its
       node supplied from the other node. The arbiter's turn-off edge runs through one PMOS of its
       own, so the loop is shorter than before (doc/failures.rst).
     - The clock_pulses rows in ``.ci/run``: a coarse sweep of single high and low pulses from 0.2
       to 10 ns at every corner, 1 ps sweeps across the width at which the arbiter resolves at tt
       and ff_cold, high and low, each of which must straddle a change of outcome, and a short sweep
       that the planted fault tests/faults/uncoupled_arbiter.patch reruns. CI run of commit 104196d
       (ss_cold's coarse sweep from the CI run of commit c1d1a7a): no overlap at any corner,
       least gap 1.063 ns at ff_cold by the 15 % rule, 1.065 ns in the 1 ps sweeps there. The
       fault overlapped by 0.39 ns at tt and 0.27 ns at ff_cold on the short sweep. A set enable
       taken from the clock alone, tried first as the planted fault on the wired schematic, gave no
       overlap, because the arbiter alone kept the requests apart.
   * - G3
     - The converter's stand-in, 1 pF never reset behind vout, keeps about 0.41 of the last sample,
       so vout is a first-order filter of the samples. That lifts the second harmonic of a 31/64
       sine against its fundamental and leaks the start-up transient into every bin.
     - serious, in the plan
     - The stand-in's capacitor is reset to vdda/2 by a kit transmission gate from a quarter to
       0.45 of every period. Its value is read in the middle of the gap after phase 2 opens, before
       the reset, and the measurement fails unless the reset is off there and when phase 2 closes
       again and rises once between. The sine settles for ten periods after the release of pd.
     - By hand at tt, 31/64 (the sampling deck of commit 6702f13 under ``signoff sim``, then the
       measurement with two and ten settling periods): with the reset, 41.94 dB from vout and
       41.90 dB from vsamp after both two and ten periods. With the never-reset load of the
       earlier benches on a copy of the deck, 35.6 dB and 35.2 dB from vout, with the second
       harmonic the largest spur, and 41.90 dB from vsamp.
   * - G9
     - The model could not race, so a sweep on it could not fail. It had one buffered clock node for
       both set enables, took each set as one inertial delay, and saw the other request withdrawn
       at once.
     - serious, in the plan
     - The model describes the arbiter: the inverted, buffered and reinverted clocks one inverter
       delay apart, the two set enables, request latches that a set pulse of a least width flips,
       and arbiter nodes that keep each other off. Its delays come from the extracted top with the
       loop cut at the generator's sensing inputs, and the least set pulses from races on the drawn
       generator alone. It cannot show metastability, which the transistor bench covers.
     - tests/test_model_pulses.py in ``make test`` applies tests/faults/model_overlapping_enables.patch,
       which restores the set gates and latches before the arbiter, to a copy of the model. With the
       delays of that circuit it overlaps after high pulses of 2.39 to 2.52 ns at tt and 1.73 to
       1.83 ns at ff_cold, within 50 ps of the transistor windows of commit ccf062f, and without the
       patch it never overlaps. ``make model-runts`` on commit c1003e9: no overlap and no runt in
       2491 high and 2491 low pulses at any corner, least non-overlap 1.057 ns at ff_cold.
   * - G10
     - A pd pulse under 2 ns can fail to clear the requests or set one release flop only.
     - minor, pd is static
     - None; the documents limit pd statements to pulses of 2 ns and longer.
     - pulses bench, 2 and 10 ns.

Minor cases on the arbiter: a metastable moment must delay a phase and never start both, which the
model cannot show, so the filter holds both grants off while the arbiter nodes are near each other
and the 1 ps sweeps at tt and ff_cold cross its resolving width (no overlap, least gap 1.065 ns at
ff_cold, the gap of a normal handover). The arbiter sits inside the loop, so the 80 MHz row is held
again (1.18 ns at ff_cold, CI run of commit 104196d), and at ss_hot phase 1 turns on 0.30 ns before
clk falls with 45 % duty against 0.19 ns before the arbiter (ngspice runs of the extracted top).
