# CLK slew limit finder

import io
import re
from pathlib import Path

import pytest

from utfold import margins
from utfold.margins import MarginError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("uf_tspc_dffr_1", "uf_tspc_sdffr_1")
ROWS = {(cell, quantity): limit for cell in CELLS
        for quantity, limit in (("droop_pct", 20.0), ("fmin_khz", 100.0))}


def search(limits, low=0.25, high=4.0, count=12):
    """Run the search on a stand-in trial that passes each cell up to its limit."""
    calls = []

    def trial(slews):
        calls.append(dict(slews))
        return {cell: slews[cell] <= limit + 1e-9 for cell, limit in limits.items()}

    found, history = margins.find_slew_limits(trial, list(limits), low, high, 0.05, count, io.StringIO())
    print(f"limits {limits}: trials {calls}, found {found}")
    return found, history, calls


# the search

@pytest.mark.parametrize("low, high, first", [(0.25, 4.0, 1.2), (0.8, 1.6, 1.25)])
def test_pass_and_fail_just_past_in_either_order(low, high, first):
    found, history, calls = search({CELLS[0]: 1.2}, low, high)
    slews = [call[CELLS[0]] for call in calls]
    assert found == {CELLS[0]: 1.2}
    assert history[CELLS[0]][1.2] is True
    assert history[CELLS[0]][1.25] is False
    assert min(slews.index(1.2), slews.index(1.25)) == slews.index(first)


@pytest.mark.parametrize("first, second", [(1.2, 1.25), (1.25, 1.2)])
def test_each_cell_gets_its_own_limit(first, second):
    found, history, calls = search({CELLS[0]: first, CELLS[1]: second})
    assert found == {CELLS[0]: first, CELLS[1]: second}
    assert len(calls) == max(len(history[CELLS[0]]), len(history[CELLS[1]]))


def test_found_cell_runs_at_its_limit_until_the_other_is_found():
    found, history, calls = search({CELLS[0]: 0.5, CELLS[1]: 3.0})
    assert found == {CELLS[0]: 0.5, CELLS[1]: 3.0}
    assert len(history[CELLS[0]]) < len(calls) == len(history[CELLS[1]])
    assert [call[CELLS[0]] for call in calls[len(history[CELLS[0]]):]] == [0.5] * (len(calls) - len(history[CELLS[0]]))


def test_limit_between_grid_points_rounds_down():
    found, _, _ = search({CELLS[0]: 1.249})
    assert found == {CELLS[0]: 1.2}


def test_top_of_range_is_tried_only_when_reached():
    found, history, calls = search({CELLS[0]: 9.0})
    assert found == {CELLS[0]: 4.0}
    assert calls[-1] == {CELLS[0]: 4.0} and 0.25 not in history[CELLS[0]]
    out = io.StringIO()
    margins.report_slew(found, history, 4.0, out)
    assert "top of the range" in out.getvalue()
    assert f"{CELLS[0]}_clk_max_transition_ns = 4\n" in out.getvalue()


def test_fail_at_bottom_of_range_fails():
    with pytest.raises(MarginError, match="fails at 0.25 ns, the bottom of the range"):
        search({CELLS[0]: 0.2})


def test_count_limit_fails_a_search_that_cannot_resolve():
    _, _, calls = search({CELLS[0]: 1.2}, count=6)
    assert len(calls) == 6
    with pytest.raises(MarginError, match="no limit after 5 trials"):
        search({CELLS[0]: 1.2}, count=5)


def test_trial_without_a_cell_fails():
    with pytest.raises(MarginError, match="judged"):
        margins.find_slew_limits(lambda slews: {CELLS[0]: True}, list(CELLS), out=io.StringIO())


def test_range_off_the_grid_fails():
    with pytest.raises(MarginError, match="not a positive multiple"):
        margins.find_slew_limits(lambda slews: {}, [CELLS[0]], 0.27, 4.0, out=io.StringIO())


# judging a trial

def corner_results(droop, fmin, lost=(), shift=0.0):
    return {CELLS[0]: {"lost": list(lost), "droop_pct": (droop, "qn_high_held0_slow", shift),
                       "fmin_khz": (fmin, "run", 0.0)},
            CELLS[1]: {"lost": [], "droop_pct": (5.0, "x_high_held0_slow", 0.0),
                       "fmin_khz": (1.0, "run", 0.0)}}


@pytest.mark.parametrize("droop, fmin, passed", [
    (20.0, 100.0, True), (20.01, 50.0, False), (10.0, 100.01, False)])
def test_rows_at_and_just_past_their_limits(droop, fmin, passed):
    per_corner = {"tt": corner_results(1.0, 1.0), "ss": corner_results(droop, fmin)}
    verdicts = margins.judge_slew(per_corner, ROWS, CELLS)
    print(f"droop {droop} %, fmin {fmin} kHz: {verdicts[CELLS[0]][:2]}")
    assert verdicts[CELLS[0]][0] is passed
    assert verdicts[CELLS[1]][0] is True


@pytest.mark.parametrize("corners", [("tt", "fs"), ("fs", "tt")])
def test_worst_corner_decides_in_either_order(corners):
    values = {"tt": (19.0, 80.0), "fs": (21.0, 60.0)}
    per_corner = {corner: corner_results(*values[corner]) for corner in corners}
    passed, reasons, worst = margins.judge_slew(per_corner, ROWS, CELLS)[CELLS[0]]
    assert passed is False
    assert reasons == ["droop_pct is 21 at fs, past 20"]
    assert worst == {"droop_pct": (21.0, "fs"), "fmin_khz": (80.0, "tt")}


def test_lost_level_or_gmin_shift_fails():
    per_corner = {"tt": corner_results(1.0, 1.0, shift=10.01),
                  "sf": corner_results(1.0, 1.0, lost=[f"{CELLS[0]} stores 2 wrong levels"])}
    _, reasons, _ = margins.judge_slew(per_corner, ROWS, CELLS)[CELLS[0]]
    assert reasons == ["tt: droop_pct moves 10% between gmin 1e-15 and 1e-14",
                       f"sf: {CELLS[0]} stores 2 wrong levels"]


def test_missing_figure_of_a_kept_cell_fails():
    results = corner_results(1.0, 1.0)
    del results[CELLS[0]]["fmin_khz"]
    with pytest.raises(MarginError, match="no fmin_khz"):
        margins.judge_slew({"tt": results}, ROWS, CELLS)


# a trial on stand-in runs

def stand_in(figures, garble=None, drop=None, fail=None):
    """A run function that writes a bench's log from figures(corner, slew, cell).

    figures gives (droop, fmin, errors, lost_at_top) for one cell at one corner and slew.
    """
    def run(text, folder):
        folder = Path(folder)
        corner, bench = folder.parent.name, folder.name
        slews = {}
        for cell, parameter in margins.EDGE_PARAMETERS.items():
            edge = float(re.search(rf"(?m)^\.param {parameter}=(\S+)$", text).group(1))
            slews[cell] = round(edge * 0.6 * 1e9, 4)
        if fail == (corner, bench):
            raise MarginError(f"{folder}/run.log: ngspice exited with 1")
        lines = ["Circuit: stand-in"]
        for tag in margins.GMIN_TAGS:
            if bench == "sharing":
                total = 0
                for cell in CELLS:
                    droop, _, errors, _ = figures(corner, slews[cell], cell)
                    lines.append(f"{cell}_stored_level_errors = {errors}")
                    total += errors
                    if not errors:
                        lines.append(f"raw__{cell}__qn_high_held0_slow__droop_pct__{tag} = {droop}")
                lines.append(f"stored_level_errors = {total}")
            else:
                for cell in CELLS:
                    _, fmin, _, lost = figures(corner, slews[cell], cell)
                    if lost:
                        lines.append(f"raw__{cell}__run__top_failed__{tag} = 1")
                    else:
                        lines.append(f"raw__{cell}__run__fmin_khz__{tag} = {fmin}")
        lines = [line for line in lines if not (drop and drop in line)]
        if garble and bench == garble[0]:
            lines.append(garble[1])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("\n".join(lines) + "\n")
        return folder / "run.log"

    return run


def droop_rises(corner, slew, cell):
    """Droop rising with slew, 2 points more at fs: 20% at 1 ns for the first flop, 19.5% at 1.3 ns
    for the second."""
    droop = 8.0 + 10.0 * slew if cell == CELLS[0] else 15.0 * slew - 2.0
    return droop + (2.0 if corner == "fs" else 0.0), 1.0, 0, False


@pytest.fixture
def stub_header(monkeypatch):
    monkeypatch.setattr(margins, "corner_header", lambda process, vdd, temp: f"* {process}\n.param vdd={vdd}\n")


@pytest.fixture
def cells_file(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* stand-in cells\n")
    return path


def trial(tmp_path, cells_file, run, slew=1.0):
    out = io.StringIO()
    slews = slew if isinstance(slew, dict) else {cell: slew for cell in CELLS}
    verdicts = margins.slew_trial(slews, cells_file, tmp_path / "trial", CELLS, ROWS, run=run, out=out)
    print(out.getvalue())
    return verdicts, out.getvalue()


def test_trial_judges_every_corner(tmp_path, cells_file, stub_header):
    verdicts, out = trial(tmp_path, cells_file, stand_in(droop_rises))
    assert verdicts[CELLS[0]][0] is True
    assert verdicts[CELLS[1]][0] is True
    assert "slew: uf_tspc_dffr_1 at 1 ns, fs, sharing 20% (qn_high_held0_slow), fmin 1 kHz, stored errors 0" in out
    verdicts, _ = trial(tmp_path, cells_file, stand_in(droop_rises), slew=1.05)
    assert verdicts[CELLS[0]][1] == ["droop_pct is 20.5 at fs, past 20"]


def test_trial_runs_the_deck_at_the_slew(tmp_path, cells_file, stub_header):
    texts = []
    run = stand_in(droop_rises)

    def recording(text, folder):
        texts.append(text)
        return run(text, folder)

    verdicts, out = trial(tmp_path, cells_file, recording, slew={CELLS[0]: 0.9, CELLS[1]: 1.2})
    assert len(texts) == 8
    assert all(text.count(".param clk_edge_a=1.5e-09") == 1 for text in texts)
    assert all(text.count(".param clk_edge_b=2e-09") == 1 for text in texts)
    assert "slew: uf_tspc_sdffr_1 at 1.2 ns, tt, sharing 16%" in out


def test_lost_levels_and_lost_data_fail_the_cell_only(tmp_path, cells_file, stub_header):
    def figures(corner, slew, cell):
        if cell == CELLS[0]:
            return (5.0, 1.0, 3 if corner == "ss" else 0, corner == "sf")
        return (5.0, 1.0, 0, False)

    verdicts, _ = trial(tmp_path, cells_file, stand_in(figures))
    assert verdicts[CELLS[0]][1] == [f"ss: {CELLS[0]} stores 6 wrong levels",
                                     f"sf: {CELLS[0]} loses its data at the highest frequency tried (g15)"]
    assert verdicts[CELLS[1]][0] is True


@pytest.mark.parametrize("garble, drop, message", [
    (("hold", "raw__uf_tspc_dffr_1__run__fmin_khz__g15 = abc"), None, "not a number"),
    (("sharing", "uf_tspc_sdffr_1_stored_level_errors = 1.5"), None, "not a count"),
    (("sharing", "Error: measure level failed"), None, "ngspice reports"),
    (None, "raw__uf_tspc_sdffr_1__run__fmin_khz__g14", "has no g14"),
    (None, "raw__uf_tspc_dffr_1__qn_high", "no droop_pct for uf_tspc_dffr_1"),
    (None, "uf_tspc_dffr_1_stored_level_errors", "0 stored level counts"),
])
def test_garbled_or_missing_figure_fails(tmp_path, cells_file, stub_header, garble, drop, message):
    with pytest.raises(MarginError, match=message):
        trial(tmp_path, cells_file, stand_in(droop_rises, garble=garble, drop=drop))


def test_failed_run_fails(tmp_path, cells_file, stub_header):
    with pytest.raises(MarginError, match="ngspice exited"):
        trial(tmp_path, cells_file, stand_in(droop_rises, fail=("ss", "hold")))


# the command

def test_command_prints_each_limit(tmp_path, monkeypatch, capsys, stub_header):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for cell in CELLS:
        (extracted / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    monkeypatch.setattr(margins, "run_deck", stand_in(droop_rises))
    monkeypatch.chdir(ROOT)
    code = margins.main(["slew", "--extracted", str(extracted), "--folder", str(tmp_path / "slew"),
                         "--low", "0.8", "--high", "1.6"])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert f"{CELLS[0]}_clk_max_transition_ns = 1\n" in out
    assert f"{CELLS[1]}_clk_max_transition_ns = 1.3\n" in out
    assert (tmp_path / "slew" / "cells.spice").read_text().count(".subckt") == 2


def test_command_without_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code = margins.main(["slew", "--extracted", str(tmp_path), "--folder", str(tmp_path / "slew")])
    assert code == 1
    assert "no such netlist" in capsys.readouterr().err


# rows and decks

def test_rows_come_from_the_locked_limits():
    rows = margins.slew_rows(ROOT / margins.SLEW_LIMITS, CELLS)
    print(rows)
    assert set(rows) == set(ROWS)
    assert all(value > 0 for value in rows.values())


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "tspc_dffr_1_fmin"\nfigure = "hold.uf_tspc_dffr_1_fmin_khz"\nmax = 100\n',
     "no row tspc_dffr_1_sharing"),
    ('[[spec]]\nname = "tspc_dffr_1_sharing"\nfigure = "sharing.uf_tspc_dffr_1_droop_pct"\nmin = 1\n',
     "no plain max"),
    ('[[spec]]\nname = "tspc_dffr_1_sharing"\nfigure = "leaky.uf_tspc_dffr_1_droop_pct"\nmax = 20\n',
     "reads leaky"),
    ("[[spec]\n", "limits.toml"),
])
def test_bad_rows_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(MarginError, match=message):
        margins.slew_rows(path, CELLS[:1])


def test_missing_limits_fail(tmp_path):
    with pytest.raises(MarginError, match="no such limits file"):
        margins.slew_rows(tmp_path / "none.toml", CELLS)


@pytest.mark.parametrize("deck", sorted(margins.SLEW_BENCHES.values()))
def test_each_deck_has_one_edge_for_each_flop(deck):
    text = (ROOT / deck).read_text()
    edges = {parameter: 2.5e-9 for parameter in margins.EDGE_PARAMETERS.values()}
    changed = margins.with_clock_edges(text, edges, deck)
    for parameter in edges:
        assert changed.count(f".param {parameter}=2.5e-09") == 1
        assert f"{{{parameter}}}" in changed


@pytest.mark.parametrize("text", ["* no edge\n", ".param clk_edge_a=1n\n.param clk_edge_a = 2n\n"])
def test_deck_without_exactly_one_clock_edge_fails(text):
    with pytest.raises(MarginError, match="lines set clk_edge_a"):
        margins.with_clock_edges(text, {"clk_edge_a": 1e-9}, "bench.sp")


def test_cell_without_clock_edge_parameter_fails(tmp_path, cells_file, stub_header):
    with pytest.raises(MarginError, match="no clock edge parameter for uf_inv_1"):
        margins.slew_trial({"uf_inv_1": 1.0}, cells_file, tmp_path, ["uf_inv_1"], ROWS, out=io.StringIO())


def test_unknown_corner_fails(tmp_path, cells_file):
    with pytest.raises(MarginError, match="nokit"):
        margins.slew_trial({cell: 1.0 for cell in CELLS}, cells_file, tmp_path, CELLS, ROWS,
                           corners=(("nokit", 3.3, 25),), run=stand_in(droop_rises), out=io.StringIO())
