"""The closed-loop deck and the S-parameter deck of one trim sample share one mismatch draw."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
LEAVES = ["stage1_core", "stage2_core", "stage3_core", "ind_q12", "bias_dac", "detector_pair", "comparator"]
OSDI = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi"


def write_inputs(folder, seed):
    header = folder / f"header_{seed}.spice"
    header.write_text("\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {MODELS}/cornerRES.lib res_typ_mismatch",
        f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch",
        f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch",
        f".option seed={seed}", ".temp 27", ".param vdd=1.2", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{leaf}.sp").read_text() for leaf in LEAVES))
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck"] +
        [f"osdi {OSDI}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]) + "\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"}


def area_draws(folder, lines, name, instances):
    """Each HBT's drawn area, with the deck's analyses replaced by one .op."""
    body = lines[:lines.index(".control")] if ".control" in lines else lines
    body = [line for line in body if line.strip() != ".end"]
    prints = [f"print @q.{instance}.qnpn13g2[area]" for instance in instances]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(body + [".control", "op"] + prints + [".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"ngspice failed on {name}: {result.stdout[-2000:]}")
    values = [float(value) for value in re.findall(r"^@q\.\S+\[area\]\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)]
    if len(values) != len(instances):
        raise AssertionError(f"{name}: {len(values)} areas read for {len(instances)} HBTs")
    return values


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    place = tmp_path_factory.mktemp("draw")
    (place / "rtl").mkdir()
    return place


def tran_lines(env):
    return trim.tran_deck(env, trim.schedule())


def test_both_decks_draw_the_same_hbt_areas(folder, monkeypatch):
    if shutil.which("iverilog") is None:
        raise AssertionError("iverilog is needed to build the logic for the closed-loop deck")
    image = folder / "silgam_trim"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "silgam_trim.sv")], check=True)
    monkeypatch.setattr(trim, "logic_image", lambda: image)

    first = write_inputs(folder, 11)
    instances = [name for name, _ in trim.hbt_pins(first)]
    closed_loop = area_draws(folder, tran_lines(first), "closed_loop_11", instances)
    sparameters = area_draws(folder, trim.sp_deck(first, 0), "sparameters_11", instances)
    other = area_draws(folder, trim.sp_deck(write_inputs(folder, 12), 0), "sparameters_12", instances)

    assert len(set(closed_loop)) > 1, "the areas were not drawn"
    assert closed_loop == sparameters
    assert other != sparameters
