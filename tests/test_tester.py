import importlib.util
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, optimize
from scipy.special import ndtr
from scipy.stats import binom

from fracsar import lut, tester

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tester"

_spec = importlib.util.spec_from_file_location("make_tester_cases", ROOT / "tests" / "cases" / "make_tester_cases.py")
generator = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generator)

REFUSALS = {
    "all_k_zero.txt": "0 < K < 17",
    "all_k_seventeen.txt": "0 < K < 17",
    "noiseless.txt": "0 < K < 17",
    "garbled_header.txt": "header",
    "garbled_value.txt": "three integers",
    "garbled_columns.txt": "2 columns",
    "raw_out_of_range.txt": "RAW = 1024",
    "k_out_of_range.txt": "K = 18",
    "toggle_out_of_range.txt": "toggle = 2",
    "empty.txt": "empty",
    "header_only.txt": "no frames",
    "comma_line.txt": "1 columns instead of 3",
    "garbled_header.csv": "header must be 'raw k toggle' or 'raw,k,toggle'",
    "mixed_header.csv": "header must be",
    "semicolon_header.csv": "header must be",
    "garbled_value.csv": "three integers",
    "garbled_fraction.csv": "three integers",
    "garbled_columns.csv": "2 columns",
    "empty_column.csv": "leaves a column empty",
    "trailing_comma.csv": "leaves a column empty",
    "mixed_line.csv": "mixes spaces",
    "mixed_separators.csv": "mixes spaces",
    "k_out_of_range.csv": "K = 18",
    "header_only.csv": "no frames",
}


def run_command(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run(
        [sys.executable, "-m", "fracsar.tester", *map(str, arguments)],
        capture_output=True, text=True, env=environment, timeout=60,
    )


def parse_output(text):
    values = {}
    for line in text.splitlines():
        key, equals, value = line.partition(" = ")
        assert equals, f"unparsed line '{line}'"
        values[key] = value
    return values


# CASE FILES

def test_case_files_match_the_generator():
    texts = generator.cases()
    assert sorted(path.name for path in CASES.iterdir()) == sorted(texts)
    for name, text in texts.items():
        assert (CASES / name).read_text() == text, name
        assert text.startswith("# Written by tests/cases/make_tester_cases.py\n")


def test_every_refusal_has_a_case_file():
    assert set(REFUSALS) <= {path.name for path in CASES.iterdir()}


# SIMULATED RECORD

def test_simulated_record_follows_the_converter():
    # Level 700.2 converts to 700, and the toggle lifts the repeats to 701.
    frames = tester.simulate_record(1e-3, 700.2, 8, seed=1)
    assert frames == [(700, 17, 0), (700, 0, 1)] * 4

    # Level 700.7 converts to 701, and the toggle lowers the repeats to 700.
    frames = tester.simulate_record(1e-3, 700.7, 8, seed=1)
    assert frames == [(701, 0, 0), (701, 17, 1)] * 4


def test_simulated_repeats_are_binomial():
    sigma, mu = 0.6, 511.3
    frames = tester.simulate_record(sigma, mu, 4000, seed=5)
    raw, k, toggle = (np.array(column) for column in zip(*frames))
    level = raw + tester.toggle_step(raw, toggle)
    for value in np.unique(level):
        chosen = level == value
        if chosen.sum() < 200:
            continue
        expected = lut.REPEATS * ndtr((mu - value) / sigma)
        spread = math.sqrt(lut.REPEATS * 0.25 / chosen.sum())
        assert abs(k[chosen].mean() - expected) < 5 * spread


# KNOWN GAUSSIAN CASES

@pytest.mark.parametrize("name", [name for name in generator.GAUSSIAN if name != "sigma_200"])
def test_known_gaussian_case(name):
    sigma, mu, _ = generator.GAUSSIAN[name]
    result = tester.fit(tester.read_record(CASES / f"{name}.txt"))
    assert result.sigma == pytest.approx(sigma, rel=0.10)
    assert result.mu == pytest.approx(mu, abs=0.1)
    outliers = 1 if name == "outlier_1023" else 0
    assert (result.frames_used, result.frames_dropped) == (generator.FRAMES - outliers, outliers)


# COMMA-SEPARATED RECORDS

@pytest.mark.parametrize("name", generator.CSV_TWINS)
def test_csv_record_gives_the_fit_of_its_whitespace_twin(name):
    frames = tester.read_record(CASES / f"{name}.csv")
    assert frames == tester.read_record(CASES / f"{name}.txt")
    result = tester.fit(frames)
    assert result == tester.fit(tester.read_record(CASES / f"{name}.txt"))
    sigma, mu, _ = generator.GAUSSIAN[name]
    assert result.sigma == pytest.approx(sigma, rel=0.10)
    assert result.mu == pytest.approx(mu, abs=0.1)


def test_command_line_reads_a_csv_record():
    twin = run_command(CASES / "sigma_070.txt")
    completed = run_command(CASES / "sigma_070.csv")
    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    assert parse_output(completed.stdout) == parse_output(twin.stdout)


def test_csv_record_takes_spaces_around_its_commas(tmp_path):
    path = tmp_path / "spaced.csv"
    path.write_text((CASES / "sigma_070.csv").read_text().replace(",", " , "))
    assert tester.read_record(path) == tester.read_record(CASES / "sigma_070.txt")


def test_written_csv_reads_back(tmp_path):
    frames = tester.simulate_record(0.6, 511.3, 32, seed=2)
    path = tmp_path / "record.csv"
    path.write_text(tester.write_record(frames, ("comment",), ","))
    assert path.read_text().splitlines()[1] == "raw,k,toggle"
    assert tester.read_record(path) == frames
    with pytest.raises(ValueError):
        tester.write_record(frames, (), ";")


def test_outlier_frame_is_dropped():
    frames = tester.read_record(CASES / "outlier_1023.txt")
    assert frames[generator.OUTLIER_FRAME][0] == 1023
    kept = frames[: generator.OUTLIER_FRAME] + frames[generator.OUTLIER_FRAME + 1 :]
    result, reference = tester.fit(frames), tester.fit(kept)
    assert (result.sigma, result.mu) == (reference.sigma, reference.mu)
    assert (result.frames_dropped, reference.frames_dropped) == (1, 0)


def test_outlier_rule_boundary():
    frames = tester.read_record(CASES / "offset_plus_2p3.txt")
    median = 514
    for offset, dropped in [(3, 0), (4, 1), (-3, 0), (-4, 1)]:
        extended = frames + [(median + offset, 0, 0)]
        assert np.median([raw for raw, _, _ in extended]) == median
        assert tester.fit(extended).frames_dropped == dropped


def test_wrong_toggle_sign_is_caught():
    # The same counts read with the opposite toggle move put the levels in the wrong order.
    frames = tester.read_record(CASES / "sigma_070.txt")
    raw, k, toggle = (np.array(column) for column in zip(*frames))
    level = raw - tester.toggle_step(raw, toggle)
    mirrored = [(int(value), int(count), 0) for value, count in zip(level, k)]
    try:
        result = tester.fit(mirrored)
    except tester.TesterError:
        return
    assert abs(result.sigma / 0.70 - 1) > 0.15


# RECOVERY OVER SEEDS

@pytest.mark.parametrize("sigma, mu", [(0.45, 511.8), (0.90, 511.2)])
def test_sigma_recovery_over_seeds(sigma, mu):
    errors = []
    for seed in range(100):
        result = tester.fit(tester.simulate_record(sigma, mu, 256, seed=1000 + seed))
        errors.append(result.sigma / sigma - 1)
    errors = np.array(errors)
    rms = math.sqrt(np.mean(errors**2))
    print(f"sigma {sigma} LSB: rms error {100 * rms:.2f} %, worst {100 * np.abs(errors).max():.2f} %")
    assert np.abs(errors).max() < 0.15
    assert rms < 0.05
    assert abs(errors.mean()) < 0.02


def test_wide_sigma_is_recovered_or_refused():
    results = []
    for seed in range(40):
        try:
            results.append(tester.fit(tester.simulate_record(2.0, 511.5, 256, seed=3000 + seed)).sigma)
        except tester.TesterError:
            continue
    assert results
    for sigma in results:
        assert not tester.WINDOW[0] <= sigma <= tester.WINDOW[1]
        assert sigma == pytest.approx(2.0, rel=0.15)


def test_command_line_says_wide_sigma_lies_outside():
    completed = run_command(CASES / "sigma_200.txt")
    assert completed.returncode == 0, completed.stderr
    values = parse_output(completed.stdout)
    assert float(values["sigma"]) == pytest.approx(2.0, rel=0.15)
    assert values["lut_sel"] == "3"
    assert "outside the window 0.4 to 1.0 LSB" in completed.stderr


def test_fit_is_fast():
    frames = tester.simulate_record(0.6, 511.7, 256, seed=9)
    start = time.perf_counter()
    for _ in range(20):
        tester.fit(frames)
    assert (time.perf_counter() - start) / 20 < 0.1


# REFUSALS

@pytest.mark.parametrize("name", sorted(REFUSALS))
def test_refusal(name, capsys):
    path = CASES / name
    with pytest.raises(tester.TesterError, match=REFUSALS[name]):
        tester.fit(tester.read_record(path))
    assert tester.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "lut_sel" not in captured.out
    assert captured.err.startswith("tester: ")


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(tester.TesterError, match="cannot read"):
        tester.read_record(tmp_path / "none.txt")
    completed = run_command(tmp_path / "none.txt")
    assert completed.returncode == 1
    assert "lut_sel" not in completed.stdout
    assert completed.stderr.startswith("tester: ")


def test_tester_error_is_a_value_error():
    assert issubclass(tester.TesterError, ValueError)


def test_one_level_cannot_fix_sigma():
    draws = np.random.default_rng(3)
    frames = [(512, int(draws.binomial(17, ndtr(-0.2 / 0.6))), 0) for _ in range(256)]
    with pytest.raises(tester.TesterError, match="cannot fix sigma"):
        tester.fit(frames)


def test_sigma_running_to_zero_is_refused():
    # Mixed counts at one level and none at the other pull sigma towards zero.
    draws = np.random.default_rng(4)
    frames = []
    for index in range(128):
        frames += [(512, int(draws.binomial(17, 0.5)), 0), (512, 0, 1)]
    with pytest.raises(tester.TesterError, match="cannot fix"):
        tester.fit(frames)


def test_imprecise_sigma_is_refused():
    # At an integer level and sigma 0.3 LSB only one level has mixed counts.
    with pytest.raises(tester.TesterError, match="known only to"):
        tester.fit(tester.simulate_record(0.3, 512.0, 256, seed=1))


def test_fit_never_reports_its_start(monkeypatch):
    def stopped(function, start, **options):
        return optimize.OptimizeResult(x=np.array(start), success=True, message="stopped at the start")

    frames = tester.read_record(CASES / "sigma_070.txt")
    monkeypatch.setattr(tester.optimize, "minimize", stopped)
    with pytest.raises(tester.TesterError, match="did not converge"):
        tester.fit(frames)


@pytest.mark.parametrize("frames", [[], [(512, 18, 0)], [(1024, 3, 0)], [(512, 3, 2)], [(512, 3)], [(512.0, 3, 0)]])
def test_fit_checks_its_frames(frames):
    with pytest.raises(tester.TesterError):
        tester.fit(frames)


# MEAN-SQUARE ERROR

@pytest.mark.parametrize("sigma", [0.05, 0.5, 3.0])
def test_zero_table_gives_the_prior_variance(sigma):
    assert tester.mean_square_error([0] * 18, sigma) == pytest.approx(1 / 12 + sigma**2, rel=1e-6)


def test_sign_table_at_small_sigma():
    # With almost no noise K is 0 for x > 0 and 17 for x < 0, so a table of +-1/4 leaves 1/48.
    quarter = [4] * 9 + [-4] * 9
    assert tester.mean_square_error(quarter, 1e-3) == pytest.approx(1 / 48, rel=1e-3)
    assert tester.mean_square_error([8] * 9 + [-8] * 9, 1e-3) == pytest.approx(1 / 12, rel=1e-3)
    assert tester.mean_square_error([-value for value in quarter], 1e-3) == pytest.approx(13 / 48, rel=1e-3)


def test_mean_square_error_matches_adaptive_quadrature():
    sigma = 0.55
    estimate = np.array(lut.quantized_tables()[2]) / 16

    def integrand(x):
        prior = ndtr((x + 0.5) / sigma) - ndtr((x - 0.5) / sigma)
        counts = binom.pmf(np.arange(18), 17, ndtr(-x / sigma))
        return prior * np.sum(counts * (x - estimate) ** 2)

    reach = 0.5 + 10 * sigma
    expected = integrate.quad(integrand, -reach, reach, points=[-0.5, 0, 0.5], limit=400, epsabs=1e-12)[0]
    assert tester.mean_square_error(lut.quantized_tables()[2], sigma) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("index", range(len(lut.LUT_SIGMAS)))
def test_each_table_is_best_at_its_own_sigma(index):
    errors = [tester.mean_square_error(entries, lut.LUT_SIGMAS[index]) for entries in lut.quantized_tables()]
    assert int(np.argmin(errors)) == index


def test_mean_square_error_checks_its_inputs():
    with pytest.raises(ValueError):
        tester.mean_square_error([0] * 17, 0.5)
    with pytest.raises(ValueError):
        tester.mean_square_error([0] * 18, 0.0)


# LUT CHOICE

@pytest.mark.parametrize("index", range(len(lut.LUT_SIGMAS)))
def test_own_sigma_without_spread_picks_its_lut(index):
    assert tester.choose_lut(lut.LUT_SIGMAS[index], 1.0, 1.0) == index


@pytest.mark.parametrize("sigma, select", [(0.30, 0), (0.49, 1), (0.67, 2), (0.90, 3)])
def test_middle_of_each_band_picks_its_lut(sigma, select):
    assert tester.choose_lut(sigma) == select


def test_choice_follows_the_tables_in_both_orders():
    tables = lut.quantized_tables()
    for sigma in (0.35, 0.5, 0.7, 1.1):
        forward = tester.choose_table(tables, sigma)
        assert tester.choose_table(tables[::-1], sigma) == len(tables) - 1 - forward
    small, large = tables[0], tables[-1]
    assert tester.choose_table([small, large], 0.4, 1, 1) == 0
    assert tester.choose_table([large, small], 0.4, 1, 1) == 1
    assert tester.choose_table([small, large], 1.0, 1, 1) == 1
    assert tester.choose_table([large, small], 1.0, 1, 1) == 0


def test_spread_moves_the_choice():
    # A hot side above the fitted sigma pushes the choice up, a cold side below it pushes it down.
    assert tester.choose_lut(0.45, 1.0, 1.0) == 0
    assert tester.choose_lut(0.45) == 1
    assert tester.choose_lut(0.75, 1.0, 1.0) == 2
    assert tester.choose_lut(0.75, 0.6, 1.0) == 1
    assert tester.choose_lut(0.62, 1.0, 1.0) == 1
    assert tester.choose_lut(0.62, 1.0, 1.4) == 2


def test_sigma_outside_the_window_gets_the_nearest_lut():
    assert tester.choose_lut(0.2) == 0
    assert tester.choose_lut(2.0) == 3


def test_choice_checks_its_inputs():
    with pytest.raises(ValueError):
        tester.choose_lut(0.0)
    with pytest.raises(ValueError):
        tester.choose_lut(0.6, 1.25, 0.9)


# COMMAND LINE

def test_command_line_prints_the_fit_and_the_lut():
    path = CASES / "sigma_070.txt"
    completed = run_command(path)
    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    values = parse_output(completed.stdout)
    assert list(values) == ["sigma", "mu", "frames_used", "frames_dropped", "lut_sel"]
    result = tester.fit(tester.read_record(path))
    assert float(values["sigma"]) == pytest.approx(result.sigma, abs=1e-4)
    assert float(values["mu"]) == pytest.approx(result.mu, abs=1e-3)
    assert int(values["frames_used"]) == 256
    assert int(values["frames_dropped"]) == 0
    assert int(values["lut_sel"]) == tester.choose_lut(result.sigma)


def test_command_line_spread(capsys):
    path = str(CASES / "sigma_045.txt")
    sigma = tester.fit(tester.read_record(path)).sigma
    assert tester.choose_lut(sigma, 1, 1) != tester.choose_lut(sigma)
    assert tester.main([path, "--spread", "1", "1"]) == 0
    assert parse_output(capsys.readouterr().out)["lut_sel"] == str(tester.choose_lut(sigma, 1, 1))
    assert tester.main([path]) == 0
    assert parse_output(capsys.readouterr().out)["lut_sel"] == str(tester.choose_lut(sigma))
    with pytest.raises(SystemExit) as exit_info:
        tester.main([path, "--spread", "1.25", "0.9"])
    assert exit_info.value.code != 0
