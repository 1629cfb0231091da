import argparse
import functools
import math
import sys
from dataclasses import dataclass

import numpy as np
from numpy.polynomial.legendre import leggauss
from scipy import optimize
from scipy.special import log_ndtr, ndtr

from fracsar import lut

HEADER = ("raw", "k", "toggle")
# a record is whitespace-separated, or comma-separated when its header holds a comma
SEPARATORS = (" ", ",")
HEADERS = " or ".join(f"'{separator.join(HEADER)}'" for separator in SEPARATORS)
CODES = 1024
BITS = 10
OUTLIER_CODES = 3
MIN_MIXED_FRAMES = 20
SIGMA_LIMITS = (0.05, 20.0)  # LSB, a fit beyond them has run to a bound
MAX_SIGMA_ERROR = 0.075  # relative standard error, half of the 15 % recovery limit
MAX_NEWTON_STEP = 1e-6  # LSB in mu and in log sigma
WINDOW = (lut.LUT_SIGMAS[0], lut.LUT_SIGMAS[-1])
SPREAD_LOW = 0.9
SPREAD_HIGH = 1.25
SPREAD_POINTS = 9


class TesterError(ValueError):
    pass


@dataclass(frozen=True)
class Fit:
    sigma: float  # LSB
    mu: float  # code units
    frames_used: int
    frames_dropped: int
    sigma_error: float  # relative standard error of sigma


# RECORD

def check_frame(raw, k, toggle):
    for name, value in (("RAW", raw), ("K", k), ("toggle", toggle)):
        if not isinstance(value, (int, np.integer)):
            raise TesterError(f"{name} = {value!r} is not an integer")
    if not 0 <= raw < CODES:
        raise TesterError(f"RAW = {raw} lies outside 0..{CODES - 1}")
    if not 0 <= k <= lut.REPEATS:
        raise TesterError(f"K = {k} lies outside 0..{lut.REPEATS}")
    if toggle not in (0, 1):
        raise TesterError(f"toggle = {toggle} is neither 0 nor 1")


def _fields(text, separator):
    """The fields of one line: split at whitespace, or at commas with the spaces around each field dropped."""
    if separator == ",":
        return [field.strip() for field in text.split(",")]
    return text.split()


def read_record(path):
    """Frames of a TEST record, whitespace-separated under the header 'raw k toggle' or
    comma-separated under 'raw,k,toggle'. The header sets the form for every line after it."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TesterError(f"cannot read record {path}: {error}") from None

    frames = []
    separator = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if separator is None:
            separator = "," if "," in text else " "
            if tuple(_fields(text, separator)) != HEADER:
                raise TesterError(f"{path}:{number}: header must be {HEADERS}, not '{text}'")
            continue
        fields = _fields(text, separator)
        if separator == "," and any(not field or len(field.split()) > 1 for field in fields):
            raise TesterError(f"{path}:{number}: '{text}' mixes spaces with the commas or leaves a column empty")
        if len(fields) != len(HEADER):
            raise TesterError(f"{path}:{number}: {len(fields)} columns instead of {len(HEADER)}")
        try:
            raw, k, toggle = (int(field) for field in fields)
        except ValueError:
            raise TesterError(f"{path}:{number}: '{text}' does not hold three integers") from None
        try:
            check_frame(raw, k, toggle)
        except TesterError as error:
            raise TesterError(f"{path}:{number}: {error}") from None
        frames.append((raw, k, toggle))

    if separator is None:
        raise TesterError(f"{path}: record is empty, it has no header")
    if not frames:
        raise TesterError(f"{path}: record holds no frames")
    return frames


def write_record(frames, comments=(), separator=" "):
    """Text of a TEST record, whitespace-separated or, with separator ',', comma-separated."""
    if separator not in SEPARATORS:
        raise ValueError(f"separator {separator!r} is neither a space nor a comma")
    lines = [f"# {comment}" for comment in comments]
    lines.append(separator.join(HEADER))
    lines += [f"{raw}{separator}{k}{separator}{toggle}" for raw, k, toggle in frames]
    return "\n".join(lines) + "\n"


def toggle_step(raw, toggle):
    """Move of the repeats' level when bit 0 of the DAC is inverted."""
    raw = np.asarray(raw)
    return np.where(np.asarray(toggle) == 1, 1 - 2 * (raw & 1), 0)


# SIMULATED TEST RECORD

def simulate_record(sigma, mu, frames, seed):
    """TEST frames of a converter holding level mu, with comparator noise sigma (LSB)."""
    generator = np.random.default_rng(seed)
    raw = np.zeros(frames, dtype=int)

    # bit cycles
    for bit in reversed(range(BITS)):
        trial = raw | (1 << bit)
        decision = mu + sigma * generator.standard_normal(frames) > trial - 0.5
        raw = np.where(decision, trial, raw)

    # repeats
    toggle = np.arange(frames) % 2
    level = raw + toggle_step(raw, toggle)
    noise = sigma * generator.standard_normal((frames, lut.REPEATS))
    k = np.count_nonzero(mu + noise > level[:, None], axis=1)
    return [(int(r), int(c), int(t)) for r, c, t in zip(raw, k, toggle)]


# PROBIT FIT

def _inverse_mills(z):
    """phi(z) / Phi(z), safe far into either tail."""
    return np.exp(-0.5 * z * z - 0.5 * math.log(2 * math.pi) - log_ndtr(z))


def _negative_log_likelihood(theta, level, ones, zeros):
    mu, log_sigma = theta
    scale = math.exp(-log_sigma)
    z = (mu - level) * scale
    value = -np.sum(ones * log_ndtr(z) + zeros * log_ndtr(-z))

    upper, lower = _inverse_mills(z), _inverse_mills(-z)
    first = ones * upper - zeros * lower
    second = -ones * upper * (z + upper) - zeros * lower * (lower - z)
    gradient = -np.array([np.sum(first) * scale, -np.sum(first * z)])
    hessian = -np.array([
        [np.sum(second) * scale**2, -np.sum(second * z + first) * scale],
        [-np.sum(second * z + first) * scale, np.sum(second * z * z + first * z)],
    ])
    return value, gradient, hessian


def fit(frames):
    frames = list(frames)
    if not frames:
        raise TesterError("no frames to fit")
    for frame in frames:
        if len(frame) != len(HEADER):
            raise TesterError(f"frame {frame} does not hold RAW, K and toggle")
        check_frame(*frame)
    raw, k, toggle = (np.array(column, dtype=int) for column in zip(*frames))

    # outlier rule
    kept = np.abs(raw - np.median(raw)) <= OUTLIER_CODES
    raw, k, toggle = raw[kept], k[kept], toggle[kept]
    dropped = len(frames) - int(np.count_nonzero(kept))

    # frames that carry sigma
    mixed = np.count_nonzero((k > 0) & (k < lut.REPEATS))
    if mixed < MIN_MIXED_FRAMES:
        raise TesterError(
            f"only {mixed} frames have 0 < K < {lut.REPEATS}, at least {MIN_MIXED_FRAMES} are needed to fix sigma"
        )

    # pool frames by level
    levels, index = np.unique(raw + toggle_step(raw, toggle), return_inverse=True)
    ones = np.bincount(index, weights=k)
    zeros = np.bincount(index, weights=lut.REPEATS - k)

    # maximum likelihood in (mu, log sigma)
    start = np.array([np.sum(levels * (ones + zeros)) / np.sum(ones + zeros), 0.0])
    cost = functools.lru_cache(maxsize=4)(
        lambda mu, log_sigma: _negative_log_likelihood((mu, log_sigma), levels, ones, zeros)
    )
    with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
        result = optimize.minimize(
            lambda theta: cost(*theta)[0],
            start,
            jac=lambda theta: cost(*theta)[1],
            hess=lambda theta: cost(*theta)[2],
            method="trust-exact",
            options={"gtol": 1e-8, "maxiter": 100},
        )
    mu, log_sigma = result.x
    if not np.all(np.isfinite(result.x)) or abs(log_sigma) > 10:
        raise TesterError(f"probit fit did not converge ({result.message})")
    sigma = math.exp(log_sigma)
    if not SIGMA_LIMITS[0] < sigma < SIGMA_LIMITS[1]:
        raise TesterError(
            f"sigma ran to {sigma:.3g} LSB, outside {SIGMA_LIMITS[0]} to {SIGMA_LIMITS[1]} LSB, so the data cannot fix it"
        )

    # curvature and convergence
    # The optimizer often stops on rounding short of its gradient tolerance, because the likelihood
    # sums thousands of comparisons. Convergence is judged by the remaining Newton step instead.
    _, gradient, hessian = cost(mu, log_sigma)
    eigenvalues = np.linalg.eigvalsh(hessian)
    if not np.all(np.isfinite(eigenvalues)) or eigenvalues.min() <= 1e-9 * max(eigenvalues.max(), 1.0):
        raise TesterError(
            f"the likelihood has no clear peak near sigma = {sigma:.3g} LSB, so the data cannot fix sigma"
        )
    step = np.linalg.solve(hessian, gradient)
    if np.abs(step).max() > MAX_NEWTON_STEP:
        raise TesterError(f"probit fit did not converge ({result.message})")
    sigma_error = math.sqrt(np.linalg.inv(hessian)[1, 1])
    if sigma_error > MAX_SIGMA_ERROR:
        raise TesterError(
            f"sigma = {sigma:.3f} LSB is known only to {100 * sigma_error:.1f} %, "
            f"more than the {100 * MAX_SIGMA_ERROR:g} % allowed"
        )

    return Fit(sigma=sigma, mu=float(mu), frames_used=int(raw.size), frames_dropped=dropped, sigma_error=sigma_error)


# LUT CHOICE

def _nodes(sigma):
    """Gauss-Legendre nodes and weights over the prior, split where the integrand can turn."""
    reach = 0.5 + 10 * sigma
    edges = np.unique(np.concatenate([
        np.linspace(-reach, -0.5, 9), np.linspace(-0.5, 0.5, 17), np.linspace(0.5, reach, 9),
    ]))
    base, weight = leggauss(24)
    middle = (edges[1:] + edges[:-1]) / 2
    half = (edges[1:] - edges[:-1]) / 2
    return (middle[:, None] + half[:, None] * base).ravel(), (half[:, None] * weight).ravel()


def _count_probabilities(x, sigma):
    """P(K = k | x) for every k, rows k = 0..REPEATS."""
    counts = np.arange(lut.REPEATS + 1)[:, None]
    log_choose = np.array([math.log(math.comb(lut.REPEATS, k)) for k in range(lut.REPEATS + 1)])[:, None]
    log_one, log_zero = log_ndtr(-x / sigma), log_ndtr(x / sigma)
    return np.exp(log_choose + counts * log_one + (lut.REPEATS - counts) * log_zero)


def mean_square_error(entries, sigma):
    """E[(x - entries[K] / 16)^2] in LSB^2 at a true comparator noise sigma (LSB)."""
    if not sigma > 0:
        raise ValueError(f"sigma must be positive, not {sigma}")
    estimate = np.asarray(entries, dtype=float) / (1 << lut.FRACTION_BITS)
    if estimate.shape != (lut.REPEATS + 1,):
        raise ValueError(f"a table holds {lut.REPEATS + 1} entries, not {estimate.size}")
    x, weight = _nodes(sigma)
    prior = ndtr((x + 0.5) / sigma) - ndtr((x - 0.5) / sigma)
    error = np.sum(_count_probabilities(x, sigma) * (x - estimate[:, None]) ** 2, axis=0)
    return float(np.sum(weight * prior * error))


def choose_table(tables, sigma, spread_low=SPREAD_LOW, spread_high=SPREAD_HIGH):
    """Index of the table with the smallest worst-case error for a sigma anywhere in the spread."""
    if not sigma > 0:
        raise ValueError(f"sigma must be positive, not {sigma}")
    if not 0 < spread_low <= spread_high:
        raise ValueError(f"spread {spread_low} to {spread_high} is not an interval of positive factors")
    sigmas = sigma * np.linspace(spread_low, spread_high, SPREAD_POINTS if spread_high > spread_low else 1)
    worst = [max(mean_square_error(entries, value) for value in sigmas) for entries in tables]
    return int(np.argmin(worst))


@functools.lru_cache(maxsize=1)
def _lut_tables():
    return tuple(tuple(entries) for entries in lut.quantized_tables())


def choose_lut(sigma, spread_low=SPREAD_LOW, spread_high=SPREAD_HIGH):
    return choose_table(_lut_tables(), sigma, spread_low, spread_high)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fracsar.tester", description="Fit the comparator sigma of a TEST record and choose the LUT."
    )
    parser.add_argument("record", help="TEST record with the header 'raw k toggle', or 'raw,k,toggle' for CSV")
    parser.add_argument(
        "--spread", nargs=2, type=float, metavar=("LOW", "HIGH"), default=(SPREAD_LOW, SPREAD_HIGH),
        help=f"factors on sigma over temperature (default {SPREAD_LOW} {SPREAD_HIGH})",
    )
    args = parser.parse_args(argv)
    low, high = args.spread
    if not 0 < low <= high:
        parser.error(f"--spread {low} {high} is not an interval of positive factors")

    try:
        result = fit(read_record(args.record))
    except TesterError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    select = choose_lut(result.sigma, low, high)

    print(f"sigma = {result.sigma:.4f}")
    print(f"mu = {result.mu:.3f}")
    print(f"frames_used = {result.frames_used}")
    print(f"frames_dropped = {result.frames_dropped}")
    print(f"lut_sel = {select}")
    if not WINDOW[0] <= result.sigma <= WINDOW[1]:
        print(
            f"tester: sigma = {result.sigma:.3f} LSB lies outside the window {WINDOW[0]} to {WINDOW[1]} LSB, "
            f"so LUT {select} is the nearest",
            file=sys.stderr,
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
