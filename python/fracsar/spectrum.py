from dataclasses import dataclass

import numpy as np

MIN_SAMPLES = 16


@dataclass(frozen=True)
class Spectrum:
    signal_bin: int
    sndr_db: float
    snr_db: float
    thd_db: float
    sfdr_db: float
    harmonic_bins: tuple


def _ratio_db(signal, other):
    if other <= 0.0:
        return float("inf")
    return float(10.0 * np.log10(signal / other))


def harmonic_bin(signal_bin, order, samples):
    """Bin of a harmonic after aliasing into 0 .. samples/2."""
    folded = (order * signal_bin) % samples
    return min(folded, samples - folded)


def analyze(record, harmonics=5):
    """Figures of a record that holds an integer number of cycles, taken with no window.

    The tone is the largest bin above DC. THD counts harmonics 2 .. harmonics at their
    aliased bins; a harmonic that folds onto DC or onto the tone is left out. All figures
    are positive when the tone is the larger.
    """
    values = np.asarray(record, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"record must be one-dimensional, got shape {values.shape}")
    samples = values.size
    if samples < MIN_SAMPLES:
        raise ValueError(f"record has {samples} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds non-finite values")
    if harmonics < 2:
        raise ValueError("harmonics must be at least 2")

    # one-sided power, DC dropped
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:] *= 2.0
    if samples % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0
    total = power.sum()
    if total <= 0.0:
        raise ValueError("record is constant, it holds no tone")

    signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    if signal <= total - signal:
        raise ValueError("no tone: the largest bin holds less than half of the power")

    bins = []
    for order in range(2, harmonics + 1):
        index = harmonic_bin(signal_bin, order, samples)
        if index not in (0, signal_bin) and index not in bins:
            bins.append(index)
    distortion = float(power[bins].sum()) if bins else 0.0
    noise = max(total - signal - distortion, 0.0)

    spurs = power.copy()
    spurs[signal_bin] = 0.0

    return Spectrum(
        signal_bin=signal_bin,
        sndr_db=_ratio_db(signal, total - signal),
        snr_db=_ratio_db(signal, noise),
        thd_db=_ratio_db(signal, distortion),
        sfdr_db=_ratio_db(signal, float(spurs.max())),
        harmonic_bins=tuple(bins),
    )
