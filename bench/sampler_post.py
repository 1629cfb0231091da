#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

# the package of this tree, never an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fracsar import spectrum, stress

RECORD = 19
LSB = 3.0 / 1024
SIDES = (("xsp", "inp"), ("xsn", "inn"))
SUPPLY = "i(vdds)"
FRAME = 2e-6
# the run lasts 10.0 us (22 conversions of 7 cycles after a hold of 4), so a shorter
# table means that ngspice stopped early
MIN_SPAN = 9.8e-6
SHOWN = 5

# The bottom plates count as open when boost falls to 0.5 V above the input, near the
# threshold of the switches.
BOTTOM_OPEN_V = 0.5
LEAD_WINDOW = (-5e-9, 30e-9)

# leakage is read late in the hold, after the comparator has fired and before tracking
QUIET_WINDOW = (90e-9, 120e-9)


def read_table(path):
    """A wrdata file with wr_singlescale and wr_vecnames: {lower-case column name: values}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().lower().split()
        lines = handle.read().split("\n")
    rows = [line for line in lines if line.strip()]
    if not names or not rows:
        raise ValueError(f"{path} holds no table")
    try:
        values = np.array(" ".join(rows).split(), dtype=float)
    except ValueError:
        raise ValueError(f"{path} is garbled: a value is not a number") from None
    if values.size != len(rows) * len(names):
        raise ValueError(f"{path} is garbled: {values.size} values for {len(rows)} rows of {len(names)} columns")
    data = values.reshape(len(rows), len(names))
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds non-finite values")
    if names[0] != "time":
        raise ValueError(f"{path} does not start with time")
    if np.any(np.diff(data[:, 0]) < 0.0):
        raise ValueError(f"{path} goes back in time")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_record(path):
    """Conversions of the run: hold start, read at the final code, read at the gain step,
    record flag, final code and step code, per row."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if data.size == 0 or data.shape[1] != 7 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} is garbled: seven columns of numbers expected")
    return data[:, 1], data[:, 2], data[:, 3], data[:, 4] == 1, data[:, 5], data[:, 6]


def column(table, name):
    if name not in table:
        raise ValueError(f"no column {name} in the table")
    return table[name]


def crossing(time, signal, level, start, stop):
    """First falling crossing of level within [start, stop], interpolated."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise ValueError(f"no points between {start:.4g} s and {stop:.4g} s")
    above = signal[inside] > level
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise ValueError(f"no fall through {level:.3g} V between {start:.4g} s and {stop:.4g} s")
    first, second = inside[falls[0]], inside[falls[0] + 1]
    share = (signal[first] - level) / (signal[first] - signal[second])
    return time[first] + share * (time[second] - time[first])


def held_record(table, code_reads, step_reads, in_record, codes, step_codes):
    """Held samples in code units, and the top-plate gain.

    At the final code D the top plates read gain * LSB * (D - 0.5 - v) for a held input v.
    The gain comes from the step of the top plates between D and the step code.
    """
    time = column(table, "time")
    if step_reads[in_record][-1] > time[-1]:
        raise ValueError("the run ends before the last read")
    difference = column(table, "v(topp)") - column(table, "v(topn)")
    at_code = np.interp(code_reads[in_record], time, difference)
    at_step = np.interp(step_reads[in_record], time, difference)
    if at_code.size != RECORD:
        raise ValueError(f"the record holds {at_code.size} samples, {RECORD} expected")
    codes = codes[in_record]
    slope = np.polyfit(step_codes[in_record] - codes, at_step - at_code, 1)[0]
    if not slope > 0.0:
        raise ValueError("the top plates do not follow the trial from the final code to the step code")
    return codes - 0.5 - at_code / slope, slope / LSB


def top_lead(table, holds, vdd):
    """Least time by which the top plates open before the bottom plates, over every conversion and side."""
    time = column(table, "time")
    leads = []
    for side, source in SIDES:
        gate = column(table, f"v({side}.top_gate)")
        drive = column(table, f"v({side}.boost)") - column(table, f"v({source})")
        for hold in holds:
            start, stop = hold + LEAD_WINDOW[0], hold + LEAD_WINDOW[1]
            leads.append(crossing(time, drive, BOTTOM_OPEN_V, start, stop) - crossing(time, gate, vdd / 2, start, stop))
    return min(leads)


def supply_current(table, holds, in_record):
    """Sampler supply at one conversion per frame: the charge of a conversion plus leakage for the rest."""
    time = column(table, "time")
    current = -column(table, SUPPLY)
    first, last = np.flatnonzero(in_record)[[0, -1]]
    period = holds[first + 1] - holds[first]
    window = (time >= holds[first]) & (time <= holds[last])
    charge = np.trapezoid(current[window], time[window]) / (last - first)
    quiet = (time >= holds[last] + QUIET_WINDOW[0]) & (time <= holds[last] + QUIET_WINDOW[1])
    if not np.any(quiet):
        raise ValueError("no points in the quiet window for the leakage")
    leakage = float(np.mean(current[quiet]))
    return (charge + leakage * (FRAME - period)) / FRAME


def report(folder, vdd, netlist):
    """Figures of one run, as lines to print."""
    if vdd <= 0.0:
        raise ValueError(f"VDD is {vdd}")
    folder = Path(folder)
    table = read_table(folder / "sampler.dat")
    holds, code_reads, step_reads, in_record, codes, step_codes = read_record(folder / "record.txt")
    time = column(table, "time")
    if time[-1] - time[0] < MIN_SPAN:
        raise ValueError(f"the table covers only {time[-1] - time[0]:.3g} s")
    lines = []

    # HELD SAMPLES
    record, gain = held_record(table, code_reads, step_reads, in_record, codes, step_codes)
    figures = spectrum.analyze(record, harmonics=5)
    lines += [f"thd_db = {figures.thd_db:.2f}", f"sndr_db = {figures.sndr_db:.2f}",
              f"sfdr_db = {figures.sfdr_db:.2f}", f"signal_bin = {figures.signal_bin}",
              f"held_span_lsb = {record.max() - record.min():.2f}", f"top_gain = {gain:.4f}"]

    # SWITCH ORDER AND SUPPLY
    lines.append(f"top_lead_ns = {1e9 * top_lead(table, holds, vdd):.3f}")
    lines.append(f"supply_ua = {1e6 * supply_current(table, holds, in_record):.3f}")

    # SUSTAINED STRESS
    devices, junctions = [], []
    for side, _ in SIDES:
        found = stress.instance_stresses(netlist, side, table)
        devices += found.devices
        junctions += found.junctions
    if not devices or not junctions:
        raise ValueError("the samplers hold no device or no junction")
    devices.sort(key=lambda item: item.volts, reverse=True)
    junctions.sort(key=lambda item: item.reverse_volts, reverse=True)
    top = devices[0]
    lines += [f"stress_ratio = {top.volts / vdd:.5f}", f"stress_v = {top.volts:.5f}", f"stress_pairs = {len(devices)}"]
    shown = []
    for item in devices:
        if (item.device, item.nodes) in shown:
            continue
        shown.append((item.device, item.nodes))
        lines.append(f"stress rank {len(shown)}: {item.device} {item.terminals[0]}-{item.terminals[1]} "
                     f"({item.nodes[0]} to {item.nodes[1]}) {item.volts:.5f} V from {item.time * 1e6:.4f} us")
        if len(shown) == SHOWN:
            break

    # JUNCTIONS
    worst = junctions[0]
    lines += [f"junction_ratio = {worst.reverse_volts / stress.JUNCTION_RATING_V:.4f}",
              f"junction_reverse_v = {worst.reverse_volts:.4f}",
              f"junction_forward_v = {max(item.forward_volts for item in junctions):.4f}"]
    lines.append(f"junction worst: {worst.element} ({worst.nodes[0]} to {worst.nodes[1]}) "
                 f"{worst.reverse_volts:.4f} V reverse from {worst.time * 1e6:.4f} us")
    return lines


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        print("sampler_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
        folder = Path(run)
        netlist = (folder / "sampler.sp").read_text() + Path(os.environ.get("SIGNOFF_NETLIST", folder / "cells.spice")).read_text()
        lines = report(folder, vdd, netlist)
    except (OSError, ValueError) as error:
        print(f"sampler_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
