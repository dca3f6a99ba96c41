"""Two-port gains and stability figures from S- or Y-parameters."""

import numpy as np


class TwoPortError(ValueError):
    pass


def as_two_port(matrix):
    data = np.asarray(matrix, dtype=complex)
    if data.ndim == 2:
        data = data[np.newaxis]
    if data.ndim != 3 or data.shape[1:] != (2, 2):
        raise TwoPortError(f"expected 2x2 matrices, got shape {np.shape(matrix)}")
    if not np.all(np.isfinite(data)):
        raise TwoPortError("two-port holds a non-finite value")
    return data


def s_to_y(s, z0=50.0):
    s = as_two_port(s)
    unit = np.eye(2)
    return np.linalg.inv(unit + s) @ (unit - s) / z0


def y_to_s(y, z0=50.0):
    y = as_two_port(y)
    unit = np.eye(2)
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def rollett_k(s):
    s = as_two_port(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def mu_factor(s):
    s = as_two_port(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mason_u(y):
    y = as_two_port(y)
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    denominator = 4 * (y11.real * y22.real - y12.real * y21.real)
    return abs(y21 - y12) ** 2 / denominator


def gmax_from_u(u):
    u = np.asarray(u, dtype=float)
    if np.any(u < 1):
        raise TwoPortError("Gmax needs U of at least 1")
    return (2 * u - 1) + 2 * np.sqrt(u * (u - 1))


def gms(s):
    s = as_two_port(s)
    return abs(s[:, 1, 0] / s[:, 0, 1])


def gma(s):
    """Maximum available gain where k >= 1, maximum stable gain elsewhere."""
    s = as_two_port(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    spread = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    coupling = 4 * abs(s12 * s21) ** 2
    stable = (spread > 0) & (spread ** 2 >= coupling)

    # written so that a unilateral two-port (s12 = 0) needs no division by s12
    available = 2 * abs(s21) ** 2 / (spread + np.sqrt(np.clip(spread ** 2 - coupling, 0, None)))
    with np.errstate(divide="ignore"):
        stable_gain = abs(s21) / abs(s12)
    return np.where(stable, available, stable_gain)


def db10(power_ratio):
    return 10 * np.log10(power_ratio)


def db20(amplitude):
    return 20 * np.log10(np.abs(amplitude))


def read_table(path, columns):
    """Read a whitespace table of numbers with at least `columns` columns per row."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith(("#", "*"))]
    except OSError as error:
        raise TwoPortError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise TwoPortError(f"{path}: no data")
    rows = []
    for number, line in enumerate(lines, 1):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise TwoPortError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None
        if len(values) < columns:
            raise TwoPortError(f"{path}: line {number} has {len(values)} columns, expected {columns}")
        rows.append(values[:columns])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TwoPortError(f"{path}: non-finite value")
    return data


def read_sparams(path):
    """Read ngspice wrdata of s_1_1 s_2_1 s_1_2 s_2_2 (each column pair: frequency, real, imaginary)."""
    data = read_table(path, 12)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise TwoPortError(f"{path}: frequency does not rise")
    parts = [data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i in range(4)]
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = parts
    return frequency, s


def at_frequency(frequency, values, target):
    frequency = np.asarray(frequency)
    if target < frequency[0] or target > frequency[-1]:
        raise TwoPortError(f"{target:g} Hz lies outside the sweep")
    return np.interp(target, frequency, np.asarray(values))
