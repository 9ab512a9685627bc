# clockphase-driver

clockphase-driver is the sampling-clock front end of a microcontroller's switched-capacitor ADC on
SKY130. It turns the 1.8 V core clock into two non-overlapping 3.3 V phases and drives the two
transmission gates around a 1 pF MIM sampling capacitor. Phase 1 connects the input pin vin to the
capacitor's top plate vsamp while clk is high. Phase 2 connects vsamp to the converter pin vout while
clk is low.

Each request latch is released only when the other phase's 3.3 V NMOS gate is seen low through a
down-shifter and the other request has been withdrawn. A request is then held until its own gate is
seen high, so a short clock pulse or a power-down release gives a whole pulse and never a runt. The
level shifters and gate buffers sit between the latch and the switch gates, inside that loop, so the
non-overlap at the gates cannot fall below the loop delay at any corner. In the classic generator the
cross-coupled NANDs take their feedback from their own core-side outputs, and the shifters and
buffers sit outside the loop.

```
          core domain (vdd)                                  analog domain (vdda)

clk ─┬─► request latch 1 ─► delay chain ─► drive1 ─┬─► level shifter ─► buffer, 3 stages ─► g1n ─┐
     │     set: g2n seen low, request 2 withdrawn  └─► level shifter ─► buffer, 2 stages ─► g1p ─┤ switch 1: vin to vsamp
     │     held until g1n is seen high                                                           │
pd ──┤   pd clears both requests at once; its release waits for two rising clk edges             │ 1 pF MIM: vsamp to vss
     │                                                                                           │
     └─► request latch 2 ─► delay chain ─► drive2 ─┬─► level shifter ─► buffer, 3 stages ─► g2n ─┤ switch 2: vsamp to vout
           set: g1n seen low, request 1 withdrawn  └─► level shifter ─► buffer, 2 stages ─► g2p ─┘
           held until g2n is seen high

   g1n ─► down-shifter ─► latches            g2n ─► down-shifter ─► latches
```

Both shifters of a phase take the same drive signal. A phase turns on when its drive falls, so the
shifter outputs fall through their input NMOS, the fast edge, and both gates of the switch take that
edge. The NMOS-gate buffer has three stages and the PMOS-gate buffer two, and the NMOS gate is meant
to be the last of its pair to cross at turn-off, because the loop senses only the NMOS gate.

pd clears both requests and sets both flip-flops of the release synchroniser at once. Its release
therefore waits for two rising clk edges however short the pd pulse was, and request 1 always sets
first.

## Layout

![layout](doc/layout.png)

The whole circuit is drawn by Magic Tcl scripts in layout/, one a cell, from the kit's own devices
with wires at explicit coordinates. It measures 87 x 77 um (0.0067 mm2). The switches sit at the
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
on a clean clone of commit a007235. The schematic column comes from `make schematic` on the same
commit, on the schematic without wire loads or mismatch; it runs the phases, function and ron rows
only. The flip rows instance the level shifter alone, so they run on its schematic in both runs.

| row | limit | schematic, tt | schematic, worst | extracted, tt | extracted, worst | status |
|---|---|---|---|---|---|---|
| nonoverlap_min | at least 1 ns | 2.20 ns | 1.73 ns, ff_cold | 3.24 ns | 2.46 ns, ff_cold | met |
| nonoverlap_max | at most 5 ns | 2.29 ns | 3.04 ns, ss_hot | 3.29 ns | 4.65 ns, ss_cold | met |
| gate_skew | at most 300 ps | 77 ps | 104 ps, ss_hot | 70 ps | 139 ps, ss_hot | met |
| nonoverlap_mismatch_mean | at least 0.6 ns at ff_cold | not run | not run | | 2.46 ns | met |
| nonoverlap_mismatch_sigma | mean less 4 sigma at least 0.6 ns (stretch) | not run | not run | | 20.6 ps; mean less 4 sigma 2.38 ns | met |
| ron | at most 300 ohm at ss_hot | | 159 ohm | | 157 ohm | met |
| flip_p1n/p1p/p2n/p2p_mean | at most 1.5 V at ss_cold, 3.6 V | | | | 1.219 to 1.221 V (leaf schematic) | met |
| flip_..._sigma | mean plus 4 sigma at most 1.5 V (stretch) | | | | 6.6 to 7.4 mV; mean plus 4 sigma 1.251 V | met |
| power | at most 1 mW at tt | 0.545 mW | | 0.731 mW | | met |
| function_tt | at most 10 mV at tt | 3.58 mV | | 4.25 mV | | met |
| function | at most 10 mV | 3.58 mV | 4.34 mV, ss_hot | 4.25 mV | 5.04 mV, ss_hot | met |
| function_nonoverlap | at least 1 ns | 2.20 ns | 1.73 ns, ff_cold | 3.24 ns | 2.46 ns, ff_cold | met |
| powerdown_off | at most 5 % | not run | not run | 0.011 % | 0.012 %, ss_hot | met |
| powerdown_nonoverlap | at least 1 ns | not run | not run | 3.26 ns | 2.50 ns, ff_cold | met |
| nonoverlap_80mhz | at least 1 ns at 80 MHz (stretch) | 2.20 ns | no figure at ss_hot and ss_cold | no figure | 2.46 ns at ff_cold, no figure elsewhere | unmet, pending |
| model_agreement | at most 150 ps | | | | | pending: no model yet |

The least non-overlap over 100 mismatch samples at ff_cold had a mean of 2.46 ns and a sigma of
20.6 ps. The extracted netlist of the drawn top holds 814 fF of wiring capacitance, which slows the
loop: the non-overlap grows by about 1 ns at tt and by 1.6 ns at ss_cold, and the power at tt by
a third. signoff/clockphase_drawn.toml, run in the same `.ci/run`, passed DRC, LVS and extraction
of the top, and its row drawn_nonoverlap gave 3.24 ns at tt and 2.46 ns at ff_cold.

The project's own rows hold what the design review added: the flip supply at fs_cold, where the
shifter needs the most core supply; pd pulses of 2 ns and 10 ns that end around both clock edges;
power-up with request 1, request 2 or both forced set, in both supply orders; and the rise delay of
one level shifter on its block bench. They run in the same signoff run.

| row | limit | extracted, tt | worst | status |
|---|---|---|---|---|
| flip_fs_p1n/p1p/p2n/p2p_mean | at most 1.5 V at fs_cold | | 1.293 to 1.294 V (leaf schematic) | met |
| flip_fs_..._sigma | mean plus 4 sigma at most 1.5 V | | 9.2 to 9.7 mV; mean plus 4 sigma 1.332 V | met |
| powerup_forced_off | at most 5 % of vdda while pd is high | 0.023 % | 0.025 %, ss_hot | met |
| powerup_forced_nonoverlap | at least 1 ns after pd falls | 3.26 ns | 2.50 ns, ff_cold | met |
| pd_pulse_nonoverlap | at least 1 ns | 3.26 ns | 2.50 ns, ff_cold | met |
| pd_pulse_release | at least 2 rising clk edges | 2 | 2 | met |
| pd_pulse_phase_order | no release that starts with phase 2 | 0 | 0 | met |
| shifter_rise | at most 2 ns | 1.05 ns (leaf schematic) | 1.46 ns, ss_hot | met |

At 80 MHz the high time is 5.6 to 6.9 ns. At the slow corners the off-going phase's turn-off and
the non-overlap together outlast it, so phase 1 first crosses after clk has fallen. The gates
still do not overlap, but the measurement refuses a phase outside its half period. On the
schematic the row gives a figure at tt, ff_cold (1.73 ns) and fs_cold (2.58 ns); on the extracted
netlist, with its slower loop, at ff_cold alone. The row is a stretch row and stays open in
signoff/pending.

Every block bench was also run once at the crossings of the specification's ranges (slow and cold
at the lowest supplies, fast and hot at the lowest supplies, and slow transistors with low passives
against fast ones with high passives). Every block worked at each of them, and doc/crossings.rst
holds every figure (`make crossings` on commit a007235, on the leaf schematics). Power-up from 0 V
in both supply orders, with pd high, was run over 30 mismatch samples at tt and at ff, 85 C, 3.6 V
on the schematic (`make powerup-mismatch` on commit a007235): no switch gate left its off rail by
more than 0.012 % of vdda while pd was high, and the least non-overlap after pd fell was 1.92 ns.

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
| whole-circuit benches (ngspice) | benches/phases.sp, function.sp, ron.sp, flip.sp, powerdown.sp, pulses.sp, powerup.sp |
| block benches (ngspice) | benches/blocks/ |
| measurements (Python, numpy) | measure/ |
| sign-off configurations | signoff/clockphase.toml (every row, on the extracted netlist), with the locked signoff/clockphase.limits.toml, and signoff/clockphase_drawn.toml (DRC, LVS and extraction of the drawn top) |
| planted faults | tests/faults/ |
| open items | signoff/pending |
| design review, failures, bench times, range crossings, layout picture | doc/ |

Netlists are generated from the schematics into build/netlist by `make netlist`, and
build/netlist/clockphase.spice holds the assembly with its leaf cells, the schematic that LVS matches.
`make layout` runs the Magic scripts into build/layout. The sources of the powerdown and pulses
benches are generated by benches/powerdown_stimulus.py, and doc/crossings.rst by benches/crossings.py.
doc/layout.png is drawn by `make picture`.

## Use

The project needs the `signoff` command, ngspice, xschem, Magic, Netgen, Python 3 with pip, and the
SKY130 kit under $PDK_ROOT. `signoff` is the project's sign-off: only its last line SIGNOFF PASS is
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
| `make schematic` | the phases, function and ron rows on the schematic at every corner, without mismatch; it exits non-zero while the 80 MHz stretch row gives no figure at the slow corners |
| `make crossings` | each block bench at the range crossings, into doc/crossings.rst |
| `make powerup-mismatch` | power-up from 0 V in both supply orders, 30 mismatch samples at tt and at ff, 85 C, 3.6 V |
| `make picture` | doc/layout.png |
| `make signoff` | both sign-off configurations |

`.ci/run` is what CI runs. It ends with the CPU time it used.

## Sign-off

`signoff run signoff/clockphase.toml` judges every locked row, and the project rows below, on the
extracted netlist of the drawn top at the five corners. `signoff run signoff/clockphase_drawn.toml`
runs DRC, LVS and extraction of the top and holds its least non-overlap at tt, ss_cold and ff_cold.
Two planted faults, each a patch that the faults check applies to a copy, must be caught:

| fault | slip | caught by |
|---|---|---|
| tests/faults/unmirrored_shifter_drop.patch | the drop from each shifter output to its buffer is drawn for phase 1 only | LVS of the drawn top |
| tests/faults/long_shifter_limiter.patch | the shifter's current limiters are drawn 1.5 um long | the row shifter_rise |

The driver has no synthesised logic, so the specification's logic bench, flow and logic fault do not
apply. It has no feedback amplifier and no self-biased block, so no stability or start-up row
applies beyond the power-up cases. The real-number model, its agreement row, the fault that must
move it and the datasheet are not built yet and stand in signoff/pending.
