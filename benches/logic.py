"""Trim logic around the real-number model, in Icarus and Verilator, and its reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl" / "silgam_trim.sv"
MODEL = ROOT / "model" / "silgam_model.sv"
TESTBENCH = ROOT / "tb" / "silgam_trim_tb.sv"
RESET_TESTBENCH = ROOT / "tb" / "silgam_trim_reset_tb.sv"
TOOLS = ["iverilog", "vvp", "verilator"]


class BenchError(RuntimeError):
    pass


def figures(text, names, log):
    """The named figures of a log, each printed exactly once as 'name = integer'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if not found:
            raise BenchError(f"{log}: no value for {name}")
        if len(found) > 1:
            raise BenchError(f"{log}: {name} printed {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{log}: {name} = {found[0]} is not a count")
        values[name] = int(found[0])
    return values


def run(command, log, directory):
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(directory) / log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}); see {log}")
    return text


def icarus(top, sources, name, directory):
    image = f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, *map(str, sources)],
        f"{name}_build.log", directory)
    return run(["vvp", "-n", image], f"{name}.log", directory)


def verilator(top, sources, name, directory):
    # one job for both the translation and the c++ build, to stay within the bench's cores; lint
    # warnings are counted rather than fatal, so a style warning in the model does not stop the run
    folder = f"{name}_obj"
    build = run(["verilator", "--binary", "-j", "1", "-Wno-fatal", "--top-module", top, "-Mdir", folder,
                 *map(str, sources)], f"{name}_build.log", directory)
    warnings = len(re.findall(r"^%Warning", build, re.M))
    return warnings, run([str(Path(directory) / folder / f"V{top}")], f"{name}.log", directory)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise BenchError("SIGNOFF_DIR is not set")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not found: {', '.join(missing)}")

    sources = [TESTBENCH, LOGIC, MODEL]
    counts = ["checks", "failures"]
    warnings, verilator_log = verilator("silgam_trim_tb", sources, "verilator", directory)
    runs = {
        "icarus": figures(icarus("silgam_trim_tb", sources, "icarus", directory), counts, "icarus.log"),
        "verilator": figures(verilator_log, counts, "verilator.log"),
    }
    if runs["icarus"]["checks"] != runs["verilator"]["checks"]:
        raise BenchError(f"the simulators made {runs['icarus']['checks']} and "
                         f"{runs['verilator']['checks']} checks; see icarus.log and verilator.log")

    reset = figures(icarus("silgam_trim_reset_tb", [RESET_TESTBENCH, LOGIC], "reset", directory),
                    ["reset_cases", "unreached_states", "unknown_outputs"], "reset.log")
    # outputs read in a state that was never reached would prove nothing
    if reset["unreached_states"]:
        raise BenchError(f"the reset test missed {reset['unreached_states']} states; see reset.log")

    for simulator, values in runs.items():
        print(f"# {simulator}: {values['failures']} of {values['checks']} checks failed")
    if warnings:
        print(f"# verilator: {warnings} lint warnings in verilator_build.log")
    print(f"# reset test: {reset['reset_cases']} resets")
    print(f"failures = {sum(values['failures'] for values in runs.values())}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
