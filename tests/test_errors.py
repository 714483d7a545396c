# Build error tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "errors"


def run_build(cells, out):
    out.mkdir()
    command = [sys.executable, "-m", "utfold", "build", *cells,
               "--cells-dir", str(CASES), "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def assert_failed(result, out, cause):
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("utfold: error:")
    assert cause in lines[0]
    assert list(out.rglob("*")) == []


@pytest.mark.parametrize("cell, cause", [
    ("three_nodes", "XMN3"),
    ("no_ends", "no_ends has no .ends"),
    ("nokit_model", "nokit_nfet"),
    ("missing_port", "port B"),
    ("uf_absent_1", "uf_absent_1"),
    ("undriven_gate", "net XX drives the gate of XMN2 but nothing drives it"),
    ("pband_vgnd", "net VGND can't be routed from the P band"),
    ("w41", "w41: 41 transistors, more than 40"),
])
def test_bad_cell(tmp_path, cell, cause):
    out = tmp_path / "out"
    assert_failed(run_build([cell], out), out, cause)


def test_good_and_bad_cell(tmp_path):
    out = tmp_path / "out"
    assert_failed(run_build(["good_inv", "nokit_model"], out), out, "nokit_nfet")


def test_good_cell_alone(tmp_path):
    out = tmp_path / "out"
    result = run_build(["good_inv"], out)
    assert result.returncode == 0, result.stderr
    assert (out / "gds" / "good_inv.gds").is_file()
