"""Conversion results read back from a transient of the whole converter."""

import dataclasses
import math

import numpy as np

LSB = 3.0 / 1024
CODE_OFFSET = 511.5
RAW_BITS = 10
K_BITS = 5
CORR_BITS = 14


@dataclasses.dataclass
class Frame:
    valid_time: float    # rising edge of VALID
    sample_time: float   # last fall of PHI1E before it, or nan
    raw: int
    k: int
    corr: int


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name: column}."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not names or not rows:
        raise ValueError(f"{path} holds no table")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has rows of another width than its {len(names)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise ValueError(f"the table has no column {name}")


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in one direction."""
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    before, after = signal[edges], signal[edges + 1]
    return time[edges] + (level - before) / (after - before) * (time[edges + 1] - time[edges])


def word(table, prefix, bits, at_index, level):
    value = 0
    for bit in reversed(range(bits)):
        value = (value << 1) | int(column(table, f"v({prefix}{bit})")[at_index] > level)
    return value


def frames(table, vdd, sample_node="v(xdut.phi1e)"):
    """Results at the middle of each VALID pulse, with the instant that the frame sampled.

    The top-plate switches open at the fall of PHI1E and fix the charge of the array, so
    that instant, not the later opening of the bottom plates, is the sampling instant.
    """
    time = column(table, "time")
    level = vdd / 2
    valid = column(table, "v(valid)")
    rises = crossings(time, valid, level, rising=True)
    falls = crossings(time, valid, level, rising=False)
    sampled = crossings(time, column(table, sample_node), level, rising=False) if sample_node else np.array([])
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if not after.size:
            break
        index = int(np.searchsorted(time, (rise + after[0]) / 2))
        earlier = sampled[sampled < rise]
        found.append(Frame(float(rise), float(earlier[-1]) if earlier.size else math.nan,
                           word(table, "raw", RAW_BITS, index, level), word(table, "k", K_BITS, index, level),
                           word(table, "corr", CORR_BITS, index, level)))
    return found


def code_units(differential_volts):
    """v = Vin_diff / LSB + 511.5."""
    return differential_volts / LSB + CODE_OFFSET


def ideal_code(v):
    return int(min(max(math.floor(v + 0.5), 0), 1023))


def input_at(table, instant, positive="v(inp_src)", negative="v(inn_src)"):
    time = column(table, "time")
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"the instant {instant:g} s lies outside the record")
    return float(np.interp(instant, time, column(table, positive)) - np.interp(instant, time, column(table, negative)))


@dataclasses.dataclass
class Checked:
    frame: Frame
    v: float            # input in code units at the instant the bottom plates opened
    code_error: int     # |RAW - ideal code|
    corr_right: bool    # CORR equals 16 RAW - x_hat(K) of the LUT, saturated


def check(table, found, entries):
    """Each frame's input, its raw-code error and whether its CORR follows the LUT entries."""
    from fracsar import lut

    checked = []
    for frame in found:
        v = code_units(input_at(table, frame.sample_time))
        checked.append(Checked(frame, v, abs(frame.raw - ideal_code(v)),
                               frame.corr == lut.corrected_code(frame.raw, frame.k, entries)))
    return checked


def supply_current(currents):
    """VDD plus reference current: the sum of the magnitudes of each source's average.

    A source that takes charge back on average still loads its supply, so no current can
    lower the figure.
    """
    if not currents:
        raise ValueError("no supply current was given")
    for name, value in currents.items():
        if not math.isfinite(value):
            raise ValueError(f"the current of {name} is not a number")
    return sum(abs(value) for value in currents.values())
