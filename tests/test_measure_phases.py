import numpy as np
import pytest

NS = 1e-9


def phases_file(waves, directory, clock, idd=100e-6, idda=0.0):
    columns = clock.columns()
    columns["idd"] = np.full(columns["time"].size, idd)
    columns["idda"] = np.full(columns["time"].size, idda)
    waves.write(directory / "phases.txt", columns)
    return columns


def test_known_edges(waves, tmp_path, measure):
    clock = waves.ClockPhases()
    clock.rise_delays = {"g1n": 1.6 * NS, "g1p": 1.5 * NS, "g2n": 0.3 * NS, "g2p": 0.4 * NS}
    clock.fall_delays = {"g1n": 0.2 * NS, "g1p": 0.25 * NS, "g2n": 2.0 * NS, "g2p": 2.17 * NS}
    phases_file(waves, tmp_path, clock)

    result = measure("phases", tmp_path)

    assert result.code == 0, result.stderr
    figures = result.figures
    assert list(figures) == [
        "nonoverlap_min_ns", "nonoverlap_max_ns", "skew_max_ps", "power_mw", "turnoff_order_min_ps"
    ]
    assert figures["nonoverlap_min_ns"] == pytest.approx(1.1, abs=1e-3)
    assert figures["nonoverlap_max_ns"] == pytest.approx(1.75, abs=1e-3)
    assert figures["skew_max_ps"] == pytest.approx(170, abs=0.5)
    assert figures["turnoff_order_min_ps"] == pytest.approx(-100, abs=0.5)


@pytest.mark.parametrize("later", ["rise", "fall"])
def test_turnoff_order_takes_worse_handover(waves, tmp_path, measure, later):
    clock = waves.ClockPhases()
    # phase 2 turns off at the rising clk edge, phase 1 at the falling one
    clock.rise_delays = {"g1n": 1.5 * NS, "g1p": 1.5 * NS, "g2n": 0.33 * NS, "g2p": 0.3 * NS}
    clock.fall_delays = {"g1n": 0.32 * NS, "g1p": 0.3 * NS, "g2n": 1.5 * NS, "g2p": 1.5 * NS}
    if later == "rise":
        clock.rise_delays["g2p"] = 0.37 * NS
    else:
        clock.fall_delays["g1p"] = 0.36 * NS
    phases_file(waves, tmp_path, clock)

    result = measure("phases", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["turnoff_order_min_ps"] == pytest.approx(-40, abs=0.5)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_overlap_reads_negative(waves, tmp_path, measure, edge):
    clock = waves.ClockPhases()
    if edge == "rise":
        clock.rise_delays = {"g1n": 0.7 * NS, "g1p": 0.7 * NS, "g2n": 1.0 * NS, "g2p": 1.0 * NS}
    else:
        clock.fall_delays = {"g1n": 1.0 * NS, "g1p": 1.0 * NS, "g2n": 0.7 * NS, "g2p": 0.7 * NS}
    phases_file(waves, tmp_path, clock)

    result = measure("phases", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["nonoverlap_min_ns"] == pytest.approx(-0.3, abs=1e-3)
    assert result.figures["nonoverlap_max_ns"] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("narrow, wide", [("rise", "fall"), ("fall", "rise")])
def test_min_and_max_over_handovers(waves, tmp_path, measure, narrow, wide):
    clock = waves.ClockPhases()
    # one handover of each kind moved, in different periods
    if narrow == "rise":
        clock.changes = {(2, "rise", "g1n"): 1.1 * NS, (2, "rise", "g1p"): 1.1 * NS}
        clock.changes.update({(4, "fall", "g2n"): 2.8 * NS, (4, "fall", "g2p"): 2.8 * NS})
    else:
        clock.changes = {(2, "fall", "g2n"): 1.1 * NS, (2, "fall", "g2p"): 1.1 * NS}
        clock.changes.update({(4, "rise", "g1n"): 2.8 * NS, (4, "rise", "g1p"): 2.8 * NS})
    phases_file(waves, tmp_path, clock)

    figures = measure("phases", tmp_path).figures

    assert figures["nonoverlap_min_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["nonoverlap_max_ns"] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("wider", [1, 2])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_skew_takes_worse_phase(waves, tmp_path, measure, wider, edge):
    clock = waves.ClockPhases()
    narrower = 3 - wider
    delays = clock.rise_delays if edge == "rise" else clock.fall_delays
    delays = dict(delays)
    delays[f"g{wider}p"] -= 140e-12
    delays[f"g{narrower}p"] += 80e-12
    if edge == "rise":
        clock.rise_delays = delays
    else:
        clock.fall_delays = delays
    phases_file(waves, tmp_path, clock)

    result = measure("phases", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["skew_max_ps"] == pytest.approx(140, abs=0.5)


def test_skipped_period_is_ignored(waves, tmp_path, measure):
    clock = waves.ClockPhases()
    clock.changes = {(0, "rise", "g1n"): 0.1 * NS, (0, "rise", "g1p"): 0.1 * NS}
    phases_file(waves, tmp_path, clock)

    assert measure("phases", tmp_path).figures["nonoverlap_min_ns"] == pytest.approx(1.2, abs=1e-3)
    skipping_none = measure("phases", tmp_path, "--skip", "0").figures
    assert skipping_none["nonoverlap_min_ns"] == pytest.approx(-0.2, abs=1e-3)


def test_too_few_periods_after_skip(waves, tmp_path, measure):
    clock = waves.ClockPhases(periods=3)
    phases_file(waves, tmp_path, clock)

    result = measure("phases", tmp_path, "--skip", "3")

    assert result.code != 0
    assert result.stdout == ""
    assert "no whole clock period" in result.stderr


def test_swapped_phases_fail(waves, tmp_path, measure):
    clock = waves.ClockPhases()
    columns = phases_file(waves, tmp_path, clock)
    for side in "np":
        columns[f"g1{side}"], columns[f"g2{side}"] = columns[f"g2{side}"], columns[f"g1{side}"]
    waves.write(tmp_path / "phases.txt", columns)

    result = measure("phases", tmp_path)

    assert result.code != 0
    assert result.stdout == ""
    assert "gate g1n: 0 rising crossings in the clock high time" in result.stderr


def test_glitch_fails(waves, tmp_path, measure):
    clock = waves.ClockPhases()
    columns = phases_file(waves, tmp_path, clock)
    time = columns["time"]
    # g2n turns back on for 2 ns late in the high time of period 3
    start = clock.first_rise + 3 * clock.period + 8 * NS
    pulse = waves.logic(time, 0, [start, start + 2 * NS], clock.rise)
    columns["g2n"] = np.maximum(columns["g2n"], pulse * clock.vdda)
    waves.write(tmp_path / "phases.txt", columns)

    result = measure("phases", tmp_path)

    assert result.code != 0
    assert result.stdout == ""
    assert "gate g2n: 2 falling crossings in the clock high time" in result.stderr


@pytest.mark.parametrize(
    "gate, level",
    [("g1n", 0.85), ("g1p", 0.13), ("g2p", 0.87), ("g2n", 0.12)],
)
def test_runt_fails(waves, tmp_path, measure, gate, level):
    clock = waves.ClockPhases()
    columns = phases_file(waves, tmp_path, clock)
    time = columns["time"]
    # clip the one pulse of the gate that lies inside period 3
    start = clock.first_rise + 3 * clock.period
    window = (time > start) & (time < start + clock.period)
    if level > 0.5:
        columns[gate] = np.where(window, np.minimum(columns[gate], level * clock.vdda), columns[gate])
    else:
        columns[gate] = np.where(window, np.maximum(columns[gate], level * clock.vdda), columns[gate])
    waves.write(tmp_path / "phases.txt", columns)

    result = measure("phases", tmp_path)

    assert result.code != 0
    assert result.stdout == ""
    assert f"gate {gate}: runt" in result.stderr


def test_level_within_rail_margin_passes(waves, tmp_path, measure):
    clock = waves.ClockPhases()
    columns = phases_file(waves, tmp_path, clock)
    columns["g1n"] = np.minimum(columns["g1n"], 0.92 * clock.vdda)
    columns["g1p"] = np.maximum(columns["g1p"], 0.08 * clock.vdda)
    waves.write(tmp_path / "phases.txt", columns)

    result = measure("phases", tmp_path)

    assert result.code == 0, result.stderr


def test_power(waves, tmp_path, measure):
    clock = waves.ClockPhases(periods=6)
    columns = phases_file(waves, tmp_path, clock)
    time = columns["time"]

    # 2 mA on vdda for 30 % of every judged period, far more in the skipped period and the tail
    edges = []
    for rise in clock.clock_rises()[1:-1]:
        edges += [rise + 2 * NS, rise + 9.5 * NS]
    current = 2e-3 * waves.logic(time, 0, edges, clock.rise)
    first, last = clock.clock_rises()[1], clock.clock_rises()[-1]
    current[(time < first - 0.5 * NS) | (time > last + 0.5 * NS)] = 50e-3
    columns["idda"] = current

    # repeated time values, as ngspice writes at breakpoints
    repeated = np.sort(np.concatenate((np.arange(time.size), np.arange(0, time.size, 97))))
    columns = {name: values[repeated] for name, values in columns.items()}
    waves.write(tmp_path / "phases.txt", columns)

    result = measure("phases", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["power_mw"] == pytest.approx(1.8 * 0.1 + 3.3 * 2 * 0.3, abs=1e-4)


def test_power_follows_supply_column(waves, tmp_path, measure):
    clock = waves.ClockPhases()
    columns = phases_file(waves, tmp_path, clock, idd=1e-3, idda=0.0)
    # a square vdd between 1.6 V and 2.0 V spends equal time at each level in a whole period
    time = columns["time"]
    edges = [rise + offset for rise in clock.clock_rises() for offset in (3 * NS, 15.5 * NS)]
    columns["vdd"] = 1.6 + 0.4 * waves.logic(time, 0, edges, clock.rise)
    columns["clk"] = columns["clk"] / 1.8 * columns["vdd"]
    waves.write(tmp_path / "phases.txt", columns)

    result = measure("phases", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["power_mw"] == pytest.approx(1.8, abs=1e-4)
