import numpy as np
import pytest

from measure import powerdown, read

NS = 1e-9
GATES = ("g1n", "g1p", "g2n", "g2p")
EDGE = 0.1 * NS


def supplies(time):
    vdd = np.interp(time, [0, 100 * NS], [0, 1.8])
    vdda = np.interp(time, [0, 150 * NS], [0, 3.3])
    return vdd, vdda


def clocking(end):
    """Edge centres of a free-running pattern.

    Phase 1 is on over 1 to 24 ns of every 50 ns and phase 2 over 26 to 49 ns.
    """
    starts = np.arange(0.0, end, 50 * NS)
    on1 = [edge for start in starts for edge in (start + 1 * NS, start + 24 * NS)]
    on2 = [edge for start in starts for edge in (start + 26 * NS, start + 49 * NS)]
    return {"g1n": on1, "g1p": on1, "g2n": on2, "g2p": on2}


def gates_from_edges(waves, time, vdda, edges):
    columns = {}
    for gate in GATES:
        on = waves.logic(time, 0, edges[gate], EDGE)
        columns[gate] = vdda * (on if gate.endswith("n") else 1 - on)
    return columns


def powerdown_file(waves, directory, first_window, second_window):
    """pd high over 300 to 1200 ns and from 1600 ns to the end, the phases clocking while pd is low.

    first_window and second_window give the peak distance of each gate from its off rail, as a share of vdda.
    """
    edges = clocking(2000 * NS)
    corners = [corner for gate in GATES for corner in waves.corners(edges[gate], EDGE)]
    time = waves.grid(2000 * NS, 1 * NS, corners)
    vdd, vdda = supplies(time)
    pd = vdd * waves.logic(time, 0, [300 * NS, 1200 * NS, 1600 * NS], 1 * NS)
    columns = {"time": time, "pd": pd, "vdd": vdd, "vdda": vdda}
    columns.update(gates_from_edges(waves, time, vdda, edges))

    # gates held off while pd is high, except for the first 45 ns of each window
    distance = {}
    for gate in GATES:
        distance[gate] = np.full(time.size, np.nan)
        for start, end in ((345, 1200), (1645, 2001)):
            distance[gate][(time >= start * NS) & (time < end * NS)] = 0.001
        distance[gate][(time >= 400 * NS) & (time < 410 * NS)] = first_window[gate]
        distance[gate][(time >= 1700 * NS) & (time < 1710 * NS)] = second_window[gate]

    # a core supply dip late in the second window, where the gates may stray
    dip = (time >= 1800 * NS) & (time < 1850 * NS)
    columns["vdd"] = np.where(dip, 1.5, vdd)
    for gate in GATES:
        distance[gate][dip] = 0.4

    for gate in GATES:
        held = ~np.isnan(distance[gate])
        level = vdda * (distance[gate] if gate.endswith("n") else 1 - distance[gate])
        columns[gate] = np.where(held, level, columns[gate])

    waves.write(directory / "powerdown.txt", columns)
    return columns


@pytest.mark.parametrize("worst", GATES)
def test_gate_off_error(waves, tmp_path, worst):
    first = {gate: 0.01 + 0.005 * position for position, gate in enumerate(GATES)}
    second = dict.fromkeys(GATES, 0.002)
    second[worst] = 0.037
    powerdown_file(waves, tmp_path, first, second)

    value = powerdown.gate_off_error(read(tmp_path / "powerdown.txt"))

    assert value == pytest.approx(3.7, abs=1e-3)


@pytest.mark.parametrize("worst", GATES)
def test_gate_off_error_first_window(waves, tmp_path, worst):
    first = dict.fromkeys(GATES, 0.01)
    first[worst] = 0.026
    second = dict.fromkeys(GATES, 0.02)
    powerdown_file(waves, tmp_path, first, second)

    value = powerdown.gate_off_error(read(tmp_path / "powerdown.txt"))

    assert value == pytest.approx(2.6, abs=1e-3)


def test_whole_bench(waves, tmp_path, measure):
    powerdown_file(waves, tmp_path, dict.fromkeys(GATES, 0.01), dict.fromkeys(GATES, 0.02))

    result = measure("powerdown", tmp_path)

    assert result.code == 0, result.stderr
    assert list(result.figures) == ["gate_off_error_pct", "nonoverlap_min_ns"]
    assert result.figures["gate_off_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert result.figures["nonoverlap_min_ns"] == pytest.approx(2.0, abs=1e-3)


def test_nothing_judged(waves, tmp_path):
    time = waves.grid(1000 * NS, 1 * NS)
    vdd, vdda = supplies(time)
    columns = {"time": time, "pd": np.zeros(time.size), "vdd": vdd, "vdda": vdda}
    columns.update(gates_from_edges(waves, time, vdda, clocking(1000 * NS)))
    waves.write(tmp_path / "powerdown.txt", columns)

    with pytest.raises(powerdown.MeasureError, match="no sample with pd high"):
        powerdown.gate_off_error(read(tmp_path / "powerdown.txt"))


def handover_file(waves, directory, edges):
    """Phase 2 starts on and phase 1 off, and edges lists each gate's edge centres in ns."""
    edges = {gate: [center * NS for center in centers] for gate, centers in edges.items()}
    corners = [corner for gate in GATES for corner in waves.corners(edges[gate], EDGE)]
    time = waves.grid(400 * NS, 50e-12, corners)
    vdd, vdda = supplies(time)
    columns = {"time": time, "pd": np.zeros(time.size), "vdd": vdd, "vdda": vdda}
    initial = {"g1n": 0, "g1p": 1, "g2n": 1, "g2p": 0}
    for gate in GATES:
        columns[gate] = vdda * waves.logic(time, initial[gate], edges[gate], EDGE)

    # both phases on while vdda is still below 1.5 V, which does not count
    early = time < 5 * NS
    columns["g1n"][early] = vdda[early]
    waves.write(directory / "powerdown.txt", columns)
    return read(directory / "powerdown.txt")


def handover_edges(g2p_off=148.5, g2p_on=201.5):
    # a phase is on while either gate is on, so it starts at its earlier gate and ends at its later one
    return {
        "g1n": [150.0, 200.3, 252.4, 300.0],
        "g1p": [150.2, 200.0, 252.6, 300.0],
        "g2n": [148.0, 202.0, 250.0, 302.2],
        "g2p": [g2p_off, g2p_on, 250.4, 302.0],
    }


@pytest.mark.parametrize("g2p_off, expected", [(148.5, 1.2), (148.9, 1.1)])
def test_nonoverlap_either_gate_on(waves, tmp_path, g2p_off, expected):
    waveform = handover_file(waves, tmp_path, handover_edges(g2p_off=g2p_off))

    assert powerdown.nonoverlaps(waveform) / NS == pytest.approx(expected, abs=1e-3)


def test_overlap_reads_negative(waves, tmp_path):
    waveform = handover_file(waves, tmp_path, handover_edges(g2p_on=200.0))

    assert powerdown.nonoverlaps(waveform) / NS == pytest.approx(-0.3, abs=1e-3)


def test_too_few_handovers(waves, tmp_path):
    waveform = handover_file(waves, tmp_path, {gate: [] for gate in GATES})

    with pytest.raises(powerdown.MeasureError, match="0 handovers"):
        powerdown.nonoverlaps(waveform)
