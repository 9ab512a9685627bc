import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import wiring  # noqa: E402
from measure.errors import MeasureError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="the schematic top with the extracted wiring of each net")
    parser.add_argument("extracted", type=Path, help="extracted netlist of the drawn top")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", type=Path, default=ROOT / "spice" / "clockphase.spice")
    parser.add_argument("--cell", default="clockphase", help="the top subcircuit")
    parser.add_argument("--leaves", type=Path, default=ROOT / "build" / "netlist",
                        help="folder of the leaf netlists, one CELL.spice each")
    arguments = parser.parse_args()

    capacitance = wiring.net_capacitance(arguments.extracted)
    text = wiring.wired(arguments.top, arguments.cell, arguments.leaves, capacitance)
    arguments.output.write_text(f"* {arguments.cell} with the wiring of {arguments.extracted} to vss\n" + text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"wired_schematic: {error}", file=sys.stderr)
        sys.exit(1)
