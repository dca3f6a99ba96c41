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
    "TEMP_FIT_C": 27.0, "GAIN_TOP_DB": 17.90, "TOP_DB_PER_K": -0.0084, "TOP_DB_PER_K2": -7.4e-5,
    "CODE_ZERO": 41.13, "ZERO_PER_K": -0.151, "ZERO_PER_K2": 1.3e-3,
    "LAW_DB_PER_DECADE": 32.80, "LAW_PER_K": -0.192, "LAW_PER_K2": 1.27e-3,
    "SLOPE_DB_PER_GHZ": 0.031, "CURVE_DB_PER_GHZ2": -0.0132, "TARGET_DB": 14.03, "OFFSET_DB": 0.0,
}


def synthetic_gains(parameters, temps, codes):
    return {temp: {code: np.array([bench.python_model(parameters, code, temp, frequency)
                                   for frequency in bench.BAND_GHZ]) for code in codes} for temp in temps}


# laws fitted to the chain at 27, 85 and -20 C, and one with a small zero
@pytest.mark.parametrize("top, zero, slope", [(17.90, 41.13, 32.80), (17.17, 36.6, 25.9), (18.22, 53.7, 47.1),
                                              (15.0, 3.2, 12.0)])
def test_law_fit_recovers_known_parameters(top, zero, slope):
    gains = bench.law(bench.FIT_CODES, top, zero, slope)
    fitted = bench.fit_law(bench.FIT_CODES, gains)
    assert fitted == pytest.approx((top, zero, slope), rel=1e-5)


def test_law_fit_is_least_squares():
    codes = np.array(bench.FIT_CODES + bench.CHECK_CODES)
    clean = bench.law(codes, 17.90, 41.13, 32.80)
    noisy = clean + 0.02 * np.where(codes % 2 == 0, 1.0, -1.0)
    top, zero, slope = bench.fit_law(codes, noisy)
    cost = np.sum((bench.law(codes, top, zero, slope) - noisy) ** 2)
    assert cost <= np.sum((clean - noisy) ** 2)
    for nudged in [(top + 0.01, zero, slope), (top, zero * 1.05, slope), (top, zero, slope * 1.01)]:
        assert np.sum((bench.law(codes, *nudged) - noisy) ** 2) > cost


def test_law_shape():
    gains = bench.law([0, 31], 17.90, 41.13, 32.80)
    assert gains[1] == pytest.approx(17.90)
    assert gains[1] - gains[0] == pytest.approx(32.80 * np.log10(72.13 / 41.13))

    # a larger zero flattens the law, a larger slope steepens it, and top alone moves it
    assert bench.law([0], 17.90, 60.0, 32.80)[0] > gains[0]
    assert bench.law([0], 17.90, 41.13, 40.0)[0] < gains[0]
    assert bench.law([0, 31], 18.90, 41.13, 32.80) == pytest.approx(gains + 1.0)


def test_law_fit_needs_a_residual():
    codes = [0, 10, 31]
    with pytest.raises(bench.BenchError):
        bench.fit_law(codes, bench.law(codes, 17.90, 41.13, 32.80))
    with pytest.raises(bench.BenchError):
        bench.fit_law([0, 0, 10, 31], bench.law([0, 0, 10, 31], 17.90, 41.13, 32.80))


def test_law_fit_fails_on_bad_gains():
    codes = bench.FIT_CODES
    gains = bench.law(codes, 17.90, 41.13, 32.80)
    with pytest.raises(bench.BenchError):
        bench.fit_law(codes, np.where(np.arange(len(codes)) == 2, np.nan, gains))
    with pytest.raises(bench.BenchError):
        bench.fit_law(codes, gains[:-1])

    # straight or falling in code, which the law cannot take
    with pytest.raises(bench.BenchError):
        bench.fit_law(codes, 10.0 + 0.25 * np.asarray(codes))
    with pytest.raises(bench.BenchError):
        bench.fit_law(codes, gains[::-1])


def test_quadratic_through_three_temperatures():
    value, per_k, per_k2 = 2.0, -0.03, 4e-4
    temps = [-20.0, 27.0, 85.0]
    values = [value + per_k * (temp - 27) + per_k2 * (temp - 27) ** 2 for temp in temps]
    assert bench.quadratic_in_temp(temps, values) == pytest.approx((value, per_k, per_k2))
    assert bench.quadratic_in_temp(temps[::-1], values[::-1]) == pytest.approx((value, per_k, per_k2))
    with pytest.raises(bench.BenchError):
        bench.quadratic_in_temp([-20.0, 27.0, 27.0], values)


def test_model_fit_recovers_drift_and_band():
    gains_at = synthetic_gains(TRUE, bench.FIT_TEMPS, bench.FIT_CODES)
    fitted = bench.fit_model(gains_at, 14.03)
    assert list(fitted) == bench.PARAMETERS
    for name, value in TRUE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4, abs=1e-9), name


def test_model_fit_needs_every_fit_temperature():
    gains_at = synthetic_gains(TRUE, [27.0, 85.0], bench.FIT_CODES)
    with pytest.raises(bench.BenchError):
        bench.fit_model(gains_at, 14.03)


def test_model_follows_each_temperature_law():
    gains_at = synthetic_gains(TRUE, bench.FIT_TEMPS, bench.FIT_CODES)
    fitted = bench.fit_model(gains_at, 14.03)
    for temp in [-20.0, 3.5, 56.0, 85.0]:
        terms = bench.law_terms(fitted, temp)
        delta = temp - 27.0
        assert terms["zero"] == pytest.approx(41.13 - 0.151 * delta + 1.3e-3 * delta ** 2, rel=1e-4)
        assert bench.python_model(fitted, 31, temp, 60.0) == pytest.approx(terms["top"])


def test_band_fit_needs_two_frequencies():
    with pytest.raises(bench.BenchError):
        bench.fit_band([0.0, 4.0, 4.0], [0.0, 0.1, 0.1])


def test_sweep_plan():
    plan = bench.sweep_plan(27.0)
    assert sorted(plan) == [-20.0, 3.5, 27.0, 56.0, 85.0]
    assert plan[27.0] == list(range(32))
    for temp in bench.FIT_TEMPS:
        assert set(bench.FIT_CODES) <= set(plan[temp])
        assert set(bench.CHECK_CODES) <= set(plan[temp])
    assert plan[56.0] == bench.CHECK_CODES
    assert bench.sweep_plan(-20.0)[-20.0] == list(range(32))
    assert bench.sweep_plan(85.0)[27.0] == sorted(bench.FIT_CODES + bench.CHECK_CODES)
    assert bench.sweep_plan(40.0)[40.0] == list(range(32))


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
        bench.parameter_include({"GAIN_TOP_DB": 17.90}, tmp_path / "parameters.svh", "test")


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus")
def test_icarus_model_follows_the_law(tmp_path):
    # the first point repeats the driver's starting inputs, which no input change announces
    parameters = dict(TRUE, TEMP_FIT_C=-20.0, TARGET_DB=14.3, TOP_DB_PER_K2=2e-4)
    points = [(0, 27.0, 60.0), (0, -20.0, 60.0), (17, 85.0, 57.0), (31, 3.5, 64.0), (9, 27.0, 61.0),
              (26, 56.0, 60.0)]
    values = bench.model_points(parameters, points, tmp_path)
    expected = [bench.python_model(parameters, *point) for point in points]
    assert values == pytest.approx(expected, abs=1e-5)
