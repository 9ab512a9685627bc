import csv
import shutil
import subprocess
import sys
import tomllib

import pytest

from measure import model
from measure.errors import MeasureError

from conftest import ROOT

PATCH = ROOT / "tests" / "faults" / "model_overlapping_enables.patch"
BEFORE = ROOT / "tests" / "cases" / "model_delays_before" / "{corner}" / "parameters.json"
AFTER = ROOT / "tests" / "cases" / "model_delays_after" / "{corner}" / "parameters.json"
STEP_NS = 0.01

# first and last overlapping high pulse of the transistor pulse bench on the extracted top before the
# arbiter, taken at clk as the model's widths are, and how near the model must come to each
WINDOWS = tomllib.loads((ROOT / "tests" / "cases" / "clock_pulse_windows_before.toml").read_text())
TRANSISTOR_NS = {corner: (WINDOWS[corner]["high"]["first_ns"], WINDOWS[corner]["high"]["last_ns"])
                 for corner in ("tt", "ff_cold")}
TOLERANCE_NS = 0.05


def sweep(tmp_path, folder, parameters, kinds):
    table = tmp_path / "runts.csv"
    done = subprocess.run(
        [sys.executable, str(ROOT / "model" / "runts.py"), "--model", str(folder), "--parameters", str(parameters),
         "--corners", ",".join(TRANSISTOR_NS), "--kinds", kinds, "--work", str(tmp_path / "work"), "--csv", str(table)],
        capture_output=True, text=True, timeout=900,
    )
    assert done.returncode == 0, done.stderr
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# made by model/runts.py")
    return {(row["corner"], row["kind"]): row for row in csv.DictReader(lines[1:])}


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("patched")
    shutil.copytree(ROOT / "model", folder / "model")
    done = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "-d", str(folder), "-i", str(PATCH)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (folder / "model" / "clockphase.sv").read_text() != (ROOT / "model" / "clockphase.sv").read_text()
    return folder / "model"


def test_patch_says_that_it_is_a_test_bug():
    first = PATCH.read_text().splitlines()[0]

    assert first.startswith("Deliberate test bug, applied by the model's pulse test to a copy of model/")


def test_patched_model_races_where_the_transistors_do(patched, tmp_path):
    rows = sweep(tmp_path, patched, BEFORE, "high")

    for corner, (first, last) in TRANSISTOR_NS.items():
        row = rows[(corner, "high")]
        assert int(row["overlaps"]) > 0, corner
        assert float(row["overlap_first_ns"]) == pytest.approx(first, abs=TOLERANCE_NS), corner
        assert float(row["overlap_last_ns"]) == pytest.approx(last, abs=TOLERANCE_NS), corner
        # one window, every width inside it overlapping
        width = float(row["overlap_last_ns"]) - float(row["overlap_first_ns"])
        assert int(row["overlaps"]) == round(width / STEP_NS) + 1, corner


def test_fixed_model_never_overlaps(tmp_path):
    rows = sweep(tmp_path, ROOT / "model", AFTER, "high,low")

    assert len(rows) == 2 * len(TRANSISTOR_NS)
    for key, row in rows.items():
        assert int(row["pulses"]) == 2491, key
        assert int(row["overlaps"]) == 0, key
        assert row["overlap_first_ns"] == "", key
        assert float(row["nonoverlap_min_ns"]) > 0, key


def test_each_generator_keeps_its_own_delays(patched):
    with pytest.raises(MeasureError, match="unknown model parameter"):
        model.load_corner(str(AFTER).format(corner="tt"), patched)
    with pytest.raises(MeasureError, match="unknown model parameter"):
        model.load_corner(str(BEFORE).format(corner="tt"))
