import numpy as np
import pytest

from measure import loop
from measure.errors import MeasureError
from measure.waveform import read

NS = 1e-9
VDD, VDDA = 1.8, 3.3
EDGE = 0.1
GATE_EDGES = {"g1n": 0.30, "g1p": 0.40, "g2n": 0.35, "g2p": 0.45}

# every delay differs, so that an edge or a phase taken for another gives a wrong figure
DELAYS = {
    "clock_fall_ps": 310, "clock_rise_ps": 290, "pd_clear_ps": 850,
    "phase1_latch_reset_ps": 311, "phase2_latch_reset_ps": 305,
    "phase1_latch_set_ps": 325, "phase2_latch_set_ps": 329,
    "phase1_latch_release_ps": 424, "phase2_latch_release_ps": 433,
    "phase1_chain_off_ps": 1086, "phase1_chain_on_ps": 1236,
    "phase2_chain_off_ps": 1073, "phase2_chain_on_ps": 1229,
    "phase1_shifter_n_rise_ps": 1211, "phase1_shifter_p_rise_ps": 1239,
    "phase1_shifter_n_fall_ps": 504, "phase1_shifter_p_fall_ps": 514,
    "phase2_shifter_n_rise_ps": 1201, "phase2_shifter_p_rise_ps": 1249,
    "phase2_shifter_n_fall_ps": 494, "phase2_shifter_p_fall_ps": 524,
    "phase1_buffer_n_off_ps": 951, "phase1_buffer_p_off_ps": 875,
    "phase1_buffer_n_on_ps": 864, "phase1_buffer_p_on_ps": 879,
    "phase2_buffer_n_off_ps": 941, "phase2_buffer_p_off_ps": 885,
    "phase2_buffer_n_on_ps": 854, "phase2_buffer_p_on_ps": 889,
    "phase1_sense_rise_ps": 340, "phase1_sense_fall_ps": 129,
    "phase2_sense_rise_ps": 339, "phase2_sense_fall_ps": 119,
}


def events(delays):
    d = {name: value / 1000 for name, value in delays.items()}
    fall, rise = 67.5, 80.0
    edges = {"clk": [5, 17.5, 30, 42.5, 55, 67.5, 80, 92.5, 105], "pd": [1.2, 112]}
    edges["clock"] = [t + (d["clock_rise_ps"] if k % 2 == 0 else d["clock_fall_ps"])
                      for k, t in enumerate(edges["clk"])]
    edges["sense1"] = [70.5, 93.0]
    edges["sense2"] = [73.5, 83.0, 105.5]

    def path(phase, start, turn_on, into):
        p = f"phase{phase}_"
        drive = start + d[p + ("chain_on_ps" if turn_on else "chain_off_ps")]
        word = "fall" if turn_on else "rise"
        xn = drive + d[p + f"shifter_n_{word}_ps"]
        xp = drive + d[p + f"shifter_p_{word}_ps"]
        state = "on" if turn_on else "off"
        gn = xn + d[p + f"buffer_n_{state}_ps"]
        gp = xp + d[p + f"buffer_p_{state}_ps"]
        sensed = gn + d[p + ("sense_fall_ps" if turn_on else "sense_rise_ps")]
        for name, time in ((f"drive{phase}", drive), (f"x{phase}n", xn), (f"x{phase}p", xp),
                           (f"g{phase}n", gn), (f"g{phase}p", gp), (f"d{phase}", sensed)):
            into.setdefault(name, []).append(time)

    request1_off = fall + d["clock_fall_ps"] + d["phase1_latch_reset_ps"]
    request2_on = 70.5 + d["phase2_latch_set_ps"]
    request2_off = rise + d["clock_rise_ps"] + d["phase2_latch_reset_ps"]
    request1_on = 83.0 + d["phase1_latch_set_ps"]
    path(1, request1_off, False, edges)
    path(2, request2_on, True, edges)
    path(2, request2_off, False, edges)
    path(1, request1_on, True, edges)
    edges["request1"] = [30.5, request1_off, request1_on, 93.0 + d["phase1_latch_release_ps"], 109.0,
                         112 + d["pd_clear_ps"]]
    edges["request2"] = [request2_on, request2_off, 96.5, 105.5 + d["phase2_latch_release_ps"]]
    return edges


INITIAL = {"clk": 0, "pd": 1, "clock": 0, "request1": 0, "request2": 0, "sense1": 0, "sense2": 1,
           "d1": 0, "d2": 1, "drive1": 0, "drive2": 1, "x1n": 0, "x1p": 0, "x2n": 1, "x2p": 1,
           "g1n": 1, "g1p": 0, "g2n": 0, "g2p": 1}


def blocks_file(waves, directory, delays=DELAYS, drop=None):
    edges = events(delays)
    rises = {name: GATE_EDGES.get(name, EDGE) * NS for name in INITIAL}
    corners = []
    for name, times in edges.items():
        corners += list(waves.corners(np.asarray(times) * NS, rises[name]))
    time = waves.grid(116 * NS, 50e-12, corners)
    columns = {"time": time, "vdd": np.full(time.size, VDD), "vdda": np.full(time.size, VDDA)}
    for name, initial in INITIAL.items():
        swing = VDDA if name in loop.ANALOG else VDD
        columns[name] = swing * waves.logic(time, initial, np.asarray(edges[name]) * NS, rises[name])
    if drop:
        del columns[drop]
    return waves.write(directory / "blocks.txt", columns)


def test_known_delays(waves, tmp_path):
    path = blocks_file(waves, tmp_path)

    found = loop.delays(read(path, loop.COLUMNS))

    expected = dict(DELAYS)
    for gate, edge in GATE_EDGES.items():
        phase, kind = gate[1], gate[2]
        for word in ("rise", "fall"):
            expected[f"phase{phase}_gate_{kind}_{word}_ps"] = 0.8 * edge * 1000
    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.5), name


def test_late_own_gate_must_come_after_the_clock(waves, tmp_path):
    delays = dict(DELAYS, clock_fall_ps=700)
    path = blocks_file(waves, tmp_path, delays)

    with pytest.raises(MeasureError, match="seen high before the clock edge"):
        loop.delays(read(path, loop.COLUMNS))


def test_missing_column_fails(waves, tmp_path):
    path = blocks_file(waves, tmp_path, drop="x2p")

    with pytest.raises(MeasureError, match="x2p"):
        read(path, loop.COLUMNS)


def test_missing_edge_fails(waves, tmp_path):
    path = blocks_file(waves, tmp_path)
    waveform = read(path, loop.COLUMNS)
    waveform.data[:, waveform.names.index("d2")] = 0.0

    with pytest.raises(MeasureError, match="crossing of d2"):
        loop.delays(waveform)


@pytest.mark.parametrize("model_first", [True, False])
def test_largest_difference_either_sign(model_first):
    model = {"0.45_rise": 3.00e-9, "0.45_fall": 3.10e-9}
    circuit = {"0.45_rise": 3.02e-9, "0.45_fall": 2.97e-9}
    if not model_first:
        model, circuit = circuit, model

    assert loop.largest_difference(model, circuit) == pytest.approx(0.13e-9)


def test_largest_difference_needs_the_same_points():
    with pytest.raises(MeasureError, match="differ"):
        loop.largest_difference({"0.45_rise": 1e-9}, {"0.55_rise": 1e-9})


def test_handovers_by_edge():
    analysis = type("Analysis", (), {"nonoverlaps": [3.0e-9, 2.0e-9, 3.2e-9, 2.2e-9]})

    assert loop.handovers(analysis) == {"rise": pytest.approx(3.1e-9), "fall": pytest.approx(2.1e-9)}


def test_handovers_refuse_half_periods():
    analysis = type("Analysis", (), {"nonoverlaps": [3.0e-9, 2.0e-9, 3.2e-9]})

    with pytest.raises(MeasureError, match="whole periods"):
        loop.handovers(analysis)
