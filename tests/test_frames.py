import math

import numpy as np
import pytest

from fracsar import frames as fr

VDD = 1.8


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def synthetic(raw_codes, k_counts, corr_codes):
    """VALID pulses at 2, 4, 6 us, each sampled by a PHI1 fall 1.75 us earlier."""
    time = np.arange(0, 8e-6, 1e-9)
    columns = {"time": time, "v(xdut.phi1e)": np.zeros_like(time), "v(valid)": np.zeros_like(time),
               "v(inp_src)": 0.75 + 0.1 * np.sin(2 * np.pi * 1e5 * time), "v(inn_src)": np.full_like(time, 0.75)}
    for name, bits in (("raw", 10), ("k", 5), ("corr", 14)):
        for bit in range(bits):
            columns[f"v({name}{bit})"] = np.zeros_like(time)
    for index, (raw, k, corr) in enumerate(zip(raw_codes, k_counts, corr_codes)):
        start = 2e-6 * (index + 1)
        columns["v(xdut.phi1e)"][(time > start - 2e-6) & (time < start - 1.75e-6)] = VDD
        hold = (time >= start - 0.5e-6) & (time < start + 1.5e-6)
        for name, value, bits in (("raw", raw, 10), ("k", k, 5), ("corr", corr, 14)):
            for bit in range(bits):
                columns[f"v({name}{bit})"][hold] = VDD * ((value >> bit) & 1)
        columns["v(valid)"][(time >= start) & (time < start + 62.5e-9)] = VDD
    return columns


def test_frames_read_words_and_sample_instants(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, synthetic([613, 1, 1022], [0, 17, 9], [9785, 16383, 3]))
    found = fr.frames(fr.read_table(path), VDD)
    assert [frame.raw for frame in found] == [613, 1, 1022]
    assert [frame.k for frame in found] == [0, 17, 9]
    assert [frame.corr for frame in found] == [9785, 16383, 3]
    assert [round(frame.sample_time * 1e9) for frame in found] == [250, 2250, 4250]


def test_code_units_scale_and_sign():
    assert fr.code_units(0.0) == pytest.approx(511.5)
    assert fr.code_units(fr.LSB) == pytest.approx(512.5)
    assert fr.code_units(-1.5) == pytest.approx(-0.5)
    assert fr.ideal_code(613.9) == 614
    assert fr.ideal_code(1030.0) == 1023
    assert fr.ideal_code(-3.0) == 0


def test_input_at_interpolates_and_refuses_outside(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, {"time": [0.0, 1e-6], "v(inp_src)": [0.75, 0.85], "v(inn_src)": [0.75, 0.65]})
    table = fr.read_table(path)
    assert fr.input_at(table, 0.5e-6) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        fr.input_at(table, 2e-6)


def test_crossings_both_directions():
    time = np.arange(6.0)
    signal = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 2.0])
    assert list(fr.crossings(time, signal, 1.0, rising=True)) == [0.5, 4.5]
    assert list(fr.crossings(time, signal, 1.0, rising=False)) == [2.5]


@pytest.mark.parametrize("text", ["", "time v(valid)\n", "time v(valid)\n0 1\n1\n", "time v(valid)\n0 abc\n", "time v(valid)\n0 nan\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        fr.read_table(path)


def test_missing_table_and_column_fail(tmp_path):
    with pytest.raises(ValueError):
        fr.read_table(tmp_path / "absent.dat")
    path = tmp_path / "run.dat"
    write_table(path, {"time": [0.0, 1.0]})
    with pytest.raises(ValueError):
        fr.frames(fr.read_table(path), VDD)


def test_check_reads_input_error_and_corr(tmp_path):
    from fracsar import lut

    entries = lut.quantized_tables()[2]
    path = tmp_path / "run.dat"
    write_table(path, synthetic([613, 1, 1022], [0, 17, 9], [lut.corrected_code(613, 0, entries), 5, 3]))
    table = fr.read_table(path)
    checked = fr.check(table, fr.frames(table, VDD), entries)
    assert [item.corr_right for item in checked] == [True, False, False]
    for item in checked:
        expected = fr.code_units(fr.input_at(table, item.frame.sample_time))
        assert item.v == pytest.approx(expected)
        assert item.code_error == abs(item.frame.raw - fr.ideal_code(expected))


def test_supply_current_adds_magnitudes_of_either_sign():
    assert fr.supply_current({"vdd": 10.0, "vrefp": 2.0, "vcm": -0.5}) == 12.5
    assert fr.supply_current({"vdd": 10.0, "vrefp": -2.0, "vcm": 0.5}) == 12.5
    assert fr.supply_current({"vdd": -10.0}) == 10.0


def test_supply_current_refuses_nothing_or_nan():
    with pytest.raises(ValueError):
        fr.supply_current({})
    with pytest.raises(ValueError):
        fr.supply_current({"vdd": math.nan})


def test_sampling_instant_is_the_top_plate_opening(tmp_path):
    path = tmp_path / "run.dat"
    columns = synthetic([613], [0], [9785])
    # PHI1 opens the bottom plates 2 ns after PHI1E opens the top plates
    columns["v(xdut.phi1)"] = np.roll(columns["v(xdut.phi1e)"], 2)
    write_table(path, columns)
    found = fr.frames(fr.read_table(path), VDD)
    assert round(found[0].sample_time * 1e9) == 250
