# clockphase-driver

clockphase-driver is the sampling-clock front end of a microcontroller's switched-capacitor ADC on
SKY130. It turns the 1.8 V core clock into two non-overlapping 3.3 V phases and drives the two
transmission gates around a 1 pF MIM sampling capacitor. Phase 1 connects the input pin vin to the
capacitor's top plate vsamp while clk is high. Phase 2 connects vsamp to the converter pin vout while
clk is low.

The classic generator closes its non-overlap loop with cross-coupled NANDs in the core domain. Its
level shifters and gate buffers sit outside that loop, so their unequal rise and fall delays eat the
margin at low core supply and at the slow corner. Here each request latch is released only when the
other phase's 3.3 V NMOS gate is seen low through a down-shifter and the other request has been
withdrawn. A request is then held until its own gate is seen high, so a short clock pulse or a
power-down release gives a whole pulse and never a runt. Every delay between the latch and the switch
gates is inside the loop, so the non-overlap at the gates cannot fall below the loop delay at any
corner.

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
edge. The NMOS-gate buffer has three stages and the PMOS-gate buffer two, and the NMOS gate is the
last of its pair to cross at turn-off, because the loop senses only the NMOS gate.

## Results

Every figure below comes from the schematic netlists with estimated wire loads, in one `signoff run`
made by `.ci/run` on a clean clone of commit 48ed016. No layout exists yet, so no figure comes from an
extracted netlist, and the model's agreement row is not measured. The corners are tt (1.8 V, 3.3 V,
27 C), ss_hot (1.6 V, 3.0 V, 85 C), ss_cold (1.6 V, 3.0 V, -40 C), ff_cold (1.95 V, 3.6 V, -40 C) and
fs_cold (1.6 V, 3.6 V, -40 C).

| row | limit | tt | worst, where | status |
|---|---|---|---|---|
| least non-overlap, 40 MHz, 45 and 55 % duty | at least 1.0 ns | 2.44 ns | 1.91 ns, ff_cold | met |
| largest non-overlap, 40 MHz | at most 5.0 ns | 2.46 ns | 3.41 ns, ss_cold | met |
| gate skew of either switch, vin at 0 V, vdda/2 and vdda | at most 300 ps | 88 ps | 147 ps, ss_hot | met |
| non-overlap over 100 mismatch samples, mean less four sigma | at least 0.6 ns | | 1.85 ns (mean 1.90 ns, sigma 12 ps), ff_cold | met |
| on-resistance of either switch, 0 V to vdda | at most 300 ohm | | 159.5 ohm, ss_hot | met |
| flip supply over 100 mismatch samples, mean plus four sigma, worst of four shifters | at most 1.50 V | | 1.251 V (mean 1.221 V, sigma 7.4 mV), ss_cold at 3.6 V | met |
| power from both supplies, 40 MHz | at most 1.0 mW | 0.574 mW | | met |
| track error sampling a full-swing sine through 50 ohm | at most 10 mV | 3.11 mV | 3.94 mV, ss_hot | met |
| least non-overlap while sampling the sine | at least 1.0 ns | 2.44 ns | 1.91 ns, ff_cold | met |
| distance of any gate from its off rail in power-down | at most 5 % | 0.012 % | 0.013 %, ss_hot | met |
| least non-overlap over power-up and pd changes | at least 1.0 ns | 2.45 ns | 1.91 ns, ff_cold | met |
| model against transistors, non-overlap | at most 150 ps | | | not built |
| stretch: flip supply at 1.35 V | at most 1.35 V | | 1.251 V, ss_cold at 3.6 V | met |
| stretch: least non-overlap at 80 MHz | at least 1.0 ns | 2.44 ns | 1.91 ns at ff_cold; not measured at ss_hot and ss_cold, and at fs_cold with 55 % duty | missed |

At 80 MHz and the slow corners, phase 1 first crosses after clk has fallen, because the off-going
phase's turn-off and the non-overlap together take longer than the 5.6 ns high time. The gates still
do not overlap, but the measurement refuses a phase outside its half period. The open items, with
their reasons, are listed in signoff/pending.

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

The switch gates (g1n, g1p, g2n, g2p) and the capacitor's top plate (vsamp) are named nets of the
assembly, and the benches probe them by name. pd must be high while the supplies ramp.

## Views

| view | path |
|---|---|
| leaf schematics and symbols (xschem) | xschem/phase_generator, level_shifter, down_shifter, gate_buffer_n, gate_buffer_p, transmission_gate |
| assembly (SPICE) | spice/clockphase.spice |
| whole-circuit benches (ngspice) | benches/phases.sp, function.sp, ron.sp, flip.sp, powerdown.sp |
| block benches (ngspice) | benches/blocks/ |
| measurements (Python, numpy) | measure/ |
| sign-off configuration | signoff/clockphase.toml, with the locked signoff/clockphase.limits.toml |
| open items | signoff/pending |
| design review, failures, bench times | doc/ |

Netlists are generated from the schematics into build/netlist by `make netlist`. The power-down
bench's sources are generated by benches/powerdown_stimulus.py.

## Use

The project needs the `signoff` command, ngspice, xschem, Python 3 with pip, and the SKY130 kit under
$PDK_ROOT. `signoff` is the project's sign-off: only its last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in signoff/pending.

```
python3 -m pip install -r requirements.txt && make typical
make test
```

The first command runs the whole circuit at typical (phases and function benches) and prints its
figures. The second runs the measurement tests. `make blocks` runs each block's bench at typical,
`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.
