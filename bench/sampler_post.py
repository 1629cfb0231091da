#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

# the package of this tree, never an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fracsar import spectrum, stress

SAMPLES = 64
INSTANCES = ("xsp", "xsn")
# reverse-biased junctions modelled as capacitors: (anode, cathode) inside each sampler
JUNCTIONS = (("well", "VDD"), ("VSS", "cap_top"))


def fail(message):
    print(f"sampler_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    if not path.is_file():
        fail(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            fail(f"{path} is garbled: {error}")
    if not header or data.size == 0 or data.shape[1] != len(header):
        fail(f"{path} has {data.shape[1] if data.size else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds non-finite values")
    return header, data


def node_name(column):
    if column.startswith("v(") and column.endswith(")"):
        return column[2:-1].lower()
    return column.lower()


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        fail("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is missing or not a number")
    if vdd <= 0.0:
        fail(f"SIGNOFF_VDD is {vdd}")
    run = Path(run)

    # HELD SAMPLES
    header, data = read_table(run / "held.txt")
    record = data[:, -1]
    if record.size != SAMPLES:
        fail(f"held.txt has {record.size} samples, {SAMPLES} expected")
    try:
        figures = spectrum.analyze(record, harmonics=5)
    except ValueError as error:
        fail(f"held samples: {error}")
    print(f"thd_db = {figures.thd_db:.2f}")
    print(f"sndr_db = {figures.sndr_db:.2f}")
    print(f"sfdr_db = {figures.sfdr_db:.2f}")
    print(f"signal_bin = {figures.signal_bin}")
    print(f"held_peak_v = {np.max(np.abs(record - record.mean())):.4f}")

    # DEVICE TERMINALS
    try:
        netlist = Path("spice/sar_sampler.spice").read_text()
        deck = Path("bench/sampler.spice").read_text()
        ports, devices = stress.kit_devices(netlist, "sar_sampler")
        terminals = {}
        junctions = []
        for instance in INSTANCES:
            nets = stress.instance_nets(deck, instance)
            terminals.update(stress.flatten(ports, devices, nets, instance))
            outer = dict(zip(ports, nets))
            for anode, cathode in JUNCTIONS:
                junctions.append(tuple(outer.get(node.lower(), f"{instance}.{node.lower()}") for node in (anode, cathode)))
    except (OSError, ValueError) as error:
        fail(f"device list: {error}")

    header, data = read_table(run / "stress_nodes.txt")
    if node_name(header[0]) != "time":
        fail("stress_nodes.txt does not start with time")
    time = data[:, 0]
    nodes = {node_name(name): data[:, column] for column, name in enumerate(header) if column}
    if time[-1] - time[0] < 20e-6:
        fail(f"stress_nodes.txt covers only {time[-1] - time[0]:.3g} s")

    # SUSTAINED STRESS
    try:
        ranked = stress.pair_stresses(time, nodes, terminals, duration=1e-9)
    except ValueError as error:
        fail(f"stress: {error}")
    top = ranked[0]
    print(f"stress_ratio = {top.volts / vdd:.5f}")
    print(f"stress_v = {top.volts:.5f}")
    print(f"stress_pairs = {len(ranked)}")
    shown = []
    for item in ranked:
        key = (item.device, item.nodes)
        if key in shown:
            continue
        shown.append(key)
        print(
            f"stress rank {len(shown)}: {item.device} {item.terminals[0]}-{item.terminals[1]} "
            f"({item.nodes[0]} to {item.nodes[1]}), {item.volts:.4f} V from {item.time * 1e6:.4f} us"
        )
        if len(shown) == 5:
            break

    # JUNCTIONS
    for anode, cathode in junctions:
        for name in (anode, cathode):
            if name not in nodes:
                fail(f"junction node {name} was not written")
    forward = max(float(np.max(nodes[anode] - nodes[cathode])) for anode, cathode in junctions)
    print(f"junction_forward_v = {forward:.4f}")


if __name__ == "__main__":
    main()
