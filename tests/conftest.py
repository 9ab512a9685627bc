import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.command import main  # noqa: E402

FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9]+(?:\.[0-9]+)?)$")


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([np.broadcast_to(columns[name], np.shape(columns["time"])) for name in names])
    header = " " + " ".join(f"{name:<14}" for name in names)
    np.savetxt(path, data, fmt="%14.7e", header=header, comments="")
    return path


def grid(end, step, corners=()):
    # every corner of the waveforms is a sample, so interpolation is exact
    points = np.concatenate((np.arange(0.0, end, step), [end], np.asarray(corners, dtype=float)))
    points = points[(points >= 0) & (points <= end)]
    return np.unique(points)


def logic(time, initial, centers, rise):
    points_time = [0.0]
    points_level = [float(initial)]
    level = float(initial)
    for center in sorted(centers):
        points_time += [center - rise / 2, center + rise / 2]
        points_level += [level, 1.0 - level]
        level = 1.0 - level
    points_time.append(max(float(time[-1]), points_time[-1]) + 1.0)
    points_level.append(level)
    return np.interp(time, points_time, points_level)


def corners_of(centers, rise):
    centers = np.asarray(list(centers), dtype=float)
    return np.concatenate((centers - rise / 2, centers + rise / 2))


class ClockPhases:
    INITIAL = {"g1n": 0, "g1p": 1, "g2n": 1, "g2p": 0}

    def __init__(self, periods=6, period=25e-9, first_rise=5e-9, vdd=1.8, vdda=3.3, rise=0.2e-9, step=20e-12):
        self.periods = periods
        self.period = period
        self.first_rise = first_rise
        self.vdd = vdd
        self.vdda = vdda
        self.rise = rise
        self.step = step
        self.high_fraction = 0.5
        self.rise_delays = {"g1n": 1.5e-9, "g1p": 1.5e-9, "g2n": 0.3e-9, "g2p": 0.3e-9}
        self.fall_delays = {"g1n": 0.3e-9, "g1p": 0.3e-9, "g2n": 1.5e-9, "g2p": 1.5e-9}
        self.changes = {}

    @property
    def end(self):
        return self.first_rise + (self.periods + 0.3) * self.period

    def clock_rises(self):
        return [self.first_rise + k * self.period for k in range(self.periods + 1)]

    def clock_falls(self):
        return [rise + self.high_fraction * self.period for rise in self.clock_rises()[:-1]]

    def delay(self, period, edge, gate):
        default = self.rise_delays if edge == "rise" else self.fall_delays
        return self.changes.get((period, edge, gate), default[gate])

    def gate_edges(self, gate):
        edges = [rise + self.delay(k, "rise", gate) for k, rise in enumerate(self.clock_rises())]
        edges += [fall + self.delay(k, "fall", gate) for k, fall in enumerate(self.clock_falls())]
        return sorted(edges)

    def columns(self):
        clock_edges = sorted(self.clock_rises() + self.clock_falls())
        corners = list(corners_of(clock_edges, self.rise))
        for gate in self.INITIAL:
            corners += list(corners_of(self.gate_edges(gate), self.rise))
        time = grid(self.end, self.step, corners)
        columns = {
            "time": time,
            "clk": self.vdd * logic(time, 0, clock_edges, self.rise),
            "vdd": np.full(time.size, self.vdd),
            "vdda": np.full(time.size, self.vdda),
        }
        for gate, initial in self.INITIAL.items():
            columns[gate] = self.vdda * logic(time, initial, self.gate_edges(gate), self.rise)
        return columns


@dataclass
class Result:
    code: int
    stdout: str
    stderr: str

    @property
    def figures(self):
        values = {}
        for line in self.stdout.splitlines():
            match = FIGURE.match(line)
            assert match, f"not a figure line: {line!r}"
            values[match.group(1)] = float(match.group(2))
        return values


@pytest.fixture
def measure(capsys):

    def run(bench, directory, *options):
        code = main([bench, "--dir", str(directory), *options])
        captured = capsys.readouterr()
        return Result(code, captured.out, captured.err)

    return run


@pytest.fixture
def command():

    def run(bench, directory=None, *options, environment=None):
        arguments = [sys.executable, "-m", "measure", bench, *options]
        if directory is not None:
            arguments[4:4] = ["--dir", str(directory)]
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        env.update(environment or {})
        done = subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
        return Result(done.returncode, done.stdout, done.stderr)

    return run


@pytest.fixture
def waves():

    return SimpleNamespace(
        write=write_wrdata, grid=grid, logic=logic, corners=corners_of, ClockPhases=ClockPhases
    )
