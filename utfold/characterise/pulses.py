# Pulse widths and clear
from itertools import product

from ..liberty import greatest
from ..netlist import UtfoldError
from .runner import (DELAY_THRESHOLD, GRID_STEP, KEPT, PHASE, SETTLE, SETTLE_PER_FARAD, SLEW_HIGH,
                     SLEW_LOW, START, Stimulus, TAIL_STEP, _cross, _energy, _energy_keys, _find,
                     _full, _run, _settled, _static_ramp, edge_windows, grid_commands,
                     internal_energy)
from .search import Sample, tail_search
from .sequential import (FIRST_GUESS, FIRST_STEP, NEXT_STEP, _named, _primed, frame, short_stop,
                         slowest)


PULSE_RANGE = 4e-9


def pulse_sample(job, frame, ramp, width, case, session, tail=True):
    flop, vdd, output = job.cell.flop, job.corner.vdd, job.cell.outputs[0]
    if width > PULSE_RANGE:
        raise UtfoldError(f"{job.title}: the search left the {PULSE_RANGE * 1e9:g} ns window "
                          f"at {width * 1e12:.1f} ps")
    if width < ramp + GRID_STEP:
        raise UtfoldError(f"{job.title}: a pulse of {width * 1e12:.1f} ps is shorter than its "
                          f"{ramp * 1e12:.1f} ps edges")
    edge = frame.capture
    main = flop.main
    if job.related == flop.clock and job.edge == "high":
        captured = case
        stimulus = _primed(job, frame, flop.storing(1 - captured))
        stimulus.edge(main, flop.storing(captured)[main], frame.move, frame.ramp)
        edges = [(stimulus.edge(flop.clock, 1, edge, ramp), ramp),
                 (stimulus.edge(flop.clock, 0, edge + width, ramp), ramp)]
    elif job.related == flop.clock:
        captured = case
        stimulus = _primed(job, frame, flop.storing(1 - captured), clock_low=False)
        stimulus.edge(main, flop.storing(captured)[main], frame.move, frame.ramp)
        edges = [(stimulus.edge(flop.clock, 0, edge - width, ramp), ramp),
                 (stimulus.edge(flop.clock, 1, edge, ramp), ramp)]
    else:
        captured = 0
        stimulus = _primed(job, frame, flop.storing(1), clock_low=not case)
        edges = [(stimulus.edge(flop.clear, flop.clear_level, edge, ramp), ramp),
                 (stimulus.edge(flop.clear, flop.released, edge + width, ramp), ramp)]
    stop = max(edges)[0] + PHASE if tail else short_stop(frame, edges)
    commands = grid_commands(edge_windows(edges))
    commands += _run(stimulus, frame.load, output, stop, TAIL_STEP) + [_find("last", output, stop)]
    values = session.sample(commands, {"last"})
    return Sample(width, abs(values["last"] / vdd - captured) <= KEPT, None, tail)


def pulse_width(job, slews, loads, session):
    """The shortest pulse after which the flop still stores, the greater of two cases.

    A clock pulse must store both levels; a clear pulse must hold with the clock high and low.
    """
    flop_frame = frame(slews, loads, PULSE_RANGE)
    ramp = _full(min(slews))
    widths, counts = [], []
    start, step = FIRST_GUESS["pulse"], FIRST_STEP
    floor = ramp + GRID_STEP
    tails = []
    for case in (1, 0):

        def sample(width, tail):
            return pulse_sample(job, flop_frame, ramp, width, case, session, tail)

        # a case that stores after the shortest pulse these edges can make is bounded by it
        shortest = sample(floor, True)
        session.trace(shortest)
        if shortest.passed:
            widths.append(floor)
            counts.append(1)
            tails.append(False)
            continue
        try:
            width, count, tailed = tail_search(sample, start, step, floor, PULSE_RANGE,
                                               trace=session.trace, tailed=any(tails))
        except UtfoldError as error:
            raise UtfoldError(f"{job.title}, case {case}: {_named(error, session)}") from None
        widths.append(width)
        counts.append(count)
        tails.append(tailed)
        start, step = width, NEXT_STEP
    return {"value": greatest(widths), "cases": widths, "samples": counts, "tails": tails,
            "floor": floor}


def clear_table(job, slews, loads, session):
    """Clear to output from a stored 1, the slowest of the clock and data levels at each point."""
    flop, vdd, output = job.cell.flop, job.corner.vdd, job.output
    prime = _static_ramp(slews)
    names = ("cell_fall", "fall_transition", "fall_energy")
    tables = {name: [] for name in names}
    chosen = {}
    for slew in slews:
        rows = {name: [] for name in names}
        ramp = _full(slew)
        for load in loads:
            settle = SETTLE + SETTLE_PER_FARAD * load
            points = []
            main = flop.main
            for clock, data in product((0, 1), repeat=2):
                levels = {pin: 0 for pin in job.cell.inputs}
                levels.update(flop.storing(1))
                levels[flop.clear] = flop.released
                stimulus = Stimulus(vdd, levels)
                moment = stimulus.edge(flop.clock, 1, START + prime, prime)
                moment += prime + settle
                if not clock:
                    stimulus.edge(flop.clock, 0, moment, prime)
                if not data:
                    stimulus.edge(main, flop.storing(0)[main], moment + prime + SETTLE, prime)
                asserted = stimulus.edge(flop.clear, flop.clear_level,
                                         moment + 2 * (prime + SETTLE) + ramp, ramp)
                start, stop = asserted - ramp / 2, asserted + ramp / 2 + settle
                commands = _run(stimulus, load, output, stop, GRID_STEP)
                commands += [_find("before", output, start),
                             _cross("mid", output, vdd, DELAY_THRESHOLD, "fall", start),
                             _cross("first", output, vdd, SLEW_HIGH, "fall", start),
                             _cross("last", output, vdd, SLEW_LOW, "fall", start),
                             _find("end", output, stop)] + _energy("c", start, stop)
                values = session.sample(commands, {"before", "mid", "first", "last", "end"}
                                        | _energy_keys("c"))
                state = f"{flop.clock}={clock} {main}={data}, slew {slew:g}, load {load:g}"
                _settled(job, f"the first edge ({state})", values["before"], 1, vdd)
                _settled(job, f"the clear window ({state})", values["end"], 0, vdd)
                points.append({"state": (clock, data), "delay": values["mid"] - asserted,
                               "transition": values["last"] - values["first"],
                               "energy": internal_energy(values, "c", vdd, start, stop)})
            worst = slowest(points)
            chosen[(slew, load)] = worst["state"]
            rows["cell_fall"].append(worst["delay"])
            rows["fall_transition"].append(worst["transition"])
            rows["fall_energy"].append(worst["energy"])
        for name in names:
            tables[name].append(rows[name])
    tables["states"] = chosen
    return tables
