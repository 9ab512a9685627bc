import numpy as np
import pytest

from measure import powerdown, read

NS = 1e-9
EDGE = 0.1 * NS
GATES = ("g1n", "g1p", "g2n", "g2p")


def powerup_file(waves, directory, late_overlap):
    """Supplies in range from 160 ns; both switches forced on over 20 to 120 ns, then clocked after 300 ns.

    With late_overlap, phase 1 turns off 0.4 ns after phase 2 turns on at 376 ns.
    """
    phase_one = [(301 * NS, 324 * NS), (351 * NS, (376.4 if late_overlap else 374) * NS)]
    phase_two = [(326 * NS, 349 * NS), (376 * NS, 399 * NS)]
    forced = [(20 * NS, 120 * NS)]
    edges = {1: [t for interval in forced + phase_one for t in interval],
             2: [t for interval in forced + phase_two for t in interval]}
    corners = [c for phase in (1, 2) for c in waves.corners(edges[phase], EDGE)]
    time = waves.grid(420 * NS, 1 * NS, corners)
    vdd = np.interp(time, [0, 50 * NS, 150 * NS], [0.9, 0.9, 1.8])
    vdda = np.full(time.size, 3.3)
    columns = {"time": time, "pd": vdd * waves.logic(time, 1, [260 * NS], EDGE), "vdd": vdd, "vdda": vdda}
    for phase in (1, 2):
        on = waves.logic(time, 0, edges[phase], EDGE)
        columns[f"g{phase}n"] = vdda * on
        columns[f"g{phase}p"] = vdda * (1 - on)
    waves.write(directory / "powerup.txt", columns)


def test_forced_start_is_not_judged(waves, tmp_path, measure):
    powerup_file(waves, tmp_path, late_overlap=False)

    result = measure("powerup", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["nonoverlap_min_ns"] == pytest.approx(2.0, abs=1e-3)


def test_overlap_in_range_is_caught(waves, tmp_path, measure):
    powerup_file(waves, tmp_path, late_overlap=True)

    result = measure("powerup", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["nonoverlap_min_ns"] == pytest.approx(-0.4, abs=1e-3)


def test_supplies_in_range_from(waves, tmp_path):
    powerup_file(waves, tmp_path, late_overlap=False)

    instant = powerdown.supplies_in_range(read(tmp_path / "powerup.txt"))

    # vdd reaches 1.584 V at 50 + 100 * (1.584 - 0.9) / 0.9 ns, taken at the next sample
    assert instant == pytest.approx(127 * NS, abs=1.01 * NS)


def test_supplies_never_in_range_fails(waves, tmp_path):
    time = waves.grid(100 * NS, 1 * NS)
    columns = {"time": time, "pd": np.full(time.size, 1.2), "vdd": np.full(time.size, 1.2),
               "vdda": np.full(time.size, 3.3)}
    for gate in GATES:
        columns[gate] = np.zeros(time.size)
    waves.write(tmp_path / "powerup.txt", columns)

    with pytest.raises(powerdown.MeasureError, match="not both in range"):
        powerdown.supplies_in_range(read(tmp_path / "powerup.txt"))


def test_missing_file_fails(tmp_path, measure):
    result = measure("powerup", tmp_path)

    assert result.code != 0
    assert result.stdout == ""
