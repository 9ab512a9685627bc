from dataclasses import dataclass

import numpy as np

RISING = 1
FALLING = -1


@dataclass
class Crossings:
    times: np.ndarray
    directions: np.ndarray

    def rising(self):
        return self.times[self.directions == RISING]

    def falling(self):
        return self.times[self.directions == FALLING]

    def between(self, start, end):
        keep = (self.times >= start) & (self.times < end)
        return Crossings(self.times[keep], self.directions[keep])

    def first_after(self, instant, direction=None):
        keep = self.times > instant
        if direction is not None:
            keep &= self.directions == direction
        found = np.flatnonzero(keep)
        return float(self.times[found[0]]) if found.size else None


def crossings(time, values, threshold):
    # samples exactly on the threshold belong to neither side, so a touch that turns back is no crossing
    difference = np.asarray(values, dtype=float) - threshold
    nonzero = np.flatnonzero(difference)
    if nonzero.size < 2:
        return Crossings(np.empty(0), np.empty(0, dtype=int))

    signs = np.sign(difference[nonzero]).astype(int)
    change = np.flatnonzero(signs[1:] != signs[:-1])
    before = nonzero[change]
    after = nonzero[change + 1]

    # a run on the threshold crosses where the run begins
    adjacent = after == before + 1
    fraction = difference[before] / (difference[before] - difference[after])
    interpolated = time[before] + fraction * (time[after] - time[before])
    times = np.where(adjacent, interpolated, time[before + 1])

    return Crossings(times, signs[change + 1])


def starts_above(values, threshold):
    difference = np.asarray(values, dtype=float) - threshold
    nonzero = np.flatnonzero(difference)
    return bool(nonzero.size) and bool(difference[nonzero[0]] > 0)


def value_at(time, values, instants):
    # of two samples at one time, the later wins
    instants = np.asarray(instants, dtype=float)
    index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, len(time) - 2)
    start = time[index]
    span = time[index + 1] - start
    safe_span = np.where(span > 0, span, 1.0)
    fraction = np.where(span > 0, (instants - start) / safe_span, 1.0)
    return values[index] + fraction * (values[index + 1] - values[index])


def integral(time, values, start, end):
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, end)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))
