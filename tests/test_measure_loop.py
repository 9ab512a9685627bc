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
    "clock_inverted_rise_ps": 131, "clock_inverted_fall_ps": 112, "clock_buffered_rise_ps": 187,
    "clock_buffered_fall_ps": 193, "pd_clear_ps": 850,
    "phase1_latch_reset_ps": 311, "phase2_latch_reset_ps": 305,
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
ARBITER = dict(DELAYS, **{
    "clock_reinverted_rise_ps": 57, "clock_reinverted_fall_ps": 48,
    "phase1_enable_open_ps": 103, "phase1_enable_close_ps": 81,
    "phase2_enable_open_ps": 107, "phase2_enable_close_ps": 86,
    "phase1_latch_set_ps": 325, "phase2_latch_set_ps": 329,
})
NAND_LATCH = dict(DELAYS, **{
    "phase1_set_sense_ps": 178, "phase2_set_sense_ps": 182,
    "phase1_latch_flip_ps": 196, "phase2_latch_flip_ps": 198,
    "phase1_cross_fall_ps": 185, "phase2_cross_fall_ps": 181,
    "phase1_cross_rise_ps": 171, "phase2_cross_rise_ps": 164,
})
KIND = {kind.name: kind for kind in loop.KINDS}


def events(delays, kind):
    d = {name: value / 1000 for name, value in delays.items()}
    fall, rise = 67.5, 80.0
    edges = {"clk": [5, 17.5, 30, 42.5, 55, 67.5, 80, 92.5, 105], "pd": [1.2, 112]}

    # each clock node follows the one before it, by its own edge
    def follow(source, rise_name, fall_name, inverting):
        times = []
        for k, t in enumerate(source):
            rising = (k % 2 == 0) != inverting
            times.append(t + d[rise_name if rising else fall_name])
        return times

    edges["clock_inverted"] = follow(edges["clk"], "clock_inverted_rise_ps", "clock_inverted_fall_ps", True)
    edges["clock_buffered"] = follow(edges["clock_inverted"], "clock_buffered_rise_ps", "clock_buffered_fall_ps", False)
    edges["sense1"] = [70.5, 93.0]
    edges["sense2"] = [73.5, 83.0, 105.5]
    inverted_rise = edges["clock_inverted"][5]
    buffered_fall = edges["clock_buffered"][5]
    buffered_rise = edges["clock_buffered"][6]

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

    # request 1 is reset on the inverted clock, request 2 on the buffered clock
    request1_off = inverted_rise + d["phase1_latch_reset_ps"]
    request2_off = buffered_rise + d["phase2_latch_reset_ps"]
    if kind == "arbiter":
        request2_on = 70.5 + d["phase2_latch_set_ps"]
        request1_on = 83.0 + d["phase1_latch_set_ps"]
        edges["clock_reinverted"] = follow(edges["clock_buffered"], "clock_reinverted_rise_ps",
                                           "clock_reinverted_fall_ps", True)
        edges["enable1"] = [inverted_rise + d["phase1_enable_close_ps"],
                            edges["clock_reinverted"][6] + d["phase1_enable_open_ps"]]
        edges["enable2"] = [buffered_fall + d["phase2_enable_open_ps"], rise + d["phase2_enable_close_ps"]]
    else:
        set2 = 70.5 + d["phase2_set_sense_ps"]
        set1 = 83.0 + d["phase1_set_sense_ps"]
        request2_on = set2 + d["phase2_latch_flip_ps"]
        request1_on = set1 + d["phase1_latch_flip_ps"]
        edges["set1"] = [set1, 95.0]
        edges["set2"] = [set2, 90.0]
        edges["cross1"] = [request1_off + d["phase1_cross_rise_ps"], request1_on + d["phase1_cross_fall_ps"]]
        edges["cross2"] = [request2_on + d["phase2_cross_fall_ps"], request2_off + d["phase2_cross_rise_ps"]]
    path(1, request1_off, False, edges)
    path(2, request2_on, True, edges)
    path(2, request2_off, False, edges)
    path(1, request1_on, True, edges)
    edges["request1"] = [30.5, request1_off, request1_on, 93.0 + d["phase1_latch_release_ps"], 109.0,
                         112 + d["pd_clear_ps"]]
    edges["request2"] = [request2_on, request2_off, 96.5, 105.5 + d["phase2_latch_release_ps"]]
    return edges


INITIAL = {"clk": 0, "pd": 1, "clock_inverted": 1, "clock_buffered": 0, "clock_reinverted": 1,
           "enable1": 1, "enable2": 0, "set1": 0, "set2": 0, "cross1": 0, "cross2": 1,
           "request1": 0, "request2": 0, "sense1": 0, "sense2": 1,
           "d1": 0, "d2": 1, "drive1": 0, "drive2": 1, "x1n": 0, "x1p": 0, "x2n": 1, "x2p": 1,
           "g1n": 1, "g1p": 0, "g2n": 0, "g2p": 1}


def blocks_file(waves, directory, kind, delays=None, drop=None):
    delays = delays or (ARBITER if kind == "arbiter" else NAND_LATCH)
    edges = events(delays, kind)
    names = [name for name in INITIAL if name in edges or name in loop.CORE + loop.ANALOG]
    rises = {name: GATE_EDGES.get(name, EDGE) * NS for name in names}
    corners = []
    for name in names:
        corners += list(waves.corners(np.asarray(edges.get(name, [])) * NS, rises[name]))
    time = waves.grid(116 * NS, 50e-12, corners)
    columns = {"time": time, "vdd": np.full(time.size, VDD), "vdda": np.full(time.size, VDDA)}
    for name in names:
        swing = VDDA if name in loop.ANALOG else VDD
        columns[name] = swing * waves.logic(time, INITIAL[name], np.asarray(edges.get(name, [])) * NS, rises[name])
    if drop:
        del columns[drop]
    return waves.write(directory / "blocks.txt", columns)


@pytest.mark.parametrize("kind", ["arbiter", "nand_latch"])
def test_known_delays(waves, tmp_path, kind):
    path = blocks_file(waves, tmp_path, kind)

    found = loop.delays(read(path, loop.columns(KIND[kind])), KIND[kind])

    expected = dict(ARBITER if kind == "arbiter" else NAND_LATCH)
    for gate, edge in GATE_EDGES.items():
        phase, polarity = gate[1], gate[2]
        for word in ("rise", "fall"):
            expected[f"phase{phase}_gate_{polarity}_{word}_ps"] = 0.8 * edge * 1000
    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.5), name


def test_late_own_gate_must_come_after_the_clock(waves, tmp_path):
    delays = dict(ARBITER, clock_inverted_rise_ps=700)
    path = blocks_file(waves, tmp_path, "arbiter", delays)

    with pytest.raises(MeasureError, match="seen high before the clock edge"):
        loop.delays(read(path, loop.columns(KIND["arbiter"])), KIND["arbiter"])


def test_missing_column_fails(waves, tmp_path):
    path = blocks_file(waves, tmp_path, "nand_latch", drop="cross2")

    with pytest.raises(MeasureError, match="cross2"):
        read(path, loop.columns(KIND["nand_latch"]))


def test_missing_edge_fails(waves, tmp_path):
    path = blocks_file(waves, tmp_path, "arbiter")
    waveform = read(path, loop.columns(KIND["arbiter"]))
    waveform.data[:, waveform.names.index("d2")] = 0.0

    with pytest.raises(MeasureError, match="crossing of d2"):
        loop.delays(waveform, KIND["arbiter"])


def test_kind_from_the_generator_nets():
    assert loop.kind_of(["clkb", "clk_i", "clk_ib", "enable1", "enable2", "arbiter1", "arbiter2"]).name == "arbiter"
    assert loop.kind_of(["clkb", "clk_i", "set1", "set2", "r1", "r2", "c1", "c2"]).name == "nand_latch"
    with pytest.raises(MeasureError, match="no known kind"):
        loop.kind_of(["clkb", "clk_i", "r1"])


def test_probe_lines_invert_the_active_low_nodes():
    saves, lets = loop.probe_lines(KIND["arbiter"], "xdut.xgenerator_")

    assert ".save v(xdut.xgenerator_arbiter1)" in saves
    assert "let request1 = v(vdd) - v(xdut.xgenerator_arbiter1)" in lets
    assert "let clock_reinverted = v(xdut.xgenerator_clk_ib)" in lets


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
