# Margin bench reader

import io
import math

import pytest

from utfold import margins
from utfold.margins import MarginError

CELLS = ("uf_tspc_dffr_1", "uf_tspc_sdffr_1")


def write_log(tmp_path, lines, name="run.log"):
    path = tmp_path / name
    path.write_text("\n".join(["Circuit: test", "search gmin 1E-15 round 0", *lines, ""]))
    return path


def leakage_lines(cell, cases, hold=None):
    """Raw lines of one cell: cases maps case to (g15, g14) leakage in pA."""
    lines = []
    for case, (low, high) in cases.items():
        lines.append(f"raw__{cell}__{case}__leak_pa__g15 = {low}")
        lines.append(f"raw__{cell}__{case}__leak_pa__g14 = {high}")
    for case, (low, high) in (hold or {"clk_high_d1": (100.0, 99.0)}).items():
        lines.append(f"raw__{cell}__{case}__hold_us__g15 = {low}")
        lines.append(f"raw__{cell}__{case}__hold_us__g14 = {high}")
    return lines


def both_cells(cases, hold=None):
    return leakage_lines(CELLS[0], cases, hold) + leakage_lines(CELLS[1], {"y_high": (1.0, 1.0)})


def read(tmp_path, lines, quantities=("leak_pa", "hold_us")):
    return margins.read_raw(write_log(tmp_path, lines), CELLS, quantities)


def printed(results):
    out = io.StringIO()
    sound = margins.report(results, out)
    values = {}
    for line in out.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return sound, values


# worst case, both orders

@pytest.mark.parametrize("first, second", [(40.0, 35.0), (35.0, 40.0)])
def test_largest_leakage_either_order(tmp_path, first, second):
    raw = read(tmp_path, both_cells({"y_high": (first, first), "qn_high": (second, second)}))
    value, case, shift = margins.figures(raw)[(CELLS[0], "leak_pa")]
    print(f"leakage {first} and {second} pA gives {value} pA from {case}")
    assert value == 40.0
    assert case == ("y_high" if first > second else "qn_high")
    assert shift == 0


@pytest.mark.parametrize("first, second", [(7.5, 9.0), (9.0, 7.5)])
def test_shortest_hold_time_either_order(tmp_path, first, second):
    hold = {"clk_high_d1": (first, first), "clk_low_d0": (second, second)}
    raw = read(tmp_path, both_cells({"y_high": (1.0, 1.0)}, hold))
    value, case, _ = margins.figures(raw)[(CELLS[0], "hold_us")]
    assert value == 7.5
    assert case == ("clk_high_d1" if first < second else "clk_low_d0")


@pytest.mark.parametrize("first, second", [(62.0, 48.0), (48.0, 62.0)])
def test_highest_fmin_and_droop_either_order(tmp_path, first, second):
    lines = []
    for cell in CELLS:
        lines += [f"raw__{cell}__run__fmin_khz__g15 = {first}", f"raw__{cell}__run__fmin_khz__g14 = {first}",
                  f"raw__{cell}__scan__fmin_khz__g15 = {second}", f"raw__{cell}__scan__fmin_khz__g14 = {second}",
                  f"raw__{cell}__x_high__droop_pct__g15 = {second / 4}",
                  f"raw__{cell}__x_high__droop_pct__g14 = {second / 4}",
                  f"raw__{cell}__qn_capture0__droop_pct__g15 = {first / 4}",
                  f"raw__{cell}__qn_capture0__droop_pct__g14 = {first / 4}"]
    results = margins.figures(read(tmp_path, lines, ("fmin_khz", "droop_pct")))
    assert results[(CELLS[1], "fmin_khz")][0] == 62.0
    assert results[(CELLS[1], "droop_pct")][0] == 15.5


# the gmin limit

@pytest.mark.parametrize("high_gmin, sound", [(110.0, True), (110.01, False), (90.0, True), (89.99, False)])
def test_gmin_shift_at_and_just_past_ten_percent(tmp_path, high_gmin, sound):
    raw = read(tmp_path, both_cells({"y_high": (100.0, high_gmin)}))
    ok, values = printed(margins.figures(raw))
    shift = values[f"{CELLS[0]}_leak_pa_gmin_shift_pct"]
    print(f"1e-14 figure {high_gmin} against 100: shift {shift:.4f}%, sound {ok}")
    assert ok == sound
    assert (f"{CELLS[0]}_leak_pa" in values) == sound
    assert f"{CELLS[1]}_leak_pa" in values


def test_gmin_shift_follows_the_worst_case(tmp_path):
    # the worst case at 1e-14 is another case; the figure is still the worst at each gmin
    raw = read(tmp_path, both_cells({"y_high": (50.0, 50.0), "qn_high": (40.0, 56.0)}))
    value, case, shift = margins.figures(raw)[(CELLS[0], "leak_pa")]
    assert (value, case) == (50.0, "y_high")
    assert math.isclose(shift, 12.0)


def test_zero_figure_that_moves_fails(tmp_path):
    raw = read(tmp_path, both_cells({"y_high": (0.0, 0.5)}))
    assert printed(margins.figures(raw))[0] is False


# missing and garbled results

def test_missing_log_fails(tmp_path):
    with pytest.raises(MarginError, match="no ngspice output"):
        margins.read_raw(tmp_path / "run.log", CELLS, ("leak_pa",))


@pytest.mark.parametrize("drop, message", [
    ("raw__uf_tspc_dffr_1__y_high__leak_pa__g14", "has no g14"),
    ("raw__uf_tspc_sdffr_1__", "no leak_pa for uf_tspc_sdffr_1"),
    ("__hold_us__", "no hold_us for uf_tspc_dffr_1"),
])
def test_missing_result_fails(tmp_path, drop, message):
    lines = [line for line in both_cells({"y_high": (3.0, 3.0)}) if drop not in line]
    with pytest.raises(MarginError, match=message):
        read(tmp_path, lines)


@pytest.mark.parametrize("line, message", [
    ("raw__uf_tspc_dffr_1__y_high__leak_pa__g15 = abc", "not a number"),
    ("raw__uf_tspc_dffr_1__y_high__leak_pa__g15 = nan", "is nan"),
    ("raw__uf_tspc_dffr_1__y_high__leak_pa__g15 = -2", "out of range"),
    ("raw__uf_tspc_dffr_1__y_high__leak_pa__g15", "can't read"),
    ("raw__uf_tspc_dffr_1__y__high__leak_pa__g15 = 2", "can't read"),
    ("raw__uf_tspc_dffr_1__y_high__leak_pa__g13 = 2", "not a gmin tag"),
    ("raw__uf_tspc_dffr_1__y_high__leak_ua__g15 = 2", "not a quantity"),
    ("raw__uf_inv_1__y_high__leak_pa__g15 = 2", "not a cell"),
    ("raw__uf_tspc_dffr_1__y_high__leak_pa__g15 = 3.0", "appears twice"),
    ("Error: measure  level_low  find(AT) : out of interval", "ngspice reports"),
    ("raw__uf_tspc_dffr_1__run__top_failed__g15 = 1", "highest frequency"),
])
def test_garbled_result_fails(tmp_path, line, message):
    lines = both_cells({"y_high": (3.0, 3.0)}) + [line]
    with pytest.raises(MarginError, match=message):
        read(tmp_path, lines)


def test_droop_below_zero_is_read(tmp_path):
    lines = []
    for cell in CELLS:
        lines += [f"raw__{cell}__qn_low__droop_pct__g15 = -1.6e-06", f"raw__{cell}__qn_low__droop_pct__g14 = -1.5e-06",
                  f"raw__{cell}__x_high__droop_pct__g15 = 4.5", f"raw__{cell}__x_high__droop_pct__g14 = 4.5"]
    results = margins.figures(read(tmp_path, lines, ("droop_pct",)))
    assert results[(CELLS[0], "droop_pct")][:2] == (4.5, "x_high")


def test_zero_hold_time_fails(tmp_path):
    lines = both_cells({"y_high": (3.0, 3.0)}, {"clk_low_d0": (0.0, 0.0)})
    with pytest.raises(MarginError, match="out of range"):
        read(tmp_path, lines)


# the worse leaky corner

@pytest.mark.parametrize("sf, fs", [(7.0, 15.9), (15.9, 7.0)])
def test_worse_corner_either_order(sf, fs):
    per_corner = {
        "sf": {(CELLS[0], "hold_us"): (sf, "clk_high_d1", 0.5), (CELLS[0], "fmin_khz"): (60.0, "run", 0.0)},
        "fs": {(CELLS[0], "hold_us"): (fs, "clk_high_d1", 2.0), (CELLS[0], "fmin_khz"): (40.0, "run", 0.0)},
    }
    combined = margins.worse_corner(per_corner)
    assert combined[(CELLS[0], "hold_us")] == (7.0, "sf" if sf < fs else "fs", 2.0)
    assert combined[(CELLS[0], "fmin_khz")] == (60.0, "sf", 0.0)


def test_leaky_shift_past_limit_at_one_corner_fails():
    per_corner = {
        "sf": {(CELLS[0], "droop_pct"): (12.0, "x_high", 10.01)},
        "fs": {(CELLS[0], "droop_pct"): (14.0, "x_high", 1.0)},
    }
    out = io.StringIO()
    assert margins.report_leaky(per_corner, out) is False
    assert f"{CELLS[0]}_droop_pct = " not in out.getvalue()
    assert f"{CELLS[0]}_droop_pct_fs = 14" in out.getvalue()
    assert f"{CELLS[0]}_droop_pct_gmin_shift_pct = 10.01" in out.getvalue()


def test_leaky_corners_with_other_figures_fail():
    per_corner = {"sf": {(CELLS[0], "droop_pct"): (12.0, "x_high", 0.0)}, "fs": {}}
    with pytest.raises(MarginError, match="other figures"):
        margins.worse_corner(per_corner)


def test_post_prints_the_shift_past_the_limit_and_leaves_the_figure_out(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, both_cells({"y_high": (100.0, 111.0)}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margins.main(["post", "leakage"]) == 0
    out = capsys.readouterr().out
    assert f"{CELLS[0]}_leak_pa_gmin_shift_pct = 11" in out
    assert f"{CELLS[0]}_leak_pa = " not in out
    assert f"{CELLS[1]}_leak_pa = 1" in out


def test_post_of_garbled_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, both_cells({"y_high": (3.0, 3.0)}) + ["raw__uf_tspc_dffr_1__y_high__leak_pa__g15 = x"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margins.main(["post", "leakage"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert margins.main(["post", "leakage"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_missing_bench_fails(tmp_path):
    with pytest.raises(MarginError, match="no such bench"):
        margins.compose_deck(tmp_path / "none.sp", "* header\n", tmp_path / "cells.spice")
