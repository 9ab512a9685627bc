import numpy as np
import pytest

from measure import anchored, read

NS = 1e-9
SLOPE = 20e-3 / NS


def function_file(waves, directory, clock, offsets):
    """vsamp leaves vin by offsets[k] + SLOPE * (t - fall_k) within 1 ns of each clock fall."""
    columns = clock.columns()
    time = columns["time"]
    vin = 1.0 + 0.3 * np.sin(2 * np.pi * time / (170 * NS))

    points, values = [0.0], [0.0]
    for period, fall in enumerate(clock.clock_falls()):
        offset = offsets.get(period, 2e-3)
        points += [fall - 1 * NS, fall + 1 * NS, fall + 1.01 * NS]
        values += [offset - SLOPE * NS, offset + SLOPE * NS, 0.0]
    points.append(time[-1] + 1.0)
    values.append(0.0)

    columns["vin"] = vin
    columns["vsamp"] = vin + np.interp(time, points, values)
    waves.write(directory / "function.txt", columns)
    return columns


def opening_delay(gate_delay, rise):
    # a linear edge leaves 95 % of its swing 0.45 rise times before its centre
    return gate_delay - 0.45 * rise


@pytest.mark.parametrize("pmos_shift, earlier", [(+50e-12, "g1n"), (-50e-12, "g1p")])
def test_track_error_at_earlier_gate(waves, tmp_path, measure, pmos_shift, earlier):
    clock = waves.ClockPhases(periods=7)
    clock.fall_delays = dict(clock.fall_delays, g1p=clock.fall_delays["g1n"] + pmos_shift)
    function_file(waves, tmp_path, clock, {})

    result = measure("function", tmp_path, "--skip", "2")

    assert result.code == 0, result.stderr
    opening = opening_delay(clock.fall_delays[earlier], clock.rise)
    expected = 2e-3 + SLOPE * opening
    assert result.figures["track_error_max_mv"] == pytest.approx(expected * 1e3, abs=0.05)
    assert result.figures["nonoverlap_min_ns"] == pytest.approx(1.2 - max(pmos_shift, 0) / NS, abs=1e-3)

    analysis = anchored.analyse(read(tmp_path / "function.txt"), 2)
    assert max(analysis.skews) == pytest.approx(50e-12, abs=0.5e-12)


def test_track_error_is_largest_magnitude_after_skip(waves, tmp_path, measure):
    clock = waves.ClockPhases(periods=7)
    # period 1 is skipped, and period 4 is the worst with a negative error
    function_file(waves, tmp_path, clock, {1: 50e-3, 3: 3e-3, 4: -12e-3})

    result = measure("function", tmp_path, "--skip", "2")

    assert result.code == 0, result.stderr
    ramp = SLOPE * opening_delay(clock.fall_delays["g1n"], clock.rise)
    assert result.figures["track_error_max_mv"] == pytest.approx(abs(-12e-3 + ramp) * 1e3, abs=0.05)

    skipping_one = measure("function", tmp_path).figures
    assert skipping_one["track_error_max_mv"] == pytest.approx((50e-3 + ramp) * 1e3, abs=0.05)


def test_gate_short_of_rail_leaves_the_other(waves, tmp_path, measure):
    clock = waves.ClockPhases(periods=7)
    clock.fall_delays = dict(clock.fall_delays, g1p=clock.fall_delays["g1n"] + 100e-12)
    columns = function_file(waves, tmp_path, clock, {})
    # g1n tops out at 93 % of vdda, so only g1p marks the opening
    columns["g1n"] = np.minimum(columns["g1n"], 0.93 * clock.vdda)
    waves.write(tmp_path / "function.txt", columns)

    result = measure("function", tmp_path, "--skip", "2")

    assert result.code == 0, result.stderr
    opening = opening_delay(clock.fall_delays["g1p"], clock.rise)
    assert result.figures["track_error_max_mv"] == pytest.approx((2e-3 + SLOPE * opening) * 1e3, abs=0.05)


def test_no_gate_reaches_rail(waves, tmp_path, measure):
    clock = waves.ClockPhases(periods=7)
    columns = function_file(waves, tmp_path, clock, {})
    columns["g1n"] = np.minimum(columns["g1n"], 0.93 * clock.vdda)
    columns["g1p"] = np.maximum(columns["g1p"], 0.07 * clock.vdda)
    waves.write(tmp_path / "function.txt", columns)

    result = measure("function", tmp_path, "--skip", "2")

    assert result.code != 0
    assert result.stdout == ""
    assert "neither g1n nor g1p" in result.stderr
