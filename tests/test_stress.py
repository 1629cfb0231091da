import numpy as np
import pytest

from fracsar import stress

NS = 1e-9


def pulse(level, start, width, stop=20 * NS, points=4001):
    time = np.linspace(0.0, stop, points)
    volts = np.where((time >= start) & (time <= start + width), level, 0.0)
    return time, volts


def test_plateau_longer_than_duration_counts():
    time, volts = pulse(1.8, 5 * NS, 3 * NS)
    level, start = stress.sustained(time, volts, NS)
    assert level == pytest.approx(1.8, abs=1e-9)
    assert 5 * NS - 0.1 * NS <= start <= 7 * NS


def test_short_spike_does_not_count():
    # 0.5 ns at 3.0 V over a 1.0 V floor: only the floor is sustained
    time, volts = pulse(2.0, 5 * NS, 0.5 * NS)
    level, _ = stress.sustained(time, volts + 1.0, NS)
    assert level == pytest.approx(1.0, abs=1e-9)


def test_negative_voltage_counts_by_magnitude():
    time, volts = pulse(-1.7, 5 * NS, 2 * NS)
    level, _ = stress.sustained(time, volts, NS)
    assert level == pytest.approx(1.7, abs=1e-9)


def test_ramp_into_a_short_plateau():
    # 1 V/ns up to 4 V at 4 ns, flat to 6 ns: the best 3 ns window starts on the ramp at 3 V
    time = np.array([0.0, 4 * NS, 6 * NS])
    volts = np.array([0.0, 4.0, 4.0])
    level, _ = stress.sustained(time, volts, 3 * NS)
    assert level == pytest.approx(3.0, abs=0.01)


def test_triangle_scales_with_the_window():
    time = np.array([0.0, 10 * NS, 20 * NS])
    volts = np.array([0.0, 2.0, 0.0])
    one, _ = stress.sustained(time, volts, 2 * NS)
    two, _ = stress.sustained(time, volts, 4 * NS)
    assert one == pytest.approx(1.8, abs=0.01)
    assert two == pytest.approx(1.6, abs=0.01)


def device_nodes(gate_level, drain_level):
    time = np.linspace(0.0, 20 * NS, 2001)
    nodes = {
        "g": np.full(time.size, gate_level),
        "d": np.full(time.size, drain_level),
        "s": np.zeros(time.size),
        "b": np.zeros(time.size),
    }
    return time, nodes


@pytest.mark.parametrize("gate, drain", [(3.0, 1.0), (1.0, 3.0)])
def test_worst_pair_in_both_orders(gate, drain):
    time, nodes = device_nodes(gate, drain)
    devices = {"m1": {"d": "d", "g": "g", "s": "s", "b": "b"}}
    top = stress.worst(time, nodes, devices, NS)
    assert top.volts == pytest.approx(3.0)
    high = "g" if gate > drain else "d"
    assert high in top.nodes


@pytest.mark.parametrize("first, second", [(2.5, 1.5), (1.5, 2.5)])
def test_worst_device_in_both_orders(first, second):
    time = np.linspace(0.0, 20 * NS, 2001)
    nodes = {"a": np.full(time.size, first), "b": np.full(time.size, second), "0": np.zeros(time.size)}
    devices = {"one": {"d": "a", "s": "0"}, "two": {"d": "b", "s": "0"}}
    top = stress.worst(time, nodes, devices, NS)
    assert top.device == ("one" if first > second else "two")
    assert top.volts == pytest.approx(max(first, second))


def test_pair_on_one_node_is_skipped():
    time, nodes = device_nodes(1.0, 1.0)
    devices = {"m1": {"d": "d", "g": "d", "s": "s", "b": "s"}}
    results = stress.pair_stresses(time, nodes, devices, NS)
    assert {item.terminals for item in results} == {("d", "s"), ("d", "b"), ("g", "s"), ("g", "b")}


def test_missing_node_raises():
    time, nodes = device_nodes(1.0, 1.0)
    with pytest.raises(ValueError, match="no waveform"):
        stress.worst(time, nodes, {"m1": {"d": "d", "g": "x"}}, NS)


@pytest.mark.parametrize(
    "time, volts",
    [
        (np.array([0.0]), np.array([1.0])),
        (np.array([0.0, 0.5 * NS]), np.array([1.0, 1.0])),
        (np.array([0.0, 2 * NS, 1 * NS]), np.array([1.0, 1.0, 1.0])),
        (np.array([0.0, 1 * NS, 2 * NS]), np.array([1.0, np.nan, 1.0])),
        (np.array([0.0, 1 * NS, 2 * NS]), np.array([1.0, 1.0])),
    ],
    ids=["one point", "too short", "time backwards", "nan", "length mismatch"],
)
def test_garbled_waveforms_raise(time, volts):
    with pytest.raises(ValueError):
        stress.sustained(time, volts, NS)


NETLIST = """* cell
.subckt cell VDD VSS IN OUT EN
xinv en_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw OUT en_n IN well sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc top well sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw OUT VSS 1f
.ends cell
"""


def test_netlist_devices_and_flattening():
    ports, devices = stress.kit_devices(NETLIST, "cell")
    assert ports == ["vdd", "vss", "in", "out", "en"]
    assert devices["xinv"] == {"d": "en_n", "g": "en", "s": "vss", "b": "vss"}
    assert devices["xc"] == {"c0": "top", "c1": "well"}
    assert "cw" not in devices
    nets = stress.instance_nets("x1 vdd 0 a b c cell\n", "x1")
    flat = stress.flatten(ports, devices, nets, "x1")
    assert flat["x1.xsw"] == {"d": "b", "g": "x1.en_n", "s": "a", "b": "x1.well"}


def test_netlist_errors_raise():
    with pytest.raises(ValueError, match="not found"):
        stress.kit_devices(NETLIST, "other")
    with pytest.raises(ValueError, match="not a kit device"):
        stress.kit_devices(NETLIST.replace("sky130_fd_pr__cap_mim_m3_1", "my_cap"), "cell")
    with pytest.raises(ValueError, match="4 nodes"):
        stress.kit_devices(NETLIST.replace("xsw OUT en_n IN well", "xsw OUT en_n IN"), "cell")
    ports, devices = stress.kit_devices(NETLIST, "cell")
    with pytest.raises(ValueError, match="nets for"):
        stress.flatten(ports, devices, ["vdd", "0"], "x1")
