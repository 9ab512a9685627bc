import numpy as np
import pytest

from measure.flip import STEP_MV

NS = 1e-9
STEPS = range(1100, 1701, STEP_MV)
SHIFTERS = ("1n", "1p", "2n", "2p")
VDDA = 3.6
RISE = 0.1 * NS

# a short pulse before 1 ns that the outputs ignore, then a 20 ns square wave
INPUT_EDGES = [0.3 * NS, 0.6 * NS, 2 * NS, 12 * NS, 22 * NS]


def write_steps(waves, directory, behaviour, steps=STEPS, supply=None, probe=None):
    """behaviour[shifter](millivolts) gives the rising and falling delays in ns, or None.

    probe(millivolts) gives the threshold that the deck records for each step.
    """
    probe = probe or (lambda millivolts: 0.81234)
    with open(directory / "probe.txt", "a") as probe_file:
        probe_file.write("".join(f"{m} {probe(m):.6g}\n" for m in steps))
    for millivolts in steps:
        vdd = (supply or millivolts) / 1000
        outputs = {}
        corners = list(waves.corners(INPUT_EDGES, RISE))
        for shifter in SHIFTERS:
            delays = behaviour[shifter](millivolts)
            if delays is None:
                outputs[shifter] = []
                continue
            rising, falling = delays
            edges = [2 * NS + rising * NS, 12 * NS + falling * NS, 22 * NS + rising * NS]
            outputs[shifter] = edges
            corners += list(waves.corners(edges, RISE))
        time = waves.grid(30 * NS, 20e-12, corners)
        columns = {"time": time, "vdd": np.full(time.size, vdd), "vdda": np.full(time.size, VDDA)}
        for shifter in SHIFTERS:
            columns[f"in_{shifter}"] = vdd * waves.logic(time, 0, INPUT_EDGES, RISE)
            columns[f"out_{shifter}"] = VDDA * waves.logic(time, 0, outputs[shifter], RISE)
        waves.write(directory / f"flip_{millivolts}.txt", columns)


def linear(at_millivolts, delay, per_step, worse="rising", floor=1.0):
    """The worse delay is `delay` ns at `at_millivolts` and grows by `per_step` ns each 50 mV lower."""

    def behaviour(millivolts):
        worst = max(delay + per_step * (at_millivolts - millivolts) / 50, floor)
        other = 0.6 * worst
        return (worst, other) if worse == "rising" else (other, worst)

    return behaviour


def constant(delay):
    return lambda millivolts: (delay, 0.8 * delay)


def silent_below(millivolts_on, delay):
    return lambda millivolts: (delay, delay) if millivolts >= millivolts_on else None


# behaviours and their flip supplies
BEHAVIOURS = [
    (linear(1400, 4.5, 1.5, "rising"), 1.35 + 0.05 * (6.0 - 5.0) / (6.0 - 4.5)),
    (linear(1250, 4.0, 2.0, "falling"), 1.20 + 0.05 * (6.0 - 5.0) / (6.0 - 4.0)),
    (constant(2.0), 1.10),
    (silent_below(1500, 3.0), 1.50),
]


@pytest.mark.parametrize("rotation", range(4))
def test_known_flip_supplies(waves, tmp_path, measure, rotation):
    order = BEHAVIOURS[rotation:] + BEHAVIOURS[:rotation]
    write_steps(waves, tmp_path, {shifter: behaviour for shifter, (behaviour, _) in zip(SHIFTERS, order)})

    result = measure("flip", tmp_path)

    assert result.code == 0, result.stderr
    assert list(result.figures) == [f"vflip_p{shifter}_v" for shifter in SHIFTERS]
    for shifter, (_, expected) in zip(SHIFTERS, order):
        assert result.figures[f"vflip_p{shifter}_v"] == pytest.approx(expected, abs=1e-4), shifter
    bound = SHIFTERS[order.index(BEHAVIOURS[2])]
    assert f"shifter {bound} passes at the lowest step" in result.stderr


def test_every_higher_step_must_pass(waves, tmp_path, measure):
    def dip(millivolts):
        # a 7 ns delay at 1150 mV alone
        return (7.0, 1.0) if millivolts == 1150 else (2.0, 1.0)

    write_steps(waves, tmp_path, dict.fromkeys(SHIFTERS, dip))

    figures = measure("flip", tmp_path).figures

    assert figures["vflip_p1n_v"] == pytest.approx(1.15 + STEP_MV / 1000 * 2 / 5, abs=1e-4)


def test_output_after_next_input_edge_has_no_delay(waves, tmp_path, measure):
    def late(millivolts):
        # below 1300 mV the output rises only after the input has fallen
        return (11.0, 3.0) if millivolts < 1300 else (4.0, 3.0)

    write_steps(waves, tmp_path, dict.fromkeys(SHIFTERS, late))

    figures = measure("flip", tmp_path).figures

    assert figures["vflip_p2p_v"] == pytest.approx(1.30, abs=1e-4)


def test_highest_step_failing_is_an_error(waves, tmp_path, measure):
    behaviour = dict.fromkeys(SHIFTERS, constant(2.0))
    behaviour["1p"] = constant(5.5)
    write_steps(waves, tmp_path, behaviour)

    result = measure("flip", tmp_path)

    assert result.code != 0
    assert result.stdout == ""
    assert "shifter 1p fails at the highest step" in result.stderr


def test_missing_step_is_an_error(waves, tmp_path, measure):
    write_steps(waves, tmp_path, dict.fromkeys(SHIFTERS, constant(2.0)))
    (tmp_path / "flip_1300.txt").unlink()

    result = measure("flip", tmp_path)

    assert result.code != 0
    assert result.stdout == ""
    assert f"{1300 - STEP_MV} mV to {1300 + STEP_MV} mV" in result.stderr


def test_no_step_files(tmp_path, measure):
    result = measure("flip", tmp_path)

    assert result.code != 0
    assert "missing file" in result.stderr


def test_supply_column_must_match_name(waves, tmp_path, measure):
    write_steps(waves, tmp_path, dict.fromkeys(SHIFTERS, constant(2.0)), steps=[1500], supply=1400)
    write_steps(waves, tmp_path, dict.fromkeys(SHIFTERS, constant(2.0)), steps=[1500 + STEP_MV, 1500 + 2 * STEP_MV])

    result = measure("flip", tmp_path)

    assert result.code != 0
    assert "flip_1500.txt: vdd sits at 1.4 V" in result.stderr


def test_redrawn_mismatch_between_steps_fails(waves, tmp_path, measure):
    write_steps(waves, tmp_path, dict.fromkeys(SHIFTERS, constant(2.0)),
                probe=lambda millivolts: 0.81234 + 0.001 * (millivolts == 1400))

    result = measure("flip", tmp_path)

    assert result.code != 0
    assert result.stdout == ""
    assert "different mismatch draws" in result.stderr


def test_missing_probe_fails(waves, tmp_path, measure):
    write_steps(waves, tmp_path, dict.fromkeys(SHIFTERS, constant(2.0)))
    (tmp_path / "probe.txt").unlink()

    result = measure("flip", tmp_path)

    assert result.code != 0
    assert "probe.txt" in result.stderr


def test_probe_without_a_step_fails(waves, tmp_path, measure):
    write_steps(waves, tmp_path, dict.fromkeys(SHIFTERS, constant(2.0)))
    lines = (tmp_path / "probe.txt").read_text().splitlines()
    (tmp_path / "probe.txt").write_text("\n".join(lines[:-1]) + "\n")

    result = measure("flip", tmp_path)

    assert result.code != 0
    assert "no probe for the steps at 1700 mV" in result.stderr
