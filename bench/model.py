"""Real-number model of the converter, with its parameters from block runs at the corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# the package of this tree, never an installed copy
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "bench"))

from fracsar import model, tester

import sampler
import sampler_post

PRODUCTION_TEMP = 27.0
PRODUCTION_VDD = 1.8
TONE_POINTS = 1 << 14
TEST_FRAMES = 256
POWER_UPS = 200
SEED = 20261223

# A typical untrimmed offset (the comparator's offsets spread 5.2 LSB sigma over mismatch),
# off the trim grid, for the calibration to find.
START_OFFSET_LSB = 5.3

# After calibration the comparator is left the whole offset budget from zero, toward code 0,
# where CORR saturates while the tone still reaches -0.5.
OFFSET_BUDGET_LSB = -1.0

# a short sampler record: one tone cycle over eight conversions
SAMPLER_RECORD = 8

# SNDR against sigma for every LUT, at the typical corner only, for the datasheet's curve
SWEEP_CORNER = "tt"
SWEEP_SIGMAS = (0.4, 0.5, 0.6, 0.7, 0.85, 1.0)
SWEEP_POINTS = 1 << 11

ERROR_PATTERN = re.compile(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                           r"interrupted due to error|unable to open|too (few|many) parameters")
PLATES = model.plate_names()
RTL = ("rtl/fracsar_lut_pkg.sv", "rtl/fracsar_logic.sv", "model/fracsar_analog.sv", "model/model_tb.sv")


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{Path(name).stem}.log").write_text(log)
    if done.returncode != 0 or ERROR_PATTERN.search(log):
        raise RuntimeError(f"ngspice failed on {name}; see {folder / Path(name).stem}.log")
    return done.stdout


def printed(text, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not match:
        raise RuntimeError(f"ngspice printed no {name}")
    value = float(match[1])
    if not np.isfinite(value):
        raise RuntimeError(f"{name} = {match[1]}")
    return value


# COMPARATOR NOISE
def noise_deck(vdd, temp):
    """comp_noise's deck at a given supply and temperature, without its large-signal checks."""
    text = (ROOT / "bench/comp_noise.spice").read_text()
    start, end = text.find("* LARGE-SIGNAL CHECK"), text.find("* NOISE\n")
    stop = "let t_stop = tcheck + 10*tslot"
    if start < 0 or end < start or stop not in text or "set num_threads=1" not in text:
        raise RuntimeError("bench/comp_noise.spice no longer has the sections that the model cuts")
    text = text[:start] + text[end:]
    text = text.replace(stop, "let t_stop = tcheck")
    text = text.replace("set num_threads=1", f"set num_threads=1\noption temp={temp:g}", 1)
    text = text.replace("{-vdd}", f"{-vdd:g}").replace("{vdd}", f"{vdd:g}")
    first, rest = text.split("\n", 1)
    return (f"{first}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            + rest)


def comparator_sigma(folder, vdd, temp, label):
    return printed(ngspice(folder, f"noise_{label}.sp", noise_deck(vdd, temp)), "noise_lsb")


# ARRAY WEIGHTS
def weights_deck():
    ports = ["topp", "topn"] + PLATES
    sources = "\n".join(f"v{port} {port} 0 dc 0.75 ac 0" for port in ports)
    # the array's port order: bits from the MSB, E, trim from the largest, dither
    order, order_n = (" ".join(f"b{side}{group}" for group in ("9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "e",
                                                               "t5", "t4", "t3", "t2", "t1", "t0", "d"))
                      for side in model.SIDES)
    return f"""* model: capacitance of every plate group of sar_cdac_array to its top plates
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{sources}
xarray topp topn {order}
+ {order_n} 0 sar_cdac_array
.control
set num_threads=1
let omega = 2*pi*1e6
foreach port {" ".join(PLATES)}
  alter v$port acmag=1
  ac lin 1 1e6 1e6
  let cap_{{$port}}_topp = abs(imag(i(vtopp)))/omega
  let cap_{{$port}}_topn = abs(imag(i(vtopn)))/omega
  print cap_{{$port}}_topp cap_{{$port}}_topn
  alter v$port acmag=0
end
foreach top topp topn
  alter v$top acmag=1
  ac lin 1 1e6 1e6
  let cap_total_{{$top}} = abs(imag(i(v$top)))/omega
  print cap_total_{{$top}}
  alter v$top acmag=0
end
.endc
.end
"""


def array_parameters(folder, temp):
    text = ngspice(folder, "weights.sp", weights_deck())
    caps = model.read_capacitances(text)
    top = min(printed(text, "cap_total_topp"), printed(text, "cap_total_topn"))
    return model.array_weights(caps), model.sampled_noise_lsb(temp, top)


# SAMPLER DISTORTION
def sampler_distortion(folder, vdd):
    """Cubic of the held samples against the input, from a short record of the sampler bench."""
    sampler.ALTERNATE = (1,)
    sampler.RECORD = sampler_post.RECORD = SAMPLER_RECORD
    sampler.TONE_CYCLES = 1
    sampler.FIN = 1 / (SAMPLER_RECORD * sampler.CYCLES * sampler.TCLK)
    # no stress is read here, and bypass left the model's figures unchanged at every corner
    sampler.SOLVER = "klu bypass=1"
    run = folder / "sampler"
    run.mkdir(exist_ok=True)
    sampler.simulate(run, vdd)
    table = sampler_post.read_table(run / "sampler.dat")
    _, code_reads, step_reads, in_record, codes, step_codes = sampler_post.read_record(run / "record.txt")
    held, _ = sampler_post.held_record(table, code_reads, step_reads, in_record, codes, step_codes)
    first = len(sampler.ALTERNATE)
    inputs = np.array([sampler.tone(sampler.sampling_time(index)) for index in range(first, first + SAMPLER_RECORD)])
    return model.distortion(2 * inputs / model.FULL_SCALE, (held - 511.5) * model.LSB / model.FULL_SCALE)


# MODEL RUNS
def build(folder):
    binary = folder / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *RTL], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return binary


def simulate(folder, binary, label, params, *plusargs):
    model.write_params(folder / f"{label}.params", params)
    output = folder / f"{label}.txt"
    output.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={label}.params", f"+out={label}.txt", *plusargs],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{label}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise RuntimeError(f"the model run {label} failed; see {folder / label}.log")
    return output


def test_fit(folder, binary, label, params):
    """Fit of a TEST record of the model: (fitted sigma, its error against the injected one in %, LUT)."""
    output = simulate(folder, binary, label, params, "+mode=test", f"+frames={TEST_FRAMES}")
    rows = model.read_record(output, 4)
    record = folder / f"{label}_record.txt"
    record.write_text("raw k toggle\n" + "".join(f"{int(raw)} {int(k)} {int(corr) & 1}\n"
                                                 for raw, k, corr, _ in rows))
    found = tester.fit(tester.read_record(record))
    error = 100.0 * abs(found.sigma - params["sigma"]) / params["sigma"]
    return found.sigma, error, tester.choose_lut(found.sigma)


def sweep(folder, binary, base):
    """SNDR of shorter tones over a range of sigma with each LUT, offset at the budget as in the sndr run."""
    bin_index = model.coherent_bin(SWEEP_POINTS)
    lines = ["sigma lut sndr_db"]
    for sigma in SWEEP_SIGMAS:
        for lut in range(4):
            output = simulate(folder, binary, "sweep", dict(base, sigma=sigma, seed=SEED + 4), "+mode=tone",
                              f"+frames={SWEEP_POINTS}", f"+bin={bin_index}", f"+lut={lut}",
                              f"+final_offset={OFFSET_BUDGET_LSB}")
            lines.append(f"{sigma:g} {lut} {model.tone_figures(model.read_record(output, 4))['sndr_db']:.3f}")
    (folder / "sndr_sweep.txt").write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        # block runs at the corner, and the comparator at 27 C and 1.8 V on the corner's process
        sigma = comparator_sigma(folder, vdd, temp, "corner")
        production_sigma = comparator_sigma(folder, PRODUCTION_VDD, PRODUCTION_TEMP, "production")
        weights, ktc = array_parameters(folder, temp)
        _, square, cubic = sampler_distortion(folder, vdd)
        binary = build(folder)

        base = dict(weights, ktc=ktc, distortion2=square, distortion3=cubic, offset=START_OFFSET_LSB, noise=1)
        production = dict(base, sigma=production_sigma, seed=SEED)
        corner = dict(base, sigma=sigma, seed=SEED + 1)

        # production test at 27 C picks the LUT, which the converter keeps at the corner
        production_fit, production_error, lut = test_fit(folder, binary, "test_production", production)
        corner_fit, corner_error, _ = test_fit(folder, binary, "test_corner", dict(corner, seed=SEED + 2))

        bin_index = model.coherent_bin(TONE_POINTS)
        output = simulate(folder, binary, "tone", corner, "+mode=tone", f"+frames={TONE_POINTS}",
                          f"+bin={bin_index}", f"+lut={lut}", f"+final_offset={OFFSET_BUDGET_LSB}")
        figures = model.tone_figures(model.read_record(output, 4))

        silent = simulate(folder, binary, "powerup_silent", dict(corner, noise=0), "+mode=powerups", "+frames=1")
        noisy = simulate(folder, binary, "powerups", dict(corner, seed=SEED + 3), "+mode=powerups",
                         f"+frames={POWER_UPS}")
        reference = model.read_record(silent, 2)[0, 1]
        if os.environ.get("SIGNOFF_CORNER") == SWEEP_CORNER:
            sweep(folder, binary, corner)
        residuals = model.read_record(noisy, 2)[:, 1]
        if residuals.size != POWER_UPS:
            raise RuntimeError(f"{residuals.size} power-ups recorded, {POWER_UPS} expected")
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures.update(
        sigma_lsb=sigma,
        production_sigma_lsb=production_sigma,
        sigma_ratio=sigma / production_sigma,
        production_fit_lsb=production_fit,
        corner_fit_lsb=corner_fit,
        sigma_error_pct=max(production_error, corner_error),
        lut_sel=lut,
        sampled_noise_lsb=ktc,
        sampler_distortion2=square,
        sampler_distortion3=cubic,
        calibration_noise_lsb=model.calibration_noise(residuals),
        calibration_silent_lsb=reference,
        calibration_worst_lsb=float(np.max(np.abs(residuals))),
        tone_bin=bin_index,
    )
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
