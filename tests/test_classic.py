import csv
import importlib.util
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

NS = 1e-9

spec = importlib.util.spec_from_file_location("classic", ROOT / "benches" / "classic.py")
classic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(classic)

CONFIG = tomllib.loads((ROOT / "benches" / "classic.toml").read_text())
NOMINAL = "nonoverlap_min_ns = 1.5\nnonoverlap_max_ns = 1.6\nskew_max_ps = 70\npower_mw = 0.5\nturnoff_order_min_ps = -60\n"


def post_log(path, text):
    path.mkdir(parents=True, exist_ok=True)
    (path / "post.log").write_text(text)
    return path


def measured_log(waves, path, clock):
    # the measurement run as signoff runs it, both streams into post.log
    path.mkdir(parents=True, exist_ok=True)
    columns = clock.columns()
    columns["idd"] = columns["idda"] = columns["time"] * 0 + 1e-4
    waves.write(path / "phases.txt", columns)
    done = subprocess.run([sys.executable, "-m", "measure", "phases", "--skip", "2", "--dir", str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    (path / "post.log").write_text(done.stdout + done.stderr)
    return path


def fill(out, text=NOMINAL):
    for corner in classic.corners(CONFIG):
        for bench in classic.DESIGNS:
            for duty in classic.duties(CONFIG, bench):
                post_log(classic.folder(out, bench, corner["name"], duty), text)


def test_folder_names_follow_signoff():
    assert classic.folder(ROOT / "x", "classic", "ff_cold_low", 0.45).name == "ff_cold_low_duty_0.45"


def test_six_corners_and_two_duties():
    names = [corner["name"] for corner in classic.corners(CONFIG)]
    assert names == ["tt", "ss_hot", "ss_cold", "ff_cold", "fs_cold", "ff_cold_low"]
    assert classic.duties(CONFIG, "phases") == classic.duties(CONFIG, "classic") == [0.45, 0.55]


def test_measured_figures_are_read(waves, tmp_path):
    run = measured_log(waves, tmp_path / "run", waves.ClockPhases())

    figures, reason = classic.read_run(run)

    assert reason == ""
    assert figures["nonoverlap_min_ns"] == pytest.approx(1.2, abs=1e-3)
    assert figures["skew_max_ps"] == pytest.approx(0, abs=0.5)


def test_dropped_pulse_is_a_result(waves, tmp_path):
    clock = waves.ClockPhases()
    # phase 1 turns on after clk has fallen in the third judged period
    clock.changes[(3, "rise", "g1n")] = 14 * NS
    run = measured_log(waves, tmp_path / "run", clock)

    figures, reason = classic.read_run(run)

    assert figures == {}
    assert reason.startswith("gate g1n: 0 rising crossings in the clock high time")


def test_missing_post_log_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(classic.RunFailed, match="no post.log"):
        classic.read_run(tmp_path / "run")


@pytest.mark.parametrize("text", [
    "",
    "phases.txt: no column named g2p\n",
    "nonoverlap_min_ns = 1.5\nnonoverlap_max_ns = 1.6\n",
    NOMINAL + "Traceback (most recent call last):\n",
    NOMINAL.replace("1.5", "nan"),
])
def test_garbled_post_log_fails(tmp_path, text):
    with pytest.raises(classic.RunFailed):
        classic.read_run(post_log(tmp_path / "run", text))


def test_corner_takes_least_and_largest_over_duties():
    runs = [
        ({"nonoverlap_min_ns": 1.4, "nonoverlap_max_ns": 1.7, "skew_max_ps": 60}, ""),
        ({"nonoverlap_min_ns": 1.5, "nonoverlap_max_ns": 1.9, "skew_max_ps": 55}, ""),
    ]
    figures, note = classic.summarise(runs)
    assert figures == {"nonoverlap_min_ns": 1.4, "nonoverlap_max_ns": 1.9, "skew_max_ps": 60}
    assert note == ""


def test_overlap_is_noted():
    runs = [({"nonoverlap_min_ns": -0.2, "nonoverlap_max_ns": 0.3, "skew_max_ps": 60}, "")]
    assert classic.summarise(runs)[1] == "overlap"


def test_table_and_picture_from_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    fill(out)
    post_log(classic.folder(out, "classic", "ff_cold_low", 0.55),
             "phases.txt: gate g2n: 2 falling crossings in the clock high time at 5.5e-08 s\n")
    table, picture = tmp_path / "classic.csv", tmp_path / "classic.png"

    code = classic.main(["--no-sim", "--out", str(out), "--table", str(table), "--picture", str(picture)])

    assert code == 0
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# benches/classic.py") and "schematic" in lines[0]
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == 12
    broken = [row for row in rows if row["note"]]
    assert [(row["corner"], row["design"]) for row in broken] == [("ff_cold_low", "classic")]
    assert broken[0]["nonoverlap_min_ns"] == "" and broken[0]["note"].startswith("no handover: gate g2n")
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "ff_cold_low" in capsys.readouterr().out


def test_missing_run_prints_nothing_and_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "out"
    fill(out)
    (classic.folder(out, "phases", "ss_cold", 0.45) / "post.log").unlink()
    table, picture = tmp_path / "classic.csv", tmp_path / "classic.png"

    code = classic.main(["--no-sim", "--out", str(out), "--table", str(table), "--picture", str(picture)])

    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "ss_cold_duty_0.45" in captured.err
    assert not table.exists() and not picture.exists()
