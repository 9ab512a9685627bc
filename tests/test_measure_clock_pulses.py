import importlib.util
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import clock_pulses, powerdown, read

ROOT = Path(__file__).resolve().parent.parent

NS = 1e-9
EDGE = 0.2 * NS
VDD = 1.8
VDDA = 3.3
GATES = ("g1n", "g1p", "g2n", "g2p")
TURN_OFF = 0.3 * NS
TURN_ON = 1.8 * NS
SETTLE = 25 * NS

# a gate edge of EDGE crosses 15 % of vdda 0.07 ns from its centre
ONSET_SHIFT = 0.35 * EDGE
SLOW_LAG = 0.3 * NS
SLOW_RAMP = 1.0 * NS


class Sweep:
    """clk of one kind of sweep and the gates of a circuit that follows every clk level of at least threshold."""

    def __init__(self, kind, centre=2.45 * NS, threshold=1.95 * NS, count=None):
        self.edges, self.pulses = layout(kind, centre, count)
        self.end = self.edges[-1] + SETTLE
        self.threshold = threshold
        # on-fraction of each gate at each change: [centre, level, ramp]
        self.changes = {gate: [] for gate in GATES}
        self.turn_ons = {}
        self._follow()

    def _follow(self):
        on = None
        levels = list(zip(self.edges, self.edges[1:] + [self.end]))
        for position, (start, end) in enumerate(levels):
            # pd's release takes two rising edges, so the first phase is phase 1 at the second
            if position < 2:
                continue
            wanted = 1 if position % 2 == 0 else 2
            if wanted == on or end - start < self.threshold:
                continue
            if on is not None:
                for gate in (f"g{on}n", f"g{on}p"):
                    self.changes[gate].append([start + TURN_OFF, 0.0, EDGE])
            for gate in (f"g{wanted}n", f"g{wanted}p"):
                change = [start + TURN_ON, 1.0, EDGE]
                self.changes[gate].append(change)
                self.turn_ons[(start, gate)] = change
            on = wanted

    def turn_on(self, level, number, gate):
        """The change that turns a gate on after the numbered pulse of a level."""
        start = [pulse for pulse in self.pulses if pulse[0] == level][number - 1][1]
        return self.turn_ons[(start, gate)]

    def columns(self):
        corners = list(np.array(self.edges) - EDGE / 2) + list(np.array(self.edges) + EDGE / 2)
        for changes in self.changes.values():
            corners += [centre + sign * ramp / 2 for centre, _, ramp in changes for sign in (-1, 1)]
        time = np.unique(np.concatenate((np.arange(0.0, self.end, 0.1 * NS), [self.end], corners)))
        time = time[(time >= 0) & (time <= self.end)]

        clock_points = [(0.0, 0.0)]
        level = 0.0
        for edge in self.edges:
            clock_points += [(edge - EDGE / 2, level), (edge + EDGE / 2, 1 - level)]
            level = 1 - level
        columns = {
            "time": time,
            "clk": VDD * interpolate(time, clock_points),
            "pd": VDD * interpolate(time, [(0.0, 1.0), (1 * NS - EDGE / 2, 1.0), (1 * NS + EDGE / 2, 0.0)]),
            "vdd": np.full(time.size, VDD),
            "vdda": np.full(time.size, VDDA),
        }
        for gate in GATES:
            points = [(0.0, 0.0)]
            level = 0.0
            for centre, new, ramp in sorted(self.changes[gate]):
                points += [(centre - ramp / 2, level), (centre + ramp / 2, new)]
                level = new
            on = interpolate(time, points)
            columns[gate] = VDDA * (on if gate.endswith("n") else 1 - on)
        return columns

    def write(self, waves, directory, drop=()):
        columns = {name: values for name, values in self.columns().items() if name not in drop}
        return waves.write(directory / "clock_pulses.txt", columns)


def slow(change):
    """A turn-on whose 50 % crossing lags the other phase's turn-off, but whose 15 % crossing leads it."""
    change[0] += TURN_OFF + SLOW_LAG - TURN_ON
    change[2] = SLOW_RAMP


def interpolate(time, points):
    times, levels = zip(*points)
    return np.interp(time, list(times) + [times[-1] + 1.0], list(levels) + [levels[-1]])


def layout(kind, centre, count=None):
    """clk edges of a sweep and its pulses as (level, start, width), with only the first count pulses."""
    edges = [5 * NS + n * 12.5 * NS for n in range(6)]
    if kind == 0:
        wanted = [("high", width) for width in clock_pulses.COARSE_WIDTHS]
        wanted += [("low", width) for width in clock_pulses.COARSE_WIDTHS]
    elif kind == 3:
        wanted = [("high", width) for width in clock_pulses.SHORT_WIDTHS]
    else:
        level = "high" if kind == 1 else "low"
        wanted = [(level, centre + offset * clock_pulses.FINE_STEP) for offset in clock_pulses.FINE_OFFSETS]
    wanted = wanted[:count]

    time = edges[-1] + SETTLE
    high = False
    pulses = []
    for level, width in wanted:
        if high == (level == "high"):
            edges.append(time)
            high = not high
            time += SETTLE
        edges += [time, time + width]
        pulses.append((level, time, width))
        time += width + SETTLE
    return edges, pulses


def test_clean_coarse_sweep(waves, tmp_path, measure):
    Sweep(0).write(waves, tmp_path)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 0, result.stderr
    figures = result.figures
    assert figures["overlaps"] == 0
    assert figures["overlap_max_ns"] == 0
    assert figures["runts"] == 0
    assert figures["nonoverlap_min_ns"] == pytest.approx(1.5 - 2 * ONSET_SHIFT / NS, abs=1e-4)
    # phase 1 is on for 0.5 ns after the 2 ns pulse, longer by the onset rule at both ends
    assert figures["shortest_on_ns"] == pytest.approx(0.5 + 2 * ONSET_SHIFT / NS, abs=1e-4)
    for level in ("high", "low"):
        for number, width in enumerate(clock_pulses.COARSE_WIDTHS, start=1):
            assert figures[f"{level}_{number:02d}_width_ns"] == pytest.approx(width / NS, abs=1e-5)
            assert figures[f"{level}_{number:02d}_on"] == (width >= 1.95 * NS)
            assert figures[f"{level}_{number:02d}_overlap_ns"] == 0


def test_short_sweep(waves, tmp_path, measure):
    Sweep(3).write(waves, tmp_path)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["overlaps"] == 0
    for number, width in enumerate(clock_pulses.SHORT_WIDTHS, start=1):
        assert result.figures[f"high_{number:02d}_width_ns"] == pytest.approx(width / NS, abs=1e-5)
    assert "low_01_width_ns" not in result.figures


def test_overlap_by_onset_that_the_half_rule_misses(waves, tmp_path, measure):
    # phase 1 turns on so slowly that it leaves its off rail while phase 2 is still on
    sweep = Sweep(0)
    for gate in ("g1n", "g1p"):
        slow(sweep.turn_on("high", 12, gate))
    path = sweep.write(waves, tmp_path)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 0, result.stderr
    overlap = (0.35 * SLOW_RAMP - SLOW_LAG + ONSET_SHIFT) / NS
    assert result.figures["overlaps"] == 1
    assert result.figures["overlap_max_ns"] == pytest.approx(overlap, abs=1e-4)
    assert result.figures["high_12_overlap_ns"] == pytest.approx(overlap, abs=1e-4)
    assert result.figures["nonoverlap_min_ns"] == pytest.approx(-overlap, abs=1e-4)
    assert result.figures["high_11_overlap_ns"] == 0

    waveform = read(path)
    assert powerdown.least_gap(waveform, powerdown.phase_intervals(waveform)) == pytest.approx(SLOW_LAG, abs=1e-13)


def test_runt(waves, tmp_path, measure):
    sweep = Sweep(0)
    sweep.turn_on("high", 10, "g1n")[1] = 0.6
    sweep.write(waves, tmp_path)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["runts"] == 1
    assert result.figures["overlaps"] == 0


def test_dip_of_a_gate_that_is_on(waves, tmp_path, measure):
    sweep = Sweep(0)
    start = [pulse for pulse in sweep.pulses if pulse[0] == "low"][9][1]
    sweep.changes["g1n"] += [[start - 5 * NS, 0.6, EDGE], [start - 4 * NS, 1.0, EDGE]]
    sweep.write(waves, tmp_path)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["runts"] == 1
    assert result.figures["overlaps"] == 0


@pytest.mark.parametrize("kind, level", [(1, "high"), (2, "low")])
def test_fine_sweep_that_straddles(waves, tmp_path, measure, kind, level):
    Sweep(kind, threshold=2.4495 * NS).write(waves, tmp_path)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 0, result.stderr
    figures = result.figures
    assert figures[f"{level}_01_width_ns"] == pytest.approx(2.43, abs=1e-5)
    assert figures[f"{level}_41_width_ns"] == pytest.approx(2.47, abs=1e-5)
    assert [figures[f"{level}_{number:02d}_on"] for number in range(1, 42)] == [0] * 20 + [1] * 21
    assert figures["overlaps"] == 0


def test_fine_sweep_on_the_upper_edge_of_an_overlap(waves, tmp_path, measure):
    # phase 1 turns on after every pulse, but the phases overlap only after the shorter half
    sweep = Sweep(1, threshold=2.0 * NS)
    for number in range(1, 21):
        for gate in ("g1n", "g1p"):
            change = sweep.turn_on("high", number, gate)
            slow(change)
    sweep.write(waves, tmp_path)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 0, result.stderr
    figures = result.figures
    assert figures["overlaps"] == 20
    assert figures["high_20_overlap_ns"] > 0
    assert figures["high_21_overlap_ns"] == 0
    assert all(figures[f"high_{number:02d}_on"] == 1 for number in range(1, 42))


@pytest.mark.parametrize("threshold", [2.0 * NS, 3.0 * NS])
@pytest.mark.parametrize("kind", [1, 2])
def test_fine_sweep_that_does_not_straddle_fails(waves, tmp_path, measure, kind, threshold):
    Sweep(kind, threshold=threshold).write(waves, tmp_path)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 1
    assert result.stdout == ""
    assert "does not straddle" in result.stderr


def test_missing_gate_column_fails(waves, tmp_path, measure):
    Sweep(1, threshold=2.4495 * NS).write(waves, tmp_path, drop=("g2p",))

    result = measure("clock_pulses", tmp_path)

    assert result.code == 1
    assert result.stdout == ""
    assert "missing column g2p" in result.stderr


def test_garbled_line_fails(waves, tmp_path, measure):
    path = Sweep(1, threshold=2.4495 * NS).write(waves, tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")

    result = measure("clock_pulses", tmp_path)

    assert result.code == 1
    assert result.stdout == ""
    assert "line 501: non-numeric value" in result.stderr


@pytest.mark.parametrize("share", [0.5, 0.99])
def test_short_file_fails(waves, tmp_path, measure, share):
    path = Sweep(0).write(waves, tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * share)]) + "\n")

    result = measure("clock_pulses", tmp_path)

    assert result.code == 1
    assert result.stdout == ""


def test_missing_pulse_fails(waves, tmp_path, measure):
    Sweep(2, threshold=2.4495 * NS, count=40).write(waves, tmp_path)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 1
    assert result.stdout == ""
    assert "0 high and 40 low clk pulses" in result.stderr


def test_unsettled_start_fails(waves, tmp_path, measure):
    # g2n comes back to only 80 % of vdda after a pulse, so the next one starts from an unsettled phase 2
    sweep = Sweep(1, threshold=2.4495 * NS)
    _, start, width = sweep.pulses[24]
    sweep.turn_ons[(start + width, "g2n")][1] = 0.8
    sweep.write(waves, tmp_path)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 1
    assert result.stdout == ""
    assert "does not start from a settled state" in result.stderr


def test_unsettled_start_in_a_listed_sweep_is_counted(waves, tmp_path, measure):
    sweep = Sweep(3)
    _, start, width = sweep.pulses[5]
    sweep.turn_ons[(start + width, "g2n")][1] = 0.8
    sweep.write(waves, tmp_path)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 0, result.stderr
    assert result.figures["unsettled"] == 1


def test_pd_high_during_the_sweep_fails(waves, tmp_path, measure):
    sweep = Sweep(0)
    columns = sweep.columns()
    columns["pd"] = np.where(columns["time"] > 500 * NS, VDD, columns["pd"])
    waves.write(tmp_path / "clock_pulses.txt", columns)

    result = measure("clock_pulses", tmp_path)

    assert result.code == 1
    assert result.stdout == ""
    assert "pd is high" in result.stderr


def test_missing_file_fails(tmp_path, measure):
    result = measure("clock_pulses", tmp_path)

    assert result.code == 1
    assert result.stdout == ""
    assert "missing file" in result.stderr


def test_committed_stimulus_is_generated(tmp_path):
    spec = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "clock_pulses_stimulus.py")
    stimulus = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stimulus)
    stimulus.main(tmp_path / "stimulus.spice")

    assert (tmp_path / "stimulus.spice").read_text() == (ROOT / "benches" / "clock_pulses_stimulus.spice").read_text()


def test_recorded_windows():
    text = (ROOT / "tests" / "cases" / "clock_pulse_windows_before.toml").read_text()
    windows = tomllib.loads(text)

    assert text.startswith("# make clock-pulses on commit ")
    assert set(windows) == {"tt", "ff_cold"}
    for corner in windows.values():
        assert set(corner) == {"high", "low"}
        for entry in corner.values():
            if entry["overlap_max_ns"] > 0:
                assert entry["below_ns"] < entry["first_ns"] <= entry["last_ns"] < entry["above_ns"]
            else:
                assert "first_ns" not in entry
