import re
from collections import defaultdict
from pathlib import Path

from .errors import MeasureError

DEVICE_PREFIX = "sky130_fd_pr__"
SUPPLIES = ("vdd", "vdda", "vss", "0")
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def _value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnu]?)", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing netlist {path}")
    joined = []
    for line in path.read_text(encoding="ascii", errors="replace").splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def net_capacitance(path):
    """Wiring capacitance on each net of an extracted netlist, a capacitor counted on both its nets."""
    totals = defaultdict(float)
    inside = False
    for number, line in enumerate(_lines(path), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("x"):
            # a net with devices but no wiring capacitor is still a net of the layout
            for word in words[1:]:
                if word.startswith(DEVICE_PREFIX) or "=" in word:
                    break
                totals[word] += 0.0
            continue
        if not keyword.startswith("c"):
            continue
        if len(words) != 4:
            raise MeasureError(f"{path}:{number}: capacitor line with {len(words)} fields")
        try:
            value = _value(words[3])
        except ValueError:
            raise MeasureError(f"{path}:{number}: capacitance {words[3]!r} is not a number") from None
        if not value >= 0:
            raise MeasureError(f"{path}:{number}: negative capacitance {words[3]}")
        for net in words[1:3]:
            totals[net] += value
    if not any(totals.values()):
        raise MeasureError(f"{path}: no wiring capacitor in any subcircuit")
    return dict(totals)


def subcircuit(path, name):
    """Ports, device lines and internal nets of one subcircuit of a schematic netlist."""
    ports = None
    ended = False
    devices = []
    for line in _lines(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            ended = True
            break
        if keyword.startswith("*"):
            continue
        if not keyword.startswith(("x", "m", "r", "c")):
            raise MeasureError(f"{path}: {name} holds a line that is not read: {line.strip()}")
        devices.append(line)
    if ports is None:
        raise MeasureError(f"{path}: no subcircuit {name}")
    if not ended:
        raise MeasureError(f"{path}: subcircuit {name} has no .ends")
    if not devices:
        raise MeasureError(f"{path}: subcircuit {name} has no device")

    nets = []
    for line in devices:
        words = line.split()
        for word in words[1:]:
            if word.startswith(DEVICE_PREFIX) or "=" in word:
                break
            if word not in ports and word not in SUPPLIES and word not in nets:
                nets.append(word)
    return ports, devices, nets


def annotated(path, cell, instance, capacitance):
    """A copy of a leaf subcircuit that carries the extracted wiring of one drawn instance."""
    ports, devices, nets = subcircuit(path, cell)
    ground = "vss" if "vss" in ports else "0"
    lines = [f".subckt {cell}__{instance} {' '.join(ports)}"]
    lines.extend(devices)
    missing = [net for net in nets if f"{instance}_{net}" not in capacitance]
    if missing:
        raise MeasureError(f"no extracted wiring for {instance}: {', '.join(missing)}")
    for net in nets:
        lines.append(f"cwire_{net} {net} {ground} {capacitance[f'{instance}_{net}']:.6g}")
    lines.append(f".ends {cell}__{instance}")
    return "\n".join(lines) + "\n"


def _nodes(words):
    # the last word without "=" names the model or subcircuit
    names = [index for index, word in enumerate(words) if "=" not in word]
    return words[1:names[-1]]


def leaf_instances(path, name):
    """Each instance of a project cell in a top subcircuit, with the cell it names."""
    _, devices, _ = subcircuit(path, name)
    found = {}
    for line in devices:
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower().startswith("x") and len(words) > 2 and not words[-1].startswith(DEVICE_PREFIX):
            found[words[0]] = words[-1]
    if not found:
        raise MeasureError(f"{path}: {name} has no leaf instance")
    return found


def leaf_copies(leaves, folder, capacitance):
    """Annotated copies of leaf instances, each cell read from folder/CELL.spice."""
    return [annotated(Path(folder) / f"{cell}.spice", cell, instance, capacitance)
            for instance, cell in leaves.items()]


def wired(path, name, folder, capacitance):
    """A top subcircuit with its own nets' wiring, its leaf instances naming their annotated copies."""
    ports, devices, _ = subcircuit(path, name)
    leaves = leaf_instances(path, name)
    ground = "vss" if "vss" in ports else "0"
    lines = [f".subckt {name} {' '.join(ports)}"]
    nets = []
    for line in devices:
        words = line.split()
        nodes = _nodes(words)
        if words[0] in leaves:
            cell = len(nodes) + 1
            words[cell] = f"{words[cell]}__{words[0]}"
        lines.append(" ".join(words))
        for node in nodes:
            if node not in SUPPLIES and node not in nets:
                nets.append(node)

    missing = [net for net in nets if net not in capacitance]
    if missing:
        raise MeasureError(f"no extracted wiring on {', '.join(missing)}")
    for net in nets:
        lines.append(f"cwire_{net} {net} {ground} {capacitance[net]:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(["\n".join(lines) + "\n", *leaf_copies(leaves, folder, capacitance)])
