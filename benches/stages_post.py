"""Stability of each stage alone, and each stage's gain against its bare core's Gmax."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from twoport import (TwoPortError, at_frequency, db10, gma, gmax_from_u, mason_u,  # noqa: E402
                     mu_factor, read_sparams, read_table)

LEVELS = (0, 1)
STAGES = (1, 2, 3)

# the stretch rows compare stages 1 and 2 with their bare cores
CORES = (1, 2)


def read_core_y(directory, stage, level):
    """Core Y-parameters from the currents into base and collector, driven one side at a time."""
    columns = {}
    for side in ("b", "c"):
        data = read_table(directory / f"core{stage}_drive_{side}_code{level}", 6)
        columns[side] = (data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5])
    frequency = columns["b"][0]
    if not np.array_equal(frequency, columns["c"][0]):
        raise TwoPortError(f"core {stage} was driven at different frequencies from each side")
    y = np.empty((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 1, 0] = columns["b"][1], columns["b"][2]
    y[:, 0, 1], y[:, 1, 1] = columns["c"][1], columns["c"][2]
    return frequency, y


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    for stage in STAGES:
        mu_least, gaps = [], []
        for level in LEVELS:
            frequency, stage_s = read_sparams(directory / f"stage{stage}_code{level}")
            mu_least.append(mu_factor(stage_s).min())
            stage_gain = db10(at_frequency(frequency, gma(stage_s), 60e9))
            if stage not in CORES:
                print(f"# stage {stage} code {31 * level}: stage {stage_gain:.2f} dB")
                continue
            core_frequency, core_y = read_core_y(directory, stage, level)
            if not np.array_equal(frequency, core_frequency):
                raise TwoPortError(f"stage {stage} and its core were swept at different frequencies")
            core_gmax = db10(gmax_from_u(at_frequency(frequency, mason_u(core_y), 60e9)))
            gaps.append(core_gmax - stage_gain)
            print(f"# stage {stage} code {31 * level}: core Gmax {core_gmax:.2f} dB, stage {stage_gain:.2f} dB")
        print(f"mu{stage}_min = {min(mu_least):.4f}")
        if gaps:
            print(f"gap{stage}_db = {max(gaps):.4f}")


if __name__ == "__main__":
    try:
        main()
    except TwoPortError as error:
        print(f"stages post error: {error}", file=sys.stderr)
        sys.exit(1)
