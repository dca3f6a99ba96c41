"""The lumped inductor keeps Q = 12 and its value at 60 GHz, with a spiral's loss below the band."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def impedance(folder, inductance, frequencies):
    deck = folder / "inductor.sp"
    lines = ["ind_q12 alone", f".include {ROOT / 'cells' / 'ind_q12.sp'}",
             f"xl port 0 ind_q12 l={inductance}", "iprobe 0 port dc 0 ac 1", ".control", "set num_threads=1"]
    for frequency in frequencies:
        lines += [f"ac lin 1 {frequency} {frequency}", f"print v(port)"]
    lines += [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on the inductor deck:\n{result.stdout}{result.stderr}")
    values = re.findall(r"v\(port\)\s*=\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)", result.stdout)
    if len(values) != len(frequencies):
        raise RuntimeError(f"expected {len(frequencies)} impedances, read {len(values)}")
    return [complex(float(real), float(imaginary)) for real, imaginary in values]


@pytest.fixture
def folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return tmp_path


@pytest.mark.parametrize("inductance", [150e-12, 250e-12, 500e-12])
def test_value_and_q_at_60_ghz(folder, inductance):
    (z,) = impedance(folder, inductance, [60e9])
    assert z.imag / (2 * math.pi * 60e9) == pytest.approx(inductance, rel=0.01)
    assert z.imag / z.real == pytest.approx(12, rel=0.01)


def test_loss_below_the_band_is_a_spirals(folder):
    (z,) = impedance(folder, 500e-12, [1e9])
    assert 0.9 < z.real < 1.5


def test_self_resonance_lies_above_the_band(folder):
    frequencies = [f * 1e9 for f in range(100, 400, 10)]
    reactances = [z.imag for z in impedance(folder, 500e-12, frequencies)]
    first_negative = next(f for f, x in zip(frequencies, reactances) if x < 0)
    assert 150e9 < first_negative < 250e9
