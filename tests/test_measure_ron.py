import numpy as np
import pytest

US = 1e-6
VDDA = 3.0
CURRENT = 1e-3


def ron_file(waves, directory, first, second, first_span=1.0, second_span=1.0):
    """Phase 1 on over 0.1 to 0.9 us while vin ramps, then phase 2 over 1.1 to 1.9 us while vout ramps.

    first and second give each switch's resistance as a function of its pin voltage.
    """
    time = waves.grid(2 * US, 1e-9)
    on1 = (time >= 0.1 * US) & (time <= 0.9 * US)
    on2 = (time >= 1.1 * US) & (time <= 1.9 * US)
    columns = {
        "time": time,
        "vdda": np.full(time.size, VDDA),
        "g1n": np.where(on1, VDDA, 0.0),
        "g1p": np.where(on1, 0.0, VDDA),
        "g2n": np.where(on2, VDDA, 0.0),
        "g2p": np.where(on2, 0.0, VDDA),
    }

    # pins ramp from below 0 V to above vdda, and the excess reads 1 kohm
    vin = np.interp(time, [0.1 * US, 0.9 * US], [-0.2, _top(first_span)])
    vout = np.interp(time, [1.1 * US, 1.9 * US], [-0.2, _top(second_span)])
    i_vin = np.full(time.size, CURRENT)
    i_vout = np.full(time.size, -CURRENT)
    inside1 = (vin >= 0) & (vin <= VDDA)
    inside2 = (vout >= 0) & (vout <= VDDA)
    drop1 = np.where(inside1, first(vin), 1000.0) * i_vin
    drop2 = np.where(inside2, second(vout), 1000.0) * i_vout

    # low-current stretch at 5 kohm
    low1 = (time > 0.5 * US) & (time < 0.52 * US)
    low2 = (time > 1.5 * US) & (time < 1.52 * US)
    i_vin[low1] = 10e-6
    i_vout[low2] = -10e-6
    drop1[low1] = 5000 * 10e-6
    drop2[low2] = -5000 * 10e-6

    columns["vsamp"] = np.where(on2, vout - drop2, vin - drop1)
    columns.update(vin=vin, vout=vout, i_vin=i_vin, i_vout=i_vout)

    # off-window samples at 2 kohm
    off = ~(on1 | on2)
    columns["vsamp"][off] = columns["vin"][off] - 2.0
    waves.write(directory / "ron.txt", columns)
    return columns


def _top(span):
    return VDDA + 0.2 if span >= 1 else VDDA * span


def rising(base, slope):
    return lambda voltage: base + slope * voltage / VDDA


@pytest.mark.parametrize("first, second, worst", [((200, 40), (180, 90), 270), ((180, 90), (200, 40), 270)])
def test_known_resistance(waves, tmp_path, measure, first, second, worst):
    ron_file(waves, tmp_path, rising(*first), rising(*second))

    result = measure("ron", tmp_path)

    assert result.code == 0, result.stderr
    figures = result.figures
    assert list(figures) == ["ron_max_ohm", "ron1_max_ohm", "ron2_max_ohm"]
    assert figures["ron1_max_ohm"] == pytest.approx(sum(first), abs=0.5)
    assert figures["ron2_max_ohm"] == pytest.approx(sum(second), abs=0.5)
    assert figures["ron_max_ohm"] == pytest.approx(worst, abs=0.5)


def test_peak_inside_range(waves, tmp_path, measure):
    def peaked(voltage):
        return 150 + 100 * (1 - np.abs(2 * voltage / VDDA - 1))

    ron_file(waves, tmp_path, peaked, rising(100, 0))

    figures = measure("ron", tmp_path).figures

    assert figures["ron1_max_ohm"] == pytest.approx(250, abs=0.5)
    assert figures["ron2_max_ohm"] == pytest.approx(100, abs=0.1)


def test_partly_on_gate_is_left_out(waves, tmp_path, measure):
    columns = ron_file(waves, tmp_path, rising(200, 0), rising(200, 0))
    time = columns["time"]
    # g1n at 94 % of vdda is not yet on, even though the pin reads 900 ohm there
    weak = (time > 0.3 * US) & (time < 0.32 * US)
    columns["g1n"][weak] = 0.94 * VDDA
    columns["vsamp"][weak] = columns["vin"][weak] - 900 * CURRENT
    waves.write(tmp_path / "ron.txt", columns)

    assert measure("ron", tmp_path).figures["ron1_max_ohm"] == pytest.approx(200, abs=0.1)


@pytest.mark.parametrize("switch", [1, 2])
def test_narrow_input_range_fails(waves, tmp_path, measure, switch):
    spans = {"first_span": 1.0, "second_span": 1.0}
    spans["first_span" if switch == 1 else "second_span"] = 0.78
    ron_file(waves, tmp_path, rising(200, 0), rising(200, 0), **spans)

    result = measure("ron", tmp_path)

    assert result.code != 0
    assert result.stdout == ""
    assert f"switch {switch}: samples cover 16 of 20 bins" in result.stderr


def test_ninety_percent_range_passes(waves, tmp_path, measure):
    ron_file(waves, tmp_path, rising(200, 0), rising(200, 0), first_span=0.92)

    result = measure("ron", tmp_path)

    assert result.code == 0, result.stderr
