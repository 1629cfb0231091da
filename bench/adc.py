"""Start-up, DC inputs and a TEST pair on the whole converter at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# the package of this tree, never an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from fracsar import frames as fr
from fracsar import lut
from fracsar import model
from fracsar import stress

import model as model_bench

ROOT = Path(__file__).resolve().parents[1]
TCLK = 62.5e-9
TFRAME = 32 * TCLK
LUT_SELECT = 2
CALIBRATION_FRAMES = 5

# Reset is released in cycle 20 and the synchronizer takes two more cycles. One hold
# frame and the calibration frames follow, and the first conversion tracks from the
# falling edge in cycle 31 of the last calibration frame.
FIRST_TRACK = (20 + 2 + 31.5) * TCLK + CALIBRATION_FRAMES * TFRAME

# DC inputs in code units, one frame each, each 0.25 LSB from every threshold, then
# the TEST pair at +0.9 V. The third frame steps over 88 % of the range and the fourth
# over the whole of it; the residues alternate in sign, so K is 17, 0, 17, 0. Mid-scale,
# 0.3 LSB from the MSB's threshold, is decided by adc_typ and by the TEST pair.
DC_INPUTS = (100.25, 900.75, 2.25, 1020.75)
TEST_VOLTS = 0.9
INPUT_RAMP = 30e-9
FRAMES = len(DC_INPUTS) + 3
# The top plates' difference is read 2 ns before each repeat clock (rising CLK edges of
# cycles 14 to 30), so it holds the kicks of every decision before it and none of the next.
REPEAT_CYCLES = range(14, 31)
READ_BEFORE = 2e-9
# devices whose sustained stress the whole circuit prints: both samplers and the comparator's pair
STRESSED = (("xdut.xsp", None), ("xdut.xsn", None), ("xdut.xcomp.xc", ("xm1", "xm2")))
ERROR_PATTERN = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                           r"Unable to open|Too (few|many) parameters")


def input_steps():
    """Differential input per frame, changed in the middle of each conversion.

    Each change ramps in 30 ns (50 V/us a side at full scale). With a step of 1 ns the
    sampler's well sat 1.5 mV below VSS just after the step (ss_cold), through the junctions
    of the open switches.
    """
    levels = [(value - fr.CODE_OFFSET) * fr.LSB for value in DC_INPUTS] + [TEST_VOLTS]
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        change = FIRST_TRACK + (index - 1) * TFRAME + TFRAME / 2
        points += [(change, points[-1][1]), (change + INPUT_RAMP, level)]
    return points


def stress_text(folder):
    """Every line that the stress measurement reads: cells, top netlist and the deck's own."""
    return "\n".join(Path(path).read_text() for path in
                     (os.environ["SIGNOFF_NETLIST"], folder / "fracsar_top.spice", folder / "adc_frame.spice"))


def stress_nodes(folder):
    nodes = set()
    for path, names in STRESSED:
        nodes.update(stress.nodes_to_save(stress_text(folder), path, names))
    nodes.update(("xdut.topp", "xdut.topn"))
    return sorted(nodes)


def vector_lines(command, nodes):
    vectors = [f"v({node})" for node in nodes]
    return command + " " + "\n+ ".join(" ".join(vectors[start:start + 8]) for start in range(0, len(vectors), 8))


def deck(folder, vdd):
    steps = input_steps()
    positive = " ".join(f"{time:.6e} {0.75 + level / 2:.6f}" for time, level in steps)
    negative = " ".join(f"{time:.6e} {0.75 - level / 2:.6f}" for time, level in steps)
    test_rise = FIRST_TRACK + len(DC_INPUTS) * TFRAME + TFRAME / 2
    stop = FIRST_TRACK + FRAMES * TFRAME + 4 * TCLK
    ckc_from = FIRST_TRACK + TFRAME + 2 * TCLK
    top = (ROOT / "spice/fracsar_top.spice").read_text()
    # ngspice lowers the case of a sim_args path, so the compiled logic is linked here.
    top = re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["./fracsar_cosim.vvp"]', top)
    (folder / "fracsar_top.spice").write_text(top)
    (folder / "adc_frame.spice").write_text((ROOT / "bench/adc_frame.spice").read_text())
    link = folder / "fracsar_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/fracsar_cosim.vvp")
    nodes = stress_nodes(folder)
    return f"""* adc: start-up, calibration, DC inputs and TEST pair
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include fracsar_top.spice
.include adc_frame.spice

* INPUT
vinp_src inp_src 0 pwl({positive})
vinn_src inn_src 0 pwl({negative})

* CONTROL
* power enable rises in cycle 9, reset is released in cycle 20
vpwr_src pwr_src 0 pwl(0 0 {9.25 * TCLK:.6e} 0 {9.25 * TCLK + 0.2e-9:.6e} {vdd})
vrst_src rst_src 0 pwl(0 0 {20.25 * TCLK:.6e} 0 {20.25 * TCLK + 0.2e-9:.6e} {vdd})
vtest_src test_src 0 pwl(0 0 {test_rise:.6e} 0 {test_rise + 0.2e-9:.6e} {vdd})

.control
save v(xdut.phi2) v(xdut.ckc)
{vector_lines("save", nodes)}
tran 2n {stop:.6e}
meas tran phi2_rise when v(xdut.phi2)={vdd / 2} rise=1 from={ckc_from:.6e}
meas tran ckc_rise when v(xdut.ckc)={vdd / 2} rise=1 from={ckc_from:.6e}
let phi2_to_ckc_ns = (ckc_rise - phi2_rise)*1e9
print phi2_to_ckc_ns
set wr_singlescale
set wr_vecnames
* stress on the simulator's own time points, so that no short excursion is smoothed away
{vector_lines("wrdata adc_stress.dat", nodes)}
linearize $readback
wrdata adc.dat $readback
.endc
.end
"""


def simulate(folder, vdd):
    path = folder / "adc.sp"
    path.write_text(deck(folder, vdd))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "adc.log").write_text(output)
    if done.returncode != 0 or ERROR_PATTERN.search(output):
        raise RuntimeError(f"ngspice failed; see {folder / 'adc.log'}")
    match = re.search(r"(?m)^phi2_to_ckc_ns\s*=\s*(\S+)", done.stdout)
    if not match:
        raise RuntimeError("ngspice printed no phi2_to_ckc_ns")
    return float(match[1])


def calibration(table, vdd, found):
    """TEST-path frames before the first VALID, and the trim in units (positive lifts TOPP)."""
    level = vdd / 2
    time = fr.column(table, "time")
    end = found[0].valid_time if found else time[-1]
    falls = fr.crossings(time, fr.column(table, "v(xdut.phi1e)"), level, rising=False)
    test_mode = fr.column(table, "v(xdut.test_mode)")
    frames = sum(1 for fall in falls if fall < end and np.interp(fall, time, test_mode) > level)
    index = int(np.searchsorted(time, end))
    index = min(index, time.size - 1)
    trim = fr.word(table, "xdut.tp", 6, index, level) - fr.word(table, "xdut.tn", 6, index, level)
    return frames, trim


def judge(table, vdd):
    """Figures of the transistor run, by frame: DC inputs first, then the TEST pair."""
    found = fr.frames(table, vdd)
    frames, trim = calibration(table, vdd, found)
    figures = {"frames_valid": len(found), "calibration_frames": frames, "trim_units": trim}
    if not found:
        figures.update(startup_error_lsb=1023, code_error_lsb=1023, k_errors=len(DC_INPUTS),
                       corr_errors=len(DC_INPUTS), test_errors=2)
        return figures
    checked = fr.check(table, found, lut.quantized_tables()[LUT_SELECT])

    # start-up: the first VALID must come within four frames of the calibration's end and be right
    first = checked[0]
    in_time = first.frame.valid_time < FIRST_TRACK + 4 * TFRAME
    figures["startup_error_lsb"] = first.code_error if in_time else 1023

    dc = checked[:len(DC_INPUTS)]
    errors = [item.code_error for item in dc] + [1023] * (len(DC_INPUTS) - len(dc))
    k_errors = len(DC_INPUTS) - len(dc)
    for item in dc:
        residue = item.frame.raw - item.v
        # A noiseless comparator counts no ones above a positive residue and 17 below a negative one.
        k_errors += item.frame.k != (0 if residue > 0 else lut.REPEATS)
        print(f"dc_frame: v = {item.v:.3f}, raw = {item.frame.raw}, k = {item.frame.k}, corr = {item.frame.corr}",
              file=sys.stderr)
    figures["code_error_lsb"] = max(errors)
    figures["k_errors"] = k_errors
    figures["corr_errors"] = sum(not item.corr_right for item in dc) + len(DC_INPUTS) - len(dc)

    # TEST pair: the frame in which TEST rose gives no VALID, the next is untoggled
    pair = [item.frame for item in checked[len(DC_INPUTS):len(DC_INPUTS) + 2]]
    test_errors = 2 - len(pair)
    for index, frame in enumerate(pair):
        test_errors += frame.raw not in (511, 512) or frame.corr != index
        print(f"test_frame: raw = {frame.raw}, k = {frame.k}, corr = {frame.corr}", file=sys.stderr)
    figures["test_errors"] = test_errors
    return figures


def stress_figures(folder, vdd, table):
    """Sustained stress over VDD of the samplers and of the comparator's input pair, and the top plates' reach."""
    text = stress_text(folder)
    figures = {}
    for (path, names), label in zip(STRESSED, ("sampler_p", "sampler_n", "comparator_pair")):
        found = stress.instance_stresses(text, path, table, names).devices
        if not found:
            raise RuntimeError(f"no device found under {path}")
        worst = found[0]
        figures[f"{label}_stress_ratio"] = worst.volts / vdd
        print(f"stress {label}: {worst.device} {worst.terminals[0]}-{worst.terminals[1]} "
              f"({worst.nodes[0]} to {worst.nodes[1]}) {worst.volts:.5f} V from {worst.time * 1e6:.4f} us", file=sys.stderr)
    figures["stress_ratio"] = max(figures[f"{label}_stress_ratio"] for label in ("sampler_p", "sampler_n", "comparator_pair"))
    time, nodes = stress.node_waveforms(table)
    figures["top_plate_high_v"] = max(float(np.max(nodes[top])) for top in ("xdut.topp", "xdut.topn"))
    figures["top_plate_low_v"] = min(float(np.min(nodes[top])) for top in ("xdut.topp", "xdut.topn"))
    return figures


def repeats_memory(table, stress_table, vdd):
    """Largest drift of V(TOPP) - V(TOPN) over the repeats of a DC frame, in LSB at the top plates.

    The LSB at the top plates comes from the frames themselves. Every DC input lies 0.25 LSB
    from the threshold of its repeats, above it in some frames and below it in others, so the
    difference of the two groups' first reads is half an LSB, with the array's attenuation and
    the trim included.
    """
    found = fr.frames(table, vdd)
    checked = fr.check(table, found, lut.quantized_tables()[LUT_SELECT])[:len(DC_INPUTS)]
    if len(checked) < len(DC_INPUTS):
        return math.nan, math.nan
    time, nodes = stress.node_waveforms(stress_table)
    difference = nodes["xdut.topp"] - nodes["xdut.topn"]
    reads, residues = [], []
    for item in checked:
        start = round((item.frame.sample_time - 3.5 * TCLK) / TCLK) * TCLK
        instants = [start + cycle * TCLK - READ_BEFORE for cycle in REPEAT_CYCLES]
        reads.append(np.interp(instants, time, difference))
        residues.append(item.v - item.frame.raw)
    reads, residues = np.array(reads), np.array(residues)
    above, below = residues > 0, residues < 0
    if not above.any() or not below.any():
        raise RuntimeError("the DC inputs lie on one side of their thresholds, so the LSB at the top plates is unknown")
    lsb = abs(reads[above, 0].mean() - reads[below, 0].mean()) / 0.5
    drift = np.max(np.abs(reads - reads[:, :1]), axis=1) / lsb
    for value, change in zip(DC_INPUTS, drift):
        print(f"repeats_frame: v = {value:.3f}, top-plate change over the repeats {change:.5f} LSB", file=sys.stderr)
    return float(np.max(drift)), 1e3 * lsb


def model_error(folder, table, vdd):
    """Largest difference of RAW between the model, noise off, and the transistors on the DC inputs.

    The model takes the array's weights at the corner. The sampler's distortion is left out,
    because at a DC input it moves the held level by less than 0.01 LSB at every corner (the
    model bench's cubic); the comparator has neither offset nor noise, and the sampled noise
    is off. The model keeps no default, so each of these is given.
    """
    measured = [frame.raw for frame in fr.frames(table, vdd)[:len(DC_INPUTS)]]
    if len(measured) < len(DC_INPUTS):
        return 1023
    weights, _ = model_bench.array_parameters(folder, float(os.environ["SIGNOFF_TEMP"]))
    binary = model_bench.build(folder)
    (folder / "model_levels.txt").write_text("".join(f"{(code - fr.CODE_OFFSET) * fr.LSB:.9f}\n" for code in DC_INPUTS))
    silent = dict(weights, sigma=0.0, offset=0.0, ktc=0.0, distortion2=0.0, distortion3=0.0, seed=1, noise=0)
    output = model_bench.simulate(folder, binary, "model_dc", silent, "+mode=dc",
                                  "+in=model_levels.txt", f"+frames={len(DC_INPUTS)}", f"+lut={LUT_SELECT}")
    predicted = [int(raw) for raw in model.read_record(output, 4)[:, 0]]
    if len(predicted) != len(DC_INPUTS):
        raise RuntimeError(f"the model recorded {len(predicted)} DC frames, {len(DC_INPUTS)} expected; see {output}")
    for value, transistors, raw in zip(DC_INPUTS, measured, predicted):
        print(f"model_frame: v = {value:.3f}, transistors {transistors}, model {raw}", file=sys.stderr)
    return max(abs(transistors - raw) for transistors, raw in zip(measured, predicted))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    phi2_to_ckc = simulate(folder, vdd)
    table = fr.read_table(folder / "adc.dat")
    figures = judge(table, vdd)
    figures["model_error_lsb"] = model_error(folder, table, vdd)
    figures["phi2_to_ckc_ns"] = phi2_to_ckc
    stress_table = fr.read_table(folder / "adc_stress.dat")
    figures.update(stress_figures(folder, vdd, stress_table))
    figures["repeats_memory_lsb"], figures["lsb_top_mv"] = repeats_memory(table, stress_table, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
