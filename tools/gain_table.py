"""Gain of the chain against the DAC's law over the operating range, from a table of each
stage's S-parameters at 60 GHz against the current into its bias pin.

The stages are swept alone between 50 ohm from an ideal current into their bias pins, and the
DAC's quiet lines are measured alone into fixed loads, so the table is a design aid for choosing
the law. The chain is the cascade of the three stages, without the output tap, the pads and the
sense path, and a law that it picks is judged by the chip's own benches."""

import argparse
import importlib.util
import itertools
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
TONE_HZ = 60e9
STAGES = (1, 2, 3)
CODES = np.arange(32)
TARGET_DB = 14.0

# process corners with their own passives, then the passive crossings
PROCESSES = {
    "tt": ("tt", "typ", "typ", "typ"),
    "ss": ("ss", "wcs", "wcs", "wcs"),
    "ff": ("ff", "bcs", "bcs", "bcs"),
    "tt_res_slow_cap_fast": ("tt", "wcs", "bcs", "typ"),
    "tt_res_fast_cap_slow": ("tt", "bcs", "wcs", "typ"),
    "ss_passives_fast": ("ss", "bcs", "bcs", "wcs"),
    "ff_passives_slow": ("ff", "wcs", "wcs", "bcs"),
}
TEMPERATURES = (-20, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)

# bias-pin currents swept for each stage, in ua
CURRENTS = {
    1: np.geomspace(30, 1000, 24),
    2: np.geomspace(100, 2000, 24),
    3: np.geomspace(100, 1200, 24),
}

# the dac's quiet lines, measured one at a time on out1 into stage 1's mirror voltage
LINES = ("fixed", "ptat", "tracking")
LINE_UA = 100.0
LINE_LOAD_V = 0.9

# limits of the search over the grid; the ends keep about a dB from the rows' 13 and 15 dB,
# because the chip's pads, tap and output tuning read about 0.6 dB under the cascade at code 31
# and the end-code rows take 3 sigma of mismatch
LIMITS = {"code0_max_db": 12.0, "code31_min_db": 16.3, "step_max_db": 0.47, "step_min_db": 0.02,
          "drift_max_db": 0.95, "stage_current_max_ma": 24.0, "out2_min_ua": 650.0, "stage3_min_ma": 5.0}

# stage 2 alone keeps mu above 1 at fast devices with wcs passives and -20 C only from about
# 650 ua into its bias pin, and the stages' current at code 31 at tt leaves room in 32 mW
# for the dac, the detectors and the comparator; stage 3 carries the output swing, about
# 3 ma peak at -6 dbm into 50 ohm, so it keeps at least 5 ma. Stage 1's least current is
# printed without a limit: below about 0.5 ma it turns the -20 dbm test tone into more gain
# than the .sp s21 (1.5 db at 0.12 ma, trim bench), and a floor of 0.25 ma found no law
# that holds the other limits
TYPICAL = ("tt", 27, 1.2)


class TableError(RuntimeError):
    pass


def grid(crossings=True):
    names = [name for name in PROCESSES if crossings or name in ("tt", "ss", "ff")]
    return [(name, temp, vdd) for name, temp, vdd in itertools.product(names, TEMPERATURES, SUPPLIES)]


def point_key(point):
    name, temp, vdd = point
    return f"{name}_{temp}_{vdd:.2f}"


def header(point):
    name, temp, vdd = point
    process, res, cap, hbt = PROCESSES[name]
    models = MODELS / "models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]


def ngspice(work, text, expected):
    """Run one deck in its own folder and return its stdout lines, or fail."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    spiceinit = [f"osdi {MODELS}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    (work / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] + spiceinit) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    found = sum(1 for line in lines if line.split()[:1] == [expected])
    if result.returncode != 0 or found == 0:
        raise TableError(f"{work}: ngspice exit {result.returncode} with {found} '{expected}' lines, see run.log")
    return lines


# stages

def stage_deck(point, stage, currents):
    lines = [f"stage {stage} alone against bias current"] + header(point)
    lines += [f".include {ROOT / 'cells' / name}.sp" for name in ("ind_q12", f"stage{stage}_core")]
    lines += [
        f".include {ROOT / 'top' / 'rf_chain.sp'}",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"ibias 0 bias {currents[0]:.6g}u",
        "vport1 in 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 out 0 dc 0 ac 0 portnum 2 z0 50",
        f"xstage in out bias vdd vss stage{stage}_alone",
        ".control",
        "set num_threads=1",
    ]
    for index, current in enumerate(currents):
        lines += [
            f"alter ibias dc = {current:.6g}u",
            "op",
            "let supply = -i(vsupply)",
            "let pin = v(bias)",
            f'echo "current {index} $&supply $&pin"',
            f"sp lin 1 {TONE_HZ:g} {TONE_HZ:g}",
        ]
        for name in ("11", "21", "12", "22"):
            lines += [f"let re{name} = real(s_{name[0]}_{name[1]})",
                      f"let im{name} = imag(s_{name[0]}_{name[1]})"]
        lines += [f'echo "sparam {index} $&re11 $&im11 $&re21 $&im21 $&re12 $&im12 $&re22 $&im22"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def numbers(words, count):
    try:
        values = [float(word) for word in words[:count]]
    except ValueError:
        return None
    return values if len(values) == count and all(np.isfinite(values)) else None


def run_stage(folder, point, stage):
    """The stage at each swept current whose operating point converged.

    The current is stepped with alter, so each operating point starts from the last one. The
    RF devices' self-heating still loses an odd point now and then; such currents are left
    out, and the table interpolates over them."""
    currents = CURRENTS[stage]
    lines = ngspice(folder / point_key(point) / f"stage{stage}", stage_deck(point, stage, currents), "sparam")
    operating, matrices = {}, {}
    for line in lines:
        words = line.split()
        if words[:1] == ["current"] and len(words) >= 2:
            values = numbers(words[2:], 2)
            if values:
                operating[int(words[1])] = values
        elif words[:1] == ["sparam"] and len(words) >= 2:
            values = numbers(words[2:], 8)
            if values:
                s11, s21, s12, s22 = (complex(values[index], values[index + 1]) for index in range(0, 8, 2))
                matrices[int(words[1])] = [[[s11.real, s11.imag], [s12.real, s12.imag]],
                                           [[s21.real, s21.imag], [s22.real, s22.imag]]]
    kept = [index for index in range(len(currents)) if index in operating and index in matrices]
    if len(kept) < len(currents) - 3 or kept[0] != 0 or kept[-1] != len(currents) - 1:
        raise TableError(f"{point_key(point)} stage {stage}: only {len(kept)} of {len(currents)} points converged")
    return {"bias_ua": [float(currents[index]) for index in kept],
            "supply_a": [operating[index][0] for index in kept],
            "pin_v": [operating[index][1] for index in kept],
            "s": [matrices[index] for index in kept]}


# dac lines

def load_generator():
    spec = importlib.util.spec_from_file_location("make_bias_dac", ROOT / "cells" / "make_bias_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def line_cell():
    """The dac with out1 on one line at a time, out2 and out3 off, as a subcircuit per line."""
    generator = load_generator()
    cells = []
    for line in LINES:
        generator.SHARES_UA = {"out1": {line: LINE_UA}, "out2": {}, "out3": {}}
        text = generator.cell()
        cells.append(text.replace(".subckt bias_dac ", f".subckt line_{line} ")
                         .replace(".ends bias_dac", f".ends line_{line}"))
    return "\n".join(cells)


def lines_deck(point):
    lines = ["dac quiet lines one at a time"] + header(point) + [line_cell()]
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0"]
    for line in LINES:
        lines += [
            f"iref_{line} iref_{line} 0 50u",
            f"x{line} iref_{line} 0 0 0 0 0 out_{line} spare2_{line} spare3_{line} vdd vss line_{line}",
            f"vload_{line} out_{line} 0 {LINE_LOAD_V}",
            f"vspare2_{line} spare2_{line} 0 {LINE_LOAD_V}",
            f"vspare3_{line} spare3_{line} 0 {LINE_LOAD_V}",
        ]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {line}_ua = i(vload_{line}) * 1e6" for line in LINES]
    lines += ['echo "lines ' + " ".join(f"$&{line}_ua" for line in LINES) + '"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_lines(folder, point):
    lines = ngspice(folder / point_key(point) / "lines", lines_deck(point), "lines")
    words = next(line.split() for line in lines if line.split()[:1] == ["lines"])
    values = [float(word) for word in words[1:1 + len(LINES)]]
    if len(values) != len(LINES) or min(values) <= 0:
        raise TableError(f"{point_key(point)}: line currents {values}")
    return dict(zip(LINES, (value / LINE_UA for value in values)))


def measure(folder, points, jobs):
    folder.mkdir(parents=True, exist_ok=True)
    tasks = [(point, stage) for point in points for stage in STAGES] + [(point, None) for point in points]

    def task(item):
        point, stage = item
        return run_lines(folder, point) if stage is None else run_stage(folder, point, stage)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(task, tasks))
    table = {}
    for (point, stage), result in zip(tasks, results):
        table.setdefault(point_key(point), {})["lines" if stage is None else f"stage{stage}"] = result
    return table


# the chain from the table

def stage_s(entry, current_ua):
    """Stage S-matrices at an array of bias currents, interpolated on log current."""
    currents = np.log(np.asarray(entry["bias_ua"]))
    data = np.asarray(entry["s"])
    s = data[..., 0] + 1j * data[..., 1]
    target = np.log(np.atleast_1d(current_ua))
    if np.any(target < currents[0] - 1e-9) or np.any(target > currents[-1] + 1e-9):
        raise TableError(f"{np.exp(target).min():.4g} to {np.exp(target).max():.4g} ua lies outside "
                         f"the swept {np.exp(currents[0]):.4g} to {np.exp(currents[-1]):.4g} ua")
    result = np.empty((len(target), 2, 2), dtype=complex)
    for row, column in itertools.product(range(2), range(2)):
        result[:, row, column] = (np.interp(target, currents, s[:, row, column].real)
                                  + 1j * np.interp(target, currents, s[:, row, column].imag))
    return result


def transfer(s):
    """Cascading (T) matrices of S-matrices referred to 50 ohm."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    t = np.empty_like(s)
    t[:, 0, 0] = -(s11 * s22 - s12 * s21) / s21
    t[:, 0, 1] = s11 / s21
    t[:, 1, 0] = -s22 / s21
    t[:, 1, 1] = 1 / s21
    return t


def output_currents(law, lines, codes=CODES):
    """Each output's current in ua at each code, from the law's shares at tt and 27 C."""
    currents = []
    for output in STAGES:
        shares = law[f"out{output}"]
        offset = sum(shares.get(line, 0.0) * lines[line] for line in LINES)
        currents.append(offset + shares.get("lsb", 0.0) * lines["fixed"] * codes)
    return currents


def chain_gains(entry, law):
    total = None
    for stage, current in zip(STAGES, output_currents(law, entry["lines"])):
        t = transfer(stage_s(entry[f"stage{stage}"], current))
        total = t if total is None else total @ t
    return 20 * np.log10(np.abs(1 / total[:, 1, 1]))


def stage_current_ma(entry, stage, bias_ua):
    """A stage's supply current at a bias-pin current, interpolated on log current."""
    stage_entry = entry[f"stage{stage}"]
    return np.interp(np.log(bias_ua), np.log(stage_entry["bias_ua"]), stage_entry["supply_a"]) * 1e3


def judge(table, law, points):
    """Gains at every code at each point, and the figures that the law is held to."""
    gains = {point: chain_gains(table[point_key(point)], law) for point in points}
    steps = {point: np.diff(values) for point, values in gains.items()}
    drift = 0.0
    for point in points:
        name, temp, vdd = point
        cold, hot = (name, -20, vdd), (name, 85, vdd)
        if temp == 27 and cold in gains and hot in gains:
            below = np.nonzero(gains[point] <= TARGET_DB)[0]
            code = int(below[-1]) if len(below) else 0
            drift = max(drift, abs(gains[cold][code] - gains[hot][code]))
    stage_current = 0.0
    if TYPICAL in gains:
        entry = table[point_key(TYPICAL)]
        for stage, current in zip(STAGES, output_currents(law, entry["lines"], np.array([31]))):
            stage_current += stage_current_ma(entry, stage, current[0])
    out2, stage1, stage3 = [], [], []
    for point in points:
        entry = table[point_key(point)]
        currents = output_currents(law, entry["lines"])
        out2.append(currents[1].min())
        stage1.append(stage_current_ma(entry, 1, currents[0][0]))
        stage3.append(stage_current_ma(entry, 3, currents[2][0]))
    figures = {
        "stage1_min_ma": min(stage1),
        "stage3_min_ma": min(stage3),
        "stage_current_max_ma": stage_current,
        "out2_min_ua": min(out2),
        "code0_max_db": max(values[0] for values in gains.values()),
        "code31_min_db": min(values[-1] for values in gains.values()),
        "step_max_db": max(step.max() for step in steps.values()),
        "step_min_db": min(step.min() for step in steps.values()),
        "drift_max_db": drift,
    }
    return figures, gains


def shortfall(figures):
    """Squared misses of the limits, weighted so that a step counts like a dB of window."""
    weights = {"code0_max_db": 1, "code31_min_db": 1, "step_max_db": 20, "step_min_db": 20, "drift_max_db": 3,
               "stage_current_max_ma": 1, "out2_min_ua": 0.05, "stage3_min_ma": 1}
    total = 0.0
    for name, limit in LIMITS.items():
        miss = figures[name] - limit if "_max" in name else limit - figures[name]
        total += (weights[name] * max(0.0, miss)) ** 2
    return total


# margins in units of a typical allowance: a dB of window, a tenth of a dB of step, half a dB of drift
MARGIN_UNITS = {"code0_max_db": 1.0, "code31_min_db": 1.0, "step_max_db": 0.1, "step_min_db": 0.1,
                "drift_max_db": 0.5, "stage_current_max_ma": 2.0, "out2_min_ua": 50.0, "stage3_min_ma": 1.0}


def least_margin(figures):
    margins = []
    for name, limit in LIMITS.items():
        margin = limit - figures[name] if "_max" in name else figures[name] - limit
        margins.append(margin / MARGIN_UNITS[name])
    return min(margins)


# law search

KNOBS = [("out1", "fixed"), ("out1", "ptat"), ("out1", "tracking"), ("out1", "lsb"),
         ("out2", "fixed"), ("out2", "ptat"), ("out2", "tracking"),
         ("out3", "fixed"), ("out3", "ptat"), ("out3", "tracking")]


def law_from(vector):
    law = {f"out{output}": {} for output in STAGES}
    for (output, key), value in zip(KNOBS, vector):
        law[output][key] = float(value)
    return law


def vector_from(law):
    return np.array([law[output].get(key, 0.0) for output, key in KNOBS])


def nelder_mead(cost, start, scale, iterations):
    simplex = [np.array(start, dtype=float)]
    for index in range(len(start)):
        vertex = np.array(start, dtype=float)
        vertex[index] += scale[index]
        simplex.append(vertex)
    values = [cost(vertex) for vertex in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        reflected_value = cost(reflected)
        if reflected_value < values[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            expanded_value = cost(expanded)
            simplex[-1], values[-1] = ((expanded, expanded_value) if expanded_value < reflected_value
                                       else (reflected, reflected_value))
        elif reflected_value < values[-2]:
            simplex[-1], values[-1] = reflected, reflected_value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                for index in range(1, len(simplex)):
                    simplex[index] = simplex[0] + 0.5 * (simplex[index] - simplex[0])
                    values[index] = cost(simplex[index])
    best = int(np.argmin(values))
    return simplex[best], values[best]


def search(table, law, points, starts, iterations, seed):
    """Nelder-Mead from the given law and from seeded random draws around it."""
    def cost(vector):
        if np.any(vector < 0):
            return 1e6
        try:
            figures, _ = judge(table, law_from(vector), points)
        except TableError:
            return 1e6
        # among laws that fit, the one with the widest least margin, then the least current
        return shortfall(figures) - 0.01 * least_margin(figures) + 1e-7 * float(np.sum(vector))

    generator = np.random.default_rng(seed)
    origin = vector_from(law)
    best = None
    for start in range(starts):
        vector = origin if start == 0 else origin * generator.uniform(0.5, 1.5, len(origin))
        found, value = nelder_mead(cost, vector, 0.3 * origin + 2.0, iterations)
        if best is None or value < best[1]:
            best = (found, value)
    return law_from(best[0])


# report

def generator_law():
    generator = load_generator()
    return {output: dict(shares) for output, shares in generator.SHARES_UA.items()}


# bias-pin currents at which the stage table is printed, in ua
STAGE_TABLE_UA = {1: (40, 80, 160, 320), 2: (400, 800, 1200, 1600), 3: (200, 400, 600, 800)}


def stage_table(table, points):
    """S21 at 60 GHz of each stage alone at a few bias currents, at the given points."""
    rows = []
    for stage in STAGES:
        currents = STAGE_TABLE_UA[stage]
        rows += ["", f"Stage {stage} alone, S21 at 60 GHz in dB against the current into its bias pin:", "",
                 "| Point | " + " | ".join(f"{current} uA" for current in currents) + " |",
                 "|---|" + "---|" * len(currents)]
        for point in points:
            values = [20 * np.log10(abs(stage_s(table[point_key(point)][f"stage{stage}"], current)[0, 1, 0]))
                      for current in currents]
            rows.append(f"| {point_key(point)} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
    return rows


def report(table, law, points):
    figures, gains = judge(table, law, points)
    rows = ["Written by `make gain-table` (tools/gain_table.py) for the law of cells/make_bias_dac.py. "
            "Each stage alone between 50 ohm against an ideal current into its bias pin, cascaded, "
            "with the DAC's lines measured alone; S21 at 60 GHz in dB, and the three bias-pin "
            "currents at code 16.", "",
            "| Point | Code 0 | Code 16 | Code 31 | Range | Largest step | Least step | I1, I2, I3 at code 16 (uA) |",
            "|---|---|---|---|---|---|---|---|"]
    for point in points:
        values = gains[point]
        steps = np.diff(values)
        currents = [current[16] for current in output_currents(law, table[point_key(point)]["lines"])]
        rows.append(f"| {point_key(point)} | {values[0]:.2f} | {values[16]:.2f} | {values[31]:.2f} | "
                    f"{values[31] - values[0]:.2f} | {steps.max():.3f} | {steps.min():.3f} | "
                    + ", ".join(f"{current:.0f}" for current in currents) + " |")
    groups = [("every point", points)]
    main = [point for point in points if point[0] in ("tt", "ss", "ff")]
    if len(main) < len(points):
        groups.insert(0, ("the process corners with their own passives", main))
    for title, members in groups:
        group_figures, _ = judge(table, law, members)
        code0 = [gains[point][0] for point in members]
        slopes = []
        for point in members:
            current = output_currents(law, table[point_key(point)]["lines"])[0]
            slopes.append((gains[point][31] - gains[point][0]) / np.log(current[31] / current[0]))
        rows += ["", f"Over {title} ({len(members)} points):", "",
                 f"- spread of code 0 (S): {max(code0) - min(code0):.2f} dB",
                 f"- largest over least slope of the law (A_max/A_min): {max(slopes) / min(slopes):.2f}"]
        rows += [f"- {name}: {value:.3f} " + (f"(search limit {LIMITS[name]})" if name in LIMITS else "(no search limit)")
                 for name, value in group_figures.items()]
    rows += stage_table(table, [point for point in points if point[2] == 1.2])
    return "\n".join(rows)


def read_table(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    measuring = commands.add_parser("measure", help="sweep the stages and the dac lines at every point")
    measuring.add_argument("folder", type=Path, help="run folder for the decks")
    measuring.add_argument("--out", type=Path, required=True, help="json table to write")
    measuring.add_argument("--jobs", type=int, default=2)
    for name in ("report", "fit"):
        command = commands.add_parser(name)
        command.add_argument("table", type=Path)
        command.add_argument("--main-only", action="store_true", help="leave the passive crossings out")
    commands.choices["fit"].add_argument("--starts", type=int, default=4)
    commands.choices["fit"].add_argument("--iterations", type=int, default=1500)
    commands.choices["fit"].add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    if args.command == "measure":
        table = measure(args.folder, grid(), args.jobs)
        args.out.write_text(json.dumps(table))
        print(f"{len(table)} points written to {args.out}")
        return
    table = read_table(args.table)
    points = grid(not args.main_only)
    law = generator_law()
    if args.command == "fit":
        law = search(table, law, points, args.starts, args.iterations, args.seed)
        print(json.dumps(law, indent=1))
    print(report(table, law, points))


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, ValueError, KeyError) as error:
        print(f"gain table error: {error}", file=sys.stderr)
        sys.exit(1)
