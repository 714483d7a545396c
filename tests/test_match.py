# Schematic and CDL match tests

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import built_file
from utfold.match import compare
from utfold.netlist import UtfoldError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "match"
NAMES = list(tomllib.loads((CELLS / "library.toml").read_text())["cell"])


def build(out, cells_dir, names=()):
    command = [sys.executable, "-m", "utfold", "build", *names,
               "--cells-dir", str(cells_dir), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out / "cdl"


@pytest.fixture(scope="module")
def library_cdl():
    return {name: built_file("cdl", name, "cdl") for name in NAMES}


@pytest.mark.parametrize("name", NAMES)
def test_built_cell(library_cdl, name):
    assert compare(CELLS / f"{name}.spice", library_cdl[name], name) == []


def test_folded_device(tmp_path):
    cdl = build(tmp_path, CASES, ["inv_wide"]) / "inv_wide.cdl"
    fingers = [line for line in cdl.read_text().splitlines() if "pfet" in line]
    assert len(fingers) == 2
    assert compare(CASES / "inv_wide.spice", cdl, "inv_wide") == []


@pytest.mark.parametrize("case, found", [
    ("inv_wide", None),
    ("wide_inside", None),
    ("narrow_inside", None),
    ("dropped_finger", "3.000 um wide in the schematic and 1.500 um over 1 CDL finger"),
    ("wide_past", "3.000 um wide in the schematic and 3.011 um"),
    ("narrow_past", "3.000 um wide in the schematic and 2.989 um"),
    ("swapped_gate", "gate Y"),
    ("added_device", "in the CDL but not in the schematic"),
    ("port_order", "ports A VGND VNB VPB VPWR Y in the schematic and Y VGND VNB VPB VPWR A"),
])
def test_difference(case, found):
    differences = compare(CASES / "inv_wide.spice", CASES / f"{case}.cdl", "inv_wide")
    if found is None:
        assert differences == []
    else:
        assert any(found in difference for difference in differences), differences


@pytest.mark.parametrize("schematic, cdl, named", [
    ("inv_wide.spice", "absent.cdl", "absent.cdl"),
    ("inv_wide.spice", "no_subckt.cdl", "no_subckt.cdl"),
    ("inv_wide.spice", "garbled.cdl", "garbled.cdl"),
    ("inv_wide.spice", "no_ends.cdl", "no_ends.cdl"),
    ("absent.spice", "inv_wide.cdl", "absent.spice"),
])
def test_unreadable(schematic, cdl, named):
    with pytest.raises(UtfoldError, match=named):
        compare(CASES / schematic, CASES / cdl, "inv_wide")
