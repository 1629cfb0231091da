"""Simulation cost of the whole circuit and a reference run, for comparing machines."""

import argparse
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "signoff/fracresidue_sar.toml"
TSTOP = re.compile(r"(?m)^\s*tstop\s*=\s*(\S+)")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(bench, out):
    """Wall and CPU seconds of one bench at tt, alone on one core."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", "1", "--out", str(out)]
    cpu, wall = children_cpu(), time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    wall, cpu = time.monotonic() - wall, children_cpu() - cpu
    (Path(out).parent / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"speed: {' '.join(command)} failed; see {Path(out).parent / f'{bench}.log'}")
    return wall, cpu


def simulated_us(out, bench):
    """Simulated time of the deck, printed by ngspice as tstop."""
    log = Path(out) / "spec" / bench / "tt" / "run.log"
    try:
        found = TSTOP.findall(log.read_text())
    except OSError as error:
        sys.exit(f"speed: {error}")
    if len(found) != 1:
        sys.exit(f"speed: {log} prints tstop {len(found)} times, once expected")
    return float(found[0]) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/speed")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    reference_wall, reference_cpu = timed("comp_noise", out / "comp_noise")
    wall, cpu = timed("adc_typ", out / "adc_typ")
    simulated = simulated_us(out / "adc_typ", "adc_typ")

    print(f"comp_noise at tt: {reference_wall:.1f} s wall, {reference_cpu:.1f} s CPU")
    print(f"adc_typ at tt: {wall:.1f} s wall, {cpu:.1f} s CPU for {simulated:.2f} us simulated")
    print(f"adc_typ CPU per simulated us: {cpu / simulated:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
