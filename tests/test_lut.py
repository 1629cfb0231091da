import numpy as np
import pytest
from pathlib import Path

from fracsar import lut

ROOT = Path(__file__).resolve().parents[1]


def monte_carlo_means(sigma, draws=400_000, seed=7):
    """Posterior mean of x for each k, by drawing residues from the prior and counting ones."""
    generator = np.random.default_rng(seed)
    x = generator.uniform(-0.5, 0.5, draws) + generator.normal(0.0, sigma, draws)
    from scipy.special import ndtr
    k = generator.binomial(lut.REPEATS, ndtr(-x / sigma))
    means, errors = [], []
    for count in range(lut.REPEATS + 1):
        chosen = x[k == count]
        means.append(chosen.mean())
        errors.append(chosen.std() / np.sqrt(chosen.size))
    return np.array(means), np.array(errors)


@pytest.mark.parametrize("sigma", lut.LUT_SIGMAS)
def test_posterior_mean_matches_monte_carlo(sigma):
    means, errors = monte_carlo_means(sigma)
    table = np.array(lut.table(sigma))
    assert np.all(np.abs(table - means) < 5 * errors + 0.005)


@pytest.mark.parametrize("sigma", lut.LUT_SIGMAS)
def test_wrong_sigma_or_sign_is_caught(sigma):
    means, errors = monte_carlo_means(sigma)
    doubled = np.array(lut.table(2 * sigma))
    flipped = -np.array(lut.table(sigma))
    assert np.max(np.abs(doubled - means) / (5 * errors + 0.005)) > 1
    assert np.max(np.abs(flipped - means) / (5 * errors + 0.005)) > 1


def test_direct_integral_at_one_point():
    sigma, k = 0.55, 4
    x = np.linspace(-6, 6, 200_001)
    from scipy.special import ndtr
    p = ndtr(-x / sigma)
    weight = p**k * (1 - p) ** (lut.REPEATS - k) * (ndtr((x + 0.5) / sigma) - ndtr((x - 0.5) / sigma))
    assert lut.posterior_mean(k, sigma) == pytest.approx(np.sum(x * weight) / np.sum(weight), abs=1e-6)


@pytest.mark.parametrize("sigma", lut.LUT_SIGMAS)
def test_symmetry_and_fall(sigma):
    table = lut.table(sigma)
    for k in range(lut.REPEATS + 1):
        assert table[lut.REPEATS - k] == pytest.approx(-table[k], abs=1e-9)
    assert all(later < earlier for earlier, later in zip(table, table[1:]))
    assert table[0] > 0


def test_quantized_tables_stay_symmetric():
    for entries in lut.quantized_tables():
        assert entries == [-value for value in reversed(entries)]


def test_quantize_rounds_half_away_from_zero():
    assert lut.quantize(0.5 / 16) == 1
    assert lut.quantize(-0.5 / 16) == -1
    assert lut.quantize(1.0) == 16
    assert lut.quantize(-2.03) == -32
    with pytest.raises(OverflowError):
        lut.quantize(8.0)


def test_corrected_code_subtracts_and_saturates():
    entries = [23] + [0] * 16 + [-23]
    assert lut.corrected_code(614, 0, entries) == 614 * 16 - 23
    assert lut.corrected_code(614, 17, entries) == 614 * 16 + 23
    assert lut.corrected_code(0, 0, entries) == 0
    assert lut.corrected_code(1023, 17, entries) == 16383


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        lut.posterior_mean(18, 0.55)
    with pytest.raises(ValueError):
        lut.posterior_mean(-1, 0.55)
    with pytest.raises(ValueError):
        lut.posterior_mean(3, 0.0)


def test_committed_package_is_current():
    assert (ROOT / "rtl/fracsar_lut_pkg.sv").read_text() == lut.systemverilog_package()
