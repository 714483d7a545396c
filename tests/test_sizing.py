# Sizing deck runner

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "benches" / "sizing"

spec = importlib.util.spec_from_file_location("sizing_run", SIZING / "run.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

DECK = """bench title
.include cell.sp
.csparam vdd = {vdd}
V1 vpwr 0 {vdd}
.control
set num_threads=1
echo corner = $corner
.endc
.end
"""


def write_deck(folder, text=DECK):
    (folder / "cell.sp").write_text("* cell\n")
    deck = folder / "bench.sp"
    deck.write_text(text)
    return deck


@pytest.mark.parametrize("corner, vdd, temp", [
    ("tt", "3.3", "25"), ("ss", "3", "100"), ("sf", "3.6", "100"), ("fs", "3.6", "100")])
def test_header_of_each_corner(tmp_path, corner, vdd, temp):
    deck = write_deck(tmp_path)
    models = tmp_path / "models"
    lines = sizing.compose(deck, corner, models).splitlines()

    # check the title, then the header in order
    cut = models / f"g5v0d10v5_{corner}.spice"
    assert lines[:8] == [
        "bench title",
        f"* corner {corner}, {vdd} V, {temp} C",
        f'.include "{cut}"',
        f".temp {temp}",
        f".param vdd={vdd}",
        ".control",
        f"set corner = {corner}",
        ".endc",
    ]
    assert cut.is_file()

    # check that the body follows with its include made absolute
    assert lines[8] == f'.include "{tmp_path / "cell.sp"}"'
    assert lines[9:] == DECK.splitlines()[2:]


def test_decks_compose():
    decks = sorted(path for path in SIZING.glob("*.sp") if ".control" in path.read_text())
    assert decks

    # the extracted decks need make extract, so they are left to their runs
    for deck in decks:
        assert not deck.stem.endswith(tuple(f"_{corner}" for corner in sizing.CORNERS)), deck.name
        if "build/extracted" in deck.read_text():
            continue
        text = sizing.compose(deck, "ss")
        assert ".param vdd=3\n" in text
        assert "sky130.lib.spice" not in text


def test_unknown_corner(tmp_path, capsys):
    deck = write_deck(tmp_path)
    with pytest.raises(sizing.SizingError, match="unknown corner nokit"):
        sizing.compose(deck, "nokit", tmp_path)
    assert sizing.main([str(deck), "--corner", "nokit", "--print"]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err


def test_missing_deck(tmp_path, capsys):
    missing = tmp_path / "absent.sp"
    with pytest.raises(sizing.SizingError, match="no deck"):
        sizing.compose(missing, "tt", tmp_path)
    assert sizing.main([str(missing), "--corner", "tt", "--print"]) == 1
    assert f"no deck {missing}" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    (".lib /somewhere/sky130.lib.spice tt", "writes .lib"),
    (".temp 25", "writes .temp"),
    (".param vdd = 3.3", "writes .param vdd"),
    (".param td = -2n vdd = 3.3", "writes .param vdd"),
])
def test_deck_with_its_own_corner(tmp_path, line, message):
    deck = write_deck(tmp_path, DECK.replace("\n", f"\n{line}\n", 1))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.compose(deck, "tt", tmp_path)


def test_deck_without_one_thread(tmp_path):
    deck = write_deck(tmp_path, DECK.replace("set num_threads=1\n", ""))
    with pytest.raises(sizing.SizingError, match="num_threads"):
        sizing.compose(deck, "tt", tmp_path)


def test_missing_include(tmp_path):
    deck = write_deck(tmp_path)
    (tmp_path / "cell.sp").unlink()
    with pytest.raises(sizing.SizingError, match="no file"):
        sizing.compose(deck, "tt", tmp_path)


LOG = """Circuit: bench title
corner = tt
Error: measure  lost  when(WHEN) : out of interval
 meas tran lost when v(q)=1.65 fall=1 from=45n failed!
tphl                =  1.484910e-10 targ=  6.484910e-10 trig=  5.000000e-10
sweep wn_um = 0.42 wp_um = 0.42 skew_ps = -80
inv_tphl_ps = 148.491
clock_edge = fast y_droop_pct = 1.89909 y_hold1_v = 3.30912
"""


def test_log_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert sizing.read_figures(log) == [
        "corner = tt",
        "inv_tphl_ps = 148.491",
        "clock_edge = fast y_droop_pct = 1.89909 y_hold1_v = 3.30912",
    ]


@pytest.mark.parametrize("text, message", [
    (LOG + "Error: no such vector q_run\n", "ngspice reports 'Error: no such vector q_run'"),
    ("\n".join(LOG.splitlines()[:6]), "no figures"),
    ("", "no figures"),
])
def test_bad_log(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_figures(log)


def test_missing_log(tmp_path):
    with pytest.raises(sizing.SizingError, match="no ngspice output"):
        sizing.read_figures(tmp_path / "run.log")
