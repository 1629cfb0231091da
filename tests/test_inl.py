import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fracsar import inl

POST = Path(__file__).resolve().parents[1] / "bench" / "dac_inl_post.py"
UNIT = 5.45e-15
TOP_WIRING = 180e-15


def array_caps(extra=None):
    """Capacitances of an ideal array, with extra units added to some groups."""
    extra = extra or {}
    caps = {}
    for side, top, other in (("p", "topp", "topn"), ("n", "topn", "topp")):
        total = TOP_WIRING
        for group in inl.GROUPS:
            units = (1 if group == "e" else 2 ** int(group)) + extra.get(f"{side}{group}", 0)
            caps[f"cap_b{side}{group}_{top}"] = units * UNIT
            caps[f"cap_b{side}{group}_{other}"] = 0.0
            total += units * UNIT
        caps[f"cap_total_{top}"] = total
    return caps


def log_text(caps):
    return "".join(f"{name} = {value:.10e}\n" for name, value in caps.items())


def test_ideal_array_is_linear():
    integral, differential = inl.linearity(inl.levels(inl.bit_weights(array_caps())))
    assert inl.worst(integral)[0] < 1e-9
    assert inl.worst(differential)[0] < 1e-9


def test_one_extra_msb_unit_on_one_side():
    # One unit more in P9 moves the MSB by a / (a + b) of an LSB, with a and b the
    # unit steps of the two sides (each side attenuated by its own total).
    caps = array_caps({"p9": 1})
    total_p = 1025 * UNIT + TOP_WIRING
    total_n = 1024 * UNIT + TOP_WIRING
    error = (1 / total_p) / (1 / total_p + 1 / total_n)
    integral, differential = inl.linearity(inl.levels(inl.bit_weights(caps)))
    expected = 511 * error / (1023 + error)
    assert inl.worst(integral)[0] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.2495, abs=1e-3)
    assert integral[511] < 0 < integral[512]
    assert differential[511] == pytest.approx(1022 * error / (1023 + error), rel=1e-9)


def test_short_msb_gives_the_opposite_sign():
    integral, _ = inl.linearity(inl.levels(inl.bit_weights(array_caps({"n9": -2}))))
    assert integral[511] > 0 > integral[512]
    assert inl.worst(integral)[0] == pytest.approx(0.5, rel=0.01)


def test_known_weights():
    weights = [512 + 1.0] + [2.0**bit for bit in range(8, -1, -1)]
    integral, differential = inl.linearity(inl.levels(weights))
    assert inl.worst(integral)[0] == pytest.approx(511 / 1024)
    assert integral[511] == pytest.approx(-511 / 1024)
    assert differential[511] == pytest.approx(1022 / 1024)


def test_unit_weights_and_attenuation():
    caps = array_caps({"p9": 1})
    units = inl.unit_weights(caps, "p")
    assert units[0] == pytest.approx(1024 * 513 / 1025)
    assert units[-1] == pytest.approx(1024 / 1025)
    assert inl.unit_weights(caps, "n")[0] == pytest.approx(512)
    assert inl.attenuation(caps, "n") == pytest.approx(1024 * UNIT / (1024 * UNIT + TOP_WIRING))


def test_worst_in_both_orders():
    assert inl.worst([-0.4, 0.3]) == (pytest.approx(0.4), 0)
    assert inl.worst([0.3, -0.4]) == (pytest.approx(0.4), 1)
    assert inl.worst([0.5, -0.2]) == (pytest.approx(0.5), 0)
    assert inl.worst([-0.2, 0.5]) == (pytest.approx(0.5), 1)


def test_cross_coupling_counts_against_the_plate_move():
    caps = array_caps()
    caps["cap_bn8_topp"] = 2 * UNIT
    caps["cap_total_topp"] += 2 * UNIT
    weights = inl.bit_weights(caps)
    plain = inl.bit_weights(array_caps())
    assert weights[1] < plain[1]


def test_round_trip_through_text():
    caps = array_caps({"p3": 0.5})
    assert inl.read_capacitances(log_text(caps)) == pytest.approx(caps, rel=1e-9)


def test_missing_capacitance_is_refused():
    caps = array_caps()
    del caps["cap_bn4_topn"]
    with pytest.raises(inl.CapacitanceError, match="cap_bn4_topn"):
        inl.read_capacitances(log_text(caps))


def test_garbled_capacitance_is_refused():
    text = log_text(array_caps()).replace("cap_bp7_topp = ", "cap_bp7_topp = x", 1)
    with pytest.raises(inl.CapacitanceError, match="cap_bp7_topp"):
        inl.read_capacitances(text)
    with pytest.raises(inl.CapacitanceError, match="not a capacitance"):
        inl.read_capacitances(log_text(array_caps()) + "cap_bp7_topp = nan\n")
    with pytest.raises(inl.CapacitanceError, match="no capacitance"):
        inl.read_capacitances(log_text(array_caps({"p0": -1})))


def test_flat_or_falling_transfer_is_refused():
    with pytest.raises(ValueError):
        inl.linearity(np.zeros(inl.CODES))
    with pytest.raises(ValueError):
        inl.linearity(np.arange(100.0))


def run_post(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(POST), str(log)], capture_output=True, text=True)


def test_post_script_prints_the_figures(tmp_path):
    done = run_post(tmp_path, "ngspice chatter\n" + log_text(array_caps({"p9": 1})))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["inl_lsb"]) == pytest.approx(0.2495, abs=1e-3)
    assert float(figures["weight_n9"]) == pytest.approx(512)


def test_post_script_fails_without_data(tmp_path):
    done = run_post(tmp_path, "Error: simulation aborted\n")
    assert done.returncode != 0
    assert "lacks" in done.stderr
    done = subprocess.run([sys.executable, str(POST), str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert done.returncode != 0
