import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402
import numpy as np  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.flip import DELAY_LIMIT, STEP_MV  # noqa: E402

FIGURES = ("vflip_p1n_v", "vflip_p1p_v", "vflip_p2n_v", "vflip_p2p_v")
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
HEADER = re.compile(r"^\* run at (\w+), ([-0-9.]+) V, ([-0-9.]+) C\b")
ASSIGNMENT = re.compile(r"(\w+)=(\S+)")

LIMIT = 1.50
STRETCH = 1.35
BIN = 0.004
COLORS = ("tab:blue", "tab:red", "tab:green", "tab:purple")


class PlotError(Exception):
    pass


def read_figures(path):
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            # a bound or a failed measurement is not a flip supply
            raise PlotError(f"{path}:{number}: {line.strip()}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {name} is not a number ({text})") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} is {text}")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return [figures[name] for name in FIGURES]


def read_conditions(path):
    if not path.is_file():
        raise PlotError(f"missing file {path}")
    lines = path.read_text(errors="replace").splitlines()
    header = HEADER.match(lines[0]) if lines else None
    if not header:
        raise PlotError(f"{path}: first line does not give the process, supply and temperature")

    # the run's own parameters come after the deck's, and the last assignment wins
    parameters = {}
    for line in lines:
        if line.lower().startswith(".param"):
            parameters.update((name.lower(), value) for name, value in ASSIGNMENT.findall(line))
    try:
        vdda = float(parameters["vdda"])
    except (KeyError, ValueError):
        raise PlotError(f"{path}: no numeric .param vdda") from None
    process, vdd, temperature = header.groups()
    return process, float(vdd), float(temperature), vdda


def read_corner(folder, name):
    pattern = re.compile(rf"^{re.escape(name)}_sample_(\d+)$")
    runs = {}
    for path in folder.iterdir() if folder.is_dir() else ():
        match = pattern.match(path.name)
        if match and path.is_dir():
            runs[int(match.group(1))] = path
    if not runs:
        raise PlotError(f"no run folder {folder / (name + '_sample_*')}")
    samples = sorted(runs)
    if samples[0] != 1:
        raise PlotError(f"{folder}: the samples of {name} start at {samples[0]}, not 1")
    gaps = sorted(set(range(1, samples[-1] + 1)) - set(samples))
    if gaps:
        raise PlotError(f"{folder}: {name} lacks sample {gaps[0]}")
    if len(samples) < 2:
        raise PlotError(f"{folder}: {name} has one sample, so no spread")

    values = np.array([read_figures(runs[sample] / "post.log") for sample in samples])
    conditions = {read_conditions(runs[sample] / "run.sp") for sample in samples}
    if len(conditions) != 1:
        raise PlotError(f"{folder}: the samples of {name} ran at different conditions")
    return conditions.pop(), values


def on_step(values):
    # a figure that sits exactly on a supply step had no output edge one step lower, so it is only a bound
    steps = values * 1000 / STEP_MV
    return np.abs(steps - np.round(steps)) < 1e-6


def label(conditions):
    process, vdd, temperature, vdda = conditions
    return f"{process}, {temperature:g} °C, vdda {vdda:g} V"


def draw(corners, output):
    everything = np.concatenate([values.ravel() for _, values in corners])
    low = math.floor(min(everything.min(), STRETCH) / 0.05) * 0.05 - 0.05
    high = math.ceil(max(everything.max(), LIMIT) / 0.05) * 0.05 + 0.05
    bins = np.arange(low, high + BIN / 2, BIN)

    figure, axis = plt.subplots(figsize=(8.8, 3.2), layout="constrained")
    for (conditions, values), color in zip(corners, COLORS):
        samples = values.shape[0]
        flat = values.ravel()
        bound = on_step(flat)
        _, _, patches = axis.hist(
            [flat[~bound], flat[bound]], bins=bins, stacked=True, color=[color, color], alpha=0.55,
            label=[
                f"{label(conditions)}, 4 shifters x {samples} samples",
                f"{label(conditions)}, bound (no edge {STEP_MV} mV lower)",
            ],
        )
        for patch in patches[1]:
            patch.set_hatch("////")
            patch.set_edgecolor("white")
        worst = max(values.mean(axis=0) + 4 * values.std(axis=0, ddof=1))
        axis.axvline(
            worst, color=color, linestyle=":", linewidth=1.2, label=f"worst shifter mean + 4 sigma, {worst:.3f} V"
        )

    axis.axvline(LIMIT, color="black", linewidth=1.2, label=f"limit, {LIMIT:.2f} V")
    axis.axvline(STRETCH, color="black", linestyle="--", linewidth=1.0, label=f"stretch goal, {STRETCH:.2f} V")
    axis.set_xlim(low, high)
    axis.set_xlabel(f"core supply at which the shifter flips within {DELAY_LIMIT * 1e9:g} ns (V)")
    axis.set_ylabel("shifters")
    axis.grid(True, color="0.92", linewidth=0.6)
    axis.set_axisbelow(True)
    axis.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Flip supply of the four level shifters over mismatch samples.")
    parser.add_argument("folder", type=Path, help="the flip bench's folder of run folders")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("corners", nargs="+", help="run names before _sample_N, one a histogram")
    options = parser.parse_args(arguments)
    if len(options.corners) > len(COLORS):
        parser.error(f"at most {len(COLORS)} corners")

    try:
        corners = [read_corner(options.folder, name) for name in options.corners]
    except PlotError as error:
        print(f"flip: {error}", file=sys.stderr)
        return 1

    draw(corners, options.output)
    for name, (conditions, values) in zip(options.corners, corners):
        means = values.mean(axis=0)
        sigmas = values.std(axis=0, ddof=1)
        print(
            f"{name}: {values.shape[0]} samples, mean {means.min():.4f} to {means.max():.4f} V, "
            f"sigma {sigmas.min() * 1e3:.2f} to {sigmas.max() * 1e3:.2f} mV, "
            f"worst mean + 4 sigma {max(means + 4 * sigmas):.4f} V, "
            f"{np.count_nonzero(on_step(values))} of {values.size} on a {STEP_MV} mV step"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
