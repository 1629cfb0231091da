import re
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np
from scipy.ndimage import minimum_filter1d

KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")

# Reverse bias that the kit's diode models are valid to, which covers the well junctions
# (SkyWater SKY130 PDK documentation, Device Details, Diodes).
JUNCTION_RATING_V = 5.0

# Plain capacitors tell their role by name. A wire load is read and not judged, and a
# junction stand-in is written anode first and judged against JUNCTION_RATING_V.
WIRE_PREFIX = "cw"
JUNCTION_PREFIX = "cj"


@dataclass(frozen=True)
class PairStress:
    device: str
    terminals: tuple
    nodes: tuple
    volts: float
    time: float


@dataclass(frozen=True)
class JunctionStress:
    element: str
    nodes: tuple
    reverse_volts: float
    time: float
    forward_volts: float


@dataclass(frozen=True)
class Element:
    name: str
    kind: str  # device, junction or wire
    terminals: dict


@dataclass(frozen=True)
class Stresses:
    devices: list
    junctions: list


def sustained(time, volts, duration=1e-9, step=None):
    """Largest |volts| held for at least duration, and the time that hold starts.

    The waveform is taken as linear between its points and read on a grid of step
    (duration / 20 by default). A dip between grid points can be missed, which errs
    toward a higher figure.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.shape != time.shape:
        raise ValueError("time and volts must be one-dimensional and of equal length")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0.0):
        raise ValueError("time must not decrease")
    if duration <= 0.0:
        raise ValueError("duration must be positive")
    if time[-1] - time[0] < duration:
        raise ValueError("waveform is shorter than the duration")

    if step is None:
        step = duration / 20.0
    span = 2 * max(1, int(round(duration / step / 2.0)))
    step = duration / span
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    level = np.abs(np.interp(grid, time, volts))

    # centred window of span + 1 points, so the valid centres start at half the span
    half = span // 2
    lowest = minimum_filter1d(level, size=span + 1, mode="nearest")[half:count - half]
    if lowest.size == 0:
        raise ValueError("waveform is shorter than the duration")
    index = int(np.argmax(lowest))
    return float(lowest[index]), float(grid[index])


def pair_stresses(time, nodes, devices, duration=1e-9):
    """Sustained stress of every terminal pair of every device, largest first.

    nodes maps a node name to its waveform, devices maps a device name to a
    mapping of terminal label to node name. Pairs on one node are skipped.
    """
    results = []
    for device, terminals in devices.items():
        for (label_a, node_a), (label_b, node_b) in combinations(terminals.items(), 2):
            if node_a == node_b:
                continue
            difference = _waveform(nodes, node_a, device, time) - _waveform(nodes, node_b, device, time)
            volts, start = sustained(time, difference, duration)
            results.append(PairStress(device, (label_a, label_b), (node_a, node_b), volts, start))
    if not results:
        raise ValueError("no terminal pair to measure")
    results.sort(key=lambda item: item.volts, reverse=True)
    return results


def worst(time, nodes, devices, duration=1e-9):
    return pair_stresses(time, nodes, devices, duration)[0]


def junction_stresses(time, nodes, junctions, duration=1e-9):
    """Sustained reverse bias and peak forward bias of every junction, largest reverse first.

    junctions maps a name to its (anode, cathode) nodes.
    """
    results = []
    for name, (anode, cathode) in junctions.items():
        reverse = _waveform(nodes, cathode, name, time) - _waveform(nodes, anode, name, time)
        volts, start = sustained(time, np.maximum(reverse, 0.0), duration)
        results.append(JunctionStress(name, (anode, cathode), volts, start, float(np.max(-reverse))))
    if not results:
        raise ValueError("no junction to measure")
    results.sort(key=lambda item: item.reverse_volts, reverse=True)
    return results


def _waveform(nodes, node, owner, time):
    if node in GROUND:
        return np.zeros(len(time))
    if node not in nodes:
        raise ValueError(f"no waveform for node {node} of {owner}")
    return np.asarray(nodes[node], dtype=float)


# NETLIST READING

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].split("\t$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    # one token per parameter, also for w = 1 and {a + b}
    lines = [re.sub(r"\s*=\s*", "=", line) for line in lines]
    return [re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match[0]), line) for line in lines]


@dataclass(frozen=True)
class Netlist:
    subckts: dict  # name: (ports, lines)
    top: list


def read_netlist(text):
    """Subcircuits and top-level lines of a netlist or deck, lower case, control blocks left out.

    A subcircuit defined twice keeps its first definition, as in ngspice.
    """
    subckts = {}
    top = []
    current = None
    body = None
    in_control = False
    for line in _logical_lines(text):
        tokens = line.lower().split()
        word = tokens[0]
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {tokens[1] if len(tokens) > 1 else ''} opens inside {current}")
            if len(tokens) < 2:
                raise ValueError(".subckt without a name")
            current = tokens[1]
            body = []
            if current not in subckts:
                subckts[current] = ([token for token in tokens[2:] if "=" not in token], body)
        elif word == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            current = None
        elif current is None:
            top.append(tokens)
        else:
            body.append(tokens)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return Netlist(subckts, top)


def _nodes_and_model(tokens):
    plain = [token for token in tokens[1:] if "=" not in token]
    if len(plain) < 2:
        raise ValueError(f"{tokens[0]} names no nodes")
    return plain[:-1], plain[-1]


def _kit_element(name, model, nodes):
    kind = model[len(KIT_PREFIX):]
    if "fet" in kind and len(nodes) in (4, 5):
        return Element(name, "device", dict(zip(("d", "g", "s", "b", "sub"), nodes)))
    if kind.startswith("cap_mim") and len(nodes) == 2:
        return Element(name, "device", dict(zip(("c0", "c1"), nodes)))
    if kind.startswith("res_") and len(nodes) in (2, 3):
        return Element(name, "device", dict(zip(("r0", "r1", "b"), nodes)))
    if "diode" in kind and len(nodes) == 2:
        return Element(name, "junction", dict(zip(("a", "c"), nodes)))
    if kind.startswith(("npn", "pnp")) and len(nodes) in (3, 4):
        return Element(name, "device", dict(zip(("c", "b", "e", "s"), nodes)))
    raise ValueError(f"{name}: cannot read kit element {model} with {len(nodes)} nodes")


def _element(tokens, subckts):
    """One element line: an Element, or (subcircuit, nodes) for an instance of our own."""
    name = tokens[0]
    letter = name[0]
    if letter == "x":
        nodes, model = _nodes_and_model(tokens)
        if model.startswith(KIT_PREFIX):
            return _kit_element(name, model, nodes)
        if model not in subckts:
            raise ValueError(f"{name}: subcircuit {model} is not in the netlist")
        return model, nodes
    if letter == "m":
        nodes = tokens[1:5]
        if len(tokens) < 6 or any("=" in token for token in nodes):
            raise ValueError(f"{name}: a MOS needs 4 nodes and a model")
        return Element(name, "device", dict(zip(("d", "g", "s", "b"), nodes)))
    if letter in "crd":
        if len(tokens) < 4 or any("=" in token for token in tokens[1:4]):
            raise ValueError(f"{name}: needs 2 nodes and a value or model")
        nodes = tokens[1:3]
        if letter == "r":
            return Element(name, "device", dict(zip(("r0", "r1"), nodes)))
        if letter == "d":
            return Element(name, "junction", dict(zip(("a", "c"), nodes)))
        if name.startswith(JUNCTION_PREFIX):
            return Element(name, "junction", dict(zip(("a", "c"), nodes)))
        if name.startswith(WIRE_PREFIX):
            return Element(name, "wire", dict(zip(("n0", "n1"), nodes)))
        raise ValueError(f"{name}: a capacitor must be a wire load ({WIRE_PREFIX}...) or a junction ({JUNCTION_PREFIX}...)")
    raise ValueError(f"cannot read element {name}")


def _flatten(netlist, subckt, prefix, outer, chosen=None):
    ports, lines = netlist.subckts[subckt]
    if len(ports) != len(outer):
        raise ValueError(f"{prefix} has {len(outer)} nets for the {len(ports)} ports of {subckt}")
    mapping = dict(zip(ports, outer))

    def node(name):
        return name if name in GROUND else mapping.get(name, f"{prefix}.{name}")

    found = []
    seen = set()
    for tokens in lines:
        if tokens[0] == ".param":
            continue
        if tokens[0].startswith("."):
            raise ValueError(f"{subckt}: cannot read {tokens[0]} inside a subcircuit")
        item = _element(tokens, netlist.subckts)
        seen.add(tokens[0])
        if chosen is not None and tokens[0] not in chosen:
            continue
        if isinstance(item, Element):
            terminals = {label: node(net) for label, net in item.terminals.items()}
            found.append(Element(f"{prefix}.{item.name}", item.kind, terminals))
        else:
            inner, nets = item
            found += _flatten(netlist, inner, f"{prefix}.{tokens[0]}", [node(net) for net in nets])
    if chosen is not None and set(chosen) - seen:
        raise ValueError(f"{subckt} holds no element {', '.join(sorted(set(chosen) - seen))}")
    return found


def _instance(netlist, lines, name, scope):
    for tokens in lines:
        if tokens[0] == name:
            nodes, model = _nodes_and_model(tokens)
            if model not in netlist.subckts:
                raise ValueError(f"{name}: subcircuit {model} is not in the netlist")
            return model, nodes
    raise ValueError(f"instance {name} not found in {scope}")


def elements(text, path, names=None):
    """Every element under an instance path (xdut.xsp), with ngspice's node names.

    The text must hold the top-level line of the path's first instance (the deck) and
    every subcircuit on the way. Every line below the instance must be readable. names
    picks elements of the instance's own subcircuit (and everything under them).
    """
    netlist = read_netlist(text)
    parts = path.lower().split(".")
    lines, scope, prefix, outer = netlist.top, "the top level", "", None
    for part in parts:
        subckt, nets = _instance(netlist, lines, part, scope)
        if outer is not None:
            ports = netlist.subckts[scope][0]
            if len(ports) != len(outer):
                raise ValueError(f"{prefix} has {len(outer)} nets for the {len(ports)} ports of {scope}")
            mapping = dict(zip(ports, outer))
            nets = [net if net in GROUND else mapping.get(net, f"{prefix}.{net}") for net in nets]
        prefix = f"{prefix}.{part}" if prefix else part
        lines, scope, outer = netlist.subckts[subckt][1], subckt, nets
    chosen = None if names is None else {name.lower() for name in names}
    found = _flatten(netlist, scope, prefix, outer, chosen)
    if not any(item.kind != "wire" for item in found):
        raise ValueError(f"{path} holds no device")
    return found


def nodes_to_save(text, path, names=None):
    """Nodes that a deck must save for instance_stresses, ground left out."""
    nodes = {node for item in elements(text, path, names) if item.kind != "wire" for node in item.terminals.values()}
    return sorted(nodes - set(GROUND))


def node_waveforms(table):
    """time and {node: waveform} from a wrdata table ({column name: values}) or its file."""
    if isinstance(table, (str, Path)):
        from fracsar.frames import read_table

        table = read_table(table)
    time = None
    nodes = {}
    for name, values in table.items():
        key = name.lower()
        if key == "time":
            time = np.asarray(values, dtype=float)
        elif key.startswith("v(") and key.endswith(")"):
            nodes[key[2:-1]] = np.asarray(values, dtype=float)
    if time is None:
        raise ValueError("the table has no time column")
    return time, nodes


def instance_stresses(text, path, table, names=None, duration=1e-9):
    """Ranked device and junction stresses of everything under an instance path."""
    time, nodes = node_waveforms(table)
    found = elements(text, path, names)
    devices = {item.name: item.terminals for item in found if item.kind == "device"}
    junctions = {item.name: (item.terminals["a"], item.terminals["c"]) for item in found if item.kind == "junction"}
    ranked = pair_stresses(time, nodes, devices, duration) if devices else []
    reverse = junction_stresses(time, nodes, junctions, duration) if junctions else []
    return Stresses(ranked, reverse)
