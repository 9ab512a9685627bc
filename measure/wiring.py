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
    ports, rows = _body(path, name)
    devices = []
    for words in rows:
        if not words[0].lower().startswith(("x", "m", "r", "c")):
            raise MeasureError(f"{path}: {name} holds a line that is not read: {' '.join(words)}")
        devices.append(" ".join(words))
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


def _body(path, name):
    """The ports and lines of one subcircuit of an extracted netlist, which may end on a bare .ends."""
    ports = None
    lines = []
    for line in _lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            return ports, lines
        lines.append(words)
    if ports is None:
        raise MeasureError(f"{path}: no subcircuit {name}")
    raise MeasureError(f"{path}: subcircuit {name} has no .ends")


def instance_ports(path, name, instance):
    """The top nets on each port of one instance of a top subcircuit, by the port names of its cell."""
    _, devices, _ = subcircuit(path, name)
    for line in devices:
        words = line.split()
        if words[0] == instance:
            nodes = _nodes(words)
            cell = words[len(nodes) + 1]
            return cell, nodes
    raise MeasureError(f"{path}: {name} has no instance {instance}")


def _inner(instance, net):
    return net.startswith(f"{instance}_")


def extracted_instance(path, name, instance, cell_path, top_path):
    """One leaf instance of an extracted top as a subcircuit of its own: the devices on its inner nets,
    the wiring between its nets, and the rest of its inner nets' wiring to ground."""
    cell, nodes = instance_ports(top_path, name, instance)
    ports, _, nets = subcircuit(cell_path, cell)
    if len(nodes) != len(ports):
        raise MeasureError(f"{top_path}: {instance} has {len(nodes)} nodes, and {cell} {len(ports)} ports")
    local = dict(zip(nodes, ports))
    ground = local.get("vss", local.get("0"))
    if ground is None:
        raise MeasureError(f"{top_path}: {instance} has no port on vss")

    _, body = _body(path, name)
    present = {word for words in body for word in words[1:] if _inner(instance, word)}
    missing = [net for net in nets if f"{instance}_{net}" not in present]
    if missing:
        raise MeasureError(f"no extracted wiring for {instance}: {', '.join(missing)}")

    def rename(net):
        return net[len(instance) + 1:] if _inner(instance, net) else local.get(net)

    devices = []
    wires = []
    to_ground = defaultdict(float)
    for words in body:
        keyword = words[0].lower()
        if keyword.startswith("x"):
            terminals = _nodes(words)
            if not any(_inner(instance, net) for net in terminals):
                continue
            outside = [net for net in terminals if rename(net) is None]
            if outside:
                raise MeasureError(f"{path}: {words[0]} of {instance} reaches {', '.join(outside)}, no port of {cell}")
            devices.append(" ".join([words[0], *map(rename, terminals), *words[len(terminals) + 1:]]))
        elif keyword.startswith("c") and len(words) == 4:
            first, second = words[1:3]
            if not (_inner(instance, first) or _inner(instance, second)):
                continue
            if rename(first) is not None and rename(second) is not None:
                wires.append(f"{words[0]} {rename(first)} {rename(second)} {words[3]}")
            else:
                net = first if _inner(instance, first) else second
                to_ground[rename(net)] += _value(words[3])
    if not devices:
        raise MeasureError(f"{path}: no device of {instance}")

    lines = [f".subckt {cell}__{instance} {' '.join(ports)}", *devices, *wires]
    lines += [f"cwire_{net} {net} {ground} {value:.6g}" for net, value in to_ground.items()]
    lines.append(f".ends {cell}__{instance}")
    return "\n".join(lines) + "\n"


def replaced_instance(path, name, instance, top_path):
    """An extracted top whose instance is drawn from its schematic cell: the devices on its inner nets
    give way to an instance of the cell, and their wiring to other nets goes to ground on those nets."""
    cell, nodes = instance_ports(top_path, name, instance)
    ports, body = _body(path, name)
    ground = "vss" if "vss" in ports else "0"
    kept = []
    to_ground = defaultdict(float)
    removed = 0
    for words in body:
        keyword = words[0].lower()
        if keyword.startswith("x") and any(_inner(instance, net) for net in _nodes(words)):
            removed += 1
            continue
        if keyword.startswith("c") and len(words) == 4 and any(_inner(instance, net) for net in words[1:3]):
            for net in words[1:3]:
                if not _inner(instance, net) and net not in SUPPLIES:
                    to_ground[net] += _value(words[3])
            continue
        kept.append(" ".join(words))
    if not removed:
        raise MeasureError(f"{path}: no device of {instance}")

    lines = [f".subckt {name} {' '.join(ports)}", f"{instance} {' '.join(nodes)} {cell}", *kept]
    lines += [f"cwire_{instance}_{net} {net} {ground} {value:.6g}" for net, value in to_ground.items()]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def cut(path, name, splits):
    """An extracted top with each split net cut behind its drivers, the devices whose drain or source is
    on it. The drivers keep the net, which becomes a port; its loads and wiring move to a new port."""
    ports, body = _body(path, name)
    for net, load in splits.items():
        if net in ports or load in ports:
            raise MeasureError(f"{path}: {net} or {load} is already a port of {name}")
    drivers = {net: 0 for net in splits}
    loads = {net: 0 for net in splits}
    lines = []
    for words in body:
        keyword = words[0].lower()
        if keyword.startswith("x"):
            terminals = _nodes(words)
            # a mos device: drain, gate, source, body
            channel = (0, 2) if len(terminals) == 4 else ()
            driving = [position for position in channel if terminals[position] in splits]
            for position in driving:
                drivers[terminals[position]] += 1
            moved = []
            for position, net in enumerate(terminals):
                if net in splits and position not in driving:
                    loads[net] += 1
                    moved.append(splits[net])
                else:
                    moved.append(net)
            lines.append(" ".join([words[0], *moved, *words[len(terminals) + 1:]]))
        elif keyword.startswith("c") and len(words) == 4:
            lines.append(" ".join([words[0], *(splits.get(net, net) for net in words[1:3]), words[3]]))
        else:
            lines.append(" ".join(words))
    for net in splits:
        if not drivers[net] or not loads[net]:
            raise MeasureError(f"{path}: {net} has {drivers[net]} drivers and {loads[net]} loads, so it cannot be cut")

    added = [*splits.values(), *splits]
    return "\n".join([f".subckt {name}_cut {' '.join(ports + added)}", *lines, f".ends {name}_cut"]) + "\n"
