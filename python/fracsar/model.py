"""Parameters and figures of the real-number model of the converter."""

import math
import numbers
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
ABSOLUTE_ZERO_C = -273.15
REPEATS = 17
RAW_CODES = 1024
CORR_CODES = 1 << 14
# the comparator, the sampler and the run; the array's weights follow from weight_names()
SCALAR_PARAMETERS = ("sigma", "offset", "ktc", "distortion2", "distortion3", "seed", "noise")
# RAW of a tone record follows the held input to within the noise, the offset and the
# saturation at either end; a column off by more than this in the median is garbled
HELD_TOLERANCE_LSB = 16.0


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


def weight_names():
    """Names of the array's weights in the parameter file, in the order of array_weights."""
    names = []
    for side in SIDES:
        names += [f"weight_{side}{group}" for group in BIT_GROUPS]
        names.append(f"weight_{side}e")
        names += [f"trim_weight_{side}{index}" for index in range(len(TRIM_GROUPS))]
        names.append(f"dither_weight_{side}")
    return names


def parameter_names():
    """Every name that a parameter file must give, each once: model/fracsar_analog.sv refuses a file without one."""
    return list(SCALAR_PARAMETERS) + weight_names()


def ideal_params():
    """Binary weights, no distortion, and a comparator without offset or noise: the silent ideal converter."""
    params = {"sigma": 0.0, "offset": 0.0, "ktc": 0.0, "distortion2": 0.0, "distortion3": 0.0, "seed": 1,
              "noise": 0}
    for side in SIDES:
        params.update({f"weight_{side}{group}": 2.0 ** int(group) for group in BIT_GROUPS})
        params[f"weight_{side}e"] = 1.0
        params.update({f"trim_weight_{side}{index}": 2.0 ** index for index in range(len(TRIM_GROUPS))})
        params[f"dither_weight_{side}"] = 1.0
    return params


def _real(value):
    """A real number, never a bool or a string that merely reads as one."""
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def array_weights(caps):
    """Model weights in units of the mean sampled unit of each side, so that the sampled
    groups (bits and E) of a side add up to 1024."""
    if not hasattr(caps, "keys"):
        raise ModelError(f"capacitances must map each plate to farads, not {type(caps).__name__}")
    plates = plate_names()
    missing = [plate for plate in plates if plate not in caps]
    if missing:
        raise ModelError(f"the capacitances lack plate {', '.join(missing)}")
    unknown = sorted(str(plate) for plate in caps if plate not in plates)
    if unknown:
        raise ModelError(f"the capacitances name unknown plate {', '.join(unknown)}")
    for plate in plates:
        value = caps[plate]
        if not _real(value) or not math.isfinite(value):
            raise ModelError(f"capacitance of {plate} is {value!r}, not a finite number of farads")
        if not value > 0:
            raise ModelError(f"capacitance of {plate} is {value!r}, it must be positive")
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
    if not _real(temp_c) or not math.isfinite(temp_c):
        raise ModelError(f"temperature {temp_c!r} is not a finite number of degrees C")
    if not temp_c > ABSOLUTE_ZERO_C:
        raise ModelError(f"temperature {temp_c} C lies at or below absolute zero ({ABSOLUTE_ZERO_C} C)")
    if not _real(top_farads) or not math.isfinite(top_farads):
        raise ModelError(f"top-plate capacitance {top_farads!r} is not a finite number of farads")
    if not top_farads > 0:
        raise ModelError(f"top-plate capacitance {top_farads} F must be positive")
    return math.sqrt(2 * BOLTZMANN * (temp_c - ABSOLUTE_ZERO_C) / top_farads) / LSB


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
    """The parameter file of the model, one 'name value' line each. Every name of
    parameter_names() must be given: the model keeps no default for a missing one."""
    names = parameter_names()
    missing = [name for name in names if name not in params]
    if missing:
        raise ModelError(f"the parameters lack {', '.join(missing)}")
    unknown = sorted(str(name) for name in params if name not in names)
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(unknown)}")
    lines = []
    for name in names:
        value = params[name]
        if not _real(value) or not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value!r}, not a finite number")
        if name == "noise" and value not in (0, 1):
            raise ModelError(f"parameter noise is {value}, it must be 0 or 1")
        # nine significant digits keep a seed below 10^9 whole
        if name == "seed" and (value != int(value) or abs(value) >= 1e9):
            raise ModelError(f"parameter seed is {value}, it must be a whole number below 10^9 in size")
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
def _column(values, name):
    """One finite column of numbers as a float array."""
    try:
        column = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a column of numbers") from None
    if column.ndim != 1:
        raise ModelError(f"{name} must be one column, got shape {column.shape}")
    if not np.all(np.isfinite(column)):
        raise ModelError(f"{name} holds non-finite values")
    return column


def _check_counts(k):
    if not np.all((k == np.round(k)) & (k >= 0) & (k <= REPEATS)):
        raise ModelError(f"K must hold whole counts 0..{REPEATS}")


def linear_map(raw, k, truth):
    """RAW - b (K - 17/2), saturated as CORR is, with the slope b fitted by least squares
    against the held input.

    The map is odd about K = 17/2 as x_hat(K) is. The fit takes an intercept too, so that the
    comparator's offset does not pull the slope, but the intercept is not applied: it would
    move the record away from the code range that CORR saturates at.
    """
    raw, k, truth = _column(raw, "RAW"), _column(k, "K"), _column(truth, "the held input")
    if not raw.size == k.size == truth.size:
        raise ModelError(f"RAW, K and the held input hold {raw.size}, {k.size} and {truth.size} rows, "
                         "they must be equal")
    if raw.size == 0:
        raise ModelError("the record is empty")
    _check_counts(k)
    if np.unique(k).size < 2:
        raise ModelError("K takes a single value, so it fixes no slope")
    drift = float(np.median(np.abs(raw - truth)))
    if drift > HELD_TOLERANCE_LSB:
        raise ModelError(f"RAW lies {drift:.3g} LSB from the held input in the median, more than "
                         f"{HELD_TOLERANCE_LSB:g}: the held input is not in LSB from mid-scale")
    design = np.column_stack([np.ones_like(k), k - 8.5])
    (_, slope), *_ = np.linalg.lstsq(design, raw - truth, rcond=None)
    return np.clip(raw - slope * (k - 8.5), 0.0, 16383 / 16)


def _spectrum(record, name):
    try:
        return spectrum.analyze(record)
    except ValueError as error:
        raise ModelError(f"{name}: {error}") from None


def tone_figures(records):
    """SNDR and SNR of CORR, the SNR gain over RAW, and the SNR of Bayes over the best linear map of K.

    Each record row is RAW, K, CORR and the held input in LSB from mid-scale.
    """
    try:
        records = np.asarray(records, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the tone record is not a table of numbers") from None
    if records.ndim != 2 or records.shape[1] != 4:
        raise ModelError(f"the tone record must hold rows of RAW, K, CORR and the held input, got shape "
                         f"{records.shape}")
    if records.shape[0] < spectrum.MIN_SAMPLES:
        raise ModelError(f"the tone record holds {records.shape[0]} rows, at least {spectrum.MIN_SAMPLES} "
                         "are needed")
    if not np.all(np.isfinite(records)):
        raise ModelError("the tone record holds non-finite values")
    raw, k, corr, held = (records[:, column] for column in range(4))
    if not np.all((raw == np.round(raw)) & (raw >= 0) & (raw < RAW_CODES)):
        raise ModelError(f"RAW must hold whole codes 0..{RAW_CODES - 1}")
    _check_counts(k)
    if not np.all((corr == np.round(corr)) & (corr >= 0) & (corr < CORR_CODES)):
        raise ModelError(f"CORR must hold whole codes 0..{CORR_CODES - 1}, in sixteenths of an LSB")
    corrected = _spectrum(corr / 16.0, "CORR")
    plain = _spectrum(raw, "RAW")
    linear = _spectrum(linear_map(raw, k, held + 511.5), "the linear map of K")
    if not corrected.signal_bin == plain.signal_bin == linear.signal_bin:
        raise ModelError(f"CORR, RAW and the linear map hold their tones at bins {corrected.signal_bin}, "
                         f"{plain.signal_bin} and {linear.signal_bin}, not at one")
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
