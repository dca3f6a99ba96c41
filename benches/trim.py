"""Closed-loop trim of the whole chain with the logic, then S-parameters at the chosen code."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from hierarchy import absolute_includes, device_pins, read_subcircuits  # noqa: E402

PERIOD = 4e-9
TONE_HZ = 60e9
TONE_AMPLITUDE = 2 * 0.0316  # open-circuit amplitude of -20 dBm available into 50 ohm
IREF = 50e-6
RESET_END = 4e-9
ZERO_CYCLES = 12
FIRST_EDGE = 2e-9
TOP_FILES = ["top/rf_chain.sp", "top/sense.sp", "top/silgam.sp"]

# reltol 1e-3 read the 60 GHz output 0.24 dB low against 1e-4 while trtol was 1; with trtol 7,
# 3e-4 chose the same code as 2e-4 at tt and read the tone within 0.01 dB, at 18 % less time,
# where 5e-4 moved the tone gain by up to 0.09 dB at other corners
TRANSIENT_OPTIONS = ".options reltol=3e-4"

# this ngspice build factors with sparse 1.3 unless klu is asked for, and klu cut the factor and
# solve time of the trim deck at tt from 39 to 16 cpu-s
SOLVER_OPTIONS = ".options klu"
OP_FAILED = "Transient op started"

# the tone holds the step near 1 ps once it is on, so a 100 ps cap acts only in the 51 ns before
# the tone, where it took 4400 of the 46800 points and 6 % of the iterations off at tt
TONE_OFF_STEP = 100e-12

# klu and the 100 ps cap were compared with sparse 1.3 and the 10 ps cap over the nine runs at tt,
# slow_cold and fast_hot with their at variants. every code was the same, gain_db moved by at most
# 0.003 dB, s21_db and peak V_CE not at all, settle_db by 0.0011 dB and power by under 0.001 mW,
# and a run took 148 to 162 cpu-s against 172 to 196

# the auto-zero nodes float at the operating point, before the logic raises zero, and the
# solver then converges or not by chance of its gmin steps; 1 tohm on every node gives them
# a dc path and leaves the 1 pf holds a time constant of a second
OP_OPTIONS = ".options rshunt=1e12"
CHIP = ("xchip rf_in rf_out ref_in iref clk code4 code3 code2 code1 code0 zero high vdd vss silgam")


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def schedule():
    """Times of the trim sequence: zero ends on its own, then the tone, then start."""
    edges_to_zero_end = ZERO_CYCLES
    first_edge_after_reset = FIRST_EDGE + PERIOD * (int((RESET_END - FIRST_EDGE) / PERIOD) + 1)
    zero_end = first_edge_after_reset + PERIOD * (edges_to_zero_end - 1)
    tone_on = zero_end + 1e-9
    start_edge = zero_end + PERIOD
    start = start_edge - PERIOD / 2
    done = start_edge + 10 * PERIOD
    return {"zero_end": zero_end, "tone_on": tone_on, "start": start, "done": done,
            "window": (done + 1e-9, done + 3e-9), "stop": done + 3e-9}


def chip_lines(header, netlist):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in TOP_FILES]
    lines += [CHIP, TRANSIENT_OPTIONS, SOLVER_OPTIONS, OP_OPTIONS]
    return lines


def common_sources(vdd):
    return [
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"iref iref 0 {IREF}",
        "rref_source iref 0 1meg",
        "rload rf_out 0 50",
        "rs_in tone_in rf_in 50",
        "rs_ref tone_ref ref_in 50",
        "cpad_in rf_in 0 20f",
        "cpad_out rf_out 0 20f",
        "cpad_ref ref_in 0 20f",
    ]


def logic_image():
    return ROOT / "build" / "rtl" / "silgam_trim"


def tran_deck(env, times):
    vdd = float(env["SIGNOFF_VDD"])
    vvp = logic_image()
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run 'make rtl' first")
    tone = f"sin(0 {TONE_AMPLITUDE} {TONE_HZ} {times['tone_on']})"
    half = PERIOD / 2 - 40e-12
    lines = ["silgam closed-loop trim"] + chip_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])

    # the run starts from the operating point, where the logic has not yet raised zero, so
    # the auto-zero nodes start where rshunt leaves them and the zero must recover them
    lines += common_sources(vdd)
    lines += [
        f"vtone_in tone_in 0 {tone}",
        f"vtone_ref tone_ref 0 {tone}",
        f"vclock clock_source 0 pulse(0 {vdd} {FIRST_EDGE} 40p 40p {half} {PERIOD})",
        "rclock clock_source clk 50",
        f"vreset reset_n 0 pwl(0 0 {RESET_END} 0 {RESET_END + 40e-12} {vdd})",
        f"vstart start 0 pwl(0 0 {times['start']} 0 {times['start'] + 40e-12} {vdd})",
        "",
        "* logic through bridges with explicit edges",
        "abridge_in [clock_source reset_n start high] [d_clk d_reset_n d_start d_high] to_digital",
        # one threshold: a band between in_low and in_high gives x, and 0 to x to 1 is two clock edges
        f".model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        "alogic [d_clk d_reset_n d_start d_high] [d_code4 d_code3 d_code2 d_code1 d_code0 d_zero d_done] trim",
        f".model trim d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=20e-12",
        "abridge_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_zero d_done] "
        "[logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_zero done] to_analog",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p input_load=1e-15)",
    ]
    for bit in range(5):
        lines.append(f"rcode{bit} logic_code{bit} code{bit} 1k")
    lines.append("rzero logic_zero zero 1k")
    lines.append("rdone done 0 1meg")
    return lines


def hbt_pins(env):
    texts = [Path(env["SIGNOFF_NETLIST"]).read_text()]
    texts += [(ROOT / name).read_text() for name in TOP_FILES]
    subcircuits = read_subcircuits(texts)
    subcircuits["bench"] = ([], [CHIP])
    found = device_pins(subcircuits, "bench", "npn13g2", ["c", "b", "e", "bn"])
    if not found:
        raise BenchError("no npn13G2 found in the chain")
    return found


def tran_control(env, times, pins):
    start, stop = times["window"]
    saves = {"rf_out", "done", "start", "clk", "code4", "code3", "code2", "code1", "code0"}
    for _, nodes in pins:
        saves.update((nodes["c"], nodes["e"]))
    # a deck with xspice 'a' devices gets trtol forced to 1, which halves the time step against
    # the decks without them; xtrtol puts back the default 7, which reads the tone 0.02 db apart
    lines = [".control", "set num_threads=1", "set xtrtol=7", "save i(vsupply) " + " ".join(sorted(saves))]
    lines.append(f"tran 10p {times['stop']} 0 {TONE_OFF_STEP}")
    lines += [
        f"let in_phase = v(rf_out) * cos(2 * pi * {TONE_HZ} * time)",
        f"let quadrature = v(rf_out) * sin(2 * pi * {TONE_HZ} * time)",
        f"meas tran out_i integ in_phase from={start} to={stop}",
        f"meas tran out_q integ quadrature from={start} to={stop}",
        f"meas tran supply_current avg i(vsupply) from={start} to={stop}",
        f"meas tran t_start when v(start)={float(env['SIGNOFF_VDD']) / 2} rise=1",
        f"meas tran t_done when v(done)={float(env['SIGNOFF_VDD']) / 2} rise=1",
    ]
    for bit in range(5):
        lines.append(f"meas tran final_code{bit} find v(code{bit}) at={stop}")
    for index, (name, nodes) in enumerate(pins):
        lines.append(f"let vce{index} = v({nodes['c']}) - v({nodes['e']})")
        lines.append(f"meas tran vce_max{index} max vce{index}")
    lines += [".endc", ".end"]
    return lines


def simulate(deck_lines, name, directory):
    deck = Path(directory) / f"{name}.sp"
    deck.write_text("\n".join(deck_lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    (Path(directory) / f"{name}.log").write_text(result.stdout + result.stderr)
    return result


def run(deck_lines, name, directory):
    result = simulate(deck_lines, name, directory)

    # klu can fail an operating point that sparse 1.3 solves (the settle reference at slow_cold and
    # 1.32 V did), so such a deck is run again without klu and the first try is kept aside
    failed = result.returncode != 0 or OP_FAILED in result.stdout + result.stderr
    if failed and SOLVER_OPTIONS in deck_lines:
        for suffix in (".sp", ".log"):
            Path(directory, name + suffix).replace(Path(directory, f"{name}_klu{suffix}"))
        result = simulate([line for line in deck_lines if line != SOLVER_OPTIONS], name, directory)

    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}); see {name}.log")
    values = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def code_sources(vdd, levels):
    """Code pins driven through 1 kohm from sources; levels map bit to a pwl or a level."""
    lines = []
    for bit in range(5):
        lines.append(f"vcode{bit} code_source{bit} 0 {levels[bit]}")
        lines.append(f"rcode{bit} code_source{bit} code{bit} 1k")
    return lines


def settle_deck(env, step_at, first, second, window_end):
    """Tone on from the operating point at code `first`, stepped to `second` through the code drive."""
    vdd = float(env["SIGNOFF_VDD"])
    levels = {}
    for bit in range(5):
        before = vdd if first >> bit & 1 else 0
        after = vdd if second >> bit & 1 else 0
        levels[bit] = f"pwl(0 {before} {step_at} {before} {step_at + 40e-12} {after})"
    tone = f"sin(0 {TONE_AMPLITUDE} {TONE_HZ} 0)"
    lines = [f"silgam code step {first} to {second}"] + chip_lines(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    lines += common_sources(vdd) + code_sources(vdd, levels)
    lines += [f"vtone_in tone_in 0 {tone}", f"vtone_ref tone_ref 0 {tone}",
              "vclock clk 0 0", f"vzero zero_source 0 {vdd}", "rzero zero_source zero 1k"]
    lines += [".control", "set num_threads=1", "save rf_out", f"tran 10p {window_end}",
              f"let in_phase = v(rf_out) * cos(2 * pi * {TONE_HZ} * time)",
              f"let quadrature = v(rf_out) * sin(2 * pi * {TONE_HZ} * time)",
              f"meas tran tone_i integ in_phase from={window_end - 1e-9} to={window_end}",
              f"meas tran tone_q integ quadrature from={window_end - 1e-9} to={window_end}",
              ".endc", ".end"]
    return lines


def sp_deck(env, code):
    lines = ["silgam S-parameters at the trimmed code",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             *absolute_includes(ROOT / "benches" / "chip_sp.sp", ROOT), OP_OPTIONS,
             ".control", "set num_threads=1"]
    lines += [f"alterparam b{bit} = {code >> bit & 1}" for bit in range(5)]
    lines += [
        "reset",
        "sp lin 71 57e9 64e9",
        "let s21_db = db(s_2_1)",
        "let s11_db = db(s_1_1)",
        "meas sp s21_at_60 find s21_db at=60e9",
        "meas sp s11_max max s11_db",
        ".endc", ".end",
    ]
    return lines


def amplitude(values, label, window):
    in_phase, quadrature = need(values, [f"{label}_i", f"{label}_q"], label)
    return 2 / window * (in_phase ** 2 + quadrature ** 2) ** 0.5


def db20(ratio):
    import math
    if ratio <= 0:
        raise BenchError("a zero amplitude has no gain in dB")
    return 20 * math.log10(ratio)


def main():
    env = environment()
    directory = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    times = schedule()
    pins = hbt_pins(env)

    values = run(tran_deck(env, times) + tran_control(env, times, pins), "trim", directory)
    start, stop = times["window"]
    out_amplitude = amplitude(values, "out", stop - start)
    gain_db = db20(2 * out_amplitude / TONE_AMPLITUDE)
    t_start, t_done, current = need(values, ["t_start", "t_done", "supply_current"], "trim")
    bits = need(values, [f"final_code{bit}" for bit in range(5)], "trim")
    code = sum(1 << bit for bit, level in enumerate(bits) if level > vdd / 2)
    # rising edges after start rises, up to and including the one that raises done
    edges_before_start = int((t_start - FIRST_EDGE) // PERIOD) + 1
    edges_before_done = int((t_done - FIRST_EDGE) // PERIOD) + 1
    cycles = edges_before_done - edges_before_start
    vce = need(values, [f"vce_max{index}" for index in range(len(pins))], "trim")
    worst = max(range(len(pins)), key=lambda index: vce[index])

    # the settle row judges the nominal runs only, so mismatch samples skip its two decks
    settle_db = None
    if not os.environ.get("SIGNOFF_SEED"):
        # the decision falls 1.5 periods after the step; the reference starts settled at code 8
        step_at = 1e-9
        early = run(settle_deck(env, step_at, 16, 8, step_at + 1.5 * PERIOD), "settle_step", directory)
        late = run(settle_deck(env, step_at, 8, 8, 2e-9), "settle_reference", directory)
        settle_db = abs(db20(amplitude(early, "tone", 1e-9) / amplitude(late, "tone", 1e-9)))

    sp = run(sp_deck(env, code), "sparameters", directory)
    s21_db, s11_max_db = need(sp, ["s21_at_60", "s11_max"], "sparameters")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# highest V_CE at {pins[worst][0]}")
    print(f"# ngspice cpu time {used.ru_utime + used.ru_stime:.0f} s on one core")
    print(f"gain_db = {gain_db:.4f}")
    print(f"cycles = {cycles}")
    print(f"code = {code}")
    print(f"s21_db = {s21_db:.4f}")
    print(f"s11_max_db = {s11_max_db:.4f}")
    print(f"power_mw = {-current * vdd * 1e3:.4f}")
    print(f"vce_peak_v = {vce[worst]:.4f}")
    if settle_db is None:
        print("# settle decks left out of this mismatch sample")
    else:
        print(f"settle_db = {settle_db:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"trim bench error: {error}", file=sys.stderr)
        sys.exit(1)
