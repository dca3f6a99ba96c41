"""Least mu of stage 1 alone over both ends of its bias range."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from twoport import TwoPortError, mu_factor, read_sparams  # noqa: E402


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    least = []
    for level in (0, 1):
        _, sparams = read_sparams(directory / f"stage1_code{level}")
        least.append(mu_factor(sparams).min())
        print(f"# code {31 * level}: least mu {least[-1]:.4f}")
    print(f"mu_min = {min(least):.4f}")


if __name__ == "__main__":
    try:
        main()
    except TwoPortError as error:
        print(f"stage 1 post error: {error}", file=sys.stderr)
        sys.exit(1)
