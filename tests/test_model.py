import json
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from measure import anchored, model
from measure.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
AFTER = ROOT / "tests" / "cases" / "model_delays_after"
PASSING = (
    "summary frequency_hz=4e+07 duty=0.5 cycles=20 handovers=39 high_min_ps=3150.000 high_max_ps=3150.000 "
    "low_min_ps=3175.000 low_max_ps=3175.000 high_order_ps=55.000 low_order_ps=60.000 status=PASS"
)

# distinct values on every edge of the loop, so that a swapped edge moves the answer
KNOWN = {
    "phase1_latch_set_ps": 400.0, "phase1_chain_on_ps": 1500.0, "phase1_chain_off_ps": 1300.0,
    "phase1_shifter_n_fall_ps": 200.0, "phase1_shifter_n_rise_ps": 900.0,
    "phase1_shifter_p_fall_ps": 250.0, "phase1_shifter_p_rise_ps": 800.0,
    "phase1_buffer_n_on_ps": 500.0, "phase1_buffer_n_off_ps": 350.0,
    "phase1_buffer_p_on_ps": 300.0, "phase1_buffer_p_off_ps": 280.0,
    "phase1_sense_rise_ps": 150.0, "phase1_sense_fall_ps": 120.0,
    "phase2_latch_set_ps": 420.0, "phase2_chain_on_ps": 1600.0, "phase2_chain_off_ps": 1350.0,
    "phase2_shifter_n_fall_ps": 210.0, "phase2_shifter_n_rise_ps": 950.0,
    "phase2_shifter_p_fall_ps": 260.0, "phase2_shifter_p_rise_ps": 820.0,
    "phase2_buffer_n_on_ps": 520.0, "phase2_buffer_n_off_ps": 360.0,
    "phase2_buffer_p_on_ps": 310.0, "phase2_buffer_p_off_ps": 290.0,
    "phase2_sense_rise_ps": 170.0, "phase2_sense_fall_ps": 130.0,
}

# handover at the clk rise: g2n seen low (170), request 1 set (400), chain on (1500), then the
# faster phase-1 gate, g1p (250 + 300) ahead of g1n (200 + 500); g2n turns off last (950 + 360
# against 820 + 290)
HIGH_HANDOVER_PS = 170 + 400 + 1500 + (250 + 300)
HIGH_ORDER_PS = (950 + 360) - (820 + 290)

# handover at the clk fall: g1n seen low (150), request 2 set (420), chain on (1600), then g2p
# (260 + 310) ahead of g2n (210 + 520); g1n turns off last (900 + 350 against 800 + 280)
LOW_HANDOVER_PS = 150 + 420 + 1600 + (260 + 310)
LOW_ORDER_PS = (900 + 350) - (800 + 280)


def with_changes(**changes):
    parameters = model.defaults()
    parameters.update(changes)
    return parameters


@pytest.fixture(scope="module")
def default_bench(tmp_path_factory):
    return model.Bench(model.defaults(), tmp_path_factory.mktemp("defaults"))


def fake_vvp(folder, script):
    folder.mkdir(exist_ok=True)
    path = folder / "vvp"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_known_answer_at_40_mhz(tmp_path):
    assert (HIGH_HANDOVER_PS, LOW_HANDOVER_PS) == (2620, 2740)
    waveform, summary = model.simulate(with_changes(**KNOWN), 40e6, 0.5, 6, tmp_path)

    assert summary.passed
    assert summary.handovers == 11
    assert summary.high_min_ps == pytest.approx(HIGH_HANDOVER_PS, abs=1.0)
    assert summary.high_max_ps == pytest.approx(HIGH_HANDOVER_PS, abs=1.0)
    assert summary.low_min_ps == pytest.approx(LOW_HANDOVER_PS, abs=1.0)
    assert summary.low_max_ps == pytest.approx(LOW_HANDOVER_PS, abs=1.0)
    assert summary.high_order_ps == pytest.approx(HIGH_ORDER_PS, abs=1.0)
    assert summary.low_order_ps == pytest.approx(LOW_ORDER_PS, abs=1.0)

    # the transistor benches' measurement reads the same from the dump
    analysis = anchored.analyse(waveform, 3)
    assert len(analysis.nonoverlaps) == 10
    assert analysis.nonoverlaps[0::2] == pytest.approx([HIGH_HANDOVER_PS * 1e-12] * 5, abs=1e-12)
    assert analysis.nonoverlaps[1::2] == pytest.approx([LOW_HANDOVER_PS * 1e-12] * 5, abs=1e-12)
    assert analysis.turnoff_orders[0::2] == pytest.approx([HIGH_ORDER_PS * 1e-12] * 5, abs=1e-12)


def test_dump_is_piecewise_linear_table(default_bench):
    waveform, _ = default_bench.run(40e6, 0.5, 4)

    assert waveform.names == ["time", "clk", "vdd", "vdda", "g1n", "g1p", "g2n", "g2p"]
    assert (waveform.time[1:] > waveform.time[:-1]).all()
    for gate in anchored.GATES:
        assert waveform[gate].min() == pytest.approx(0.0, abs=1e-9)
        assert waveform[gate].max() == pytest.approx(3.3, abs=1e-9)


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_defaults_pass_at_40_mhz(default_bench, duty):
    _, summary = default_bench.run(40e6, duty, 20, dump=False)

    assert summary.passed, summary.reason
    assert summary.handovers == 39
    assert summary.nonoverlap_min_ps > 1000.0


def test_reset_test_passes(tmp_path):
    summary = model.reset_test(model.defaults(), tmp_path)

    assert summary.passed
    assert summary.releases == 3
    assert summary.short_pulses == 5


def test_late_pmos_turn_off_overlaps(tmp_path):
    # the loop senses only g2n, so a slow g2p turn-off is not waited for
    with pytest.raises(model.ModelFailure, match="overlap") as caught:
        model.simulate(with_changes(phase2_buffer_p_off_ps=5000.0), 40e6, 0.5, 6, tmp_path)

    summary = caught.value.summary
    assert not summary.passed
    # g2n and g2p cross after the same drive2 edge, g1p a whole loop after g2n
    values = model.defaults()
    g2n = values["phase2_shifter_n_rise_ps"] + values["phase2_buffer_n_off_ps"]
    g2p = values["phase2_shifter_p_rise_ps"] + 5000.0
    g1p = (g2n + values["phase2_sense_rise_ps"] + values["phase1_latch_set_ps"] + values["phase1_chain_on_ps"]
           + values["phase1_shifter_p_fall_ps"] + values["phase1_buffer_p_on_ps"])
    g1n = (g2n + values["phase2_sense_rise_ps"] + values["phase1_latch_set_ps"] + values["phase1_chain_on_ps"]
           + values["phase1_shifter_n_fall_ps"] + values["phase1_buffer_n_on_ps"])
    assert summary.high_min_ps == pytest.approx(min(g1n, g1p) - g2p, abs=1.0)
    assert summary.low_min_ps > 0


def test_negative_delay_is_refused(tmp_path):
    bench = model.Bench(with_changes(phase1_sense_rise_ps=-100.0), tmp_path)

    with pytest.raises(MeasureError, match="phase1_sense_rise_ps = -100 ps, a delay must not be negative"):
        bench.run(40e6, 0.5, 6)


def test_runt_at_high_frequency(tmp_path):
    # a slow g1n edge: at 1 MHz the clock ends phase 1 late, at 36 MHz the loop releases it early
    bench = model.Bench(with_changes(phase1_gate_n_rise_ps=12000.0, phase1_buffer_n_on_ps=7500.0), tmp_path)

    _, slow = bench.run(1e6, 0.5, 4, dump=False)
    assert slow.passed
    with pytest.raises(model.ModelFailure, match="runt on g1n"):
        bench.run(36e6, 0.5, 6, dump=False)


def test_dropped_pulse_at_high_frequency(default_bench):
    # the tt loop takes 3.7 ns, so the 3.1 ns half period at 160 MHz drops a pulse
    with pytest.raises(model.ModelFailure, match="0 rising crossings"):
        default_bench.run(160e6, 0.5, 6, dump=False)


def test_parameter_names_are_checked(tmp_path):
    with pytest.raises(MeasureError, match="unknown model parameter phase3_chain_on_ps"):
        model.Bench(with_changes(phase3_chain_on_ps=1.0), tmp_path)

    parameters = model.defaults()
    del parameters["phase2_sense_fall_ps"]
    with pytest.raises(MeasureError, match="missing model parameter phase2_sense_fall_ps"):
        model.Bench(parameters, tmp_path)

    with pytest.raises(MeasureError, match="not a finite number"):
        model.Bench(with_changes(vdda="3.3"), tmp_path)
    with pytest.raises(MeasureError, match="not a finite number"):
        model.Bench(with_changes(vdda=float("nan")), tmp_path)


def test_defaults_hold_every_parameter():
    parameters = model.defaults()

    assert len(parameters) == 53
    assert set(KNOWN) < set(parameters)
    assert parameters["vdd"] == 1.8 and parameters["vdda"] == 3.3


def test_missing_tool_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(MeasureError, match="iverilog is not on PATH"):
        model.Bench(model.defaults(), tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "summary frequency_hz=4e+07 duty=0.5 status=PASS",
    PASSING.replace("handovers=39", "handovers=many"),
    PASSING.replace("high_min_ps=3150.000", "high_min_ps=nan"),
    PASSING.replace("handovers=39", "handovers=0"),
    PASSING.replace("status=PASS", "status=FAIL"),
    PASSING.replace("status=PASS", "status=MAYBE"),
    PASSING + "\n" + PASSING,
])
def test_garbled_summary_raises(text):
    with pytest.raises(MeasureError):
        model.parse_summary(text, 0)


def test_exit_status_must_agree_with_summary():
    assert model.parse_summary(PASSING, 0).passed
    with pytest.raises(MeasureError, match="exit status 1"):
        model.parse_summary(PASSING, 1)
    with pytest.raises(MeasureError, match="exit status 0"):
        model.parse_summary(PASSING.replace("status=PASS", "status=FAIL reason=overlap"), 0)
    with pytest.raises(MeasureError, match="garbled reset"):
        model.parse_reset("reset releases=3 status=PASS", 0)


@pytest.mark.parametrize("script, message", [
    ("echo hello\n", "0 summary lines"),
    ("echo 'FATAL: out of range' ; exit 1\n", "0 summary lines"),
    (f"echo '{PASSING}'\n", "missing file"),
    (
        f"for a in \"$@\"; do case $a in +dump=*) printf 'time clk\\n1 2\\n' > \"${{a#+dump=}}\";; esac; done\n"
        f"echo '{PASSING}'\n",
        "missing column",
    ),
])
def test_broken_run_raises(default_bench, tmp_path, monkeypatch, script, message):
    folder = fake_vvp(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    with pytest.raises(MeasureError, match=message):
        default_bench.run(40e6, 0.5, 4)


def test_corner_files_load():
    for corner in ("tt", "ff_cold"):
        name, parameters = model.load_corner(AFTER / corner / "parameters.json")
        assert name == corner
        assert len(parameters) == 53


def test_garbled_corner_file_raises(tmp_path):
    path = tmp_path / "parameters.json"
    with pytest.raises(MeasureError, match="missing parameter file"):
        model.load_corner(path)

    path.write_text("{\"corner\": \"tt\", ")
    with pytest.raises(MeasureError, match="not JSON"):
        model.load_corner(path)

    path.write_text(json.dumps({"corner": "tt", "parameters": {"vdd": 1.8}}))
    with pytest.raises(MeasureError, match="missing model parameter"):
        model.load_corner(path)


def test_sweep_with_missing_parameter_file_writes_nothing(tmp_path):
    done = subprocess.run(
        [sys.executable, str(ROOT / "model" / "sweep.py"), "--parameters", str(tmp_path / "{corner}.json"),
         "--work", str(tmp_path / "work"), "--csv", str(tmp_path / "sweep.csv"), "--png", str(tmp_path / "sweep.png")],
        capture_output=True, text=True,
    )

    assert done.returncode == 1
    assert done.stdout == ""
    assert not (tmp_path / "sweep.csv").exists()
    assert not (tmp_path / "sweep.png").exists()


# the loop of each half period along the NMOS gates, with the releases set apart from the defaults. A
# gate whose turn-on slips past its half period fails the model, and the clock and reset paths set how
# far the budget's limit lies from that, so they are held near the circuit's
RELEASES = {"phase1_latch_release_ps": 600.0, "phase2_latch_release_ps": 650.0}
CLOCKS = {
    "clock_inverted_rise_ps": 134.0, "clock_inverted_fall_ps": 112.0, "clock_buffered_rise_ps": 190.0,
    "clock_buffered_fall_ps": 190.0, "phase1_latch_reset_ps": 517.0, "phase2_latch_reset_ps": 338.0,
}
HIGH_LOOP_PS = (1350 + 950 + 360) + (170 + 400 + 1500 + 200 + 500) + (120 + 600)
LOW_LOOP_PS = (1300 + 900 + 350) + (150 + 420 + 1600 + 210 + 520) + (130 + 650)


def test_budget_known_answer():
    halves = model.budget(with_changes(**KNOWN, **RELEASES))

    assert (HIGH_LOOP_PS, LOW_LOOP_PS) == (6150, 6230)
    assert halves["high"].turn_off_ps == pytest.approx(2660.0)
    assert halves["high"].handover_ps == pytest.approx(2770.0)
    assert halves["high"].release_ps == pytest.approx(720.0)
    assert halves["low"].loop_ps == pytest.approx(LOW_LOOP_PS)
    assert model.highest_frequency(halves, 0.50) == pytest.approx(0.50 / LOW_LOOP_PS * 1e12)
    assert model.highest_frequency(halves, 0.45) == pytest.approx(0.45 / HIGH_LOOP_PS * 1e12)
    assert model.highest_frequency(halves, 0.55) == pytest.approx(0.45 / LOW_LOOP_PS * 1e12)


def test_budget_follows_the_model_across_its_limit(tmp_path):
    parameters = with_changes(**KNOWN, **RELEASES, **CLOCKS)
    limit = model.highest_frequency(model.budget(parameters), 0.45)
    bench = model.Bench(parameters, tmp_path)

    _, summary = bench.run(0.95 * limit, 0.45, 20, dump=False)
    assert summary.passed
    with pytest.raises(model.ModelFailure):
        bench.run(1.05 * limit, 0.45, 20, dump=False)


def test_budget_refuses_a_missing_delay_and_a_bad_duty():
    parameters = model.defaults()
    del parameters["phase2_sense_fall_ps"]
    with pytest.raises(MeasureError, match="phase2_sense_fall_ps"):
        model.budget(parameters)
    with pytest.raises(MeasureError, match="duty"):
        model.highest_frequency(model.budget(model.defaults()), 1.0)
