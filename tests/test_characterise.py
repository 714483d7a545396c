# Characteriser tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import extracted_cells, extracted_dir
from utfold import characterise
from utfold.characterise import combinational, runner
from utfold.characterise.combinational import (arc_deck, arc_tables, static_deck, static_tables,
                                               window_state)
from utfold.characterise.targets import (Job, Target, channel_nets, load_target, plan, read_corners,
                                         sensitised_arcs)
from utfold.liberty import Corner, greatest, parse_function
from utfold.ngspice import read_log
from utfold.netlist import UtfoldError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
TT = Corner("tt", "tt", 3.3, 25.0)

# the grid of the logs in tests/cases/characterise
SLEWS = [20e-12]
LOADS = [50e-15]
MODELS = {"tt": "models_tt.spice", "ss": "models_ss.spice"}


def inverter():
    return load_target("uf_inv_1", ROOT / "cells", extracted_dir(), ROOT / "lef")


def two_input(function, passing=()):
    inputs = ("A", "B")
    return Target("pair", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), inputs, ("Y",),
                  (("Y", parse_function(function, inputs)),), Path("pair.spice"), "10",
                  tuple(passing))


def decks(target, corner=TT):
    jobs = plan([target], [corner])
    return {job.kind: (job, *combinational.DECKS[job.kind](job, SLEWS, LOADS, MODELS))
            for job in jobs}


# cells and arcs

def test_inverter_target():
    target = inverter()
    print(f"uf_inv_1: ports {target.ports}, area {target.area}")
    assert target.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert target.inputs == ("A",) and target.outputs == ("Y",)
    assert target.area == "5.8608"
    assert target.passing == ()


def test_tie_has_leakage_only():
    target = load_target("uf_tie_1", ROOT / "cells", extracted_dir(), ROOT / "lef")
    assert target.inputs == () and target.outputs == ("HI", "LO")
    jobs = plan([target], [TT])
    assert [job.name for job in jobs] == ["tt_static_uf_tie_1"]
    text, expected = combinational.static_deck(jobs[0], SLEWS, LOADS, MODELS)
    assert set(expected) == {"leak", "done"}
    assert "let power = -3.3 * (i(vvpwr) + i(vvpb))\n" in text


def test_missing_netlist_names_signoff_extract(tmp_path):
    with pytest.raises(UtfoldError, match=r"no extracted netlist .*uf_inv_1.spice; run signoff extract"):
        load_target("uf_inv_1", ROOT / "cells", tmp_path, ROOT / "lef")


def test_cells_without_logic_are_refused():
    with pytest.raises(UtfoldError, match="a tap cell has no logic"):
        load_target("uf_tap_1", ROOT / "cells", extracted_dir(), ROOT / "lef")


def test_corners_from_limits():
    corners = read_corners(ROOT / "signoff" / "utfold.limits.toml")
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == [
        ("tt", "tt", 3.3, 25.0), ("ss", "ss", 3.0, 100.0)]
    with pytest.raises(UtfoldError, match="no corner nokit"):
        read_corners(ROOT / "signoff" / "utfold.limits.toml", ["nokit"])


def test_xor_arcs():
    arcs = sensitised_arcs(two_input("A ^ B"))
    print(f"xor arcs: {arcs}")
    assert [(pin, dict(state), sense) for pin, _, state, sense in arcs] == [
        ("A", {"B": 0}, "positive_unate"), ("A", {"B": 1}, "negative_unate"),
        ("B", {"A": 0}, "positive_unate"), ("B", {"A": 1}, "negative_unate")]


def test_and_arcs_need_no_when():
    target = two_input("A & B")
    arcs = sensitised_arcs(target)
    assert [(pin, dict(state)) for pin, _, state, _ in arcs] == [("A", {"B": 1}), ("B", {"A": 1})]
    job = Job("arc", TT, target, "A", "Y", (("B", 1),))
    assert not combinational._needs_when(target, job)


def test_queue_by_table():
    jobs = plan([two_input("A ^ B", ["B"]), inverter()], [TT, Corner("ss", "ss", 3.0, 100.0)])
    names = [job.name for job in jobs]
    print("\n".join(names))
    assert names[:5] == ["tt_arc_pair_A_Y_B0", "tt_arc_pair_A_Y_B1", "tt_arc_pair_B_Y_A0",
                         "tt_arc_pair_B_Y_A1", "tt_arc_uf_inv_1_A_Y"]
    assert names.count("tt_standin") == 1 and names.count("ss_standin") == 1
    assert len(set(names)) == len(names)


def test_standin_only_for_pass_inputs():
    assert all(job.kind != "standin" for job in plan([inverter()], [TT]))
    text = decks(two_input("A ^ B", ["B"]))["static"][1]
    assert "xstandin_Y_n standin_Y Y 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5" in text
    assert "xstandin" not in decks(inverter())["static"][1]


def test_leakage_counts_inputs():
    text = decks(two_input("A ^ B", ["B"]))["static"][1]
    assert "let power = -3.3 * (i(vvpwr) + i(vvpb)) - 0 * i(vin_A) - 3.3 * i(vin_B)" in text


# logs

def test_logs_of_a_real_run():
    for kind, name in (("arc", "arc.out"), ("static", "static.out")):
        job, _, expected = decks(inverter())[kind]
        values = read_log(CASES / name, expected)
        print(f"{name}: {len(values)} results")
        assert set(values) == set(expected)


def test_missing_output(tmp_path):
    job, _, expected = decks(inverter())["arc"]
    with pytest.raises(UtfoldError, match=re.escape(f"{tmp_path / 'arc.log'}: no ngspice output")):
        read_log(tmp_path / "arc.log", expected)


GARBLES = {
    "unparsed line": (r"d1=(\S+)", r"d1 \1", "can't read 'd1'"),
    "unknown line": (r"^utfold done$", "utfold finished", "can't read 'utfold finished'"),
    "failed measurement": (r"d1=\S+", "d1=", "d1 is '', not a number"),
    "missing measurement": (r" s2=\S+", "", "has no s2"),
    "nan": (r"d2=\S+", "d2=nan", "d2 is nan"),
    "inf": (r"q1=\S+", "q1=inf", "q1 is inf"),
    "missing point": (r"^utfold 3\S+ .*$", "", "no result for 3.33333333333e-11,5e-14"),
    "missing end": (r"^utfold done$", "", "no result for done"),
    "ngspice error": (r"^utfold done$", "Error: measure  d1  trig : out of interval\nutfold done",
                      "ngspice reports 'Error: measure"),
}


@pytest.mark.parametrize("case", GARBLES)
def test_garbled_output(tmp_path, case):
    pattern, replacement, message = GARBLES[case]
    text = (CASES / "arc.out").read_text()
    garbled = re.sub(pattern, replacement, text, count=1, flags=re.M)
    assert garbled != text
    path = tmp_path / "arc.log"
    path.write_text(garbled)
    job, _, expected = decks(inverter())["arc"]
    with pytest.raises(UtfoldError) as error:
        read_log(path, expected)
    print(f"{case}: {error.value}")
    assert str(path) in str(error.value) and message in str(error.value)


def test_repeated_line(tmp_path):
    text = (CASES / "static.out").read_text()
    path = tmp_path / "static.log"
    path.write_text(text.replace("utfold done", "utfold leak_A1 power=3.1302E-14\nutfold done"))
    job, _, expected = decks(inverter())["static"]
    with pytest.raises(UtfoldError, match="leak_A1 appears twice"):
        read_log(path, expected)


# the whole characteriser on a stand-in ngspice

FAKE = """#!{python}
import os, sys
from pathlib import Path
deck = Path(sys.argv[-1])
source = Path(os.environ["FAKE_LOGS"]) / (deck.name.split("_")[1] + ".log")
if source.exists():
    sys.stdout.write(source.read_text())
sys.exit(int(os.environ.get("FAKE_STATUS", "0")))
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE.format(python=sys.executable))
    script.chmod(0o755)
    logs = tmp_path / "logs"
    logs.mkdir()
    for kind in ("arc", "static"):
        (logs / f"{kind}.log").write_text((CASES / f"{kind}.out").read_text())
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOGS", str(logs))
    return logs


def run_fake(tmp_path):
    return characterise.characterise(
        ["uf_inv_1"], [TT], SLEWS, LOADS, 2, tmp_path / "lib", tmp_path / "run", ROOT / "cells",
        extracted_dir(), ROOT / "lef", log=print)


def test_fake_run_writes_the_cases(tmp_path, fake_ngspice):
    written = run_fake(tmp_path)
    cell = parse_liberty(written[0].read_text()).get_groups("cell")[0]
    timing = cell.get_groups("pin")[1].get_groups("timing")[0]
    assert timing.get_group("cell_fall").get_array("values")[0][0] == pytest.approx(0.514746)


@pytest.mark.parametrize("case, change, message", [
    ("no output", lambda logs: (logs / "static.log").unlink(), "no result for cap_A"),
    ("nan", lambda logs: (logs / "static.log").write_text(
        (logs / "static.log").read_text().replace("power=3.1302E-14", "power=nan")), "power is nan"),
    ("garbled", lambda logs: (logs / "arc.log").write_text(
        (logs / "arc.log").read_text().replace("s1=", "s1 ")), "can't read"),
])
def test_fake_run_fails_with_the_file(tmp_path, fake_ngspice, case, change, message):
    change(fake_ngspice)
    with pytest.raises(UtfoldError) as error:
        run_fake(tmp_path)
    print(f"{case}: {error.value}")
    assert re.search(r"run/worker\d/tt_(arc|static)_uf_inv_1\S*\.log", str(error.value))
    assert message in str(error.value)
    assert not (tmp_path / "lib").exists()


def test_command_line_names_itself(tmp_path, fake_ngspice, monkeypatch):
    from utfold.__main__ import main

    monkeypatch.chdir(ROOT)
    arguments = ["characterise", "uf_inv_1", "--corner", "tt", "--slews", "0.02", "--loads", "0.05",
                 "--jobs", "2", "--out", str(tmp_path / "lib"), "--run-dir", str(tmp_path / "run"),
                 "--extracted", str(extracted_dir())]
    assert main(arguments) == 0
    first = (tmp_path / "lib" / "utfold_tt.lib").read_text().splitlines()[0]
    assert first == ("/* utfold_tt: generated by python -m utfold characterise uf_inv_1 --corner tt "
                     "--slews 0.02 --loads 0.05; do not edit. */")
    assert not (tmp_path / "lib" / "utfold_ss.lib").exists()


def test_fake_run_fails_on_status(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_STATUS", "1")
    with pytest.raises(UtfoldError, match=r"tt_\w+\.log: ngspice ended with status 1"):
        run_fake(tmp_path)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UtfoldError, match="ngspice is not on PATH"):
        run_fake(tmp_path)


# choices and limits

@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_greatest_in_both_orders(values):
    assert greatest(values) == 2.0


def static_result(first, second):
    """Results of a static run of a two-input cell, A's charge differing by side state."""
    return {"cap_A_B0": {"rise": -first * 3.3, "fall": second * 3.3},
            "cap_A_B1": {"rise": -second * 3.3, "fall": first * 3.3},
            "cap_B_A0": {"rise": -1e-15 * 3.3, "fall": 1e-15 * 3.3},
            "cap_B_A1": {"rise": -1e-15 * 3.3, "fall": 1e-15 * 3.3},
            "leak_A0_B0": {"power": 1e-11}, "leak_A0_B1": {"power": 2e-11},
            "leak_A1_B0": {"power": 3e-11}, "leak_A1_B1": {"power": 4e-11}}


@pytest.mark.parametrize("first, second", [(3e-15, 5e-15), (5e-15, 3e-15)])
def test_capacitance_takes_the_greatest_side_state(first, second):
    job = Job("static", TT, two_input("A ^ B"))
    inputs, leakage = static_tables(job, static_result(first, second))
    assert inputs["A"] == (pytest.approx(5e-15), pytest.approx(5e-15))
    assert leakage == [("!A&!B", 1e-11), ("!A&B", 2e-11), ("A&!B", 3e-11), ("A&B", 4e-11)]


@pytest.mark.parametrize("power, written", [(-0.99e-15, 0.0), (-1.01e-15, None), (5e-17, 5e-17)])
def test_leakage_floor(power, written):
    job = Job("static", TT, inverter())
    result = {"cap_A": {"rise": -1e-14, "fall": 1e-14},
              "leak_A0": {"power": 1e-11}, "leak_A1": {"power": power}}
    if written is None:
        with pytest.raises(UtfoldError, match="negative leakage"):
            static_tables(job, result)
    else:
        assert static_tables(job, result)[1][1] == ("A", written)


def test_charge_taken_is_refused():
    job = Job("static", TT, inverter())
    result = {"cap_A": {"rise": 1e-14, "fall": 1e-14},
              "leak_A0": {"power": 1e-11}, "leak_A1": {"power": 1e-11}}
    with pytest.raises(UtfoldError, match="A takes no charge"):
        static_tables(job, result)


def arc_point(settled_first, settled_second, supplied=(0.0, 0.0)):
    """One grid point of an arc run; supplied is the charge that VPWR gives in each window."""
    return {"window": 5e-9, "d1": 1e-10, "d2": 2e-10, "s1": 3e-10, "s2": 4e-10,
            "q1": -supplied[0], "w1": 0.0, "q2": -supplied[1], "w2": 0.0,
            "y1": settled_first, "y2": settled_second}


def one_point(point):
    return {f"{runner._text(20e-12 / 0.6)},{runner._text(50e-15)}": point, "done": {}}


# A rising Y takes the load's C VDD^2 off, and each window the leakage of the state it enters.
# The two states leak unequally, so a swap of windows or of edges would show.
@pytest.mark.parametrize("function, state, energies", [
    ("A & B", (("B", 1),), {"rise_energy": 200e-15 - 3.3 * 3.3 * 50e-15 - 4e-11 * 5e-9,
                            "fall_energy": 100e-15 - 3e-11 * 5e-9}),
    ("!(A & B)", (("A", 1),), {"fall_energy": 200e-15 - 4e-11 * 5e-9,
                               "rise_energy": 100e-15 - 3.3 * 3.3 * 50e-15 - 2e-11 * 5e-9}),
])
def test_energy_takes_the_load_and_the_entered_state_off(function, state, energies):
    target = two_input(function)
    related = "A" if state[0][0] == "B" else "B"
    job = Job("arc", TT, target, related, "Y", state)
    leakage = {"!A&!B": 1e-11, "!A&B": 2e-11, "A&!B": 3e-11, "A&B": 4e-11}
    level = 3.3 if function == "A & B" else 0.0
    point = arc_point(level, 3.3 - level, (200e-15 / 3.3, 100e-15 / 3.3))
    arc = arc_tables(job, one_point(point), SLEWS, LOADS, leakage)
    for name, value in energies.items():
        print(f"{function} {related}: {name} {getattr(arc, name)[0][0]:.4g} J")
        assert getattr(arc, name)[0][0] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("side, related, level, state", [
    ({"B": 1}, "A", 1, "A&B"), ({"B": 1}, "A", 0, "!A&B"), ({"A": 0}, "B", 1, "!A&B")])
def test_window_state_in_pin_order(side, related, level, state):
    assert window_state(two_input("A & B"), side, related, level) == state


def test_arc_without_leakage_of_its_state_fails():
    job = Job("arc", TT, inverter(), "A", "Y", ())
    with pytest.raises(UtfoldError, match="no leakage of state A"):
        arc_tables(job, one_point(arc_point(0.0, 3.3)), SLEWS, LOADS, {"!A": 1e-11})


@pytest.mark.parametrize("first, second, error", [
    (0.0, 3.3, None),
    (0.99 * 0.033, 3.3, None),
    (1.01 * 0.033, 3.3, "at 1.0% of VDD at the end of the fall window"),
    (0.0, 3.3 - 1.01 * 0.033, "at 99.0% of VDD at the end of the rise window"),
])
def test_settled_output(first, second, error):
    job = Job("arc", TT, inverter(), "A", "Y", ())
    result, leakage = one_point(arc_point(first, second)), {"!A": 0.0, "A": 0.0}
    if error is None:
        arc = arc_tables(job, result, SLEWS, LOADS, leakage)
        assert arc.cell_fall == [[1e-10]] and arc.cell_rise == [[2e-10]]
    else:
        with pytest.raises(UtfoldError, match=re.escape(error)):
            arc_tables(job, result, SLEWS, LOADS, leakage)


def test_decks_run_one_thread():
    for kind, (job, text, _) in decks(two_input("A ^ B", ["B"])).items():
        assert "set num_threads=1" in text
        assert text.startswith("* utfold characterisation")
    assert ".option gmin=1e-15" in decks(inverter())["static"][1]
    assert "gmin" not in decks(inverter())["arc"][1]


# inputs that reach an output through a channel

PASS_CELL = """* pass cell
.subckt pass A B VGND VNB VPB VPWR Y
X0 Y B n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
X1 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
X2 Y n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends pass
"""


def pass_cell(tmp_path, netlist):
    (tmp_path / "library.toml").write_text(
        '[cell.pass]\nkind = "logic"\npins = { A = "input", B = "input", Y = "output" }\n'
        'function = { Y = "A & B" }\n')
    (tmp_path / "pass.spice").write_text(netlist)
    (tmp_path / "pass.lef").write_text("MACRO pass\n  SIZE 1.44 BY 4.07 ;\nEND pass\n")
    return load_target("pass", tmp_path, tmp_path, tmp_path)


def test_channel_stops_at_supplies():
    channels = [("Y", "n1"), ("n1", "VGND"), ("VGND", "A"), ("Y", "VPWR")]
    assert channel_nets(channels, "Y") == {"Y", "n1", "VGND", "VPWR"}
    assert channel_nets(list(reversed(channels)), "Y") == {"Y", "n1", "VGND", "VPWR"}


@pytest.mark.parametrize("change, reaching", [
    (("X1 n1 A VGND", "X1 n1 A VGND"), None),        # A on a gate, n1 through a channel to VGND
    (("X1 n1 A VGND", "X1 n1 VGND A"), "A reach Y"),  # A through n1 to Y
    (("X1 n1 A VGND", "X1 A VGND n1"), "A reach Y"),  # the same with drain and source swapped
])
def test_input_through_a_channel_to_the_output_is_refused(tmp_path, change, reaching):
    netlist = PASS_CELL.replace(*change)
    if reaching is None:
        assert pass_cell(tmp_path, netlist).passing == ()
    else:
        with pytest.raises(UtfoldError, match=reaching):
            pass_cell(tmp_path, netlist)


def test_xor_inputs_reach_only_the_inner_node():
    target = load_target("uf_xor2_1", ROOT / "cells", extracted_cells(("uf_xor2_1",)), ROOT / "lef")
    assert target.passing == ("A", "B")
