from dataclasses import dataclass

import numpy as np

from . import anchored, spectrum
from .crossings import crossings, value_at
from .errors import MeasureError
from .waveform import Waveform

SINE_COLUMNS = ("generator", "vsamp", "vout", "reset")
DC_COLUMNS = ("pd", "generator", "vin", "vsamp")

POINTS = 64
LEVELS = 17
PERIODS_PER_LEVEL = 2
OPEN_MARGIN = 0.05
UNTOUCHED_MARGIN = 0.01
FEEDTHROUGH_SETTLE = 50e-9
STEP_MINIMUM = 0.5


@dataclass
class Line:
    sources: np.ndarray
    errors: np.ndarray
    residuals: np.ndarray
    offset: float
    gain: float
    residual_max: float
    error_max: float
    error_low: float
    error_high: float
    settling_max: float


def _check_off(waveform, instant, phase, margin, description):
    vdda = float(value_at(waveform.time, waveform["vdda"], instant))
    nmos = float(value_at(waveform.time, waveform[f"g{phase}n"], instant))
    pmos = float(value_at(waveform.time, waveform[f"g{phase}p"], instant))
    if nmos > margin * vdda or pmos < (1 - margin) * vdda:
        raise MeasureError(
            f"{waveform.path}: at {instant:.6g} s ({description}) the gates of phase {phase} are not within "
            f"{margin:.0%} of vdda of their off rails: g{phase}n {nmos:.4g} V, g{phase}p {pmos:.4g} V"
        )


def gap_instants(waveform, analysis, half):
    """The middle of each gap between one phase's last crossing and the other's first.

    The opening phase must be within 5 % of vdda of its off rails there, and the closing phase within
    1 %, because a closing gate that has begun to move already couples into the held node.
    """
    opening, closing = (1, 2) if half == "low" else (2, 1)
    instants = []
    for period in analysis.periods:
        times = getattr(period, half)
        off = max(times[f"g{opening}n"], times[f"g{opening}p"])
        on = min(times[f"g{closing}n"], times[f"g{closing}p"])
        if not on > off:
            raise MeasureError(f"{waveform.path}: the phases overlap in the period at {period.rise:.6g} s")
        instant = 0.5 * (off + on)
        _check_off(waveform, instant, opening, OPEN_MARGIN, f"after phase {opening} opens")
        _check_off(waveform, instant, closing, UNTOUCHED_MARGIN, f"before phase {closing} closes")
        instants.append(instant)
    return np.array(instants)


def check_reset(waveform, converted, held):
    """The converter's reset rises once between its reading and the next closing of phase 2, and is
    off at both."""
    time = waveform.time
    vdda = waveform["vdda"]
    reset = waveform["reset"]
    edges = crossings(time, reset, OPEN_MARGIN * vdda)
    for reading, closing in zip(converted, held):
        for instant, words in ((reading, "as the converter's node is read"), (closing, "as phase 2 closes")):
            if value_at(time, reset, instant) > UNTOUCHED_MARGIN * float(value_at(time, vdda, instant)):
                raise MeasureError(f"{waveform.path}: the converter's reset is on at {instant:.6g} s, {words}")
        rising = edges.between(reading, closing).rising()
        if rising.size != 1:
            raise MeasureError(
                f"{waveform.path}: the converter's reset rises {rising.size} times between {reading:.6g} s "
                f"and {closing:.6g} s, once needed"
            )


def input_cycles(waveform, start, end):
    """Cycles of the generator in the record, from its crossings of its mid level."""
    time = waveform.time
    inside = (time >= start) & (time <= end)
    generator = waveform["generator"][inside]
    if generator.size < 2 or not generator.max() > generator.min():
        raise MeasureError(f"{waveform.path}: the generator does not move between {start:.6g} and {end:.6g} s")
    mid = 0.5 * (generator.max() + generator.min())
    rising = crossings(time[inside], generator, mid).rising()
    if rising.size < 2:
        raise MeasureError(f"{waveform.path}: the generator completes no whole cycle in the record")
    frequency = (rising.size - 1) / (rising[-1] - rising[0])
    return frequency * (end - start)


def sine(waveform, skip):
    analysis = anchored.analyse(waveform, skip)
    if len(analysis.periods) < POINTS + 1:
        raise MeasureError(
            f"{waveform.path}: {len(analysis.periods)} whole clock periods after skipping {skip}, "
            f"{POINTS + 1} needed"
        )

    held = gap_instants(waveform, analysis, "low")
    converted = gap_instants(waveform, analysis, "high")
    check_reset(waveform, converted, held)
    start, end = analysis.periods[0].rise, analysis.periods[POINTS].rise
    bins = spectrum.coherent_bins(input_cycles(waveform, start, end), POINTS)

    time = waveform.time
    return {
        "held": spectrum.analyse(value_at(time, waveform["vsamp"], held[:POINTS]), bins),
        "converter": spectrum.analyse(value_at(time, waveform["vout"], converted[1:POINTS + 1]), bins),
        "bins": bins,
        "nonoverlap_min": min(analysis.nonoverlaps),
    }


def before_powerdown(waveform):
    """The waveform up to the last rise of pd, with the time of that rise."""
    time = waveform.time
    pd = crossings(time, waveform["pd"], 0.5 * waveform["vdd"])
    rising = pd.rising()
    if not rising.size:
        raise MeasureError(f"{waveform.path}: pd never rises, so the feedthrough has no window")
    rise = float(rising[-1])
    keep = time < rise
    return Waveform(waveform.path, waveform.names, waveform.data[keep]), rise


def levels(waveform, skip):
    clocked, _ = before_powerdown(waveform)
    analysis = anchored.analyse(clocked, skip)
    needed = LEVELS * PERIODS_PER_LEVEL
    if len(analysis.periods) < needed:
        raise MeasureError(
            f"{waveform.path}: {len(analysis.periods)} whole clock periods before pd rises, "
            f"{needed} needed for {LEVELS} levels"
        )

    instants = gap_instants(clocked, analysis, "low")[:needed].reshape(LEVELS, PERIODS_PER_LEVEL)
    time = clocked.time
    source = value_at(time, clocked["generator"], instants[:, -1])
    held = value_at(time, clocked["vsamp"], instants)
    steps = np.diff(source)
    if not (steps > 0.01).all():
        raise MeasureError(f"{waveform.path}: the input does not rise through {LEVELS} distinct levels")

    gain, offset = np.polyfit(source, held[:, -1], 1)
    residual = held[:, -1] - (gain * source + offset)
    error = held[:, -1] - source
    return Line(
        sources=source,
        errors=error,
        residuals=residual,
        offset=float(offset),
        gain=float(gain),
        residual_max=float(np.abs(residual).max()),
        error_max=float(np.abs(error).max()),
        error_low=float(error[0]),
        error_high=float(error[-1]),
        settling_max=float(np.abs(held[:, -1] - held[:, 0]).max()),
    )


def feedthrough(waveform):
    """Share of the step on vin that reaches vsamp while pd holds both switches open."""
    _, rise = before_powerdown(waveform)
    time = waveform.time
    start, end = rise + FEEDTHROUGH_SETTLE, float(time[-1])
    if not end > start:
        raise MeasureError(f"{waveform.path}: the record ends within 50 ns of pd rising")

    generator = waveform["generator"]
    first, last = value_at(time, generator, [start, end])
    steps = crossings(time, generator, 0.5 * (first + last)).between(start, end)
    if steps.times.size != 1 or abs(last - first) < STEP_MINIMUM:
        raise MeasureError(
            f"{waveform.path}: no single step of at least {STEP_MINIMUM} V on the input after pd rises"
        )
    vin = value_at(time, waveform["vin"], [start, end])
    vsamp = value_at(time, waveform["vsamp"], [start, end])
    return float((vsamp[1] - vsamp[0]) / (vin[1] - vin[0]))
