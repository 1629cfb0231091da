import numpy as np
import pytest

from fracsar.spectrum import analyze, harmonic_bin

SAMPLES = 64
CYCLES = 7


def tone(amplitude=1.0, harmonics=(), cycles=CYCLES, samples=SAMPLES, phase=0.3):
    n = np.arange(samples)
    values = amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)
    for order, size in harmonics:
        values += size * np.sin(2 * np.pi * order * cycles * n / samples + 0.7 * order)
    return values


def test_known_thd_from_one_harmonic():
    # third harmonic 1 % of the tone: THD 40 dB exactly, and SFDR too
    figures = analyze(tone(harmonics=[(3, 0.01)]))
    assert figures.signal_bin == CYCLES
    assert figures.thd_db == pytest.approx(40.0, abs=1e-6)
    assert figures.sfdr_db == pytest.approx(40.0, abs=1e-6)
    assert figures.sndr_db == pytest.approx(40.0, abs=1e-6)


def test_amplitude_ratio_not_power_ratio():
    # a harmonic at half the size of another must read 6.02 dB better, not 3.01
    large = analyze(tone(harmonics=[(2, 0.002)])).thd_db
    small = analyze(tone(harmonics=[(2, 0.001)])).thd_db
    assert small - large == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_thd_sums_harmonics_in_power():
    figures = analyze(tone(harmonics=[(2, 0.003), (3, 0.004)]))
    assert figures.thd_db == pytest.approx(-20 * np.log10(0.005), abs=1e-6)
    assert figures.sfdr_db == pytest.approx(-20 * np.log10(0.004), abs=1e-6)


def test_sign_and_offset_do_not_matter():
    record = tone(harmonics=[(3, 0.01)])
    assert analyze(-record + 0.75).thd_db == pytest.approx(analyze(record).thd_db, abs=1e-9)


def test_aliased_harmonic_is_found():
    # tone at bin 27 of 64: its third harmonic 81 folds to 64 - 17 = 47 -> bin 17
    assert harmonic_bin(27, 3, 64) == 17
    figures = analyze(tone(cycles=27, harmonics=[(3, 0.001)]))
    assert 17 in figures.harmonic_bins
    assert figures.thd_db == pytest.approx(60.0, abs=1e-6)


def test_noise_goes_to_snr_not_thd():
    generator = np.random.default_rng(7)
    noise = 1e-3 * generator.standard_normal(4096)
    record = tone(cycles=511, samples=4096) + noise
    figures = analyze(record)
    expected = 10 * np.log10(0.5 / np.var(noise))
    assert figures.snr_db == pytest.approx(expected, abs=0.5)
    assert figures.thd_db > figures.snr_db + 10
    assert figures.sndr_db <= figures.snr_db


@pytest.mark.parametrize(
    "record",
    [
        [],
        np.ones(8),
        np.append(tone()[:-1], np.nan),
        np.append(tone()[:-1], np.inf),
        np.zeros(SAMPLES),
        np.full(SAMPLES, 0.75),
        np.random.default_rng(3).standard_normal(SAMPLES),
        np.ones((8, 8)),
    ],
    ids=["empty", "short", "nan", "inf", "zeros", "constant", "toneless", "two-dimensional"],
)
def test_bad_records_raise(record):
    with pytest.raises(ValueError):
        analyze(record)


@pytest.mark.parametrize("fourth, fifth", [(0.002, 0.0005), (0.0005, 0.002)])
def test_fourth_and_fifth_harmonics_count(fourth, fifth):
    # bin 7 of 64: H4 at 28 and H5 at 35, which folds to 29
    figures = analyze(tone(harmonics=[(4, fourth), (5, fifth)]))
    assert set(figures.harmonic_bins) >= {28, 29}
    assert figures.thd_db == pytest.approx(-20 * np.log10(np.hypot(fourth, fifth)), abs=1e-6)
    assert figures.sfdr_db == pytest.approx(-20 * np.log10(max(fourth, fifth)), abs=1e-6)


def test_fifth_harmonic_of_the_sampler_record():
    # the sampler bench's record: bin 3 of 32, H4 at 12 and H5 at 15
    figures = analyze(tone(cycles=3, samples=32, harmonics=[(4, 0.001), (5, 0.001)]))
    assert figures.signal_bin == 3
    assert 12 in figures.harmonic_bins and 15 in figures.harmonic_bins
    assert figures.thd_db == pytest.approx(-20 * np.log10(0.001 * np.sqrt(2)), abs=1e-6)


def test_harmonics_above_the_order_are_left_out():
    record = tone(harmonics=[(6, 0.01)])
    assert analyze(record, harmonics=5).thd_db > 200
    assert analyze(record, harmonics=6).thd_db == pytest.approx(40.0, abs=1e-6)
