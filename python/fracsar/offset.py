"""Comparator threshold search, reference levels and offset figures of the comp_offset bench."""

import re
import subprocess

# UNITS ON EACH REFERENCE
# At trial 512 with E at rest, each side holds 512 units on VREFP. VREFN holds the other 511,
# E, the 63 trim units and the dither unit. Moving a unit by 1.5 V moves its top plate by
# 0.5 LSB, so a reference that moves by dv under n units moves the top plate by n dv / 3.0 V.
VREFP_UNITS = 512
VREFN_UNITS = 576
VOLTS_PER_UNIT_LSB = 3.0
VREFP = 1.5
VREFN = 0.0


def reference_levels(input_lsb, trim_p=0, trim_n=0):
    """Reference voltages of both drivers that add input_lsb to V(TOPN) - V(TOPP).

    Half of the input comes from each side, so the top plates keep their common mode. A positive
    input raises VREFN of the N driver and lowers VREFP of the P driver, a negative one does the
    opposite. Trim units that the code moved to VREFP are counted on that reference.
    """
    half = abs(input_lsb) / 2
    levels = {"vrefp_p": VREFP, "vrefn_p": VREFN, "vrefp_n": VREFP, "vrefn_n": VREFN}
    if input_lsb >= 0:
        levels["vrefn_n"] = VREFN + half * VOLTS_PER_UNIT_LSB / (VREFN_UNITS - trim_n)
        levels["vrefp_p"] = VREFP - half * VOLTS_PER_UNIT_LSB / (VREFP_UNITS + trim_p)
    else:
        levels["vrefn_p"] = VREFN + half * VOLTS_PER_UNIT_LSB / (VREFN_UNITS - trim_p)
        levels["vrefp_n"] = VREFP - half * VOLTS_PER_UNIT_LSB / (VREFP_UNITS + trim_n)
    return levels


def trim_bits(trim):
    """T[5:0] of the P and N drivers for a signed trim in units (positive lifts TOPP)."""
    if abs(trim) > 63:
        raise ValueError(f"trim {trim} is outside +-63 units")
    magnitude = abs(trim)
    bits = [(magnitude >> bit) & 1 for bit in reversed(range(6))]
    zeros = [0] * 6
    return (bits, zeros) if trim > 0 else (zeros, bits)


def find_threshold(decide, low, high, resolution, limit):
    """Input at which decide() turns from False to True, by bisection of single decisions.

    decide(u) is True when the comparator gives a one at input u. The search starts on
    [low, high] and widens the bracket by its own width, up to +-limit, when every decision fell
    on one side. Returns (threshold, decisions) with the threshold at the middle of the last
    bracket, whose width is at most resolution.
    """
    if not low < high:
        raise ValueError("empty bracket")
    below, above = None, None
    decisions = []

    def ask(u):
        nonlocal below, above
        one = bool(decide(u))
        decisions.append((u, one))
        if one:
            above = u if above is None else min(above, u)
        else:
            below = u if below is None else max(below, u)
        return one

    while True:
        lo = low if below is None else below
        hi = high if above is None else above
        while hi - lo > resolution:
            middle = (lo + hi) / 2
            if ask(middle):
                hi = middle
            else:
                lo = middle
        if below is None:
            if not ask(low):
                continue
            width = high - low
            low, high = low - width, low
        elif above is None:
            if ask(high):
                continue
            width = high - low
            low, high = high, high + width
        else:
            return (below + above) / 2, decisions
        if low < -limit or high > limit:
            raise RuntimeError(f"no threshold within +-{limit} LSB")


def worst_drift_per_40c(offsets):
    """Largest change of offset over 40 C between neighbouring temperatures, in LSB.

    offsets maps temperature (C) to offset (LSB) and needs two temperatures or more.
    """
    temps = sorted(offsets)
    if len(temps) < 2:
        raise ValueError("drift needs two temperatures")
    return max(40 * abs(offsets[hot] - offsets[cold]) / (hot - cold) for cold, hot in zip(temps, temps[1:]))


# NGSPICE IN PIPE MODE
ERROR = re.compile(
    r"^\s*(Error|ERROR)\b|\berror:|Timestep too small|simulation\(s\) aborted|failed!|singular matrix"
    r"|no such command|no such vector|not available or has zero length", re.I)


class Session:
    """One ngspice process in pipe mode, fed command by command."""

    def __init__(self, folder, log):
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, lines):
        """Send lines, return what ngspice printed for them, and raise on any error."""
        self.count += 1
        marker = f"@@end {self.count}"
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("\n".join(output) + "\n")
                raise RuntimeError("ngspice ended before its commands were done")
            line = line.rstrip("\n")
            if line.strip() == marker:
                break
            output.append(line)
        self.log.write("\n".join(output) + "\n")
        self.log.flush()
        bad = [line for line in output if ERROR.search(line)]
        if bad:
            raise RuntimeError(f"ngspice: {bad[0].strip()}")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def value(output, name):
    """The number that ngspice printed as 'name = number'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    for line in output:
        match = pattern.match(line)
        if match:
            return float(match[1])
    raise RuntimeError(f"ngspice printed no {name}")
