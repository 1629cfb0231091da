"""The datasheet's curves, from the run folders of a whole `signoff run`."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# the package of this tree, never an installed copy
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from fracsar import inl, lut, model

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
FIGURE = {"figsize": (6.4, 3.6), "dpi": 90}


def values(run):
    path = run / "spec/values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def row_values(rows, name):
    found = {row["where"]: float(row["value"]) for row in rows if row["row"] == name}
    if not found:
        raise ValueError(f"values.csv has no row {name}")
    return found


def printed(path, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", path.read_text())
    if not match:
        raise ValueError(f"{path} prints no {name}")
    return float(match[1])


# MODEL SPECTRUM
def spectrum_plot(run, target):
    sndr = row_values(values(run), "sndr")
    corner = min(sndr, key=sndr.get)
    records = model.read_record(run / f"spec/model/{corner}/tone.txt", 4)
    codes = records[:, 2] / 16.0
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:] *= 2.0
    if codes.size % 2 == 0:
        power[-1] /= 2.0

    # one-sided power of a full-scale sine, 512 LSB in amplitude
    full_scale = codes.size ** 2 * 512.0 ** 2 / 2.0
    decibels = 10 * np.log10(power / full_scale + 1e-30)
    frequency = np.arange(power.size) / codes.size * 500.0
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(frequency, decibels, linewidth=0.5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 5)
    axes.set_title(f"CORR, {codes.size} points at {corner}: SNDR {sndr[corner]:.1f} dB (model)", fontsize="medium")
    figure.tight_layout()
    figure.savefig(target)
    return corner


# SNDR AGAINST SIGMA
def sweep_plot(run, target):
    path = run / "spec/model/tt/sndr_sweep.txt"
    data = np.genfromtxt(path, names=True)
    if data.size == 0:
        raise ValueError(f"{path} holds no points")
    figure, axes = plt.subplots(**FIGURE)
    for select, sigma in enumerate(lut.LUT_SIGMAS):
        chosen = data[data["lut"] == select]
        axes.plot(chosen["sigma"], chosen["sndr_db"], "o-", markersize=3, label=f"LUT {select} ({sigma} LSB)")
    axes.axhline(59, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("comparator noise sigma (LSB)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(fontsize="small")
    axes.set_title("offset at -1 LSB, 2048 points, tt (model)", fontsize="medium")
    figure.tight_layout()
    figure.savefig(target)


# ARRAY LINEARITY
def linearity_plot(array_run, target):
    folders = sorted((array_run / "spec/dac_inl").glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not folders:
        raise FileNotFoundError(f"no dac_inl samples under {array_run}")
    worst = None
    for folder in folders:
        caps = inl.read_capacitances((folder / "run.log").read_text())
        integral, differential = inl.linearity(inl.levels(inl.bit_weights(caps)))
        peak = float(np.max(np.abs(integral)))
        if worst is None or peak > worst[0]:
            worst = (peak, folder.name, integral, differential)
    peak, name, integral, differential = worst
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=90)
    top.plot(integral, linewidth=0.6)
    top.set_ylabel("INL (LSB)")
    bottom.plot(differential, linewidth=0.6)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"worst of {len(folders)} mismatch samples ({name.replace('_', ' ')}), extracted array",
                  fontsize="medium")
    figure.tight_layout()
    figure.savefig(target)


# COMPARATOR
def comparator_plot(run, target):
    noise = row_values(values(run), "comparator_noise")
    samples = sorted((run / "spec/comp_offset").glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if not samples:
        raise FileNotFoundError(f"no comp_offset samples under {run}")
    untrimmed = [printed(folder / "command.log", "offset_lsb") for folder in samples]
    residual = [printed(folder / "command.log", "residual_lsb") for folder in samples]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.4), dpi=90)
    left.bar(range(len(CORNERS)), [noise[corner] for corner in CORNERS])
    left.set_xticks(range(len(CORNERS)), CORNERS, fontsize="small")
    left.axhline(0.4, color="0.5", linestyle="--", linewidth=0.8)
    left.axhline(1.0, color="0.5", linestyle="--", linewidth=0.8)
    left.set_ylabel("noise (LSB, .noise estimate)")
    indices = np.arange(1, len(samples) + 1)
    right.plot(indices, untrimmed, "o", markersize=3, label="untrimmed")
    right.plot(indices, residual, "x", markersize=4, label="after trim (magnitude)")
    right.axhline(0.5, color="0.5", linestyle="--", linewidth=0.8)
    right.set_xlabel("mismatch sample at tt")
    right.set_ylabel("offset (LSB)")
    right.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots from a whole signoff run.")
    parser.add_argument("--run", default="build/signoff/fracresidue_sar", type=Path)
    parser.add_argument("--array-run", default="build/signoff/sar_cdac_array", type=Path)
    parser.add_argument("--out", default="doc", type=Path)
    args = parser.parse_args(argv)
    try:
        corner = spectrum_plot(args.run, args.out / "model_spectrum.png")
        sweep_plot(args.run, args.out / "sndr_sigma.png")
        linearity_plot(args.array_run, args.out / "array_linearity.png")
        comparator_plot(args.run, args.out / "comparator.png")
    except (OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"spectrum at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
