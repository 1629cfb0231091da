"""Code error and CORR check of the adc_typ run."""

import math
import os
import sys
from pathlib import Path

# the package of this tree, never an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fracsar import frames as fr
from fracsar import lut

JUDGE_FROM = 3.5e-6
FRAMES_NEEDED = 32
LUT_SELECT = 2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = fr.read_table(folder / "adc_typ.dat")
    judged = [frame for frame in fr.frames(table, vdd) if frame.sample_time >= JUDGE_FROM]
    if len(judged) < FRAMES_NEEDED:
        print(f"error: only {len(judged)} judged frames, {FRAMES_NEEDED} needed", file=sys.stderr)
        return 1

    entries = lut.quantized_tables()[LUT_SELECT]
    errors, mismatches, rows = [], 0, ["sample_time_s,v,raw,k,corr"]
    for frame in judged:
        v = fr.code_units(fr.input_at(table, frame.sample_time))
        errors.append(abs(frame.raw - fr.ideal_code(v)))
        mismatches += frame.corr != lut.corrected_code(frame.raw, frame.k, entries)
        rows.append(f"{frame.sample_time:.9e},{v:.4f},{frame.raw},{frame.k},{frame.corr}")
    (folder / "codes.csv").write_text("\n".join(rows) + "\n")

    worst = max(range(len(errors)), key=errors.__getitem__)
    print(f"frames_judged = {len(judged)}")
    print(f"code_error_lsb = {errors[worst]}")
    print(f"worst_frame_time_us = {judged[worst].sample_time * 1e6:.4f}")
    print(f"corr_mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
