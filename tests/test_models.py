# Thick-oxide model cut

import re
import subprocess
import time
from array import array
from pathlib import Path

import pytest

from utfold import margins, models
from utfold.margins import MarginError
from utfold.models import ModelError, cut, cut_text, include

ROOT = Path(__file__).resolve().parents[1]
INVERTER = ROOT / "build" / "extracted" / "uf_inv_1.spice"
CORNERS = [("tt", 3.3, 25), ("ss", 3.0, 100), ("sf", 3.6, 100), ("fs", 3.6, 100)]
LIMIT = 1e-9


def transient(models_line, process, vdd, temp):
    """One rise and one fall of the extracted uf_inv_1 into 20 fF, on forced 5 ps points."""
    return "\n".join([
        f"uf_inv_1 transient at {process}",
        models_line,
        f'.include "{INVERTER}"',
        f".temp {temp}",
        f"vpwr vpwr 0 {vdd}",
        f"vin a 0 pulse(0 {vdd} 100p 50p 50p 1n 2.4n)",
        "xdut a 0 0 vpwr vpwr y uf_inv_1",
        "cload y 0 20f",
        ".option interp",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "tran 5p 2.4n",
        "write inverter.raw v(y)",
        ".endc",
        ".end",
        ""])


def run(text, folder):
    """Run a deck in its own folder; the seconds it took and ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    assert result.returncode == 0, f"{folder}: ngspice ended with {result.returncode}\n{result.stdout}{result.stderr}"
    return seconds, result.stdout + result.stderr


def read_raw(path):
    """The last vector of a binary raw file with real data, as exactly the doubles written."""
    assert path.is_file(), f"no raw file {path}"
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    assert marker, f"{path}: no binary data"
    fields = dict(line.split(":", 1) for line in head.decode().splitlines() if ":" in line)
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    values = array("d")
    values.frombytes(body[:8 * count * points])
    assert len(values) == count * points, f"{path}: {len(values)} values for {points} points"
    return values[count - 1::count]


def difference(whole, part):
    """Largest difference of two waveforms on the same points, relative to the first's largest value."""
    assert len(whole) == len(part) > 1, f"{len(whole)} and {len(part)} points"
    scale = max(map(abs, whole))
    assert scale > 0, "the first waveform is zero"
    return max(abs(first - second) for first, second in zip(whole, part)) / scale


def test_cut_matches_whole_library(tmp_path):
    assert INVERTER.is_file(), f"no extracted netlist {INVERTER}; run make extract"
    library = models.library_path()
    for process, vdd, temp in CORNERS:
        # run once with the whole library and once with the cut
        whole_time, _ = run(transient(f'.lib "{library}" {process}', process, vdd, temp),
                            tmp_path / process / "whole")
        cut_time, _ = run(transient(include(process), process, vdd, temp), tmp_path / process / "cut")
        whole = read_raw(tmp_path / process / "whole" / "inverter.raw")
        part = read_raw(tmp_path / process / "cut" / "inverter.raw")
        assert len(whole) > 200, f"{process}: {len(whole)} points"

        # compare each point against the full swing
        assert max(whole) > 0.9 * vdd and min(whole) < 0.1 * vdd, f"{process}: output does not swing"
        largest = difference(whole, part)
        differing = sum(first != second for first, second in zip(whole, part))
        print(f"{process}, {vdd} V, {temp} C: whole library {whole_time:.2f} s, cut {cut_time:.2f} s, "
              f"{differing} of {len(whole)} points differ, largest relative difference {largest:.3g}")
        assert largest < LIMIT, f"{process}: v(y) differs by {largest:.3g} of its swing"


@pytest.mark.parametrize("share, below", [(0.99, True), (1.01, False)])
def test_difference_either_side_of_the_limit(share, below):
    whole, part = [3.3, 0.0, 1.0], [3.3, 3.3 * LIMIT * share, 1.0]
    assert (difference(whole, part) < LIMIT) is below
    assert (difference(part, whole) < LIMIT) is below


def test_difference_of_unequal_lengths_fails():
    with pytest.raises(AssertionError, match="3 and 2 points"):
        difference([3.3, 0.0, 1.0], [3.3, 0.0])


def test_raw_without_data_fails(tmp_path):
    path = tmp_path / "inverter.raw"
    path.write_bytes(b"Title: garbled\nNo. Variables: 2\nNo. Points: 3\n")
    with pytest.raises(AssertionError, match="no binary data"):
        read_raw(path)


# failures of the cut

def kit_tree(tmp_path, library=None, leave_out=()):
    """A PDK root holding the combined library and the files the cut reads, less some."""
    real = models.library_path()
    folder = tmp_path / "pdk" / Path(models.LIBRARY).parent
    (folder / "continuous").mkdir(parents=True)
    if library is None:
        (folder / real.name).symlink_to(real)
    else:
        (folder / real.name).write_text(library)
    for path in (real.parent / "continuous").glob("*.spice"):
        if path.name not in leave_out:
            (folder / "continuous" / path.name).symlink_to(path)
    return tmp_path / "pdk"


@pytest.mark.parametrize("missing", ["parameters_fet_tt.spice", "models_global.spice", "models_fet.spice"])
def test_missing_model_file_fails(tmp_path, missing):
    pdk_root = kit_tree(tmp_path, leave_out=(missing,))
    with pytest.raises(ModelError, match=f"no model file {re.escape(str(pdk_root))}/.*/continuous/{missing}"):
        cut_text("tt", pdk_root)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ModelError, match=f"no model library {re.escape(str(tmp_path))}/sky130A/"):
        cut_text("tt", tmp_path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        cut_text("tt")


def test_unknown_corner_fails():
    with pytest.raises(ModelError, match="no corner nokit"):
        cut_text("nokit")


def test_device_outside_the_cut_fails():
    with pytest.raises(ModelError, match="no subcircuit sky130_fd_pr__nfet_nokit"):
        cut_text("tt", devices=("sky130_fd_pr__nfet_nokit",))


def test_deck_with_device_outside_the_cut_fails(tmp_path):
    deck = "\n".join(["nfet_01v8 is not in the cut", include("tt"), "vd d 0 1.8",
                      "x1 d d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                      ".control", "set num_threads=1", "op", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert "unknown subckt" in output and "sky130_fd_pr__nfet_01v8" in output, output


@pytest.mark.parametrize("line, message", [
    (".inclde continuous/models_fet.spice", "can't read '.inclde continuous/models_fet.spice' in corner tt"),
    (".include", "can't read '.include' in corner tt"),
    (".lib continuous/models_fet.spice tt", "can't read '.lib continuous/models_fet.spice tt'"),
])
def test_garbled_section_line_fails(tmp_path, line, message):
    library = f".lib tt\n.param corner_factor=1\n{line}\n.include continuous/models_fet.spice\n.endl tt\n"
    pdk_root = kit_tree(tmp_path, library)
    with pytest.raises(ModelError, match=message):
        cut_text("tt", pdk_root)


def test_unterminated_section_fails(tmp_path):
    pdk_root = kit_tree(tmp_path, ".lib tt\n.include continuous/models_fet.spice\n.endl ss\n")
    with pytest.raises(ModelError, match="no corner tt"):
        cut_text("tt", pdk_root)


def test_section_without_devices_fails(tmp_path):
    pdk_root = kit_tree(tmp_path, ".lib tt\n.include continuous/models_global.spice\n.endl tt\n")
    with pytest.raises(ModelError, match="corner tt includes no continuous/models_fet.spice"):
        cut_text("tt", pdk_root)


def test_stale_cut_is_rewritten(tmp_path):
    path = cut("tt", tmp_path)
    path.write_text("* stale\n")
    assert cut("tt", tmp_path) == path
    assert path.read_text() == cut_text("tt")


# callers

def test_cli_prints_the_path():
    result = subprocess.run(["python3", "-m", "utfold.models", "tt"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(ROOT / "build" / "models" / "g5v0d10v5_tt.spice")


def test_cli_unknown_corner_exits_non_zero():
    result = subprocess.run(["python3", "-m", "utfold.models", "nokit"], cwd=ROOT, capture_output=True,
                            text=True)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "utfold: error:" in result.stderr and "no corner nokit" in result.stderr
    assert result.stdout == ""


def test_margin_header_includes_the_cut():
    header = margins.corner_header("sf", 3.6, 100)
    print(header)
    assert header == f"{include('sf')}\n.temp 100\n.param vdd=3.6\n"
    assert ".lib" not in header


def test_margin_header_of_unknown_corner_fails():
    with pytest.raises(MarginError, match="no corner nokit"):
        margins.corner_header("nokit", 3.6, 100)


def test_margins_import_with_the_standard_library_alone():
    # compare with the modules loaded before, because site hooks load some at start-up
    check = ("import sys; before = set(sys.modules); import utfold.margins; "
             "print(' '.join(sorted({name.split('.')[0] for name in set(sys.modules) - before} "
             "- set(sys.stdlib_module_names) - {'utfold'})))")
    result = subprocess.run(["python3", "-c", check], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "", f"utfold.margins imports {result.stdout.strip()}"
