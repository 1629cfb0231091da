import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fracsar import frames as fr
from fracsar import lut

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


adc = load("adc")


def table_of(results, inputs):
    """A read-back table with one VALID per frame, each sampling its own DC input."""
    time = np.arange(0, adc.FIRST_TRACK + 9 * adc.TFRAME, 2e-9)
    table = {"time": time, "v(xdut.phi1)": np.zeros_like(time), "v(valid)": np.zeros_like(time),
             "v(inp_src)": np.full_like(time, 0.75), "v(inn_src)": np.full_like(time, 0.75)}
    for name, bits in (("raw", 10), ("k", 5), ("corr", 14)):
        for bit in range(bits):
            table[f"v({name}{bit})"] = np.zeros_like(time)
    for index, ((raw, k, corr), volts) in enumerate(zip(results, inputs)):
        track = adc.FIRST_TRACK + index * adc.TFRAME
        window = (time >= track) & (time < track + adc.TFRAME)
        table["v(inp_src)"][window] = 0.75 + volts / 2
        table["v(inn_src)"][window] = 0.75 - volts / 2
        table["v(xdut.phi1)"][(time > track) & (time < track + 4 * adc.TCLK)] = VDD
        valid = track + 31.5 * adc.TCLK
        for name, value, bits in (("raw", raw, 10), ("k", k, 5), ("corr", corr, 14)):
            for bit in range(bits):
                table[f"v({name}{bit})"][(time >= valid - 5e-9) & (time < valid + adc.TFRAME)] = VDD * ((value >> bit) & 1)
        table["v(valid)"][(time >= valid) & (time < valid + adc.TCLK)] = VDD
    return table


def good_frames():
    entries = lut.quantized_tables()[adc.LUT_SELECT]
    results, inputs = [], []
    for v in adc.DC_INPUTS:
        raw = fr.ideal_code(v)
        k = 0 if raw - v > 0 else lut.REPEATS
        results.append((raw, k, lut.corrected_code(raw, k, entries)))
        inputs.append((v - fr.CODE_OFFSET) * fr.LSB)
    results += [(511, 17, 0), (512, 0, 1)]
    inputs += [adc.TEST_VOLTS] * 2
    return results, inputs


def test_right_frames_give_zero_errors():
    figures = adc.judge(table_of(*good_frames()), VDD)
    assert figures == {"frames_valid": 6, "startup_error_lsb": 0, "code_error_lsb": 0, "k_errors": 0,
                       "corr_errors": 0, "test_errors": 0}


def test_each_kind_of_error_is_counted():
    results, inputs = good_frames()
    results[1] = (results[1][0] + 2, results[1][1], results[1][2])
    results[2] = (results[2][0], lut.REPEATS - results[2][1], results[2][2])
    results[5] = (512, 0, 0)
    figures = adc.judge(table_of(results, inputs), VDD)
    assert figures["code_error_lsb"] == 2
    assert figures["k_errors"] == 1
    assert figures["corr_errors"] == 2
    assert figures["test_errors"] == 1
    assert figures["startup_error_lsb"] == 0


def test_startup_error_is_the_first_frame():
    results, inputs = good_frames()
    results[0] = (results[0][0] - 3, results[0][1], results[0][2])
    assert adc.judge(table_of(results, inputs), VDD)["startup_error_lsb"] == 3


def test_no_valid_fails_start_up():
    assert adc.judge(table_of([], []), VDD)["startup_error_lsb"] == 1023


def test_missing_frames_count_as_errors():
    results, inputs = good_frames()
    figures = adc.judge(table_of(results[:3], inputs[:3]), VDD)
    assert figures["code_error_lsb"] == 1023
    assert figures["k_errors"] == 1
    assert figures["test_errors"] == 2


def test_input_steps_land_between_samples():
    steps = adc.input_steps()
    assert steps[0][1] == pytest.approx((adc.DC_INPUTS[0] - fr.CODE_OFFSET) * fr.LSB)
    assert steps[-1][1] == pytest.approx(adc.TEST_VOLTS)
    for time, _ in steps[1:]:
        phase = (time - adc.FIRST_TRACK) % adc.TFRAME
        assert 4 * adc.TCLK < phase < adc.TFRAME - adc.TCLK
