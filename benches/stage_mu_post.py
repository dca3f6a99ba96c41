"""Least mu of one stage alone over the sweep, at codes 0 and 31; the stage number is the argument."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from twoport import TwoPortError, at_frequency, db10, gma, mu_factor, read_sparams  # noqa: E402


def main(stage):
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    least = []
    for level in (0, 1):
        frequency, s = read_sparams(directory / f"stage{stage}_code{level}")
        mu = mu_factor(s)
        least.append(mu.min())
        gain = db10(at_frequency(frequency, gma(s), 60e9))
        s21 = db10(at_frequency(frequency, np.abs(s[:, 1, 0]) ** 2, 60e9))
        band = frequency >= 10e9
        print(f"# code {31 * level}: least mu {mu.min():.4f} at {frequency[mu.argmin()] / 1e9:.0f} GHz, "
              f"{mu[band].min():.4f} above 10 GHz at {frequency[band][mu[band].argmin()] / 1e9:.0f} GHz, "
              f"gma {gain:.2f} dB and s21 {s21:.2f} dB at 60 GHz")
    print(f"mu_min = {min(least):.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("1", "2"):
        print("usage: stage_mu_post.py 1|2", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except TwoPortError as error:
        print(f"stage {sys.argv[1]} post error: {error}", file=sys.stderr)
        sys.exit(1)
