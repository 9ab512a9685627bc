import re

import numpy as np
import pytest

from measure import MeasureError, read
from measure.crossings import FALLING, RISING, crossings, integral, value_at


def write_text(path, text):
    path.write_text(text)
    return path


def test_columns_by_name_in_any_order(tmp_path):
    text = " time  vdda  clk\n 0 3.3 0\n 1e-9 3.3 1.8\n 1e-9 3.3 1.8\n 2e-9 3.3 0\n"
    path = write_text(tmp_path / "wave.txt", text)

    waveform = read(path, ["clk", "vdda"])

    assert waveform.time.tolist() == [0, 1e-9, 1e-9, 2e-9]
    assert waveform["clk"].tolist() == [0, 1.8, 1.8, 0]
    assert waveform["vdda"][0] == 3.3


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        (" time clk vdd\n", "header only"),
        (" time clk vdd\n 0 0 1.8\n", "1 data rows, at least 2 needed"),
        (" 0 0\n 1 1\n", "column names"),
        (" clk time\n 0 0\n 1 1\n", "first column is clk"),
        (" time clk clk\n 0 0 0\n 1 1 1\n", "column clk appears twice"),
        (" time clk\n 0 0\n 1 1\n", "missing column vdd"),
        (" time clk vdd\n 0 0 1.8\n 1 x 1.8\n", "line 3: non-numeric value 'x' in column clk"),
        (" time clk vdd\n 0 0 1.8\n 1 1 1.8 7\n 2 0 1.8\n", "line 3: row has 4 fields"),
        (" time clk vdd\n 0 0 1.8\n 1 1\n", "line 3: last row has 2 fields, the header has 3 (file cut"),
        (" time clk vdd\n 0 nan 1.8\n 1 1 1.8\n", "line 2: nan in column clk"),
        (" time clk vdd\n 0 0 inf\n 1 1 1.8\n", "line 2: inf in column vdd"),
        (" time clk vdd\n 0 0 1.8\n 2 1 1.8\n 1 0 1.8\n", "line 4: time goes backwards"),
    ],
)
def test_bad_files(tmp_path, text, message):
    path = write_text(tmp_path / "wave.txt", text)

    with pytest.raises(MeasureError, match=re.escape(message)):
        read(path, ["clk", "vdd"])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read(tmp_path / "wave.txt")


def test_crossings_interpolate_against_per_sample_threshold():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 3.0, 1.0, 0.0])
    threshold = np.array([1.0, 1.0, 2.0, 2.0, 2.0])

    found = crossings(time, values, threshold)

    # threshold steps from 1 V to 2 V at t = 2
    assert found.times.tolist() == pytest.approx([1.0, 2.5])
    assert found.directions.tolist() == [RISING, FALLING]


def test_sample_on_threshold():
    time = np.arange(6.0)
    touching = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.0])
    passing = np.array([0.0, 1.0, 1.0, 1.0, 2.0, 2.0])

    assert crossings(time, touching, 1.0).times.size == 0
    assert crossings(time, passing, 1.0).times.tolist() == [1.0]


def test_value_at_repeated_time():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 5.0, 6.0])

    assert value_at(time, values, [0.5, 1.0, 1.5, 2.0]).tolist() == pytest.approx([0.5, 5.0, 5.5, 6.0])


def test_integral_between_samples():
    time = np.array([0.0, 1.0, 1.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 1.0])

    assert integral(time, values, 0.5, 2.0) == pytest.approx(0.5 * (0.5 + 1.0) * 0.5 + 1.0)
