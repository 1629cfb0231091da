import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# the package of this tree, never an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sampler_post
from fracsar import frames as fr
from fracsar import stress

TCLK = 62.5e-9
EDGE = 0.2e-9
LOGIC_DELAY = 0.5e-9
VCM = 0.75
AMPLITUDE = 0.75

# A short hold lets the operating point settle. Every conversion takes 7 cycles: 4
# tracking, the final code D applied as the first trial, D with group 6 inverted, then
# trial 512 with E at rest as CMP_EN falls and the top plates are reset, as at the falling
# edge in cycle 30 of the converter, and tracking from the next falling edge. The held
# charge is read at D, where the top plates sit near VCM as at the end of a conversion,
# and the step of 64 units gives the top-plate gain. A step to trial 512 would add the
# distortion of the comparator's gate capacitance to the gain.
LEAD_CYCLES = 4
ALTERNATE = (1, -1, 1)
# Nineteen samples over two tone cycles put the tone at 241 kHz, near the converter's
# Nyquist frequency, and keep harmonics 2 to 7 on bins of their own, at 0.73 of the
# simulated time of the earlier record of 28 over three cycles.
RECORD = 19
CYCLES = 7
TONE_CYCLES = 2
FIN = TONE_CYCLES / (RECORD * CYCLES * TCLK)

# Device bypass took a third off the run but moved the stress figure to 1.00086 VDD at
# ff_cold (1.00024 at worst without it), and CHGTOL 1e-13 doubled the figure at tt.
SOLVER = "klu"

# The tone is referred to 3 ns after SAMPLE falls, about where the bottom plates open.
SAMPLING_DELAY = 3e-9

# Between the full-scale levels the input ramps in 30 ns (50 V/us a side), 40 times the
# slope of the tone, within the hold before the next tracking.
INPUT_RAMP = 30e-9

SIDES = ("xsp", "xsn")
TRIAL_512 = 512
GAIN_STEP = 64


def fall(cycle):
    """Falling CLK edge of a cycle (the clock rises at whole cycles)."""
    return (cycle + 0.5) * TCLK


def logic(cycle):
    """Time that a logic output starts to move after the falling edge of a cycle."""
    return fall(cycle) + LOGIC_DELAY


def conversions():
    return len(ALTERNATE) + RECORD


def track_cycle(index):
    """Cycle at whose falling edge the tracking of a conversion starts."""
    return LEAD_CYCLES + index * CYCLES


def stop_time():
    return fall(track_cycle(conversions())) + 2 * TCLK


def sampling_time(index):
    return logic(track_cycle(index) + 4) + SAMPLING_DELAY


def read_times(index):
    """Top plates read at the final code and at the gain step, each 1 ns before a comparator clock."""
    return (track_cycle(index) + 5) * TCLK - 1e-9, (track_cycle(index) + 6) * TCLK - 1e-9


def tone(time):
    start = sampling_time(len(ALTERNATE))
    return AMPLITUDE * np.sin(2 * np.pi * FIN * (np.asarray(time) - start))


def input_change(index):
    """The input starts to move to the level of a conversion in the last hold cycle before it."""
    return fall(track_cycle(index) - 1) + 20e-9


def input_points():
    """Differential half-swing of the input ahead of the tone: the held full-scale levels,
    then a ramp to where the tone source takes over. Returns the points and that time."""
    points = [(0.0, AMPLITUDE * ALTERNATE[0])]
    for index, sign in enumerate(ALTERNATE[1:], start=1):
        change = input_change(index)
        points += [(change, points[-1][1]), (change + INPUT_RAMP, AMPLITUDE * sign)]
    start = input_change(len(ALTERNATE))
    handover = start + INPUT_RAMP
    points += [(start, points[-1][1]), (handover, float(tone(handover)))]
    return points, handover


def held_codes():
    """Final code of every conversion, from the input at its sampling instant."""
    codes = []
    for index in range(conversions()):
        if index < len(ALTERNATE):
            half = AMPLITUDE * ALTERNATE[index]
        else:
            half = float(tone(sampling_time(index)))
        codes.append(fr.ideal_code(fr.code_units(2 * half)))
    return codes


def pwl(levels, vdd):
    """PWL text from [(start, level 0 or 1)], each move with EDGE ramps."""
    text = [f"0 {vdd * levels[0][1]:g}"]
    for (time, level), (_, before) in zip(levels[1:], levels):
        if level != before:
            text.append(f"{time:.6e} {vdd * before:g} {time + EDGE:.6e} {vdd * level:g}")
    return " ".join(text)


def control_levels():
    """SAMPLE and CMP_EN as [(start, level)] over the run."""
    sample, compare = [(0.0, 0)], [(0.0, 0)]
    for index in range(conversions()):
        cycle = track_cycle(index)
        sample += [(logic(cycle), 1), (logic(cycle + 4), 0)]
        compare += [(logic(cycle + 4), 1), (logic(cycle + 6), 0)]
    return sample, compare


def step_code(code):
    return code ^ GAIN_STEP


def bit_levels(codes):
    """Every driver input as [(start, level)]: the final code from the end of tracking, the
    gain step, then trial 512 with E at rest."""
    levels = {f"dp{bit}": [(0.0, (TRIAL_512 >> bit) & 1)] for bit in range(10)}
    for index, code in enumerate(codes):
        cycle = track_cycle(index)
        for bit in range(10):
            levels[f"dp{bit}"] += [(logic(cycle + 4), (code >> bit) & 1),
                                   (logic(cycle + 5), (step_code(code) >> bit) & 1),
                                   (logic(cycle + 6), (TRIAL_512 >> bit) & 1)]
    for bit in range(10):
        levels[f"dn{bit}"] = [(time, 1 - level) for time, level in levels[f"dp{bit}"]]
    return levels


def deck(folder, vdd, netlist_text):
    codes = held_codes()
    # The tone source holds its value at the handover until then, and the PWL in series
    # adds the difference, so the tone itself sets no time step.
    points, handover = input_points()
    at_handover = float(tone(handover))
    lead = " ".join(f"{time:.6e} {level - at_handover:.7f}" for time, level in points)
    lead_negative = " ".join(f"{time:.6e} {at_handover - level:.7f}" for time, level in points)
    phase = np.degrees(2 * np.pi * FIN * (handover - sampling_time(len(ALTERNATE))))
    sample, compare = control_levels()
    bits = bit_levels(codes)
    sources = "\n".join(f"v{name}_src {name}_src 0 pwl({pwl(levels, vdd)})\nr{name} {name}_src {name} 1k"
                        for name, levels in bits.items())
    body = f"""* sampler: THD of the held samples and sustained device stress of sar_sampler
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

* SUPPLIES AND REFERENCES
* The samplers have a supply of their own, so that their current can be read.
vdds vdds 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0
vrefp_src vrefp_src 0 1.5
rrefp vrefp_src vrefp 50
vrefn_src vrefn_src 0 0
rrefn vrefn_src vrefn 50
vcm_src vcm_src 0 {VCM}
rcm vcm_src vcm 50

* INPUT
vinp_tone inp_tone 0 sin({VCM} {AMPLITUDE} {FIN:.9g} {handover:.9e} 0 {phase:.9f})
vinp_src inp_src inp_tone pwl({lead})
rinp inp_src inp 100
vinn_tone inn_tone 0 sin({VCM} {-AMPLITUDE} {FIN:.9g} {handover:.9e} 0 {phase:.9f})
vinn_src inn_src inn_tone pwl({lead_negative})
rinn inn_src inn 100

* CLOCK AND LOGIC OUTPUTS
vclk_src clk_src 0 pulse(0 {vdd} 0 {EDGE:g} {EDGE:g} {TCLK / 2 - EDGE:.6e} {TCLK:.6e})
rclk clk_src clk 50
vsample_src sample_src 0 pwl({pwl(sample, vdd)})
rsample sample_src sample 1k
vcmp_en_src cmp_en_src 0 pwl({pwl(compare, vdd)})
rcmp_en cmp_en_src cmp_en 1k
vtest_src test_src 0 0
rtest test_src test 1k
vpd_src pd_src 0 0
rpd pd_src pd 1k
{sources}

* E at rest, trim and dither at zero
rdpe dpe vss 1k
rdne dne vdd 1k
rtp5 tp5 vss 1k
rtp4 tp4 vss 1k
rtp3 tp3 vss 1k
rtp2 tp2 vss 1k
rtp1 tp1 vss 1k
rtp0 tp0 vss 1k
rdithp dithp vss 1k
rtn5 tn5 vss 1k
rtn4 tn4 vss 1k
rtn3 tn3 vss 1k
rtn2 tn2 vss 1k
rtn1 tn1 vss 1k
rtn0 tn0 vss 1k
rdithn dithn vss 1k

* BLOCKS, JOINED AS IN THE CONVERTER
xsp vdds vss inp vcm topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe phi1e phi1 pd sar_sampler
xsn vdds vss inn vcm topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne phi1e phi1 pd sar_sampler
xdp vdd vss vrefp vrefn vcm phi2 phi1e dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpe
+ tp5 tp4 tp3 tp2 tp1 tp0 dithp
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe bpt5 bpt4 bpt3 bpt2 bpt1 bpt0 bpd sar_dac_drv
xdn vdd vss vrefp vrefn vcm phi2 phi1e dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dne
+ tn5 tn4 tn3 tn2 tn1 tn0 dithn
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne bnt5 bnt4 bnt3 bnt2 bnt1 bnt0 bnd sar_dac_drv
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe bpt5 bpt4 bpt3 bpt2 bpt1 bpt0 bpd
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne bnt5 bnt4 bnt3 bnt2 bnt1 bnt0 bnd vss sar_cdac_array
xcomp vdd vss topn topp ckc comp compb pd sar_comp
xclock vdd vss clk sample cmp_en test pd phi1e phi1 phi2 ckc sar_clkgen

* ROUTING, AS IN THE TOP NETLIST
ccomp comp vss 6f
ccompb compb vss 4f
cwsample sample vss 10f
cwcmpen cmp_en vss 10f
cwtest test vss 10f
cwpd pd vss 30f
cwphi1e phi1e vss 20f
cwphi1 phi1 vss 20f
cwphi2 phi2 vss 20f
cwckc ckc vss 10f

* KLU runs this transient a fifth faster than the default solver. It breaks only .noise.
.option {SOLVER}
.control
set num_threads=1
SAVES
tran 0.1n {stop_time():.6e} 0 2n
set wr_singlescale
set wr_vecnames
set numdgt=7
WRITES
.endc
.end
"""
    nodes = sorted({node for side in SIDES for node in stress.nodes_to_save(body + netlist_text, side)}
                   | {"inp_src", "inn_src", "phi1e", "phi1", "phi2", "ckc", "comp"})
    vectors = [f"v({node})" for node in nodes] + ["i(vdds)"]
    lines = [vectors[start:start + 8] for start in range(0, len(vectors), 8)]
    saves = "save " + "\n+ ".join(" ".join(chunk) for chunk in lines)
    writes = "wrdata sampler.dat " + "\n+ ".join(" ".join(chunk) for chunk in lines)
    return body.replace("SAVES", saves).replace("WRITES", writes), codes


def record_table(codes):
    rows = ["conversion hold_s code_read_s step_read_s record code step_code"]
    for index, code in enumerate(codes):
        code_read, step_read = read_times(index)
        rows.append(f"{index} {logic(track_cycle(index) + 4):.9e} {code_read:.9e} {step_read:.9e} "
                    f"{int(index >= len(ALTERNATE))} {code} {step_code(code)}")
    return "\n".join(rows) + "\n"


def simulate(folder, vdd):
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text, codes = deck(folder, vdd, netlist_text)
    (folder / "sampler.sp").write_text(text)
    (folder / "record.txt").write_text(record_table(codes))
    (folder / "sampler.dat").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "sampler.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "sampler.log").write_text(log)
    if done.returncode != 0 or re.search(
            r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error", log):
        raise RuntimeError(f"ngspice failed; see {folder / 'sampler.log'}")
    return text + netlist_text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        netlist = simulate(folder, vdd)
        lines = sampler_post.report(folder, vdd, netlist)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
