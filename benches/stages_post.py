"""Stability of each stage alone, and each stage's gain against its bare core's Gmax."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from twoport import (TwoPortError, at_frequency, db10, gma, gmax_from_u, mason_u,  # noqa: E402
                     mu_factor, read_sparams, s_to_y)

LEVELS = (0, 1)


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    for stage in (1, 2):
        mu_least, gaps = [], []
        for level in LEVELS:
            frequency, stage_s = read_sparams(directory / f"stage{stage}_code{level}")
            core_frequency, core_s = read_sparams(directory / f"core{stage}_code{level}")
            if not np.array_equal(frequency, core_frequency):
                raise TwoPortError(f"stage {stage} and its core were swept at different frequencies")
            mu_least.append(mu_factor(stage_s).min())
            core_gmax = db10(gmax_from_u(at_frequency(frequency, mason_u(s_to_y(core_s)), 60e9)))
            stage_gain = db10(at_frequency(frequency, gma(stage_s), 60e9))
            gaps.append(core_gmax - stage_gain)
            print(f"# stage {stage} code {31 * level}: core Gmax {core_gmax:.2f} dB, stage {stage_gain:.2f} dB")
        print(f"mu{stage}_min = {min(mu_least):.4f}")
        print(f"gap{stage}_db = {max(gaps):.4f}")


if __name__ == "__main__":
    try:
        main()
    except TwoPortError as error:
        print(f"stages post error: {error}", file=sys.stderr)
        sys.exit(1)
