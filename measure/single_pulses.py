from dataclasses import dataclass

import numpy as np

from .clock_pulses import PHASES, Pulse
from .crossings import RISING, crossings
from .errors import MeasureError

GATES = ("g1n", "g1p", "g2n", "g2p")
PS = 1e-12

# an off gate counts as on once it has moved this share of vdda from its off rail, and a gate pulse
# that does not come this close to its on rail is a runt
ONSET = 0.15
RUNT_MARGIN = 0.1
SETTLED_MARGIN = 0.1


@dataclass
class Sweep:
    level: str
    pulses: list
    knees: dict
    stop: float


@dataclass
class Result:
    level: str
    pulses: list
    nonoverlap_min: float
    runts: int
    shortest_on: float

    @property
    def overlapping(self):
        return [pulse for pulse in self.pulses if pulse.overlap > 0]

    def window(self):
        """The first and last overlapping width, or None when no pulse overlapped."""
        widths = [pulse.width for pulse in self.overlapping]
        return (min(widths), max(widths)) if widths else None


def parse(text, level, source="model pulse test"):
    """The pulses and each gate's breakpoints, in seconds and volts, from the pulse test's dump."""
    if level not in PHASES:
        raise MeasureError(f"pulse level {level!r} is neither high nor low")
    pulses = []
    knees = {gate: [] for gate in GATES}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        try:
            if words[:1] == ["pulse"] and len(words) == 3:
                pulses.append(Pulse(level, float(words[1]) * PS, float(words[2]) * PS))
            elif words[:1] == ["knee"] and len(words) == 4 and words[1] in knees:
                knees[words[1]].append((float(words[2]) * PS, float(words[3])))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{source}:{number}: unreadable line {line!r}") from None
    if not pulses:
        raise MeasureError(f"{source}: no pulse")
    for gate, points in knees.items():
        if len(points) < 2:
            raise MeasureError(f"{source}: {gate} has {len(points)} breakpoints")
        times = [time for time, _ in points]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise MeasureError(f"{source}: the breakpoints of {gate} go back in time")
    stop = max(points[-1][0] for points in knees.values())
    arrays = {gate: (np.array([time for time, _ in points]), np.array([value for _, value in points]))
              for gate, points in knees.items()}
    return Sweep(level, pulses, arrays, stop)


def _known_from(time, values, instant):
    unknown = np.flatnonzero(~np.isfinite(values) & (time <= instant))
    return unknown.size == 0 or (unknown[-1] + 1 < time.size and time[unknown[-1] + 1] <= instant)


def _level_at(time, values, instant):
    index = int(np.searchsorted(time, instant, side="right")) - 1
    if index < 0:
        return float("nan")
    if index + 1 >= time.size or time[index + 1] == time[index]:
        return float(values[index])
    fraction = (instant - time[index]) / (time[index + 1] - time[index])
    return float(values[index] + fraction * (values[index + 1] - values[index]))


def _on_intervals(time, values, gate, vdda, since, stop):
    """(start, end) of every interval after since in which a gate has moved ONSET of vdda from its off
    rail, with an interval still open at stop ending there."""
    nmos = gate.endswith("n")
    threshold = (ONSET if nmos else 1 - ONSET) * vdda
    keep = time >= since
    found = crossings(time[keep], values[keep], threshold)
    on_direction = RISING if nmos else -RISING
    intervals = []
    start = since if (_level_at(time, values, since) > threshold) == nmos else None
    for instant, direction in zip(found.times, found.directions):
        if direction == on_direction and start is None:
            start = float(instant)
        elif direction != on_direction and start is not None:
            intervals.append((start, float(instant)))
            start = None
    if start is not None:
        intervals.append((start, stop))
    return intervals


def _union(intervals):
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def _reached(time, values, gate, vdda, start, end):
    inside = (time > start) & (time < end)
    levels = np.concatenate((values[inside], [_level_at(time, values, start), _level_at(time, values, end)]))
    if gate.endswith("n"):
        return bool(levels.max() >= (1 - RUNT_MARGIN) * vdda)
    return bool(levels.min() <= RUNT_MARGIN * vdda)


def _check_settled(sweep, vdda):
    # before each pulse the earlier phase must be fully on and the other fully off
    on_phase = PHASES[sweep.level][1]
    for number, pulse in enumerate(sweep.pulses, start=1):
        for gate in GATES:
            time, values = sweep.knees[gate]
            level = _level_at(time, values, pulse.start) / vdda
            high = (gate[1] == str(on_phase)) == gate.endswith("n")
            distance = 1 - level if high else level
            if not distance <= SETTLED_MARGIN:
                raise MeasureError(f"{sweep.level} pulse {number} at {pulse.start:.6g} s does not start from a "
                                   f"settled state: {gate} is at {level * 100:.3g} % of vdda")


def analyse(sweep, vdda):
    """Each pulse's outcome, and over the sweep the least signed gap at a handover or any overlap, the
    runts and the shortest closed on-interval of any gate, all by the onset rule."""
    if not vdda > 0:
        raise MeasureError(f"vdda = {vdda!r} V is not positive")
    since = sweep.pulses[0].start
    for gate in GATES:
        time, values = sweep.knees[gate]
        if not _known_from(time, values, since):
            raise MeasureError(f"{gate} is unknown at the first pulse, {since:.6g} s")
    _check_settled(sweep, vdda)

    gate_on = {gate: _on_intervals(*sweep.knees[gate], gate, vdda, since, sweep.stop) for gate in GATES}
    phases = sorted((start, end, phase) for phase in (1, 2)
                    for start, end in _union(gate_on[f"g{phase}n"] + gate_on[f"g{phase}p"]))

    # outcome of each pulse, up to the next one
    ends = [pulse.start for pulse in sweep.pulses[1:]] + [sweep.stop]
    overlaps = [(max(start, other_start), min(end, other_end))
                for start, end, phase in phases if phase == 1
                for other_start, other_end, other in phases if other == 2
                if max(start, other_start) < min(end, other_end)]
    turns_on = PHASES[sweep.level][0]
    for pulse, window_end in zip(sweep.pulses, ends):
        pulse.turned_on = any(pulse.start <= start < window_end for start, _, phase in phases if phase == turns_on)
        pulse.overlap = max((end - start for start, end in overlaps if pulse.start <= start < window_end), default=0.0)

    # gaps at handovers, and any overlap beyond them
    gaps = [next_start - end if next_start >= end else -(min(end, next_end) - next_start)
            for (start, end, phase), (next_start, next_end, next_phase) in zip(phases, phases[1:])
            if phase != next_phase]
    gaps += [-(end - start) for start, end in overlaps]
    if not gaps:
        raise MeasureError(f"no handover between the phases in the {sweep.level} pulse sweep")

    runts = 0
    lengths = []
    for gate, intervals in gate_on.items():
        time, values = sweep.knees[gate]
        for start, end in intervals:
            runts += not _reached(time, values, gate, vdda, start, end)
            if since < start and end < sweep.stop:
                lengths.append(end - start)
    if not lengths:
        raise MeasureError(f"no gate turns on and off again in the {sweep.level} pulse sweep")
    return Result(sweep.level, sweep.pulses, min(gaps), runts, min(lengths))
