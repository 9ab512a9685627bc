import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import anchored, clock_pulses, flip, power, powerdown, pulses, resistance, sampling, track
from .errors import MeasureError
from .waveform import read


def phases(directory, skip):
    waveform = read(directory / "phases.txt", anchored.COLUMNS + power.COLUMNS)
    analysis = anchored.analyse(waveform, skip)
    return {
        "nonoverlap_min_ns": min(analysis.nonoverlaps) * 1e9,
        "nonoverlap_max_ns": max(analysis.nonoverlaps) * 1e9,
        "skew_max_ps": max(analysis.skews) * 1e12,
        "power_mw": power.mean_power(waveform, skip) * 1e3,
        "turnoff_order_min_ps": min(analysis.turnoff_orders) * 1e12,
    }, []


def function(directory, skip):
    waveform = read(directory / "function.txt", anchored.COLUMNS + track.COLUMNS)
    analysis = anchored.analyse(waveform, skip)
    return {
        "track_error_max_mv": float(track.track_errors(waveform, analysis).max()) * 1e3,
        "nonoverlap_min_ns": min(analysis.nonoverlaps) * 1e9,
    }, []


def ron(directory, skip):
    waveform = read(directory / "ron.txt", resistance.COLUMNS)
    first = resistance.on_resistance(waveform, 1)
    second = resistance.on_resistance(waveform, 2)
    return {"ron_max_ohm": max(first, second), "ron1_max_ohm": first, "ron2_max_ohm": second}, []


def flip_bench(directory, skip):
    steps = flip.read_steps(directory)
    figures = {}
    notes = []
    for shifter in flip.SHIFTERS:
        value, note = flip.flip_supply(steps, shifter)
        figures[f"vflip_p{shifter}_v"] = value
        if note:
            notes.append(note)
    return figures, notes


def powerdown_bench(directory, skip):
    waveform = read(directory / "powerdown.txt", powerdown.COLUMNS)
    return {
        "gate_off_error_pct": powerdown.gate_off_error(waveform),
        "nonoverlap_min_ns": powerdown.nonoverlaps(waveform) * 1e9,
    }, []


def powerup_bench(directory, skip):
    # the forced start is not a state that a supply ramp can reach, so only what follows it is judged
    waveform = read(directory / "powerup.txt", powerdown.COLUMNS)
    since = powerdown.supplies_in_range(waveform)
    return {
        "gate_off_error_pct": powerdown.gate_off_error(waveform),
        "nonoverlap_min_ns": powerdown.nonoverlaps(waveform, since) * 1e9,
    }, []


def pulses_bench(directory, skip):
    waveform = read(directory / "pulses.txt", pulses.COLUMNS)
    found = pulses.releases(waveform)
    return {
        "nonoverlap_min_ns": powerdown.nonoverlaps(waveform) * 1e9,
        "release_edges_min": float(min(edges for edges, _ in found)),
        "phase2_first_count": float(sum(phase == 2 for _, phase in found)),
    }, []


def clock_pulses_bench(directory, skip):
    waveform = read(directory / "clock_pulses.txt", clock_pulses.COLUMNS)
    result = clock_pulses.analyse(waveform)
    figures = {
        "overlaps": float(len(result.overlaps)),
        "overlap_max_ns": max((end - start for start, end in result.overlaps), default=0.0) * 1e9,
        "nonoverlap_min_ns": result.nonoverlap_min * 1e9,
        "runts": float(result.runts),
        "shortest_on_ns": result.shortest_on * 1e9,
        "unsettled": float(result.unsettled),
    }
    for level in clock_pulses.PHASES:
        chosen = [pulse for pulse in result.pulses if pulse.level == level]
        for number, pulse in enumerate(chosen, start=1):
            figures[f"{level}_{number:02d}_width_ns"] = pulse.width * 1e9
            figures[f"{level}_{number:02d}_on"] = float(pulse.turned_on)
            figures[f"{level}_{number:02d}_overlap_ns"] = pulse.overlap * 1e9
    return figures, []


def sampling_bench(directory, skip):
    waveform = read(directory / "sampling.txt", anchored.COLUMNS + sampling.SINE_COLUMNS)
    found = sampling.sine(waveform, skip)
    figures = {}
    for prefix, result in (("", found["converter"]), ("held_", found["held"])):
        figures[f"{prefix}sfdr_db"] = result.sfdr_db
        figures[f"{prefix}thd_db"] = result.thd_db
        figures[f"{prefix}sndr_db"] = result.sndr_db
        figures[f"{prefix}enob_bits"] = result.enob_bits
        figures[f"{prefix}spur_order"] = float(result.spur_order)
    figures["input_bins"] = float(found["bins"])
    figures["nonoverlap_min_ns"] = found["nonoverlap_min"] * 1e9
    return figures, []


def sampling_dc_bench(directory, skip):
    waveform = read(directory / "sampling_dc.txt", anchored.COLUMNS + sampling.DC_COLUMNS)
    line = sampling.levels(waveform, skip)
    return {
        "offset_mv": line.offset * 1e3,
        "gain_error_pct": (line.gain - 1) * 100,
        "residual_max_mv": line.residual_max * 1e3,
        "error_max_mv": line.error_max * 1e3,
        "error_low_mv": line.error_low * 1e3,
        "error_high_mv": line.error_high * 1e3,
        "settling_max_mv": line.settling_max * 1e3,
        "feedthrough_pct": sampling.feedthrough(waveform) * 100,
    }, []


BENCHES = {
    "phases": phases,
    "function": function,
    "ron": ron,
    "flip": flip_bench,
    "powerdown": powerdown_bench,
    "powerup": powerup_bench,
    "pulses": pulses_bench,
    "clock_pulses": clock_pulses_bench,
    "sampling": sampling_bench,
    "sampling_dc": sampling_dc_bench,
}


def plain(value):
    return np.format_float_positional(value + 0.0, precision=6, unique=False, fractional=False, trim="-")


def _count(text):
    number = int(text)
    if number < 0:
        raise argparse.ArgumentTypeError("must be 0 or more")
    return number


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure",
        description="Print the figures of one clock-phase driver bench from its wrdata output.",
    )
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", metavar="DIR", help="folder of the bench output (default: $SIGNOFF_DIR)")
    parser.add_argument(
        "--skip", metavar="N", type=_count, default=1,
        help="whole clock periods ignored after the first clk rise (default: 1)",
    )
    arguments = parser.parse_args(argv)

    directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("measure: no folder given, pass --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # compute every figure before printing any, so that a failure leaves stdout empty
    try:
        figures, notes = BENCHES[arguments.bench](Path(directory), arguments.skip)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"measure {arguments.bench}: note: {note}", file=sys.stderr)
    sys.stdout.write("".join(f"{name} = {plain(value)}\n" for name, value in figures.items()))
    return 0
