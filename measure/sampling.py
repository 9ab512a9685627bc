from dataclasses import dataclass

import numpy as np

from . import anchored, spectrum
from .crossings import FALLING, RISING, crossings, value_at
from .errors import MeasureError
from .waveform import Waveform

SINE_COLUMNS = ("generator", "vsamp", "vout", "reset")
DC_COLUMNS = ("pd", "generator", "vin", "vsamp")

POINTS = 64
LEVELS = 17
PERIODS_PER_LEVEL = 2
EDGE = 0.05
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


def _leaving(time, values, threshold, direction, start, end):
    found = crossings(time, values, threshold)
    found = found.between(start, end)
    instants = found.times[found.directions == direction]
    return float(instants[0]) if instants.size else None


def _check_levels(waveform, instant, phase, description):
    vdda = float(value_at(waveform.time, waveform["vdda"], instant))
    nmos = float(value_at(waveform.time, waveform[f"g{phase}n"], instant))
    pmos = float(value_at(waveform.time, waveform[f"g{phase}p"], instant))
    if nmos > EDGE * vdda or pmos < (1 - EDGE) * vdda:
        raise MeasureError(
            f"{waveform.path}: at {instant:.6g} s ({description}) phase {phase} is not open: "
            f"g{phase}n {nmos:.4g} V, g{phase}p {pmos:.4g} V"
        )


def held_instants(waveform, analysis):
    """Where phase 2 begins to close in each period: the gap after phase 1 has opened."""
    time = waveform.time
    vdda = waveform["vdda"]
    instants = []
    for period in analysis.periods:
        candidates = [
            _leaving(time, waveform["g2n"], EDGE * vdda, RISING, period.fall, period.low["g2n"]),
            _leaving(time, waveform["g2p"], (1 - EDGE) * vdda, FALLING, period.fall, period.low["g2p"]),
        ]
        candidates = [instant for instant in candidates if instant is not None]
        if not candidates:
            raise MeasureError(
                f"{waveform.path}: the period at {period.rise:.6g} s has no phase-2 gate "
                "leaving its off rail before it crosses half of vdda"
            )
        instant = min(candidates)
        _check_levels(waveform, instant, 1, "phase 2 begins to close")
        instants.append(instant)
    return np.array(instants)


def converter_instants(waveform, analysis, held):
    """Where the converter's reset begins in each period's high time, after phase 2 has opened."""
    time = waveform.time
    vdda = waveform["vdda"]
    reset = waveform["reset"]
    edges = crossings(time, reset, EDGE * vdda)
    instants = []
    for period, closing in zip(analysis.periods, held):
        found = edges.between(period.rise, period.fall)
        rising = found.times[found.directions == RISING]
        if rising.size != 1:
            raise MeasureError(
                f"{waveform.path}: the converter's reset rises {rising.size} times in the clock high "
                f"time at {period.rise:.6g} s, once needed"
            )
        _check_levels(waveform, float(rising[0]), 2, "the converter's reset begins")
        if value_at(time, reset, closing) > EDGE * float(value_at(time, vdda, closing)):
            raise MeasureError(
                f"{waveform.path}: the converter's reset is still on at {closing:.6g} s, "
                "where phase 2 begins to close"
            )
        instants.append(float(rising[0]))
    return np.array(instants)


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

    held = held_instants(waveform, analysis)
    converted = converter_instants(waveform, analysis, held)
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

    instants = held_instants(clocked, analysis)[:needed].reshape(LEVELS, PERIODS_PER_LEVEL)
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
