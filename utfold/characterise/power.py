# Flop power and leakage
from itertools import product

from ..liberty import condition, greatest
from ..netlist import UtfoldError
from .runner import (GRID_AFTER, GRID_BEFORE, GRID_STEP, KEPT, SETTLE, START, Stimulus, TAIL_STEP,
                     _energy, _energy_keys, _find, _full, _run, _settled, _static_ramp, _text,
                     internal_energy)
from .targets import states


# A floating node that the last clock edge drove past a rail recovers over microseconds, and at the
# end of a 5 us phase the supply current still moves by more than 10% in 100 ns. 20 us is well
# within the stopped-clock hold time at tt and ss, and the run checks that Q still holds.
LEAK_SETTLE = 20e-6
LEAK_WINDOW = 100e-9
LEAK_DRIFT = 0.1
LEAK_DRIFT_FLOOR = 1e-12


def _toggle(job, pin, levels, clock_high, ramp, prime):
    """A stimulus that stores levels' data, then raises and lowers pin; its two windows."""
    flop, vdd = job.cell.flop, job.corner.vdd
    stimulus = Stimulus(vdd, levels)
    moment = stimulus.edge(flop.clock, 1, START + prime, prime) + prime + SETTLE
    if not clock_high:
        moment = stimulus.edge(flop.clock, 0, moment, prime) + prime + SETTLE
    first = stimulus.edge(pin, 1 - levels[pin], moment + ramp, ramp)
    second = stimulus.edge(pin, levels[pin], first + ramp + SETTLE, ramp)
    stop = second + ramp / 2 + SETTLE
    return stimulus, (first - ramp / 2, second - ramp / 2), (second - ramp / 2, stop)


def _pin_sample(job, session, stimulus, pin, windows, load, stored):
    """Energy of a pin's two edges and its rise and fall capacitance, charge over swing.

    The output is checked at the end of both windows.
    """
    vdd, output = job.corner.vdd, job.cell.outputs[0]
    commands = _run(stimulus, load, output, windows[1][1], GRID_STEP)
    keys = set()
    for name, (start, end) in zip(("a", "b"), windows):
        commands += _energy(name, start, end)
        commands += [f"meas tran {name}_pin integ i(vin_{pin.lower()}) from={_text(start)} "
                     f"to={_text(end)}", _find(f"{name}_end", output, end)]
        keys |= _energy_keys(name) | {f"{name}_pin", f"{name}_end"}
    values = session.sample(commands, keys)
    for name in ("a", "b"):
        _settled(job, f"a {pin} window", values[f"{name}_end"], stored, vdd)
    energies = [internal_energy(values, name, vdd, *window)
                for name, window in zip(("a", "b"), windows)]

    # a source's current is positive while the pin gives charge back
    if stimulus.points[pin][0][1] == 0:
        return energies, (-values["a_pin"] / vdd, values["b_pin"] / vdd)
    return energies, (-values["b_pin"] / vdd, values["a_pin"] / vdd)


def leakage_frame(slews):
    prime = _static_ramp(slews)
    first = START + prime
    second = first + prime + SETTLE
    third = second + prime + SETTLE
    return prime, (first, second, third), third + prime + LEAK_SETTLE


def static_windows(job, slews, loads):
    prime, edges, _ = leakage_frame(slews)
    return [(moment - prime / 2 - GRID_BEFORE, moment + prime / 2 + GRID_AFTER) for moment in edges]


def flop_static(job, slews, loads, session):
    """Pin capacitance and internal power of the inputs, and leakage in every input state."""
    flop, vdd = job.cell.flop, job.corner.vdd
    prime = _static_ramp(slews)
    middle = slews[len(slews) // 2]

    # the clock pin's charge is taken at the grid's middle slew, or the nearest below the limit
    clocking = flop.clock_slews(slews)
    clock_middle = min(clocking, key=lambda slew: abs(slew - middle))
    load = min(loads)
    released = {flop.clear: flop.released} if flop.clear else {}
    result = {"power": [], "capacitance": {}, "leakage": []}

    # clock energy with the data held, and the clock pin's charge
    clock_charges = []
    for data in states(list(flop.data)):
        stored = flop.captures(data)
        rises, falls = [], []
        for slew in clocking:
            ramp = _full(slew)
            levels = {flop.clock: 0, **data, **released}
            stimulus = Stimulus(vdd, levels)
            moment = stimulus.edge(flop.clock, 1, START + prime, prime) + prime + SETTLE
            moment = stimulus.edge(flop.clock, 0, moment, prime) + prime + SETTLE
            rising = stimulus.edge(flop.clock, 1, moment + ramp, ramp)
            falling = stimulus.edge(flop.clock, 0, rising + ramp + SETTLE, ramp)
            windows = ((rising - ramp / 2, falling - ramp / 2),
                       (falling - ramp / 2, falling + ramp / 2 + SETTLE))
            energies, charges = _pin_sample(job, session, stimulus, flop.clock, windows, load,
                                            stored)
            rises.append(energies[0])
            falls.append(energies[1])
            if slew == clock_middle:
                clock_charges.append(charges)
        result["power"].append((flop.clock, condition(data), rises, falls))

    # data energy in each clock phase and side state, and each data pin's charge
    data_charges = {}
    for pin in flop.data:
        data_charges[pin] = []
        for clock_high in (0, 1):
            for side in states([other for other in flop.data if other != pin]):

                # the toggled pin starts low
                data = {other: side.get(other, 0) for other in flop.data}
                stored = flop.captures(data)
                rises, falls = [], []
                for slew in slews:
                    levels = {flop.clock: 0, **data, **released}
                    stimulus, *windows = _toggle(job, pin, levels, clock_high, _full(slew), prime)
                    energies, charges = _pin_sample(job, session, stimulus, pin, windows, load,
                                                    stored)
                    rises.append(energies[0])
                    falls.append(energies[1])
                    if slew == middle:
                        data_charges[pin].append(charges)
                when = condition({flop.clock: clock_high, **side})
                result["power"].append((pin, when, rises, falls))

    # clear pin charge with either level stored, in either clock phase
    clear_charges = []
    if flop.clear:
        for clock_high, stored in product((0, 1), repeat=2):
            levels = {flop.clock: 0, **flop.storing(stored), flop.clear: flop.released}
            stimulus, *windows = _toggle(job, flop.clear, levels, clock_high, prime, prime)
            clear_charges.append(_pin_sample(job, session, stimulus, flop.clear, windows, load,
                                             0)[1])
    for pin, charges in ((flop.clock, clock_charges), *data_charges.items(),
                         (flop.clear, clear_charges)):
        if pin is None:
            continue
        rises, falls = [rise for rise, _ in charges], [fall for _, fall in charges]
        if min(rises + falls) <= 0:
            raise UtfoldError(f"{job.title}: {pin} takes no charge ({session.path})")
        result["capacitance"][pin] = (greatest(rises), greatest(falls))

    # leakage of every input state, from a settled transient after a clocked-in level
    _, (first, second, third), stop = leakage_frame(slews)
    for state in states(list(job.cell.inputs)):
        data = {pin: state[pin] for pin in flop.data}
        levels = {flop.clock: 0, **data, **released}
        stimulus = Stimulus(vdd, levels)
        stimulus.edge(flop.clock, 1, first, prime)
        if not state[flop.clock]:
            stimulus.edge(flop.clock, 0, second, prime)
        if flop.clear and state[flop.clear] == flop.clear_level:
            stimulus.edge(flop.clear, flop.clear_level, third, prime)
        commands = _run(stimulus, load, job.cell.outputs[0], stop, TAIL_STEP)
        power = (f"-{_text(vdd)} * (i(vvpwr) + i(vvpb))"
                 + "".join(f" - {_text(vdd * level)} * i(vin_{pin.lower()})"
                           for pin, level in state.items()))
        commands += [f"let power = {power}",
                     f"meas tran late avg power from={_text(stop - LEAK_WINDOW)} to={_text(stop)}",
                     f"meas tran early avg power from={_text(stop - 2 * LEAK_WINDOW)} "
                     f"to={_text(stop - LEAK_WINDOW)}",
                     _find("held", job.cell.outputs[0], stop)]
        values = session.sample(commands, {"late", "early", "held"})
        stored = 0 if flop.clear and state[flop.clear] == flop.clear_level else flop.captures(data)
        if abs(values["held"] / vdd - stored) > KEPT:
            raise UtfoldError(f"{job.title}: {job.cell.outputs[0]} does not hold {stored} to the "
                              f"end of the leakage run when {condition(state)} ({session.path})")
        result["leakage"].append((state, values["late"], values["early"]))
    return result
