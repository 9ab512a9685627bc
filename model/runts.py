#!/usr/bin/env python3
import argparse
import csv
import io
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model, single_pulses  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "fs_cold")
LEVELS = tuple(single_pulses.PHASES)
FIELDS = (
    "corner", "kind", "pulses", "overlaps", "overlap_first_ns", "overlap_last_ns", "nonoverlap_min_ns",
    "runts", "shortest_on_ns",
)


def arguments():
    parser = argparse.ArgumentParser(description="Sweep single clk pulses through the clock-phase model.")
    parser.add_argument(
        "--parameters", default="build/model/spec/loop/{corner}/parameters.json",
        help="parameter file of each corner, with {corner} in its path",
    )
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--kinds", default=",".join(LEVELS), help="high, low or both")
    parser.add_argument("--model", default=str(ROOT / "model"), help="folder of the model's sources")
    parser.add_argument("--first-ps", type=float, default=100.0)
    parser.add_argument("--last-ps", type=float, default=25000.0, help="a whole period at 40 MHz")
    parser.add_argument("--step-ps", type=float, default=10.0)
    parser.add_argument("--settle-ps", type=float, default=20000.0, help="settled level around each pulse")
    parser.add_argument("--work", default="build/model/runts")
    parser.add_argument("--csv", default="doc/model_runts.csv")
    return parser.parse_args()


def row(corner, level, result):
    window = result.window()
    return {
        "corner": corner,
        "kind": level,
        "pulses": len(result.pulses),
        "overlaps": len(result.overlapping),
        "overlap_first_ns": f"{window[0] * 1e9:.3f}" if window else "",
        "overlap_last_ns": f"{window[1] * 1e9:.3f}" if window else "",
        "nonoverlap_min_ns": f"{result.nonoverlap_min * 1e9:.3f}",
        "runts": result.runts,
        "shortest_on_ns": f"{result.shortest_on * 1e9:.3f}",
    }


def main():
    options = arguments()
    corners = [corner for corner in options.corners.split(",") if corner]
    levels = [level for level in options.kinds.split(",") if level]
    unknown = sorted(set(corners) - set(CORNERS)) + sorted(set(levels) - set(LEVELS))
    if unknown or not corners or not levels:
        print(f"runts: unknown corner or kind {', '.join(unknown) or '(none given)'}", file=sys.stderr)
        return 2
    if "{corner}" not in options.parameters:
        print("runts: --parameters needs {corner} in its path", file=sys.stderr)
        return 2

    rows = []
    try:
        loaded = {}
        for corner in corners:
            path = options.parameters.format(corner=corner)
            name, parameters = model.load_corner(path, options.model)
            if name != corner:
                raise MeasureError(f"{path}: holds corner {name}, not {corner}")
            loaded[corner] = parameters

        # one run a corner and kind, every pulse in sequence
        for corner in corners:
            bench = model.Bench(loaded[corner], Path(options.work) / corner, top="pulse_test", model=options.model)
            for level in levels:
                sweep = bench.pulses(level, options.first_ps, options.last_ps, options.step_ps, options.settle_ps)
                rows.append(row(corner, level, single_pulses.analyse(sweep, loaded[corner]["vdda"])))
    except MeasureError as error:
        print(f"runts: {error}", file=sys.stderr)
        return 1

    table = io.StringIO()
    pattern = options.parameters.replace("{corner}", "{" + ",".join(corners) + "}")
    table.write(f"# made by model/runts.py from {pattern}, single pulses from {options.first_ps / 1e3:g} to "
                f"{options.last_ps / 1e3:g} ns in {options.step_ps:g} ps steps, each {options.settle_ps / 1e3:g} ns "
                f"from a settled level\n")
    writer = csv.DictWriter(table, FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    Path(options.csv).parent.mkdir(parents=True, exist_ok=True)
    Path(options.csv).write_text(table.getvalue(), encoding="ascii")

    for entry in rows:
        window = (f"overlap from {entry['overlap_first_ns']} to {entry['overlap_last_ns']} ns"
                  if entry["overlaps"] else "no overlap")
        print(f"{entry['corner']} {entry['kind']}: {entry['pulses']} pulses, {window}, least non-overlap "
              f"{entry['nonoverlap_min_ns']} ns, {entry['runts']} runts, shortest on {entry['shortest_on_ns']} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
