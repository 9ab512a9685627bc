from dataclasses import dataclass

import numpy as np

from .crossings import FALLING, RISING, crossings, value_at
from .errors import MeasureError

NS = 1e-9

# the schedule, in ns: pd falls, two rising clk edges set request 1, and the stand-in gates hand over
# to request 2 held with clk low, the state before each high race
RELEASE = 1.0
START = 26.0
RACE = 10.5
GATE_EDGE = 0.4
CLOCK_EDGE = 0.2
# in each race, times after the clk edge that starts it; the closing edge comes an offset after the
# stand-in gate starts to fall, and each pass narrows the offsets about every threshold
GATE_FALLS = 1.5
OUTCOME = 5.8
RESTORE = (6.0, 7.5, 9.0)
COARSE = tuple(round(0.2 + 0.2 * step, 3) for step in range(13))
STEPS = (0.04, 0.01)

# each race kind: the clk level it starts from, the phase whose set pulse it starts, and the phase
# that the closing clk edge sets
KINDS = {"high": (0, 1, 2), "low": (1, 2, 1)}


@dataclass
class Race:
    kind: str
    start: float
    offset: float


def schedule(high, low):
    """The races in time order: high races from START, a handover, then low races."""
    races = [Race("high", START + RACE * number, offset) for number, offset in enumerate(high)]
    turn = START + RACE * len(high)
    races += [Race("low", turn + RACE * (number + 1), offset) for number, offset in enumerate(low)]
    return races, turn


class _Level:
    """A piecewise-linear source from its edges: each edge starts at its instant and lasts its length."""

    def __init__(self, high, low, initial):
        self.high = high
        self.low = low
        self.points = [(0.0, initial)]

    def to(self, instant, level, length):
        last = self.points[-1][1]
        if level == last:
            return
        if instant < self.points[-1][0]:
            raise MeasureError(f"an edge at {instant:.4f} ns comes before the one at {self.points[-1][0]:.4f} ns")
        self.points += [(instant, last), (instant + length, level)]

    def text(self, name, node, stop):
        value = {1: self.high, 0: self.low}
        pairs = " ".join(f"{time:.4f}n {value[level]}" for time, level in self.points + [(stop, self.points[-1][1])])
        return f"{name} {node} 0 pwl({pairs})"


def stimulus(races, turn):
    """The deck's sources for a schedule: clk through its inverter, pd through its inverter, and the
    stand-in NMOS gates of both phases."""
    clock = _Level("{vdd}", "0", 1)
    release = _Level("{vdd}", "0", 0)
    gate1 = _Level("{vdda}", "0", 0)
    gate2 = _Level("{vdda}", "0", 0)

    def clk(instant, level):
        # the source is inverted by the core inverter, and its edge is centred on the instant
        clock.to(instant - CLOCK_EDGE / 2, 1 - level, CLOCK_EDGE)

    release.to(RELEASE, 1, 0.2)
    clk(5.0, 1)
    clk(10.0, 0)
    clk(15.0, 1)
    gate1.to(16.5, 1, GATE_EDGE)
    clk(20.0, 0)
    gate1.to(21.5, 0, GATE_EDGE)
    gate2.to(23.5, 1, GATE_EDGE)

    previous = "high"
    for race in races:
        if race.kind != previous:
            # a handover to request 1 held with clk high, the state before each low race
            clk(turn, 1)
            gate2.to(turn + GATE_FALLS, 0, GATE_EDGE)
            gate1.to(turn + GATE_FALLS + 2.0, 1, GATE_EDGE)
            previous = race.kind
        level, _, _ = KINDS[race.kind]
        own, other = (gate2, gate1) if race.kind == "high" else (gate1, gate2)
        clk(race.start, 1 - level)
        own.to(race.start + GATE_FALLS, 0, GATE_EDGE)
        clk(race.start + GATE_FALLS + race.offset, level)
        other.to(race.start + RESTORE[0], 1, GATE_EDGE)
        other.to(race.start + RESTORE[1], 0, GATE_EDGE)
        own.to(race.start + RESTORE[2], 1, GATE_EDGE)

    stop = races[-1].start + RACE if races else START
    lines = [
        clock.text("vclock", "clock_source", stop), release.text("vpd", "pd_source", stop),
        gate1.text("vgate1", "gate1", stop), gate2.text("vgate2", "gate2", stop), f".param tstop={stop:.4f}n",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Pulse:
    start: float
    end: float
    ended_by: str
    opened_at: float = None
    closed_at: float = None

    @property
    def width(self):
        return self.end - self.start


@dataclass
class Outcome:
    race: Race
    first: Pulse
    second: Pulse
    first_set: bool
    second_set: bool


class _Levels:
    def __init__(self, waveform):
        self.waveform = waveform
        self.half = 0.5 * float(np.median(waveform["vdd"]))
        self.cache = {}

    def edges(self, name):
        if name not in self.cache:
            self.cache[name] = crossings(self.waveform.time, self.waveform[name], self.half)
        return self.cache[name]

    def high_at(self, name, instant):
        return bool(value_at(self.waveform.time, self.waveform[name], instant) > self.half)

    def after(self, name, direction, instant, before):
        found = self.edges(name).first_after(instant, direction)
        return found if found is not None and found < before else None


def _overlap(levels, race, names, until, ending):
    """The set pulse of a race: the time that every named column is high, from the first instant all
    are, up to the first fall of any; ending names the column that closes it in a fast race."""
    starts = {}
    for name in names:
        if levels.high_at(name, race.start * NS):
            starts[name] = race.start * NS
        else:
            rise = levels.after(name, RISING, race.start * NS, until)
            if rise is None:
                return None
            starts[name] = rise
    start = max(starts.values())
    ends = {}
    for name in names:
        fall = levels.after(name, FALLING, starts[name], until)
        if fall is not None:
            ends[name] = fall
    if any(end <= start for end in ends.values()):
        return None
    if not ends:
        return Pulse(start, until, "restore")
    name = min(ends, key=ends.get)
    return Pulse(start, ends[name], name if name == ending else "restore")


def outcomes(waveform, races, kind):
    """The set pulses and outcome of every race: for a high race, phase 1's pulse and whether request 1
    was taken, and phase 2's pulse after the closing edge and whether request 2 was; a low race
    mirrored."""
    levels = _Levels(waveform)
    found = []
    for race in races:
        _, first, second = KINDS[race.kind]
        until = (race.start + RESTORE[0]) * NS
        closing = (race.start + GATE_FALLS + race.offset) * NS
        sensed = f"sense{3 - first}"
        if kind == "arbiter":
            first_pulse = _overlap(levels, race, (sensed, f"enable{first}"), until, f"enable{first}")
            second_pulse = None
        else:
            first_pulse = _overlap(levels, race, (f"set{first}",), until, f"set{first}")
            if first_pulse is not None:
                clock = "clock_buffered" if first == 1 else "clock_inverted"
                first_pulse.closed_at = levels.after(clock, FALLING, closing, first_pulse.end)
            second_pulse = _overlap(levels, Race(race.kind, closing / NS, race.offset), (f"set{second}",),
                                    until, f"set{second}")
            if second_pulse is not None:
                # the pins that open and end it: the clock on its own side, and the other request
                clock = "clock_inverted" if second == 2 else "clock_buffered"
                second_pulse.opened_at = levels.after(clock, RISING, closing, second_pulse.start)
                if second_pulse.end < until:
                    second_pulse.ended_by = "cross"
                    second_pulse.closed_at = levels.after(f"cross{first}", FALLING, second_pulse.start,
                                                          second_pulse.end)
        outcome_time = (race.start + OUTCOME) * NS
        found.append(Outcome(race, first_pulse, second_pulse, levels.high_at(f"request{first}", outcome_time),
                             levels.high_at(f"request{second}", outcome_time)))
    return found


def threshold(pulses):
    """The least set pulse that a latch takes, between the widest it dropped and the narrowest it took,
    and the bracket; pulses are (width, taken) pairs."""
    taken = [width for width, kept in pulses if kept]
    dropped = [width for width, kept in pulses if not kept]
    if not taken or not dropped:
        raise MeasureError(f"the latch took {len(taken)} of {len(pulses)} set pulses, so no least pulse lies between them")
    narrowest, widest = min(taken), max(dropped)
    if widest >= narrowest:
        raise MeasureError(f"the latch dropped a {widest / 1e-12:.1f} ps set pulse and took a narrower one of "
                           f"{narrowest / 1e-12:.1f} ps")
    return 0.5 * (narrowest + widest), (widest, narrowest)


def pulses_of(found, role, phase):
    """The races that give one latch a set pulse in one role, with (width, taken) for each: role first
    for the pulses that a race starts, second for those that its closing edge starts and the other
    request ends."""
    chosen = []
    for outcome in found:
        _, first, second = KINDS[outcome.race.kind]
        if role == "first" and first == phase:
            width = outcome.first.width if outcome.first is not None else 0.0
            chosen.append((outcome, width, outcome.first_set))
        elif role == "second" and second == phase and outcome.second is None:
            # request 1 taken before the closing edge opened the other set gate
            chosen.append((outcome, 0.0, outcome.second_set))
        elif role == "second" and second == phase and outcome.second.ended_by == "cross":
            chosen.append((outcome, outcome.second.width, outcome.second_set))
    return chosen


def roles(kind):
    """The (role, phase, race kind) of each latch threshold that the races show; the nand latch's
    second roles are where a falling clk edge opens phase 2's set gate while request 1 is being set."""
    found = [("first", 1, "high"), ("first", 2, "low")]
    if kind == "nand_latch":
        found.append(("second", 2, "high"))
    return found


def brackets(found, kind, step):
    """The offsets of a finer pass: every step strictly between the two races on either side of each
    threshold."""
    offsets = {"high": set(), "low": set()}
    for role, phase, race_kind in roles(kind):
        chosen = sorted(((outcome.race.offset, taken) for outcome, _, taken in pulses_of(found, role, phase)
                         if outcome.race.kind == race_kind))
        for (low, was), (high, now) in zip(chosen, chosen[1:]):
            if was != now:
                count = int(round((high - low) / step))
                offsets[race_kind].update(round(low + step * number, 4) for number in range(1, count))
    return sorted(offsets["high"]), sorted(offsets["low"])


def nearest(found, role, phase):
    """The least set pulse of one latch in one role and the race that the latch took nearest to it."""
    chosen = pulses_of(found, role, phase)
    least, _ = threshold([(width, taken) for _, width, taken in chosen])
    taken = [(width, outcome) for outcome, width, kept in chosen if kept]
    return least, min(taken, key=lambda pair: pair[0])[1]


def race_delays(found, kind):
    """The least set pulse of each latch, in ps, and for the nand latch the set gate's pin delays in the
    races nearest the thresholds that they decide."""
    figures = {}
    least1, _ = nearest(found, "first", 1)
    figures["phase1_latch_least_ps"] = least1 * 1e12
    if kind == "arbiter":
        figures["phase2_latch_least_ps"] = nearest(found, "first", 2)[0] * 1e12
        return figures

    # a falling clk edge ends phase 1's set pulse and opens phase 2's, which request 1 ends once taken
    _, race = nearest(found, "first", 1)
    figures["phase1_set_clock_off_ps"] = _delay(race.first.end, race.first.closed_at, "phase 1's clock pin")
    least2, race = nearest(found, "second", 2)
    figures["phase2_latch_least_ps"] = least2 * 1e12
    figures["phase2_set_clock_on_ps"] = _delay(race.second.start, race.second.opened_at, "phase 2's clock pin")
    figures["phase2_set_cross_off_ps"] = _delay(race.second.end, race.second.closed_at, "phase 2's cross pin")

    # a rising clk edge ends phase 2's set pulse and opens phase 1's; the inverted clock closes phase 2's
    # set gate before the buffered clock opens phase 1's, so request 2 is taken before a pulse of phase 1
    # can start, and phase 1's cross pin takes the delay of phase 2's, the same pin of the mirrored gate
    _, race = nearest(found, "first", 2)
    figures["phase2_set_clock_off_ps"] = _delay(race.first.end, race.first.closed_at, "phase 2's clock pin")
    # the widest pulse has the fullest edges, far from request 2's threshold, where the cross pin's
    # slow fall delays the opening
    opened = [outcome for outcome in found if outcome.race.kind == "low" and outcome.second is not None]
    if not opened:
        raise MeasureError("no low race opened phase 1's set gate with its closing clk edge")
    race = max(opened, key=lambda outcome: outcome.second.width)
    figures["phase1_set_clock_on_ps"] = _delay(race.second.start, race.second.opened_at, "phase 1's clock pin")
    figures["phase1_set_cross_off_ps"] = figures["phase2_set_cross_off_ps"]
    return figures


def _delay(edge, cause, name):
    if cause is None:
        raise MeasureError(f"no edge of {name} comes before the set node's edge at {edge:.6g} s")
    return (edge - cause) * 1e12
