"""Code error, CORR check and supply current of the adc_typ run."""

import os
import re
import sys
from pathlib import Path

# the package of this tree, never an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fracsar import frames as fr
from fracsar import lut

JUDGE_FROM = 12.4e-6
FRAMES_NEEDED = 12
LUT_SELECT = 2
CURRENTS = ("vdd_ua", "vrefp_ua", "vrefn_ua", "vcm_ua")

# the judged inputs must reach both ends of the range and its middle
REACH_LOW, REACH_HIGH, REACH_MIDDLE = 16, 1007, 64


def fail(message):
    print(f"adc_typ_post: {message}", file=sys.stderr)
    sys.exit(1)


def printed_currents(log):
    currents = {}
    for name in CURRENTS:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if len(found) != 1:
            fail(f"run.log prints {name} {len(found)} times, once expected")
        try:
            currents[name] = float(found[0])
        except ValueError:
            fail(f"run.log prints {name} = {found[0]}, not a number")
    return currents


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        table = fr.read_table(folder / "adc_typ.dat")
        log = (folder / "run.log").read_text()
    except (ValueError, OSError) as error:
        fail(str(error))
    judged = [frame for frame in fr.frames(table, vdd) if frame.sample_time >= JUDGE_FROM]
    if len(judged) < FRAMES_NEEDED:
        fail(f"only {len(judged)} judged frames, {FRAMES_NEEDED} needed")

    checked = fr.check(table, judged, lut.quantized_tables()[LUT_SELECT])
    inputs = [item.v for item in checked]
    if min(inputs) > REACH_LOW or max(inputs) < REACH_HIGH or min(abs(v - fr.CODE_OFFSET) for v in inputs) > REACH_MIDDLE:
        fail(f"the judged inputs span {min(inputs):.1f} to {max(inputs):.1f} and miss an end or the middle")

    rows = ["sample_time_s,v,raw,k,corr"]
    rows += [f"{item.frame.sample_time:.9e},{item.v:.4f},{item.frame.raw},{item.frame.k},{item.frame.corr}" for item in checked]
    (folder / "codes.csv").write_text("\n".join(rows) + "\n")

    worst = max(checked, key=lambda item: item.code_error)
    print(f"frames_judged = {len(checked)}")
    print(f"code_error_lsb = {worst.code_error}")
    print(f"worst_frame_time_us = {worst.frame.sample_time * 1e6:.4f}")
    print(f"corr_mismatches = {sum(not item.corr_right for item in checked)}")
    print(f"supply_ua = {fr.supply_current(printed_currents(log)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
