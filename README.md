# clockphase-driver

clockphase-driver is the sampling-clock front end of a microcontroller's switched-capacitor ADC on
SKY130. It turns the 1.8 V core clock into two non-overlapping 3.3 V phases and drives the two
transmission gates around a 1 pF MIM sampling capacitor. Phase 1 connects the input pin vin to the
capacitor's top plate vsamp while clk is high. Phase 2 connects vsamp to the converter pin vout while
clk is low.

Each request is set only when the other phase's 3.3 V NMOS gate is seen low through a down-shifter
and the other request has been withdrawn. A request is then held until its own gate is seen high,
so a power-down release gives a whole first pulse. The two requests meet in an arbiter whose grants
cannot both pass, and each set enable needs the clock and the buffered clock at its level, so no
clock waveform overlaps the phases. The level shifters and gate buffers sit between the arbiter and
the switch gates, inside that loop, so the non-overlap at the gates cannot fall below the loop
delay at any corner. In the classic generator the cross-coupled NANDs take their feedback from
their own core-side outputs, and the shifters and buffers sit outside the loop.
doc/datasheet.rst is the datasheet.

```
          core domain (vdd)                                  analog domain (vdda)

clk ─┬─► arbiter, side 1 ─► filter ─► drive1 ─┬─► level shifter ─► buffer, 3 stages ─► g1n ─┐
     │     set: clk high, g2n seen low          └─► level shifter ─► buffer, 2 stages ─► g1p ─┤ switch 1: vin to vsamp
     │     held until g1n is seen high                                                        │
pd ──┤        ▲ │ each side holds the other off; pd clears both, released after two clk rises │ 1 pF MIM: vsamp to vss
     │        │ ▼                                                                             │
     └─► arbiter, side 2 ─► filter ─► drive2 ─┬─► level shifter ─► buffer, 3 stages ─► g2n ─┤ switch 2: vsamp to vout
           set: clk low, g1n seen low           └─► level shifter ─► buffer, 2 stages ─► g2p ─┘
           held until g2n is seen high

   g1n ─► down-shifter ─► arbiter            g2n ─► down-shifter ─► arbiter
```

Each grant drives one inverter, which feeds both shifters of its phase. The loop needs no delay of
its own, since the shifters and buffers give the non-overlap, and a shorter loop lets the clock run
to 80 MHz. A phase turns on when its drive falls, so the shifter outputs fall through their input
NMOS, the fast edge, and both gates of the switch take that edge. The NMOS-gate buffer has three
stages and the PMOS-gate buffer two, and the NMOS gate is meant to be the last of its pair to cross
at turn-off, because the loop senses only the NMOS gate.

pd clears both requests and sets both flip-flops of the release synchroniser at once. Its release
therefore waits for two rising clk edges, and request 1 always sets first. This holds for a static
pd and for pd pulses of 2 ns and longer, which the pulses bench covers. A shorter pulse can fail to
clear both requests or to set both flip-flops, so that its power-down comes a clock period late or
its release follows a single rising clk edge.

No clock waveform overlaps the phases. A clock edge that comes while a request is being set either
lets that request through, to be held until its own gate is seen high, or drops it before its grant
leaves the arbiter, and while the arbiter is undecided neither grant passes. The clock pulse bench
drives single clk pulses from 0.2 ns to 10 ns, high and low, each from a settled level, and counts
an off gate as on once it has moved 15 % of vdda from its off rail. At tt and ff_cold it also steps
pulses by 1 ps across the width at which the arbiter resolves.

In the CI run of commit 104196d no pulse of any width overlapped the phases at any corner, and no
pulse started from an unsettled state. The coarse run at ss_cold stopped on a time step at its last
point there, and its figures come from the CI run of commit c1d1a7a, which ends the run off the
time grid. A gap is the least time from the last gate of one phase within 15 %
of vdda of its off rail to the first gate of the other leaving it.

| corner | coarse sweep, 0.2 to 10 ns: overlaps, least gap | 1 ps sweeps, high and low: least gap | short sweep: overlaps | runts, shortest on time |
|---|---|---|---|---|
| tt | 0, 1.456 ns | 1.459 and 1.459 ns | 0 | 0, 2.05 ns |
| ss_hot | 0, 2.145 ns | | 0 | 3, 2.88 ns |
| ss_cold | 0, 2.193 ns | | 0 | 0, 2.55 ns |
| ff_cold | 0, 1.063 ns | 1.065 and 1.065 ns | 0 | 0, 1.53 ns |
| fs_cold | 0, 1.764 ns | | 0 | 0, 1.97 ns |

The three runts at ss_hot are dips of the gates that are on, down to 79 % of vdda on g2n after the
shortest high pulses, which turn phase 2 off part way and back on.

The 45 to 55 % duty range still buys the rest of the specification: each phase-1 pulse inside the
clock's high time, whole pulses on the gates, a switch closed for most of its half period, and the
figures that are anchored to the clock edges. A shorter clk level can shorten or drop the phase that
is on. Before the arbiter, high pulses of 2.394 to 2.528 ns at tt and 1.718 to 1.832 ns at ff_cold
(widths at clk) overlapped the phases by up to 2.12 ns (`make clock-pulses` on commit ccf062f, case
G2 of doc/design_review.rst, windows in tests/cases/clock_pulse_windows_before.toml).

## Layout

![layout](doc/layout.png)

The whole circuit is drawn by Magic Tcl scripts in layout/, one a cell, from the kit's own devices
with wires at explicit coordinates. It measures 85 x 79 um (0.0067 mm2). The switches sit at the
bottom with the capacitor between them, its top plate on vsamp. The gate buffers stand on their
switch, the two shifters and the down-shifter of each phase above them, and the phase generator on
top. The phase-2 path is the mirror image of the phase-1 path about the capacitor's centre line, and
the two shifters of a phase and the two buffers of a switch stand side by side. A ring of substrate
taps on vss encloses the thick-oxide part, and the vdd and vdda n-wells keep the kit's spacing. vss
has one port.

## Results

Every row of the specification is judged on the extracted netlist of the drawn top, with its
parasitic capacitance, at the five corners: tt (27 C, 1.8 V, 3.3 V), ss_hot (85 C), ss_cold
(-40 C), ff_cold and fs_cold (-40 C), each slow corner at the lowest supplies and each fast one at
the highest. The extracted column comes from `signoff run signoff/clockphase.toml` in `.ci/run`,
on a clean clone of commit 104196d. The schematic columns come from `make schematic` on commit
16e2d06, which holds the same circuit, on the schematic with estimated wire loads and without
mismatch. Each net of the schematic, in the top and inside each leaf instance, carries to vss the
wiring capacitance that the extracted netlist of the drawn top gives that net, and a coupling
capacitor is counted on both of its nets. This run covers the phases, function and ron rows only.
The flip rows instance the level shifter alone, so they run on its schematic in both runs.

| row | limit | schematic, tt | schematic, worst | extracted, tt | extracted, worst | status |
|---|---|---|---|---|---|---|
| nonoverlap_min | at least 1 ns | 1.60 ns | 1.20 ns, ff_cold | 1.60 ns | 1.18 ns, ff_cold | met |
| nonoverlap_max | at most 5 ns | 1.62 ns | 2.32 ns, ss_cold | 1.61 ns | 2.34 ns, ss_hot | met |
| gate_skew | at most 300 ps | 86 ps | 129 ps, ss_hot | 92 ps | 140 ps, ss_hot | met |
| nonoverlap_mismatch_mean | at least 0.6 ns at ff_cold | not run | not run | | 1.18 ns | met |
| nonoverlap_mismatch_sigma | mean less 4 sigma at least 0.6 ns (stretch) | not run | not run | | 6.0 ps; mean less 4 sigma 1.15 ns | met |
| ron | at most 300 ohm at ss_hot | | met, no figure | | met, no figure | met |
| flip_p1n/p1p/p2n/p2p_mean | at most 1.5 V at ss_cold, 3.6 V | | | | 1.137 to 1.139 V (leaf schematic) | met |
| flip_..._sigma | mean plus 4 sigma at most 1.5 V (stretch, 1.35 V) | | | | 4.1 to 4.9 mV; mean plus 4 sigma 1.159 V | met |
| power | at most 1 mW at tt | 0.652 mW | | 0.675 mW | | met |
| function_tt | at most 10 mV at tt | 1.84 mV | | 1.97 mV | | met |
| function | at most 10 mV | 1.84 mV | 4.28 mV, ss_cold | 1.97 mV | 4.34 mV, ss_cold | met |
| function_nonoverlap | at least 1 ns | 1.60 ns | 1.20 ns, ff_cold | 1.60 ns | 1.18 ns, ff_cold | met |
| powerdown_off | at most 5 % | not run | not run | 0.013 % | 0.014 %, ss_hot | met |
| powerdown_nonoverlap | at least 1 ns | not run | not run | 1.61 ns | 1.18 ns, ff_cold | met |
| nonoverlap_80mhz | at least 1 ns at 80 MHz (stretch) | 1.60 ns | 1.20 ns, ff_cold | 1.60 ns | 1.18 ns, ff_cold | met |
| model_agreement | at most 150 ps | | | 11.1 ps | 21.5 ps, ss_cold | met |

The extracted netlist of the drawn top holds 789 fF of wiring capacitance, which slows the loop.
Before the arbiter, the bare schematic without that wiring gave a least non-overlap of 0.79 ns at
ff_cold (commit 7c21c0b), below the 1 ns limit, so the drawn wiring carries part of the margin
there. The arbiter's release path is shorter than the latches it replaced, so the least
non-overlap at ff_cold fell from 1.27 ns to 1.18 ns, and the 80 MHz margin at ss_hot grew. The
least non-overlap over 100 mismatch samples at ff_cold had a mean of 1.18 ns and a sigma of 6.0 ps.
signoff/clockphase_drawn.toml, run in the same `.ci/run`, passed DRC, LVS and extraction of the
top, and its row drawn_nonoverlap gave 1.60 ns at tt, 2.33 ns at ss_cold and 1.18 ns at ff_cold.

The ron row is met on both netlists, but the table gives no figure for it: its bench's ramp reads
below the switch's resistance at DC, for the reason given under the datasheet's Electrical
characteristics.

The model agreement compares the real-number model, whose delays come from the extracted top at
each corner, with the whole extracted circuit at 40 MHz, 45 and 55 % duty (model bench). The
model's own least non-overlap is held by the project rows below, and its largest one by a budget
of 2.8 ns, the handover that the loop of a half period can take at 80 MHz with 45 % duty.

The project's own rows hold what the design review added: the flip supply at fs_cold, where the
shifter needs the most core supply; pd pulses of 2 ns and 10 ns that end around both clock edges;
power-up with request 1, request 2 or both forced set, in both supply orders; the rise delay of
one level shifter on its block bench; and the model's non-overlap. They run in the same signoff
run.

| row | limit | extracted, tt | worst | status |
|---|---|---|---|---|
| flip_fs_p1n/p1p/p2n/p2p_mean | at most 1.5 V at fs_cold | | 1.197 to 1.198 V (leaf schematic) | met |
| flip_fs_..._sigma | mean plus 4 sigma at most 1.5 V | | 3.7 to 4.7 mV; mean plus 4 sigma 1.217 V | met |
| powerup_forced_off | at most 5 % of vdda while pd is high | 0.027 % | 0.030 %, ss_hot | met |
| powerup_forced_nonoverlap | at least 1 ns after pd falls | 1.60 ns | 1.18 ns, ff_cold | met |
| pd_pulse_nonoverlap | at least 1 ns | 1.60 ns | 1.18 ns, ff_cold | met |
| pd_pulse_release | at least 2 rising clk edges | 2 | 2 | met |
| pd_pulse_phase_order | no release that starts with phase 2 | 0 | 0 | met |
| pulse_overlaps, pulse_short_overlaps | no interval with both phases on | 0 | 0 at every corner | met |
| pulse_nonoverlap | at least 1 ns | 1.46 ns | 1.06 ns, ff_cold | met |
| pulse_fine_... | no overlap and at least 1 ns after 1 ps sweeps, high and low | 1.46 ns | 1.07 ns, ff_cold | met |
| pulse_unsettled, pulse_short_unsettled | no pulse that starts unsettled | 0 | 0 | met |
| shifter_rise | at most 1 ns | 0.54 ns (leaf schematic) | 0.74 ns, ss_hot | met |
| loop_nonoverlap_min | at least 1 ns (model) | 1.59 ns | 1.18 ns, ff_cold | met |
| loop_nonoverlap_max | at most 5 ns (model) | 1.59 ns | 2.31 ns, ss_hot | met |
| loop_handover_max | at most 2.8 ns (model) | 1.59 ns | 2.31 ns, ss_hot | met |

The loop of one half period runs from the off-going request through its shifter's rise and buffer's
turn-off to its NMOS gate, over the handover to the other NMOS gate, and on to the release of the
on-going request's hold. It takes 3.70 ns at tt and 5.24 ns at ss_hot in the model (`make
model-sweep` on commit b8612e1), so an 80 MHz clock with 45 % duty, whose high time is 5.63 ns,
works at every corner. doc/failures.rst gives the loop before and after it was shortened, and
doc/datasheet.rst the frequency at which each corner stops.

Every block bench was also run once at the crossings of the specification's ranges (slow and cold
at the lowest supplies, fast and hot at the lowest supplies, and slow transistors with low passives
against fast ones with high passives). Every block gave its figures at each of them, and
doc/crossings.rst holds every figure (`make crossings` on commit b8612e1, on the leaf schematics).
Power-up from 0 V in both supply orders, with pd high, was run over 30 mismatch samples at tt and at
ff, 85 C, 3.6 V on the extracted netlist (`make powerup-mismatch` on commit b7b0f26). No switch gate
left its off rail by more than 0.016 % of vdda while pd was high, and the least non-overlap after
pd fell was 1.41 ns. On the schematic without wire loads the same run gave 0.93 ns at ff, which is
why it now runs on the extracted netlist.

### Held sample

The specification judges the switch gates and the track error before phase 1 opens. What the
converter receives is judged by two more benches on the extracted top, at tt and at the corners where
a run at all five corners was worst (`make sampling`, which runs them all). The sampling bench takes
64 samples of a coherent sine from 50 ohm at 7/64 and 31/64 of a 40 MHz clock, reading vsamp after
phase 1 has opened and the converter's node after phase 2 has opened. A 1 pF capacitor that a kit
transmission gate resets to vdda/2 in every phase 1 stands in for the converter. The sampling_dc
bench holds vin at 17 levels from 0 V to vdda, and then steps it by 1 V with pd high. Each project
row holds the worst figure of `make sampling` on commit 6702f13 less a margin, and the two stretch
rows carry the goal of a 12-bit converter, which the driver does not reach. The figures below come
from that run.

| row | limit | extracted, tt | worst | status |
|---|---|---|---|---|
| sampling_sfdr_7 | converter's SFDR at 7/64, at least 39 dB | 43.6 dB | 42.7 dB, ff_cold | met |
| sampling_sfdr_31 | converter's SFDR at 31/64, at least 36 dB | 41.9 dB | 39.6 dB, ss_hot | met |
| sampling_enob_31 | effective bits at 31/64, at least 5.1 | 6.05 | 5.63, ss_cold | met |
| sampling_residual | held value from a line, at most 25 mV | 14.5 mV | 19.2 mV, ff_cold | met |
| sampling_error | held value less vin, at most 200 mV | 120 mV | 150 mV, ff_cold | met |
| sampling_feedthrough | share of a step on vin with both switches open, at most 2 % | 1.43 % | 1.58 %, ff_cold | met |
| sampling_sfdr_12bit | at least 74 dB at 31/64 (stretch) | 41.9 dB | 39.6 dB, ss_hot | unmet |
| sampling_residual_12bit | at most 0.8 mV (stretch) | 14.5 mV | 19.2 mV, ff_cold | unmet |

The switch's charge injection sets these figures. At tt the held value lies 80 mV below vin at 0 V
and 120 mV above it at vdda, and a fitted line leaves up to 19 mV at ff_cold. The feedthrough was 2.6 % at tt and
2.9 % at ff_cold before the switch's source and drain wiring was redrawn (doc/failures.rst).
doc/datasheet.rst gives every corner and what removes the injection.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| clk | input | vdd | core clock, up to 40 MHz, 45 to 55 % duty; phase 1 follows its high level |
| pd | input | vdd | power-down, static; high opens both switches at once, release is synchronised to clk |
| vin | analog | vdda | sampled input pin, 0 V to vdda |
| vout | analog | vdda | converter side of the phase-2 switch |
| vdd | supply | | core supply, 1.6 to 1.95 V |
| vdda | supply | | analog supply, 3.0 to 3.6 V |
| vss | ground | | common ground and substrate |

The switch gates (g1n, g1p, g2n, g2p) and the capacitor's top plate (vsamp) are labelled nets of the
top cell, and the benches probe them by name on the schematic and on the extracted layout. pd must
be high while the supplies ramp.

## Views

| view | path |
|---|---|
| leaf schematics and symbols (xschem) | xschem/phase_generator, level_shifter, down_shifter, gate_buffer_n, gate_buffer_p, transmission_gate |
| assembly (SPICE) | spice/clockphase.spice |
| layout (Magic Tcl, one script a cell, and the top) | layout/*.tcl, with layout/draw.tcl for the shared drawing procedures |
| whole-circuit benches (ngspice) | benches/phases.sp, function.sp, ron.sp, flip.sp, powerdown.sp, pulses.sp, powerup.sp, sampling.sp, sampling_dc.sp, clock_pulses.sp |
| real-number model (SystemVerilog, Icarus) | model/clockphase.sv, with its testbench model/testbench.sv, its reset test model/reset_test.sv, its pulse test model/pulse_test.sv, the sweep model/sweep.py and the pulse sweep model/runts.py |
| model bench | benches/model.py, which runs benches/model_blocks.sp on the extracted top cut at the phase generator's sensing inputs and benches/model_latch.sp on the drawn generator alone for the model's delays, and benches/model_circuit.sp for the extracted circuit |
| classic generator, for comparison | xschem/classic_generator, spice/classic.spice, benches/classic.toml, classic.sp and classic.py |
| noise estimate | benches/noise.sp and noise.py |
| block benches (ngspice) | benches/blocks/ |
| measurements (Python, numpy) | measure/ |
| sign-off configurations | signoff/clockphase.toml (every row, on the extracted netlist), with the locked signoff/clockphase.limits.toml, and signoff/clockphase_drawn.toml (DRC, LVS and extraction of the drawn top) |
| planted faults | tests/faults/ |
| open items | signoff/pending |
| datasheet | doc/datasheet.rst, with its plots doc/gates.png, held_error.png, classic.png, flip.png, model_sweep.png and layout.png, drawn by doc/plots/, benches/classic.py, model/sweep.py and layout/picture.py |
| design review, failures, bench times, range crossings, classic comparison, noise estimate | doc/ |

Netlists are generated from the schematics into build/netlist by `make netlist`, and
build/netlist/clockphase.spice holds the assembly with its leaf cells, the schematic that LVS matches.
`make layout` runs the Magic scripts into build/layout. The sources of the powerdown and pulses
benches are generated by benches/powerdown_stimulus.py, the clock of the clock pulse bench by
benches/clock_pulses_stimulus.py, and doc/crossings.rst by benches/crossings.py.
doc/layout.png is drawn by `make picture`, doc/classic.csv and classic.png by `make classic`,
doc/model_sweep.csv and model_sweep.png by `make model-sweep`, doc/model_runts.csv by `make model-runts`,
doc/held_error.png by `make sampling`,
and doc/gates.png and flip.png by `make plots`.

## Use

The project needs the `signoff` command, ngspice, xschem, Magic, Netgen, Icarus Verilog (iverilog and
vvp), Python 3 with pip, and the SKY130 kit under $PDK_ROOT. `signoff` is the project's sign-off: only its last line SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

```
python3 -m pip install -r requirements.txt && make typical
make test
```

The first command draws the circuit and runs it at typical on its extracted netlist (phases and
function benches) and prints its figures. The second runs the measurement tests. Other targets:

| target | what it runs |
|---|---|
| `make blocks` | each block bench at typical |
| `make schematic` | the phases, function and ron rows at every corner, without mismatch, on the schematic with estimated wire loads (build/netlist/clockphase_wired.spice, each net carrying its wiring capacitance from the extracted drawn top) |
| `make sampling` | the sampling and sampling_dc benches at every corner on the extracted netlist, then doc/held_error.png |
| `make clock-pulses` | the clock pulse bench on the extracted netlist, its coarse sweep at every corner and its 1 ps sweeps about each edge of the overlap windows at tt and ff_cold, into build/clock_pulses, with the windows in build/clock_pulses/windows.toml |
| `make crossings` | each block bench at the range crossings, into doc/crossings.rst |
| `make powerup-mismatch` | power-up from 0 V in both supply orders, 30 mismatch samples at tt and at ff, 85 C, 3.6 V, on the extracted netlist |
| `make picture` | doc/layout.png |
| `make classic` | the classic generator beside this design on the schematic at the five corners and at ff, 1.95 V, 3.0 V, -40 C, into doc/classic.csv and classic.png |
| `make model-sweep` | the loop bench at the five corners, then the model from 1 to 100 MHz at 40 to 60 % duty, into doc/model_sweep.csv and model_sweep.png; it prints the loop budget of each corner |
| `make model-runts` | the loop bench at the five corners, then single high and low clk pulses from 0.1 ns to 25 ns in 10 ps steps through the model, each from a settled level, into doc/model_runts.csv |
| `make plots` | doc/gates.png (tt, extracted) and doc/flip.png (100 mismatch samples at ss_cold and fs_cold) |
| `make noise` | the .noise check of kT/C at three temperatures |
| `make signoff` | both sign-off configurations |

`.ci/run` is what CI runs. It ends with the CPU time it used: on a clean clone of commit c1d1a7a it
took 23 min 18 s on 8 cores and 159.1 CPU minutes, about 80 minutes on 2 cores (doc/timing.rst).

## Sign-off

`signoff run signoff/clockphase.toml` judges every locked row, and the project rows below, on the
extracted netlist of the drawn top at the five corners. `signoff run signoff/clockphase_drawn.toml`
runs DRC, LVS and extraction of the top and holds its least non-overlap at tt, ss_cold and ff_cold.
Five planted faults, each a patch that the faults check applies to a copy, must be caught:

| fault | slip | caught by |
|---|---|---|
| tests/faults/unmirrored_shifter_drop.patch | the drop from each shifter output to its buffer is drawn for phase 1 only | LVS of the drawn top |
| tests/faults/long_shifter_limiter.patch | the shifter's current limiters are drawn 1.5 um long | the row shifter_rise |
| tests/faults/long_shifter_input.patch | the shifter's input NMOS are 1.5 um long in its schematic | the row shifter_rise |
| tests/faults/swapped_shifter_delays.patch | the model takes the phase-1 NMOS-gate shifter's rise delay for its fall | the row model_agreement |
| tests/faults/uncoupled_arbiter.patch | the arbiter is drawn without its cross-coupling, in schematic and layout | the row pulse_short_overlaps |

The model takes its delays from the extracted top, so a slip in a leaf schematic alone no longer
reaches it, and the model's own fault is planted in the model. Without its cross-coupling each side
of the arbiter is a latch of its own, and a high pulse that ends after request 1 is granted but
before g1n is seen high lets request 2 set as well.

A sixth patch, tests/faults/model_overlapping_enables.patch, is applied by the model's pulse test
in `make test`. It puts the set gates and NAND latches of the generator before the arbiter back
into a copy of the model, whose high-pulse sweep must then overlap within 50 ps of the transistor
windows recorded before the arbiter at tt and ff_cold, while the model itself, with the arbiter's
delays, must never overlap.

The phase generator is transistor-level, because its delays are its function and a logic
synthesiser would remove them. The driver therefore has no synthesised logic, and the
specification's logic bench, flow, slack rows and logic fault do not apply. It has no feedback
amplifier and no self-biased block, so no stability or start-up row applies beyond the power-up
cases.

`.ci/run` must end with SIGNOFF PASS for both configurations, every fault caught, and the model's
testbench, reset test and pulse test passing in `make test` and, with each corner's delays, in the
model and loop benches. The CI run of commit 104196d, whose figures the tables above give, stopped
on three items that were then mended: the coarse clock-pulse run at ss_cold failed on a time step at
its last point, the uncoupled arbiter locked up at fs_cold so that its short sweep gave no figure,
and the schematic shifter fault no longer reached the model (doc/failures.rst). On a clean clone of
commit c1d1a7a, after those repairs, both configurations ended SIGNOFF PASS with every fault caught
and 293 tests passed, and every figure of the tables above came out the same. The held-sample stretch rows were printed
as missed, as stretch rows gate nothing. signoff/pending holds one item, which no row of the
specification covers: the 12-bit goal of the held sample.
