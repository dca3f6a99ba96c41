"""Measures latch-up tie distance (LU.b) and the space beside wide metal lines on drawn cells."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# rule, layer, width above which a line is wide, parallel run, kit value (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]
TIE_RULE_UM = 20.0
SEARCH_UM = 60.0


class RuleError(Exception):
    pass


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def tie_distance(layout, top):
    """Largest distance in um from any part of N+ Activ in the p-well to a p+ tie, or None."""
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise RuleError("no Activ drawn")
    psd = region(layout, top, PSD)
    pwell = top.dbbox().enlarged(1.0, 1.0)
    pwell = db.Region(db.Box(pwell.to_itype(layout.dbu))) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    if nplus.is_empty():
        return None
    ties = (activ & psd) & pwell
    if ties.is_empty():
        raise RuleError("N+ Activ in the p-well but no p+ tie")
    low, high = 0, int(round(SEARCH_UM / layout.dbu))
    if not (nplus - ties.sized(high)).is_empty():
        raise RuleError(f"N+ Activ more than {SEARCH_UM:g} um from every tie")
    while high - low > 5:
        middle = (low + high) // 2
        if (nplus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_space(layout, top, layer, width_um, run_um, value_um):
    """Smallest space in um between a wide part of the layer and other metal beside it over the run."""
    metal = region(layout, top, METALS[layer])
    if metal.is_empty():
        return "not drawn"
    half = int(round(width_um / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return "no line wider"
    reach = int(round(max(4 * value_um, 2.0) / layout.dbu))
    run = int(round(run_um / layout.dbu)) + 1
    # unshielded, because two wide lines side by side shield each other's coincident edges
    pairs = metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None, run, None, False)
    if pairs.is_empty():
        return "no neighbour within reach"
    return min(pair.distance() for pair in pairs.each()) * layout.dbu


def measure(path):
    layout, top = read_top(path)
    if region(layout, top, METALS["Metal1"]).is_empty():
        raise RuleError("no Metal1 drawn")
    lines = []
    distance = tie_distance(layout, top)
    text = "no N+ Activ in the p-well" if distance is None else f"{distance:.2f} um"
    lines.append(f"{top.name} LU.b largest distance from N+ Activ to a p+ tie: {text} (kit {TIE_RULE_UM:g} um)")
    for rule, layer, width, run, value in WIDE_RULES:
        space = wide_space(layout, top, layer, width, run, value)
        text = space if isinstance(space, str) else f"{space:.3f} um"
        lines.append(f"{top.name} {rule} smallest space beside {layer} lines wider than {width:g} um "
                     f"over a run above {run:g} um: {text} (kit {value:g} um)")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()
    failed = False
    for path in arguments.gds:
        try:
            print("\n".join(measure(path)))
        except RuleError as error:
            print(f"measure_rules: {path}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
