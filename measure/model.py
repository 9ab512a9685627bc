import json
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import single_pulses
from .anchored import COLUMNS
from .errors import MeasureError
from .waveform import read

MODEL = Path(__file__).resolve().parent.parent / "model"
SOURCES = {
    "testbench": ("clockphase.sv", "testbench.sv"),
    "reset_test": ("clockphase.sv", "testbench.sv", "reset_test.sv"),
    "pulse_test": ("clockphase.sv", "testbench.sv", "pulse_test.sv"),
}
PARAMETER = re.compile(r"^\s*parameter real (\w+) = ([-+0-9.eE]+),?\s*\\?$")

SUMMARY_FIELDS = (
    ("frequency_hz", float),
    ("duty", float),
    ("cycles", int),
    ("handovers", int),
    ("high_min_ps", float),
    ("high_max_ps", float),
    ("low_min_ps", float),
    ("low_max_ps", float),
    ("high_order_ps", float),
    ("low_order_ps", float),
)
SUMMARY = re.compile(
    r"^summary "
    + " ".join(rf"{name}=(\S+)" for name, _ in SUMMARY_FIELDS)
    + r" status=(PASS|FAIL)(?: reason=(.+))?$"
)
RESET = re.compile(r"^reset releases=(\d+) short_pulses=(\d+) status=(PASS|FAIL)(?: reason=(.+))?$")


class ModelFailure(MeasureError):
    """A model run that its own bench judged a failure."""

    def __init__(self, message, summary):
        super().__init__(message)
        self.summary = summary


@dataclass
class Summary:
    frequency_hz: float
    duty: float
    cycles: int
    handovers: int
    high_min_ps: float
    high_max_ps: float
    low_min_ps: float
    low_max_ps: float
    high_order_ps: float
    low_order_ps: float
    passed: bool
    reason: str

    @property
    def nonoverlap_min_ps(self):
        return float(np.fmin(self.high_min_ps, self.low_min_ps))

    @property
    def nonoverlap_max_ps(self):
        return float(np.fmax(self.high_max_ps, self.low_max_ps))


@dataclass
class Half:
    turn_off_ps: float
    handover_ps: float
    release_ps: float

    @property
    def loop_ps(self):
        return self.turn_off_ps + self.handover_ps + self.release_ps


@dataclass
class ResetSummary:
    releases: int
    short_pulses: int
    passed: bool
    reason: str


def defaults(folder=MODEL):
    path = Path(folder) / "clockphase.sv"
    if not path.is_file():
        raise MeasureError(f"missing model source {path}")
    lines = path.read_text(encoding="ascii").splitlines()
    if "`define CLOCKPHASE_PARAMETERS \\" not in lines:
        raise MeasureError(f"{path}: no parameter list found")

    # the macro runs on to its first line without a continuation
    found = {}
    for line in lines[lines.index("`define CLOCKPHASE_PARAMETERS \\") + 1:]:
        match = PARAMETER.match(line)
        if not match:
            raise MeasureError(f"{path}: unreadable parameter line {line!r}")
        found[match.group(1)] = float(match.group(2))
        if not line.endswith("\\"):
            break
    return found


def check_parameters(parameters, folder=MODEL):
    known = defaults(folder)
    if not isinstance(parameters, dict):
        raise MeasureError("model parameters must be a mapping of name to value")
    unknown = sorted(set(parameters) - set(known))
    if unknown:
        raise MeasureError(f"unknown model parameter {', '.join(unknown)}")
    missing = [name for name in known if name not in parameters]
    if missing:
        raise MeasureError(f"missing model parameter {', '.join(missing)}")

    checked = {}
    for name in known:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"model parameter {name} = {value!r} is not a finite number")
        checked[name] = float(value)
    return checked


def load_corner(path, folder=MODEL):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing parameter file {path}")
    # a kept copy names its run on comment lines ahead of the JSON
    lines = path.read_text(encoding="utf-8").splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    try:
        content = json.loads("\n".join(lines))
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(content, dict) or set(content) != {"corner", "parameters"}:
        raise MeasureError(f"{path}: expected exactly the keys corner and parameters")
    if not isinstance(content["corner"], str) or not content["corner"]:
        raise MeasureError(f"{path}: corner is not a name")
    try:
        parameters = check_parameters(content["parameters"], folder)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return content["corner"], parameters


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def _tail(text, lines=8):
    return "\n".join(text.strip().splitlines()[-lines:])


class Bench:
    """One bench compiled with one parameter set, run as often as needed."""

    def __init__(self, parameters, folder, top="testbench", model=MODEL):
        if top not in SOURCES:
            raise MeasureError(f"unknown model bench {top}")
        self.top = top
        self.parameters = check_parameters(parameters, model)
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.executable = self.folder / f"{top}.vvp"

        command = [_tool("iverilog"), "-g2012", "-s", top, "-o", str(self.executable)]
        command += [f"-P{top}.{name}={value!r}" for name, value in self.parameters.items()]
        command += [str(Path(model) / source) for source in SOURCES[top]]
        self.executable.unlink(missing_ok=True)
        done = subprocess.run(command, capture_output=True, text=True)

        # iverilog reports a bad -P value as an error yet exits 0
        output = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE) or not self.executable.is_file():
            raise MeasureError(f"iverilog failed on the {top} bench:\n{_tail(output)}")

    def _run(self, plusargs):
        done = subprocess.run(
            [_tool("vvp"), "-n", str(self.executable), *plusargs],
            cwd=self.folder, capture_output=True, text=True,
        )
        return done.returncode, done.stdout, done.stderr

    def run(self, frequency, duty, cycles, dump=True):
        if self.top != "testbench":
            raise MeasureError(f"the {self.top} bench takes no clock settings")
        if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"frequency {frequency!r} Hz is not a positive number")
        if not (isinstance(duty, (int, float)) and 0 < duty < 1):
            raise MeasureError(f"duty {duty!r} is not between 0 and 1")
        if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 2:
            raise MeasureError(f"cycles {cycles!r} is not a whole number of at least 2")

        path = self.folder / "model.txt"
        path.unlink(missing_ok=True)
        plusargs = [f"+frequency={float(frequency)!r}", f"+duty={float(duty)!r}", f"+cycles={cycles}"]
        if dump:
            plusargs.append(f"+dump={path}")
        code, stdout, stderr = self._run(plusargs)

        summary = parse_summary(stdout, code, stderr)
        if not summary.passed:
            raise ModelFailure(f"model fails at {frequency:.6g} Hz, duty {duty:.3g}: {summary.reason}", summary)
        if not dump:
            return None, summary

        waveform = read(path, COLUMNS)
        if not (np.diff(waveform.time) > 0).all():
            raise MeasureError(f"{path}: time does not strictly increase")
        return waveform, summary

    def pulses(self, level, first_ps, last_ps, step_ps, settle_ps):
        """Single clk pulses of one level from first_ps to last_ps wide, each from a settled level."""
        if self.top != "pulse_test":
            raise MeasureError(f"the {self.top} bench takes no pulses")
        path = self.folder / f"pulses_{level}.txt"
        path.unlink(missing_ok=True)
        plusargs = [f"+level={level}", f"+first_ps={float(first_ps)!r}", f"+last_ps={float(last_ps)!r}",
                    f"+step_ps={float(step_ps)!r}", f"+settle_ps={float(settle_ps)!r}", f"+dump={path}"]
        code, stdout, stderr = self._run(plusargs)
        lines = [line for line in stdout.splitlines() if line.startswith("pulses ")]
        if code != 0 or len(lines) != 1 or not path.is_file():
            raise MeasureError(f"model pulse test failed (exit {code}):\n{_tail(stdout + stderr)}")
        count = int(re.search(r"count=(\d+)", lines[0]).group(1))
        sweep = single_pulses.parse(path.read_text(encoding="ascii"), level, str(path))
        if len(sweep.pulses) != count:
            raise MeasureError(f"{path}: {len(sweep.pulses)} pulses, where the pulse test ran {count}")
        return sweep

    def reset_test(self):
        if self.top != "reset_test":
            raise MeasureError(f"the {self.top} bench is not the reset test")
        code, stdout, stderr = self._run([])
        return parse_reset(stdout, code, stderr)


def parse_summary(stdout, code=None, stderr=""):
    lines = [line for line in stdout.splitlines() if line.startswith("summary")]
    if len(lines) != 1:
        raise MeasureError(f"model testbench printed {len(lines)} summary lines, one expected:\n{_tail(stdout + stderr)}")
    match = SUMMARY.match(lines[0])
    if not match:
        raise MeasureError(f"garbled model summary: {lines[0]!r}")

    values = {}
    for (name, kind), text in zip(SUMMARY_FIELDS, match.groups()):
        try:
            values[name] = kind(text)
        except ValueError:
            raise MeasureError(f"garbled model summary: {name}={text}") from None
    status, reason = match.group(len(SUMMARY_FIELDS) + 1), match.group(len(SUMMARY_FIELDS) + 2)
    summary = Summary(**values, passed=status == "PASS", reason=reason or "")

    if summary.passed:
        if reason is not None:
            raise MeasureError(f"model summary passes with a reason: {lines[0]!r}")
        numbers = [getattr(summary, name) for name, kind in SUMMARY_FIELDS if kind is float]
        if summary.handovers < 1 or not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"model summary passes without a figure: {lines[0]!r}")
    elif not reason:
        raise MeasureError(f"model summary fails without a reason: {lines[0]!r}")
    if code is not None and (code == 0) != summary.passed:
        raise MeasureError(f"model testbench exit status {code} disagrees with its summary: {lines[0]!r}")
    return summary


def parse_reset(stdout, code=None, stderr=""):
    lines = [line for line in stdout.splitlines() if line.startswith("reset")]
    if len(lines) != 1:
        raise MeasureError(f"model reset test printed {len(lines)} summary lines, one expected:\n{_tail(stdout + stderr)}")
    match = RESET.match(lines[0])
    if not match:
        raise MeasureError(f"garbled reset test summary: {lines[0]!r}")
    releases, pulses, status, reason = match.groups()
    summary = ResetSummary(int(releases), int(pulses), status == "PASS", reason or "")
    if summary.passed == bool(reason):
        raise MeasureError(f"reset test summary and reason disagree: {lines[0]!r}")
    if code is not None and (code == 0) != summary.passed:
        raise MeasureError(f"model reset test exit status {code} disagrees with its summary: {lines[0]!r}")
    if not summary.passed:
        raise ModelFailure(f"model reset test fails: {summary.reason}", summary)
    return summary


def simulate(parameters, frequency, duty, cycles, folder):
    return Bench(parameters, folder).run(frequency, duty, cycles)


def reset_test(parameters, folder):
    return Bench(parameters, folder, top="reset_test").reset_test()


def budget(parameters):
    """Each half period's loop along the NMOS gates, which the down-shifters sense, as sums of delays."""
    delay = check_parameters(parameters)
    halves = {}
    for name, off, on in (("high", "phase2", "phase1"), ("low", "phase1", "phase2")):
        halves[name] = Half(
            turn_off_ps=delay[f"{off}_chain_off_ps"] + delay[f"{off}_shifter_n_rise_ps"] + delay[f"{off}_buffer_n_off_ps"],
            handover_ps=delay[f"{off}_sense_rise_ps"] + delay[f"{on}_latch_set_ps"] + delay[f"{on}_chain_on_ps"]
            + delay[f"{on}_shifter_n_fall_ps"] + delay[f"{on}_buffer_n_on_ps"],
            release_ps=delay[f"{on}_sense_fall_ps"] + delay[f"{on}_latch_release_ps"],
        )
    return halves


def highest_frequency(halves, duty):
    """The clock rate at which the on-going gate is seen high just as its half period ends."""
    if not 0 < duty < 1:
        raise MeasureError(f"duty {duty!r} is not between 0 and 1")
    return min(duty / halves["high"].loop_ps, (1 - duty) / halves["low"].loop_ps) * 1e12
