# measure

The measure package reads the waveforms that the clock-phase driver's ngspice benches write and prints the figures that sign-off judges. Each bench deck writes one `wrdata` text file (flip writes one for each core-supply step) with `wr_singlescale`, `wr_vecnames` and `numdgt=7`. The first column is `time`, and every other column is found by its name.

```
python3 -m measure BENCH [--dir DIR] [--skip N]
```

BENCH is one of the benches below. DIR is the folder that holds the bench output and defaults to `$SIGNOFF_DIR`. `--skip` sets how many whole clock periods after the first clk rise are ignored (default 1), and applies to phases and function only.

## Benches

| Bench | Input file | Columns read | Figures |
| --- | --- | --- | --- |
| phases | `phases.txt` | clk, vdd, vdda, g1n, g1p, g2n, g2p, idd, idda | nonoverlap_min_ns, nonoverlap_max_ns, skew_max_ps, power_mw |
| function | `function.txt` | clk, vdd, vdda, g1n, g1p, g2n, g2p, vin, vsamp | track_error_max_mv, nonoverlap_min_ns |
| ron | `ron.txt` | vdda, g1n, g1p, g2n, g2p, vin, vout, vsamp, i_vin, i_vout | ron_max_ohm, ron1_max_ohm, ron2_max_ohm |
| flip | `flip_<mV>.txt` | vdd, vdda, in_1n, out_1n, in_1p, out_1p, in_2n, out_2n, in_2p, out_2p | vflip_p1n_v, vflip_p1p_v, vflip_p2n_v, vflip_p2p_v |
| powerdown | `powerdown.txt` | pd, vdd, vdda, g1n, g1p, g2n, g2p | gate_off_error_pct, nonoverlap_min_ns |
| powerup | `powerup.txt` | pd, vdd, vdda, g1n, g1p, g2n, g2p | gate_off_error_pct, nonoverlap_min_ns |
| pulses | `pulses.txt` | pd, clk, vdd, vdda, g1n, g1p, g2n, g2p | nonoverlap_min_ns, release_edges_min, phase2_first_count |
| clock_pulses | `clock_pulses.txt` | clk, pd, vdd, vdda, g1n, g1p, g2n, g2p | overlaps, overlap_max_ns, nonoverlap_min_ns, runts, shortest_on_ns, unsettled, and for each pulse LEVEL_NN_width_ns, LEVEL_NN_on, LEVEL_NN_overlap_ns |
| sampling | `sampling.txt` | clk, vdd, vdda, g1n, g1p, g2n, g2p, generator, vsamp, vout, reset | sfdr_db, thd_db, sndr_db, enob_bits, spur_order, the same with held_ in front, input_bins, nonoverlap_min_ns |
| sampling_dc | `sampling_dc.txt` | clk, pd, vdd, vdda, g1n, g1p, g2n, g2p, generator, vin, vsamp | offset_mv, gain_error_pct, residual_max_mv, error_max_mv, error_low_mv, error_high_mv, settling_max_mv, feedthrough_pct |

phases also prints turnoff_order_min_ps, the NMOS gate's crossing less the PMOS gate's crossing of the off-going switch, the least over every handover. A negative value means that the PMOS gate crossed last.

The model bench (`benches/model.py`) is a command bench of its own and uses the modules `wiring`, `loop`, `races` and `model` below. It prints nonoverlap_error_ps, the largest difference between the model's and the extracted circuit's non-overlap over the handovers of both duties, with the model's nonoverlap_min_ns and nonoverlap_max_ns, the circuit's circuit_nonoverlap_min_ns, reset_releases from the model's reset test with the corner's delays, and every model parameter in picoseconds. A failing model run or reset test exits with status 1. With `--model-only` (the loop bench) it stops after the model, and with `--delays-only` (the delays bench) after the delays. `--schematic-generator` takes the phase generator from its schematic, without wiring of its own, in place of the drawn one.

The loop's delays come from the extracted top with the generator's sensing inputs cut from the down-shifters that drive them (`model_blocks.sp`): stand-in gates drive the inputs through down-shifters, and the real down-shifters drive a second generator. The kind of generator, the arbiter or the nand latch of commit 8a56fc6, follows from its schematic's nets, and sets the inner nodes that the deck writes and the delays that `loop` takes from them. Each latch's least set pulse comes from races on the drawn generator alone (`model_latch.sp`). In a high race clk rises, the stand-in of g2n falls, and clk falls an offset later, so that phase 1's set pulse grows with the offset; a low race mirrors it. A coarse pass of offsets from 0.2 to 2.6 ns finds where each latch starts to take its pulse, two finer passes narrow it to 10 ps, and the least pulse lies midway between the widest pulse dropped and the narrowest taken. For the nand latch the races also give the set gates' pin delays near those thresholds, and phase 2's least pulse is that of the pulses which the closing edge starts and request 1 ends, where the two requests race.

The sign-off configuration runs phases with `--skip 2` and function with `--skip 3`, because the power-down release takes two clock periods and the first handover has no off-going phase.

clock_pulses judges a gate by its distance from its off rail. An NMOS gate is on above 15 % of vdda and a PMOS gate below 85 %, and a phase is on while either of its gates is on. overlaps counts the intervals in which both phases are on, and overlap_max_ns is the longest of them (0 when there is none). nonoverlap_min_ns is the least signed gap over every handover between the phases by the same rule. A runt is an on-interval of a gate that never comes within 10 % of vdda of its on rail, or a dip of a gate that is on, which leaves that band and comes back without turning off. shortest_on_ns is the shortest on-interval of any gate that ends inside the file.

A pulse is a clk level shorter than 20 ns that follows at least 20 ns of the other level, and its width is taken between clk's 50 % crossings. The file must hold the pulses of one sweep, 27 high and 27 low (the coarse sweep) 41 of one level (a fine sweep) or 13 high (the short sweep), and must go on for at least 20 ns after its last clk edge. Each width of the coarse and the short sweep must lie within 100 ps of its nominal width, since the core inverter that drives clk narrows a 0.2 ns high pulse by up to 85 ps at ss_cold, and each must be wider than the one before. The fine widths must step by 1 ps to within 0.5 ps. pd must be low from the first rising clk edge on. At the start of each pulse the gates of the phase that is on must lie within 10 % of vdda of their on rails, and those of the other phase within 10 % of their off rails. A fine sweep fails where a pulse starts otherwise, and the coarse and the short sweep count such pulses as unsettled. The pulses of each level are numbered in time order, high_01 to low_27. `_on` is 1 when the pulse's phase (phase 1 for a high pulse, phase 2 for a low one) turned on between the pulse's first edge and the next pulse, and `_overlap_ns` is the longest overlap that starts in that span. A fine sweep must straddle a change of outcome: its shortest and its longest pulse must differ in whether their phase turned on or in whether the phases overlapped after them.

sampling reads 64 samples from the whole periods after `--skip` (12 in the configuration: two for the release of pd and ten for settling). vsamp is read in the middle of the gap after phase 1 opens, and vout, the converter's node, in the middle of the gap after phase 2 opens, one period later for the same sample. The gates of the opening phase must be within 5 % of vdda of their off rails there and those of the closing phase within 1 %. The converter's reset must be off at both readings and rise once between them. The figures without a prefix are those of vout, and held_ marks those of vsamp. The number of input cycles in the 64 periods comes from the generator's crossings of its mid level and must be a whole number within 0.01 that shares no factor with 64; the spectrum is a plain 64-point transform with no window. SFDR is the fundamental over the largest other bin but DC, THD counts the harmonics of order 2 to 10, SNDR every bin but DC, the effective bits are (SNDR - 1.76 dB) / 6.02 dB, and spur_order is the lowest harmonic order that folds onto the largest spur.

sampling_dc reads vsamp in the same gap in the second of the two periods of each of 17 levels, the first of them in the period after `--skip`, up to the last rise of pd. The levels are those of the generator at the readings. A least-squares line through the 17 readings gives offset_mv (its value at 0 V) and gain_error_pct, residual_max_mv is the largest distance from it, error_low_mv and error_high_mv are the held value less the level at the lowest and highest level, and settling_max_mv the largest difference between the two readings of a level. feedthrough_pct is the change of vsamp over the change of vin from 50 ns after pd rises to the end of the file, which must hold a single step of at least 0.5 V on the generator.

## Output

Every figure is printed on its own line of stdout as `name = value`, a plain decimal number with six significant digits. A non-overlap that is in fact an overlap is printed as a negative number. Notes, such as a flip supply that is only a bound because the lowest step already passes, go to stderr.

All figures are computed before any is printed. A file that is missing, empty, cut short or garbled, a missing column, a missing edge or a broken pulse rule prints a one-line reason on stderr, nothing on stdout, and exits with status 1. A usage error exits with status 2.

## Modules

| Module | Contents |
| --- | --- |
| `waveform` | reading and checking a `wrdata` file |
| `crossings` | interpolated threshold crossings, interpolation and integration on a non-uniform grid |
| `anchored` | clock periods, per-half-period gate crossings, runt check, handovers and skews |
| `power` | mean supply power over whole clock periods |
| `track` | sampling error at the instant phase 1 begins to open |
| `sampling` | the held and converter's samples in the non-overlap gaps, the DC line and the hold feedthrough |
| `spectrum` | coherence of the input and the spectral figures of 64 samples |
| `resistance` | switch on-resistance and input-range coverage |
| `flip` | shifter delays for each step and the flip supply |
| `powerdown` | gate distance from the off rail with pd high, on-intervals of a phase or a gate from a given distance off its rail, and non-overlap without a clock |
| `pulses` | the clock edges that each pd release waits for, and which phase starts first |
| `clock_pulses` | the pulses of a clock-pulse sweep and the sweep's kind, each pulse's outcome, and the overlaps and runts by the 15 % rule |
| `wiring` | wiring capacitance of each net of the extracted top, leaf subcircuits annotated with it, the schematic top whose nets carry it, the extracted top cut behind a net's drivers, one drawn instance on its own, and an instance drawn from its schematic cell |
| `loop` | the kinds of phase generator, the model's delays from the block deck's waveforms, each handover's non-overlap, and the largest difference between model and circuit |
| `races` | the races of the latch deck, each race's set pulses and outcome, each latch's least set pulse and the set gates' race delays |
| `model` | the real-number model run in Icarus from a folder of its sources, its parameters, its summary line, its pulse test, and the loop budget of each half period |
| `single_pulses` | the model's single-pulse sweep: each pulse's outcome and overlap, the least non-overlap, the runts and the shortest on time, by the 15 % onset rule |
| `command` | the command line |

## Special cases

A pd that is already high at the first sample is taken to rise there, so its window opens 50 ns later. A flip step file whose `vdd` median lies more than 25 mV from the supply in its name is rejected, because it would be placed at the wrong step. Rows that repeat a time value are accepted, and interpolation at such a time takes the later row.
