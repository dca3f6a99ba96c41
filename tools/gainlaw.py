"""Range and steps of S21 against DAC code."""

import numpy as np

from twoport import TwoPortError


def code_steps(gains_db):
    """Return (range, largest step, smallest step) of gains listed from code 0 upwards."""
    gains = np.asarray(gains_db, dtype=float)
    if gains.ndim != 1 or len(gains) < 2:
        raise TwoPortError("need the gain at two codes at least")
    if not np.all(np.isfinite(gains)):
        raise TwoPortError("gain holds a non-finite value")
    steps = np.diff(gains)
    return gains[-1] - gains[0], steps.max(), steps.min()
