# Sequential characterisation tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from utfold.characterise import run_jobs, runner, search
from utfold.characterise.library import settled, worst_case
from utfold.characterise.runner import Stimulus
from utfold.characterise.search import Sample, boundary, interpolate, resolved, tail_search
from utfold.characterise.search import RESOLUTION
from utfold.characterise.sequential import (OFFSET_RANGE, PUSH_OUT, constraint_sample, frame, judged,
                                           pushed_out, slowest)
from utfold.characterise.targets import Target, flop_jobs, read_extracted, read_flop
from utfold.liberty import Corner, liberty_function
from utfold.models import cut
from utfold.netlist import UtfoldError, read_cell, read_library

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
TT = Corner("tt", "tt", 3.3, 25.0)
NAME = "uf_tspc_dffr_1"

# one clock slew and one load, as in dffr_setup_second.sp
SLEWS = [100e-12]
LOADS = [15e-15]


def flop_target(netlist):
    """The flop on a netlist of its own, as the characteriser sees it."""
    ports, _ = read_extracted(netlist, NAME)
    entry = read_library(ROOT / "cells" / "library.toml")["cell"][NAME]
    flop = read_flop(NAME, entry, ("CLK", "D", "RESET_B"), ("Q",))
    return Target(NAME, ports, ("CLK", "D", "RESET_B"), ("Q",), (("Q", ("pin", "IQ")),), netlist,
                  "37.1184", (), flop)


def netlist_copy(folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{NAME}.spice"
    shutil.copy(source, path)
    return path


def job(target, kind, edge=""):
    return next(each for each in flop_jobs(target, TT) if each.kind == kind and each.edge == edge)


# library entry

def library(tmp_path, ff, function='{ Q = "IQ" }'):
    shutil.copy(ROOT / "cells" / f"{NAME}.spice", tmp_path)
    (tmp_path / "library.toml").write_text(
        f"[cell.{NAME}]\nkind = \"logic\"\n"
        "pins = { CLK = \"clock\", D = \"input\", RESET_B = \"input\", Q = \"output\" }\n"
        f"function = {function}\nff = {ff}\n")
    return tmp_path


def test_ff_is_read():
    cell = read_cell(NAME, ROOT / "cells")
    assert cell.ff == {"state": "IQ", "next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}


@pytest.mark.parametrize("ff, function, message", [
    ('{ state = "IQ", clocked_on = "CLK" }', '{ Q = "IQ" }', "ff has no next_state"),
    ('{ state = "IQ", next_state = "D", clocked_on = "CLOCK" }', '{ Q = "IQ" }',
     "clocked_on 'CLOCK' names CLOCK, which is no input pin"),
    ('{ state = "IQ", next_state = "D", clocked_on = "CLK", clear = "!RESET" }', '{ Q = "IQ" }',
     "clear '!RESET' names RESET, which is no input pin"),
    ('{ state = "IQ", next_state = "D", clocked_on = "CLK" }', '{ Q = "IQS" }',
     "function of Q names IQS, which is no input pin, and the ff defines only IQ"),
])
def test_bad_ff_fails(tmp_path, ff, function, message):
    with pytest.raises(UtfoldError, match=re.escape(message)):
        read_cell(NAME, library(tmp_path, ff, function))


# search

def linear(point):
    """A smooth margin that crosses zero at point."""
    return lambda at: Sample(at, at >= point, (at - point) * 1e9)


def step(point):
    """A level that flips at point, so there is no margin to interpolate."""
    return lambda at: Sample(at, at >= point, None)


@pytest.mark.parametrize("start", [300e-12, -100e-12])
def test_search_from_either_side(start):
    found, taken = boundary(linear(123.4e-12), start, 100e-12)
    print(f"start {start * 1e12:g} ps: {found * 1e12:.4f} ps after {len(taken)} samples")
    assert found == pytest.approx(123.4e-12, abs=1e-15)
    found, taken = boundary(step(123.4e-12), start, 100e-12)
    print(f"flip, start {start * 1e12:g} ps: {found * 1e12:.4f} ps after {len(taken)} samples")
    assert abs(found - 123.4e-12) <= search.RESOLUTION


@pytest.mark.parametrize("passing, failing, done", [
    (101e-12, 99.01e-12, True),      # 1.99 ps apart near 100 ps, inside the 2 ps floor
    (101e-12, 98.99e-12, False),     # 2.01 ps apart, just past it
    (400e-12, 396.05e-12, True),     # 3.95 ps apart, inside 1% of 400 ps
    (400e-12, 395.95e-12, False),    # 4.05 ps apart, just past 1%
])
def test_search_stop_in_both_orders(passing, failing, done):
    for high, low in ((passing, failing), (failing, passing)):
        pair = (Sample(high, True, 0.1), Sample(low, False, -0.1))
        print(f"pass at {high * 1e12:g} ps, fail at {low * 1e12:g} ps: resolved {done}")
        assert resolved(*pair) == done


def test_search_ends_within_one_percent():
    found, taken = boundary(step(812.3e-12), 300e-12, 100e-12)
    print(f"{found * 1e12:.2f} ps after {len(taken)} samples")
    assert abs(found - 812.3e-12) <= 0.01 * 812.3e-12 / 2 + 1e-15


def hyperbolic(point, reference=3e-10, scale=20e-12):
    """Push-out samples of a delay that grows as 1 / (offset - t0), 10% over the reference at point."""
    origin = point - scale / PUSH_OUT

    def sample(at):
        delay = reference * (1 + scale / (at - origin)) if at > origin else None
        return judged(at, delay, reference, 0.1)
    return sample


@pytest.mark.parametrize("point", [83.7e-12, 346.2e-12])
def test_straightened_search_finds_a_hyperbolic_point_sooner(point):
    counts = []
    for straighten in (None, pushed_out):
        found, taken = boundary(hyperbolic(point), 100e-12, 20e-12, straighten=straighten)
        print(f"straighten {straighten is not None}: {found * 1e12:.3f} ps in {len(taken)} samples")
        assert abs(found - point) <= max(0.01 * point, RESOLUTION)
        counts.append(len(taken))
    assert counts[1] <= counts[0]


@pytest.mark.parametrize("margin, value", [(0.0, 0.0), (0.05, 10.0), (-0.1, -5.0), (0.1, None),
                                           (0.2, None)])
def test_pushed_out_margin(margin, value):
    result = pushed_out(margin)
    assert result == (None if value is None else pytest.approx(value))


def tailed(short_point, tail_point, calls):
    """Short samples that pass above short_point, tails that pass above tail_point."""
    def sample(at, tail):
        calls.append((at, tail))
        return Sample(at, at >= (tail_point if tail else short_point), None, tail)
    return sample


def test_tail_confirms_the_point():
    calls = []
    found, count, went_on = tail_search(tailed(123.4e-12, 50e-12, calls), 300e-12, 100e-12)
    print(f"{found * 1e12:.2f} ps, {count} samples, tail at {calls[-1][0] * 1e12:.2f} ps")
    assert not went_on and abs(found - 123.4e-12) <= search.RESOLUTION
    assert [tail for _, tail in calls].count(True) == 1 and calls[-1][1]


def test_tail_that_fails_moves_the_point():
    calls = []
    found, count, went_on = tail_search(tailed(123.4e-12, 180.6e-12, calls), 300e-12, 100e-12)
    print(f"{found * 1e12:.2f} ps after {count} samples")
    assert went_on and abs(found - 180.6e-12) <= search.RESOLUTION
    first_tail = next(index for index, (_, tail) in enumerate(calls) if tail)
    assert all(tail for _, tail in calls[first_tail:])
    assert count == len(calls)


def test_tailed_search_runs_the_tail_throughout():
    calls = []
    found, count, went_on = tail_search(tailed(123.4e-12, 180.6e-12, calls), 200e-12, 20e-12,
                                        tailed=True)
    print(f"{found * 1e12:.2f} ps after {count} samples, all with the tail")
    assert went_on and abs(found - 180.6e-12) <= search.RESOLUTION
    assert all(tail for _, tail in calls) and count == len(calls)


@pytest.mark.parametrize("first, second", [(Sample(2e-10, True, 0.3), Sample(1e-10, False, -0.1)),
                                           (Sample(1e-10, False, -0.1), Sample(2e-10, True, 0.3))])
def test_interpolation_of_an_unequal_pair(first, second):
    passing, failing = (first, second) if first.passed else (second, first)
    assert interpolate(passing, failing) == pytest.approx(1.25e-10)
    assert interpolate(Sample(2e-10, True, None), failing) == pytest.approx(1.5e-10)


def test_search_count_is_a_limit():
    _, taken = boundary(step(123.4e-12), 300e-12, 100e-12)
    print(f"{len(taken)} samples reach {search.RESOLUTION * 1e12:g} ps")
    boundary(step(123.4e-12), 300e-12, 100e-12, limit=len(taken))
    with pytest.raises(UtfoldError, match=f"after {len(taken) - 1} samples"):
        boundary(step(123.4e-12), 300e-12, 100e-12, limit=len(taken) - 1)
    with pytest.raises(UtfoldError, match="no pass and fail within 2 samples"):
        boundary(step(123.4e-12), 600e-12, 100e-12, limit=2)


def test_search_stops_at_the_end_of_its_range():
    with pytest.raises(UtfoldError, match="passes at -4000.0 ps, the end of the range"):
        boundary(lambda at: Sample(at, True, None), 0.0, 100e-12, -4e-9, 4e-9)


@pytest.mark.parametrize("delays", [(3e-10, 4e-10), (4e-10, 3e-10)])
def test_slowest_side_state_in_both_orders(delays):
    points = [{"state": index, "delay": delay} for index, delay in enumerate(delays)]
    assert slowest(points)["delay"] == 4e-10


# failure criteria

@pytest.mark.parametrize("delay, kept, passed", [
    (3.29e-10, 0.09, True),    # within the push-out, level kept
    (3.31e-10, 0.09, False),   # just past a 10% push-out
    (3.0e-10, -0.8, False),    # in time, but Q lost in the tail
    (None, 0.09, False),       # Q never arrived
])
def test_judged(delay, kept, passed):
    sample = judged(0.0, delay, 3e-10, kept)
    print(f"delay {delay}, kept {kept}: {sample}")
    assert sample.passed == passed
    if not passed and delay is not None and kept < 0:
        assert sample.margin is None


class Canned:
    """A session that answers every sample with the same values."""

    def __init__(self, values):
        self.values = values
        self.commands = []
        self.path = Path("canned.log")

    def sample(self, commands, keys, optional=()):
        self.commands.append(commands)
        return {key: self.values[key] for key in keys}


def test_level_lost_in_the_tail_fails_the_sample():
    target = flop_target(ROOT / "cells" / f"{NAME}.spice")
    hold = job(target, "hold", "fall")
    flop_frame = frame(SLEWS, LOADS, OFFSET_RANGE)

    # Q arrives exactly on the reference delay, then falls back before the end of the phase
    session = Canned({"arrive": flop_frame.capture + 3e-10, "last": 0.0})
    delay, kept = constraint_sample(hold, flop_frame, 1.7e-10, 0.0, session)
    sample = judged(0.0, delay, 3e-10, kept)
    print(f"delay {delay * 1e12:.1f} ps, kept margin {kept:.2f}: {sample}")
    assert delay == pytest.approx(3e-10) and not sample.passed
    tran = next(line for line in session.commands[0] if line.startswith("tran "))
    assert tran.split()[-1] == "1e-08"


def test_samples_clock_in_a_level_first():
    target = flop_target(ROOT / "cells" / f"{NAME}.spice")
    flop_frame = frame(SLEWS, LOADS, OFFSET_RANGE)
    session = Canned({"arrive": flop_frame.capture + 3e-10, "last": 3.3})
    constraint_sample(job(target, "setup", "rise"), flop_frame, 1.7e-10, 1e-10, session)
    clock = next(line for line in session.commands[0] if line.startswith("alter @vin_clk"))
    levels = [float(word) for word in clock.split("[")[2].split()[1::2] if word != "]"]
    print(clock)
    assert levels == [0, 0, 3.3, 3.3, 0, 0, 3.3]


def test_grid_steps_around_edges():
    lines = runner.grid_source([(1e-9, 1.1e-9), (1.05e-9, 1.2e-9), (5e-9, 5.04e-9)])
    times = [float(pair.split()[0]) for line in lines[1:-2]
             for pair in re.findall(r"(\S+ \S+m)", line.lstrip("+ "))]
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    print(f"{len(times)} grid corners")
    assert max(gap for gap in gaps if gap < 1e-9) <= runner.GRID_STEP * 1.0001
    assert times[1] == pytest.approx(1e-9) and times[-1] == pytest.approx(5.04e-9)


def test_grid_follows_the_sample_edges():
    commands = runner.grid_commands([(1e-9, 1.1e-9), (1.05e-9, 1.2e-9)])
    print("\n".join(commands))
    first = commands[0].split("[")[2].split()
    assert first[2:8] == ["1e-09", "2e-11", "2e-11", "2e-11", "8e-11", "3"]
    assert commands[1].split("[")[2].split()[2] == "1"


def test_grid_refuses_too_many_windows():
    with pytest.raises(UtfoldError, match="3 separate edge windows"):
        runner.grid_commands([(1e-9, 1.1e-9), (2e-9, 2.1e-9), (3e-9, 3.1e-9)])


def test_stimulus_refuses_overlapping_edges():
    stimulus = Stimulus(3.3, {"CLK": 0})
    stimulus.edge("CLK", 1, 1e-9, 1e-10)
    with pytest.raises(UtfoldError, match="overlaps the edge before it"):
        stimulus.edge("CLK", 0, 1.05e-9, 1e-10)


# a stand-in ngspice in pipe mode

FAKE = """#!{python}
import os, sys
mode = os.environ["FAKE_MODE"]
print("utfold ready", flush=True)
for line in sys.stdin:
    if line.startswith("quit"):
        break
    if not line.startswith("echo"):
        continue
    words = line.split('"')[1].split()
    label, keys = words[1], [word.split("=")[0] for word in words[2:]]
    if mode == "quit":
        sys.exit(0)
    if mode == "garbled":
        print("utfold " + label + " " + " ".join(key + "=1.0.0" for key in keys), flush=True)
    elif mode == "error":
        print("Error: no such vector q", flush=True)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


@pytest.mark.parametrize("mode, message", [
    ("quit", "ngspice output ends before sample1"),
    ("garbled", "is '1.0.0', not a number"),
    ("error", "ngspice reports 'Error: no such vector q'"),
])
def test_bad_output_of_a_sequential_run(fake_ngspice, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_MODE", mode)
    target = flop_target(netlist_copy(fake_ngspice / "cell", ROOT / "cells" / f"{NAME}.spice"))
    with pytest.raises(UtfoldError) as error:
        run_jobs([job(target, "setup", "fall")], SLEWS, LOADS, fake_ngspice / "run", 1, {"tt": "models"})
    print(f"{mode}: {error.value}")
    assert re.search(r"run/worker0/tt_setup_uf_tspc_dffr_1_D_Q_fall\.log", str(error.value))
    assert message in str(error.value)


# ngspice runs on the schematic

@pytest.fixture(scope="module")
def second(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    print("running tests/cases/characterise/dffr_setup_second.sp")
    shutil.copy(CASES / "dffr_setup_second.sp", folder)
    shutil.copy(cut("tt"), folder)
    netlist_copy(folder, ROOT / "cells" / f"{NAME}.spice")
    result = subprocess.run(["ngspice", "-b", "dffr_setup_second.sp"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    points = [(int(setup), int(passed)) for setup, passed in
              re.findall(r"^point setup_ps = (\d+) pass = (\d)$", result.stdout, re.M)]
    assert len(points) == 13, result.stdout
    print(points)
    return points


def bracket(points):
    """The last passing and the first failing setup of a sweep from long to short."""
    failing = next(index for index, (_, passed) in enumerate(points) if not passed)
    assert failing > 0 and not any(passed for _, passed in points[failing:])
    return points[failing - 1][0] * 1e-12, points[failing][0] * 1e-12


def agrees(value, points):
    passing, failing = bracket(points)
    print(f"setup {value * 1e12:.1f} ps against a sweep that passes at {passing * 1e12:g} ps "
          f"and fails at {failing * 1e12:g} ps")
    assert failing - 3e-12 <= value <= passing + 3e-12


@pytest.fixture(scope="module")
def setups(tmp_path_factory):
    folder = tmp_path_factory.mktemp("setups")
    target = flop_target(netlist_copy(folder / "cell", ROOT / "cells" / f"{NAME}.spice"))
    setup, hold = job(target, "setup", "fall"), job(target, "hold", "rise")
    print("characterising setup and hold of D on 1 worker, then in the other order on 2 workers")
    first = run_jobs([setup, hold], SLEWS, LOADS, folder / "one", 1)
    second = run_jobs([hold, setup], SLEWS, LOADS, folder / "two", 2)
    return first, second[::-1]


def test_runs_on_either_pool_are_identical(setups):
    print(setups)
    assert setups[0] == setups[1]


def test_setup_against_second_simulation(setups, second):
    agrees(setups[0][0]["values"][0], second)


def test_swapped_clock_edge_is_caught(tmp_path, second, monkeypatch):
    edge = Stimulus.edge

    # every clock edge goes the other way, so the capture is a falling edge
    def swapped(self, pin, level, at, ramp):
        if pin == "CLK":
            self.points[pin][0] = (0.0, 1)
            level = 1 - level
        return edge(self, pin, level, at, ramp)

    monkeypatch.setattr(Stimulus, "edge", swapped)
    target = flop_target(netlist_copy(tmp_path / "cell", ROOT / "cells" / f"{NAME}.spice"))
    with pytest.raises((UtfoldError, AssertionError)) as error:
        result = run_jobs([job(target, "setup", "fall")], SLEWS, LOADS, tmp_path / "run", 1)
        agrees(result[0]["values"][0], second)
    print(f"swapped edge: {error.value}")


def test_removal_of_a_reset_that_never_releases(tmp_path):
    target = flop_target(netlist_copy(tmp_path / "cell", CASES / f"{NAME}_held.spice"))
    with pytest.raises(UtfoldError) as error:
        run_jobs([job(target, "removal", "rise")], SLEWS, LOADS, tmp_path / "run", 1)
    print(error.value)
    assert "removal" in str(error.value)
    assert "passes at -4000.0 ps, the end of the range" in str(error.value)


@pytest.mark.parametrize("early, late", [(1.1e-10, 1e-10), (1e-10, 1.1e-10)])
def test_leakage_drift_just_inside(early, late):
    settled("tt", {"CLK": 0}, late, early)


@pytest.mark.parametrize("early, late", [(1.12e-10, 1e-10), (1e-10, 0.89e-10)])
def test_leakage_drift_just_past(early, late):
    with pytest.raises(UtfoldError, match="when !CLK is .* not settled"):
        settled("tt", {"CLK": 0}, late, early)


def test_stimulus_point_limit():
    stimulus = Stimulus(3.3, {"CLK": 0})
    for index in range(49):
        stimulus.edge("CLK", (index + 1) % 2, (index + 1) * 1e-9, 1e-10)
    assert len(stimulus.points["CLK"]) == runner.MOST_POINTS - 1
    with pytest.raises(UtfoldError, match="more than 100 points"):
        stimulus.edge("CLK", 0, 51e-9, 1e-10)


# flops with several data pins

SCAN = "uf_tspc_sdffr_1"
SCAN_INPUTS = ("CLK", "D", "RESET_B", "SE", "SI")
SCAN_STATE = "(SE & SI) | (!SE & D)"


def scan_entry(next_state=SCAN_STATE):
    entry = read_library(ROOT / "cells" / "library.toml")["cell"][SCAN]
    return {**entry, "ff": {**entry["ff"], "next_state": next_state}}


def scan_flop(next_state=SCAN_STATE):
    return read_flop(SCAN, scan_entry(next_state), SCAN_INPUTS, ("Q",))


def scan_target(netlist, next_state=SCAN_STATE):
    ports, _ = read_extracted(netlist, SCAN)
    return Target(SCAN, ports, SCAN_INPUTS, ("Q",), (("Q", ("pin", "IQ")),), netlist, "72.2832", (),
                  scan_flop(next_state))


def test_library_entry_is_the_mux():
    assert scan_entry()["ff"]["next_state"] == SCAN_STATE


def test_side_states_of_the_scan_flop():
    flop = scan_flop()
    for pin in flop.data:
        print(f"{pin}: cases {flop.cases(pin)}, when {flop.when(pin)}")
    assert flop.data == ("D", "SE", "SI") and flop.main == "D"
    assert flop.cases("D") == [{"SE": 0, "SI": 0}] and flop.when("D") == "!SE"
    assert flop.cases("SI") == [{"D": 0, "SE": 1}] and flop.when("SI") == "SE"

    # the select pin is taken with D and SI at opposite levels, both ways
    assert flop.cases("SE") == [{"D": 0, "SI": 1}, {"D": 1, "SI": 0}] and flop.when("SE") is None
    assert flop.storing(1) == {"SE": 0, "SI": 0, "D": 1}


def test_swapped_select_gives_other_side_states():
    flop = scan_flop("(!SE & SI) | (SE & D)")
    print(f"swapped: D {flop.cases('D')}, SI {flop.cases('SI')}")
    assert flop.cases("D") == [{"SE": 1, "SI": 0}] and flop.when("D") == "SE"
    assert flop.cases("SI") == [{"D": 0, "SE": 0}] and flop.when("SI") == "!SE"


def test_inverting_data_pin():
    flop = scan_flop("(SE & !SI) | (!SE & D)")
    assert flop.level("SI", flop.cases("SI")[0], 1) == 0
    assert flop.cases("SE") == [{"D": 0, "SI": 0}, {"D": 1, "SI": 1}]


def test_when_that_is_no_single_term():
    flop = scan_flop("D & (SE | SI)")
    print(f"D moves the state when {flop.cases('D')}")
    assert flop.when("D") is None
    assert flop.when("SE") == "D&!SI" and flop.when("SI") == "D&!SE"


def test_scan_jobs():
    target = scan_target(ROOT / "cells" / f"{SCAN}.spice")
    names = [job.name for job in flop_jobs(target, TT) if job.kind == "setup"]
    print("\n".join(names))
    assert names == ["tt_setup_uf_tspc_sdffr_1_D_Q_SE0_SI0_rise",
                     "tt_setup_uf_tspc_sdffr_1_D_Q_SE0_SI0_fall",
                     "tt_setup_uf_tspc_sdffr_1_SE_Q_D0_SI1_rise",
                     "tt_setup_uf_tspc_sdffr_1_SE_Q_D1_SI0_rise",
                     "tt_setup_uf_tspc_sdffr_1_SE_Q_D0_SI1_fall",
                     "tt_setup_uf_tspc_sdffr_1_SE_Q_D1_SI0_fall",
                     "tt_setup_uf_tspc_sdffr_1_SI_Q_D0_SE1_rise",
                     "tt_setup_uf_tspc_sdffr_1_SI_Q_D0_SE1_fall"]


def test_single_data_pin_jobs_keep_their_names():
    target = flop_target(ROOT / "cells" / f"{NAME}.spice")
    names = [job.name for job in flop_jobs(target, TT) if job.kind in ("setup", "hold")][:4]
    assert names == [f"tt_{kind}_{NAME}_D_Q_{edge}" for kind in ("setup", "hold")
                     for edge in ("rise", "fall")]


def levels_of(commands, pin):
    line = next(line for line in commands if line.startswith(f"alter @vin_{pin.lower()}"))
    return [round(float(word) / 3.3) for word in line.split("[")[2].split()[1::2] if word != "]"]


@pytest.mark.parametrize("pin, edge, held", [
    ("D", "rise", {"SE": [0], "SI": [0]}),
    ("SI", "fall", {"SE": [1], "D": [0]}),
])
def test_side_pins_hold_their_levels(pin, edge, held):
    target = scan_target(ROOT / "cells" / f"{SCAN}.spice")
    setup = next(each for each in flop_jobs(target, TT)
                 if each.kind == "setup" and each.related == pin and each.edge == edge)
    flop_frame = frame(SLEWS, LOADS, OFFSET_RANGE)
    session = Canned({"arrive": flop_frame.capture + 3e-10, "last": 3.3})
    constraint_sample(setup, flop_frame, 1.7e-10, 1e-10, session)
    moving = levels_of(session.commands[0], pin)
    print(f"{pin} {moving}, " + ", ".join(f"{side} {levels_of(session.commands[0], side)}"
                                          for side in held))
    assert moving == ([0, 0, 1] if edge == "rise" else [1, 1, 0])
    for side, levels in held.items():
        assert levels_of(session.commands[0], side) == levels


@pytest.mark.parametrize("first, second", [([1e-10, 3e-10], [2e-10, 2e-10]),
                                           ([2e-10, 2e-10], [1e-10, 3e-10])])
def test_select_pin_takes_the_greater_case(first, second):
    flop = scan_flop()
    cases = [tuple(side.items()) for side in flop.cases("SE")]
    results = {("setup", "SE", "rise", cases[0]): {"values": first},
               ("setup", "SE", "rise", cases[1]): {"values": second}}
    worst = worst_case(flop, results, "setup", "SE", "rise")
    print(f"{first} and {second} give {worst}")
    assert worst == [2e-10, 3e-10]


@pytest.mark.parametrize("next_state, message", [
    ("(SE & SI) | (!SE & IQ)", "reads the state IQ; flops that hold their state"),
    ("(SE & SI) | (!SE & D) | CLK", "reads the clock CLK"),
    ("(SE & SI) | (!SE & D) | !RESET_B", "reads the clear RESET_B"),
    ("D | (SI & !SI) | (SE & !SE)", "SE never moves next_state"),
    ("D ^ SE ^ SI", "has no data pin that moves it in one sense only"),
    ("D | SI", "input SE is neither clock, data nor clear"),
    ("1", "reads no data pin"),
    ("(SE & SI) | (!SE & D", "can't characterise next_state '(SE & SI) | (!SE & D'"),
    ("(SE & SI) | (!SE & E)", "names E, which is no input pin"),
    ("", "empty function"),
])
def test_next_state_that_is_not_handled(next_state, message):
    with pytest.raises(UtfoldError) as error:
        scan_flop(next_state)
    print(f"{next_state}: {error.value}")
    assert message in str(error.value) and str(error.value).startswith(SCAN)


def test_missing_next_state_fails():
    entry = scan_entry()
    entry["ff"] = {key: value for key, value in entry["ff"].items() if key != "next_state"}
    with pytest.raises(UtfoldError, match="empty function"):
        read_flop(SCAN, entry, SCAN_INPUTS, ("Q",))


def test_constraint_when_and_next_state_in_liberty():
    from liberty.parser import parse_liberty
    from utfold.liberty import CellData, Constraint, Sequential, sdf_condition, write_library

    assert sdf_condition("!SE") == "SE == 1'b0"
    assert sdf_condition("D&!SI") == "D == 1'b1 && SI == 1'b0"
    flop = scan_flop()
    constraints = [Constraint(pin, "CLK", "setup_rising", [1e-10], [2e-10], flop.when(pin))
                   for pin in flop.data]
    sequential = Sequential("IQ", liberty_function(flop.next_state), "CLK",
                            "!RESET_B", "CLK", constraints, {}, [])
    inputs = {pin: (2e-15, 2e-15) for pin in SCAN_INPUTS}
    cell = CellData(SCAN, "72.2832", inputs, {"Q": "IQ"}, [], [(None, 1e-11)], [], sequential)
    text = write_library(TT, SLEWS, LOADS, [cell], ["test"])
    library = parse_liberty(text)
    group = library.get_groups("cell")[0]
    ff = group.get_groups("ff")[0]
    print(ff)
    assert str(ff["next_state"]).strip('"') == "((SE&SI)|(!SE&D))"
    whens = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            whens[str(pin.args[0])] = (str(timing.get("when")).strip('"'),
                                       str(timing.get("sdf_cond")).strip('"'))
    print(whens)
    assert whens == {"D": ("!SE", "SE == 1'b0"), "SE": ("None", "None"),
                     "SI": ("SE", "SE == 1'b1")}


@pytest.mark.parametrize("values", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_verilog_takes_the_strictest_group(tmp_path, values):
    from utfold.liberty import CellData, Constraint, Sequential, write_library
    from utfold.verilog import read_timing

    constraints = [Constraint("D", "CLK", "setup_rising", [value], None, when)
                   for value, when in zip(values, ("!SE", "SE"))]
    sequential = Sequential("IQ", "D", "CLK", None, "CLK", constraints, {}, [])
    cell = CellData("flop", "1", {"CLK": (1e-15, 1e-15), "D": (1e-15, 1e-15)}, {"Q": "IQ"}, [],
                    [(None, 1e-11)], [], sequential)
    path = tmp_path / "flop.lib"
    path.write_text(write_library(TT, [100e-12], LOADS, [cell], ["test"]))
    checks = read_timing(path)[1]["flop"]
    print(checks)
    assert checks[("setup", "D", "rise")] == pytest.approx(0.3)


def test_scan_specify_block(tmp_path):
    from utfold.verilog import timed_model

    cell = read_cell(SCAN, ROOT / "cells")
    checks = {(kind, pin, edge): value for kind, value in (("setup", 0.4), ("hold", -0.1))
              for pin in ("D", "SE", "SI") for edge in ("rise", "fall")}
    text = timed_model(cell, {("CLK", "Q"): (0.3, 0.35)}, "test", checks)
    print(text)
    assert "    (posedge CLK => (Q +: (SE & SI) | (~SE & D))) = (0.300, 0.350);\n" in text
    for pin in ("D", "SE", "SI"):
        assert f"    $setuphold(posedge CLK, negedge {pin}, 0.400, -0.100);\n" in text
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    path = tmp_path / "scan.v"
    path.write_text(text)
    result = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "scan.vvp"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_swapped_select_fails_on_the_cell(tmp_path):
    netlist = tmp_path / "cell" / f"{SCAN}.spice"
    netlist.parent.mkdir()
    shutil.copy(ROOT / "cells" / f"{SCAN}.spice", netlist)

    # with the select swapped, D is moved while SE is high, and Q never follows it
    target = scan_target(netlist, "(!SE & SI) | (SE & D)")
    setup = next(each for each in flop_jobs(target, TT)
                 if each.kind == "setup" and each.related == "D" and each.edge == "rise")
    print(f"running {setup.title}")
    with pytest.raises(UtfoldError) as error:
        run_jobs([setup], SLEWS, LOADS, tmp_path / "run", 1)
    print(error.value)
    assert "does not take and keep its level" in str(error.value)


# clock slew limit

def limited(limit):
    entry = read_library(ROOT / "cells" / "library.toml")["cell"][NAME]
    return read_flop(NAME, {**entry, "max_transition": limit}, ("CLK", "D", "RESET_B"), ("Q",))


@pytest.mark.parametrize("limit, axis", [
    (1.2, (20e-12, 70e-12, 250e-12, 800e-12, 1.2e-9)),
    (0.8, (20e-12, 70e-12, 250e-12, 800e-12)),
    (0.7999, (20e-12, 70e-12, 250e-12, 0.7999e-9)),
    (3.0, (20e-12, 70e-12, 250e-12, 800e-12, 2.5e-9, 3e-9)),
])
def test_clock_axis_stops_at_the_limit(limit, axis):
    slews = limited({"CLK": limit}).clock_slews(runner.SLEWS)
    print(f"limit {limit} ns: {slews}")
    assert slews == pytest.approx(axis)


def test_clock_axis_without_a_limit_is_the_grid():
    assert limited({}).clock_slews(runner.SLEWS) == runner.SLEWS


@pytest.mark.parametrize("limit, message", [
    ({"D": 1.0}, "may name only the clock pin CLK"),
    ({"CLK": 0}, "must be a positive number of ns"),
    ({"CLK": "1ns"}, "must be a positive number of ns"),
    ({"CLK": True}, "must be a positive number of ns"),
    (1.0, "may name only the clock pin CLK"),
])
def test_bad_clock_limit_fails(limit, message):
    with pytest.raises(UtfoldError, match=message):
        limited(limit)
