import subprocess
import sys

import pytest

from conftest import ROOT
from measure.flip import STEP_MV
from test_measure_sampling import dc_columns

FLIP = ROOT / "doc" / "plots" / "flip.py"
GATES = ROOT / "doc" / "plots" / "gates.py"
HELD_ERROR = ROOT / "doc" / "plots" / "held_error.py"
PNG = b"\x89PNG"

RUN_HEADER = """* run at fs, 1.6 V, -40 C, res high, cap high
.param vdd=1.6
.param vdda=3.6
.param vdda=3.3 core=1800
.param vdd=1.6
.param vdda=3.6
"""


def plot(script, *arguments):
    return subprocess.run(
        [sys.executable, str(script), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=120
    )


def write_flip_runs(folder, name, samples=5, figures=None):
    for sample in range(1, samples + 1):
        run = folder / f"{name}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(RUN_HEADER)
        values = (figures or {}).get(sample)
        if values is None:
            base = 1.2805 + 0.002 * sample
            values = [f"{base:.5f}", f"{base + 0.001:.5f}", f"{base - 0.001:.5f}", "1.3"]
        lines = [f"vflip_p{shifter}_v = {value}" for shifter, value in zip(("1n", "1p", "2n", "2p"), values)]
        (run / "post.log").write_text("\n".join(lines) + "\n")


def assert_refused(done, output):
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert not output.exists()


# flip histogram

def test_flip_draws_each_corner(tmp_path):
    write_flip_runs(tmp_path, "fs_cold")
    write_flip_runs(tmp_path, "ss_cold_vdda_3.6")
    output = tmp_path / "flip.png"
    done = plot(FLIP, tmp_path, output, "ss_cold_vdda_3.6", "fs_cold")
    assert done.returncode == 0, done.stderr
    assert output.read_bytes().startswith(PNG)
    lines = done.stdout.splitlines()
    assert lines[1].startswith("fs_cold: 5 samples")
    assert f"5 of 20 on a {STEP_MV} mV step" in lines[1]


def test_flip_refuses_missing_corner(tmp_path):
    write_flip_runs(tmp_path, "fs_cold")
    output = tmp_path / "flip.png"
    assert_refused(plot(FLIP, tmp_path, output, "ss_cold_vdda_3.6", "fs_cold"), output)


def test_flip_refuses_missing_sample(tmp_path):
    write_flip_runs(tmp_path, "fs_cold", samples=4)
    (tmp_path / "fs_cold_sample_2" / "post.log").unlink()
    output = tmp_path / "flip.png"
    done = plot(FLIP, tmp_path, output, "fs_cold")
    assert_refused(done, output)
    assert "fs_cold_sample_2" in done.stderr


def test_flip_refuses_gap_in_samples(tmp_path):
    write_flip_runs(tmp_path, "fs_cold", samples=4)
    (tmp_path / "fs_cold_sample_3" / "post.log").unlink()
    (tmp_path / "fs_cold_sample_3" / "run.sp").unlink()
    (tmp_path / "fs_cold_sample_3").rmdir()
    output = tmp_path / "flip.png"
    done = plot(FLIP, tmp_path, output, "fs_cold")
    assert_refused(done, output)
    assert "sample 3" in done.stderr


@pytest.mark.parametrize(
    "values, reason",
    [
        (["1.28", "nan", "1.28", "1.28"], "vflip_p1p_v is nan"),
        (["1.28", "1.2x", "1.28", "1.28"], "not a number"),
        (["1.28", "1.28", "1.28"], "no vflip_p2p_v"),
    ],
)
def test_flip_refuses_garbled_figures(tmp_path, values, reason):
    write_flip_runs(tmp_path, "fs_cold", figures={2: values})
    output = tmp_path / "flip.png"
    done = plot(FLIP, tmp_path, output, "fs_cold")
    assert_refused(done, output)
    assert reason in done.stderr


def test_flip_refuses_a_bound(tmp_path):
    write_flip_runs(tmp_path, "fs_cold")
    post = tmp_path / "fs_cold_sample_1" / "post.log"
    post.write_text(post.read_text() + "shifter 1n passes at the lowest step, so 1.150 V is a bound\n")
    output = tmp_path / "flip.png"
    done = plot(FLIP, tmp_path, output, "fs_cold")
    assert_refused(done, output)
    assert "is a bound" in done.stderr


def test_flip_refuses_mixed_conditions(tmp_path):
    write_flip_runs(tmp_path, "fs_cold")
    run = tmp_path / "fs_cold_sample_4" / "run.sp"
    run.write_text(run.read_text() + ".param vdda=3.0\n")
    output = tmp_path / "flip.png"
    done = plot(FLIP, tmp_path, output, "fs_cold")
    assert_refused(done, output)
    assert "different conditions" in done.stderr


# switch gates

def test_gates_marks_both_handovers(tmp_path, waves):
    phases = waves.ClockPhases()
    waves.write(tmp_path / "phases.txt", phases.columns())
    output = tmp_path / "gates.png"
    done = plot(GATES, tmp_path, output)
    assert done.returncode == 0, done.stderr
    assert output.read_bytes().startswith(PNG)
    assert "1.200 ns at the rising edge, 1.200 ns at the falling edge" in done.stdout


def test_gates_refuses_missing_file(tmp_path):
    output = tmp_path / "gates.png"
    assert_refused(plot(GATES, tmp_path, output), output)


@pytest.mark.parametrize("case", ["nan_value", "missing_column", "truncated_row", "empty"])
def test_gates_refuses_garbled_file(tmp_path, case):
    output = tmp_path / "gates.png"
    assert_refused(plot(GATES, ROOT / "tests" / "cases" / case, output), output)


# held error against vin

def test_held_error_draws_each_corner(tmp_path, waves):
    for corner, offset in (("tt", -0.08), ("ss_hot", -0.1)):
        (tmp_path / corner).mkdir()
        columns = dc_columns(waves, lambda source, offset=offset: offset + 1.06 * source)
        waves.write(tmp_path / corner / "sampling_dc.txt", columns)
    output = tmp_path / "held_error.png"

    done = plot(HELD_ERROR, output, tmp_path / "tt", tmp_path / "ss_hot")

    assert done.returncode == 0, done.stderr
    assert output.read_bytes().startswith(PNG)
    assert "tt: residual 0.00 mV, error -80.0 mV at 0 V" in done.stdout
    assert "ss_hot: residual 0.00 mV, error -100.0 mV at 0 V" in done.stdout


def test_held_error_refuses_missing_run(tmp_path, waves):
    (tmp_path / "tt").mkdir()
    waves.write(tmp_path / "tt" / "sampling_dc.txt", dc_columns(waves, lambda source: source))
    output = tmp_path / "held_error.png"

    assert_refused(plot(HELD_ERROR, output, tmp_path / "tt", tmp_path / "ss_hot"), output)
