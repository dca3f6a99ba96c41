import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b vdd
X0 a b vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0
X1 vdd b a vdd sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=10u l=1u pre_layout=0
X2 a b vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
X3 a b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u
X4 a b vss vss npn13G2 Nx=1
X5 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u
Cw0 a vdd 1.5e-15
.ends cell
""".splitlines()


def devices(lines):
    return [line.split() for line in lines if line.startswith("Xm")]


def test_fingers_with_swapped_source_and_drain_are_joined():
    lines, count = merge_fingers.merge(EXTRACTED)
    assert count == 3
    joined = [d for d in devices(lines) if "l=1u" in d and d[5] == "sg13_lv_pmos"][0]
    params = dict(item.split("=") for item in joined[6:])
    assert float(params["w"]) == pytest.approx(20e-6)
    assert float(params["ad"]) == pytest.approx(3e-12)
    assert params["ng"] == "2"


def test_other_lengths_models_and_elements_stay_apart():
    lines, _ = merge_fingers.merge(EXTRACTED)
    assert sum(1 for d in devices(lines) if "l=0.5u" in d) == 1
    assert any(d[5] == "sg13_lv_nmos" for d in devices(lines))
    assert "X4 a b vss vss npn13G2 Nx=1" in lines
    assert "Cw0 a vdd 1.5e-15" in lines
    assert lines[-1] == ".ends cell"


def test_garbled_and_missing_input_fails(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a b vdd vdd sg13_lv_pmos w=10q l=1u"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt cell a", "R0 a 0 1k", ".ends cell"])
    sys.argv = ["merge_fingers.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]
    assert merge_fingers.main() == 1


def test_dummy_with_every_terminal_on_one_net_is_left_out():
    lines, _ = merge_fingers.merge(EXTRACTED)
    assert not any(d[1] == d[2] == d[3] == d[4] == "vdd" for d in devices(lines))
