import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "noise.sp"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SAMPLING_F = 1e-12
VDDA = 3.3
SWITCHES = {"both": 1, "pmos": 0}
FIGURES = ("vsamp_v", "mim_f", "node_f", "noise_power_v2", "source_power_v2")
CAPACITANCE_TOLERANCE = 1e-3
BIAS_TOLERANCE = 1e-3

# temperature, switch and vin as a share of vdda: mid-scale at every temperature, then the rails
RUNS = [(celsius, switch, 0.5) for celsius in (-40, 27, 85) for switch in SWITCHES]
RUNS += [(27, "both", 0.0), (27, "both", 1.0)]
FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")

# tt devices with typical passives, included as a sign-off run includes them, without mismatch
CORNER_FILES = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)


class NoiseError(Exception):
    pass


def kt_over_c(celsius, farads):
    return math.sqrt(BOLTZMANN * (celsius + KELVIN) / farads)


def run_name(celsius, switch, share):
    return f"tt_{celsius}C_{switch}_{share * VDDA:.2f}V"


def compose(celsius, switch, share, kit):
    deck = DECK.read_text().replace("$ROOT", str(ROOT))
    title, _, body = deck.partition("\n")
    if not body.rstrip().endswith(".end"):
        raise NoiseError(f"{DECK}: the deck does not end with .end")
    lines = [title, f"* run at tt, {celsius} C, res typical, cap typical, {switch} conducting, vin {share * VDDA:.2f} V"]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1"]
    lines += [".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in CORNER_FILES]
    lines += [f".temp {celsius}"]
    body = body.rstrip()[: -len(".end")]
    tail = [f".param vdda={VDDA} nmos={SWITCHES[switch]} share={share}", ".end"]
    return "\n".join(lines) + "\n" + body + "\n".join(tail) + "\n"


def read_figures(path, share):
    if not path.is_file():
        raise NoiseError(f"missing file {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{path}: {match.group(1)} is not a number ({match.group(2)})") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)}")
    for name in ("vsamp_v", "mim_f", "node_f", "source_power_v2"):
        if not math.isfinite(figures[name]):
            raise NoiseError(f"{path}: {name} is {figures[name]}")
    if abs(figures["vsamp_v"] - share * VDDA) > BIAS_TOLERANCE:
        raise NoiseError(f"{path}: vsamp sits at {figures['vsamp_v']:.6g} V, not at vin, {share * VDDA:.6g} V")
    if abs(figures["node_f"] / figures["mim_f"] - 1) > CAPACITANCE_TOLERANCE:
        raise NoiseError(
            f"{path}: vsamp holds {figures['node_f']:.6g} F at 1 PHz but the mim is {figures['mim_f']:.6g} F, "
            "so kT/C of the mim is not the reference"
        )
    return figures


def simulate(folder, celsius, switch, share, kit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(celsius, switch, share, kit))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT
        )
    if done.returncode != 0:
        raise NoiseError(f"ngspice exited with {done.returncode} in {folder}, see run.log")
    text = (folder / "run.log").read_text(errors="replace")
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise NoiseError(f"{folder / 'run.log'}: {line.strip()}")
    return read_figures(folder / "run.log", share)


def summarise(celsius, switch, share, figures):
    power = figures["noise_power_v2"]
    reference = kt_over_c(celsius, figures["mim_f"])
    rms = math.sqrt(power) if math.isfinite(power) and power >= 0 else float("nan")
    return {
        "run": run_name(celsius, switch, share),
        "ktc_1pf_uv": kt_over_c(celsius, SAMPLING_F) * 1e6,
        "mim_pf": figures["mim_f"] * 1e12,
        "ktc_mim_uv": reference * 1e6,
        "noise_power_v2": power,
        "source_power_v2": figures["source_power_v2"],
        "noise_rms_uv": rms * 1e6,
        "ratio": rms / reference,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Integrated .noise at vsamp against kT/C, at tt.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "noise", help="folder for the run folders")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("noise: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    missing = [name for name in CORNER_FILES if not (kit / name).is_file()]
    if missing:
        print(f"noise: missing kit file {kit / missing[0]}", file=sys.stderr)
        return 1
    netlist = ROOT / "build" / "netlist" / "transmission_gate.spice"
    if not netlist.is_file():
        print(f"noise: missing file {netlist} (make netlist)", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(simulate, options.out / run_name(*run), *run, kit) for run in RUNS]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except NoiseError as error:
                outcomes.append(error)
    failed = [outcome for outcome in outcomes if isinstance(outcome, NoiseError)]
    if failed:
        print(f"noise: {failed[0]}", file=sys.stderr)
        return 1

    for run, figures in zip(RUNS, outcomes):
        row = summarise(*run, figures)
        if math.isnan(row["noise_power_v2"]):
            rms = "no rms, as the integral is not a number"
        elif math.isnan(row["noise_rms_uv"]):
            rms = "no rms, as the integral is negative"
        else:
            rms = f"rms {row['noise_rms_uv']:.2f} uV, {row['ratio']:.3f} of kT/C"
        print(
            f"{row['run']}: kT/C {row['ktc_1pf_uv']:.2f} uV at 1 pF, {row['ktc_mim_uv']:.2f} uV at the "
            f"{row['mim_pf']:.5f} pF mim; .noise {row['noise_power_v2']:.4e} V2 "
            f"(50 ohm source {row['source_power_v2']:.4e} V2), {rms}"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
