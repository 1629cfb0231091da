import importlib.util
from pathlib import Path

import pytest

from fracsar import offset

ROOT = Path(__file__).resolve().parents[1]


def shift_lsb(levels, trim_p=0, trim_n=0):
    """V(TOPN) - V(TOPP) in LSB that the reference levels add, counted unit by unit."""
    top_n = ((levels["vrefn_n"] - offset.VREFN) * (offset.VREFN_UNITS - trim_n)
             + (levels["vrefp_n"] - offset.VREFP) * (offset.VREFP_UNITS + trim_n))
    top_p = ((levels["vrefn_p"] - offset.VREFN) * (offset.VREFN_UNITS - trim_p)
             + (levels["vrefp_p"] - offset.VREFP) * (offset.VREFP_UNITS + trim_p))
    return (top_n - top_p) / offset.VOLTS_PER_UNIT_LSB


# REFERENCE LEVELS

def test_positive_input_moves_vrefn_of_n_and_vrefp_of_p():
    levels = offset.reference_levels(2.0)
    assert levels["vrefn_n"] == pytest.approx(3.0 / 576)
    assert levels["vrefp_p"] == pytest.approx(1.5 - 3.0 / 512)
    assert levels["vrefn_p"] == 0.0
    assert levels["vrefp_n"] == 1.5


def test_negative_input_moves_the_other_side():
    levels = offset.reference_levels(-2.0)
    assert levels["vrefn_p"] == pytest.approx(3.0 / 576)
    assert levels["vrefp_n"] == pytest.approx(1.5 - 3.0 / 512)
    assert levels["vrefn_n"] == 0.0
    assert levels["vrefp_p"] == 1.5


@pytest.mark.parametrize("input_lsb", [-31.5, -0.3, 0.0, 0.07, 12.0])
@pytest.mark.parametrize("trim_p, trim_n", [(0, 0), (21, 0), (0, 63)])
def test_levels_add_the_input(input_lsb, trim_p, trim_n):
    levels = offset.reference_levels(input_lsb, trim_p, trim_n)
    assert shift_lsb(levels, trim_p, trim_n) == pytest.approx(input_lsb, abs=1e-12)


def test_levels_keep_the_common_mode():
    for input_lsb in (-7.0, 7.0):
        levels = offset.reference_levels(input_lsb, 5, 0)
        up_n = (levels["vrefn_n"] * (576 - 0) + (levels["vrefp_n"] - 1.5) * 512) / 3.0
        up_p = (levels["vrefn_p"] * (576 - 5) + (levels["vrefp_p"] - 1.5) * (512 + 5)) / 3.0
        assert up_n + up_p == pytest.approx(0, abs=1e-12)


# TRIM BITS

def test_trim_bits_of_both_signs():
    assert offset.trim_bits(5) == ([0, 0, 0, 1, 0, 1], [0] * 6)
    assert offset.trim_bits(-38) == ([0] * 6, [1, 0, 0, 1, 1, 0])
    assert offset.trim_bits(0) == ([0] * 6, [0] * 6)


def test_trim_bits_refuse_the_range():
    with pytest.raises(ValueError):
        offset.trim_bits(64)
    with pytest.raises(ValueError):
        offset.trim_bits(-64)


# THRESHOLD SEARCH

def test_threshold_inside_the_bracket():
    found, decisions = offset.find_threshold(lambda u: u > 2.3, -16, 16, 1 / 8, 64)
    assert abs(found - 2.3) <= 1 / 16
    assert len(decisions) == 8


def test_threshold_of_either_sign():
    for true in (-9.71, 9.71):
        found, _ = offset.find_threshold(lambda u: u > true, -16, 16, 1 / 16, 64)
        assert abs(found - true) <= 1 / 32


def test_threshold_beyond_the_bracket_widens_it():
    for true in (-40.2, 23.4):
        found, decisions = offset.find_threshold(lambda u: u > true, -1, 1, 1 / 8, 64)
        assert abs(found - true) <= 1 / 16
        assert all(one == (u > true) for u, one in decisions)


def test_threshold_on_an_edge():
    found, _ = offset.find_threshold(lambda u: u >= 1.0, -1, 1, 1 / 8, 64)
    assert abs(found - 1.0) <= 1 / 16


def test_threshold_beyond_the_limit_fails():
    with pytest.raises(RuntimeError):
        offset.find_threshold(lambda u: u > 100, -16, 16, 1 / 8, 64)
    with pytest.raises(RuntimeError):
        offset.find_threshold(lambda u: False, -16, 16, 1 / 8, 64)


def test_failed_decision_fails_the_search():
    def decide(u):
        raise RuntimeError("undecided")
    with pytest.raises(RuntimeError):
        offset.find_threshold(decide, -16, 16, 1 / 8, 64)
    with pytest.raises(ValueError):
        offset.find_threshold(lambda u: u > 0, 1, 1, 1 / 8, 64)


# DRIFT

def test_drift_known_answer():
    drift = offset.worst_drift_per_40c({-40: 0.0, 27: 0.67, 125: 0.67})
    assert drift == pytest.approx(0.4)


def test_drift_takes_the_worst_segment_in_both_orders():
    cold_worse = {-40: 1.0, 27: 0.0, 125: 0.98}
    hot_worse = {-40: 0.0, 27: 0.0, 125: -0.98 * 98 / 40}
    assert offset.worst_drift_per_40c(cold_worse) == pytest.approx(40 / 67)
    assert offset.worst_drift_per_40c(hot_worse) == pytest.approx(0.98)
    assert offset.worst_drift_per_40c({125: 0.5, -40: 0.5, 27: 0.0}) == pytest.approx(0.5 * 40 / 67)


def test_drift_needs_two_temperatures():
    with pytest.raises(ValueError):
        offset.worst_drift_per_40c({27: 1.0})


# NGSPICE OUTPUT

def test_value_reads_a_printed_number():
    assert offset.value(["noise", "  op12_3   =  1.799e+00  "], "op12_3") == pytest.approx(1.799)
    assert offset.value(["a = 2", "ab = 3"], "ab") == 3


def test_value_missing_or_garbled_fails():
    with pytest.raises(RuntimeError):
        offset.value(["other = 1"], "op1")
    with pytest.raises(ValueError):
        offset.value(["op1 = nan-ish"], "op1")


def test_session_runs_and_fails(tmp_path):
    (tmp_path / "rc.sp").write_text("rc\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.end\n")
    session = offset.Session(tmp_path, tmp_path / "rc.log")
    try:
        out = session.run(["source rc.sp", "op", "print v(b)"])
        assert offset.value(out, "v(b)") == pytest.approx(0.75)
        with pytest.raises(RuntimeError):
            session.run(["print v(nowhere)"])
        with pytest.raises(RuntimeError):
            session.run(["no_such_step"])
        with pytest.raises(RuntimeError):
            session.run(["meas tran late find v(b) at=1n"])
    finally:
        session.close()
    assert "v(b)" in (tmp_path / "rc.log").read_text()


# BENCH

def test_bench_takes_the_temperature_range_of_the_specification():
    spec = importlib.util.spec_from_file_location("comp_offset", ROOT / "bench/comp_offset.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    assert bench.temperature_range() == (-40, 125)
