import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import twoport  # noqa: E402
from gainlaw import code_steps  # noqa: E402

CASES = ROOT / "tests" / "cases"


def network(name):
    return skrf.Network(str(CASES / f"{name}.s2p"))


def swap_ports(s):
    return s[:, ::-1, ::-1]


def test_unilateral_gain_is_product_of_mismatch_terms():
    s = network("unilateral").s
    expected = abs(s[0, 1, 0]) ** 2 / ((1 - abs(s[0, 0, 0]) ** 2) * (1 - abs(s[0, 1, 1]) ** 2))
    assert twoport.gma(s)[0] == pytest.approx(expected, rel=1e-9)
    assert twoport.mason_u(twoport.s_to_y(s))[0] == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(16 / (0.64 * 0.75), rel=1e-6)


def test_attenuator_is_stable_passive_and_loses_6_db():
    n = network("attenuator")
    assert twoport.rollett_k(n.s)[0] == pytest.approx(2.125)
    assert twoport.mu_factor(n.s)[0] == pytest.approx(4.0)
    assert twoport.db10(twoport.gma(n.s))[0] == pytest.approx(-6.02, abs=0.01)
    assert twoport.mason_u(twoport.s_to_y(n.s))[0] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(twoport.TwoPortError):
        twoport.gmax_from_u(twoport.mason_u(twoport.s_to_y(n.s)))


@pytest.mark.parametrize("name", ["unilateral", "attenuator", "unstable", "stable"])
def test_y_conversion_matches_scikit_rf(name):
    n = network(name)
    assert np.allclose(twoport.s_to_y(n.s), n.y, rtol=1e-9, atol=1e-12)
    assert np.allclose(twoport.y_to_s(n.y), n.s, rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("name", ["attenuator", "unstable", "stable"])
def test_k_matches_scikit_rf(name):
    n = network(name)
    assert np.allclose(twoport.rollett_k(n.s), n.stability, rtol=1e-9)


def test_unstable_device_has_k_and_mu_below_one():
    s = network("unstable").s
    assert twoport.rollett_k(s)[0] < 1
    assert twoport.mu_factor(s)[0] < 1


def test_stable_device_gains_match_scikit_rf():
    n = network("stable")
    assert np.all(twoport.rollett_k(n.s) > 1)
    assert np.allclose(twoport.gma(n.s), n.max_gain, rtol=1e-9)
    assert np.allclose(twoport.mason_u(n.y), n.unilateral_gain, rtol=1e-9)


def test_unstable_device_gives_stable_gain_of_scikit_rf():
    n = network("unstable")
    assert np.allclose(twoport.gma(n.s), n.max_stable_gain, rtol=1e-9)
    assert twoport.gma(n.s)[0] == pytest.approx(5 / 0.08)


def load_stability_distance(s):
    """Distance from the Smith chart centre to the load stability circle, by geometry."""
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    centre = np.conj(s22 - delta * np.conj(s11)) / (abs(s22) ** 2 - abs(delta) ** 2)
    radius = abs(s12 * s21 / (abs(s22) ** 2 - abs(delta) ** 2))
    return abs(centre) - radius


def test_mu_is_distance_to_unstable_loads():
    s = network("stable").s
    for index in range(len(s)):
        assert twoport.mu_factor(s)[index] == pytest.approx(load_stability_distance(s[index]), rel=1e-9)


def test_mu_of_swapped_ports_is_mu_prime():
    s = network("stable").s
    swapped = twoport.mu_factor(swap_ports(s))
    original = twoport.mu_factor(s)
    assert not np.allclose(swapped, original)
    assert np.all(np.sign(swapped - 1) == np.sign(original - 1))


def test_swapped_ports_change_gain_but_not_k():
    s = network("stable").s
    assert np.allclose(twoport.rollett_k(swap_ports(s)), twoport.rollett_k(s))
    assert not np.allclose(twoport.gma(swap_ports(s)), twoport.gma(s), rtol=0.5)


def test_gmax_is_one_where_u_is_one():
    assert twoport.gmax_from_u(1.0) == pytest.approx(1.0)


def test_gmax_tends_to_four_u():
    large = 1e4
    assert twoport.gmax_from_u(large) / (4 * large) == pytest.approx(1.0, rel=1e-3)
    assert twoport.gmax_from_u(large) == pytest.approx(4 * large - 2, abs=0.01)


def test_u_is_unchanged_by_lossless_feedback():
    y = network("stable").y
    feedback = 1j * 2 * np.pi * 60e9 * 20e-15
    embedded = y + feedback * np.array([[1, -1], [-1, 1]])
    assert np.allclose(twoport.mason_u(embedded), twoport.mason_u(y), rtol=1e-9)
    lossy = y + 0.002 * np.array([[1, -1], [-1, 1]])
    assert not np.allclose(twoport.mason_u(lossy), twoport.mason_u(y), rtol=0.01)


def test_code_steps_in_both_orders():
    rising = [10.0, 10.2, 10.9, 11.0]
    total, largest, smallest = code_steps(rising)
    assert (total, largest, smallest) == pytest.approx((1.0, 0.7, 0.1))
    total, largest, smallest = code_steps(rising[::-1])
    assert (total, largest, smallest) == pytest.approx((-1.0, -0.1, -0.7))


def test_code_steps_finds_a_fall():
    assert code_steps([10.0, 10.5, 10.4, 11.0])[2] == pytest.approx(-0.1)


def test_non_finite_input_fails():
    with pytest.raises(twoport.TwoPortError):
        twoport.rollett_k([[np.nan, 0], [1, 0]])
    with pytest.raises(twoport.TwoPortError):
        code_steps([10.0, np.inf])
    with pytest.raises(twoport.TwoPortError):
        twoport.as_two_port(np.zeros((3, 3)))


def write(path, text):
    path.write_text(text)
    return path


def test_missing_sparameter_file_fails(tmp_path):
    with pytest.raises(twoport.TwoPortError, match="cannot read"):
        twoport.read_sparams(tmp_path / "absent.txt")


def test_garbled_sparameter_file_fails(tmp_path):
    path = write(tmp_path / "garbled.txt", "1e9 0.1 0.2 1e9 0.1 0.2 1e9 0.3 0.4 1e9 oops 0.1\n")
    with pytest.raises(twoport.TwoPortError, match="not numeric"):
        twoport.read_sparams(path)
    short = write(tmp_path / "short.txt", "1e9 0.1 0.2\n")
    with pytest.raises(twoport.TwoPortError, match="columns"):
        twoport.read_sparams(short)
    with pytest.raises(twoport.TwoPortError, match="no data"):
        twoport.read_sparams(write(tmp_path / "empty.txt", "\n"))


def test_sparameter_columns_land_on_their_ports(tmp_path):
    line = "1e9 0.1 0.0 1e9 2.0 0.5 1e9 0.01 0.0 1e9 0.3 -0.1\n2e9 0.1 0.0 2e9 2.0 0.5 2e9 0.01 0.0 2e9 0.3 -0.1\n"
    frequency, s = twoport.read_sparams(write(tmp_path / "s.txt", line))
    assert list(frequency) == [1e9, 2e9]
    assert s[0, 1, 0] == 2.0 + 0.5j
    assert s[0, 0, 1] == 0.01
    assert s[0, 1, 1] == 0.3 - 0.1j
