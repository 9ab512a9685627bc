import re

import numpy as np
import pytest

from measure import races
from measure.errors import MeasureError
from measure.waveform import read

NS = 1e-9
VDD = 1.8
EDGE = 0.02


def source_edges(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    pairs = re.findall(r"([0-9.]+)n (\S+)", line)
    return [(round(float(time), 4), level) for time, level in pairs]


def test_stimulus_centres_each_clock_edge_on_its_instant():
    schedule, turn = races.schedule([0.5, 0.7], [0.6])
    text = races.stimulus(schedule, turn)

    clock = source_edges(text, "vclock")
    times = [time for time, _ in clock]
    assert times == sorted(times)
    high = schedule[1]
    closing = high.start + races.GATE_FALLS + high.offset
    assert (round(closing - races.CLOCK_EDGE / 2, 4), "0") in clock
    assert (round(closing + races.CLOCK_EDGE / 2, 4), "{vdd}") in clock
    low = schedule[2]
    assert low.start == turn + races.RACE
    assert (round(low.start + races.GATE_FALLS + low.offset + races.CLOCK_EDGE / 2, 4), "0") in clock
    assert f".param tstop={low.start + races.RACE:.4f}n" in text


def test_stimulus_drops_each_gate_before_the_closing_edge():
    schedule, turn = races.schedule([0.4], [])
    text = races.stimulus(schedule, turn)

    gate2 = source_edges(text, "vgate2")
    race = schedule[0]
    assert (round(race.start + races.GATE_FALLS, 4), "{vdda}") in gate2
    assert (round(race.start + races.GATE_FALLS + races.GATE_EDGE, 4), "0") in gate2


class Waves:
    """Logic columns from their edge times, each edge a short ramp centred on its time."""

    def __init__(self, end):
        self.end = end
        self.columns = {}

    def add(self, name, initial, edges):
        self.columns[name] = (initial, sorted(edges))

    def waveform(self, tmp_path, waves):
        corners = []
        for _, edges in self.columns.values():
            corners += list(waves.corners(np.asarray(edges) * NS, EDGE * NS))
        time = waves.grid(self.end * NS, 0.05 * NS, corners)
        data = {"time": time, "vdd": np.full(time.size, VDD)}
        for name, (initial, edges) in self.columns.items():
            data[name] = VDD * waves.logic(time, initial, np.asarray(edges) * NS, EDGE * NS)
        return read(waves.write(tmp_path / "races.txt", data))


def nand_race(tmp_path, waves, offset, taken_first, taken_second):
    """One high race of the nand latch: set1 from sense2 until clk_i falls, set2 from clkb's rise until
    cross1 falls."""
    schedule, _ = races.schedule([offset], [])
    race = schedule[0]
    start = race.start
    closing = start + races.GATE_FALLS + offset
    sensed = start + races.GATE_FALLS + 0.5
    inverted_rise, buffered_fall = closing + 0.13, closing + 0.13 + 0.19
    set1 = (sensed + 0.18, buffered_fall + 0.17)
    made1 = set1[0] + 0.2
    crossed = made1 + 0.18
    set2 = (inverted_rise + 0.145, crossed + 0.155)
    wave = Waves(start + races.RACE)
    wave.add("clk", 0, [start, closing])
    wave.add("sense1", 1, [start + races.RESTORE[0] + 0.3])
    wave.add("sense2", 0, [sensed])
    wave.add("clock_inverted", 1, [start + 0.11, inverted_rise])
    wave.add("clock_buffered", 0, [start + 0.3, buffered_fall])
    wave.add("set1", 0, list(set1))
    wave.add("set2", 0, list(set2))
    wave.add("request1", 0, [made1] if taken_first else [])
    wave.add("request2", 1, [start + 0.6] + ([set2[0] + 0.2] if taken_second else []))
    wave.add("cross1", 1, [crossed])
    wave.add("cross2", 0, [start + 0.8])
    return race, wave.waveform(tmp_path, waves), (set1, set2)


def test_outcome_of_a_nand_latch_race(tmp_path, waves):
    race, waveform, (set1, set2) = nand_race(tmp_path, waves, 0.7, True, True)

    outcome, = races.outcomes(waveform, [race], "nand_latch")

    assert outcome.first_set and outcome.second_set
    assert outcome.first.width == pytest.approx((set1[1] - set1[0]) * NS, abs=1e-13)
    assert outcome.second.width == pytest.approx((set2[1] - set2[0]) * NS, abs=1e-13)
    assert outcome.second.ended_by == "cross"
    assert (outcome.second.start - outcome.second.opened_at) / 1e-12 == pytest.approx(145, abs=0.2)
    assert (outcome.second.end - outcome.second.closed_at) / 1e-12 == pytest.approx(155, abs=0.2)
    assert (outcome.first.end - outcome.first.closed_at) / 1e-12 == pytest.approx(170, abs=0.2)


def test_outcome_of_an_arbiter_race(tmp_path, waves):
    schedule, _ = races.schedule([0.6], [])
    race = schedule[0]
    closing = race.start + races.GATE_FALLS + 0.6
    sensed = race.start + races.GATE_FALLS + 0.5
    wave = Waves(race.start + races.RACE)
    wave.add("clk", 0, [race.start, closing])
    wave.add("sense1", 1, [])
    wave.add("sense2", 0, [sensed])
    wave.add("enable1", 0, [race.start + 0.4, closing + 0.2])
    wave.add("enable2", 0, [closing + 0.4])
    wave.add("request1", 0, [sensed + 0.15])
    wave.add("request2", 1, [race.start + 0.3])

    outcome, = races.outcomes(wave.waveform(tmp_path, waves), [race], "arbiter")

    assert outcome.first_set and not outcome.second_set
    assert outcome.first.width == pytest.approx(0.3 * NS, abs=1e-13)
    assert outcome.first.ended_by == "enable1"


def test_no_set_pulse_when_the_enable_closed_first(tmp_path, waves):
    schedule, _ = races.schedule([0.2], [])
    race = schedule[0]
    wave = Waves(race.start + races.RACE)
    wave.add("clk", 0, [race.start, race.start + 1.7])
    wave.add("sense1", 1, [])
    wave.add("sense2", 0, [race.start + 2.0])
    wave.add("enable1", 0, [race.start + 0.4, race.start + 1.9])
    wave.add("enable2", 0, [race.start + 2.1])
    wave.add("request1", 0, [])
    wave.add("request2", 1, [race.start + 0.3, race.start + 2.4])

    outcome, = races.outcomes(wave.waveform(tmp_path, waves), [race], "arbiter")

    assert outcome.first is None
    assert not outcome.first_set and outcome.second_set


def test_threshold_lies_between_dropped_and_taken():
    least, bracket = races.threshold([(0.30e-9, False), (0.34e-9, True), (0.10e-9, False), (0.50e-9, True)])

    assert least == pytest.approx(0.32e-9)
    assert bracket == pytest.approx((0.30e-9, 0.34e-9))


@pytest.mark.parametrize("pulses, message", [
    ([(0.3e-9, True), (0.5e-9, True)], "took 2 of 2"),
    ([(0.3e-9, False)], "took 0 of 1"),
    ([(0.3e-9, True), (0.4e-9, False)], "dropped a 400.0 ps set pulse and took a narrower one"),
])
def test_threshold_refuses_what_no_least_pulse_explains(pulses, message):
    with pytest.raises(MeasureError, match=message):
        races.threshold(pulses)


def outcome(kind, offset, first_width, first_set, second=None, second_set=False):
    race = races.Race(kind, 0.0, offset)
    first = races.Pulse(1e-9, 1e-9 + first_width, "set") if first_width is not None else None
    return races.Outcome(race, first, second, first_set, second_set)


def test_brackets_fill_between_the_coarse_races_on_either_side():
    found = [outcome("high", offset, width, taken)
             for offset, width, taken in ((0.5, None, False), (0.6, 0.18e-9, False), (0.7, 0.34e-9, True))]
    found += [outcome("low", offset, 0.2e-9 + offset * 1e-9, offset >= 0.8) for offset in (0.6, 0.7, 0.8)]

    high, low = races.brackets(found, "arbiter", 0.02)

    assert high == [0.62, 0.64, 0.66, 0.68]
    assert low == [0.72, 0.74, 0.76, 0.78]


def test_arbiter_least_pulses_come_from_the_races_that_start_them():
    found = [outcome("high", 0.6, 0.15e-9, False), outcome("high", 0.7, 0.17e-9, True),
             outcome("low", 0.6, 0.20e-9, False), outcome("low", 0.7, 0.24e-9, True)]

    figures = races.race_delays(found, "arbiter")

    assert figures == pytest.approx({"phase1_latch_least_ps": 160.0, "phase2_latch_least_ps": 220.0})


def test_nand_latch_pin_delays_come_from_the_races_nearest_their_thresholds():
    def second(start, width, opened, ended_by, closed=None):
        return races.Pulse(start, start + width, ended_by, opened_at=start - opened,
                           closed_at=None if closed is None else start + width - closed)

    first = [outcome("high", 0.68, 0.30e-9, False), outcome("high", 0.69, 0.32e-9, True),
             outcome("high", 0.8, 0.46e-9, True, second(5e-9, 0.30e-9, 145e-12, "cross", 150e-12), True),
             outcome("high", 0.82, 0.48e-9, True, second(5e-9, 0.28e-9, 146e-12, "cross", 151e-12), False),
             outcome("high", 0.7, 0.34e-9, True, second(5e-9, 0.60e-9, 160e-12, "cross", 200e-12), True)]
    first[1].first.closed_at = first[1].first.end - 168e-12
    low = [outcome("low", 0.86, 0.29e-9, False, second(9e-9, 1.1e-9, 158e-12, "restore"), True),
           outcome("low", 0.88, 0.32e-9, True)]
    low[1].first.closed_at = low[1].first.end - 163e-12

    figures = races.race_delays(first + low, "nand_latch")

    assert figures == pytest.approx({
        "phase1_latch_least_ps": 310.0, "phase2_latch_least_ps": 290.0,
        "phase1_set_clock_off_ps": 168.0, "phase2_set_clock_on_ps": 145.0, "phase2_set_cross_off_ps": 150.0,
        "phase2_set_clock_off_ps": 163.0, "phase1_set_clock_on_ps": 158.0, "phase1_set_cross_off_ps": 150.0,
    })
