"""Static linearity of the capacitor DAC from measured group capacitances."""

import math
import re

import numpy as np

BITS = 10
CODES = 1 << BITS
GROUPS = ("9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "e")  # MSB first, then the extra unit
SIDES = ("p", "n")
TOPS = ("topp", "topn")

_LINE = re.compile(r"^\s*(cap_\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class CapacitanceError(ValueError):
    pass


def capacitance_names():
    """Every name that a complete measurement prints."""
    names = [f"cap_b{side}{group}_{top}" for side in SIDES for group in GROUPS for top in TOPS]
    return names + [f"cap_total_{top}" for top in TOPS]


def printed_capacitances(text):
    """Every 'cap_NAME = farads' line, by lower-case name, each a finite capacitance."""
    found = {}
    for name, word in _LINE.findall(text):
        name = name.lower()
        try:
            value = float(word)
        except ValueError:
            raise CapacitanceError(f"{name} reads '{word}', which is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise CapacitanceError(f"{name} = {word} is not a capacitance")
        found[name] = value
    return found


def read_capacitances(text):
    """The capacitances printed as 'cap_NAME = farads', checked for completeness and sense."""
    found = printed_capacitances(text)

    missing = [name for name in capacitance_names() if name not in found]
    if missing:
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise CapacitanceError(f"the measurement lacks {shown}")

    for side, top in zip(SIDES, TOPS):
        own = sum(found[f"cap_b{side}{group}_{top}"] for group in GROUPS)
        if not all(found[f"cap_b{side}{group}_{top}"] > 0 for group in GROUPS):
            raise CapacitanceError(f"a group of side {side.upper()} has no capacitance to {top.upper()}")
        if found[f"cap_total_{top}"] < own:
            raise CapacitanceError(f"the total on {top.upper()} is smaller than the groups on it")
    return found


def bit_weights(caps):
    """Differential top-plate step of each group per volt of reference, MSB first, E last.

    A group at 1 puts its P plate on VREFP and its N plate on VREFN, so every plate
    couples into both top plates with the sign of its own move.
    """
    weights = []
    for group in GROUPS:
        into_p = caps[f"cap_bp{group}_topp"] - caps[f"cap_bn{group}_topp"]
        into_n = caps[f"cap_bp{group}_topn"] - caps[f"cap_bn{group}_topn"]
        weights.append(into_p / caps["cap_total_topp"] - into_n / caps["cap_total_topn"])
    return np.array(weights)


def unit_weights(caps, side):
    """Group capacitances of one side in units, with the 1024 units of the side as the scale."""
    if side not in SIDES:
        raise ValueError(f"side is p or n, not {side!r}")
    top = TOPS[SIDES.index(side)]
    groups = np.array([caps[f"cap_b{side}{group}_{top}"] for group in GROUPS])
    return groups * CODES / groups.sum()


def attenuation(caps, side):
    """Share of the top-plate capacitance that belongs to its own groups."""
    top = TOPS[SIDES.index(side)]
    return sum(caps[f"cap_b{side}{group}_{top}"] for group in GROUPS) / caps[f"cap_total_{top}"]


def levels(weights):
    """DAC output of every code 0..1023 from the ten bit weights, MSB first.

    E rests for every code, so it adds a constant and is left out.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.shape[0] < BITS or not np.all(np.isfinite(weights[:BITS])):
        raise ValueError(f"need {BITS} finite bit weights, MSB first")
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS - 1, -1, -1)) & 1
    return bits @ weights[:BITS]


def linearity(output):
    """INL and DNL in LSB against the line through the end codes."""
    output = np.asarray(output, dtype=float)
    if output.shape != (CODES,):
        raise ValueError(f"need {CODES} levels, not {output.shape}")
    lsb = (output[-1] - output[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("the transfer does not rise from code 0 to code 1023")
    inl = (output - output[0]) / lsb - np.arange(CODES)
    dnl = np.diff(output) / lsb - 1
    return inl, dnl


def worst(values):
    """Largest magnitude, and where it lies."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index
