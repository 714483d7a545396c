# Liberty internal energy against a whole cycle of supply energy

import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import extracted_netlist, printed_figure
from utfold.liberty import Corner
from utfold.models import cut

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "energy"
CORNERS = {"tt": Corner("tt", "tt", 3.3, 25.0), "ss": Corner("ss", "ss", 3.0, 100.0)}
TOLERANCE = 0.05

# cell, deck, related pin, side condition, the states of the high and the low window
ARCS = {"uf_buf_1 A": ("uf_buf_1", "buf_cycle.sp", "A", None, "A", "!A"),
        "uf_xor2_1 B when A": ("uf_xor2_1", "xor_cycle.sp", "B", "A", "A&B", "A&!B")}

# the centre of the grid at both corners, and its slowest slew and largest load at ss
ROWS = [("uf_buf_1 A", "tt", 0.25e-9, 15e-15),
        ("uf_buf_1 A", "ss", 0.25e-9, 15e-15),
        ("uf_xor2_1 B when A", "tt", 0.25e-9, 15e-15),
        ("uf_xor2_1 B when A", "ss", 0.25e-9, 15e-15),
        ("uf_xor2_1 B when A", "ss", 2.5e-9, 150e-15)]


class LibertyError(Exception):
    pass


def find_cell(library, name):
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == name]
    if len(cells) != 1:
        raise LibertyError(f"{len(cells)} cells named {name}")
    return cells[0]


def template_index(library, name):
    """index_1 and index_2 of a power template, in ns and pF."""
    found = [group for group in library.get_groups("power_lut_template")
             if str(group.args[0]).strip('"') == name]
    if len(found) != 1:
        raise LibertyError(f"{len(found)} power templates named {name}")
    return [[float(value) for value in found[0].get_array(key)[0]] for key in ("index_1", "index_2")]


def internal_energy(library, name, related, when, kind, slew, load):
    """One entry in pJ of the Y output's rise_power or fall_power of an arc, at a grid point."""
    output = [pin for pin in find_cell(library, name).get_groups("pin") if str(pin.args[0]) == "Y"]
    if len(output) != 1:
        raise LibertyError(f"{name} has no pin Y")
    groups = [group for group in output[0].get_groups("internal_power")
              if str(group["related_pin"]).strip('"') == related
              and (None if group["when"] is None else str(group["when"]).strip('"')) == when]
    if len(groups) != 1:
        raise LibertyError(f"{name}: {len(groups)} internal_power groups of {related} when {when}")
    table = groups[0].get_groups(kind)
    if len(table) != 1:
        raise LibertyError(f"{name}: no {kind} of {related} when {when}")
    slews, loads = template_index(library, str(table[0].args[0]))
    values = table[0].get_array("values")
    try:
        return values[slews.index(slew * 1e9)][loads.index(load * 1e12)]
    except ValueError:
        raise LibertyError(f"{name}: no grid point at {slew:g} s and {load:g} F") from None


def leakage(library, name, when):
    """The leakage in nW of one state."""
    found = [float(group["value"]) for group in find_cell(library, name).get_groups("leakage_power")
             if str(group["when"]).strip('"') == when]
    if len(found) != 1:
        raise LibertyError(f"{name}: {len(found)} leakage states {when}")
    return found[0]


def liberty_cycle(library, arc, vdd, slew, load, window):
    """rise + fall + C VDD^2 + each state's leakage over its window, in fJ."""
    name, _, related, when, high, low = arc
    rise = internal_energy(library, name, related, when, "rise_power", slew, load)
    fall = internal_energy(library, name, related, when, "fall_power", slew, load)
    leaking = (leakage(library, name, high) + leakage(library, name, low)) * 1e-9 * window
    return (rise + fall) * 1e3 + (load * vdd * vdd + leaking) * 1e15


def simulate(arc, corner, slew, load, folder):
    """Supply energy in fJ over the whole cycle of the second deck, and its window in s."""
    name, deck = arc[:2]
    shutil.copy(CASES / deck, folder)
    shutil.copy(extracted_netlist(name), folder)
    (folder / "corner.spice").write_text(
        f'.include "{cut(corner.process)}"\n.temp {corner.temp:g}\n'
        f".param vdd={corner.vdd:g} slew={slew:g} load={load:g}\n")
    print(f"running {deck} at {corner.name}, {slew * 1e9:g} ns, {load * 1e15:g} fF")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {key: printed_figure(result.stdout, key, deck)
               for key in ("window_ns", "charge", "high", "low")}
    assert figures["high"] > 0.99 * corner.vdd and figures["low"] < 0.01 * corner.vdd, figures
    return -figures["charge"] * corner.vdd * 1e15, figures["window_ns"] * 1e-9


@pytest.mark.parametrize("label, corner, slew, load", ROWS)
def test_whole_cycle_supply_energy(label, corner, slew, load, tmp_path):
    arc = ARCS[label]
    library = parse_liberty((ROOT / "lib" / f"utfold_{corner}.lib").read_text())
    supplied, window = simulate(arc, CORNERS[corner], slew, load, tmp_path)
    expected = liberty_cycle(library, arc, CORNERS[corner].vdd, slew, load, window)
    print(f"{label} at {corner}: {supplied:.1f} fJ from the supplies, {expected:.1f} fJ from "
          f"the Liberty (rise + fall + C VDD^2 + leakage)")
    assert expected == pytest.approx(supplied, rel=TOLERANCE)


# the readers on a small library

LIBRARY = """library (test) {
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.25, 2.5");
    index_2 ("0.015, 0.15");
  }
  cell (uf_xor2_1) {
    leakage_power () {
      when : "A&B";
      value : 2;
    }
    leakage_power () {
      when : "A&!B";
      value : 1;
    }
    pin (Y) {
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        fall_power (energy) {
          values ("0.05, 0.06", "0.07, 0.08");
        }
      }
    }
  }
}
"""


def test_readers_take_the_named_point_and_state():
    library = parse_liberty(LIBRARY)
    arc = ARCS["uf_xor2_1 B when A"]
    assert internal_energy(library, "uf_xor2_1", "B", "A", "rise_power", 2.5e-9, 15e-15) == 0.03
    assert internal_energy(library, "uf_xor2_1", "B", "A", "fall_power", 0.25e-9, 150e-15) == 0.06

    # unequal leakage in the two states, so a swap of windows would show
    expected = (0.02 + 0.06) * 1e3 + (150e-15 * 9 + (2 + 1) * 1e-9 * 10e-9) * 1e15
    assert liberty_cycle(library, arc, 3.0, 0.25e-9, 150e-15, 10e-9) == pytest.approx(expected)


@pytest.mark.parametrize("change, message", [
    (('when : "A";', 'when : "!A";'), "0 internal_power groups"),
    (("fall_power (energy)", "fall_power_x (energy)"), "no fall_power"),
    (('index_2 ("0.015, 0.15")', 'index_2 ("0.016, 0.15")'), "no grid point"),
    (('when : "A&!B";', 'when : "!A&!B";'), "0 leakage states A&!B"),
    (("power_lut_template (energy)", "power_lut_template (other)"), "0 power templates"),
])
def test_missing_entries_fail(change, message):
    library = parse_liberty(LIBRARY.replace(*change))
    with pytest.raises(LibertyError, match=message):
        liberty_cycle(library, ARCS["uf_xor2_1 B when A"], 3.0, 0.25e-9, 15e-15, 10e-9)


def test_garbled_liberty_fails():
    with pytest.raises(Exception):
        parse_liberty(LIBRARY.replace("values (", "values ((", 1))
