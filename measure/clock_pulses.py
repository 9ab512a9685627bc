from dataclasses import dataclass

import numpy as np

from .anchored import GATES, RUNT_MARGIN
from .crossings import RISING, crossings, value_at
from .errors import MeasureError
from .powerdown import gate_intervals, least_gap, phase_intervals

COLUMNS = ("clk", "pd", "vdd", "vdda") + GATES

NS = 1e-9
PS = 1e-12

# the sweeps, which the stimulus generator takes from here
COARSE_WIDTHS = tuple(width * NS for width in (
    0.2, 0.6, 1.0, 1.3, 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7, 2.8, 2.9, 3.0,
    3.2, 3.4, 3.6, 3.8, 4.0, 5.0, 7.0, 10.0,
))
SHORT_WIDTHS = tuple(width * NS for width in (
    1.6, 1.8, 2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2, 3.4, 3.6, 3.8, 4.0,
))
FINE_STEP = 1 * PS
FINE_OFFSETS = tuple(range(-20, 21))
SETTLE = 25 * NS

# kind: its name, and its number of high and of low pulses
KINDS = {
    0: ("coarse", len(COARSE_WIDTHS), len(COARSE_WIDTHS)),
    1: ("fine high", len(FINE_OFFSETS), 0),
    2: ("fine low", 0, len(FINE_OFFSETS)),
    3: ("short", len(SHORT_WIDTHS), 0),
}
LISTED_WIDTHS = {0: COARSE_WIDTHS, 3: SHORT_WIDTHS}

SETTLED = 20 * NS
ONSET = 0.15
# the core inverter that drives clk narrows a 0.2 ns high pulse by up to 85 ps at ss_cold
COARSE_TOLERANCE = 100 * PS
FINE_TOLERANCE = 0.5 * PS

# the phase that a pulse of each level turns on, and the one that is on before it
PHASES = {"high": (1, 2), "low": (2, 1)}


@dataclass
class Pulse:
    level: str
    start: float
    end: float
    turned_on: bool = False
    overlap: float = 0.0

    @property
    def width(self):
        return self.end - self.start


@dataclass
class Result:
    kind: int
    pulses: list
    overlaps: list
    nonoverlap_min: float
    runts: int
    shortest_on: float
    unsettled: int


def analyse(waveform):
    pulses = find_pulses(waveform)
    kind = sweep_kind(waveform, pulses)
    check_widths(waveform, kind, pulses)
    check_pd(waveform, pulses[0].start)
    # a listed sweep counts the pulses that start unsettled, which a circuit that locks up gives, while
    # a fine sweep needs every start settled to be judged at all
    unsettled = [pulse for pulse in pulses if not settled(waveform, pulse)]
    if unsettled and kind not in LISTED_WIDTHS:
        raise MeasureError(unsettled_message(waveform, unsettled[0]))

    # phases on by the onset rule, and where both are on
    phases = phase_intervals(waveform, ONSET)
    first = [(start, end) for start, end, phase in phases if phase == 1]
    second = [(start, end) for start, end, phase in phases if phase == 2]
    overlaps = sorted(
        (max(start, other_start), min(end, other_end))
        for start, end in first
        for other_start, other_end in second
        if max(start, other_start) < min(end, other_end)
    )

    # outcome of each pulse, up to the next one
    ends = [pulse.start for pulse in pulses[1:]] + [float(waveform.time[-1])]
    for pulse, window_end in zip(pulses, ends):
        phase = PHASES[pulse.level][0]
        pulse.turned_on = any(
            pulse.start <= start < window_end for start, _, other in phases if other == phase
        )
        pulse.overlap = max(
            (end - start for start, end in overlaps if pulse.start <= start < window_end), default=0.0
        )

    if kind not in LISTED_WIDTHS:
        check_straddle(waveform, kind, pulses)

    runts, shortest = gate_figures(waveform)
    return Result(kind, pulses, overlaps, least_gap(waveform, phases), runts, shortest, len(unsettled))


def find_pulses(waveform):
    """Every clk level shorter than the settled time that follows a settled level of the other sign."""
    time = waveform.time
    clock = crossings(time, waveform["clk"], 0.5 * waveform["vdd"])
    edges = clock.times
    if not edges.size:
        raise MeasureError(f"{waveform.path}: clk never crosses half of vdd")
    tail = time[-1] - edges[-1]
    if tail < SETTLED:
        raise MeasureError(
            f"{waveform.path}: the file ends {tail / NS:.4g} ns after the last clk edge, "
            f"{SETTLED / NS:.4g} ns of settled level needed"
        )

    lengths = np.diff(np.concatenate(([time[0]], edges, [time[-1]])))
    pulses = []
    for position in range(1, edges.size):
        if lengths[position] >= SETTLED or lengths[position - 1] < SETTLED:
            continue
        level = "high" if clock.directions[position - 1] == RISING else "low"
        if lengths[position + 1] < SETTLED:
            raise MeasureError(
                f"{waveform.path}: the {level} clk pulse at {edges[position - 1]:.6g} s is followed by "
                f"{lengths[position + 1] / NS:.4g} ns of settled level, {SETTLED / NS:.4g} ns needed"
            )
        pulses.append(Pulse(level, float(edges[position - 1]), float(edges[position])))
    return pulses


def sweep_kind(waveform, pulses):
    high = sum(pulse.level == "high" for pulse in pulses)
    low = len(pulses) - high
    for kind, (_, high_count, low_count) in KINDS.items():
        if (high, low) == (high_count, low_count):
            return kind
    known = ", ".join(f"{high_count} and {low_count} ({name})" for name, high_count, low_count in KINDS.values())
    raise MeasureError(
        f"{waveform.path}: {high} high and {low} low clk pulses from a settled level, "
        f"where a sweep has {known}"
    )


def check_widths(waveform, kind, pulses):
    for level in PHASES:
        chosen = [pulse for pulse in pulses if pulse.level == level]
        if kind in LISTED_WIDTHS:
            for number, (pulse, nominal) in enumerate(zip(chosen, LISTED_WIDTHS[kind]), start=1):
                if abs(pulse.width - nominal) > COARSE_TOLERANCE:
                    raise MeasureError(
                        f"{waveform.path}: {level} pulse {number} is {pulse.width / NS:.4f} ns wide at clk, "
                        f"not {nominal / NS:.4g} ns"
                    )
            widths = [pulse.width for pulse in chosen]
            if any(later <= earlier for earlier, later in zip(widths, widths[1:])):
                raise MeasureError(f"{waveform.path}: the {level} pulses do not widen in the order of the sweep")
        elif chosen:
            steps = np.diff([pulse.width for pulse in chosen]) / np.diff(FINE_OFFSETS)
            wrong = np.flatnonzero(np.abs(steps - FINE_STEP) > FINE_TOLERANCE)
            if wrong.size:
                number = int(wrong[0]) + 2
                raise MeasureError(
                    f"{waveform.path}: {level} pulse {number} is {steps[wrong[0]] / PS:.3f} ps wider at clk "
                    f"than the one before, not {FINE_STEP / PS:.3g} ps"
                )


def check_pd(waveform, first_pulse):
    time = waveform.time
    threshold = 0.5 * waveform["vdd"]
    rises = crossings(time, waveform["clk"], threshold).rising()
    released = rises[0] if rises.size else first_pulse
    high = np.flatnonzero((time >= released) & (waveform["pd"] >= threshold))
    if high.size:
        raise MeasureError(f"{waveform.path}: pd is high at {time[high[0]]:.6g} s, after the first rising clk edge")


def gate_distances(waveform, pulse):
    """Each gate's distance from the rail it should sit on as the pulse starts, as a share of vdda."""
    vdda = float(value_at(waveform.time, waveform["vdda"], pulse.start))
    on_phase = PHASES[pulse.level][1]
    distances = {}
    for gate in GATES:
        level = float(value_at(waveform.time, waveform[gate], pulse.start)) / vdda
        high = (gate[1] == str(on_phase)) == gate.endswith("n")
        distances[gate] = (1 - level if high else level, high)
    return distances


def settled(waveform, pulse):
    # before each pulse the earlier phase must be fully on and the other fully off
    return all(distance <= RUNT_MARGIN for distance, _ in gate_distances(waveform, pulse).values())


def unsettled_message(waveform, pulse):
    gate, (distance, high) = max(gate_distances(waveform, pulse).items(), key=lambda item: item[1][0])
    return (
        f"{waveform.path}: the {pulse.level} clk pulse at {pulse.start:.6g} s does not start from a "
        f"settled state: {gate} is {distance * 100:.3g} % of vdda from its {'high' if high else 'low'} rail"
    )


def check_straddle(waveform, kind, pulses):
    # the outcome of a pulse is whether its phase turned on and whether the phases overlapped after it,
    # so that a sweep may sit on either edge of an overlap window
    by_width = sorted(pulses, key=lambda pulse: pulse.width)
    shortest, longest = by_width[0], by_width[-1]
    if outcome(shortest) != outcome(longest):
        return
    raise MeasureError(
        f"{waveform.path}: the {KINDS[kind][0]} sweep from {shortest.width / NS:.4f} to "
        f"{longest.width / NS:.4f} ns does not straddle a change of outcome: after both ends "
        f"phase {PHASES[shortest.level][0]} {'turned' if shortest.turned_on else 'did not turn'} on, "
        f"and the phases {'overlapped' if shortest.overlap > 0 else 'did not overlap'}"
    )


def outcome(pulse):
    return pulse.turned_on, pulse.overlap > 0


def gate_figures(waveform):
    """Runts and the shortest closed on-interval over the four gates, by the onset rule."""
    time = waveform.time
    vdda = waveform["vdda"]
    runts = 0
    lengths = []
    for gate in GATES:
        values = waveform[gate]
        for start, end in gate_intervals(waveform, gate, ONSET):
            first = np.searchsorted(time, start, side="right")
            last = np.searchsorted(time, end, side="left")
            # distance from the on rail over the interval, in shares of vdda
            if gate.endswith("n"):
                away = 1 - values[first:last] / vdda[first:last]
            else:
                away = values[first:last] / vdda[first:last]
            near = away < RUNT_MARGIN
            # a gate that never comes near its on rail is a runt, and so is every dip of an on gate
            # that leaves the rail by more than the margin and comes back without turning off
            visits = int(near[0]) + int(np.count_nonzero(near[1:] & ~near[:-1]))
            runts += 1 if visits == 0 else visits - 1
            if end < time[-1]:
                lengths.append(end - start)
    if not lengths:
        raise MeasureError(f"{waveform.path}: no gate turns on and off again")
    return runts, min(lengths)
