import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import anchored, sampling  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.waveform import read  # noqa: E402

# the sign-off configuration judges the dc deck after two whole periods, so the plot does too
SKIP = 2
COLORS = ("tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple")


def draw(lines, output):
    figure, axes = plt.subplots(1, 2, figsize=(8.6, 3.2), layout="constrained")
    for (label, line), color in zip(lines, COLORS):
        axes[0].plot(line.sources, line.errors * 1e3, "o-", color=color, markersize=3, linewidth=1.2,
                     label=label)
        axes[1].plot(line.sources, line.residuals * 1e3, "o-", color=color, markersize=3, linewidth=1.2,
                     label=label)

    axes[0].set_ylabel("held value less vin (mV)")
    axes[1].set_ylabel("residual from a line (mV)")
    for axis in axes:
        axis.axhline(0, color="0.6", linewidth=0.8)
        axis.set_xlabel("vin (V)")
        axis.grid(True, color="0.92", linewidth=0.6)
    axes[0].legend(fontsize=8, frameon=False)
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Held sample against the DC input level of sampling_dc runs.")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("runs", type=Path, nargs="+", help="run folders that hold sampling_dc.txt, one a corner")
    options = parser.parse_args(arguments)

    lines = []
    try:
        for run in options.runs:
            waveform = read(run / "sampling_dc.txt", anchored.COLUMNS + sampling.DC_COLUMNS)
            lines.append((run.name, sampling.levels(waveform, SKIP)))
    except MeasureError as error:
        print(f"held_error: {error}", file=sys.stderr)
        return 1

    draw(lines, options.output)
    for label, line in lines:
        print(f"{options.output}: {label}: residual {line.residual_max * 1e3:.2f} mV, "
              f"error {line.error_low * 1e3:.1f} mV at 0 V and {line.error_high * 1e3:.1f} mV at vdda")
    return 0


if __name__ == "__main__":
    sys.exit(main())
