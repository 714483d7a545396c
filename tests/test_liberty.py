# Liberty function and writer tests

import pytest
from liberty.parser import parse_liberty

from utfold.liberty import (Arc, CellData, Corner, condition, evaluate, liberty_function,
                            parse_function, write_library)
from utfold.netlist import UtfoldError

TT = Corner("tt", "tt", 3.3, 25.0)
SLEWS = [20e-12, 100e-12]
LOADS = [2e-15, 20e-15]


@pytest.mark.parametrize("text, tree", [
    ("!A", ("not", ("pin", "A"))),
    ("A & B | C", ("or", ("and", ("pin", "A"), ("pin", "B")), ("pin", "C"))),
    ("A | B & C", ("or", ("pin", "A"), ("and", ("pin", "B"), ("pin", "C")))),
    ("A ^ B & C", ("xor", ("pin", "A"), ("and", ("pin", "B"), ("pin", "C")))),
    ("A | B ^ C", ("or", ("pin", "A"), ("xor", ("pin", "B"), ("pin", "C")))),
    ("!(A|B)", ("not", ("or", ("pin", "A"), ("pin", "B")))),
    ("1", ("const", 1)),
])
def test_precedence(text, tree):
    print(f"parsing {text}")
    assert parse_function(text, ["A", "B", "C"]) == tree


@pytest.mark.parametrize("text, message", [
    ("A &", "ends early"),
    ("(A", "unclosed"),
    ("A B", "left over"),
    ("Q", "no input pin"),
    ("A + B", "can't read"),
    ("", "empty"),
])
def test_bad_function(text, message):
    with pytest.raises(UtfoldError, match=message):
        parse_function(text, ["A", "B"])


def test_truth_tables():
    xor = parse_function("A ^ B", ["A", "B"])
    assert [evaluate(xor, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [0, 1, 1, 0]
    nand = parse_function("!(A & B)", ["A", "B"])
    assert [evaluate(nand, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 1, 1, 0]


def test_liberty_text():
    assert liberty_function(parse_function("!A", ["A"])) == "!A"
    assert liberty_function(parse_function("A & B | !C", ["A", "B", "C"])) == "((A&B)|!C)"
    assert liberty_function(parse_function("0", [])) == "0"
    assert condition({"A": 1, "B": 0}) == "A&!B"
    assert condition({}) == ""


def table(value):
    return [[value, value + 1e-12], [value + 2e-12, value + 3e-12]]


def arc(related, sense, when, delay):
    return Arc(related, "Y", sense, when, table(delay), table(delay), table(delay / 2),
               table(delay / 2), table(1e-15), table(2e-15))


def library(cells):
    return parse_liberty(write_library(TT, SLEWS, LOADS, cells, ["test library"]))


def find(group, kind, name):
    return next(item for item in group.get_groups(kind) if str(item.args[0]).strip('"') == name)


@pytest.mark.parametrize("rise, fall", [(3e-15, 4e-15), (4e-15, 3e-15)])
def test_capacitance_is_the_greater(rise, fall):
    cell = CellData("inv", "5.8608", {"A": (rise, fall)}, {"Y": "!A"},
                    [arc("A", "negative_unate", None, 1e-10)], [("!A", 1e-11), ("A", 3e-14)])
    pin = find(find(library([cell]), "cell", "inv"), "pin", "A")
    print(f"rise {rise:g}, fall {fall:g}: capacitance {pin['capacitance']}")
    assert float(pin["capacitance"]) == pytest.approx(4e-3)
    assert float(pin["rise_capacitance"]) == pytest.approx(rise * 1e12)


def test_units_and_tables():
    cell = CellData("inv", "5.8608", {"A": (3e-15, 3e-15)}, {"Y": "!A"},
                    [arc("A", "negative_unate", None, 1e-10)], [("!A", 1e-11), ("A", 3e-14)])
    parsed = library([cell])
    assert str(parsed["time_unit"]).strip('"') == "1ns"
    assert str(parsed["leakage_power_unit"]).strip('"') == "1nW"
    inv = find(parsed, "cell", "inv")
    assert float(inv["area"]) == pytest.approx(5.8608)
    assert float(inv["cell_leakage_power"]) == pytest.approx((1e-11 + 3e-14) / 2 * 1e9)
    timing = find(inv, "pin", "Y").get_groups("timing")[0]
    values = timing.get_group("cell_rise").get_array("values")
    assert values[1][0] == pytest.approx(0.102)
    assert "when" not in timing


def test_side_states_and_constants():
    xor = CellData("xor", "10", {"A": (3e-15, 3e-15), "B": (5e-15, 5e-15)}, {"Y": "(A^B)"},
                   [arc("A", "positive_unate", "!B", 1e-10), arc("A", "negative_unate", "B", 2e-10),
                    arc("B", "positive_unate", "!A", 1e-10), arc("B", "negative_unate", "A", 2e-10)],
                   [(condition({"A": a, "B": b}), 1e-11) for a in (0, 1) for b in (0, 1)],
                   ["B drives Y through pass devices"])
    tie = CellData("tie", "9.768", {}, {"HI": "1", "LO": "0"}, [], [(None, 0.0)])
    text = write_library(TT, SLEWS, LOADS, [xor, tie], ["test library"])
    assert "/* B drives Y through pass devices */" in text
    parsed = parse_liberty(text)
    timings = find(find(parsed, "cell", "xor"), "pin", "Y").get_groups("timing")
    assert [str(item["when"]).strip('"') for item in timings] == ["!B", "B", "!A", "A"]
    tie_cell = find(parsed, "cell", "tie")
    assert str(find(tie_cell, "pin", "HI")["function"]).strip('"') == "1"
    assert str(find(tie_cell, "pin", "LO")["function"]).strip('"') == "0"
    assert not find(tie_cell, "pin", "HI").get_groups("timing")


def test_flop_groups():
    from utfold.liberty import Constraint, PinPower, Sequential

    sequential = Sequential("IQ", "D", "CLK", "!RESET_B", "CLK",
                            [Constraint("D", "CLK", "setup_rising", [5e-11, 6e-11], [3e-10, 4e-10]),
                             Constraint("RESET_B", "CLK", "recovery_rising", [4e-11, 5e-11], None)],
                            {("CLK", "high"): 1.9e-10, ("RESET_B", "low"): 2.3e-10},
                            [PinPower("CLK", "!D", [4e-14, 4e-14], [5e-14, 5e-14])])
    clear = Arc("RESET_B", "Q", "positive_unate", None, None, table(3e-10), None, table(2e-10),
                None, table(2e-13), "clear")
    flop = CellData("flop", "37.1184", {"CLK": (3.7e-15, 3.7e-15), "D": (2.7e-15, 2.7e-15),
                                        "RESET_B": (6e-15, 6e-15)},
                    {"Q": "IQ"}, [clear], [("!CLK", 3e-11), ("CLK", -1e-12)], [], sequential)
    cell = find(library([flop]), "cell", "flop")
    ff = cell.get_groups("ff")[0]
    print(ff)
    assert [str(arg) for arg in ff.args] == ["IQ", "IQN"]
    assert str(ff["clear"]).strip('"') == "!RESET_B"
    clock = find(cell, "pin", "CLK")
    assert str(clock["clock"]) == "true" and float(clock["min_pulse_width_high"]) == pytest.approx(0.19)
    power = clock.get_groups("internal_power")[0]
    assert str(power["when"]).strip('"') == "!D"
    setup = find(cell, "pin", "D").get_groups("timing")[0]
    assert str(setup["timing_type"]) == "setup_rising"
    assert setup.get_group("fall_constraint").get_array("values")[0][1] == pytest.approx(0.4)
    recovery = find(cell, "pin", "RESET_B").get_groups("timing")[0]
    assert not recovery.get_groups("fall_constraint")
    timing = find(cell, "pin", "Q").get_groups("timing")[0]
    assert str(timing["timing_type"]) == "clear" and not timing.get_groups("cell_rise")


def clocked_flop(limit):
    from utfold.liberty import Constraint, PinPower, Sequential

    axis = None if limit is None else (SLEWS[0], limit)
    sequential = Sequential("IQ", "D", "CLK", None, "CLK",
                            [Constraint("D", "CLK", "setup_rising", [5e-11, 6e-11], [3e-10, 4e-10])],
                            {("CLK", "high"): 1.9e-10},
                            [PinPower("CLK", None, [4e-14, 4e-14], [5e-14, 5e-14]),
                             PinPower("D", None, [1e-14, 1e-14], [2e-14, 2e-14])],
                            axis, limit)
    clock_q = Arc("CLK", "Q", "non_unate", None, table(3e-10), table(3e-10), table(1e-10),
                  table(1e-10), table(1e-13), table(1e-13), "rising_edge")
    return CellData("flop", "37.1184", {"CLK": (3.7e-15, 3.7e-15), "D": (2.7e-15, 2.7e-15)},
                    {"Q": "IQ"}, [clock_q], [(None, 3e-11)], [], sequential)


def test_clock_limit_gives_the_clock_tables_their_own_axis():
    text = write_library(TT, SLEWS, LOADS, [clocked_flop(80e-12)], ["test library"])
    cell = find(parse_liberty(text), "cell", "flop")
    clock = find(cell, "pin", "CLK")
    print(text[text.index("lu_table_template"):text.index("cell (")])
    assert float(clock["max_transition"]) == pytest.approx(0.08)
    assert "constraint_template_2_to_0p08" in text and 'index_1 ("0.02, 0.08")' in text
    setup = find(cell, "pin", "D").get_groups("timing")[0]
    assert str(setup.get_group("rise_constraint").args[0]) == "constraint_template_2_to_0p08"
    assert str(clock.get_groups("internal_power")[0].get_group("rise_power").args[0]) == \
        "pin_energy_template_2_to_0p08"
    assert str(find(cell, "pin", "D").get_groups("internal_power")[0].get_group(
        "rise_power").args[0]) == "pin_energy_template_2"
    timing = find(cell, "pin", "Q").get_groups("timing")[0]
    assert str(timing.get_group("cell_rise").args[0]) == "delay_template_2x2_to_0p08"


def test_clock_axis_of_the_grid_adds_no_template():
    plain = write_library(TT, SLEWS, LOADS, [clocked_flop(None)], ["test library"])
    assert "max_transition : " not in plain.replace("default_max_transition", "")
    assert "_to_" not in plain
