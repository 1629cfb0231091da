import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ["rtl/fracsar_lut_pkg.sv", "rtl/fracsar_logic.sv", "model/fracsar_analog.sv"]
BENCHES = {"logic_tb": ("failures", "frames_checked"), "reset_tb": ("unknown_outputs",)}
TIME_LIMIT = 25   # seconds for each compile and each run
SHOWN = 12        # bench lines copied to stderr


class BenchError(Exception):
    pass


def tool(command, folder, limit):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish within {limit} s") from None


def build(name, sources, folder, limit=TIME_LIMIT):
    """Compile one bench with iverilog into folder/NAME.vvp."""
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    done = tool(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(path) for path in sources], folder, limit)
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed on {name}; see {folder / f'{name}.compile.log'}")
    return binary


def simulate(binary, folder, limit=TIME_LIMIT):
    """Run a compiled bench and return its output. The bench must end at its own $finish."""
    done = tool(["vvp", "-n", str(binary)], folder, limit)
    output = done.stdout + done.stderr
    log = folder / f"{binary.stem}.log"
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{binary.stem} stopped with exit code {done.returncode}; see {log}")
    if not re.search(r"(?m)\$finish called at \d+", output):
        raise BenchError(f"{binary.stem} ended without reaching its $finish; see {log}")
    return output


def figure(output, name):
    """The whole number on the single line 'NAME = N' of a bench's output."""
    lines = [line for line in output.splitlines() if line.split("=")[0].strip() == name]
    if not lines:
        raise BenchError(f"the bench printed no {name}")
    if len(lines) > 1:
        raise BenchError(f"the bench printed {name} {len(lines)} times")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
    if not match:
        raise BenchError(f"unreadable line: {lines[0]!r}")
    return int(match[1])


def run_bench(name, folder):
    sources = [ROOT / path for path in DESIGN] + [ROOT / "model" / f"{name}.sv"]
    output = simulate(build(name, sources, folder), folder)
    for line in [line for line in output.splitlines() if line.startswith(("mismatch", "unknown:"))][:SHOWN]:
        print(f"{name}: {line}", file=sys.stderr)
    return {figure_name: figure(output, figure_name) for figure_name in BENCHES[name]}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    figures = {}
    try:
        for name in BENCHES:
            figures.update(run_bench(name, folder))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"logic: wall time {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
