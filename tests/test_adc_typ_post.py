import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np

from fracsar import frames as fr
from fracsar import lut

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "adc_typ_post.py"
VDD = 1.8
TFRAME = 2e-6


def write(path, count, raw_error=0):
    """count frames of DC steps, the first sampled after the judged window opens."""
    time = np.arange(0, 6e-6 + (count + 1) * TFRAME, 5e-9)
    columns = {"time": time, "v(xdut.phi1)": np.zeros_like(time), "v(valid)": np.zeros_like(time),
               "v(inp_src)": np.full_like(time, 0.75), "v(inn_src)": np.full_like(time, 0.75)}
    for name, bits in (("raw", 10), ("k", 5), ("corr", 14)):
        for bit in range(bits):
            columns[f"v({name}{bit})"] = np.zeros_like(time)
    entries = lut.quantized_tables()[2]
    for index in range(count):
        sample = 6.25e-6 + index * TFRAME
        columns["v(xdut.phi1)"][(time > sample - 0.25e-6) & (time < sample)] = VDD
        volts = -1.45 + 0.09 * index
        frame = (time >= sample - 0.5e-6) & (time < sample + 1.5e-6)
        columns["v(inp_src)"][frame] = 0.75 + volts / 2
        columns["v(inn_src)"][frame] = 0.75 - volts / 2
        v = fr.code_units(volts)
        raw = fr.ideal_code(v) + (raw_error if index == 5 else 0)
        k = 0 if raw > v else 17
        hold = (time >= sample + 1.7e-6) & (time < sample + 1.9e-6)
        for name, value, bits in (("raw", raw, 10), ("k", k, 5), ("corr", lut.corrected_code(raw, k, entries), 14)):
            for bit in range(bits):
                columns[f"v({name}{bit})"][hold] = VDD * ((value >> bit) & 1)
        columns["v(valid)"][(time >= sample + 1.75e-6) & (time < sample + 1.8e-6)] = VDD
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"})


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_right_codes_and_one_bad_code(tmp_path):
    write(tmp_path / "adc_typ.dat", 33)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["code_error_lsb"] == 0
    assert figures(done.stdout)["corr_mismatches"] == 0
    write(tmp_path / "adc_typ.dat", 33, raw_error=-2)
    assert figures(run(tmp_path).stdout)["code_error_lsb"] == 2


def test_too_few_frames_fail(tmp_path):
    write(tmp_path / "adc_typ.dat", 20)
    assert run(tmp_path).returncode != 0


def test_missing_or_garbled_data_fail(tmp_path):
    assert run(tmp_path).returncode != 0
    (tmp_path / "adc_typ.dat").write_text("time v(valid)\n0 x\n")
    assert run(tmp_path).returncode != 0
