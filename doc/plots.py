"""Datasheet curves from fresh runs of the sweep, noise and noise_curve benches on the extracted core.

Start it from the project's root (make plots)."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from twoport import TwoPortError, at_frequency, db20, read_sparams, read_table  # noqa: E402

CONFIG = "doc/curves.toml"
BENCHES = ["sweep", "noise", "noise_curve"]
CORNERS = ["tt", "slow_cold", "fast_hot"]
OUT = Path("build") / "curves"
CODES = 32
MAX_BYTES = 150_000

# the 60 GHz point of the curve must repeat the noise bench, which holds the row
NF_AGREEMENT_DB = 0.01


class PlotError(Exception):
    pass


def simulate():
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", "2", "--out", str(OUT)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")

    # signoff exits 1 when a row is missed, which still leaves every curve to draw
    if result.returncode not in (0, 1):
        raise PlotError(f"signoff sim exited {result.returncode}\n{result.stderr.strip()}")

    lines = result.stdout.splitlines()
    for bench in BENCHES:
        for corner in CORNERS:
            label = f"{bench} {corner}:"
            found = [line for line in lines if line.startswith(label)]
            if not found:
                raise PlotError(f"signoff sim printed no result for {bench} at {corner}")
            if any("error" in line.lower() for line in found):
                raise PlotError(f"{bench} failed at {corner}: {found[0]}")


def run_folder(bench, corner):
    return ROOT / OUT / "spec" / bench / corner


def printed_figure(bench, corner, name):
    log = run_folder(bench, corner) / "run.log"
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    values = re.findall(rf"^{name} = (\S+)", log.read_text(), re.MULTILINE)
    if not values:
        raise PlotError(f"{log}: no {name}")
    return float(values[-1])


def read_sweep(corner):
    return [read_sparams(run_folder("sweep", corner) / f"sparameters_{code}") for code in range(CODES)]


def read_noise_figure(corner):
    data = read_table(run_folder("noise_curve", corner) / "noise_figure", 2)
    return data[:, 0], data[:, 1]


def save(figure, name, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = ROOT / "doc" / name
    figure.savefig(path)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, above {MAX_BYTES}")
    print(f"wrote doc/{name} ({size // 1000} kB)")


def finish(axis, xlabel, ylabel, title, **legend):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8, **legend)


def plot_gain(sweeps):
    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=110)
    gains = {}
    for corner in CORNERS:
        gains[corner] = [at_frequency(f, db20(s[:, 1, 0]), 60e9) for f, s in sweeps[corner]]
        axis.plot(range(CODES), gains[corner], marker=".", label=corner)
    axis.axhspan(12.5, 15.5, color="0.9", label="trimmed window")
    axis.set_xlim(0, CODES - 1)
    finish(axis, "code", "S21 at 60 GHz (dB)", "Gain against code, extracted core")
    save(figure, "gain_against_code.png", "sweep bench, extracted core, 50 ohm ports, zero held")
    return gains


def plot_sparameters(sweeps):
    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=110)
    frequency, s = sweeps["tt"][16]
    band = frequency <= 120e9
    for name, (row, column) in [("S21", (1, 0)), ("S11", (0, 0)), ("S22", (1, 1))]:
        axis.plot(frequency[band] / 1e9, db20(s[band, row, column]), label=name)
    axis.axvspan(57, 64, color="0.9")
    axis.set_xlim(1, 120)
    axis.set_ylim(bottom=-40)
    finish(axis, "frequency (GHz)", "dB", "S-parameters at code 16, tt, extracted core")
    save(figure, "sparameters_code16.png", "sweep bench, extracted core, 57 to 64 GHz shaded")


def plot_band(sweeps):
    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=110)
    for corner in CORNERS:
        frequency, s = sweeps[corner][16]
        band = (frequency >= 56e9) & (frequency <= 65e9)
        axis.plot(frequency[band] / 1e9, db20(s[band, 1, 0]), marker=".", label=corner)
    axis.set_xlim(57, 64)
    axis.set_ylim(11.5, 16)
    finish(axis, "frequency (GHz)", "S21 (dB)", "S21 at code 16 across the band, extracted core",
           loc="lower center", ncol=3)
    save(figure, "s21_band_code16.png", "sweep bench, extracted core, 1 GHz steps")


def plot_noise(curves):
    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=110)
    for corner in CORNERS:
        frequency, noise_figure = curves[corner]
        axis.plot(frequency / 1e9, noise_figure, label=corner)
    axis.axvspan(57, 64, color="0.9")
    axis.set_xlim(50, 70)
    finish(axis, "frequency (GHz)", "noise figure (dB)", "Noise figure at code 16, extracted core")
    save(figure, "noise_figure_code16.png",
         "noise_curve bench, extracted core, added noise referred to a 50 ohm source at 290 K")


def check_noise(curves):
    for corner in CORNERS:
        frequency, noise_figure = curves[corner]
        curve = at_frequency(frequency, noise_figure, 60e9)
        bench = printed_figure("noise", corner, "nf_db")
        print(f"noise figure at 60 GHz, {corner}: noise_curve {curve:.3f} dB, noise {bench:.3f} dB")
        if abs(curve - bench) > NF_AGREEMENT_DB:
            raise PlotError(f"noise_curve gives {curve:.3f} dB at 60 GHz at {corner}, "
                            f"the noise bench {bench:.3f} dB")


def print_figures(sweeps, gains, curves):
    print("corner     S21 code 0 / 16 / 31   S11, S22 at 60 GHz   S21 at 57 / 64 GHz   NF at 57 / 60 / 64 GHz")
    for corner in CORNERS:
        frequency, s = sweeps[corner][16]
        s11, s22, s21_low, s21_high = (at_frequency(frequency, db20(values), target) for values, target in [
            (s[:, 0, 0], 60e9), (s[:, 1, 1], 60e9), (s[:, 1, 0], 57e9), (s[:, 1, 0], 64e9)])
        noise_frequency, noise_figure = curves[corner]
        noise = [at_frequency(noise_frequency, noise_figure, target) for target in (57e9, 60e9, 64e9)]
        code_gains = " / ".join(f"{gains[corner][code]:.2f}" for code in (0, 16, 31))
        print(f"{corner:10} {code_gains:22} {s11:6.2f}, {s22:6.2f}       {s21_low:6.2f} / {s21_high:6.2f}      "
              + " / ".join(f"{value:.2f}" for value in noise))


def main():
    simulate()
    sweeps = {corner: read_sweep(corner) for corner in CORNERS}
    curves = {corner: read_noise_figure(corner) for corner in CORNERS}
    for corner, (frequency, noise_figure) in curves.items():
        if not np.all(np.isfinite(noise_figure)):
            raise PlotError(f"noise_curve at {corner} holds a non-finite noise figure")
    check_noise(curves)

    gains = plot_gain(sweeps)
    plot_sparameters(sweeps)
    plot_band(sweeps)
    plot_noise(curves)
    print_figures(sweeps, gains, curves)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, TwoPortError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
