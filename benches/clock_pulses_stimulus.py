import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.clock_pulses import COARSE_WIDTHS, FINE_OFFSETS, FINE_STEP, KINDS, SETTLE, SHORT_WIDTHS  # noqa: E402

NS = 1e-9
PERIOD = 25.0
START = 5.0
# 100 ps source edges, because a 0.2 ns pulse with the 200 ps edges of the other benches does not
# reach clk through the core inverter at ss_cold
EDGE = 0.1
PREAMBLE = 3
SETTLE_NS = SETTLE / NS


class Instant:
    """A time in ns plus a term in the deck's parameters, which ngspice evaluates."""

    def __init__(self, base, term=""):
        self.base = base
        self.term = term

    def plus(self, nanoseconds, term=""):
        terms = "+".join(part for part in (self.term, term) if part)
        return Instant(self.base + nanoseconds, terms)

    def expression(self):
        return "+".join(part for part in (f"{self.base:.4f}n", self.term) if part)


class Clock:
    def __init__(self):
        self.high = False
        self.points = [(Instant(0.0), False)]

    def edge(self, instant):
        # the edge is centred on its instant, so widths hold between the source's 50 % points; a pulse
        # as wide as an edge has no flat top, and ngspice warns of a time point given twice
        begin = instant.plus(-EDGE / 2)
        if begin.expression() != self.points[-1][0].expression():
            self.points.append((begin, self.high))
        self.high = not self.high
        self.points.append((instant.plus(EDGE / 2), self.high))


def preamble(clock, end_high):
    """Whole clock periods, then a settled level; returns the end of that level."""
    # pd is released before the first rise, so request 1 sets at the second and the phases then alternate
    for n in range(PREAMBLE):
        clock.edge(Instant(START + n * PERIOD))
        clock.edge(Instant(START + (n + 0.5) * PERIOD))
    if not end_high:
        return Instant(START + (PREAMBLE - 0.5) * PERIOD + SETTLE_NS)
    rise = Instant(START + PREAMBLE * PERIOD)
    clock.edge(rise)
    return rise.plus(SETTLE_NS)


def pulse_train(clock, time, widths, high):
    """One pulse of each width from a settled level; returns the end of the last settled level."""
    if clock.high == high:
        clock.edge(time)
        time = time.plus(SETTLE_NS)
    for width in widths:
        clock.edge(time)
        end = time.plus(width / NS)
        clock.edge(end)
        time = end.plus(SETTLE_NS)
    return time


def coarse():
    clock = Clock()
    time = preamble(clock, end_high=False)
    time = pulse_train(clock, time, COARSE_WIDTHS, high=True)
    time = pulse_train(clock, time, COARSE_WIDTHS, high=False)
    return clock, time


def short():
    clock = Clock()
    time = preamble(clock, end_high=False)
    return clock, pulse_train(clock, time, SHORT_WIDTHS, high=True)


def fine(high):
    # each width is the centre plus an offset, and each slot leaves a whole settled level before its pulse
    clock = Clock()
    time = preamble(clock, end_high=not high)
    for position, offset in enumerate(FINE_OFFSETS):
        start = time.plus(0.0, f"{position}*slot")
        clock.edge(start)
        clock.edge(start.plus(offset * FINE_STEP / NS, "centre"))
    return clock, time.plus(0.0, f"{len(FINE_OFFSETS)}*slot")


def choose(expressions):
    """One expression for every kind, with a choice on kind where the kinds differ."""
    if len(set(expressions)) == 1:
        return expressions[0]
    choice = expressions[0]
    for kind in reversed(range(1, len(expressions))):
        choice = f"kind == {kind} ? {expressions[kind]} : {choice}"
    return choice


def braced(expression):
    return expression if re.fullmatch(r"[0-9.]+n?", expression) else "{" + expression + "}"


def source(sequences):
    # ngspice's .if breaks the kit's models, so one pwl serves every kind; a sequence with fewer
    # points holds its last level through points past its own stop time
    length = max(len(clock.points) for clock, _ in sequences)
    values = []
    for position in range(length):
        times = []
        levels = []
        for clock, end in sequences:
            if position < len(clock.points):
                instant, high = clock.points[position]
            else:
                instant, high = end.plus(position - len(clock.points) + 1.0), clock.points[-1][1]
            times.append(instant.expression())
            # the bench drives clk through a core inverter, so the source is the complement
            levels.append("0" if high else "vdd")
        values.append(f"{braced(choose(times))} {braced(choose(levels))}")
    lines = ["vclock clock_invert 0 pwl("]
    for i in range(0, len(values), 4):
        lines.append("+ " + " ".join(values[i:i + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def main(output=None):
    largest = max(FINE_OFFSETS) * FINE_STEP / NS
    sequences = {0: coarse(), 1: fine(high=True), 2: fine(high=False), 3: short()}
    assert list(sequences) == list(KINDS)
    ordered = [sequences[kind] for kind in KINDS]

    text = [
        "* generated by benches/clock_pulses_stimulus.py; edit that script, not this file",
        "* kind 0 is the coarse sweep of high and low pulses, 1 the fine sweep of high pulses about the",
        "* centre, 2 that of low pulses, and 3 a short sweep of high pulses across the handover",
        f".param slot={{{SETTLE_NS:.4f}n+centre+{largest:.4f}n}}",
        f".param tstop={{{choose([end.expression() for _, end in ordered])}}}",
        source(ordered),
    ]
    output = output or Path(__file__).with_name("clock_pulses_stimulus.spice")
    output.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
