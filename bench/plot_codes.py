"""Codes of an adc_typ run against its sampled input."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    data = np.genfromtxt(source, delimiter=",", names=True)
    if data.size == 0:
        print(f"error: {source} holds no frames", file=sys.stderr)
        return 1
    time_us = data["sample_time_s"] * 1e6
    figure, (codes, errors) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    codes.plot(time_us, data["v"], color="0.6", label="input (code units)")
    codes.plot(time_us, data["raw"], "o", markersize=3, label="RAW")
    codes.plot(time_us, data["corr"] / 16, "x", markersize=3, label="CORR / 16")
    codes.set_ylabel("code")
    codes.legend(loc="upper right", fontsize="small")
    errors.plot(time_us, data["raw"] - data["v"], "o", markersize=3, label="RAW - v")
    errors.plot(time_us, data["corr"] / 16 - data["v"], "x", markersize=3, label="CORR / 16 - v")
    errors.set_xlabel("sampling instant (us)")
    errors.set_ylabel("error (LSB)")
    errors.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_codes.py CODES_CSV PNG")
    sys.exit(main(sys.argv[1], sys.argv[2]))
