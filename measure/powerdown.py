import numpy as np

from .crossings import FALLING, crossings, starts_above
from .errors import MeasureError

COLUMNS = ("pd", "vdd", "vdda", "g1n", "g1p", "g2n", "g2p")

SETTLE = 50e-9
VDD_MINIMUM = 1.6 * 0.99
VDDA_MINIMUM = 3.0 * 0.99
VDDA_VALID = 1.5


def gate_off_error(waveform):
    time = waveform.time
    pd = waveform["pd"]
    threshold = 0.5 * waveform["vdd"]
    edges = crossings(time, pd, threshold)

    # a pd already high at the first sample counts as risen there, which judges the most samples
    windows = []
    risen = time[0] if starts_above(pd, threshold) else None
    for instant, direction in zip(edges.times, edges.directions):
        if direction == FALLING:
            if risen is not None:
                windows.append((risen + SETTLE, instant))
            risen = None
        else:
            risen = instant
    if risen is not None:
        windows.append((risen + SETTLE, np.inf))

    judged = np.zeros(time.size, dtype=bool)
    for start, end in windows:
        judged |= (time >= start) & (time < end)
    vdda = waveform["vdda"]
    judged &= (waveform["vdd"] >= VDD_MINIMUM) & (vdda >= VDDA_MINIMUM)
    if not judged.any():
        raise MeasureError(f"{waveform.path}: no sample with pd high for 50 ns and both supplies in range")

    rail = vdda[judged]
    distances = np.concatenate((
        waveform["g1n"][judged] / rail,
        waveform["g2n"][judged] / rail,
        (rail - waveform["g1p"][judged]) / rail,
        (rail - waveform["g2p"][judged]) / rail,
    ))
    return 100 * float(distances.max())


def phase_intervals(waveform, onset=0.5):
    """(start, end, phase) of every interval in which either gate of a switch is on, in time order.

    A gate is on once it has moved onset times vdda from its off rail.
    """
    time = waveform.time
    valid = _State(time, waveform["vdda"], VDDA_VALID)
    phases = []
    for phase in (1, 2):
        nmos_on = _gate_on(waveform, f"g{phase}n", onset)
        pmos_off = _gate_on(waveform, f"g{phase}p", onset)
        on = _intervals(time, (valid, nmos_on, pmos_off), lambda v, n, p: v & (n | ~p))
        phases.extend((start, end, phase) for start, end in on)
    phases.sort()
    return phases


def gate_intervals(waveform, gate, onset):
    """(start, end) of every interval in which one gate has moved onset times vdda from its off rail."""
    valid = _State(waveform.time, waveform["vdda"], VDDA_VALID)
    state = _gate_on(waveform, gate, onset)
    if gate.endswith("n"):
        return _intervals(waveform.time, (valid, state), lambda v, s: v & s)
    return _intervals(waveform.time, (valid, state), lambda v, s: v & ~s)


def _gate_on(waveform, gate, onset):
    # the state of a pmos gate holds while the gate is off
    share = onset if gate.endswith("n") else 1 - onset
    return _State(waveform.time, waveform[gate], share * waveform["vdda"])


def supplies_in_range(waveform):
    """The first instant from which both supplies stay in range to the end of the file."""
    time = waveform.time
    outside = np.flatnonzero((waveform["vdd"] < VDD_MINIMUM) | (waveform["vdda"] < VDDA_MINIMUM))
    if not outside.size:
        return float(time[0])
    if outside[-1] + 1 >= time.size:
        raise MeasureError(f"{waveform.path}: the supplies are not both in range at the end")
    return float(time[outside[-1] + 1])


def nonoverlaps(waveform, since=None):
    """Least signed gap between the phases; with since, only intervals that start at or after it count."""
    phases = phase_intervals(waveform)
    if since is not None:
        phases = [interval for interval in phases if interval[0] >= since]
    return least_gap(waveform, phases)


def least_gap(waveform, phases):
    """Least signed gap over the handovers and any other overlap of (start, end, phase) intervals."""

    # handovers
    values = []
    handovers = 0
    for (start, end, phase), (next_start, next_end, next_phase) in zip(phases, phases[1:]):
        if phase != next_phase:
            handovers += 1
            values.append(_signed_gap(start, end, next_start, next_end))
    if handovers < 2:
        raise MeasureError(
            f"{waveform.path}: {handovers} handovers between the phases with vdda at 1.5 V or more, "
            "at least 2 needed"
        )

    # other overlaps
    for position, (start, end, phase) in enumerate(phases):
        for other_start, other_end, other_phase in phases[position + 2:]:
            if other_start >= end:
                break
            if other_phase != phase:
                values.append(-(min(end, other_end) - other_start))
    return min(values)


def _signed_gap(start, end, next_start, next_end):
    if next_start >= end:
        return next_start - end
    return -(min(end, next_end) - next_start)


class _State:
    """Whether a signal is above its threshold at a given time."""

    def __init__(self, time, values, threshold):
        found = crossings(time, values, threshold)
        self.times = found.times
        self.directions = found.directions
        self.initial = starts_above(values, threshold)

    def at(self, instants):
        if not self.times.size:
            return np.full(np.shape(instants), self.initial)
        last = np.searchsorted(self.times, instants, side="right") - 1
        return np.where(last >= 0, self.directions[np.maximum(last, 0)] > 0, self.initial)


def _intervals(time, states, combine):
    events = np.concatenate([state.times for state in states])
    bounds = np.unique(np.concatenate(([time[0]], events, [time[-1]])))
    bounds = bounds[(bounds >= time[0]) & (bounds <= time[-1])]
    starts = bounds[:-1]
    holding = combine(*(state.at(starts) for state in states))

    intervals = []
    opened = None
    for start, hold in zip(starts, holding):
        if hold and opened is None:
            opened = start
        elif not hold and opened is not None:
            intervals.append((float(opened), float(start)))
            opened = None
    if opened is not None:
        intervals.append((float(opened), float(time[-1])))
    return intervals
