import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = Path("benches/classic.toml")
OUT = Path("build/classic")
TABLE = Path("doc/classic.csv")
PICTURE = Path("doc/classic.png")

DESIGNS = {"phases": "clockphase", "classic": "classic"}
FIGURES = ("nonoverlap_min_ns", "nonoverlap_max_ns", "skew_max_ps")
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?)$")

# the measurement's own words for a gate that missed a handover or gave a runt
PULSE_RULE = re.compile(r"gate g[12][np]: (\d+ (rising|falling) crossings? in the clock (high|low) time|runt (high|low) level)")


class RunFailed(Exception):
    pass


def corners(config):
    return [
        {"name": corner["name"], "vdd": corner["vdd"], "vdda": corner["params"]["vdda"], "temp": corner["temp"]}
        for corner in config["corner"]
    ]


def duties(config, bench):
    found = []
    for row in config.get("spec", []):
        if row["figure"].split(".")[0] == bench:
            found += [duty for duty in row.get("at", {}).get("duty", []) if duty not in found]
    if not found:
        raise RunFailed(f"{CONFIG}: no row of bench {bench} sets duty")
    return found


def folder(out, bench, corner, duty):
    # signoff names a run folder after its point, every character outside [\w.+-] made _
    return out / "spec" / bench / re.sub(r"[^\w.+-]", "_", f"{corner} duty={duty}")


def read_run(path):
    """The figures of one run, or the reason that the circuit broke the pulse rule."""
    log = path / "post.log"
    if not log.is_file():
        raise RunFailed(f"{path}: no post.log, so the simulation or the deck failed; see run.log there")

    figures, other = {}, []
    for line in log.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line.strip()):
            figures[match[1]] = float(match[2])
        elif line.strip():
            other.append(line.strip())

    if figures:
        missing = [name for name in FIGURES if name not in figures]
        if missing or other or not all(math.isfinite(figures[name]) for name in FIGURES):
            raise RunFailed(f"{log}: garbled, or without {', '.join(missing) or 'a finite value'}")
        return figures, ""

    broken = [line for line in other if PULSE_RULE.search(line)]
    if len(broken) != 1 or len(other) != 1:
        raise RunFailed(f"{log}: no figure and no pulse-rule reason: {' '.join(other)[:200] or 'empty'}")
    return {}, PULSE_RULE.search(broken[0])[0]


def summarise(runs):
    """One corner's figures over its duties: least and largest non-overlap, largest skew."""
    broken = [reason for _, reason in runs if reason]
    if broken:
        return {}, f"no handover: {broken[0]}"
    figures = {
        "nonoverlap_min_ns": min(run["nonoverlap_min_ns"] for run, _ in runs),
        "nonoverlap_max_ns": max(run["nonoverlap_max_ns"] for run, _ in runs),
        "skew_max_ps": max(run["skew_max_ps"] for run, _ in runs),
    }
    return figures, "overlap" if figures["nonoverlap_min_ns"] < 0 else ""


def collect(config, out):
    table = []
    for corner in corners(config):
        for bench, design in DESIGNS.items():
            runs = [read_run(folder(out, bench, corner["name"], duty)) for duty in duties(config, bench)]
            figures, note = summarise(runs)
            table.append(corner | {"design": design, "figures": figures, "note": note})
    return table


def simulate(out, cores):
    command = ["signoff", "sim", str(CONFIG), *DESIGNS, "--schematic", "--samples", "0", "-j", str(cores), "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)

    # signoff empties the out folder first, so its output is kept there only afterwards
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)

    # a broken pulse rule also exits 1; an exit of 2 or no run folders means nothing was simulated
    if done.returncode not in (0, 1) or not (out / "spec").is_dir():
        raise RunFailed(f"signoff sim exited {done.returncode}; see {out / 'sim.log'}")


def write_table(table, path):
    with open(path, "w", newline="") as stream:
        stream.write("# benches/classic.py (make classic): schematic netlists without wire loads, 40 MHz at 45 % and 55 % duty\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["corner", "vdd_v", "vdda_v", "temp_c", "design", *FIGURES, "note"])
        for row in table:
            values = [f"{row['figures'][name]:.4g}" if row["figures"] else "" for name in FIGURES]
            writer.writerow([row["name"], row["vdd"], row["vdda"], row["temp"], row["design"], *values, row["note"]])


def draw(table, path):
    names = list(dict.fromkeys(row["name"] for row in table))
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    width = 0.38
    colours = {"clockphase": "#2b6ca3", "classic": "#c9733a"}
    labels = set()

    def label(text):
        if text in labels:
            return None
        labels.add(text)
        return text

    for offset, design in ((-width / 2, "clockphase"), (width / 2, "classic")):
        rows = {row["name"]: row for row in table if row["design"] == design}
        for position, name in enumerate(names):
            row, x = rows[name], position + offset
            if not row["figures"]:
                axes.text(x, 0.1, "no handover", ha="center", va="bottom", rotation=90, fontsize=7)
                continue
            least, largest = row["figures"]["nonoverlap_min_ns"], row["figures"]["nonoverlap_max_ns"]
            axes.bar(x, least, width * 0.92, color=colours[design], label=label(f"{design}, least"))
            axes.plot([x - width * 0.4, x + width * 0.4], [largest, largest], color="black", linewidth=1.2,
                      label=label("largest"))

    axes.axhline(0.0, color="black", linewidth=0.6)
    axes.axhline(1.0, color="grey", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xticks(range(len(names)), names, fontsize=8)
    axes.set_ylabel("non-overlap (ns)", fontsize=8)
    axes.tick_params(axis="y", labelsize=8)
    axes.set_title("Non-overlap at the switch gates on the schematic, 40 MHz", fontsize=9)

    handles, texts = axes.get_legend_handles_labels()
    order = sorted(range(len(texts)), key=lambda n: ["clockphase, least", "classic, least", "largest", "limit"].index(texts[n]))
    axes.legend([handles[n] for n in order], [texts[n] for n in order], fontsize=7, loc="upper left", frameon=False, ncol=4)

    values = [row["figures"][name] for row in table if row["figures"] for name in ("nonoverlap_min_ns", "nonoverlap_max_ns")]
    axes.set_ylim(min([0, *values]) * 1.25, max([1, *values]) * 1.25)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def show(table):
    print(f"{'corner':<12} {'design':<12} {'min ns':>8} {'max ns':>8} {'skew ps':>8}  note")
    for row in table:
        values = [f"{row['figures'][name]:8.3f}" if row["figures"] else f"{'':8}" for name in FIGURES]
        print(f"{row['name']:<12} {row['design']:<12} {' '.join(values)}  {row['note']}".rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(description="clockphase and the classic generator on the schematic, side by side")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--picture", type=Path, default=PICTURE)
    parser.add_argument("-j", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--no-sim", action="store_true", help="tabulate the runs already in --out")
    args = parser.parse_args(argv)

    try:
        config = tomllib.loads(CONFIG.read_text())
        if not args.no_sim:
            simulate(args.out, args.j)
        table = collect(config, args.out)
    except KeyError as error:
        print(f"classic: {CONFIG} has no {error} where a corner or row needs it", file=sys.stderr)
        return 1
    except (RunFailed, OSError, tomllib.TOMLDecodeError) as error:
        print(f"classic: {error}", file=sys.stderr)
        return 1

    write_table(table, args.table)
    draw(table, args.picture)
    show(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
