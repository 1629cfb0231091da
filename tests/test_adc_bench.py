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


def table_of(results, inputs, trim=-5, calibration_frames=5, hold_cycles=3.5):
    """A read-back table with calibration frames, then one VALID per frame, each sampling its own DC input."""
    time = np.arange(0, adc.FIRST_TRACK + 11 * adc.TFRAME, 2e-9)
    table = {"time": time, "v(xdut.phi1e)": np.zeros_like(time),
             "v(xdut.test_mode)": np.zeros_like(time), "v(valid)": np.zeros_like(time),
             "v(inp_src)": np.full_like(time, 0.75), "v(inn_src)": np.full_like(time, 0.75)}
    for name, bits in (("raw", 10), ("k", 5), ("corr", 14), ("xdut.tp", 6), ("xdut.tn", 6)):
        for bit in range(bits):
            table[f"v({name}{bit})"] = np.zeros_like(time)
    for frame in range(calibration_frames):
        track = adc.FIRST_TRACK - (calibration_frames - frame) * adc.TFRAME
        table["v(xdut.test_mode)"][(time > track - adc.TCLK) & (time < track + adc.TFRAME - adc.TCLK)] = VDD
        table["v(xdut.phi1e)"][(time > track) & (time < track + 3.5 * adc.TCLK)] = VDD
        if frame == 0:
            side = "xdut.tp" if trim > 0 else "xdut.tn"
            for bit in range(6):
                table[f"v({side}{bit})"][time > track + adc.TFRAME] = VDD * ((abs(trim) >> bit) & 1)
    for index, ((raw, k, corr), volts) in enumerate(zip(results, inputs)):
        track = adc.FIRST_TRACK + index * adc.TFRAME
        window = (time >= track) & (time < track + adc.TFRAME)
        table["v(inp_src)"][window] = 0.75 + volts / 2
        table["v(inn_src)"][window] = 0.75 - volts / 2
        table["v(xdut.phi1e)"][(time > track) & (time < track + hold_cycles * adc.TCLK)] = VDD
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
    assert figures == {"frames_valid": len(adc.DC_INPUTS) + 2, "calibration_frames": 5, "trim_units": -5, "startup_error_lsb": 0,
                       "code_error_lsb": 0, "k_errors": 0, "corr_errors": 0, "test_errors": 0}


def test_calibration_frames_and_trim_of_either_sign():
    figures = adc.judge(table_of(*good_frames(), trim=37, calibration_frames=3), VDD)
    assert (figures["calibration_frames"], figures["trim_units"]) == (3, 37)
    figures = adc.judge(table_of(*good_frames(), trim=-1, calibration_frames=6), VDD)
    assert (figures["calibration_frames"], figures["trim_units"]) == (6, -1)


def test_each_kind_of_error_is_counted():
    results, inputs = good_frames()
    results[1] = (results[1][0] + 2, results[1][1], results[1][2])
    results[2] = (results[2][0], lut.REPEATS - results[2][1], results[2][2])
    results[len(adc.DC_INPUTS) + 1] = (512, 0, 0)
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
    last = len(adc.DC_INPUTS) - 1
    figures = adc.judge(table_of(results[:last], inputs[:last]), VDD)
    assert figures["code_error_lsb"] == 1023
    assert figures["k_errors"] == 1
    assert figures["corr_errors"] == 1
    assert figures["test_errors"] == 2


def test_worst_code_error_in_both_orders():
    for first, second in ((1, 4), (4, 1)):
        results, inputs = good_frames()
        results[0] = (results[0][0] + first, results[0][1], results[0][2])
        results[3] = (results[3][0] - second, results[3][1], results[3][2])
        assert adc.judge(table_of(results, inputs), VDD)["code_error_lsb"] == 4


def test_input_steps_land_between_samples():
    steps = adc.input_steps()
    assert steps[0][1] == pytest.approx((adc.DC_INPUTS[0] - fr.CODE_OFFSET) * fr.LSB)
    assert steps[-1][1] == pytest.approx(adc.TEST_VOLTS)
    for time, _ in steps[1:]:
        phase = (time - adc.FIRST_TRACK) % adc.TFRAME
        assert 4 * adc.TCLK < phase < adc.TFRAME - adc.TCLK


def test_stress_nodes_reach_samplers_pair_and_top_plates(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text()
                             for cell in ("sar_sampler", "sar_dac_drv", "sar_cdac_array", "sar_comp", "sar_clkgen")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    (tmp_path / "fracsar_top.spice").write_text((ROOT / "spice" / "fracsar_top.spice").read_text())
    (tmp_path / "adc_frame.spice").write_text((ROOT / "bench" / "adc_frame.spice").read_text())
    nodes = adc.stress_nodes(tmp_path)
    for node in ("xdut.xsp.boost", "xdut.xsn.well", "xdut.xcomp.xc.s", "xdut.xcomp.x1", "xdut.topp", "xdut.topn", "inp"):
        assert node in nodes
    assert not any(node.startswith("xdut.xcomp.xc.xm3") for node in nodes)


# MODEL AGAINST THE TRANSISTORS
def ideal_weights():
    from fracsar import model
    return {name: value for name, value in model.ideal_params().items() if name in model.weight_names()}


def stub_model(monkeypatch, rows):
    """The model bench's block runs replaced: the model records one line per code of rows."""
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(adc.model_bench, "array_parameters", lambda folder, temp: (ideal_weights(), 0.0))
    monkeypatch.setattr(adc.model_bench, "build", lambda folder: folder / "model_tb.vvp")

    def simulate(folder, binary, label, params, *plusargs):
        output = folder / f"{label}.txt"
        output.write_text("".join(f"{code} 0 {16 * code} {code - 511.5:.6f}\n" for code in rows))
        return output

    monkeypatch.setattr(adc.model_bench, "simulate", simulate)


@pytest.mark.parametrize("rows", [[100, 901, 2], [100, 901, 2, 1021, 512], []],
                         ids=["fewer", "more", "none"])
def test_model_record_of_another_length_fails(tmp_path, monkeypatch, rows):
    stub_model(monkeypatch, rows)
    with pytest.raises((RuntimeError, ValueError), match="DC frames|empty"):
        adc.model_error(tmp_path, table_of(*good_frames()), VDD)


def test_model_record_of_every_dc_input_is_compared(tmp_path, monkeypatch):
    results, _ = good_frames()
    codes = [raw for raw, _, _ in results[:len(adc.DC_INPUTS)]]
    stub_model(monkeypatch, [codes[0] + 3] + codes[1:])
    assert adc.model_error(tmp_path, table_of(*good_frames()), VDD) == 3


def test_model_run_on_the_dc_inputs_matches_ideal_frames(tmp_path, monkeypatch):
    # the model itself, under Icarus: it must take every parameter that model_error gives
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(adc.model_bench, "array_parameters", lambda folder, temp: (ideal_weights(), 0.0))
    assert adc.model_error(tmp_path, table_of(*good_frames()), VDD) == 0
    assert (tmp_path / "model_dc.txt").read_text().count("\n") == len(adc.DC_INPUTS)


# REPEATS MEMORY
LSB_TOP = 2.6e-3


def top_plates(results, drift_volts):
    """V(TOPP) and V(TOPN) at 0.25 LSB from the repeats' threshold, each frame kicked by its own
    step at the repeat clocks of cycles 14 to 29, whose kicks the reads before cycles 15 to 30 see."""
    time = np.arange(0, adc.FIRST_TRACK + 11 * adc.TFRAME, 0.1e-9)
    difference = np.zeros_like(time)
    for index, (value, step) in enumerate(zip(adc.DC_INPUTS, drift_volts)):
        start = adc.FIRST_TRACK + index * adc.TFRAME + 0.5 * adc.TCLK
        raw = results[index][0]
        frame = (time >= start) & (time < start + adc.TFRAME)
        difference[frame] = (value - raw) * LSB_TOP
        for cycle in range(14, 30):
            difference[frame & (time >= start + cycle * adc.TCLK)] += step
    return {"time": time, "v(xdut.topp)": 0.75 + difference / 2, "v(xdut.topn)": 0.75 - difference / 2}


def test_repeats_memory_is_the_largest_drift_over_a_frame_in_lsb():
    results, inputs = good_frames()
    # PHI1E falls 1 ns after the falling CLK edge of cycle 3, as the clock generator gives it
    table = table_of(results, inputs, hold_cycles=4 + 1e-9 / adc.TCLK)
    drift = [0.0] * len(adc.DC_INPUTS)
    drift[1] = -1e-6
    memory, lsb_mv = adc.repeats_memory(table, top_plates(results, drift), VDD)
    assert lsb_mv == pytest.approx(1e3 * LSB_TOP, rel=1e-6)
    assert memory == pytest.approx(16 * 1e-6 / LSB_TOP, rel=1e-6)


def test_repeats_memory_needs_residues_of_both_signs(monkeypatch):
    monkeypatch.setattr(adc, "DC_INPUTS", tuple(round(value) + 0.25 for value in adc.DC_INPUTS))
    results, inputs = good_frames()
    table = table_of(results, inputs, hold_cycles=4 + 1e-9 / adc.TCLK)
    plates = top_plates(results, [0.0] * len(adc.DC_INPUTS))
    with pytest.raises(RuntimeError, match="one side"):
        adc.repeats_memory(table, plates, VDD)


def test_repeats_memory_without_frames_is_no_figure():
    memory, lsb_mv = adc.repeats_memory(table_of([], []), top_plates([], []), VDD)
    assert np.isnan(memory) and np.isnan(lsb_mv)
