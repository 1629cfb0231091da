import math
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
FIRST_SAMPLE = 12.6e-6
CURRENTS = "vdd_ua = 5.0\nvrefp_ua = 0.25\nvrefn_ua = -0.125\nvcm_ua = -0.0625\n"


def sine_inputs(count):
    """One period of a 0.995 full-scale sine over count frames, in volts."""
    return [0.995 * 1.5 * math.sin(2 * math.pi * index / count) for index in range(count)]


def write(path, inputs, raw_errors=None, corr_errors=()):
    """One frame per input, sampled from FIRST_SAMPLE on, with its ideal code and K."""
    raw_errors = raw_errors or {}
    time = np.arange(0, FIRST_SAMPLE + (len(inputs) + 1) * TFRAME, 5e-9)
    columns = {"time": time, "v(xdut.phi1e)": np.zeros_like(time), "v(valid)": np.zeros_like(time),
               "v(inp_src)": np.full_like(time, 0.75), "v(inn_src)": np.full_like(time, 0.75)}
    for name, bits in (("raw", 10), ("k", 5), ("corr", 14)):
        for bit in range(bits):
            columns[f"v({name}{bit})"] = np.zeros_like(time)
    entries = lut.quantized_tables()[2]
    for index, volts in enumerate(inputs):
        sample = FIRST_SAMPLE + index * TFRAME
        columns["v(xdut.phi1e)"][(time > sample - 0.25e-6) & (time < sample)] = VDD
        frame = (time >= sample - 0.5e-6) & (time < sample + 1.5e-6)
        columns["v(inp_src)"][frame] = 0.75 + volts / 2
        columns["v(inn_src)"][frame] = 0.75 - volts / 2
        v = fr.code_units(volts)
        raw = fr.ideal_code(v) + raw_errors.get(index, 0)
        k = 0 if raw > v else 17
        corr = lut.corrected_code(raw, k, entries) + (1 if index in corr_errors else 0)
        hold = (time >= sample + 1.7e-6) & (time < sample + 1.9e-6)
        for name, value, bits in (("raw", raw, 10), ("k", k, 5), ("corr", corr, 14)):
            for bit in range(bits):
                columns[f"v({name}{bit})"][hold] = VDD * ((value >> bit) & 1)
        columns["v(valid)"][(time >= sample + 1.75e-6) & (time < sample + 1.8e-6)] = VDD
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def run(folder, log=CURRENTS):
    if log is not None:
        (folder / "run.log").write_text(log)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"})


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_right_codes(tmp_path):
    write(tmp_path / "adc_typ.dat", sine_inputs(12))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["frames_judged"] == 12
    assert found["code_error_lsb"] == 0
    assert found["corr_mismatches"] == 0
    assert (tmp_path / "codes.csv").read_text().count("\n") == 13


def test_worst_code_error_in_both_orders(tmp_path):
    write(tmp_path / "adc_typ.dat", sine_inputs(12), raw_errors={2: -1, 7: 3})
    found = figures(run(tmp_path).stdout)
    assert found["code_error_lsb"] == 3
    assert abs(found["worst_frame_time_us"] - (FIRST_SAMPLE + 7 * TFRAME) * 1e6) < 0.01
    write(tmp_path / "adc_typ.dat", sine_inputs(12), raw_errors={2: 3, 7: -1})
    found = figures(run(tmp_path).stdout)
    assert found["code_error_lsb"] == 3
    assert abs(found["worst_frame_time_us"] - (FIRST_SAMPLE + 2 * TFRAME) * 1e6) < 0.01


def test_wrong_corr_is_counted(tmp_path):
    write(tmp_path / "adc_typ.dat", sine_inputs(12), corr_errors=(4, 9))
    assert figures(run(tmp_path).stdout)["corr_mismatches"] == 2


def test_supply_adds_every_source_whatever_its_sign(tmp_path):
    write(tmp_path / "adc_typ.dat", sine_inputs(12))
    assert figures(run(tmp_path).stdout)["supply_ua"] == 5.4375
    flipped = CURRENTS.replace("= -", "= ").replace("vrefp_ua = 0.25", "vrefp_ua = -0.25")
    assert figures(run(tmp_path, flipped).stdout)["supply_ua"] == 5.4375


def test_missing_or_repeated_current_fails(tmp_path):
    write(tmp_path / "adc_typ.dat", sine_inputs(12))
    assert run(tmp_path, CURRENTS.replace("vcm_ua = -0.0625\n", "")).returncode != 0
    assert run(tmp_path, CURRENTS + "vdd_ua = 4.0\n").returncode != 0
    assert run(tmp_path, CURRENTS.replace("5.0", "nan")).returncode != 0
    (tmp_path / "run.log").unlink()
    assert run(tmp_path, None).returncode != 0


def test_too_few_frames_fail(tmp_path):
    write(tmp_path / "adc_typ.dat", sine_inputs(12)[:11])
    assert run(tmp_path).returncode != 0


def test_inputs_that_miss_an_end_fail(tmp_path):
    write(tmp_path / "adc_typ.dat", [0.5 * volts for volts in sine_inputs(12)])
    assert run(tmp_path).returncode != 0


def test_missing_or_garbled_data_fail(tmp_path):
    assert run(tmp_path).returncode != 0
    (tmp_path / "adc_typ.dat").write_text("time v(valid)\n0 x\n")
    assert run(tmp_path).returncode != 0
