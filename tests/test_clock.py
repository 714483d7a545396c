# Clock costs: switch-level pass, estimates and the capacitance fit

import os
import re
import shutil
import tempfile
import tomllib
from pathlib import Path

import pytest

from conftest import extracted_netlist, matching_gds
from utfold import clock, structures
from utfold.build import build
from utfold.emit import write_gds
from utfold.fold import fold
from utfold.netlist import UtfoldError, read_cell, read_library
from utfold.order import candidates
from utfold.place import place

CASES = Path("tests/cases/clock")
RUNS = Path("build/clock/flops")

# an estimate must come within this factor of the extracted figure, so a factor of 2 fails
FACTOR = 1.5


def tspc():
    return read_cell("tspc_dff", CASES)


# switch-level pass

def assert_precharge(cell, toggling, still, node="y"):
    """The precharged node toggles with the data held at one level and stays with the other."""
    rates = {level: clock.toggles(cell, case=f"data{level}") for level in (toggling, still)}
    print(f"{cell.name}: data{toggling} toggles {rates[toggling]}, data{still} toggles {rates[still]}")
    assert rates[toggling].get(node) == 1.0
    assert node not in rates[still]


def test_precharged_node_toggles_with_data_low():
    assert_precharge(tspc(), toggling=0, still=1)


def test_swapped_data_levels_are_caught():
    with pytest.raises(AssertionError):
        assert_precharge(tspc(), toggling=1, still=0)


def test_data_high_toggles_nothing():
    assert clock.toggles(tspc(), case="data1") == {}


@pytest.mark.parametrize("case", ["data0", "data1", "toggle"])
def test_unreached_stack_node_never_toggles(case):
    cell = read_cell("tspc_idle", CASES)
    rates = clock.toggles(cell, case=case)
    print(f"tspc_idle {case}: {rates}")
    assert "s1" not in rates
    assert rates == clock.toggles(tspc(), case=case)


@pytest.mark.parametrize("glitch, rate", [
    (0.0, None), (clock.GLITCH_WEIGHT, clock.GLITCH_WEIGHT), (1.0, 1.0)])
def test_glitch_of_last_stage_counts_by_weight(glitch, rate):
    """qn starts to discharge when the clock rises before y falls; only the unit-delay steps see it."""
    rates = clock.toggles(tspc(), case="data0", glitch=glitch)
    print(f"glitch weight {glitch}: {rates}")
    assert rates.get("qn") == rate
    assert rates["y"] == 1.0


def test_toggling_data_moves_output_every_other_cycle():
    rates = clock.toggles(tspc(), case="toggle")
    print(f"toggle: {rates}")
    assert rates["Q"] == 0.5 and rates["x"] == 0.5


def test_floating_node_keeps_its_level():
    cell = read_cell("fight", CASES)
    for level in (0, 1):
        assert clock.settle(cell, {"Y": level}, {"A": 0, "B": 1})[-1]["Y"] == level


def test_floating_node_in_flop_keeps_its_level():
    cell = tspc()
    held = clock.settle(cell, {}, {"CLK": 0, "D": 0})[-1]
    assert held["x"] == 1
    assert clock.settle(cell, held, {"CLK": 1, "D": 0})[-1]["x"] == 1


def test_fight_gives_x():
    cell = read_cell("fight", CASES)
    for start in (0, 1):
        assert clock.settle(cell, {"Y": start}, {"A": 1, "B": 0})[-1]["Y"] == clock.X


def test_x_in_steady_state_fails():
    cell = read_cell("clocked_fight", CASES)
    with pytest.raises(UtfoldError, match=r"node Y is X in the steady state of data0"):
        clock.toggles(cell, case="data0")


@pytest.mark.parametrize("levels, count", [
    ([0, clock.X, 1], 1), ([1, clock.X, 1], 0), ([0, clock.X, 0], 0), ([clock.X, 1], 0),
    ([clock.X, 0, clock.X], 0), ([0, 1, 0, 1], 2)])
def test_x_is_never_a_rise(levels, count):
    assert clock.rises(levels) == count


def test_input_without_level_fails():
    with pytest.raises(UtfoldError, match="input D has no level"):
        clock.settle(tspc(), {}, {"CLK": 0})


@pytest.mark.parametrize("limit, passes", [(4, True), (3, False)])
def test_settle_step_limit(limit, passes):
    """Four inverters need four steps to pass a new input level."""
    cell = read_cell("chain", CASES)
    start = clock.settle(cell, {}, {"A": 0})[-1]
    if passes:
        assert clock.settle(cell, start, {"A": 1}, limit=limit)[-1]["Y"] == 1
    else:
        with pytest.raises(UtfoldError, match=f"does not settle within {limit} steps"):
            clock.settle(cell, start, {"A": 1}, limit=limit)


def test_odd_observed_cycles_refused_for_toggling_data():
    with pytest.raises(UtfoldError, match="whole periods"):
        clock.toggles(tspc(), case="toggle", observed=3)


@pytest.mark.parametrize("values, key", [
    ({"data0": 1.0, "data1": 2.0}, "data1"),
    ({"data1": 2.0, "data0": 1.0}, "data1"),
    ({"data0": 2.0, "data1": 1.0}, "data0"),
    ({"data1": 1.0, "data0": 2.0}, "data0"),
    ({"data1": 1.0, "data0": 1.0}, "data0"),
])
def test_larger_in_both_orders(values, key):
    assert clock.larger(values) == key


@pytest.mark.parametrize("internal, case", [
    ({"data0": 0.3, "data1": 0.1, "toggle": 0.2}, "data0"),
    ({"data1": 0.1, "data0": 0.3, "toggle": 0.2}, "data0"),
    ({"data0": 0.1, "data1": 0.3, "toggle": 0.2}, "data1"),
    ({"data1": 0.3, "data0": 0.1, "toggle": 0.2}, "data1"),
])
def test_activity0_is_the_larger_data_level(internal, case):
    energy = clock.Energy(internal, 0.05, {}, {})
    assert energy.activity0 == (case, 0.3)
    assert energy.total(0) == pytest.approx(0.35)
    assert energy.total(1) == pytest.approx(0.25)


@pytest.mark.parametrize("internal, activity, value", [
    ({"data0": 0.3, "data1": 0.1, "toggle": 0.2}, 0, 0.35),
    ({"data0": 0.1, "data1": 0.2, "toggle": 0.3}, 1, 0.35),
    ({"toggle": 0.3, "data1": 0.2, "data0": 0.1}, 1, 0.35),
    ({"toggle": 0.2, "data1": 0.1, "data0": 0.3}, 0, 0.35),
])
def test_worst_activity_in_both_orders(internal, activity, value):
    worst = clock.Energy(internal, 0.05, {}, {}).worst
    assert worst[0] == activity and worst[1] == pytest.approx(value)


def test_default_stimulus_holds_reset_inactive(tmp_path):
    cell = read_cell("uf_tspc_dffr_1", flop_cells("uf_tspc_dffr_1", tmp_path))
    stimulus = clock.default_stimulus(cell)
    assert (stimulus.clock, stimulus.data, stimulus.held) == ("CLK", "D", (("RESET_B", 1),))


# ngspice output

def test_ngspice_log_reads(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: no compatibility mode\nutfold pin rise=-1.2e-14 fall=1.3e-14\n")
    found = clock.read_results(path, ["pin"], ["rise", "fall"])
    assert found == {"pin": {"rise": -1.2e-14, "fall": 1.3e-14}}


@pytest.mark.parametrize("text, message", [
    ("", "no result for pin"),
    ("utfold pin rise=-1.2e-14\n", "pin has no fall"),
    ("utfold pin rise=$&pin_rise fall=1e-15\n", "pin rise is '\\$&pin_rise', not a number"),
    ("utfold pin rise=nan fall=1e-15\n", "pin rise is nan"),
    ("Error: no such vector vclk\n", "ngspice reports"),
    ("utfold pin rise=1 fall=1\nutfold pin rise=1 fall=1\n", "pin appears twice"),
    ("utfold pin rise=1 fall=1 drift=2\n", "can't read 'drift=2'"),
])
def test_bad_ngspice_log_names_it(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(UtfoldError, match=re.escape(str(path)) + ".*" + message):
        clock.read_results(path, ["pin"], ["rise", "fall"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UtfoldError, match="ngspice is not on PATH"):
        clock.run_ngspice("* empty\n.end\n", tmp_path / "run", "empty")


def test_missing_models_fail(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(UtfoldError, match="no model library /nokit/"):
        clock.model_file()


def test_unknown_corner_fails():
    with pytest.raises(UtfoldError, match="no corner nokit"):
        clock.model_file("nokit")


# per-unit values

def test_committed_units_read():
    units = clock.read_units()
    print(units)
    assert set(units) == set(clock.QUANTITIES)
    header = clock.UNITS_FILE.read_text().splitlines()[0]
    assert structures.FIT_COMMAND in header


def test_missing_units_file_names_it(tmp_path):
    with pytest.raises(UtfoldError, match=re.escape(str(tmp_path / "none.toml"))):
        clock.read_units(tmp_path / "none.toml")


def test_garbled_units_file_names_it(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[units]\nli1_um = = 0.1\n")
    with pytest.raises(UtfoldError, match=re.escape(str(path))):
        clock.read_units(path)


def units_text(**changes):
    values = {name: 0.1 for name in clock.QUANTITIES} | changes
    return "[units]\n" + "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.mark.parametrize("value, passes", [(1e-9, True), (0.0, False), (-0.1, False)])
def test_unit_must_be_positive(tmp_path, value, passes):
    path = tmp_path / "units.toml"
    path.write_text(units_text(met1_um=value))
    if passes:
        assert clock.read_units(path)["met1_um"] == value
    else:
        with pytest.raises(UtfoldError, match="met1_um"):
            clock.read_units(path)


def test_missing_unit_fails(tmp_path):
    path = tmp_path / "units.toml"
    path.write_text(units_text().replace("mcons = 0.1\n", ""))
    with pytest.raises(UtfoldError, match="units.mcons is missing"):
        clock.read_units(path)


# estimates

def flat_units():
    return {name: 1.0 for name in clock.QUANTITIES}


def test_order_view_draws_what_place_draws():
    cell = tspc()
    for order in candidates(fold(cell), clock=cell.clock)[:20]:
        placement = place(cell, order)
        assert [(kind, index, box) for kind, index, box in clock._finger_boxes(order.columns)] == \
            [(kind, index, (x0, y0, x1, y1)) for kind, index, x0, y0, x1, y1 in placement.diffusion]
        assert clock.contacted_slots(cell, order.columns) == \
            {(contact.kind, contact.slot) for contact in placement.contacts}


def test_gate_part_is_clocked_width():
    cell = tspc()
    order = candidates(fold(cell), clock=cell.clock)[0]
    estimate = clock.pin_capacitance(cell, clock.view_from_order(cell, order.columns), flat_units())
    widths = {kind: sum(device.width for device in cell.devices
                        if device.gate == "CLK" and device.kind == kind) / 1000 for kind in "np"}
    assert estimate.quantities["n_gate_um"] == pytest.approx(widths["n"])
    assert estimate.quantities["p_gate_um"] == pytest.approx(widths["p"])


def test_order_and_layout_estimates_agree():
    cell, layout = build("tspc_dff", CASES)
    model = clock.ClockModel(cell)
    order = candidates(fold(cell), cell.dynamic, cell.clock)[0]
    before = model.pin(clock.view_from_order(cell, order.columns)).total
    after = model.pin(clock.view_from_layout(cell, layout)).total
    print(f"tspc_dff clock pin: {before:.3f} fF from the order, {after:.3f} fF from the layout")
    assert after == pytest.approx(before, rel=0.2)


def split_clock(columns):
    """The same order with every clocked column that pairs a P and an N finger split in two."""
    from utfold.order import Column
    split = []
    for column in columns:
        if column.gate == "CLK" and column.n and column.p:
            split += [Column("CLK", column.n, None), Column("CLK", None, column.p)]
        else:
            split.append(column)
    return split


def test_paired_clock_columns_cost_less_than_split():
    """Clocked P and N fingers in one column share a poly strip and its contact."""
    cell = tspc()
    columns = candidates(fold(cell), clock=cell.clock)[0].columns
    units = clock.read_units()
    paired = clock.pin_capacitance(cell, clock.view_from_order(cell, columns), units)
    split = clock.pin_capacitance(cell, clock.view_from_order(cell, split_clock(columns)), units)
    print(f"paired {paired.total:.3f} fF {paired.quantities}")
    print(f"split {split.total:.3f} fF {split.quantities}")
    assert paired.quantities["poly_contacts"] < split.quantities["poly_contacts"]
    assert paired.total < split.total


def test_pin_without_clock_fails():
    cell = read_cell("chain", CASES)
    with pytest.raises(UtfoldError, match="no clock pin"):
        clock.pin_capacitance(cell, clock.View("chain"), flat_units())


# capacitance fit

def test_configuration_lists_every_structure():
    names = [structure.name for structure in structures.structures()]
    assert structures.configured_cells() == names
    config = tomllib.loads(structures.CONFIG.read_text())
    assert "include" not in config


@pytest.mark.parametrize("name, quantity, value", [
    ("ufcap_li1_20", "li1_um", 20.0),
    ("ufcap_met1_5", "met1_um", 5.0),
    ("ufcap_mcon_5", "mcons", 5.0),
    ("ufcap_mcon_5", "li1_um", 10.0),
    ("ufcap_poly_strip_column", "poly_um2", 3.455 * 0.5),
    ("ufcap_poly_strip_column", "poly_contacts", 1.0),
    ("ufcap_poly_strip_pad", "li1_um", 0.0),
])
def test_drawn_structures_measure_as_meant(name, quantity, value):
    structure = next(item for item in structures.structures() if item.name == name)
    layout = structures.draw(structure)
    view = clock.view_from_layout(structures._stand_in(structure), layout)
    assert clock.measure(view, "A")[quantity] == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("count, passes", [(11, True), (12, False)])
def test_mcons_must_fit_their_wire(count, passes):
    structure = structures.Structure(f"ufcap_mcon_{count}", "mcon", 10, count)
    if passes:
        assert sum(1 for shape in structures.draw(structure).shapes if shape.layer == "mcon") == count
    else:
        with pytest.raises(UtfoldError, match=f"{count} mcons don't fit"):
            structures.draw(structure)


def drawn_li1(tmp_path):
    structure = next(item for item in structures.structures() if item.name == "ufcap_li1_2")
    layout = structures.draw(structure)
    gds = tmp_path / "gds" / f"{structure.name}.gds"
    write_gds(layout, gds)
    return layout, gds, tmp_path / f"{structure.name}.spice"


def test_drawn_structure_matches_its_gds(tmp_path):
    layout, gds, netlist = drawn_li1(tmp_path)
    netlist.write_text("* extracted after drawing\n")
    structures.check_drawn(layout, gds, netlist)


def test_netlist_older_than_gds_fails(tmp_path):
    layout, gds, netlist = drawn_li1(tmp_path)
    netlist.write_text("* extracted before drawing\n")
    stamp = gds.stat().st_mtime
    os.utime(netlist, (stamp - 1, stamp - 1))
    with pytest.raises(UtfoldError, match="is older than"):
        structures.check_drawn(layout, gds, netlist)


def test_changed_drawing_fails(tmp_path):
    layout, gds, netlist = drawn_li1(tmp_path)
    netlist.write_text("* extracted after drawing\n")
    layout.add("li1", 720, 1950, 2725, 2120, "A")
    with pytest.raises(UtfoldError, match="differs from what"):
        structures.check_drawn(layout, gds, netlist)


def test_deck_holds_every_net_it_does_not_swing():
    netlists = {"ufcap_li1_2": structures.Extracted(
        ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR"), (),
        (("Cw0", "A", "B", 1e-16), ("Cw1", "A", "C", 1e-16), ("Cw2", "A", "VNB", 1e-16)))}
    text, slots = structures.deck(netlists, {"ufcap_li1_2": ["A"]}, "models.spice")
    assert [net for _, owner, net in slots if owner == "ufcap_li1_2"] == ["A"]
    assert "vs0_B s0_B 0 0\n" in text and "vs0_C s0_C 0 0\n" in text
    assert "vs0_A s0_A 0 pwl(" in text


def test_extracted_netlist_reads():
    found = structures.read_extracted(CASES / "stack.spice", "ufcap_n_stack_042")
    assert found.ports[:4] == ("D", "G1", "G2", "S")
    assert len(found.devices) == 2
    assert found.nets == ["D", "G1", "G2", "S", "m"]
    assert ("Cw2", "G1", "VNB", 3e-17) in found.capacitors


def test_missing_extracted_netlist_names_it(tmp_path):
    path = tmp_path / "ufcap_li1_2.spice"
    with pytest.raises(UtfoldError, match=re.escape(str(path))):
        structures.read_extracted(path, "ufcap_li1_2")


@pytest.mark.parametrize("name, line", [
    ("garbled_value.spice", ":6:"),
    ("garbled_device.spice", ":4:"),
    ("no_ends.spice", "no .ends"),
])
def test_garbled_extracted_netlist_names_it(name, line):
    path = CASES / name
    where = f"{path}{line}" if line.startswith(":") else str(path)
    with pytest.raises(UtfoldError, match=re.escape(where)):
        structures.read_extracted(path, "ufcap_n_stack_042")


def test_fit_fails_on_missing_netlist(tmp_path):
    first = structures.structures()[0].name
    with pytest.raises(UtfoldError, match=re.escape(str(tmp_path / f"{first}.spice"))):
        structures.fit(extracted=tmp_path, units_file=tmp_path / "units.toml")
    assert not (tmp_path / "units.toml").exists()


def test_fit_fails_on_garbled_netlist(tmp_path):
    first = structures.structures()[0].name
    (tmp_path / f"{first}.spice").write_text(f".subckt {first} A VGND VNB VPB VPWR\nCw0 A\n.ends\n")
    with pytest.raises(UtfoldError, match=re.escape(f"{tmp_path / first}.spice:2:")):
        structures.fit(extracted=tmp_path, units_file=tmp_path / "units.toml")


def test_solve_recovers_known_values():
    names = ["li1_um", "mcons"]
    rows = [{"li1_um": 2.0, "mcons": 0.0}, {"li1_um": 10.0, "mcons": 1.0}, {"li1_um": 10.0, "mcons": 5.0}]
    targets = [0.2, 1.05, 1.25]
    values, residuals = structures.solve(rows, targets, names)
    assert values == pytest.approx({"li1_um": 0.1, "mcons": 0.05})
    assert max(abs(value) for value in residuals) < 1e-9


def test_solve_refuses_inseparable_values():
    rows = [{"li1_um": 2.0, "mcons": 0.0}, {"li1_um": 4.0, "mcons": 0.0}]
    with pytest.raises(UtfoldError, match="don't separate"):
        structures.solve(rows, [0.2, 0.4], ["li1_um", "mcons"])


def test_solve_refuses_negative_value():
    rows = [{"li1_um": 1.0, "mcons": 0.0}, {"li1_um": 1.0, "mcons": 1.0}]
    with pytest.raises(UtfoldError, match="fitted mcons"):
        structures.solve(rows, [0.2, 0.1], ["li1_um", "mcons"])


@pytest.mark.parametrize("residual, passes", [
    (0.149, True), (-0.149, True), (0.151, False), (-0.151, False)])
def test_residual_limit(residual, passes):
    labels = ["a", "b"]
    residuals = [0.01, residual]
    if passes:
        assert structures.check_residuals(labels, residuals) == ("b", residual)
    else:
        with pytest.raises(UtfoldError, match="b is"):
            structures.check_residuals(labels, residuals)


@pytest.mark.parametrize("residuals, worst", [([0.02, -0.05], "b"), ([-0.05, 0.02], "a")])
def test_worst_residual_in_both_orders(residuals, worst):
    assert structures.check_residuals(["a", "b"], residuals)[0] == worst


# estimate against the extracted cell

def within(estimate, figure, factor=FACTOR):
    return figure / factor <= estimate <= figure * factor


@pytest.mark.parametrize("estimate, passes", [
    (1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_within_factor(estimate, passes):
    assert within(estimate, 1.0) is passes


def flop_cells(name, run):
    """cells/ once library.toml lists the flop, else a folder in run with a copy of its
    schematic and its entry from tests/cases/clock/flops.toml."""
    if name in read_library("cells/library.toml").get("cell", {}):
        return Path("cells")
    entry = tomllib.loads((CASES / "flops.toml").read_text())["cell"].get(name)
    if entry is None:
        raise AssertionError(f"{name} is in neither cells/library.toml nor {CASES / 'flops.toml'}")
    folder = run / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path("cells") / f"{name}.spice", folder / f"{name}.spice")
    pins = ", ".join(f'{pin} = "{role}"' for pin, role in entry["pins"].items())
    (folder / "library.toml").write_text(f'[cell.{name}]\nkind = "{entry["kind"]}"\npins = {{ {pins} }}\n')
    return folder


def check_flop(name):
    """Build a flop, check it against build/gds, read its netlist from make extract, and hold
    the clock-pin and clock-energy estimates from its layout to the extracted cell's figures
    within FACTOR.
    The folder is removed after a pass and kept after a failure."""
    RUNS.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=RUNS))
    found = compare_flop(name, run)
    shutil.rmtree(run)
    return found


def compare_flop(name, run):
    cells = flop_cells(name, run)
    cell, layout = build(name, cells)
    matching_gds(name, layout, run)
    netlist = extracted_netlist(name)
    print(f"{name}: reading {netlist}")
    measured = clock.measure_extracted(cell, netlist, run / "spice")

    model = clock.ClockModel(cell)
    view = clock.view_from_layout(cell, layout)
    pin = model.pin(view).total
    energy = model.energy(view)
    order = candidates(fold(cell), cell.dynamic, cell.clock)[0]
    before = model.pin(clock.view_from_order(cell, order.columns)).total
    print(f"{name}: clock pin estimate {before:.3f} fF from the best order, {pin:.3f} fF from the layout")
    for (case, edge), figure in sorted(measured.pin.items()):
        print(f"{name}: clock pin {case} {edge} extracted {figure:.3f} fF")
    for case in clock.CASES:
        print(f"{name}: internal energy {case} extracted {measured.internal[case]:.4f} pJ, "
              f"estimate {energy.internal[case]:.4f} pJ")
    print(f"{name}: clock pin energy estimate {energy.pin:.4f} pJ")
    for (case, edge), figure in measured.pin.items():
        if case != "toggle":
            for estimate in (before, pin):
                assert within(estimate, figure), \
                    f"{name}: clock pin {case} {edge}: {estimate:.3f} against {figure:.3f} fF"
    held = measured.internal[clock.larger({case: measured.internal[case] for case in ("data0", "data1")})]
    assert within(energy.activity0[1], held), \
        f"{name}: activity 0 energy {energy.activity0} against {held:.4f} pJ"
    assert within(energy.activity1, measured.internal["toggle"])
    return measured, pin, energy


# listed in signoff/pending: the glitch weight was fitted to the qn dip of the flop as first drawn
MISSES = {"uf_tspc_dffr_1": "listed miss plan:clock-glitch-weight, data-0 energy estimate 1.9 times "
                            "the extracted figure since the output inverter grew"}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name]))
    if name in MISSES else name for name in ["uf_tspc_dffr_1"]])
def test_flop_estimates_against_extraction(name):
    check_flop(name)


def test_missing_extracted_flop_names_it(tmp_path):
    cell = tspc()
    with pytest.raises(UtfoldError, match=re.escape(str(tmp_path / "tspc_dff.spice"))):
        clock.measure_extracted(cell, tmp_path / "tspc_dff.spice", tmp_path / "run")
