#!/usr/bin/env python3
import argparse
import csv
import io
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402
from measure.model import Bench, ModelFailure, budget, highest_frequency, load_corner  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "fs_cold")
DUTIES = (0.40, 0.45, 0.50, 0.55, 0.60)
# coarse below 40 MHz, 2 MHz steps above, where the corners stop working
FREQUENCIES = np.concatenate(([1e6, 2e6, 5e6, 10e6, 15e6, 20e6, 25e6, 30e6, 35e6], np.arange(40e6, 100.1e6, 2e6)))
PNG_LIMIT = 80_000
FIELDS = (
    "corner", "frequency_hz", "duty", "status", "handovers", "high_min_ps", "high_max_ps",
    "low_min_ps", "low_max_ps", "nonoverlap_min_ps", "reason",
)


def arguments():
    parser = argparse.ArgumentParser(description="Sweep the clock-phase model over clock frequency and duty.")
    parser.add_argument(
        "--parameters", default="build/model/spec/loop/{corner}/parameters.json",
        help="parameter file of each corner, with {corner} in its path",
    )
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--cycles", type=int, default=20, help="clock periods a point after the phases start")
    parser.add_argument("--work", default="build/model/sweep")
    parser.add_argument("--csv", default="doc/model_sweep.csv")
    parser.add_argument("--png", default="doc/model_sweep.png")
    return parser.parse_args()


def sweep_corner(corner, parameters, work, cycles):
    bench = Bench(parameters, Path(work) / corner)
    rows = []
    for frequency in FREQUENCIES:
        for duty in DUTIES:
            try:
                _, summary = bench.run(float(frequency), duty, cycles, dump=False)
            except ModelFailure as failure:
                summary = failure.summary
            rows.append({
                "corner": corner,
                "frequency_hz": f"{frequency:.6g}",
                "duty": f"{duty:.2f}",
                "status": "PASS" if summary.passed else "FAIL",
                "handovers": summary.handovers,
                "high_min_ps": f"{summary.high_min_ps:.3f}",
                "high_max_ps": f"{summary.high_max_ps:.3f}",
                "low_min_ps": f"{summary.low_min_ps:.3f}",
                "low_max_ps": f"{summary.low_max_ps:.3f}",
                "nonoverlap_min_ps": f"{summary.nonoverlap_min_ps:.3f}",
                "reason": summary.reason,
            })
    return rows


def curve(rows, corner, duty):
    chosen = [row for row in rows if row["corner"] == corner and row["duty"] == f"{duty:.2f}"]
    frequency = np.array([float(row["frequency_hz"]) for row in chosen])
    least = np.array([float(row["nonoverlap_min_ps"]) if row["status"] == "PASS" else np.nan for row in chosen])
    failed = [float(row["frequency_hz"]) for row in chosen if row["status"] == "FAIL"]
    return frequency, least, (failed[0] if failed else None)


def last_passing(frequency, values, stop):
    passing = np.flatnonzero(np.isfinite(values) & (frequency < stop))
    return values[passing[-1]] if passing.size else 0.0


def figure(rows, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    highest = 0.0
    for index, corner in enumerate(corners):
        color = f"C{index}"
        frequency, middle, stop = curve(rows, corner, 0.50)
        label = corner if stop is None else f"{corner}, fails from {stop / 1e6:.0f} MHz"
        axes.plot(frequency / 1e6, middle / 1e3, color=color, label=label)

        # the 45 and 55 % duty curves, their spread and where each fails
        spread = [middle / 1e3]
        for duty in (0.45, 0.55):
            _, values, duty_stop = curve(rows, corner, duty)
            spread.append(values / 1e3)
            axes.plot(frequency / 1e6, values / 1e3, color=color, linestyle=":", linewidth=0.8)
            if duty_stop is not None:
                axes.plot(duty_stop / 1e6, last_passing(frequency, values, duty_stop) / 1e3, marker="o",
                          color=color, markerfacecolor="none", markersize=6)
        spread = np.vstack(spread)
        axes.fill_between(frequency / 1e6, np.min(spread, axis=0), np.max(spread, axis=0),
                          where=np.isfinite(spread).all(axis=0), color=color, alpha=0.25, linewidth=0)
        if stop is not None:
            axes.plot(stop / 1e6, last_passing(frequency, middle, stop) / 1e3, marker="x", color=color,
                      markersize=8, markeredgewidth=2)
        highest = max(highest, float(np.nanmax(spread, initial=0.0)))

    axes.set_xscale("log")
    axes.set_xlabel("clock frequency (MHz)")
    axes.set_ylabel("least non-overlap (ns)")
    axes.set_ylim(0.0, 1.4 * highest if highest > 0 else 1.0)
    axes.set_title("50 % duty solid, 45 and 55 % dotted, first failure x at 50 % and o at 45 and 55 %",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper center", ncol=2)
    fig.tight_layout()

    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    plt.close(fig)
    return buffer.getvalue()


def main():
    options = arguments()
    corners = [corner for corner in options.corners.split(",") if corner]
    unknown = sorted(set(corners) - set(CORNERS))
    if unknown or not corners:
        print(f"sweep: unknown corner {', '.join(unknown) or '(none given)'}", file=sys.stderr)
        return 2
    if "{corner}" not in options.parameters:
        print("sweep: --parameters needs {corner} in its path", file=sys.stderr)
        return 2

    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("sweep: matplotlib is not installed, so no figure can be drawn", file=sys.stderr)
        return 1

    try:
        loaded = {}
        for corner in corners:
            name, parameters = load_corner(options.parameters.format(corner=corner))
            if name != corner:
                raise MeasureError(f"{options.parameters.format(corner=corner)}: holds corner {name}, not {corner}")
            loaded[corner] = parameters

        rows = []
        for corner in corners:
            rows += sweep_corner(corner, loaded[corner], options.work, options.cycles)
    except MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    picture = figure(rows, corners)
    if len(picture) > PNG_LIMIT:
        print(f"sweep: the figure takes {len(picture)} bytes, more than {PNG_LIMIT}", file=sys.stderr)
        return 1

    table = io.StringIO()
    pattern = options.parameters.replace("{corner}", "{" + ",".join(corners) + "}")
    table.write(f"# made by model/sweep.py from {pattern}, {options.cycles} cycles a point\n")
    writer = csv.DictWriter(table, FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)

    for path in (options.csv, options.png):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(options.csv).write_text(table.getvalue(), encoding="ascii")
    Path(options.png).write_bytes(picture)

    for corner in corners:
        _, _, stop = curve(rows, corner, 0.50)
        least = min((float(row["nonoverlap_min_ps"]) for row in rows
                     if row["corner"] == corner and row["status"] == "PASS"), default=float("nan"))
        where = f"fails from {stop / 1e6:.0f} MHz" if stop is not None else "works to 100 MHz"
        print(f"{corner}: least non-overlap {least:.1f} ps over the passing points, {where} at 50 % duty")

    # the loop as sums of the model's delays, for reading where the time goes
    for corner in corners:
        halves = budget(loaded[corner])
        parts = ", ".join(
            f"{name} half {half.loop_ps / 1e3:.2f} ns (turn-off {half.turn_off_ps / 1e3:.2f}, "
            f"handover {half.handover_ps / 1e3:.2f}, release {half.release_ps / 1e3:.2f})"
            for name, half in halves.items()
        )
        uneven = min(highest_frequency(halves, 0.45), highest_frequency(halves, 0.55))
        print(f"{corner}: loop {parts}, about {highest_frequency(halves, 0.50) / 1e6:.0f} MHz at 50 % "
              f"and {uneven / 1e6:.0f} MHz at 45 and 55 % duty")
    return 0


if __name__ == "__main__":
    sys.exit(main())
