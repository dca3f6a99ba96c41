"""Types out silgam_crossings.toml: every process corner with its own passives at each
temperature and supply of the operating range, and the passive crossings at each temperature.

The cells, benches and rows are read from signoff/silgam.toml and its limits. Each row is held
at every point on the nominal devices, so its `corners`, `at`, `samples` and `statistic` keys
are dropped, because every point is a corner."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "silgam.toml"

PROCESSES = {"tt": None, "ss": "wcs", "ff": "bcs"}
TEMPERATURES = (-20, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)
LOCKED = {("tt", 27, 1.2): "tt", ("ss", -20, 1.08): "slow_cold", ("ff", 85, 1.32): "fast_hot"}

# passive crossings at the supply that made each one worst on the two-stage chain
PASSIVES = {
    "slow_passives_fast": ("ss", "bcs", "bcs", "wcs", 1.08),
    "fast_passives_slow": ("ff", "wcs", "wcs", "bcs", 1.32),
    "typical_res_fast_cap_slow": ("tt", "bcs", "wcs", None, 1.2),
    "typical_res_slow_cap_fast": ("tt", "wcs", "bcs", None, 1.2),
}
DROPPED = ("corners", "at", "reason", "samples", "statistic")


def temperature_name(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def points():
    """(name, process, vdd, temp, res, cap, hbt) for every point of the range."""
    found = []
    for process, passives in PROCESSES.items():
        for temp in TEMPERATURES:
            for vdd in SUPPLIES:
                name = LOCKED.get((process, temp, vdd)) or f"{process}_{temperature_name(temp)}_{int(round(vdd * 100))}"
                found.append((name, process, vdd, temp, passives, passives, passives))
    for crossing, (process, res, cap, hbt, vdd) in PASSIVES.items():
        for temp in TEMPERATURES:
            found.append((f"{crossing}_{temperature_name(temp)}", process, vdd, temp, res, cap, hbt))
    return found


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    return repr(item)


def table(header, entries):
    return "\n".join([header] + [f"{key} = {value(entry)}" for key, entry in entries.items()]) + "\n"


def read(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"make_crossings: cannot read {path}: {error}")


def main():
    config = read(CONFIG)
    limits = read(ROOT / config["include"])
    text = ["# written by crossings/make_crossings.py from signoff/silgam.toml and its limits:",
            "# every point of the operating range, run by 'make crossings' outside CI", ""]
    text += [f"{key} = {value(limits[key])}" for key in ("kind", "kit")]
    text += ['name = "silgam-crossings"', ""]
    text.append(table("[models]", limits["models"]))
    if "library" in config:
        text.append(table("[library]", config["library"]))
    for name, process, vdd, temp, res, cap, hbt in points():
        entries = {"name": name, "process": process, "vdd": vdd, "temp": temp}
        entries.update({key: entry for key, entry in (("res", res), ("cap", cap), ("hbt", hbt)) if entry})
        text.append(table("[[corner]]", entries))
    for kind in ("cell", "bench"):
        text += [table(f"[[{kind}]]", entry) for entry in config.get(kind, [])]
    # own rows that differ from a locked row only in their corners become the same row here
    seen = set()
    for row in limits.get("spec", []) + config.get("spec", []):
        judged = (row["figure"], row.get("min"), row.get("max"))
        if judged in seen:
            continue
        seen.add(judged)
        text.append(table("[[spec]]", {key: entry for key, entry in row.items() if key not in DROPPED}))
    path = Path(__file__).with_name("silgam_crossings.toml")
    path.write_text("\n".join(text))
    print(",".join(name for name, *_ in points()))


if __name__ == "__main__":
    main()
