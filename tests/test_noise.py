import importlib.util
import math

import pytest

from conftest import ROOT

specification = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(specification)
specification.loader.exec_module(noise)

LOG = """Circuit: sampling switch 1 held on into the 1 pf capacitor, output noise integrated at vsamp
No. of Data Rows : 1
vsamp_v = 1.65
mim_f = 9.99045E-13
node_f = 9.99045E-13
No. of Data Rows : 1
noise_power_v2 = 3.33824E-09
source_power_v2 = 1.28681E-09
Note: Simulation executed from .control section
"""


def write_log(tmp_path, text=LOG):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_kt_over_c_at_room_temperature():
    assert noise.kt_over_c(27, 1e-12) == pytest.approx(64.37e-6, rel=1e-3)
    assert noise.kt_over_c(-40, 1e-12) == pytest.approx(56.74e-6, rel=1e-3)


def test_reads_each_figure(tmp_path):
    figures = noise.read_figures(write_log(tmp_path), 0.5)
    assert figures["noise_power_v2"] == pytest.approx(3.33824e-9)
    assert figures["mim_f"] == pytest.approx(0.999045e-12)


def test_negative_integral_is_kept_and_gives_no_rms(tmp_path):
    figures = noise.read_figures(write_log(tmp_path, LOG.replace("3.33824E-09", "-1.06928E-09")), 0.5)
    row = noise.summarise(27, "both", 0.5, figures)
    assert row["noise_power_v2"] < 0
    assert math.isnan(row["noise_rms_uv"])


def test_summary_against_the_mim(tmp_path):
    row = noise.summarise(27, "both", 0.5, noise.read_figures(write_log(tmp_path), 0.5))
    assert row["ktc_mim_uv"] == pytest.approx(64.40, abs=0.01)
    assert row["ratio"] == pytest.approx(math.sqrt(3.33824e-9) / (row["ktc_mim_uv"] * 1e-6))


@pytest.mark.parametrize(
    "old, new, reason",
    [
        ("source_power_v2 = 1.28681E-09\n", "", "no source_power_v2"),
        ("mim_f = 9.99045E-13", "mim_f = nan", "mim_f is nan"),
        ("node_f = 9.99045E-13", "node_f = 1.1E-12", "not the reference"),
        ("vsamp_v = 1.65", "vsamp_v = 1.2", "not at vin"),
        ("noise_power_v2 = 3.33824E-09", "noise_power_v2 = 3.3x", "not a number"),
    ],
)
def test_refuses_a_garbled_log(tmp_path, old, new, reason):
    with pytest.raises(noise.NoiseError, match=reason):
        noise.read_figures(write_log(tmp_path, LOG.replace(old, new)), 0.5)


def test_refuses_a_missing_log(tmp_path):
    with pytest.raises(noise.NoiseError, match="missing file"):
        noise.read_figures(tmp_path / "run.log", 0.5)


def test_composed_deck(tmp_path):
    deck = noise.compose(-40, "pmos", 0.5, tmp_path)
    lines = deck.splitlines()
    assert lines[0] == noise.DECK.read_text().splitlines()[0]
    assert f".include {tmp_path / 'corners/tt.spice'}" in lines
    assert ".temp -40" in lines
    assert "$ROOT" not in deck
    assert lines[-2] == ".param vdda=3.3 nmos=0 share=0.5"
    assert lines[-1] == ".end"
    assert sum(line.strip().lower() == ".end" for line in lines) == 1
