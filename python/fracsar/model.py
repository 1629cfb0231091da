"""Parameters and figures of the real-number model of the converter."""

import math
from pathlib import Path

import numpy as np

from fracsar import inl, spectrum

LSB = 3.0 / 1024
FULL_SCALE = 1.5
BOLTZMANN = 1.380649e-23
UNITS = 1024
BIT_GROUPS = tuple(str(bit) for bit in range(10))
TRIM_GROUPS = tuple(f"t{bit}" for bit in range(6))
SIDES = ("p", "n")


class ModelError(ValueError):
    pass


# ARRAY WEIGHTS
def plate_names():
    groups = BIT_GROUPS + ("e",) + TRIM_GROUPS + ("d",)
    return [f"b{side}{group}" for side in SIDES for group in groups]


def read_capacitances(text):
    """Every plate's capacitance to its own top plate, from 'cap_PLATE_TOP = farads' lines."""
    try:
        found = inl.printed_capacitances(text)
    except inl.CapacitanceError as error:
        raise ModelError(str(error)) from None
    caps = {}
    for plate in plate_names():
        name = f"cap_{plate}_top{plate[1]}"
        if name not in found:
            raise ModelError(f"the measurement lacks {name}")
        if not found[name] > 0:
            raise ModelError(f"{name} has no capacitance")
        caps[plate] = found[name]
    return caps


def array_weights(caps):
    """Model weights in units of the mean sampled unit of each side, so that the sampled
    groups (bits and E) of a side add up to 1024."""
    weights = {}
    for side in SIDES:
        sampled = sum(caps[f"b{side}{group}"] for group in BIT_GROUPS + ("e",))
        unit = sampled / UNITS
        for group in BIT_GROUPS:
            weights[f"weight_{side}{group}"] = caps[f"b{side}{group}"] / unit
        weights[f"weight_{side}e"] = caps[f"b{side}e"] / unit
        for index, group in enumerate(TRIM_GROUPS):
            weights[f"trim_weight_{side}{index}"] = caps[f"b{side}{group}"] / unit
        weights[f"dither_weight_{side}"] = caps[f"b{side}d"] / unit
    return weights


def sampled_noise_lsb(temp_c, top_farads):
    """kT/C of both top plates, differential, in LSB."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / top_farads) / LSB


# SAMPLER DISTORTION
def distortion(inputs, held):
    """Second- and third-order terms of held = gain (u + d2 u^2 + d3 u^3), u in full scales."""
    inputs = np.asarray(inputs, dtype=float)
    held = np.asarray(held, dtype=float)
    if inputs.shape != held.shape or inputs.ndim != 1:
        raise ModelError("inputs and held samples must be one record each, of equal length")
    if np.unique(np.round(inputs, 6)).size < 4:
        raise ModelError("a cubic needs at least four distinct input levels")
    if not np.all(np.isfinite(held)) or not np.all(np.isfinite(inputs)):
        raise ModelError("the sampler record holds non-finite values")
    cubic, square, gain, _ = np.polyfit(inputs, held, 3)
    if not gain > 0:
        raise ModelError("the held samples do not follow the input")
    return gain, square / gain, cubic / gain


def write_params(path, params):
    lines = []
    for name, value in params.items():
        if not math.isfinite(float(value)):
            raise ModelError(f"parameter {name} is {value}")
        lines.append(f"{name} {float(value):.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# RECORDS
def read_record(path, columns):
    """Whitespace-separated numbers, `columns` a line, as an array of rows."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != columns:
            raise ModelError(f"{path}:{number} holds {len(words)} values, {columns} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}:{number} is garbled") from None
    if not rows:
        raise ModelError(f"{path} is empty")
    return np.array(rows)


# TONE FIGURES
def linear_map(raw, k, truth):
    """RAW - b (K - 17/2), saturated as CORR is, with the slope b fitted by least squares
    against the held input.

    The map is odd about K = 17/2 as x_hat(K) is. The fit takes an intercept too, so that the
    comparator's offset does not pull the slope, but the intercept is not applied: it would
    move the record away from the code range that CORR saturates at.
    """
    design = np.column_stack([np.ones_like(k), k - 8.5])
    (_, slope), *_ = np.linalg.lstsq(design, raw - truth, rcond=None)
    return np.clip(raw - slope * (k - 8.5), 0.0, 16383 / 16)


def tone_figures(records):
    """SNDR and SNR of CORR, the SNR gain over RAW, and the SNR of Bayes over the best linear map of K.

    Each record row is RAW, K, CORR and the held input in LSB from mid-scale.
    """
    raw, k, corr, held = (records[:, column] for column in range(4))
    corrected = spectrum.analyze(corr / 16.0)
    plain = spectrum.analyze(raw)
    linear = spectrum.analyze(linear_map(raw, k, held + 511.5))
    return {
        "sndr_db": corrected.sndr_db,
        "snr_db": corrected.snr_db,
        "thd_db": corrected.thd_db,
        "raw_sndr_db": plain.sndr_db,
        "raw_snr_db": plain.snr_db,
        "snr_gain_db": corrected.snr_db - plain.snr_db,
        "linear_snr_db": linear.snr_db,
        "bayes_over_linear_db": corrected.snr_db - linear.snr_db,
    }


def coherent_bin(samples, near=0.5):
    """Odd tone bin nearest to near * samples, so every sample falls on its own phase."""
    target = int(near * samples)
    for offset in range(samples):
        for candidate in (target - offset, target + offset):
            if 0 < candidate < samples // 2 and candidate % 2 == 1 and math.gcd(candidate, samples) == 1:
                return candidate
    raise ModelError(f"no coherent bin for {samples} samples")


# CALIBRATION
def calibration_noise(residuals):
    """Three standard deviations of the offsets that calibration leaves over many power-ups, in LSB."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size < 2:
        raise ModelError("at least two power-ups are needed")
    if not np.all(np.isfinite(residuals)):
        raise ModelError("a power-up left a non-finite offset")
    return 3.0 * float(np.std(residuals))
