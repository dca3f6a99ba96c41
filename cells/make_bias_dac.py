"""Writes bias_dac.sp from the share table below. Run it again after any change to it."""

import math
import sys
from pathlib import Path

# shares of each output current in ua at tt and 27 c, from the fixed, ptat and tracking lines;
# lsb is the current a code on out1, the only coded output
SHARES_UA = {
    "out1": {"fixed": 17.7, "ptat": 24.0, "tracking": 21.7, "lsb": 2.50},
    "out2": {"fixed": 955.0, "ptat": 13.1, "tracking": 128.9},
    "out3": {"fixed": 307.0, "ptat": 162.9},
}

REFERENCE_UA = 50.0

# every source is this device, so every copy has the reference's density (l in um, ua a square)
SOURCE = (0.5, 0.1)
CASCODES = {"cascode": (0.5, 0.1), "cascode1": (0.3, 0.1)}
# each cascode line diode is this much denser than a cascode, which leaves about n vt ln(10)
# across every source
CASCODE_LINE_RATIO = 10
SWITCH_L = 0.13
SWITCH_W_PER_UA = 0.25
FINGER_W_MAX = 5.0
WIDTH_MIN = 0.15

# cascode line currents in ua, each a diode on an rppd to vss that drops about LINE_DROP_V at tt
CASCODE_LINES_UA = {"cascode": 30.0, "cascode1": 120.0}
LINE_DROP_V = 0.75
LINE_R_W = 0.5
RPPD_OHM_SQUARE = 260.0

# ptat cell: diode and widlar hbts at a density ratio of FEED_RATIO x WIDLAR_NX, with
# xrptat sized so that the line carries PTAT_UA at tt and 27 c
PTAT_UA = 40.0
FEED_RATIO = 3
DIODE_DEVICES = 4
WIDLAR_DEVICES = 4
WIDLAR_NX = 10
WIDLAR_R_W = 2.0
WIDLAR_R_L = 17.3

# tracking cell: TRACK_RATIO x iref into hbt diodes beside an rsil, with xrtrack sized so that
# the rsil takes three quarters of the feed and the line carries TRACK_UA at tt and 27 c
TRACK_RATIO = 2
TRACK_UA = 25.0
TRACK_DEVICES = 6
TRACK_R_W = 0.5
TRACK_R_L = 695.5

DUMP_NX = 2
BLEED_UA = 10.0
BLEED_R_W = 0.5
BLEED_DROP_V = 0.45

# each on switch is pulled down by one nmos and up by an rhigh whose time constant with the
# switch gate is about PULL_UP_NS
DRIVER_N_W = 1.0
PULL_UP_NS = 0.4
GATE_FF_PER_UM = 2.5
PULL_UP_R_W = 0.5
RHIGH_OHM_SQUARE = 1360.0


def junctions(width, fingers):
    finger = width / fingers
    area = finger * 0.34 * (fingers + 1) / 2
    perimeter = (2 * finger + 2 * 0.34) * (fingers + 1) / 2
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def mos(kind, name, drain, gate, source, width, length, fingers=None, note=""):
    bulk = "vdd" if kind == "pmos" else "vss"
    fingers = fingers or max(1, math.ceil(width / FINGER_W_MAX - 1e-9))
    line = (f"x{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width:.5g}u l={length:.4g}u "
            f"ng={fingers} {junctions(width, fingers)}")
    return line + (f" ; {note}" if note else "")


def pmos(name, drain, gate, source, current, device, note=""):
    length, density = device
    width = current / density * length
    if width < WIDTH_MIN:
        length *= WIDTH_MIN / width
        width = WIDTH_MIN
        note = note or "lengthened below the narrowest width, so this share is approximate"
    return mos("pmos", name, drain, gate, source, width, length, note=note)


def stack(name, drain, gate, current, cascode_line="cascode", note=""):
    """a source on `gate` and its cascode on `cascode_line`"""
    return [pmos(name, f"{name}x", gate, "vdd", current, SOURCE, note),
            pmos(f"{name}c", drain, cascode_line, f"{name}x", current, CASCODES[cascode_line])]


def cascode_lines():
    lines = []
    for line, current in CASCODE_LINES_UA.items():
        length, density = CASCODES[line]
        resistor = LINE_DROP_V / (current * 1e-6) / RPPD_OHM_SQUARE * LINE_R_W
        note = (f"{CASCODE_LINE_RATIO} times the cascode density leaves about n vt ln {CASCODE_LINE_RATIO} across each source"
                if line == "cascode" else f"{current:g} ua, so the line recovers from the bits' drain steps within about 1 ns")
        lines += [pmos(line, line, line, "vdd", current, (length, density * CASCODE_LINE_RATIO), note),
                  f"xr{line} {line} vss vss rppd w={LINE_R_W:g}u l={resistor:.4g}u"]
    return lines


def ptat_cell():
    lines = [*stack("feed", "widlar", "iref", PTAT_UA * FEED_RATIO,
                    note=f"{FEED_RATIO} times the line, a density ratio of "
                         f"{FEED_RATIO * WIDLAR_NX} with nx={WIDLAR_NX}")]
    lines += [f"xdiode{n} widlar widlar vss vss npn13G2 Nx=1" +
              (" ; separate devices average the area draws" if n == 0 else "")
              for n in range(DIODE_DEVICES)]
    lines += [f"xwidlar{n} ptat widlar emitter vss npn13G2 Nx={WIDLAR_NX}"
              for n in range(WIDLAR_DEVICES)]
    lines.append(f"xrptat emitter vss vss rppd w={WIDLAR_R_W:g}u l={WIDLAR_R_L:g}u"
                 " ; low tc, so the line follows vt")
    lines += stack("ptat", "ptat", "ptat", PTAT_UA)
    return lines


def tracking_cell():
    feed_ua = TRACK_RATIO * REFERENCE_UA
    lines = [*stack("trackfeed", "track", "iref", feed_ua)]
    lines.append(f"xrtrack track vss vss rsil w={TRACK_R_W:g}u l={TRACK_R_L:g}u"
                 " ; takes less of the feed when hot and at wcs resistors, so the line rises there")
    lines += [f"xtrack{n} track track vss vss npn13G2 Nx=1" +
              (" ; separate devices average the area draws" if n == 0 else "")
              for n in range(TRACK_DEVICES)]
    lines += [f"xcopy{n} tracking track vss vss npn13G2 Nx=1" for n in range(TRACK_DEVICES)]
    lines += stack("tracking", "tracking", "tracking", TRACK_UA)
    return lines


def bits(lsb_ua):
    lines = ["", "* out1 bits, steered to out1 or to the dump"]
    for bit in range(5):
        current = lsb_ua * 2 ** bit
        switch_w = max(WIDTH_MIN, SWITCH_W_PER_UA * current)
        pull_up = PULL_UP_NS * 1e-9 / (GATE_FF_PER_UM * 1e-15 * switch_w)
        lines += [
            *stack(f"bit{bit}", f"steer{bit}", "iref", current, cascode_line="cascode1"),
            mos("pmos", f"on{bit}", "out1", f"onb{bit}", f"steer{bit}", switch_w, SWITCH_L,
                note=f"{SWITCH_W_PER_UA:g} um a ua keeps the drop under 20 mv" if bit == 4 else ""),
            mos("pmos", f"off{bit}", "dump", f"code{bit}", f"steer{bit}", switch_w, SWITCH_L,
                note="gate on the code pin, so it opens within the pin's own edge" if bit == 4 else ""),
            mos("nmos", f"drive{bit}", f"onb{bit}", f"code{bit}", "vss", DRIVER_N_W, 0.13,
                note="closes the on switch fast" if bit == 4 else ""),
            f"xpull{bit} vdd onb{bit} vss rhigh w={PULL_UP_R_W:g}u"
            f" l={pull_up / RHIGH_OHM_SQUARE * PULL_UP_R_W:.4g}u"
            + (f" ; opens the on switch in about {PULL_UP_NS:g} ns, after the off switch has closed" if bit == 4 else ""),
        ]
    bleed_ohm = BLEED_DROP_V / (BLEED_UA * 1e-6)
    lines += ["", "* dump, kept near the out1 level so that a steering change barely moves a bit's drain",
              f"xbleed vdd dump vss rppd w={BLEED_R_W:g}u l={bleed_ohm / RPPD_OHM_SQUARE * BLEED_R_W:.4g}u"
              " ; keeps the dump diode on at code 31 and couples to no bias line",
              f"xdump dump dump vss vss npn13G2 Nx={DUMP_NX} ; sits within about 0.1 v of out1 at every code"]
    return lines


def uses(line):
    return any(shares.get(line, 0) > 0 for shares in SHARES_UA.values())


def cell():
    lines = [
        "* generated by make_bias_dac.py",
        ".subckt bias_dac iref code4 code3 code2 code1 code0 out1 out2 out3 vdd vss",
        "",
        "* fixed line",
        *stack("reference", "iref", "iref", REFERENCE_UA,
               note="cascoded like every copy, so each source sees the same drain voltage"),
        "",
        "* cascode lines, out1's apart and stiff because its drains move at every code step",
        *cascode_lines(),
    ]
    if uses("ptat"):
        lines += ["", "* ptat line", *ptat_cell()]
    if uses("tracking"):
        lines += ["", "* tracking line", *tracking_cell()]
    if SHARES_UA["out1"].get("lsb", 0) > 0:
        lines += bits(SHARES_UA["out1"]["lsb"])

    gates = {"fixed": "iref", "ptat": "ptat", "tracking": "tracking"}
    for output, shares in SHARES_UA.items():
        lines += ["", f"* {output}"]
        joined = f"{output}x"
        total = 0.0
        for line, gate in gates.items():
            current = shares.get(line, 0)
            if current > 0:
                lines.append(pmos(f"{line}{output[-1]}", joined, gate, "vdd", current, SOURCE))
                total += current
        if total > 0:
            cascode_line = "cascode1" if output == "out1" else "cascode"
            lines.append(pmos(f"{output}c", output, cascode_line, joined, total, CASCODES[cascode_line],
                              "one cascode for every line of this output"))
    lines += ["", ".ends bias_dac"]
    return "\n".join(lines) + "\n"


def check():
    if sys.argv[1:]:
        sys.exit("make_bias_dac.py takes no arguments; edit SHARES_UA instead")
    if set(SHARES_UA) != {"out1", "out2", "out3"}:
        sys.exit(f"make_bias_dac.py: SHARES_UA needs exactly out1, out2 and out3, not {sorted(SHARES_UA)}")
    for output, shares in SHARES_UA.items():
        allowed = {"fixed", "ptat", "tracking"} | ({"lsb"} if output == "out1" else set())
        unknown = set(shares) - allowed
        if unknown:
            sys.exit(f"make_bias_dac.py: {output} has unknown shares {sorted(unknown)}"
                     f" (allowed: {', '.join(sorted(allowed))})")
        for line, value in shares.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                sys.exit(f"make_bias_dac.py: {output} {line} must be a number of ua, not {value!r}")
            if value < 0:
                sys.exit(f"make_bias_dac.py: {output} {line} is negative ({value} ua)")


if __name__ == "__main__":
    check()
    (Path(__file__).parent / "bias_dac.sp").write_text(cell())
