"""Gain law and stability of the chain from the sweep bench's S-parameters."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from gainlaw import code_steps  # noqa: E402
from twoport import TwoPortError, at_frequency, db20, mu_factor, read_sparams, rollett_k  # noqa: E402

CODES = 32


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    gains, k_least, mu_least = [], [], []
    for code in range(CODES):
        frequency, s = read_sparams(directory / f"sparameters_{code}")
        gains.append(at_frequency(frequency, db20(s[:, 1, 0]), 60e9))
        k_least.append(rollett_k(s).min())
        mu_least.append(mu_factor(s).min())
    total, largest, smallest = code_steps(gains)
    print(f"gain0_db = {gains[0]:.4f}")
    print(f"gain31_db = {gains[-1]:.4f}")
    print(f"range_db = {total:.4f}")
    print(f"step_max_db = {largest:.4f}")
    print(f"step_min_db = {smallest:.4f}")
    print(f"k_min = {min(k_least):.4f}")
    print(f"mu_min = {min(mu_least):.4f}")


if __name__ == "__main__":
    try:
        main()
    except TwoPortError as error:
        print(f"sweep post error: {error}", file=sys.stderr)
        sys.exit(1)
