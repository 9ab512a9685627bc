import numpy as np
import pytest

NS = 1e-9
EDGE = 0.2 * NS
VDD = 1.8
VDDA = 3.3


def pulses_file(waves, directory, pd_edges, phase_on, end=700 * NS):
    """clk rises every 50 ns from 0; pd is high from 0 and toggles at pd_edges; phase_on maps each phase to its on intervals."""
    clock_edges = list(np.arange(0, end, 25 * NS))[1:]
    corners = list(waves.corners(clock_edges, EDGE)) + list(waves.corners(pd_edges, EDGE))
    for intervals in phase_on.values():
        corners += list(waves.corners([t for interval in intervals for t in interval], EDGE))
    time = waves.grid(end, 1 * NS, corners)
    columns = {
        "time": time,
        "clk": VDD * waves.logic(time, 1, clock_edges, EDGE),
        "pd": VDD * waves.logic(time, 1, pd_edges, EDGE),
        "vdd": np.full(time.size, VDD),
        "vdda": np.full(time.size, VDDA),
    }
    for phase in (1, 2):
        on = waves.logic(time, 0, [t for interval in phase_on[phase] for t in interval], EDGE)
        columns[f"g{phase}n"] = VDDA * on
        columns[f"g{phase}p"] = VDDA * (1 - on)
    waves.write(directory / "pulses.txt", columns)


def running(first_rise, count, nonoverlap=1.5 * NS):
    """Phase 1 from each rising clk edge and phase 2 from each falling one, count periods from first_rise."""
    one = [(first_rise + k * 50 * NS + 1 * NS, first_rise + k * 50 * NS + 25 * NS - nonoverlap + 1 * NS)
           for k in range(count)]
    two = [(first_rise + k * 50 * NS + 26 * NS, first_rise + k * 50 * NS + 50 * NS - nonoverlap + 1 * NS)
           for k in range(count)]
    return one, two


def test_release_after_two_edges(waves, tmp_path, measure):
    one, two = running(200 * NS, 3)
    later_one, later_two = running(500 * NS, 3)
    pulses_file(waves, tmp_path, [120 * NS, 400 * NS, 410 * NS], {1: one + later_one, 2: two + later_two})

    result = measure("pulses", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["release_edges_min"] == 2
    assert result.figures["phase2_first_count"] == 0
    assert result.figures["nonoverlap_min_ns"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("early", ["first", "second"])
def test_early_release_is_counted(waves, tmp_path, measure, early):
    # an early release starts phase 2 after the falling edge that follows one rising edge
    if early == "first":
        one, two = running(200 * NS, 3)
        two = [(176 * NS, 199.5 * NS)] + two
        later_one, later_two = running(500 * NS, 3)
    else:
        one, two = running(200 * NS, 3)
        later_one, later_two = running(500 * NS, 3)
        later_two = [(476 * NS, 499.5 * NS)] + later_two
    pulses_file(waves, tmp_path, [120 * NS, 400 * NS, 410 * NS], {1: one + later_one, 2: two + later_two})

    result = measure("pulses", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["release_edges_min"] == 1
    assert result.figures["phase2_first_count"] == 1


def test_no_release_fails(waves, tmp_path, measure):
    pulses_file(waves, tmp_path, [], {1: [], 2: []})

    result = measure("pulses", tmp_path)

    assert result.code != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path, measure):
    result = measure("pulses", tmp_path)

    assert result.code != 0
    assert result.stdout == ""
    assert "missing file" in result.stderr
