import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import hierarchy  # noqa: E402
from hierarchy import NetlistError, device_pins, read_subcircuits  # noqa: E402

CELLS = """
.subckt core b c bias vss
xq1 c b vss vss npn13G2 Nx=4
xq2 bias bias vss vss npn13G2
+ Nx=1
xr bias b vss rppd w=1u l=2u
.ends core
.subckt chain in out vdd vss
x1 in mid b1 vss core
x2 mid out b2 vss core
.ends chain
"""


def test_pins_are_named_as_ngspice_names_them():
    subcircuits = read_subcircuits([CELLS])
    subcircuits["bench"] = ([], ["xchip rf_in rf_out vdd 0 chain"])
    found = dict(device_pins(subcircuits, "bench", "npn13g2", ["c", "b", "e", "bn"]))
    assert set(found) == {"xchip.x1.xq1", "xchip.x1.xq2", "xchip.x2.xq1", "xchip.x2.xq2"}
    assert found["xchip.x1.xq1"] == {"c": "xchip.mid", "b": "rf_in", "e": "0", "bn": "0"}
    assert found["xchip.x2.xq1"]["c"] == "rf_out"
    assert found["xchip.x2.xq2"]["c"] == "xchip.b2"


def test_undefined_top_fails():
    with pytest.raises(NetlistError, match="not defined"):
        device_pins(read_subcircuits([CELLS]), "nokit_chain", "npn13g2", ["c"])


def test_port_count_mismatch_fails():
    subcircuits = read_subcircuits([CELLS + ".subckt bad a\nx1 a core\n.ends bad\n"])
    with pytest.raises(NetlistError):
        device_pins(subcircuits, "bad", "npn13g2", ["c"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError, match="never closed"):
        read_subcircuits([".subckt open a b\nr1 a b 1\n"])


def test_absolute_includes_rewrites_only_includes(tmp_path):
    deck = tmp_path / "fixture.sp"
    deck.write_text("title\n.include top/chip.sp\n.INCLUDE cells/a.sp\n* .include not/this.sp\nr1 a b 1k\n")
    lines = hierarchy.absolute_includes(deck, "/project")
    assert lines == ["title", ".include /project/top/chip.sp", ".include /project/cells/a.sp",
                     "* .include not/this.sp", "r1 a b 1k"]


def test_absolute_includes_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        hierarchy.absolute_includes(tmp_path / "absent.sp", "/project")
