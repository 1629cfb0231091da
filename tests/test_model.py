import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fracsar import calibration, model

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["rtl/fracsar_lut_pkg.sv", "rtl/fracsar_logic.sv", "model/fracsar_analog.sv"]
NOISE_LINE = re.compile(r"^sigma (\S+) deviation (\S+) whole (\d+) draws (\d+)$", re.MULTILINE)


def build(tmp_path, bench):
    binary = tmp_path / f"{Path(bench).stem}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *MODEL, bench], cwd=ROOT, check=True)
    return binary


def run(tmp_path, binary, *plusargs):
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "$finish called" in done.stdout + done.stderr
    return done.stdout


# GAUSSIAN DRAWS
def test_draws_keep_their_deviation_and_fraction(tmp_path):
    output = run(tmp_path, build(tmp_path, "model/noise_tb.sv"))
    lines = NOISE_LINE.findall(output)
    assert [float(sigma) for sigma, *_ in lines] == [0.4, 0.55, 0.75, 1.0]
    for sigma, deviation, whole, draws in lines:
        assert int(draws) >= 100000
        assert abs(float(deviation) / float(sigma) - 1.0) < 0.02
        # an integer draw would make nearly every value whole
        assert int(whole) < int(draws) // 100


# CONVERSIONS OF THE SILENT MODEL
@pytest.fixture(scope="module")
def converter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, build(folder, "model/model_tb.sv")


def convert_dc(folder, binary, codes, params=None):
    """DC conversions of the model, ideal and silent but for the parameters given."""
    (folder / "levels.txt").write_text("".join(f"{(code - 511.5) * model.LSB:.9f}\n" for code in codes))
    model.write_params(folder / "dc.params", dict(model.ideal_params(), **(params or {})))
    run(folder, binary, "+mode=dc", "+in=levels.txt", "+out=dc.txt", f"+frames={len(codes)}", "+lut=2",
        "+params=dc.params")
    return model.read_record(folder / "dc.txt", 4)


def test_silent_model_converts_like_an_ideal_converter(converter):
    folder, binary = converter
    codes = [100.25, 900.75, 2.25, 1020.75, 511.75, 512.25]
    rows = convert_dc(folder, binary, codes)
    assert [int(raw) for raw in rows[:, 0]] == [round(code) for code in codes]
    # above a positive residue no ones, below a negative one all 17
    assert [int(k) for k in rows[:, 1]] == [17 if round(code) < code else 0 for code in codes]
    assert np.allclose(rows[:, 3], np.array(codes) - 511.5, atol=1e-6)


def test_offset_raises_the_code_after_calibration_only_by_its_residue(converter):
    folder, binary = converter
    rows = convert_dc(folder, binary, [300.25, 700.75], {"offset": 5.3, "sigma": 0.0, "noise": 0})
    # calibration leaves 5.3 - 0.5 * 11 = -0.2 LSB, so the codes stay
    assert [int(raw) for raw in rows[:, 0]] == [300, 701]


def test_calibration_matches_its_equations(converter):
    folder, binary = converter
    for offset in (5.3, -3.2, 0.01):
        model.write_params(folder / "cal.params", dict(model.ideal_params(), offset=offset))
        run(folder, binary, "+mode=powerups", "+frames=1", "+params=cal.params", "+out=cal.txt")
        trim, residual = model.read_record(folder / "cal.txt", 2)[0]
        assert int(trim) == calibration.noiseless_trim(offset)
        assert residual == pytest.approx(calibration.residual(offset, int(trim)), abs=1e-6)


def test_unknown_parameter_stops_the_model(converter, tmp_path):
    folder, binary = converter
    (tmp_path / "bad.params").write_text("sigmaa 0.5\n")
    done = subprocess.run(["vvp", "-n", str(binary), "+params=bad.params", "+mode=test", "+out=x.txt", "+frames=1"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "unknown parameter" in done.stdout + done.stderr


# THE MODEL KEEPS NO DEFAULT
def full_file(folder, name="full.params", **changes):
    model.write_params(folder / name, dict(model.ideal_params(), **changes))
    return folder / name


def vvp(folder, binary, *plusargs):
    """A model run that may fail: (return code, everything it printed)."""
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_complete_parameter_file_runs(converter, tmp_path):
    # the names of python/fracsar/model.py and of the model agree: none lacking, none unknown
    _, binary = converter
    full_file(tmp_path)
    run(tmp_path, binary, "+params=full.params", "+mode=test", "+out=test.txt", "+frames=4")
    assert model.read_record(tmp_path / "test.txt", 4).shape == (4, 4)


@pytest.mark.parametrize("missing", ["sigma", "offset", "seed", "noise", "weight_n9", "weight_pe", "trim_weight_p0",
                                     "dither_weight_n"])
def test_a_file_missing_one_parameter_stops_the_model(converter, tmp_path, missing):
    _, binary = converter
    lines = full_file(tmp_path).read_text().splitlines()
    kept = [line for line in lines if line.split()[0] != missing]
    assert len(kept) == len(lines) - 1
    (tmp_path / "short.params").write_text("\n".join(kept) + "\n")
    code, output = vvp(tmp_path, binary, "+params=short.params", "+mode=test", "+out=test.txt", "+frames=4")
    assert code != 0
    assert f"lacks parameter {missing}" in output


def test_a_parameter_given_twice_stops_the_model(converter, tmp_path):
    _, binary = converter
    path = full_file(tmp_path)
    path.write_text(path.read_text() + "sigma 0.5\n")
    code, output = vvp(tmp_path, binary, "+params=full.params", "+mode=test", "+out=test.txt", "+frames=4")
    assert code != 0
    assert "sigma is given twice" in output


@pytest.mark.parametrize("plusargs, message", [
    (("+mode=test", "+out=x.txt", "+frames=4"), "+params= is missing"),
    (("+params=full.params", "+mode=test", "+out=x.txt"), "+frames= is missing"),
    (("+params=full.params", "+mode=tone", "+out=x.txt", "+frames=64", "+lut=2"), "+bin= is missing"),
    (("+params=full.params", "+mode=tone", "+out=x.txt", "+frames=64", "+bin=7"), "+lut= is missing"),
    (("+params=full.params", "+mode=dc", "+out=x.txt", "+frames=2", "+in=levels.txt"), "+lut= is missing"),
    (("+params=full.params", "+mode=dc", "+out=x.txt", "+frames=3", "+in=levels.txt", "+lut=2"),
     "2 levels for 3 frames"),
    (("+params=full.params", "+mode=tones", "+out=x.txt", "+frames=4"), "none of tone, test, dc and powerups"),
    (("+params=full.params", "+mode=tone", "+out=x.txt", "+frames=64", "+bin=32", "+lut=2"), "+bin=32 lies outside"),
    (("+params=full.params", "+mode=tone", "+out=x.txt", "+frames=64", "+bin=7", "+lut=4"), "+lut=4 is none"),
], ids=["params", "frames", "bin", "tone-lut", "dc-lut", "levels", "mode", "bin-range", "lut-range"])
def test_a_missing_run_setting_stops_the_model(converter, tmp_path, plusargs, message):
    _, binary = converter
    full_file(tmp_path)
    (tmp_path / "levels.txt").write_text("0.1\n-0.1\n")
    code, output = vvp(tmp_path, binary, *plusargs)
    assert code != 0
    assert message in output


def test_write_params_refuses_a_missing_unknown_or_garbled_value(tmp_path):
    params = model.ideal_params()
    assert sorted(params) == sorted(model.parameter_names())
    assert len(model.parameter_names()) == 7 + 2 * 18
    for name in ("ktc", "weight_p3", "trim_weight_n5"):
        with pytest.raises(model.ModelError, match=f"lack {name}"):
            model.write_params(tmp_path / "p", {key: value for key, value in params.items() if key != name})
    with pytest.raises(model.ModelError, match="unknown parameter sigmaa"):
        model.write_params(tmp_path / "p", dict(params, sigmaa=0.5))
    for name, value, message in (("sigma", float("nan"), "not a finite"), ("offset", "1.0", "not a finite"),
                                 ("ktc", True, "not a finite"), ("noise", 0.5, "0 or 1"), ("seed", 1.5, "whole"),
                                 ("seed", 2e9, "whole")):
        with pytest.raises(model.ModelError, match=message):
            model.write_params(tmp_path / "p", dict(params, **{name: value}))
    assert not (tmp_path / "p").exists()


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_run_of_the_model_bench_gives_every_parameter(tmp_path, monkeypatch):
    # bench/model.py whole, short, with its ngspice block runs replaced by fixed values; every
    # parameter file goes through write_params and every run through the model itself
    bench = load_bench("model")
    weights = model.array_weights(model.read_capacitances(capacitance_text()))
    monkeypatch.setattr(bench, "comparator_sigma", lambda folder, vdd, temp, label: 0.6)
    monkeypatch.setattr(bench, "array_parameters", lambda folder, temp: (weights, 0.02))
    monkeypatch.setattr(bench, "sampler_distortion", lambda folder, vdd: (0.99, 1e-4, -2e-4))
    monkeypatch.setattr(bench, "TONE_POINTS", 256)
    monkeypatch.setattr(bench, "POWER_UPS", 3)
    monkeypatch.setattr(bench, "SWEEP_POINTS", 64)
    monkeypatch.setattr(bench, "SWEEP_SIGMAS", (0.6,))
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", 1.8), ("SIGNOFF_TEMP", 27), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    assert bench.main() == 0
    labels = {path.stem for path in tmp_path.glob("*.params")}
    assert labels == {"test_production", "test_corner", "tone", "powerup_silent", "powerups", "sweep"}
    for label in labels:
        assert {line.split()[0] for line in (tmp_path / f"{label}.params").read_text().splitlines()} \
            == set(model.parameter_names())


# ARRAY WEIGHTS
def capacitance_text(unit=5e-15, scale=None):
    lines = []
    for plate in model.plate_names():
        group = plate[2:]
        if group.isdigit():
            units = 2 ** int(group)
        elif group.startswith("t"):
            units = 2 ** int(group[1:])
        else:
            units = 1
        value = units * unit * (scale or {}).get(plate, 1.0)
        lines.append(f"cap_{plate}_top{plate[1]} = {value:.6e}")
    return "\n".join(lines)


def test_ideal_array_gives_binary_weights():
    weights = model.array_weights(model.read_capacitances(capacitance_text()))
    assert weights["weight_p9"] == pytest.approx(512)
    assert weights["weight_n0"] == pytest.approx(1)
    assert weights["weight_pe"] == pytest.approx(1)
    assert weights["trim_weight_n5"] == pytest.approx(32)
    assert weights["dither_weight_p"] == pytest.approx(1)


def test_a_heavy_msb_shrinks_every_other_weight():
    weights = model.array_weights(model.read_capacitances(capacitance_text(scale={"bp9": 1.01})))
    assert weights["weight_p9"] > 512
    assert weights["weight_p8"] < 256
    assert weights["weight_n8"] == pytest.approx(256)


def test_missing_or_garbled_capacitance_fails():
    text = capacitance_text()
    with pytest.raises(model.ModelError, match="lacks cap_bnd_topn"):
        model.read_capacitances(text.replace("cap_bnd_topn", "cap_bnd_topx"))
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_capacitances(text.replace("cap_bp3_topp = 4.000000e-14", "cap_bp3_topp = 4.0e-14x"))


def test_array_weights_name_every_weight_of_the_model():
    assert list(model.array_weights(model.read_capacitances(capacitance_text()))) == model.weight_names()


def ideal_caps(**changes):
    caps = model.read_capacitances(capacitance_text())
    caps.update(changes)
    return caps


@pytest.mark.parametrize("caps, message", [
    ({plate: value for plate, value in ideal_caps().items() if plate != "bn7"}, "lack plate bn7"),
    ({plate: value for plate, value in ideal_caps().items() if plate != "bpd"}, "lack plate bpd"),
    (ideal_caps(bpx=5e-15), "unknown plate bpx"),
    (ideal_caps(bp3=0.0), "bp3 is 0.0, it must be positive"),
    (ideal_caps(bnt2=-4e-15), "bnt2 is -4e-15, it must be positive"),
    (ideal_caps(bne=float("nan")), "bne is nan"),
    (ideal_caps(bp9=float("inf")), "bp9 is inf"),
    (ideal_caps(bp0="5e-15"), "not a finite number"),
    (ideal_caps(bp0=True), "not a finite number"),
    (list(ideal_caps().values()), "map each plate"),
    ({}, "lack plate bp0"),
], ids=["missing-bit", "missing-dither", "unknown", "zero", "negative", "nan", "inf", "string", "bool", "list", "empty"])
def test_garbled_capacitances_are_refused(caps, message):
    with pytest.raises(model.ModelError, match=message):
        model.array_weights(caps)


@pytest.mark.parametrize("temp_c, farads, message", [
    (-273.15, 6e-12, "at or below absolute zero"),
    (-300.0, 6e-12, "at or below absolute zero"),
    (float("nan"), 6e-12, "not a finite number of degrees"),
    ("27", 6e-12, "not a finite number of degrees"),
    (27.0, 0.0, "must be positive"),
    (27.0, -6e-12, "must be positive"),
    (27.0, float("inf"), "not a finite number of farads"),
    (27.0, float("nan"), "not a finite number of farads"),
    (27.0, None, "not a finite number of farads"),
], ids=["absolute-zero", "below-absolute-zero", "nan-temp", "string-temp", "zero-farads", "negative-farads",
        "inf-farads", "nan-farads", "no-farads"])
def test_garbled_noise_inputs_are_refused(temp_c, farads, message):
    with pytest.raises(model.ModelError, match=message):
        model.sampled_noise_lsb(temp_c, farads)


def test_sampled_noise_of_six_picofarads():
    # sqrt(2 k 300.15 / 6 pF) = 37.17 uV, or 0.012686 LSB
    assert model.sampled_noise_lsb(27.0, 6e-12) == pytest.approx(0.012686, rel=1e-3)


# SAMPLER DISTORTION
@pytest.mark.parametrize("square, cubic", [(1e-4, -3e-4), (-2e-4, 5e-5)])
def test_distortion_recovers_a_known_cubic(square, cubic):
    inputs = np.sin(2 * np.pi * np.arange(8) / 8)
    held = 0.98 * (inputs + square * inputs**2 + cubic * inputs**3)
    gain, found_square, found_cubic = model.distortion(inputs, held)
    assert gain == pytest.approx(0.98)
    assert found_square == pytest.approx(square, rel=1e-6)
    assert found_cubic == pytest.approx(cubic, rel=1e-6)


def test_distortion_refuses_too_few_levels():
    with pytest.raises(model.ModelError):
        model.distortion([0.0, 0.5, 0.0, 0.5], [0.0, 0.5, 0.0, 0.5])


# TONE FIGURES
def tone_record(noise, seed=1, points=4096):
    rng = np.random.default_rng(seed)
    bin_index = model.coherent_bin(points)
    held = 511.5 * np.sin(2 * np.pi * bin_index * np.arange(points) / points)
    v = held + 511.5
    raw = np.clip(np.round(v + noise * rng.standard_normal(points)), 0, 1023)
    k = rng.integers(0, 18, points).astype(float)
    corr = np.round(16 * v)
    return np.column_stack([raw, k, corr, held])


def test_tone_figures_see_the_correction():
    figures = model.tone_figures(tone_record(noise=0.6))
    # RAW carries quantisation and 0.6 LSB of noise, CORR only 1/16 LSB steps
    assert figures["raw_snr_db"] == pytest.approx(6.02 * 10 + 1.76 - 10 * math.log10(1 + 12 * 0.36), abs=1.0)
    assert figures["snr_gain_db"] > 20
    assert figures["sndr_db"] > figures["raw_sndr_db"]


def test_linear_map_finds_a_known_slope():
    rng = np.random.default_rng(3)
    truth = rng.uniform(0, 1023, 500)
    k = rng.integers(0, 18, 500).astype(float)
    raw = truth + 0.7 + 0.05 * (k - 8.5)
    assert np.allclose(model.linear_map(raw, k, truth), truth + 0.7)
    # saturated as CORR is
    assert model.linear_map(np.array([0.0, 1023.0]), np.array([17.0, 0.0]), np.array([0.0, 1023.0])).tolist() \
        == [0.0, 1023.0]


# Known answers. RAW = round(v + b (K - 17/2) + n_raw) and CORR = round(16 (v + n_corr)),
# with v the held input plus mid-scale, K uniform over 0..17 and white Gaussian n_raw and
# n_corr. The input's fractional part is spread evenly, so rounding adds 1/12 LSB^2 of noise
# on RAW and 1/(12 * 256) on CORR, independent of the rest. The best linear map of K takes
# b (K - 17/2) off RAW and keeps n_raw and its rounding. The spectrum's conventions: the
# tone's power A^2/2 against the noise's variance, harmonics 2..5 apart.
KNOWN_POINTS = 1 << 14
KNOWN_AMPLITUDE = 500.0
K_VARIANCE = (18**2 - 1) / 12


def known_record(raw_sigma, corr_sigma, slope, third=0.0, seed=1):
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * model.coherent_bin(KNOWN_POINTS, 1 / 16) * np.arange(KNOWN_POINTS) / KNOWN_POINTS + 0.3
    held = KNOWN_AMPLITUDE * np.sin(phase)
    v = held + 511.5
    k = rng.integers(0, 18, KNOWN_POINTS).astype(float)
    raw = np.round(v + slope * (k - 8.5) + raw_sigma * rng.standard_normal(KNOWN_POINTS))
    corr = np.round(16 * (v + third * np.sin(3 * phase) + corr_sigma * rng.standard_normal(KNOWN_POINTS)))
    return np.column_stack([raw, k, corr, held])


def known_figures(raw_sigma, corr_sigma, slope):
    signal = KNOWN_AMPLITUDE**2 / 2
    linear = raw_sigma**2 + 1 / 12
    raw = slope**2 * K_VARIANCE + linear
    corr = corr_sigma**2 + 1 / (12 * 256)
    return {"snr_db": 10 * math.log10(signal / corr), "raw_snr_db": 10 * math.log10(signal / raw),
            "linear_snr_db": 10 * math.log10(signal / linear), "snr_gain_db": 10 * math.log10(raw / corr),
            "bayes_over_linear_db": 10 * math.log10(linear / corr)}


# a factor of 2 in noise power is 3 dB: every figure must land within a tenth of that
KNOWN_TOLERANCE_DB = 0.3


@pytest.mark.parametrize("raw_sigma, corr_sigma, slope, bayes_sign", [
    (0.4, 0.2, 0.2, +1),
    (0.4, 0.8, 0.2, -1),
    (0.4, 0.2, -0.2, +1),
    (0.3, 0.5, -0.3, -1),
], ids=["bayes-better", "linear-better", "falling-slope", "linear-better-falling"])
@pytest.mark.parametrize("seed", [1, 2])
def test_tone_figures_give_known_answers(raw_sigma, corr_sigma, slope, bayes_sign, seed):
    figures = model.tone_figures(known_record(raw_sigma, corr_sigma, slope, seed=seed))
    expected = known_figures(raw_sigma, corr_sigma, slope)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=KNOWN_TOLERANCE_DB), name
    assert np.sign(figures["bayes_over_linear_db"]) == bayes_sign
    assert abs(expected["bayes_over_linear_db"]) > 5 * KNOWN_TOLERANCE_DB
    assert figures["snr_gain_db"] > 0
    # the figures hang together as their definitions say
    assert figures["snr_gain_db"] == pytest.approx(figures["snr_db"] - figures["raw_snr_db"], abs=1e-9)
    assert figures["bayes_over_linear_db"] == pytest.approx(figures["snr_db"] - figures["linear_snr_db"], abs=1e-9)
    # without harmonics SNDR is SNR but for the noise in the four harmonic bins
    assert figures["sndr_db"] == pytest.approx(figures["snr_db"], abs=0.05)
    assert figures["raw_sndr_db"] == pytest.approx(figures["raw_snr_db"], abs=0.05)


def test_k_that_tells_nothing_leaves_the_linear_map_at_raw():
    figures = model.tone_figures(known_record(0.5, 0.25, 0.0))
    expected = known_figures(0.5, 0.25, 0.0)
    assert figures["linear_snr_db"] == pytest.approx(figures["raw_snr_db"], abs=0.05)
    assert figures["bayes_over_linear_db"] == pytest.approx(figures["snr_gain_db"], abs=0.05)
    assert figures["snr_gain_db"] == pytest.approx(expected["snr_gain_db"], abs=KNOWN_TOLERANCE_DB)


@pytest.mark.parametrize("third, thd_db", [(0.5, 60.0), (0.05, 80.0), (2.5, 20 * math.log10(200))])
def test_tone_figures_give_a_known_thd(third, thd_db):
    # a third harmonic on CORR only: THD 20 log10(A / h), SNR and the gain stay as without it
    figures = model.tone_figures(known_record(0.4, 0.2, 0.2, third=third))
    expected = known_figures(0.4, 0.2, 0.2)
    assert figures["thd_db"] == pytest.approx(thd_db, abs=0.2)
    assert figures["snr_db"] == pytest.approx(expected["snr_db"], abs=KNOWN_TOLERANCE_DB)
    assert figures["snr_gain_db"] == pytest.approx(expected["snr_gain_db"], abs=KNOWN_TOLERANCE_DB)
    # SNDR adds the harmonic's power to the noise
    noise = 10 ** (-figures["snr_db"] / 10) + 10 ** (-thd_db / 10)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(noise), abs=0.2)


def test_a_harmonic_on_raw_leaves_the_thd_of_corr():
    record = known_record(0.4, 0.2, 0.2)
    clean = model.tone_figures(record)["thd_db"]
    # sin 3x = 3 sin x - 4 sin^3 x
    unit = record[:, 3] / KNOWN_AMPLITUDE
    record[:, 0] = np.clip(record[:, 0] + np.round(2.0 * (3 * unit - 4 * unit**3)), 0, 1023)
    figures = model.tone_figures(record)
    assert figures["thd_db"] == clean
    assert figures["raw_sndr_db"] < figures["raw_snr_db"] - 3


def other_tone(points):
    """CORR of a full-scale tone two bins below the record's own."""
    bin_index = model.coherent_bin(points) - 2
    return np.round(16 * (511.5 + 511.5 * np.sin(2 * np.pi * bin_index * np.arange(points) / points)))


def garbled_tone(change):
    record = tone_record(noise=0.6, points=256)
    return change(record)


def with_value(column, value, row=5):
    def change(record):
        record = record.astype(float)
        record[row, column] = value
        return record
    return change


@pytest.mark.parametrize("change, message", [
    (lambda record: record[:0], "0 rows"),
    (lambda record: record[:10], "10 rows"),
    (lambda record: record[:, 0], "shape"),
    (lambda record: record[:, :3], "shape"),
    (lambda record: np.column_stack([record, record[:, 0]]), "shape"),
    (lambda record: record[None], "shape"),
    (lambda record: [[str(value) + "x" for value in row] for row in record], "not a table of numbers"),
    (with_value(0, np.nan), "non-finite"),
    (with_value(3, np.inf), "non-finite"),
    (with_value(0, 1024), "RAW must hold whole codes"),
    (with_value(0, 300.5), "RAW must hold whole codes"),
    (with_value(0, -1), "RAW must hold whole codes"),
    (with_value(1, 18), "K must hold whole counts"),
    (with_value(1, 2.5), "K must hold whole counts"),
    (with_value(2, 16384), "CORR must hold whole codes"),
    (lambda record: np.column_stack([record[:, :2], record[:, 2] / 16, record[:, 3]]), "CORR must hold whole codes"),
    (lambda record: record[:, [2, 1, 0, 3]], "RAW must hold whole codes"),
    (lambda record: np.column_stack([record[:, :3], record[:, 3] * model.LSB]), "not in LSB from mid-scale"),
    (lambda record: np.column_stack([record[:, :2], np.full(len(record), 8184.0), record[:, 3]]), "CORR: record is constant"),
    (lambda record: np.column_stack([record[:, :2], other_tone(len(record)), record[:, 3]]), "not at one"),
    (lambda record: np.column_stack([record[:, :1], np.full(len(record), 3.0), record[:, 2:]]), "K takes a single value"),
], ids=["empty", "short", "one-column", "three-columns", "five-columns", "three-dimensional", "words", "nan", "inf",
        "raw-above", "raw-fraction", "raw-negative", "k-above", "k-fraction", "corr-above", "corr-in-lsb",
        "raw-corr-swapped", "held-in-volts", "corr-constant", "corr-other-bin", "k-constant"])
def test_garbled_tone_record_is_refused(change, message):
    with pytest.raises(model.ModelError, match=message):
        model.tone_figures(garbled_tone(change))


def good_columns():
    rng = np.random.default_rng(5)
    truth = rng.uniform(0, 1023, 64)
    k = rng.integers(0, 18, 64).astype(float)
    return truth + 0.1 * (k - 8.5) - 0.3, k, truth


@pytest.mark.parametrize("change, message", [
    (lambda raw, k, truth: (raw[:-1], k, truth), "must be equal"),
    (lambda raw, k, truth: (raw, k[:1], truth), "must be equal"),
    (lambda raw, k, truth: (raw[:0], k[:0], truth[:0]), "empty"),
    (lambda raw, k, truth: (raw.reshape(8, 8), k, truth), "one column"),
    (lambda raw, k, truth: (np.where(np.arange(64) == 3, np.nan, raw), k, truth), "RAW holds non-finite"),
    (lambda raw, k, truth: (raw, k, np.where(np.arange(64) == 3, np.inf, truth)), "held input holds non-finite"),
    (lambda raw, k, truth: (raw, k + 1, truth), "K must hold whole counts"),
    (lambda raw, k, truth: (raw, k - 0.5, truth), "K must hold whole counts"),
    (lambda raw, k, truth: (raw, np.full_like(k, 9.0), truth), "single value"),
    (lambda raw, k, truth: (raw, k, truth - 511.5), "not in LSB from mid-scale"),
    (lambda raw, k, truth: (["a"] * 64, k, truth), "RAW is not a column of numbers"),
], ids=["short-raw", "one-k", "empty", "two-dimensional", "nan", "inf", "k-above", "k-fraction", "k-constant",
        "truth-from-mid-scale", "words"])
def test_garbled_linear_map_input_is_refused(change, message):
    with pytest.raises(model.ModelError, match=message):
        model.linear_map(*change(*good_columns()))


def test_linear_map_of_good_columns_still_runs():
    raw, k, truth = good_columns()
    assert np.allclose(model.linear_map(raw, k, truth), truth - 0.3)


def test_coherent_bin_is_odd_and_near_nyquist():
    assert model.coherent_bin(1 << 14) in (8191, 8189)
    assert model.coherent_bin(1 << 14) % 2 == 1


# CALIBRATION NOISE
def test_calibration_noise_is_three_standard_deviations():
    # two trims half an LSB apart, equally often
    assert model.calibration_noise([0.3, -0.2, 0.3, -0.2]) == pytest.approx(0.75)
    assert model.calibration_noise([-0.2, -0.2]) == 0.0
    with pytest.raises(model.ModelError):
        model.calibration_noise([0.1])
    with pytest.raises(model.ModelError):
        model.calibration_noise([0.1, float("nan")])


def test_record_with_a_short_line_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1 2 3 4\n5 6 7\n")
    with pytest.raises(model.ModelError, match="3 values"):
        model.read_record(path, 4)
    with pytest.raises(model.ModelError, match="missing"):
        model.read_record(tmp_path / "none.txt", 4)
