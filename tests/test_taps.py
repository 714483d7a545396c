# Tap columns of the block platform

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TAP_SCRIPT = ROOT / "block" / "platform" / "utfold" / "tapcell.tcl"
SITE_LEF = ROOT / "lef" / "utfold_hv.lef"
TAP_LEF = ROOT / "lef" / "uf_tap_1.lef"
ROW_HEIGHT = 4070
SITE = 480
PITCH = 27840
REACH = 13440

DRIVER = """\
read_lef {tech_lef}
read_lef {site_lef}
read_lef {tap_lef}
read_verilog {netlist}
link_design top
initialize_floorplan -die_area {{0 0 {width} {height}}} -core_area {{0 0 {width} {height}}} \\
  -site {site}
source {script}
foreach row [[ord::get_db_block] getRows] {{
  set box [$row getBBox]
  puts "row [$row getName] [$box xMin] [$box yMin] [$box xMax] [$row getOrient]"
}}
foreach inst [[ord::get_db_block] getInsts] {{
  set box [$inst getBBox]
  puts "tap [$inst getName] [$box xMin] [$box yMin] [$box xMax] [$inst getOrient]\\
    [$inst getPlacementStatus] [[$inst getMaster] getName]"
}}
"""


def tech_lef():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
        "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def run_taps(tmp_path, width_um, rows, tap="uf_tap_1", site="utfold_hv"):
    assert shutil.which("openroad"), "openroad is not on PATH"
    assert tech_lef().exists(), f"technology LEF {tech_lef()} is missing"
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (A);\n  input A;\nendmodule\n")
    driver = tmp_path / "driver.tcl"
    driver.write_text(DRIVER.format(
        tech_lef=tech_lef(), site_lef=SITE_LEF, tap_lef=TAP_LEF, netlist=netlist,
        width=width_um, height=rows * ROW_HEIGHT / 1000, site=site, script=TAP_SCRIPT))
    env = dict(os.environ, TAP_CELL_NAME=tap, PLACE_SITE="utfold_hv", TAP_PITCH_SITES="58")
    print(f"tapping {rows} rows of {width_um} um with {tap} on {site}")
    return subprocess.run(["openroad", "-no_init", "-exit", str(driver)], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=60)


def placed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    rows, taps = {}, {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["row"]:
            name, x_min, y_min, x_max, orient = fields[1:]
            rows[name] = (int(x_min), int(y_min), int(x_max), orient)
            taps[name] = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["tap"]:
            name, x_min, y_min, x_max, orient, status, master = fields[1:]
            row = next(row for row, box in rows.items() if box[1] == int(y_min))
            assert master == "uf_tap_1"
            assert status == "LOCKED"
            assert orient == rows[row][3], f"{name} is {orient} in a {rows[row][3]} row"
            taps[row].append((int(x_min), int(x_max)))
    return rows, {row: sorted(edges) for row, edges in taps.items()}


def farthest(row, edges):
    """Largest distance from a point of the row, on a half-site grid, to the nearest tap."""
    x_min, _, x_max, _ = row
    worst = 0
    for point in range(x_min, x_max + 1, SITE // 2):
        worst = max(worst, min(max(left - point, point - right, 0) for left, right in edges))
    return worst


@pytest.mark.parametrize("width_um, rows", [
    (100, 3), (60, 10), (141.12, 4), (55.68, 3), (28.8, 3)])
def test_columns_line_up_in_every_row(tmp_path, width_um, rows):
    found, taps = placed(run_taps(tmp_path, width_um, rows))
    assert len(found) == rows
    columns = taps[min(found, key=lambda name: found[name][1])]
    assert columns, "the first row has no tap"
    for name, edges in taps.items():
        print(f"{name}: taps at {[left / 1000 for left, _ in edges]} um")
        assert edges == columns, f"{name} has taps in other columns than the first row"
        assert all(right - left == 960 for left, right in edges)
        assert all(left % SITE == 0 for left, _ in edges)
        assert [b[0] - a[0] for a, b in zip(edges, edges[1:])] == [PITCH] * (len(edges) - 1)
        reach = farthest(found[name], edges)
        print(f"{name}: farthest point {reach / 1000} um from a tap")
        assert reach <= REACH


def test_ten_rows_keep_the_pitch_in_first_and_last_rows(tmp_path):
    found, taps = placed(run_taps(tmp_path, 100, 10))
    assert len(found) == 10
    by_height = sorted(found, key=lambda name: found[name][1])
    first, last = taps[by_height[0]], taps[by_height[-1]]
    assert len(first) == len(last) == 4
    assert first == last == taps[by_height[5]]


def test_narrow_floorplan_gets_a_tap_in_every_row(tmp_path):
    found, taps = placed(run_taps(tmp_path, 10, 3))
    for name, edges in taps.items():
        assert len(edges) == 1, f"{name} has {len(edges)} taps"
        assert farthest(found[name], edges) <= REACH


def test_widths_around_one_pitch(tmp_path):
    found, taps = placed(run_taps(tmp_path, 27.84, 3))
    assert all(len(edges) == 1 for edges in taps.values())
    found, taps = placed(run_taps(tmp_path, 28.8, 3))
    assert all(len(edges) == 2 for edges in taps.values())


def test_width_between_one_and_two_columns_fails(tmp_path):
    result = run_taps(tmp_path, 28.32, 3)
    assert result.returncode != 0
    assert "can't be tapped in columns 27.84 um apart" in result.stdout + result.stderr


def test_missing_tap_cell_fails(tmp_path):
    result = run_taps(tmp_path, 60, 3, tap="uf_tap_9")
    assert result.returncode != 0
    assert "tap cell uf_tap_9 is not in the loaded LEF" in result.stdout + result.stderr


def test_rows_of_another_site_fail(tmp_path):
    result = run_taps(tmp_path, 60, 3, site="unithd")
    assert result.returncode != 0
    assert "no rows of site utfold_hv" in result.stdout + result.stderr
