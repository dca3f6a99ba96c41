"""Fit of the real-number model to the chain's S-parameters, and the model against fresh transistor runs."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from hierarchy import absolute_includes  # noqa: E402

MODEL = ROOT / "model" / "silgam_model.sv"
POINTS_DRIVER = ROOT / "model" / "silgam_model_points.sv"

FIT_CODES = [0, 4, 10, 20, 31]
CHECK_CODES = [2, 7, 15, 26]
FULL_CODE = 31
TEMP_FIT_C = 27.0
FIT_TEMPS = (-20.0, 27.0, 85.0)
MIDPOINT_TEMPS = (3.5, 56.0)
BAND_GHZ = [57.0, 58.0, 59.0, 60.0, 61.0, 62.0, 63.0, 64.0]
CENTRE_GHZ = 60.0

# order of the model's parameters, as silgam_model.sv names them
PARAMETERS = ["TEMP_FIT_C", "GAIN_TOP_DB", "TOP_DB_PER_K", "TOP_DB_PER_K2", "CODE_ZERO", "ZERO_PER_K",
              "ZERO_PER_K2", "LAW_DB_PER_DECADE", "LAW_PER_K", "LAW_PER_K2", "SLOPE_DB_PER_GHZ",
              "CURVE_DB_PER_GHZ2", "TARGET_DB", "OFFSET_DB"]

# each law term and its names at TEMP_FIT_C, per kelvin and per kelvin squared
TERMS = {"top": ("GAIN_TOP_DB", "TOP_DB_PER_K", "TOP_DB_PER_K2"),
         "zero": ("CODE_ZERO", "ZERO_PER_K", "ZERO_PER_K2"),
         "slope": ("LAW_DB_PER_DECADE", "LAW_PER_K", "LAW_PER_K2")}

# zero, in DAC steps, searched on a log grid; a best fit at either end means that the law does not
# describe the data (at the top end the gain is straight in code)
ZERO_GRID = np.geomspace(0.2, 5000.0, 300)

# log lines that void an ngspice run
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|interrupted due to error|timestep too small|no such command|"
                        r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


# temperatures

def sweep_plan(corner_temp):
    """Every temperature swept, with the codes swept at each: all 32 at the corner's own."""
    plan = {temp: sorted(set(FIT_CODES + CHECK_CODES)) for temp in FIT_TEMPS}
    for temp in MIDPOINT_TEMPS:
        plan.setdefault(temp, list(CHECK_CODES))
    plan[corner_temp] = list(range(32))
    return plan


def header_at(header_text, temp):
    lines = header_text.splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".temp ")]
    if len(found) != 1:
        raise BenchError(f"the header has {len(found)} .temp lines, one expected")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


# decks

def fixture_lines(name):
    return absolute_includes(ROOT / "benches" / name, ROOT)


def code_lines(code):
    return [f"alterparam b{bit} = {code >> bit & 1}" for bit in range(5)] + ["reset"]


def sweep_deck(header, netlist, codes, title):
    # a 1 tohm shunt on every node gives the held auto-zero nodes a dc path, as in the trim bench
    lines = [title, f".include {header}", f".include {netlist}", *fixture_lines("chip_sp.sp"),
             ".options rshunt=1e12", ".control", "set num_threads=1"]
    for code in codes:
        lines += code_lines(code)
        lines += [f"sp lin {len(BAND_GHZ)} {BAND_GHZ[0]:g}e9 {BAND_GHZ[-1]:g}e9",
                  "let gain = db(s_2_1)",
                  "let band = frequency / 1e9",
                  f'echo "band {code} $&band"',
                  f'echo "s21 {code} $&gain"']
    lines += [".endc", ".end"]
    return lines


def balance_deck(header, netlist):
    # code 16, as the fixture sets it; both 1 v sources give an incident wave of 0.5 into 50 ohm,
    # hence the factor 2
    lines = ["silgam detector balance at 60 ghz", f".include {header}", f".include {netlist}",
             *fixture_lines("tester_fixture.sp"),
             ".control", "set num_threads=1", "save xchip.tap xchip.ref_tap rf_out",
             f"ac lin 1 {CENTRE_GHZ:g}e9 {CENTRE_GHZ:g}e9",
             "let balance = db(2 * mag(v(xchip.ref_tap)) * mag(v(rf_out)) / mag(v(xchip.tap)))",
             'echo "balance $&balance"',
             ".endc", ".end"]
    return lines


def run_ngspice(lines, name, directory):
    deck = Path(directory) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(directory) / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}); see {name}.log")
    error = ERROR_LINE.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise BenchError(f"ngspice reported an error on {name}: '{line}'; see {name}.log")
    return text


# readers

def read_rows(text, label, width):
    """Lines 'label KEY v1 .. vN' of a log, as a dict KEY -> list of N floats; anything else under the label fails."""
    rows = {}
    for line in text.splitlines():
        words = line.strip().strip('"').split()
        if not words or words[0] != label:
            continue
        if len(words) != width + 2 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise BenchError(f"unreadable line: '{line.strip()}'")
        key = int(words[1]) if re.fullmatch(r"\d+", words[1]) else words[1]
        if key in rows:
            raise BenchError(f"{label} {key} given twice")
        values = [float(word) for word in words[2:]]
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"not a number in '{line.strip()}'")
        rows[key] = values
    return rows


def read_sweep(text, codes):
    """S21 in dB over the band at each code, checked against the band that the deck asked for."""
    bands = read_rows(text, "band", len(BAND_GHZ))
    gains = read_rows(text, "s21", len(BAND_GHZ))
    for code in codes:
        if code not in gains or code not in bands:
            raise BenchError(f"no S21 for code {code}")
        if not np.allclose(bands[code], BAND_GHZ, rtol=0, atol=1e-6):
            raise BenchError(f"code {code} swept {bands[code]} GHz, not {BAND_GHZ}")
    extra = sorted(set(gains) - set(codes), key=str)
    if extra:
        raise BenchError(f"S21 for codes not asked for: {extra}")
    return {code: np.array(gains[code]) for code in codes}


def read_balance(text):
    lines = [line.strip().strip('"').split() for line in text.splitlines()]
    lines = [words for words in lines if words and words[0] == "balance"]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} balance lines in the log, one expected")
    if len(lines[0]) != 2 or not re.fullmatch(NUMBER, lines[0][1]):
        raise BenchError(f"unreadable line: '{' '.join(lines[0])}'")
    return float(lines[0][1])


# fit

def law(codes, top, zero, slope):
    codes = np.asarray(codes, dtype=float)
    return top + slope * np.log10((zero + codes) / (zero + FULL_CODE))


def law_for_zero(codes, gains, zero):
    """Least-squares top and slope at a given zero, and the sum of squared residuals."""
    basis = np.column_stack([np.ones_like(codes), np.log10((zero + codes) / (zero + FULL_CODE))])
    (top, slope), *_ = np.linalg.lstsq(basis, gains, rcond=None)
    cost = float(np.sum((basis @ (top, slope) - gains) ** 2))
    return float(top), float(slope), cost


def fit_law(codes, gains):
    """Least-squares top, zero and slope: a log grid over zero, then a golden-section search between
    the best point's neighbours, with top and slope solved linearly at each zero."""
    codes = np.asarray(codes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if codes.shape != gains.shape:
        raise BenchError(f"{codes.size} codes and {gains.size} gains")
    if np.unique(codes).size < 4:
        raise BenchError("the law needs at least four codes for a fit with a residual")
    if codes.min() < 0 or codes.max() > FULL_CODE or not np.all(np.isfinite(gains)):
        raise BenchError(f"codes {codes.tolist()} or gains {gains.tolist()} out of range")

    costs = [law_for_zero(codes, gains, zero)[2] for zero in ZERO_GRID]
    best = int(np.argmin(costs))
    if best in (0, ZERO_GRID.size - 1):
        raise BenchError(f"the law's fit failed: the best zero is at the end of its grid ({ZERO_GRID[best]:g} "
                         f"steps), gains {np.round(gains, 3).tolist()} at codes {codes.astype(int).tolist()}")

    # golden section on log zero
    low, high = math.log(ZERO_GRID[best - 1]), math.log(ZERO_GRID[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if law_for_zero(codes, gains, math.exp(left))[2] < law_for_zero(codes, gains, math.exp(right))[2]:
            high = right
        else:
            low = left
    zero = math.exp((low + high) / 2)
    top, slope, _ = law_for_zero(codes, gains, zero)
    if not all(math.isfinite(value) for value in (top, zero, slope)) or slope <= 0:
        raise BenchError(f"the law's fit failed: top {top}, zero {zero}, slope {slope}")
    return top, zero, slope


def quadratic_in_temp(temps, values, centre=TEMP_FIT_C):
    """Value, first and second coefficient of a quadratic in (T - centre) through three points."""
    temps = np.asarray(temps, dtype=float)
    if temps.size != 3 or np.unique(temps).size != 3:
        raise BenchError(f"a quadratic in temperature needs three different temperatures, not {temps.tolist()}")
    delta = temps - centre
    basis = np.column_stack([np.ones(3), delta, delta ** 2])
    return tuple(float(value) for value in np.linalg.solve(basis, np.asarray(values, dtype=float)))


def fit_band(offsets_ghz, rises_db):
    """Slope and curvature about 60 GHz, the rise of S21 from its value at 60 GHz being given."""
    offsets = np.asarray(offsets_ghz, dtype=float)
    rises = np.asarray(rises_db, dtype=float)
    if np.unique(offsets[offsets != 0]).size < 2:
        raise BenchError("the band shape needs two frequencies away from 60 GHz")
    basis = np.column_stack([offsets, offsets ** 2])
    (slope, curve), *_ = np.linalg.lstsq(basis, rises, rcond=None)
    return float(slope), float(curve)


def fit_model(gains_at, target_db, temps=FIT_TEMPS):
    """Model parameters from S21 over the band at the fit codes and the three fit temperatures."""
    centre = BAND_GHZ.index(CENTRE_GHZ)
    laws = []
    offsets, rises = [], []
    for temp in temps:
        if temp not in gains_at:
            raise BenchError(f"no sweep at {temp:g} C to fit")
        gains = gains_at[temp]
        laws.append(fit_law(FIT_CODES, [gains[code][centre] for code in FIT_CODES]))
        for code in FIT_CODES:
            offsets += [frequency - CENTRE_GHZ for frequency in BAND_GHZ]
            rises += list(gains[code] - gains[code][centre])
    slope, curve = fit_band(offsets, rises)
    parameters = {"TEMP_FIT_C": TEMP_FIT_C}
    for index, (term, names) in enumerate(TERMS.items()):
        parameters.update(zip(names, quadratic_in_temp(temps, [fitted[index] for fitted in laws])))
    parameters.update({"SLOPE_DB_PER_GHZ": slope, "CURVE_DB_PER_GHZ2": curve, "TARGET_DB": target_db,
                       "OFFSET_DB": 0.0})
    return {name: parameters[name] for name in PARAMETERS}


def law_terms(parameters, temp):
    delta = temp - parameters["TEMP_FIT_C"]
    return {term: parameters[value] + parameters[per_k] * delta + parameters[per_k2] * delta ** 2
            for term, (value, per_k, per_k2) in TERMS.items()}


def python_model(parameters, code, temp, frequency):
    terms = law_terms(parameters, temp)
    offset = frequency - CENTRE_GHZ
    return (float(law([code], terms["top"], terms["zero"], terms["slope"])[0])
            + parameters["SLOPE_DB_PER_GHZ"] * offset + parameters["CURVE_DB_PER_GHZ2"] * offset ** 2)


def law_error(parameters, gains_at, frequencies):
    """Largest difference of the fitted law, taken in Python, from the fit points at the given frequencies."""
    worst = 0.0
    for temp, gains in gains_at.items():
        for code in FIT_CODES:
            for frequency in frequencies:
                model = python_model(parameters, code, temp, frequency)
                worst = max(worst, abs(model - float(gains[code][BAND_GHZ.index(frequency)])))
    return worst


def worst_difference(pairs):
    """Largest absolute difference over (key, model, transistor) triples, and the key where it falls."""
    if not pairs:
        raise BenchError("no check points")
    key, model, transistor = max(pairs, key=lambda pair: abs(pair[1] - pair[2]))
    return abs(model - transistor), key


# icarus

def parameter_include(parameters, path, source):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"parameters missing: {', '.join(missing)}")
    overrides = ", ".join(f".{name}({parameters[name]!r})" for name in PARAMETERS)
    Path(path).write_text(f"// {source}\n`define SILGAM_MODEL_PARAMETERS #({overrides})\n")


def icarus(sources, top, directory, include_dir, arguments, name):
    directory = Path(directory)
    image = directory / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(include_dir), "-s", top, "-o", str(image)]
    compiled = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        (directory / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on {name}: {compiled.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"error|fatal", result.stdout + result.stderr, re.I):
        raise BenchError(f"vvp failed on {name}; see {name}.log")
    return result.stdout


def write_points(points, path):
    Path(path).write_text("".join(f"{code} {temp:.6f} {frequency:.6f}\n" for code, temp, frequency in points))


def read_model_points(text, points):
    """The driver's lines 's21 CODE TEMP FREQ VALUE', one for each point asked for, in order."""
    values = []
    lines = [line.split() for line in text.splitlines() if line.startswith("s21 ")]
    if len(lines) != len(points):
        raise BenchError(f"the model gave {len(lines)} points for {len(points)} asked")
    for words, (code, temp, frequency) in zip(lines, points):
        if len(words) != 5 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise BenchError(f"unreadable model line: '{' '.join(words)}'")
        if int(words[1]) != code or abs(float(words[2]) - temp) > 1e-3 or abs(float(words[3]) - frequency) > 1e-3:
            raise BenchError(f"the model answered {' '.join(words[1:4])} for {code} {temp} {frequency}")
        value = float(words[4])
        if not math.isfinite(value):
            raise BenchError(f"the model gave {words[4]} at {code} {temp} {frequency}")
        values.append(value)
    return values


def model_points(parameters, points, directory, name="model_points", source="fitted parameters"):
    directory = Path(directory)
    parameter_include(parameters, directory / "model_parameters.svh", source)
    write_points(points, directory / f"{name}.txt")
    text = icarus([MODEL, POINTS_DRIVER], "silgam_model_points", directory, directory,
                  [f"+points={name}.txt"], name)
    return read_model_points(text, points)


# bench

def main():
    env = environment()
    directory = Path(env["SIGNOFF_DIR"])
    header_text = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]
    corner_temp = float(env["SIGNOFF_TEMP"])
    plan = sweep_plan(corner_temp)

    # one deck a temperature
    gains_at = {}
    for index, temp in enumerate(sorted(plan)):
        codes = plan[temp]
        header = directory / f"header_{index}.spice"
        header.write_text(header_at(header_text, temp))
        text = run_ngspice(sweep_deck(header, netlist, codes, f"silgam s21 at {temp:g} c"), f"sweep_{index}",
                           directory)
        ran_at = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
        if len(ran_at) != len(codes) or any(abs(value - temp) > 1e-6 for value in ran_at):
            raise BenchError(f"sweep_{index} ran at {sorted(set(ran_at))} C, not {len(codes)} times at {temp:g} C")
        gains_at[temp] = read_sweep(text, codes)

    balance = read_balance(run_ngspice(balance_deck(env["SIGNOFF_HEADER"], netlist), "balance", directory))

    parameters = fit_model(gains_at, balance)
    fitted = {temp: gains_at[temp] for temp in FIT_TEMPS}
    fit_error = law_error(parameters, fitted, [CENTRE_GHZ])
    band_error = law_error(parameters, fitted, BAND_GHZ)
    (directory / "fit.json").write_text(json.dumps(parameters, indent=2) + "\n")

    # the model at every point at 60 GHz; the checks are those that the fit left out
    centre = BAND_GHZ.index(CENTRE_GHZ)
    points = [(code, temp, CENTRE_GHZ) for temp in sorted(plan) for code in plan[temp]]
    fitted_points = {(code, temp) for temp in FIT_TEMPS for code in FIT_CODES}
    model = model_points(parameters, points, directory,
                         source=f"fitted by benches/model.py at {os.environ.get('SIGNOFF_CORNER', 'this corner')}")
    transistors = [float(gains_at[temp][code][centre]) for code, temp, _ in points]
    checked = [(point, value, transistor) for point, value, transistor in zip(points, model, transistors)
               if point[:2] not in fitted_points]
    error, (code, temp, _) = worst_difference(checked)
    with open(directory / "points.csv", "w") as table:
        table.write("code,temp_c,freq_ghz,transistor_db,model_db,use\n")
        for (point_code, point_temp, frequency), value, transistor in zip(points, model, transistors):
            use = "fit" if (point_code, point_temp) in fitted_points else "check"
            table.write(f"{point_code},{point_temp:g},{frequency:g},{transistor:.4f},{value:.4f},{use}\n")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# fit at {', '.join(f'{value:g}' for value in FIT_TEMPS)} C, codes {FIT_CODES}; {len(checked)} checks "
          f"at {', '.join(f'{value:g}' for value in sorted(plan))} C; worst at code {code}, {temp:g} C")
    print(f"# ngspice and icarus cpu time {used.ru_utime + used.ru_stime:.0f} s on one core")
    print(f"s21_error_db = {error:.4f}")
    print(f"worst_code = {code}")
    print(f"worst_temp_c = {temp:g}")
    print(f"fit_error_db = {fit_error:.4f}")
    print(f"band_error_db = {band_error:.4f}")
    print(f"target_db = {parameters['TARGET_DB']:.4f}")
    for name in PARAMETERS:
        if name not in ("TARGET_DB", "OFFSET_DB"):
            print(f"{name.lower()} = {parameters[name]:.7g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        sys.exit(1)
