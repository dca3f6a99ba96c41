"""Draws the datasheet's curves from fresh runs of the sweep bench (schematic).

Runs `signoff sim signoff/silgam.toml sweep --corner C` for each corner and reads the
S-parameters that the bench writes, so it must be started from the project's root."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from twoport import at_frequency, db20, read_sparams  # noqa: E402

CORNERS = ["slow_cold", "tt", "fast_hot"]
RUN = ROOT / "build" / "signoff" / "silgam.sim.sweep" / "spec" / "sweep"


def sweep(corner):
    # a missed row makes signoff exit 1, which is no reason to skip the curve; a failed run
    # leaves no S-parameter files, and reading them then fails
    result = subprocess.run(["signoff", "sim", "signoff/silgam.toml", "sweep", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    data = [read_sparams(RUN / corner / f"sparameters_{code}") for code in range(32)]
    return data


def save(figure, axis, xlabel, ylabel, title, name):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)


def main():
    results = {corner: sweep(corner) for corner in CORNERS}

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    for corner, data in results.items():
        gains = [at_frequency(f, db20(s[:, 1, 0]), 60e9) for f, s in data]
        axis.plot(range(32), gains, marker=".", label=corner)
    axis.axhspan(12.5, 15.5, color="0.9", label="trimmed window")
    save(figure, axis, "code", "S21 at 60 GHz (dB)", "Gain against code, schematic, sweep bench",
         "gain_against_code.png")

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    frequency, s = results["tt"][16]
    band = (frequency >= 1e9)
    axis.plot(frequency[band] / 1e9, db20(s[band, 1, 0]), label="S21")
    axis.plot(frequency[band] / 1e9, db20(s[band, 0, 0]), label="S11")
    axis.plot(frequency[band] / 1e9, db20(s[band, 1, 1]), label="S22")
    axis.axvspan(57, 64, color="0.9")
    axis.set_xlim(1, 120)
    save(figure, axis, "frequency (GHz)", "dB", "S-parameters at code 16, tt, schematic",
         "sparameters_code16.png")


if __name__ == "__main__":
    main()
