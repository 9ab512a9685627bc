import pytest

from measure import single_pulses
from measure.errors import MeasureError

VDDA = 3.3


class Dump:
    """A pulse test's dump: each gate a list of (time in ps, level) breakpoints."""

    def __init__(self, level="high"):
        self.level = level
        self.pulses = []
        # phase 2 on, phase 1 off, from the sweep's start
        self.gates = {"g1n": [(0.0, 0.0)], "g1p": [(0.0, VDDA)], "g2n": [(0.0, VDDA)], "g2p": [(0.0, 0.0)]}

    def edge(self, gate, start, level, length=200.0):
        last = self.gates[gate][-1][1]
        self.gates[gate] += [(start, last), (start + length, level)]

    def phase(self, phase, on, start, length=200.0):
        self.edge(f"g{phase}n", start, VDDA if on else 0.0, length)
        self.edge(f"g{phase}p", start, 0.0 if on else VDDA, length)

    def text(self, stop):
        lines = [f"pulse {start:.6f} {end:.6f}" for start, end in self.pulses]
        for gate, points in self.gates.items():
            lines += [f"knee {gate} {time:.6f} {level:.9e}" for time, level in points + [(stop, points[-1][1])]]
        return "\n".join(lines) + "\n"


def clean_pulse(dump, start, width):
    # phase 2 hands over to phase 1 and back, 1 ns apart at each handover
    dump.pulses.append((start, start + width))
    dump.phase(2, False, start + 1000.0)
    dump.phase(1, True, start + 2200.0)
    dump.phase(1, False, start + width + 1000.0)
    dump.phase(2, True, start + width + 2200.0)


def test_clean_pulses_give_the_handover_gap():
    dump = Dump()
    clean_pulse(dump, 10000.0, 5000.0)
    clean_pulse(dump, 40000.0, 6000.0)

    result = single_pulses.analyse(single_pulses.parse(dump.text(70000.0), "high"), VDDA)

    assert [pulse.turned_on for pulse in result.pulses] == [True, True]
    assert result.window() is None
    assert result.runts == 0
    # the onset rule: a gate is on from 15 % of its 200 ps edge to 85 % of the edge that ends it
    assert result.nonoverlap_min == pytest.approx((1200.0 - 0.7 * 200.0) * 1e-12)
    assert result.shortest_on == pytest.approx((5000.0 - 1200.0 + 0.7 * 200.0) * 1e-12)


def test_overlap_names_its_pulse_and_window():
    dump = Dump()
    clean_pulse(dump, 10000.0, 5000.0)
    start = 40000.0
    dump.pulses.append((start, start + 2400.0))
    dump.phase(2, False, start + 1000.0)
    dump.phase(1, True, start + 2200.0)
    dump.phase(2, True, start + 2500.0)
    dump.phase(1, False, start + 4000.0)

    result = single_pulses.analyse(single_pulses.parse(dump.text(70000.0), "high"), VDDA)

    assert [pulse.overlap > 0 for pulse in result.pulses] == [False, True]
    assert result.window() == pytest.approx((2.4e-9, 2.4e-9))
    assert result.nonoverlap_min < 0


def test_a_gate_that_turns_back_early_is_a_runt():
    dump = Dump()
    clean_pulse(dump, 10000.0, 5000.0)
    start = 40000.0
    dump.pulses.append((start, start + 300.0))
    dump.edge("g2n", start + 1000.0, 0.5 * VDDA, 100.0)
    dump.edge("g2n", start + 1100.0, VDDA, 100.0)
    dump.edge("g1n", start + 1200.0, 0.5 * VDDA, 100.0)
    dump.edge("g1n", start + 1300.0, 0.0, 100.0)

    result = single_pulses.analyse(single_pulses.parse(dump.text(70000.0), "high"), VDDA)

    assert result.runts == 1
    assert result.nonoverlap_min < 0
    assert not result.pulses[1].overlap == 0


def test_a_pulse_from_an_unsettled_level_is_refused():
    dump = Dump()
    clean_pulse(dump, 10000.0, 5000.0)
    dump.edge("g1n", 20000.0, 0.4 * VDDA)
    dump.pulses.append((40000.0, 42000.0))

    with pytest.raises(MeasureError, match="does not start from a settled state: g1n"):
        single_pulses.analyse(single_pulses.parse(dump.text(70000.0), "high"), VDDA)


@pytest.mark.parametrize("text, message", [
    ("", "no pulse"),
    ("pulse 1 2\nknee g1n 0 0\n", "g1n has 1 breakpoints"),
    ("pulse 1 2\nknee g1n 0 x\n", "unreadable line"),
    ("pulse 1 2\nknee g9n 0 0\n", "unreadable line"),
])
def test_garbled_dump_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        single_pulses.parse(text, "high")


def test_time_must_not_run_back():
    dump = Dump()
    clean_pulse(dump, 10000.0, 5000.0)
    text = dump.text(30000.0).replace("knee g1p 0.000000", "knee g1p 99999.000000")

    with pytest.raises(MeasureError, match="g1p go back in time"):
        single_pulses.parse(text, "high")
