#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# the package of this tree, never an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fracsar import inl


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("dac_inl_post: give the run log, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        text = log.read_text()
    except OSError as error:
        print(f"dac_inl_post: cannot read {log}: {error.strerror}", file=sys.stderr)
        return 2

    try:
        caps = inl.read_capacitances(text)
        weights = inl.bit_weights(caps)
        integral, differential = inl.linearity(inl.levels(weights))
        inl_lsb, inl_code = inl.worst(integral)
        dnl_lsb, dnl_step = inl.worst(differential)
    except ValueError as error:
        print(f"dac_inl_post: {log}: {error}", file=sys.stderr)
        return 1

    print(f"inl_lsb = {inl_lsb:.6f}")
    print(f"inl_code = {inl_code}")
    print(f"dnl_lsb = {dnl_lsb:.6f}")
    print(f"dnl_code = {dnl_step + 1}")
    for side in inl.SIDES:
        for group, units in zip(inl.GROUPS, inl.unit_weights(caps, side)):
            print(f"weight_{side}{group} = {units:.6f}")
        print(f"attenuation_{side} = {inl.attenuation(caps, side):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
