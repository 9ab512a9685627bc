import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import anchored, loop, model, races, wiring  # noqa: E402
from measure.crossings import crossings  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.waveform import read  # noqa: E402

FREQUENCY = 40e6
DUTIES = (0.45, 0.55)
MODEL_CYCLES = 8
# the whole-circuit deck releases pd before its first rising edge, the model's testbench one period later
CIRCUIT_SKIP = 2
MODEL_SKIP = 3
GENERATOR = "xgenerator"
# the generator's sensing inputs, which the block deck cuts from the down-shifters that drive them
SPLITS = {"d1": "sense1", "d2": "sense2"}
WIRES = ("clk", "pd", "d1", "d2", "drive1", "drive2")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return value


def write_cells(directory, netlist, schematic_generator):
    """The cut top and the generator alone, with the kind of generator and each deck's path to its nets.
    The generator is the drawn one unless it is taken from its schematic, with no wiring of its own."""
    top = ROOT / "spice" / "clockphase.spice"
    leaves = ROOT / "build" / "netlist"
    _, _, nets = wiring.subcircuit(leaves / "phase_generator.spice", "phase_generator")
    kind = loop.kind_of(nets)
    capacitance = wiring.net_capacitance(netlist)
    missing = [net for net in WIRES if net not in capacitance]
    if missing:
        raise MeasureError(f"{netlist}: no net {', '.join(missing)}")

    lines = [f".param wire_{net}={capacitance[net]:.6g}" for net in WIRES]
    cells = ["level_shifter", "down_shifter", "phase_generator"]
    lines += [(leaves / f"{cell}.spice").read_text() for cell in cells]
    if schematic_generator:
        drawn = directory / "drawn.spice"
        drawn.write_text(wiring.replaced_instance(netlist, "clockphase", GENERATOR, top))
        ports = "clk pd d1 d2 drive1 drive2 vdd vss"
        alone = f".subckt phase_generator__xgenerator {ports}\nxgenerator {ports} phase_generator\n.ends\n"
        paths = ("xdut.xgenerator.", "xgenerator.xgenerator.")
    else:
        drawn = Path(netlist)
        alone = wiring.extracted_instance(netlist, "clockphase", GENERATOR, leaves / "phase_generator.spice", top)
        paths = ("xdut.xgenerator_", "xgenerator.")
    lines += [wiring.cut(drawn, "clockphase", SPLITS), alone]
    path = directory / "cells_cut.spice"
    path.write_text("\n".join(lines) + "\n")
    return kind, path, paths


def deck(template, directory, includes, parameters=(), probes=None):
    # ngspice keeps the last value of a parameter, so the corner's and the run's own come after the deck's
    text = (ROOT / "benches" / template).read_text().replace("$ROOT", str(ROOT))
    if probes is not None:
        kind, path = probes
        saves, lets = loop.probe_lines(kind, path)
        text = text.replace("$GENERATOR_SAVES", "\n".join(saves)).replace("$GENERATOR_PROBES", "\n".join(lets))
        text = text.replace("$GENERATOR_COLUMNS", " ".join(kind.columns))
    title, _, body = text.partition("\n")
    lines = body.splitlines()
    if ".control" not in lines:
        raise MeasureError(f"{template}: no .control section")
    header = Path(includes[0]).read_text().splitlines()
    settings = [line for line in header if line.startswith(".param ")] + list(parameters)
    at = lines.index(".control")
    lines[at:at] = settings
    path = directory / template
    path.write_text("\n".join([title, *(f".include {path}" for path in includes), *lines]) + "\n")
    return path


def simulate(path, output):
    log = path.with_suffix(".log")
    output.unlink(missing_ok=True)
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "Error" in text or not output.is_file():
        raise MeasureError(f"ngspice failed on {path} (exit {status}); see {log}")


def run_races(directory, header, cells, kind, path, high, low, name):
    schedule, turn = races.schedule(high, low)
    stimulus = directory / f"{name}.spice"
    stimulus.write_text(races.stimulus(schedule, turn))
    latch = deck("model_latch.sp", directory, [header, cells, stimulus], probes=(kind, path))
    renamed = latch.with_name(f"{name}.sp")
    renamed.write_text(latch.read_text().replace("races.txt", f"{name}.txt"))
    latch.unlink()
    simulate(renamed, directory / f"{name}.txt")
    waveform = read(directory / f"{name}.txt", ("clk", "vdd", "sense1", "sense2") + kind.columns)
    return races.outcomes(waveform, schedule, kind.name)


def block_delays(directory, header, netlist, schematic_generator):
    """Every delay of the model: the loop on the cut top, and the latches on the generator alone, whose
    thresholds a coarse pass of races finds and finer passes narrow."""
    kind, cells, (top_path, alone_path) = write_cells(directory, netlist, schematic_generator)
    blocks = deck("model_blocks.sp", directory, [header, cells], probes=(kind, top_path))
    simulate(blocks, directory / "blocks.txt")
    parameters = loop.delays(read(directory / "blocks.txt", loop.columns(kind)), kind)

    found = run_races(directory, header, cells, kind, alone_path, races.COARSE, races.COARSE, "races_0")
    for number, step in enumerate(races.STEPS, start=1):
        high, low = races.brackets(found, kind.name, step)
        found += run_races(directory, header, cells, kind, alone_path, high, low, f"races_{number}")
    parameters.update(races.race_delays(found, kind.name))
    return kind, parameters


def check_duty(waveform, duty):
    clock = crossings(waveform.time, waveform["clk"], 0.5 * waveform["vdd"])
    rises, falls = clock.rising(), clock.falling()
    period = float(rises[-1] - rises[-2])
    high = float(falls[falls > rises[-2]][0] - rises[-2])
    if abs(high / period - duty) > 0.01 or abs(period * FREQUENCY - 1) > 0.001:
        raise MeasureError(f"the circuit ran at duty {high / period:.3f} and period {period:.4g} s")


def main():
    parser = argparse.ArgumentParser(description="block delays, the model and the whole circuit")
    parser.add_argument("--model-only", action="store_true", help="skip the whole-circuit runs")
    parser.add_argument("--delays-only", action="store_true", help="measure the delays and run no model")
    parser.add_argument("--schematic-generator", action="store_true",
                        help="take the phase generator from its schematic, for one that is not drawn yet")
    arguments = parser.parse_args()

    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    (directory / ".spiceinit").write_text("set num_threads=1\n")

    # block delays from the extracted top
    kind, parameters = block_delays(directory, header, netlist, arguments.schematic_generator)
    parameters["vdd"] = float(environment("SIGNOFF_VDD"))
    parameters["vdda"] = float(environment("SIGNOFF_VDDA"))
    (directory / "parameters.json").write_text(
        json.dumps({"corner": environment("SIGNOFF_CORNER"), "parameters": parameters}, indent=1) + "\n")
    if arguments.delays_only:
        for name, value in parameters.items():
            if name.endswith("_ps"):
                print(f"{name} = {value:.6g}")
        return 0
    try:
        model.check_parameters(parameters)
    except MeasureError as error:
        raise MeasureError(f"the delays of the {kind.name} generator do not fit the model: {error}") from None

    # the model at the same points
    modelled = {}
    for duty in DUTIES:
        folder = directory / f"model_{duty}"
        folder.mkdir(exist_ok=True)
        waveform, _ = model.simulate(parameters, FREQUENCY, duty, MODEL_CYCLES, folder)
        for edge, value in loop.handovers(anchored.analyse(waveform, MODEL_SKIP)).items():
            modelled[f"{duty}_{edge}"] = value

    # the reset test with this corner's delays
    reset = model.reset_test(parameters, directory / "model_reset")

    figures = {
        "nonoverlap_min_ns": min(modelled.values()) * 1e9,
        "nonoverlap_max_ns": max(modelled.values()) * 1e9,
        "reset_releases": float(reset.releases),
    }

    # the whole extracted circuit
    if not arguments.model_only:
        measured = {}
        for duty in DUTIES:
            circuit = deck("model_circuit.sp", directory, [header, netlist], [f".param duty={duty}"])
            output = directory / f"circuit_{duty}.txt"
            circuit.write_text(circuit.read_text().replace("circuit.txt", output.name))
            simulate(circuit, output)
            waveform = read(output, anchored.COLUMNS)
            check_duty(waveform, duty)
            for edge, value in loop.handovers(anchored.analyse(waveform, CIRCUIT_SKIP)).items():
                measured[f"{duty}_{edge}"] = value
        figures["nonoverlap_error_ps"] = loop.largest_difference(modelled, measured) * 1e12
        figures["circuit_nonoverlap_min_ns"] = min(measured.values()) * 1e9

    for name, value in parameters.items():
        if name.endswith("_ps"):
            figures[name] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
