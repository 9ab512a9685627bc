import re
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
PLAIN = re.compile(r"^[a-z0-9_]+ = -?[0-9]+(\.[0-9]+)?$")


@pytest.mark.parametrize(
    "case, message",
    [
        ("truncated_row", "line 56: last row has 4 fields, the header has 10 (file cut short)"),
        ("truncated_span", "clk has 2 rising edges, so no whole clock period is left after skipping 1"),
        ("non_numeric", "line 41: non-numeric value '1.6500000e+0x' in column g1n"),
        ("short_row", "line 41: row has 9 fields, the header has 10"),
        ("header_only", "header only, no data rows"),
        ("empty", "empty file"),
        ("nan_value", "line 41: nan in column vdda"),
        ("time_backwards", "line 32: time goes backwards"),
        ("missing_column", "missing column g2p"),
        ("no_header", "column names belong"),
    ],
)
def test_bad_file_gives_no_figure(command, case, message):
    result = command("phases", CASES / case)

    assert result.code == 1
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("measure phases: ")
    assert message in result.stderr


def test_missing_file(command, tmp_path):
    result = command("phases", tmp_path)

    assert result.code == 1
    assert result.stdout == ""
    assert result.stderr == f"measure phases: missing file {tmp_path / 'phases.txt'}\n"


@pytest.mark.parametrize("bench", ["function", "ron", "powerdown"])
def test_missing_file_other_benches(command, tmp_path, bench):
    result = command(bench, tmp_path)

    assert result.code == 1
    assert result.stdout == ""
    assert f"missing file {tmp_path / bench}.txt" in result.stderr


def test_nominal_case(command):
    result = command("phases", CASES / "phases_nominal")

    assert result.code == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert all(PLAIN.match(line) for line in lines), lines
    assert result.figures == pytest.approx(
        {
            "nonoverlap_min_ns": 1.2,
            "nonoverlap_max_ns": 1.2,
            "skew_max_ps": 0.0,
            "power_mw": 1.83,
            "turnoff_order_min_ps": 0.0,
        },
        abs=1e-6,
    )


def test_folder_from_environment(command):
    result = command("phases", None, environment={"SIGNOFF_DIR": str(CASES / "phases_nominal")})

    assert result.code == 0, result.stderr
    assert "nonoverlap_min_ns = 1.2" in result.stdout


def test_no_folder(command):
    result = command("phases")

    assert result.code != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_no_exponent_in_small_values(waves, tmp_path, measure):
    clock = waves.ClockPhases()
    columns = clock.columns()
    columns["idd"] = columns["time"] * 0 + 1e-9
    columns["idda"] = columns["time"] * 0
    waves.write(tmp_path / "phases.txt", columns)

    result = measure("phases", tmp_path)

    assert "power_mw = 0.0000018\n" in result.stdout


@pytest.mark.parametrize("skip", ["-1", "one"])
def test_bad_skip(command, skip):
    result = command("phases", CASES / "phases_nominal", "--skip", skip)

    assert result.code == 2
    assert result.stdout == ""
