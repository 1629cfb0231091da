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


# JUNCTIONS

@pytest.mark.parametrize("first, second", [(3.2, 1.1), (1.1, 3.2)])
def test_worst_junction_in_both_orders(first, second):
    time = np.linspace(0.0, 20 * NS, 2001)
    nodes = {"n1": np.full(time.size, first), "n2": np.full(time.size, second), "p": np.zeros(time.size)}
    found = stress.junction_stresses(time, nodes, {"j1": ("p", "n1"), "j2": ("p", "n2")}, NS)
    assert found[0].element == ("j1" if first > second else "j2")
    assert found[0].reverse_volts == pytest.approx(max(first, second))
    assert found[1].reverse_volts == pytest.approx(min(first, second))


def test_junction_forward_bias_is_not_reverse():
    # anode 0.3 V above the cathode: no reverse bias, 0.3 V forward
    time = np.linspace(0.0, 20 * NS, 2001)
    nodes = {"a": np.full(time.size, 0.3), "c": np.zeros(time.size)}
    found = stress.junction_stresses(time, nodes, {"j": ("a", "c")}, NS)[0]
    assert found.reverse_volts == pytest.approx(0.0)
    assert found.forward_volts == pytest.approx(0.3)


# NETLIST READING

CELL = """* cell
.subckt cell VDD VSS IN OUT EN
xinv en_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw OUT en_n IN well sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; switch
xc top well sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr top mid VSS sky130_fd_pr__res_high_po_0p35 l=10
xd VSS mid sky130_fd_pr__diode_pw2nd_05v5 area=1
m1 mid EN VSS VSS nmos_model w=1u l=1u
r1 mid OUT 10k
d1 VSS OUT dmodel
cj_well well VDD 80f
cw_top top VSS 2f $ wire
.param unused=1
.ends cell

.subckt pair VDD VSS A B
xa VDD VSS B a_net b_net cell
.ends pair
"""

DECK = """* deck
.include models.spice
vdd vdd 0 1.8
xdut vdd 0 in1 in2 pair
.control
tran 1n 10n
.endc
.end
"""


def test_every_element_kind_is_read():
    found = {item.name: item for item in stress.elements(DECK + CELL, "xdut.xa")}
    assert found["xdut.xa.xinv"].kind == "device"
    assert found["xdut.xa.xinv"].terminals == {"d": "xdut.xa.en_n", "g": "xdut.b_net", "s": "0", "b": "0"}
    assert found["xdut.xa.xsw"].terminals == {"d": "xdut.a_net", "g": "xdut.xa.en_n", "s": "in2", "b": "xdut.xa.well"}
    assert found["xdut.xa.xc"].terminals == {"c0": "xdut.xa.top", "c1": "xdut.xa.well"}
    assert found["xdut.xa.xr"].terminals == {"r0": "xdut.xa.top", "r1": "xdut.xa.mid", "b": "0"}
    assert found["xdut.xa.xd"].kind == "junction"
    assert found["xdut.xa.m1"].kind == "device"
    assert found["xdut.xa.r1"].terminals == {"r0": "xdut.xa.mid", "r1": "xdut.a_net"}
    assert found["xdut.xa.d1"].terminals == {"a": "0", "c": "xdut.a_net"}
    assert found["xdut.xa.cj_well"].kind == "junction"
    assert found["xdut.xa.cj_well"].terminals == {"a": "xdut.xa.well", "c": "vdd"}
    assert found["xdut.xa.cw_top"].kind == "wire"
    assert len(found) == 10


def test_nodes_to_save_leave_out_wires_and_ground():
    nodes = stress.nodes_to_save(DECK + CELL, "xdut.xa")
    assert "0" not in nodes
    assert set(nodes) == {"vdd", "in2", "xdut.a_net", "xdut.b_net", "xdut.xa.en_n", "xdut.xa.well",
                          "xdut.xa.top", "xdut.xa.mid"}


def test_chosen_elements_only():
    found = stress.elements(DECK + CELL, "xdut.xa", names=["xsw", "XC"])
    assert sorted(item.name for item in found) == ["xdut.xa.xc", "xdut.xa.xsw"]
    with pytest.raises(ValueError, match="no element xnone"):
        stress.elements(DECK + CELL, "xdut.xa", names=["xnone"])


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("cw_top top VSS 2f", "cload top VSS 2f", "wire load"),
        ("cw_top top VSS 2f", "v1 top VSS 1", "cannot read element v1"),
        ("cw_top top VSS 2f", "e1 top VSS mid VSS 2", "cannot read element e1"),
        ("cw_top top VSS 2f", "bsrc top VSS v=1", "cannot read element bsrc"),
        ("cw_top top VSS 2f", ".model nmos_model nmos", "cannot read .model"),
        ("xsw OUT en_n IN well", "xsw OUT en_n IN", "4 nodes|kit element"),
        ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_var_lvt", "kit element"),
        ("xa VDD VSS B a_net b_net cell", "xa VDD VSS B a_net cell", "nets for"),
        ("xa VDD VSS B a_net b_net cell", "xa VDD VSS B a_net b_net other", "not in the netlist"),
        ("m1 mid EN VSS VSS nmos_model", "m1 mid EN VSS", "4 nodes"),
        ("r1 mid OUT 10k", "r1 mid", "2 nodes"),
    ],
    ids=["plain capacitor", "source", "controlled source", "behavioural source", "model", "short MOS",
         "unknown kit element", "instance ports", "unknown subcircuit", "short m", "short r"],
)
def test_unreadable_line_fails(old, new, message):
    assert old in CELL
    with pytest.raises(ValueError, match=message):
        stress.elements(DECK + CELL.replace(old, new), "xdut.xa")


@pytest.mark.parametrize(
    "text, path, message",
    [
        (DECK + CELL, "xdut.xnone", "instance xnone not found"),
        (DECK + CELL, "xother", "instance xother not found"),
        (CELL, "xdut.xa", "instance xdut not found"),
        (DECK + CELL.replace(".ends pair\n", ""), "xdut.xa", "no .ends"),
        ("+ xa 1 2\n" + CELL, "xdut.xa", "continuation"),
    ],
    ids=["inner instance", "top instance", "no deck", "open subcircuit", "stray continuation"],
)
def test_unreadable_netlist_fails(text, path, message):
    with pytest.raises(ValueError, match=message):
        stress.elements(text, path)


def table_for(levels, points=401):
    time = np.linspace(0.0, 20 * NS, points)
    table = {"time": time}
    for node, level in levels.items():
        table[f"v({node})"] = np.full(time.size, level)
    return table


def test_instance_stresses_rank_devices_and_junctions():
    levels = {node: 0.0 for node in stress.nodes_to_save(DECK + CELL, "xdut.xa")}
    levels.update({"vdd": 1.8, "xdut.xa.top": 2.5, "xdut.xa.well": 0.5, "xdut.xa.mid": 0.3, "xdut.a_net": 0.2})
    found = stress.instance_stresses(DECK + CELL, "xdut.xa", table_for(levels))
    top = found.devices[0]
    # the resistor's body sees the whole 2.5 V of top, more than any MOS pair
    assert (top.device, top.terminals) == ("xdut.xa.xr", ("r0", "b"))
    assert top.volts == pytest.approx(2.5)
    assert all(a.volts >= b.volts for a, b in zip(found.devices, found.devices[1:]))
    junction = found.junctions[0]
    assert junction.element == "xdut.xa.cj_well"
    assert junction.reverse_volts == pytest.approx(1.3)
    assert [item.element for item in found.junctions] == ["xdut.xa.cj_well", "xdut.xa.xd", "xdut.xa.d1"]


def test_instance_stresses_missing_node_fails():
    levels = {node: 0.0 for node in stress.nodes_to_save(DECK + CELL, "xdut.xa")}
    del levels["xdut.xa.mid"]
    with pytest.raises(ValueError, match="xdut.xa.mid"):
        stress.instance_stresses(DECK + CELL, "xdut.xa", table_for(levels))


def test_table_without_time_fails():
    with pytest.raises(ValueError, match="time"):
        stress.instance_stresses(DECK + CELL, "xdut.xa", {"v(vdd)": np.ones(3)})


def test_table_file_is_read(tmp_path):
    levels = {node: 0.1 for node in stress.nodes_to_save(DECK + CELL, "xdut.xa")}
    table = table_for(levels, points=41)
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path = tmp_path / "table.dat"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.7e}" for value in row) for row in rows) + "\n")
    found = stress.instance_stresses(DECK + CELL, "xdut.xa", path)
    assert found.devices[0].volts == pytest.approx(0.1)
    path.write_text(path.read_text().replace("1.0000000e-01", "garbled", 1))
    with pytest.raises(ValueError):
        stress.instance_stresses(DECK + CELL, "xdut.xa", path)


def test_first_definition_wins_and_spaced_parameters_are_read():
    # ngspice keeps the first of two definitions; w = 1 and {a + b} are single parameters
    spaced = CELL.replace("w=1 l=0.15 ; switch", "w = 1 l = {0.1 + 0.05}")
    found = stress.elements(DECK + spaced + CELL.replace("xinv en_n", "xother en_n"), "xdut.xa")
    names = {item.name for item in found}
    assert "xdut.xa.xinv" in names and "xdut.xa.xother" not in names
    assert {item.name: item for item in found}["xdut.xa.xsw"].terminals["b"] == "xdut.xa.well"


def test_project_paths_resolve_through_the_top_netlist():
    # the instance paths that the adc bench measures, on the project's own netlists
    from pathlib import Path

    spice = Path(__file__).resolve().parents[1] / "spice"
    deck = "xdut vdd vss vrefp vrefn vcm inp inn clk rst_n pwr_en test lut_sel1 lut_sel0\n"
    deck += "+ " + " ".join(f"raw{bit}" for bit in range(9, -1, -1)) + " " + " ".join(f"k{bit}" for bit in range(4, -1, -1))
    deck += "\n+ " + " ".join(f"corr{bit}" for bit in range(13, -1, -1)) + " valid fracsar_top\n"
    text = deck + "".join(path.read_text() for path in sorted(spice.glob("*.spice")))
    sampler = stress.nodes_to_save(text, "xdut.xsp")
    assert {"inp", "vdd", "vss", "xdut.topp", "xdut.bp9", "xdut.xsp.boost", "xdut.xsp.well"} <= set(sampler)
    pair = stress.nodes_to_save(text, "xdut.xcomp.xc", names=("xm1", "xm2"))
    assert pair == ["xdut.topn", "xdut.topp", "xdut.xcomp.x1", "xdut.xcomp.x2", "xdut.xcomp.xc.s"]
