# Schematics from xschem and in the kit's format

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from utfold.match import compare

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "xschem"
RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"


def netlist(tmp_path):
    """Netlist inverter.sch with xschem in batch mode, top level as a subcircuit."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert RCFILE.is_file(), f"no xschemrc at {RCFILE}"

    # xschem can exit without a netlist where HOME has no .xschem folder
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    out = tmp_path / "xschem"
    out.mkdir()
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
               "--tcl", "set top_is_subckt 1", "-o", str(out), str(CASES / "inverter.sch")]
    result = subprocess.run(command, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(home)}, timeout=120)
    assert result.returncode == 0, result.stderr
    path = out / "inverter.spice"
    assert path.is_file(), f"xschem wrote no netlist: {result.stdout} {result.stderr}"
    return path


def build(tmp_path, schematic, label):
    cells = tmp_path / f"{label}_cells"
    cells.mkdir()
    shutil.copy(CASES / "library.toml", cells / "library.toml")
    shutil.copy(schematic, cells / "inverter.spice")
    out = tmp_path / f"{label}_out"
    command = [sys.executable, "-m", "utfold", "build", "inverter",
               "--cells-dir", str(cells), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return cells / "inverter.spice", out / "cdl" / "inverter.cdl"


def test_xschem_inverter_matches(tmp_path):
    schematic, cdl = build(tmp_path, netlist(tmp_path), "xschem")
    text = schematic.read_text()
    print(text)
    assert "\n+ " in text and "ad='" in text, "the netlist lacks the xschem forms under test"
    assert compare(schematic, cdl, "inverter") == []


def test_kit_format_gives_same_cdl(tmp_path):
    _, from_xschem = build(tmp_path, netlist(tmp_path), "xschem")
    schematic, from_kit = build(tmp_path, CASES / "inverter_kit.spice", "kit")
    assert compare(schematic, from_kit, "inverter") == []
    assert from_kit.read_text() == from_xschem.read_text()
