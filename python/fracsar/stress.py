from dataclasses import dataclass
from itertools import combinations

import numpy as np
from scipy.ndimage import minimum_filter1d

KIT_PREFIX = "sky130_fd_pr__"
MOS_TERMINALS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class PairStress:
    device: str
    terminals: tuple
    nodes: tuple
    volts: float
    time: float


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
            for node in (node_a, node_b):
                if node not in nodes:
                    raise ValueError(f"no waveform for node {node} of {device}")
            difference = np.asarray(nodes[node_a], dtype=float) - np.asarray(nodes[node_b], dtype=float)
            volts, start = sustained(time, difference, duration)
            results.append(PairStress(device, (label_a, label_b), (node_a, node_b), volts, start))
    if not results:
        raise ValueError("no terminal pair to measure")
    results.sort(key=lambda item: item.volts, reverse=True)
    return results


def worst(time, nodes, devices, duration=1e-9):
    return pair_stresses(time, nodes, devices, duration)[0]


# NETLIST READING

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def kit_devices(text, subckt):
    """Ports and kit devices of one subcircuit: (ports, {device: {terminal: node}})."""
    ports = None
    devices = {}
    inside = False
    for line in _logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == subckt.lower():
            inside = True
            ports = [token for token in tokens[2:] if "=" not in token]
            continue
        if not inside:
            continue
        if tokens[0] == ".ends":
            break
        if not tokens[0].startswith("x"):
            continue
        models = [i for i, token in enumerate(tokens) if token.startswith(KIT_PREFIX)]
        if not models:
            raise ValueError(f"{tokens[0]} in {subckt} is not a kit device, so its devices are not listed")
        model = tokens[models[0]]
        nets = tokens[1:models[0]]
        if "fet" in model:
            if len(nets) != 4:
                raise ValueError(f"{tokens[0]}: a MOS needs 4 nodes, got {len(nets)}")
            devices[tokens[0]] = dict(zip(MOS_TERMINALS, nets))
        elif "cap_mim" in model:
            if len(nets) != 2:
                raise ValueError(f"{tokens[0]}: a capacitor needs 2 nodes, got {len(nets)}")
            devices[tokens[0]] = dict(zip(("c0", "c1"), nets))
        else:
            devices[tokens[0]] = {f"n{i}": net for i, net in enumerate(nets)}
    if ports is None:
        raise ValueError(f"subcircuit {subckt} not found")
    if not devices:
        raise ValueError(f"subcircuit {subckt} holds no kit device")
    return ports, devices


def instance_nets(text, instance):
    """Nets of one instance line, in port order (its last token is the subcircuit)."""
    for line in _logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == instance.lower():
            return [token for token in tokens[1:] if "=" not in token][:-1]
    raise ValueError(f"instance {instance} not found")


def flatten(ports, devices, nets, instance):
    """Device terminals as seen from outside one instance, with ngspice's node names."""
    if len(ports) != len(nets):
        raise ValueError(f"{instance} has {len(nets)} nets for {len(ports)} ports")
    outer = dict(zip(ports, nets))
    prefix = instance.lower()
    return {
        f"{prefix}.{device}": {
            label: outer.get(node, f"{prefix}.{node}") for label, node in terminals.items()
        }
        for device, terminals in devices.items()
    }
