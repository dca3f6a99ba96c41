"""The model bench's fit, readers and Icarus driver on synthetic data."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402

TRUE = {
    "TEMP_FIT_C": 27.0, "GAIN_TOP_DB": 19.77, "CODE_ZERO": 13.56, "CODE_KNEE": 10.98,
    "TOP_DB_PER_K": -0.0245, "ZERO_PER_K": 0.0056, "KNEE_PER_K": -0.0139,
    "SLOPE_DB_PER_GHZ": 0.026, "CURVE_DB_PER_GHZ2": -0.0071, "TARGET_DB": 14.02, "OFFSET_DB": 0.0,
}


def synthetic_gains(parameters, temps, codes):
    return {temp: {code: np.array([bench.python_model(parameters, code, temp, frequency)
                                   for frequency in bench.BAND_GHZ]) for code in codes} for temp in temps}


@pytest.mark.parametrize("top, zero, knee", [(19.77, 13.56, 10.98), (21.32, 13.99, 12.61), (18.05, 6.5, 25.0)])
def test_law_fit_recovers_known_parameters(top, zero, knee):
    gains = bench.law(bench.FIT_CODES, top, zero, knee)
    fitted = bench.fit_law(bench.FIT_CODES, gains)
    assert fitted == pytest.approx((top, zero, knee), abs=1e-4)


def test_law_rises_with_code_and_knee_lowers_it():
    gains = bench.law([0, 31], 19.77, 13.56, 10.98)
    assert gains[1] - gains[0] == pytest.approx(40 * np.log10(44.56 / 55.54) - 40 * np.log10(13.56 / 24.54))
    assert bench.law([10], 19.77, 13.56, 20.0)[0] < bench.law([10], 19.77, 13.56, 10.98)[0]


def test_law_fit_needs_a_residual():
    with pytest.raises(bench.BenchError):
        bench.fit_law([0, 10, 31], bench.law([0, 10, 31], 19.77, 13.56, 10.98))


def test_model_fit_recovers_drift_and_band():
    gains_at = synthetic_gains(TRUE, [27.0, 85.0], bench.FIT_CODES)
    fitted = bench.fit_model(gains_at, 27.0, 85.0, 14.02)
    for name, value in TRUE.items():
        assert fitted[name] == pytest.approx(value, abs=1e-5), name


def test_model_fit_from_a_hot_corner_keeps_the_drift_signs():
    hot = dict(TRUE, TEMP_FIT_C=85.0)
    gains_at = synthetic_gains(hot, [85.0, -20.0], bench.FIT_CODES)
    fitted = bench.fit_model(gains_at, 85.0, -20.0, 13.71)
    assert fitted["TOP_DB_PER_K"] == pytest.approx(-0.0245, abs=1e-5)
    assert fitted["ZERO_PER_K"] == pytest.approx(0.0056, abs=1e-5)
    assert fitted["KNEE_PER_K"] == pytest.approx(-0.0139, abs=1e-5)


def test_band_fit_needs_two_frequencies():
    with pytest.raises(bench.BenchError):
        bench.fit_band([0.0, 4.0, 4.0], [0.0, 0.1, 0.1])


def test_temperatures_of_fit_and_checks():
    assert bench.far_temperature(27.0) == 85.0
    assert bench.far_temperature(-20.0) == 85.0
    assert bench.far_temperature(85.0) == -20.0
    assert bench.check_temperatures(27.0, 85.0) == [56.0, -20.0]
    assert bench.check_temperatures(85.0, -20.0) == [32.5]


def test_header_temperature_is_replaced_once():
    header = ".lib models tt\n.temp 27\n.param vdd=1.2\n"
    assert ".temp 85\n" in bench.header_at(header, 85.0)
    assert ".temp 27" not in bench.header_at(header, 85.0)
    with pytest.raises(bench.BenchError):
        bench.header_at(".lib models tt\n", 85.0)
    with pytest.raises(bench.BenchError):
        bench.header_at(header + ".temp 30\n", 85.0)


@pytest.mark.parametrize("pairs, worst, key", [
    ([("a", 1.0, 1.2), ("b", 2.0, 1.5)], 0.5, "b"),
    ([("b", 2.0, 1.5), ("a", 1.0, 1.2)], 0.5, "b"),
    ([("a", 1.0, 1.7), ("b", 2.0, 1.5)], 0.7, "a"),
    ([("b", 2.0, 1.5), ("a", 1.0, 1.7)], 0.7, "a"),
])
def test_worst_difference_in_either_order(pairs, worst, key):
    assert bench.worst_difference(pairs) == (pytest.approx(worst), key)


def test_worst_difference_needs_points():
    with pytest.raises(bench.BenchError):
        bench.worst_difference([])


def sweep_log(codes, gains=None, band=None):
    band = band or bench.BAND_GHZ
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for code in codes:
        values = gains or [10.0 + code / 10 + index / 100 for index in range(len(bench.BAND_GHZ))]
        lines.append('"band {} {}"'.format(code, " ".join(f"{value:g}" for value in band)))
        lines.append('"s21 {} {}"'.format(code, " ".join(str(value) for value in values)))
    return "\n".join(lines) + "\n"


def test_sweep_reader():
    gains = bench.read_sweep(sweep_log([0, 31]), [0, 31])
    assert gains[31][3] == pytest.approx(13.13)
    assert gains[0][0] == pytest.approx(10.0)


def test_sweep_reader_fails_on_missing_code():
    with pytest.raises(bench.BenchError):
        bench.read_sweep(sweep_log([0]), [0, 31])


def test_sweep_reader_fails_on_extra_code():
    with pytest.raises(bench.BenchError):
        bench.read_sweep(sweep_log([0, 31]), [0])


def test_sweep_reader_fails_on_garbled_values():
    with pytest.raises(bench.BenchError):
        bench.read_sweep(sweep_log([0], gains=[1.0] * 7 + ["nan"]), [0])
    with pytest.raises(bench.BenchError):
        bench.read_sweep(sweep_log([0], gains=[1.0] * 7), [0])


def test_sweep_reader_fails_on_another_band():
    with pytest.raises(bench.BenchError):
        bench.read_sweep(sweep_log([0], band=[57.0 + index / 2 for index in range(8)]), [0])


def test_balance_reader():
    assert bench.read_balance('x\n"balance 14.0234"\n') == pytest.approx(14.0234)
    for text in ["", "balance 14.0\nbalance 14.1\n", "balance nan\n", "balance 14.0 dB\n"]:
        with pytest.raises(bench.BenchError):
            bench.read_balance(text)


def test_model_point_reader():
    points = [(3, 27.0, 60.0), (12, -20.0, 60.0)]
    text = "s21 3 27.000000 60.000000 11.2\ns21 12 -20.000000 60.000000 14.5\n"
    assert bench.read_model_points(text, points) == [11.2, 14.5]
    for broken in ["s21 3 27.000000 60.000000 11.2\n",
                   "s21 3 27.000000 60.000000 11.2\ns21 13 -20.000000 60.000000 14.5\n",
                   "s21 3 27.000000 60.000000 11.2\ns21 12 -20.000000 60.000000 nan\n"]:
        with pytest.raises(bench.BenchError):
            bench.read_model_points(broken, points)


def test_parameter_include_needs_every_parameter(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.parameter_include({"GAIN_TOP_DB": 19.77}, tmp_path / "parameters.svh", "test")


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus")
def test_icarus_model_follows_the_law(tmp_path):
    # the first point repeats the driver's starting inputs, which no input change announces
    parameters = dict(TRUE, TEMP_FIT_C=-20.0, TARGET_DB=14.3)
    points = [(0, 27.0, 60.0), (0, -20.0, 60.0), (17, 85.0, 57.0), (31, 32.5, 64.0), (9, 27.0, 61.0)]
    values = bench.model_points(parameters, points, tmp_path)
    expected = [bench.python_model(parameters, *point) for point in points]
    assert values == pytest.approx(expected, abs=1e-5)
