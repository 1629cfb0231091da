import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fracsar import calibration as cal

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/fracsar_lut_pkg.sv", "rtl/fracsar_logic.sv", "tests/calibration_tb.sv"]


def test_coarse_and_vote_estimates():
    assert cal.coarse_estimate(512) == 1
    assert cal.coarse_estimate(511) == -1
    assert cal.coarse_estimate(520) == 17
    # MSB 1: repeats a quarter LSB above mid-scale, a majority of ones adds nothing
    assert cal.vote_estimate(512, 17) == 1
    assert cal.vote_estimate(512, 0) == 0
    # MSB 0: a minority of ones takes a unit away
    assert cal.vote_estimate(511, 17) == 0
    assert cal.vote_estimate(511, 0) == -1
    assert cal.vote_estimate(511, 9) == 0
    assert cal.vote_estimate(511, 8) == -1


def test_mean_of_votes_rounds_half_toward_zero():
    assert [cal.mean_of_votes(total) for total in (0, 1, 2, 3, 4, 6, 7)] == [0, 0, 0, 1, 1, 1, 2]
    assert [cal.mean_of_votes(-total) for total in (0, 1, 2, 3, 4, 6, 7)] == [0, 0, 0, -1, -1, -1, -2]


def test_silent_comparator_is_trimmed_within_a_quarter_lsb():
    for offset in np.linspace(-31.3, 31.3, 2001):
        trim = cal.noiseless_trim(offset)
        assert abs(cal.residual(offset, trim)) <= 0.25 + 1e-9, offset


def test_trim_sign_follows_the_offset():
    assert cal.noiseless_trim(5.9) == 12
    assert cal.noiseless_trim(-5.9) == -12
    assert cal.noiseless_trim(0.3) == 1
    assert cal.noiseless_trim(-0.3) == -1
    assert cal.noiseless_trim(0.1) == 0


def test_trim_saturates_at_the_range():
    assert cal.noiseless_trim(40.0) == cal.TRIM_LIMIT
    assert cal.noiseless_trim(-40.0) == -cal.TRIM_LIMIT


def test_frames_of_a_silent_comparator():
    # offset 0.3 LSB, trimmed by one unit: the point lies at 511.3
    assert cal.noiseless_frame(0.3, 1, False) == (511, 17)
    # untrimmed at 511.8, the dither moves the repeats to 512.05 against RAW 512
    assert cal.noiseless_frame(0.3, 0, True) == (512, 17)
    assert cal.noiseless_frame(0.1, 0, True) == (512, 0)


def run_logic(tmp_path, cases):
    (tmp_path / "calibration_cases.txt").write_text("".join(f"{offset:.6f} {code:.4f}\n" for offset, code in cases))
    binary = tmp_path / "calibration.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(ROOT / name) for name in RTL],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path, check=True, capture_output=True, text=True)
    found = re.findall(r"(?m)^case (\S+) (\S+) trim (-?\d+) raw (-?\d+) cycles (\d+)$", done.stdout)
    assert len(found) == len(cases), done.stdout + done.stderr
    return [(int(trim), int(raw), int(cycles)) for _, _, trim, raw, cycles in found]


def test_logic_loads_the_same_trim(tmp_path):
    offsets = [0.0, 1e-7, -1e-7, 0.1, 0.3, -0.3, 0.26, -0.26, 0.74, -0.74, 5.9, -5.9, 17.4, -23.1, 31.4, -31.4, 40.0]
    cases = [(offset, 300.3) for offset in offsets]
    for (trim, raw, cycles), offset in zip(run_logic(tmp_path, cases), offsets):
        assert trim == cal.noiseless_trim(offset), offset
        # the first result converts with the residual offset, within a hold frame and six calibration frames
        assert raw == round(300.3 + cal.residual(offset, trim)), offset
        assert cycles <= 2 + 8 * 32


def test_first_result_after_calibration_near_the_ends(tmp_path):
    cases = [(2.6, 1021.1), (-2.6, 2.4), (0.0, 1023.2), (0.0, -0.3)]
    results = run_logic(tmp_path, cases)
    assert [raw for _, raw, _ in results] == [1021, 2, 1023, 0]
