import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import clock_pulses, read  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

NS = 1e-9


def runs(folder):
    """(corner, result) of every run of the clock_pulses bench under a folder of signoff sim output."""
    found = []
    for path in sorted(folder.glob("**/spec/clock_pulses/*/clock_pulses.txt")):
        corner = path.parent.name.split("_kind_")[0].split("_centre_")[0]
        found.append((corner, clock_pulses.analyse(read(path, clock_pulses.COLUMNS))))
    if not found:
        raise MeasureError(f"no clock_pulses run under {folder}")
    return found


def window(pulses):
    """The overlap window of pulses of one level, with the clean widths on either side of it.

    Near an edge of the window the outcome can alternate from one width to the next, so the clean
    pulses between the first and the last overlapping width are counted.
    """
    pulses = sorted(pulses, key=lambda pulse: pulse.width)
    overlapping = [position for position, pulse in enumerate(pulses) if pulse.overlap > 0]
    entry = {"pulses": len(pulses), "overlap_max_ns": max(pulse.overlap for pulse in pulses) / NS}
    if not overlapping:
        return entry
    first, last = overlapping[0], overlapping[-1]
    if first == 0 or last == len(pulses) - 1:
        raise MeasureError("an overlap window reaches the end of the swept widths")
    entry |= {
        "below_ns": pulses[first - 1].width / NS,
        "first_ns": pulses[first].width / NS,
        "last_ns": pulses[last].width / NS,
        "above_ns": pulses[last + 1].width / NS,
        "clean_inside": sum(pulse.overlap == 0 for pulse in pulses[first:last + 1]),
    }
    return entry


def main():
    parser = argparse.ArgumentParser(description="overlap windows of the clock pulse runs, as TOML")
    parser.add_argument("folder", type=Path, help="output of make clock-pulses")
    parser.add_argument("--corner", action="append", help="only these corners (default: every corner run)")
    arguments = parser.parse_args()

    found = runs(arguments.folder)
    corners = arguments.corner or sorted({corner for corner, _ in found})
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    lines = [f"# make clock-pulses on commit {commit}, then python3 benches/clock_pulse_windows.py "
             f"{' '.join(sys.argv[1:])}"]
    for corner in corners:
        for level in clock_pulses.PHASES:
            pulses = [pulse for name, result in found if name == corner for pulse in result.pulses
                      if pulse.level == level]
            if not pulses:
                raise MeasureError(f"no {level} pulse at {corner}")
            lines.append("")
            lines.append(f"[{corner}.{level}]")
            for key, value in window(pulses).items():
                lines.append(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"clock_pulse_windows: {error}", file=sys.stderr)
        sys.exit(1)
