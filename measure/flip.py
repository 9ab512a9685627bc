import re
from dataclasses import dataclass

import numpy as np

from .crossings import FALLING, RISING, crossings
from .errors import MeasureError
from .waveform import read

SHIFTERS = ("1n", "1p", "2n", "2p")
COLUMNS = ("vdd", "vdda") + tuple(f"{side}_{shifter}" for shifter in SHIFTERS for side in ("in", "out"))

STEP_MV = 10
DELAY_LIMIT = 5.0e-9
SETTLE = 1.0e-9
NAME = re.compile(r"flip_(\d+)\.txt")
PROBE = "probe.txt"
PROBE_TOLERANCE = 1e-5


@dataclass
class Step:
    millivolts: int
    delays: dict

    @property
    def volts(self):
        return self.millivolts / 1000


def read_steps(directory):
    paths = sorted(directory.glob("flip_*.txt"))
    if not paths:
        raise MeasureError(f"missing file {directory / 'flip_*.txt'}")

    files = {}
    for path in paths:
        match = NAME.fullmatch(path.name)
        if not match:
            raise MeasureError(f"{path}: name does not give the step in millivolts (flip_1500.txt)")
        files[int(match.group(1))] = path

    millivolts = sorted(files)
    for lower, upper in zip(millivolts, millivolts[1:]):
        if upper - lower != STEP_MV:
            raise MeasureError(
                f"flip steps jump from {lower} mV to {upper} mV, so a step file is missing "
                f"(steps are {STEP_MV} mV apart)"
            )

    check_probe(directory / PROBE, millivolts)

    steps = []
    for step in millivolts:
        waveform = read(files[step], COLUMNS)
        _check_supply(waveform, step)
        steps.append(Step(step, {shifter: shifter_delays(waveform, shifter) for shifter in SHIFTERS}))
    return steps


def _check_supply(waveform, millivolts):
    # take the median so that a supply ramp at the start does not count
    level = float(np.median(waveform["vdd"]))
    if abs(level * 1000 - millivolts) > STEP_MV / 2:
        raise MeasureError(
            f"{waveform.path}: vdd sits at {level:.4g} V, not at the {millivolts} mV of the file name"
        )


def shifter_delays(waveform, shifter):
    time = waveform.time
    inputs = crossings(time, waveform[f"in_{shifter}"], 0.5 * waveform["vdd"])
    outputs = crossings(time, waveform[f"out_{shifter}"], 0.5 * waveform["vdda"])

    delays = {}
    for direction, word in ((RISING, "rising"), (FALLING, "falling")):
        edge = inputs.first_after(SETTLE, direction)
        if edge is None:
            raise MeasureError(f"{waveform.path}: in_{shifter} has no {word} edge after 1 ns")
        following = outputs.first_after(edge, direction)
        next_edge = inputs.first_after(edge)
        if following is None or (next_edge is not None and following > next_edge):
            delays[direction] = None
        else:
            delays[direction] = following - edge
    return delays


def _passes(delays):
    return all(delay is not None and delay <= DELAY_LIMIT for delay in delays.values())


def flip_supply(steps, shifter):
    passing = [_passes(step.delays[shifter]) for step in steps]
    if not passing[-1]:
        worst = _worst(steps[-1].delays[shifter])
        shown = "no delay" if worst is None else f"a {worst * 1e9:.3g} ns delay"
        raise MeasureError(
            f"shifter {shifter} fails at the highest step, {steps[-1].volts:.3f} V, with {shown}"
        )

    lowest = len(steps) - 1
    while lowest > 0 and passing[lowest - 1]:
        lowest -= 1
    upper = steps[lowest]
    if lowest == 0:
        return upper.volts, f"shifter {shifter} passes at the lowest step, so {upper.volts:.3f} V is a bound"

    lower = steps[lowest - 1]
    failing = _worst(lower.delays[shifter])
    if failing is None:
        return upper.volts, None
    passing_delay = _worst(upper.delays[shifter])
    fraction = (failing - DELAY_LIMIT) / (failing - passing_delay)
    fraction = min(max(fraction, 0.0), 1.0)
    return lower.volts + (upper.volts - lower.volts) * fraction, None


def _worst(delays):
    if any(delay is None for delay in delays.values()):
        return None
    return max(delays.values())


def check_probe(path, millivolts):
    """Each step must simulate the same circuit: ngspice's reset can draw the mismatch anew.

    The deck writes one line a step, the step in millivolts and the threshold of one device that
    no step's supply reaches, so every line must give the same threshold.
    """
    if not path.is_file():
        raise MeasureError(f"missing file {path}")
    thresholds = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            step, threshold = int(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected a step in millivolts and a threshold, got {line.strip()!r}")
        if not np.isfinite(threshold):
            raise MeasureError(f"{path}:{number}: threshold is not a number")
        thresholds[step] = threshold
    missing = sorted(set(millivolts) - set(thresholds))
    if missing:
        raise MeasureError(f"{path}: no probe for the steps at {', '.join(str(m) for m in missing)} mV")
    values = np.array([thresholds[step] for step in millivolts])
    spread = values.max() - values.min()
    if spread > PROBE_TOLERANCE * abs(values.mean()):
        raise MeasureError(
            f"{path}: the probed threshold moves by {spread * 1e3:.3g} mV between steps, "
            "so the steps simulate different mismatch draws"
        )
