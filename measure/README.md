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

phases also prints turnoff_order_min_ps, the NMOS gate's crossing less the PMOS gate's crossing of the off-going switch, the least over every handover. A negative value means that the PMOS gate crossed last.

The model bench (`benches/model.py`) is a command bench of its own and uses the modules `wiring`, `loop` and `model` below. It prints nonoverlap_error_ps, the largest difference between the model's and the extracted circuit's non-overlap over the handovers of both duties, with the model's nonoverlap_min_ns and nonoverlap_max_ns, the circuit's circuit_nonoverlap_min_ns, reset_releases from the model's reset test with the corner's delays, and every model parameter in picoseconds. A failing model run or reset test exits with status 1. With `--model-only` (the loop bench) it stops after the model.

The sign-off configuration runs phases with `--skip 2` and function with `--skip 3`, because the power-down release takes two clock periods and the first handover has no off-going phase.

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
| `resistance` | switch on-resistance and input-range coverage |
| `flip` | shifter delays for each step and the flip supply |
| `powerdown` | gate distance from the off rail with pd high, and non-overlap without a clock |
| `pulses` | the clock edges that each pd release waits for, and which phase starts first |
| `wiring` | wiring capacitance of each net of the extracted top, leaf subcircuits annotated with it, and the schematic top whose nets carry it |
| `loop` | the model's delays from the block deck's waveforms, each handover's non-overlap, and the largest difference between model and circuit |
| `model` | the real-number model run in Icarus, its parameters, its summary line, and the loop budget of each half period |
| `command` | the command line |

## Special cases

A pd that is already high at the first sample is taken to rise there, so its window opens 50 ns later. A flip step file whose `vdd` median lies more than 25 mV from the supply in its name is rejected, because it would be placed at the wrong step. Rows that repeat a time value are accepted, and interpolation at such a time takes the later row.
