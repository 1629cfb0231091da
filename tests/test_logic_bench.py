import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")

FINISHED = "model/logic_tb.sv:90: $finish called at 1000 (1ps)\n"


# FIGURE LINES
def test_figures_are_read_by_name():
    output = "checks = 12\nfailures = 3\nframes_checked = 300\n" + FINISHED
    assert logic.figure(output, "failures") == 3
    assert logic.figure(output, "frames_checked") == 300


def test_mismatch_lines_are_not_figures():
    output = "mismatch: frame 4 cycle 31: failures = 9, expected 0\nfailures = 0\n"
    assert logic.figure(output, "failures") == 0


@pytest.mark.parametrize("line", ["failures = x", "failures=3", "failures = 3 checks", "failures = -1",
                                  "failures = 2.5", "failures ="])
def test_a_garbled_figure_fails(line):
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.figure(f"checks = 4\n{line}\nframes_checked = 300\n", "failures")


def test_a_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="no unknown_outputs"):
        logic.figure("looks = 656\n" + FINISHED, "unknown_outputs")


def test_a_repeated_figure_fails():
    with pytest.raises(logic.BenchError, match="2 times"):
        logic.figure("failures = 0\nfailures = 5\n", "failures")


# COMPILE AND RUN
def bench(folder, body):
    path = folder / "small_tb.sv"
    path.write_text(f"module small_tb;\n{body}\nendmodule\n")
    return logic.build("small_tb", [path], folder)


def test_a_finished_bench_gives_its_output(tmp_path):
    output = logic.simulate(bench(tmp_path, 'initial begin $display("failures = 0"); $finish; end'), tmp_path)
    assert logic.figure(output, "failures") == 0


def test_a_fatal_stop_fails(tmp_path):
    binary = bench(tmp_path, 'initial begin $display("failures = 0"); $fatal(1, "time-out"); end')
    with pytest.raises(logic.BenchError, match="exit code"):
        logic.simulate(binary, tmp_path)


def test_a_bench_that_runs_out_of_events_fails(tmp_path):
    binary = bench(tmp_path, 'initial $display("failures = 0");')
    with pytest.raises(logic.BenchError, match=r"without reaching its \$finish"):
        logic.simulate(binary, tmp_path)


def test_a_bench_that_never_ends_fails(tmp_path):
    binary = bench(tmp_path, "logic clk = 1'b0;\nalways #1 clk = ~clk;")
    with pytest.raises(logic.BenchError, match="did not finish within 1 s"):
        logic.simulate(binary, tmp_path, limit=1)


def test_a_compile_error_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        bench(tmp_path, "initial begin $display(; end")


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.build("small_tb", [tmp_path / "absent.sv"], tmp_path)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="iverilog is not installed"):
        bench(tmp_path, "initial $finish;")


# WHOLE COMMAND
def test_a_garbled_bench_fails_the_command(tmp_path, monkeypatch, capsys):
    """A tree whose logic bench prints a garbled figure: the command exits non-zero and prints no figure."""
    for path in logic.DESIGN:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("")
    (tmp_path / "model/logic_tb.sv").write_text(
        'module logic_tb;\ninitial begin $display("failures = none"); $display("frames_checked = 300"); $finish; end\nendmodule\n')
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "unreadable line: 'failures = none'" in captured.err
    assert captured.out == ""
