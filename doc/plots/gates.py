import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402
import numpy as np  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import anchored  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.waveform import read  # noqa: E402

# the sign-off configuration judges phases after two whole periods, so the plot does too
SKIP = 2
BEFORE = 1.0e-9
AFTER = 1.5e-9

STYLE = {
    "g1n": {"color": "tab:blue", "linestyle": "-"},
    "g1p": {"color": "tab:blue", "linestyle": "--"},
    "g2n": {"color": "tab:orange", "linestyle": "-"},
    "g2p": {"color": "tab:orange", "linestyle": "--"},
}


class PlotError(Exception):
    pass


def handovers(waveform):
    analysis = anchored.analyse(waveform, SKIP)
    period = analysis.periods[0]

    # phase 2 hands over to phase 1 in the high time, phase 1 to phase 2 in the low time
    found = []
    for edge, times, off, on, word in (
        (period.rise, period.high, ("g2n", "g2p"), ("g1n", "g1p"), "rising"),
        (period.fall, period.low, ("g1n", "g1p"), ("g2n", "g2p"), "falling"),
    ):
        last_off = max(times[gate] for gate in off)
        first_on = min(times[gate] for gate in on)
        found.append(
            {
                "word": word,
                "edge": edge,
                "crossings": dict(times),
                "last_off": last_off,
                "first_on": first_on,
                "nonoverlap": first_on - last_off,
                "keep": window(waveform, edge - BEFORE, max(times.values()) + AFTER),
            }
        )
    return found


def window(waveform, start, end):
    keep = (waveform.time >= start) & (waveform.time <= end)
    if np.count_nonzero(keep) < 10:
        raise PlotError(f"{waveform.path}: fewer than 10 samples from {start:.6g} s to {end:.6g} s")
    return keep


def draw(waveform, found, output):
    vdd = float(np.median(waveform["vdd"]))
    vdda = float(np.median(waveform["vdda"]))
    figure, axes = plt.subplots(1, 2, figsize=(8.6, 3.2), sharey=True, layout="constrained")

    for axis, handover in zip(axes, found):
        edge = handover["edge"]
        keep = handover["keep"]
        time = (waveform.time[keep] - edge) * 1e9

        # traces
        axis.plot(time, waveform["clk"][keep], color="0.55", linewidth=1.2, label="clk")
        for gate, style in STYLE.items():
            axis.plot(time, waveform[gate][keep], linewidth=1.4, label=gate, **style)

        # 50 % crossings
        axis.axhline(0.5 * vdda, color="0.8", linewidth=0.8, zorder=0)
        axis.plot([0.0], [0.5 * vdd], "o", color="0.55", markersize=4)
        for gate, at in handover["crossings"].items():
            axis.plot([(at - edge) * 1e9], [0.5 * vdda], "o", color=STYLE[gate]["color"], markersize=4)

        # non-overlap
        left = (handover["last_off"] - edge) * 1e9
        right = (handover["first_on"] - edge) * 1e9
        level = 0.5 * vdda + 0.12 * vdda
        axis.annotate(
            "", xy=(right, level), xytext=(left, level),
            arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 0.9, "shrinkA": 0, "shrinkB": 0},
        )
        axis.text(
            0.5 * (left + right), level + 0.04 * vdda, f"non-overlap {handover['nonoverlap'] * 1e9:.2f} ns",
            ha="center", va="bottom", fontsize=8,
        )
        for at in (left, right):
            axis.plot([at, at], [0.5 * vdda, level], color="black", linewidth=0.6, linestyle=":")

        axis.set_xlim(time[0], time[-1])
        axis.set_xlabel(f"time from the {handover['word']} clk edge (ns)")
        axis.grid(True, color="0.92", linewidth=0.6)

    axes[0].set_ylabel("voltage (V)")
    axes[0].set_ylim(-0.15 * vdda, 1.15 * vdda)
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="outside right center", fontsize=8, frameon=False)
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Switch gates around both clock edges of a phases run.")
    parser.add_argument("run", type=Path, help="run folder that holds phases.txt")
    parser.add_argument("output", type=Path, help="PNG to write")
    options = parser.parse_args(arguments)

    try:
        waveform = read(options.run / "phases.txt", anchored.COLUMNS)
        found = handovers(waveform)
    except (MeasureError, PlotError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1

    draw(waveform, found, options.output)
    edges = ", ".join(f"{handover['nonoverlap'] * 1e9:.3f} ns at the {handover['word']} edge" for handover in found)
    print(f"{options.output}: non-overlap {edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
