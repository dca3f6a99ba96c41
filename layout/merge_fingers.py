"""Joins the MOS fingers of an extracted netlist back into multi-finger devices.

Magic writes every finger of a MOS array as its own device, which makes the DAC's extraction
about 20 times slower to simulate than its schematic. Fingers with the same gate, bulk,
model and length and the same pair of source and drain nets become one device with the
summed width and junctions and ng fingers. Dummies with all four terminals on one net carry
no current and no charge, so they are left out, as LVS leaves them out. Every capacitor,
resistor and HBT is kept.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    devices = OrderedDict()
    kept, subckt, dummies = [], False, 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields[:1] == [".subckt"]:
            subckt = True
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in MOS_MODELS:
            kept.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        if drain == gate == source == bulk:
            dummies += 1
            continue
        params = {}
        for item in fields[6:]:
            if "=" not in item:
                raise NetlistError(f"line {number}: cannot read {item!r}")
            key, text = item.split("=", 1)
            params[key] = text
        if "w" not in params or "l" not in params:
            raise NetlistError(f"line {number}: a MOS without w or l")
        key = (gate, bulk, model, params["l"], tuple(sorted((drain, source))))
        entry = devices.setdefault(key, {"nodes": (drain, gate, source, bulk), "fingers": 0,
                                         "sums": dict.fromkeys(SUMMED, 0.0), "rest": {}})
        fingers = int(float(params.get("ng", "1")))
        entry["fingers"] += fingers
        for name in SUMMED:
            if name in params:
                entry["sums"][name] += value(params[name])
        entry["rest"].update({k: v for k, v in params.items() if k not in SUMMED + ("l", "ng")})
    if not subckt:
        raise NetlistError("no .subckt in the netlist")
    if not devices:
        raise NetlistError("no MOS device in the netlist")
    merged = []
    for index, ((gate, bulk, model, length, _), entry) in enumerate(devices.items()):
        drain, _, source, _ = entry["nodes"]
        sums = " ".join(f"{name}={entry['sums'][name]:.6g}" for name in SUMMED)
        rest = " ".join(f"{k}={v}" for k, v in entry["rest"].items())
        merged.append(f"Xm{index} {drain} {gate} {source} {bulk} {model} {sums} l={length} "
                      f"ng={entry['fingers']} {rest}".rstrip())
    end = next((i for i, line in enumerate(kept) if line.split()[:1] == [".ends"]), None)
    if end is None:
        raise NetlistError("no .ends in the netlist")
    return kept[:end] + merged + kept[end:], len(devices)


def main():
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such file")
        lines, count = merge(source.read_text().splitlines())
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"{target}: {count} MOS devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
