import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
LSB = 3.0 / 1024
GAIN = 0.9


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


os.environ.setdefault("SIGNOFF_HEADER", "header.spice")
os.environ.setdefault("SIGNOFF_NETLIST", "cells.spice")
bench = load("sampler")
post = load("sampler_post")

# A stand-in cell with the inner nodes that the post script reads: hot carries the known
# stress, and cj_well is a junction written anode first.
CELL = """.subckt cell VDD VSS VIN TOP
xh hot VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xg top_gate top_gate VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
cj_well well VDD 10f
cw_top TOP VSS 1f
.ends cell
"""
DECK = """* test deck
xsp vdds vss inp topp cell
xsn vdds vss inn topn cell
"""


def write_run(folder, hot=(2.0, 1.9), third=0.001, leak=1e-6):
    """A run folder whose held samples carry a known third harmonic and whose nodes a known stress."""
    codes = bench.held_codes()
    (folder / "record.txt").write_text(bench.record_table(codes))
    (folder / "sampler.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELL)
    holds, code_reads, step_reads, in_record, _, step_codes = post.read_record(folder / "record.txt")

    time = np.arange(0.0, bench.stop_time(), 1e-9)
    table = {"time": time}
    difference = np.zeros_like(time)
    for index, code in enumerate(codes):
        phase = 2 * np.pi * bench.FIN * (bench.sampling_time(index) - bench.sampling_time(len(bench.ALTERNATE)))
        amplitude = 511.5 if index >= len(bench.ALTERNATE) else 0.0
        held = 511.5 + amplitude * (np.sin(phase) + third * np.sin(3 * phase))
        at_code = (time >= holds[index]) & (time < holds[index] + bench.TCLK)
        at_step = (time >= holds[index] + bench.TCLK) & (time < holds[index] + 2 * bench.TCLK)
        difference[at_code] = GAIN * LSB * (code - 0.5 - held)
        difference[at_step] = GAIN * LSB * (step_codes[index] - 0.5 - held)
    table["v(topp)"] = 0.75 + difference / 2
    table["v(topn)"] = 0.75 - difference / 2
    table["v(inp)"] = np.full_like(time, 0.75)
    table["v(inn)"] = np.full_like(time, 0.75)
    for side, level in zip(("xsp", "xsn"), hot):
        gate = np.full_like(time, VDD)
        boost = np.full_like(time, 0.75 + VDD)
        for hold in holds:
            gate[(time >= hold + 1e-9) & (time < hold + 2 * bench.TCLK)] = 0.0
            boost[(time >= hold + 3e-9) & (time < hold + 2 * bench.TCLK)] = 0.0
        table[f"v({side}.top_gate)"] = gate
        table[f"v({side}.boost)"] = boost
        table[f"v({side}.hot)"] = np.where((time > 1e-6) & (time < 1.5e-6), level, 0.5)
        table[f"v({side}.well)"] = np.zeros_like(time)
    table["v(vdds)"] = np.full_like(time, VDD)
    table["v(vss)"] = np.zeros_like(time)
    table["i(vdds)"] = np.full_like(time, -leak)
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with (folder / "sampler.dat").open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return DECK + CELL


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_known_thd_and_gain(tmp_path):
    netlist = write_run(tmp_path, third=0.001)
    found = figures(post.report(tmp_path, VDD, netlist))
    assert found["thd_db"] == pytest.approx(60.0, abs=0.05)
    assert found["top_gain"] == pytest.approx(GAIN, rel=1e-3)
    # nineteen samples over two cycles miss the crests by at most 1 - cos(pi / 19) of the amplitude
    assert 1023.0 * np.cos(np.pi / 19) - 1.5 <= found["held_span_lsb"] <= 1023.0
    assert found["signal_bin"] == bench.TONE_CYCLES


def test_thd_scales_with_the_harmonic(tmp_path):
    found = figures(post.report(tmp_path, VDD, write_run(tmp_path, third=0.0005)))
    assert found["thd_db"] == pytest.approx(66.02, abs=0.05)


def test_switch_order_and_supply(tmp_path):
    found = figures(post.report(tmp_path, VDD, write_run(tmp_path, leak=2e-6)))
    # top_gate falls through VDD/2 1 ns after the hold starts, boost 2 ns later
    assert found["top_lead_ns"] == pytest.approx(2.0, abs=0.02)
    assert found["supply_ua"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("hot, side", [((2.0, 1.9), "xsp"), ((1.9, 2.0), "xsn")])
def test_known_stress_in_both_orders(tmp_path, hot, side):
    lines = post.report(tmp_path, VDD, write_run(tmp_path, hot=hot))
    found = figures(lines)
    assert found["stress_ratio"] == pytest.approx(2.0 / VDD, abs=1e-5)
    assert found["stress_v"] == pytest.approx(2.0, abs=1e-5)
    assert any(line.startswith(f"stress rank 1: {side}.xh ") for line in lines)
    # the junction from the well at 0 V to VDD is reverse biased by VDD
    assert found["junction_ratio"] == pytest.approx(VDD / 5.0, abs=1e-4)
    assert found["junction_forward_v"] == pytest.approx(-VDD, abs=1e-4)


@pytest.mark.parametrize("name", ["sampler.dat", "record.txt"])
def test_missing_file_fails(tmp_path, name):
    netlist = write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError, match="missing"):
        post.report(tmp_path, VDD, netlist)


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("sampler.dat", "e-", "e-x", ),
        ("sampler.dat", "\n", "\n1.0 ", ),
        ("record.txt", " 1 ", " one "),
    ],
    ids=["not a number", "ragged rows", "garbled record"],
)
def test_garbled_file_fails(tmp_path, name, old, new):
    netlist = write_run(tmp_path)
    path = tmp_path / name
    text = path.read_text()
    head, body = text.split("\n", 1)
    path.write_text(head + "\n" + body.replace(old, new, 1))
    with pytest.raises(ValueError, match="garbled"):
        post.report(tmp_path, VDD, netlist)


def test_missing_node_fails(tmp_path):
    netlist = write_run(tmp_path)
    with pytest.raises(ValueError, match="xsp.hot2"):
        post.report(tmp_path, VDD, netlist.replace("xh hot VSS", "xh hot2 VSS"))


def test_main_reports_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert post.main() == 1
    assert "sampler_post:" in capsys.readouterr().err
    write_run(tmp_path)
    assert post.main() == 0
    assert "stress_ratio = " in capsys.readouterr().out


def test_record_holds_both_full_scales_and_a_coherent_tone():
    codes = bench.held_codes()
    record = codes[len(bench.ALTERNATE):]
    assert len(record) == post.RECORD
    # the record comes within 2 LSB of both ends; the alternating lead reaches them
    assert min(record) <= 2 and max(record) >= 1021
    assert [1023 if sign > 0 else 0 for sign in bench.ALTERNATE] == codes[:len(bench.ALTERNATE)]
    # two cycles of the tone in the record, at 241 kHz near the Nyquist frequency of 250 kHz
    assert bench.FIN * post.RECORD * bench.CYCLES * bench.TCLK == pytest.approx(bench.TONE_CYCLES)
    assert bench.FIN == pytest.approx(240.602e3, rel=1e-5)


def source_value(line, time):
    """Value of a SIN or PWL source line of the deck at a time."""
    kind, values = line.split(None, 4)[3], line[line.index("(") + 1:line.rindex(")")].split()
    numbers = [float(value) for value in values]
    if kind.startswith("sin"):
        offset, amplitude, frequency, delay, _, phase = numbers
        angle = np.radians(phase) + (2 * np.pi * frequency * (time - delay) if time > delay else 0.0)
        return offset + amplitude * np.sin(angle)
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


def test_deck_input_is_the_held_levels_then_the_tone():
    netlist = "".join((ROOT / "spice" / f"{cell}.spice").read_text()
                      for cell in ("sar_sampler", "sar_dac_drv", "sar_cdac_array", "sar_comp", "sar_clkgen"))
    text, codes = bench.deck(Path("."), VDD, netlist)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vin")}
    for index, code in enumerate(codes):
        instant = bench.sampling_time(index)
        positive = source_value(lines["vinp_tone"], instant) + source_value(lines["vinp_src"], instant)
        negative = source_value(lines["vinn_tone"], instant) + source_value(lines["vinn_src"], instant)
        assert positive + negative == pytest.approx(1.5, abs=1e-6)
        assert abs((positive - negative) / LSB + 511.5 - code) <= 0.5 + 1e-4
    assert "xcomp vdd vss topn topp ckc comp compb pd sar_comp" in text
