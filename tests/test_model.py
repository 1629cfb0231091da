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
    (folder / "levels.txt").write_text("".join(f"{(code - 511.5) * model.LSB:.9f}\n" for code in codes))
    extra = []
    if params:
        model.write_params(folder / "dc.params", params)
        extra = ["+params=dc.params"]
    run(folder, binary, "+mode=dc", "+in=levels.txt", "+out=dc.txt", f"+frames={len(codes)}", "+lut=2", *extra)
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
        model.write_params(folder / "cal.params", {"offset": offset, "noise": 0})
        run(folder, binary, "+mode=powerups", "+frames=1", "+params=cal.params", "+out=cal.txt")
        trim, residual = model.read_record(folder / "cal.txt", 2)[0]
        assert int(trim) == calibration.noiseless_trim(offset)
        assert residual == pytest.approx(calibration.residual(offset, int(trim)), abs=1e-6)


def test_unknown_parameter_stops_the_model(converter, tmp_path):
    folder, binary = converter
    (tmp_path / "bad.params").write_text("sigmaa 0.5\n")
    done = subprocess.run(["vvp", "-n", str(binary), "+params=bad.params", "+mode=test", "+out=x.txt"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "unknown parameter" in done.stdout + done.stderr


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
