"""Start-up, DC inputs and a TEST pair on the whole converter at one corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

# the package of this tree, never an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fracsar import frames as fr
from fracsar import lut

ROOT = Path(__file__).resolve().parents[1]
TCLK = 62.5e-9
TFRAME = 32 * TCLK
LUT_SELECT = 2

# Tracking of the first frame starts at the falling edge in cycle 31 after the
# sequencer leaves reset: reset is released at cycle 20, the synchronizer takes
# two more cycles, then one whole hold frame runs.
FIRST_TRACK = (20 + 2 + 31.5) * TCLK

# DC inputs in code units, one frame each, each 0.25 LSB from every threshold, then
# the TEST pair at +0.9 V
DC_INPUTS = (100.25, 900.75, 511.75, 512.25)
TEST_VOLTS = 0.9
FRAMES = len(DC_INPUTS) + 3


def input_steps():
    """Differential input per frame, changed in the middle of each conversion."""
    levels = [(value - fr.CODE_OFFSET) * fr.LSB for value in DC_INPUTS] + [TEST_VOLTS]
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        change = FIRST_TRACK + (index - 1) * TFRAME + TFRAME / 2
        points += [(change, points[-1][1]), (change + 1e-9, level)]
    return points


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
    link = folder / "fracsar_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/rtl/fracsar_cosim.vvp")
    return f"""* adc: start-up, DC inputs and TEST pair
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include fracsar_top.spice

* SUPPLIES FROM DISCHARGED NODES
vdd_src vdd_src 0 pwl(0 0 100n {vdd})
rvdd vdd_src vdd 0.5
vss vss 0 0
vrefp_src vrefp_src 0 pwl(0 0 100n 1.5)
rrefp vrefp_src vrefp 50
vrefn_src vrefn_src 0 0
rrefn vrefn_src vrefn 50
vcm_src vcm_src 0 pwl(0 0 100n 0.75)
rcm vcm_src vcm 50

* INPUT
vinp_src inp_src 0 pwl({positive})
rinp inp_src inp 100
vinn_src inn_src 0 pwl({negative})
rinn inn_src inn 100
cinp inp vss 2p
cinn inn vss 2p

* CONTROL
* power enable rises in cycle 9, reset is released in cycle 20
vclk_src clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {TCLK / 2 - 0.2e-9:.6e} {TCLK:.6e})
rclk clk_src clk 50
vpwr_src pwr_src 0 pwl(0 0 {9.25 * TCLK:.6e} 0 {9.25 * TCLK + 0.2e-9:.6e} {vdd})
rpwr pwr_src pwr_en 1k
vrst_src rst_src 0 pwl(0 0 {20.25 * TCLK:.6e} 0 {20.25 * TCLK + 0.2e-9:.6e} {vdd})
rrst rst_src rst_n 1k
vtest_src test_src 0 pwl(0 0 {test_rise:.6e} 0 {test_rise + 0.2e-9:.6e} {vdd})
rtest test_src test 1k
vlut1 lut_sel1 0 {vdd}
vlut0 lut_sel0 0 0

xdut vdd vss vrefp vrefn vcm inp inn clk rst_n pwr_en test lut_sel1 lut_sel0
+ raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 k4 k3 k2 k1 k0
+ corr13 corr12 corr11 corr10 corr9 corr8 corr7 corr6 corr5 corr4 corr3 corr2 corr1 corr0 valid
+ fracsar_top
cl_valid valid vss 5f

.control
set num_threads=1
save v(valid) v(raw9) v(raw8) v(raw7) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0)
+ v(k4) v(k3) v(k2) v(k1) v(k0) v(corr13) v(corr12) v(corr11) v(corr10) v(corr9) v(corr8) v(corr7)
+ v(corr6) v(corr5) v(corr4) v(corr3) v(corr2) v(corr1) v(corr0)
+ v(xdut.phi1) v(xdut.phi2) v(xdut.ckc) v(inp_src) v(inn_src)
tran 2n {stop:.6e}
meas tran phi2_rise when v(xdut.phi2)={vdd / 2} rise=1 from={ckc_from:.6e}
meas tran ckc_rise when v(xdut.ckc)={vdd / 2} rise=1 from={ckc_from:.6e}
let phi2_to_ckc_ns = (ckc_rise - phi2_rise)*1e9
print phi2_to_ckc_ns
linearize v(xdut.phi1) v(inp_src) v(inn_src) v(valid)
+ v(raw9) v(raw8) v(raw7) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0)
+ v(k4) v(k3) v(k2) v(k1) v(k0) v(corr13) v(corr12) v(corr11) v(corr10) v(corr9) v(corr8) v(corr7)
+ v(corr6) v(corr5) v(corr4) v(corr3) v(corr2) v(corr1) v(corr0)
set wr_singlescale
set wr_vecnames
wrdata adc.dat v(xdut.phi1) v(inp_src) v(inn_src) v(valid)
+ v(raw9) v(raw8) v(raw7) v(raw6) v(raw5) v(raw4) v(raw3) v(raw2) v(raw1) v(raw0)
+ v(k4) v(k3) v(k2) v(k1) v(k0) v(corr13) v(corr12) v(corr11) v(corr10) v(corr9) v(corr8) v(corr7)
+ v(corr6) v(corr5) v(corr4) v(corr3) v(corr2) v(corr1) v(corr0)
.endc
.end
"""


def simulate(folder, vdd):
    path = folder / "adc.sp"
    path.write_text(deck(folder, vdd))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "adc.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", done.stdout):
        raise RuntimeError(f"ngspice failed; see {folder / 'adc.log'}")
    match = re.search(r"(?m)^phi2_to_ckc_ns\s*=\s*(\S+)", done.stdout)
    if not match:
        raise RuntimeError("ngspice printed no phi2_to_ckc_ns")
    return float(match[1])


def judge(table, vdd):
    """Figures of the transistor run, by frame: DC inputs first, then the TEST pair."""
    found = fr.frames(table, vdd)
    if not found:
        return {"startup_error_lsb": 1023, "frames_valid": 0}
    entries = lut.quantized_tables()[LUT_SELECT]
    figures = {"frames_valid": len(found)}

    # start-up: the first VALID must come within four frames and be right
    first = found[0]
    in_time = first.valid_time < FIRST_TRACK + 4 * TFRAME
    v_first = fr.code_units(fr.input_at(table, first.sample_time))
    figures["startup_error_lsb"] = abs(first.raw - fr.ideal_code(v_first)) if in_time else 1023

    dc = found[:len(DC_INPUTS)]
    errors, k_errors, corr_errors = [], 0, 0
    for frame in dc:
        v = fr.code_units(fr.input_at(table, frame.sample_time))
        errors.append(abs(frame.raw - fr.ideal_code(v)))
        residue = frame.raw - v
        # A noiseless comparator counts no ones above a positive residue and 17 below a negative one.
        k_errors += frame.k != (0 if residue > 0 else lut.REPEATS)
        corr_errors += frame.corr != lut.corrected_code(frame.raw, frame.k, entries)
        print(f"dc_frame: v = {v:.3f}, raw = {frame.raw}, k = {frame.k}, corr = {frame.corr}", file=sys.stderr)
    if len(dc) < len(DC_INPUTS):
        errors.append(1023)
        k_errors += len(DC_INPUTS) - len(dc)
    figures["code_error_lsb"] = max(errors)
    figures["k_errors"] = k_errors
    figures["corr_errors"] = corr_errors

    # TEST pair: the frame in which TEST rose gives no VALID, the next is untoggled
    pair = found[len(DC_INPUTS):len(DC_INPUTS) + 2]
    test_errors = 2 - len(pair)
    for index, frame in enumerate(pair):
        test_errors += frame.raw not in (511, 512) or frame.corr != index
        print(f"test_frame: raw = {frame.raw}, k = {frame.k}, corr = {frame.corr}", file=sys.stderr)
    figures["test_errors"] = test_errors
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    phi2_to_ckc = simulate(folder, vdd)
    figures = judge(fr.read_table(folder / "adc.dat"), vdd)
    figures["phi2_to_ckc_ns"] = phi2_to_ckc
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
