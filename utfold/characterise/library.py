# Liberty of the characterised cells

from ..liberty import (Arc, CellData, Constraint, PinPower, Sequential, condition, greatest,
                       liberty_function)
from ..netlist import UtfoldError
from .power import LEAK_DRIFT, LEAK_DRIFT_FLOOR, LEAK_SETTLE, LEAK_WINDOW
from .runner import KEPT, LEAKAGE_FLOOR, PHASE, SLEW_HIGH, SLEW_LOW, _static_ramp
from .sequential import PUSH_OUT, constraint_load


def settled(where, state, late, early):
    """Refuse a leakage whose last two windows differ by more than LEAK_DRIFT."""
    if abs(late - early) > LEAK_DRIFT * abs(late) + LEAK_DRIFT_FLOOR:
        raise UtfoldError(f"{where}: leakage when {condition(state)} is {early:g} W and then "
                          f"{late:g} W, not settled")


def flop_cell(target, corner, results, slews, loads):
    """Liberty data of a flop from its tables at one corner."""
    flop, output = target.flop, target.outputs[0]
    clock_q = results[("clock_q", flop.clock, "", ())]
    arcs = [Arc(flop.clock, output, "non_unate", None, clock_q["cell_rise"], clock_q["cell_fall"],
                clock_q["rise_transition"], clock_q["fall_transition"], clock_q["rise_energy"],
                clock_q["fall_energy"], "rising_edge")]
    constraints = [Constraint(pin, flop.clock, f"{kind}_rising",
                              worst_case(flop, results, kind, pin, "rise"),
                              worst_case(flop, results, kind, pin, "fall"), flop.when(pin))
                   for kind in ("setup", "hold") for pin in flop.data]
    widths = {(flop.clock, "high"): results[("pulse", flop.clock, "high", ())]["value"],
              (flop.clock, "low"): results[("pulse", flop.clock, "low", ())]["value"]}
    if flop.clear:
        clear = results[("clear", flop.clear, "", ())]
        sense = "positive_unate" if flop.clear_level == 0 else "negative_unate"
        arcs.append(Arc(flop.clear, output, sense, None, None, clear["cell_fall"], None,
                        clear["fall_transition"], None, clear["fall_energy"], "clear"))
        release = "rise" if flop.released else "fall"
        for kind in ("recovery", "removal"):
            values = results[(kind, flop.clear, release, ())]["values"]
            constraints.append(Constraint(flop.clear, flop.clock, f"{kind}_rising",
                                          values if release == "rise" else None,
                                          values if release == "fall" else None))
        level = "high" if flop.clear_level else "low"
        widths[(flop.clear, level)] = results[("pulse", flop.clear, level, ())]["value"]
    static = results[("flop_static", None, "", ())]
    inputs = {pin: static["capacitance"][pin] for pin in target.inputs}
    leakage, returning = [], []
    for state, late, early in static["leakage"]:
        settled(f"{corner.name} {target.name}", state, late, early)
        if late < -LEAKAGE_FLOOR:
            returning.append(f"{condition(state)} ({late * 1e12:.1f} pW)")
        leakage.append((condition(state), late))
    power = [PinPower(pin, when, rises, falls) for pin, when, rises, falls in static["power"]]
    sequential = Sequential(flop.state, liberty_function(flop.next_state), flop.clock,
                            f"!{flop.clear}" if flop.clear and flop.clear_level == 0 else flop.clear,
                            flop.clock, constraints, widths, power, flop.clock_slews(slews),
                            flop.clock_limit)
    notes = [f"Every run first clocks in a level. A TSPC cell has no DC state, so each leakage "
             f"state is the power of every source averaged over the last {LEAK_WINDOW * 1e9:g} ns "
             f"of a {LEAK_SETTLE * 1e6:g} us transient after the last edge.",
             f"{flop.clear} to {output} is the slowest of {flop.clock} and {flop.main} at either "
             f"level, from a stored 1."] if flop.clear else []
    if len(flop.data) > 1:
        notes.append(side_note(flop))
    if returning:
        notes.append(f"Leakage is below zero when {', '.join(returning)}: a floating node that "
                     f"the clock edge drove below VGND is still recovering at the end of the "
                     f"phase, and the cell returns that charge to the sources.")
    return CellData(target.name, target.area, inputs, {output: flop.state}, arcs, leakage, notes,
                    sequential)


def worst_case(flop, results, kind, pin, edge):
    """A data pin's constraint at each clock slew, the greatest over its side states."""
    tables = [results[(kind, pin, edge, tuple(side.items()))]["values"]
              for side in flop.cases(pin)]
    return [greatest(values) for values in zip(*tables)]


def side_note(flop):
    """How the side states of a flop with several data pins were chosen."""
    parts = []
    for pin in flop.data:
        cases = [condition(side) for side in flop.cases(pin)]
        if len(cases) == 1:
            parts.append(f"{pin} with {cases[0]}")
        else:
            parts.append(f"{pin} with {' and with '.join(cases)}, the greater of the two")
    return (f"Setup and hold are taken for {'; '.join(parts)}. Internal power of each data pin "
            f"is given in either clock phase for each level of the other data pins, and clock "
            f"internal power for each level of the data pins.")


def flop_notes(slews, loads):
    data = _static_ramp(slews) * (SLEW_HIGH - SLEW_LOW)
    return [f"Flop constraints are taken with data and asynchronous edges of {data * 1e9:g} ns "
            f"and {constraint_load(loads) * 1e12:g} pF on the output.",
            f"A setup, hold or recovery sample fails on a clock-to-output push-out over "
            f"{PUSH_OUT:.0%}, or when the output leaves {KEPT:.0%} of its captured level before "
            f"the end of a {PHASE * 1e6:g} us phase. A removal sample fails when the output "
            f"leaves {KEPT:.0%} of its reset level in the edge or the {PHASE * 1e6:g} us after it.",
            f"A minimum pulse width is the shortest pulse, with {min(slews) * 1e9:g} ns edges, "
            f"after which the flop still stores. Clock internal power is given with the data "
            f"held at each level."]
