"""Model-level records outside CI: trims with mismatch draws, and the model's curves."""

import argparse
import csv
import json
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model as bench  # noqa: E402

ROOT = bench.ROOT
RUNS = ROOT / "build" / "model_records"
CORNERS = ["tt", "slow_cold", "fast_hot"]
TRIMS = 1000
WINDOW_DB = (12.5, 15.5)
TRIMS_DRIVER = ROOT / "model" / "silgam_model_trims.sv"
TRIM_LOGIC = ROOT / "rtl" / "silgam_trim.sv"

# one seed a corner, so that each corner's draws stay put when another corner changes
SEEDS = {"tt": 60_027, "slow_cold": 60_020, "fast_hot": 60_085}

# detector and comparator offset: a third of the offset bench's 3 sigma at each corner
OFFSET_SIGMA_DB = {"tt": 0.085, "slow_cold": 0.082, "fast_hot": 0.094}

# tap and reference port ratio, from the balance_spread bench
TAP_SIGMA_DB = 0.042

# mirror mismatch as a shift of the whole law: code 0's spread, the larger of the two ends, from
# the three-stage chain's code0_gain (mean plus 3 sigma of 10 samples, ends bench, stages 1 and
# 2 extracted) of 11.77 / 10.52 / 12.47 dB less the nominal code 0 gain of each corner's model run
CODE0_MEAN_PLUS_3SIGMA_DB = {"tt": 11.77, "slow_cold": 10.52, "fast_hot": 12.47}


class RecordError(RuntimeError):
    pass


def run_folder(corner):
    return RUNS / "spec" / "model" / corner


def read_fit(corner):
    folder = run_folder(corner)
    path = folder / "fit.json"
    if not path.exists():
        raise RecordError(f"{path} is missing: the model bench did not finish at {corner}")
    parameters = json.loads(path.read_text())
    missing = [name for name in bench.PARAMETERS if name not in parameters]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    return parameters


def read_points(corner):
    path = run_folder(corner) / "points.csv"
    if not path.exists():
        raise RecordError(f"{path} is missing: the model bench did not finish at {corner}")
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise RecordError(f"{path} is empty")
    return [{"code": int(row["code"]), "temp_c": float(row["temp_c"]), "transistor_db": float(row["transistor_db"]),
             "model_db": float(row["model_db"]), "use": row["use"]} for row in rows]


def corner_temperature(corner, points):
    """The temperature at which the model bench swept all 32 codes, the corner's own."""
    codes_at = {}
    for point in points:
        codes_at.setdefault(point["temp_c"], set()).add(point["code"])
    full = [temp for temp, codes in codes_at.items() if codes == set(range(32))]
    if len(full) != 1:
        raise RecordError(f"the model bench at {corner} swept all 32 codes at {len(full)} temperatures, one expected")
    return full[0]


def mirror_sigma(corner, points):
    temp = corner_temperature(corner, points)
    nominal = [point["transistor_db"] for point in points if point["code"] == 0 and point["temp_c"] == temp]
    if len(nominal) != 1:
        raise RecordError(f"no single transistor gain at code 0 and {temp:g} C at {corner}")
    sigma = (CODE0_MEAN_PLUS_3SIGMA_DB[corner] - nominal[0]) / 3
    if sigma <= 0:
        raise RecordError(f"code0_gain {CODE0_MEAN_PLUS_3SIGMA_DB[corner]} dB is not above the nominal {nominal[0]} dB")
    return sigma


def draws(corner, count, mirror_db):
    generator = np.random.default_rng(SEEDS[corner])
    return np.column_stack([generator.normal(0, mirror_db, count),
                            generator.normal(0, OFFSET_SIGMA_DB[corner], count),
                            generator.normal(0, TAP_SIGMA_DB, count)])


def run_trims(parameters, temp, rows, folder, name):
    """The search of silgam_trim.sv against the model at temp, one trim for each row (mirror, offset, tap in dB)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench.parameter_include(parameters, folder / "model_parameters.svh", "fitted by benches/model.py")
    draws_file = folder / f"{name}.txt"
    draws_file.write_text("".join(f"{mirror:.6f} {offset:.6f} {tap:.6f}\n" for mirror, offset, tap in rows))
    text = bench.icarus([bench.MODEL, TRIM_LOGIC, TRIMS_DRIVER], "silgam_model_trims", folder, folder,
                        [f"+draws={draws_file.name}", f"+temp_c={temp}"], name)
    return read_trims(text, len(rows))


def read_trims(text, count):
    trims = []
    for line in text.splitlines():
        if not line.startswith("trim "):
            continue
        words = line.split()
        if len(words) != 5 or not re.fullmatch(bench.NUMBER, words[4]):
            raise RecordError(f"unreadable trim line: '{line}'")
        index, code, cycles, gain = int(words[1]), int(words[2]), int(words[3]), float(words[4])
        if index != len(trims):
            raise RecordError(f"trim {index} out of order")
        trims.append({"code": code, "cycles": cycles, "gain_db": gain})
    if len(trims) != count:
        raise RecordError(f"{len(trims)} trims ended of {count}")
    return trims


def summarise(gains, window=WINDOW_DB):
    """Share inside the window, lowest, highest, and the gain farthest from the window's centre."""
    gains = np.asarray(gains, dtype=float)
    if gains.size == 0:
        raise RecordError("no trims to summarise")
    low, high = window
    centre = (low + high) / 2
    inside = np.count_nonzero((gains >= low) & (gains <= high))
    worst = float(gains[np.argmax(np.abs(gains - centre))])
    return {"share": inside / gains.size, "inside": int(inside), "lowest": float(gains.min()),
            "highest": float(gains.max()), "worst": worst}


def trimmed_code(parameters, temp, folder):
    return run_trims(parameters, temp, [(0.0, 0.0, 0.0)], folder, "nominal_trim")[0]["code"]


# yield

def model_yield(output):
    lines = ["generated by benches/model_records.py yield (make model-yield)", ""]
    lines += textwrap.wrap(
        f"Each row gives {TRIMS} trims of the search in rtl/silgam_trim.sv, run in Icarus against "
        f"model/silgam_model.sv with the parameters that the model bench fitted at that corner, at the "
        f"corner's temperature and 60 GHz. Every trim draws a shift of the whole gain law for the mirror "
        f"mismatch, an offset of the detectors and comparator, and an error of the tap ratio, each normal "
        f"with the sigma given in the table. The window is {WINDOW_DB[0]} to {WINDOW_DB[1]} dB, and the "
        f"worst case is the trimmed gain farthest from {sum(WINDOW_DB) / 2:g} dB.", 95) + [""]
    header = ["corner", "seed", "mirror", "offset", "tap", "target", "nominal code", "inside", "lowest",
              "highest", "worst"]
    table = []
    for corner in CORNERS:
        parameters = read_fit(corner)
        points = read_points(corner)
        temp = corner_temperature(corner, points)
        mirror = mirror_sigma(corner, points)
        folder = RUNS / "yield" / corner
        nominal = trimmed_code(parameters, temp, folder)
        trims = run_trims(parameters, temp, draws(corner, TRIMS, mirror), folder, "trims")
        longest = max(trim["cycles"] for trim in trims)
        if longest > 16:
            raise RecordError(f"a search at {corner} took {longest} cycles")
        summary = summarise([trim["gain_db"] for trim in trims])
        table.append([corner, str(SEEDS[corner]), f"{mirror:.3f}", f"{OFFSET_SIGMA_DB[corner]:.3f}",
                      f"{TAP_SIGMA_DB:.3f}", f"{parameters['TARGET_DB']:.2f}", str(nominal),
                      f"{100 * summary['share']:.1f} %", f"{summary['lowest']:.2f}", f"{summary['highest']:.2f}",
                      f"{summary['worst']:.2f}"])
    widths = [max(len(row[column]) for row in [header] + table) for column in range(len(header))]
    for row in [header] + table:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines += [""] + textwrap.wrap(
        "Sigmas, targets and gains are in dB. The mirror sigma is the spread of code 0, the larger of "
        "the two ends, taken from the code0_gain row (ends bench, mean plus 3 sigma of 10 samples, "
        + " / ".join(f"{CODE0_MEAN_PLUS_3SIGMA_DB[corner]:.2f}" for corner in SEEDS)
        + " dB) less the nominal code 0 gain of the same model bench run. The model has no "
        "large-signal term, while the closed-loop trim bench balances the tone gain, which is 0.24 "
        "to 0.62 dB above S21 at the chosen code (trim bench at tt, slow_cold and fast_hot), so that "
        "bench ends one code lower.", 95)
    Path(output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# curves

def model_curves(gain_png, agreement_png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
    frequencies = np.linspace(57, 64, 29)
    temperatures = np.linspace(-20, 85, 22)
    figure, (band_axes, temp_axes) = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner in CORNERS:
        parameters = read_fit(corner)
        temp = corner_temperature(corner, read_points(corner))
        folder = RUNS / "curves" / corner
        code = trimmed_code(parameters, temp, folder)
        band = [(code, temp, frequency) for frequency in frequencies]
        span = [(code, value, 60.0) for value in temperatures]
        values = bench.model_points(parameters, band + span, folder, source="fitted by benches/model.py")
        label = f"{corner}, code {code}"
        band_axes.plot(frequencies, values[:len(band)], color=colours[corner], label=f"{label}, {temp:g} C")
        temp_axes.plot(temperatures, values[len(band):], color=colours[corner], label=label)
    band_axes.set_xlabel("frequency (GHz)")
    band_axes.set_ylabel("S21 (dB)")
    band_axes.set_title("at the corner's temperature", fontsize=9)
    temp_axes.set_xlabel("temperature (C)")
    temp_axes.set_title("at 60 GHz", fontsize=9)
    for axes in (band_axes, temp_axes):
        axes.axhspan(*WINDOW_DB, color="0.92", zorder=0)
        axes.grid(True, linewidth=0.3)
    band_axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(gain_png, dpi=90)
    plt.close(figure)

    figure, (gain_axes, error_axes) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True,
                                                   gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        every = read_points(corner)
        temp = corner_temperature(corner, every)
        points = sorted((point for point in every if point["temp_c"] == temp),
                        key=lambda point: point["code"])
        if [point["code"] for point in points] != list(range(32)):
            raise RecordError(f"the model bench at {corner} did not give all 32 codes at {temp:g} C")
        codes = [point["code"] for point in points]
        model = np.array([point["model_db"] for point in points])
        transistors = np.array([point["transistor_db"] for point in points])
        gain_axes.plot(codes, model, color=colours[corner], label=f"{corner} model, {temp:g} C")
        gain_axes.plot(codes, transistors, "o", color=colours[corner], markersize=3,
                       label=f"{corner} transistors")
        error_axes.plot(codes, model - transistors, "o-", color=colours[corner], markersize=3, linewidth=0.8)
        fitted = [point["code"] for point in points if point["use"] == "fit"]
        error_axes.plot(fitted, [model[code] - transistors[code] for code in fitted], "s", color=colours[corner],
                        markersize=6, fillstyle="none", label="fit codes" if corner == CORNERS[0] else None)
    gain_axes.set_ylabel("S21 at 60 GHz (dB)")
    gain_axes.legend(fontsize=7, ncol=2)
    gain_axes.grid(True, linewidth=0.3)
    error_axes.set_xlabel("code")
    error_axes.set_ylabel("model less\ntransistors (dB)")
    error_axes.grid(True, linewidth=0.3)
    error_axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(agreement_png, dpi=90)
    plt.close(figure)
    for path in (gain_png, agreement_png):
        size = Path(path).stat().st_size
        print(f"{path}: {size / 1024:.0f} kB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["yield", "curves"])
    arguments = parser.parse_args()
    if arguments.record == "yield":
        model_yield(ROOT / "doc" / "model_yield.txt")
    else:
        model_curves(ROOT / "doc" / "model_gain.png", ROOT / "doc" / "model_agreement.png")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, bench.BenchError, OSError, ValueError, KeyError) as error:
        print(f"model records error: {error}", file=sys.stderr)
        sys.exit(1)
