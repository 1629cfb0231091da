"""Offset, trim residual and drift of sar_comp on the array and drivers, one mismatch sample."""

import os
import sys
import tomllib
from pathlib import Path

# the package of this tree, never an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fracsar import calibration
from fracsar import offset

ROOT = Path(__file__).resolve().parents[1]
TCK = 62.5e-9
FIRST_CK = 32e-9
READ = 30.5e-9       # after a CK edge, just before CK falls
PAUSE = 34e-9        # after a CK edge, with CK low and the SR latch holding
CYCLES = 48          # longest stream of decisions in one transient

# search brackets and resolutions (LSB)
CORNER_SPAN = 8
CORNER_RESOLUTION = 1 / 8
END_SPAN = 1
END_RESOLUTION = 1 / 8
RESIDUAL_SPAN = 0.5
RESIDUAL_RESOLUTION = 1 / 16
LIMIT = 64


def temperature_range():
    """Lowest and highest corner temperature of the specification."""
    limits = tomllib.loads((ROOT / "signoff/fracresidue_sar.limits.toml").read_text())
    temps = [corner["temp"] for corner in limits["corner"]]
    return min(temps), max(temps)


def deck(vdd):
    bits = [(side, bit) for side in "pn" for bit in reversed(range(6))]
    trims = "\n".join(f"vt{side}{bit} t{side}{bit} 0 0\nrt{side}{bit} t{side}{bit} t{side}{bit}_in 1k"
                      for side, bit in bits)
    return f"""comp_offset: threshold of sar_comp on the array and drivers
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

* SUPPLIES AND REFERENCES
* Each driver has its own references, which the search moves to set the input.
vdd_src vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vrefp_p vrefp_p_src 0 {offset.VREFP}
rrefp_p vrefp_p_src vrefp_p 50
vrefn_p vrefn_p_src 0 {offset.VREFN}
rrefn_p vrefn_p_src vrefn_p 50
vrefp_n vrefp_n_src 0 {offset.VREFP}
rrefp_n vrefp_n_src vrefp_n 50
vrefn_n vrefn_n_src 0 {offset.VREFN}
rrefn_n vrefn_n_src vrefn_n 50
vcm_src vcm_src 0 0.75
rcm vcm_src vcm 50

* CLOCKS AND CODES
* The top plates start at VCM, as PHI1E leaves them, and the trim moves a gate delay after
* PHI1E falls at 1 ns.
vphi1e phi1e_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
rphi1e phi1e_src phi1e 1k
cphi1e phi1e 0 20f
vck ck_src 0 pulse(0 {vdd} {FIRST_CK} 0.2n 0.2n {TCK / 2 - 0.2e-9:.4e} {TCK})
rck ck_src ck 1k
cck ck 0 10f
vhigh high_src 0 {vdd}
rhigh high_src high 1k
vlow low_src 0 0
rlow low_src low 1k
{trims}
.ic v(topp)=0.75 v(topn)=0.75

* DRIVERS, ARRAY AND COMPARATOR
* trial 512 with E at rest and the dither unit on VREFN
xdp vdd 0 vrefp_p vrefn_p vcm high phi1e high low low low low low low low low low low
+ tp5_in tp4_in tp3_in tp2_in tp1_in tp0_in low
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe bpt5 bpt4 bpt3 bpt2 bpt1 bpt0 bpd sar_dac_drv
xdn vdd 0 vrefp_n vrefn_n vcm high phi1e low high high high high high high high high high high
+ tn5_in tn4_in tn3_in tn2_in tn1_in tn0_in low
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne bnt5 bnt4 bnt3 bnt2 bnt1 bnt0 bnd sar_dac_drv
xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe bpt5 bpt4 bpt3 bpt2 bpt1 bpt0 bpd
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne bnt5 bnt4 bnt3 bnt2 bnt1 bnt0 bnd 0 sar_cdac_array
xdut vdd 0 topn topp ck outp outn low sar_comp
coutp outp 0 6f
coutn outn 0 4f

.control
set num_threads=1
* A threshold moves by up to 0.4 LSB with the time step at RELTOL 1e-4 and settles at 1e-5.
option reltol=1e-5
option bypass=1
option klu
.endc
.end
"""


class Stream:
    """Single decisions in one transient, the input set in the low half of each cycle."""

    def __init__(self, session, vdd, temp, trim):
        self.session = session
        self.vdd = vdd
        self.cycle = 0
        self.units = (max(trim, 0), max(-trim, 0))
        bits_p, bits_n = offset.trim_bits(trim)
        code = [f"alter vt{side}{5 - index} dc = {vdd * bit}"
                for side, bits in (("p", bits_p), ("n", bits_n)) for index, bit in enumerate(bits)]
        session.run(["destroy all", "delete all", f"option temp={temp}"] + code + self.levels(0)
                    + ["save v(outp) v(outn)", "stop when time > 20n",
                       f"tran 1n {FIRST_CK + CYCLES * TCK:.6e} 0 2n"])

    def levels(self, input_lsb):
        return [f"alter {name} dc = {level:.9f}"
                for name, level in offset.reference_levels(input_lsb, *self.units).items()]

    def decide(self, input_lsb):
        if self.cycle >= CYCLES:
            raise RuntimeError("the stream ran out of cycles")
        edge = FIRST_CK + self.cycle * TCK
        name = f"{self.cycle}_{self.session.count}"
        out = self.session.run(self.levels(input_lsb) + [
            "delete all", f"stop when time > {edge + PAUSE:.6e}", "resume",
            f"meas tran op{name} find v(outp) at={edge + READ:.6e}",
            f"meas tran on{name} find v(outn) at={edge + READ:.6e}"])
        self.cycle += 1
        difference = offset.value(out, f"op{name}") - offset.value(out, f"on{name}")
        if abs(difference) < self.vdd / 2:
            raise RuntimeError(f"undecided at {input_lsb:+.4f} LSB")
        return difference > 0


def search(stream, center, span, resolution):
    found, decisions = offset.find_threshold(stream.decide, center - span, center + span, resolution, LIMIT)
    return found, len(decisions)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    cold, hot = temperature_range()
    (folder / "comp_offset.sp").write_text(deck(vdd))
    session = offset.Session(folder, folder / "comp_offset.log")
    try:
        session.run(["source comp_offset.sp"])

        # corner, untrimmed, then with the trim that the logic loads, applied after PHI1E
        found, count = search(Stream(session, vdd, corner_temp, 0), 0, CORNER_SPAN, CORNER_RESOLUTION)
        offsets = {corner_temp: -found}
        trim = calibration.noiseless_trim(offsets[corner_temp])
        predicted = calibration.residual(offsets[corner_temp], trim)
        found, more = search(Stream(session, vdd, corner_temp, trim), -predicted, RESIDUAL_SPAN, RESIDUAL_RESOLUTION)
        residual = -found
        count += more

        # ends of the temperature range, untrimmed
        for temp in (cold, hot):
            if temp != corner_temp:
                found, more = search(Stream(session, vdd, temp, 0), -offsets[corner_temp], END_SPAN, END_RESOLUTION)
                offsets[temp] = -found
                count += more
    finally:
        session.close()

    figures = {
        "offset_lsb": offsets[corner_temp],
        "offset_cold_lsb": offsets[cold],
        "offset_hot_lsb": offsets[hot],
        "worst_offset_lsb": max(abs(value) for value in offsets.values()),
        "trim_units": trim,
        "residual_lsb": abs(residual),
        "drift_lsb_per_40c": offset.worst_drift_per_40c(offsets),
        "decisions": count,
    }
    for name, number in figures.items():
        print(f"{name} = {number:.4f}" if isinstance(number, float) else f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
