# Flop constraints and clock to output
from dataclasses import dataclass

from ..netlist import UtfoldError
from .runner import (CLOCK_IN_AFTER, DELAY_THRESHOLD, EDGE_BEFORE, GRID_STEP, KEPT, PHASE, SETTLE,
                     SETTLE_PER_FARAD, SLEW_HIGH, SLEW_LOW, START, Stimulus, TAIL_STEP, _cross,
                     _energy, _energy_keys, _find, _full, _run, _settled, _static_ramp, _text,
                     edge_windows, grid_commands, internal_energy)
from .search import Sample, tail_search


# failure criteria and search starts
PUSH_OUT = 0.1
OFFSET_RANGE = 4e-9
FIRST_STEP = 100e-12
NEXT_STEP = 20e-12
FIRST_GUESS = {"setup": 100e-12, "hold": 100e-12, "recovery": 200e-12, "removal": 0.0,
               "pulse": 300e-12}


@dataclass(frozen=True)
class Frame:
    """Fixed edge times of a constraint or pulse job, shared by all its samples."""
    prime: float
    fall: float
    move: float
    capture: float
    ramp: float
    load: float


def constraint_load(loads):
    return loads[len(loads) // 2]


def frame(slews, loads, reach):
    ramp = _static_ramp(slews)
    load = constraint_load(loads)
    settle = SETTLE + SETTLE_PER_FARAD * load
    prime = START + ramp
    fall = prime + ramp + settle
    move = fall + ramp + settle
    capture = move + ramp + settle + reach + ramp + _full(max(slews))
    return Frame(prime, fall, move, capture, ramp, load)


def clock_in_windows(job, slews, loads):
    """Small steps around the edges that clock in a level, shared by every sample of a job.

    Without them the stored level differs enough to move a marginal pulse width by 5 ps.
    """
    edges = frame(slews, loads, 0.0)
    return [(moment - edges.ramp / 2 - EDGE_BEFORE, moment + edges.ramp / 2 + CLOCK_IN_AFTER)
            for moment in (edges.prime, edges.fall, edges.move)]


def _primed(job, frame, data, clock_low=True):
    """Inputs that clock in the data levels at the first edge."""
    flop, vdd = job.cell.flop, job.corner.vdd
    levels = {pin: 0 for pin in job.cell.inputs}
    levels.update(data)
    if flop.clear:
        levels[flop.clear] = flop.released
    stimulus = Stimulus(vdd, levels)
    stimulus.edge(flop.clock, 1, frame.prime, frame.ramp)
    if clock_low:
        stimulus.edge(flop.clock, 0, frame.fall, frame.ramp)
    return stimulus


def short_stop(frame, edges):
    """The end of a short transient, one settle after the last edge."""
    at, ramp = max(edges)
    return at + ramp / 2 + SETTLE + SETTLE_PER_FARAD * frame.load


def constraint_sample(job, frame, ramp, offset, session, tail=True):
    """One sample of setup, hold, recovery or removal; offset is the constraint's time.

    Without the tail the transient ends one settle after the sample's last edge.
    """
    flop, vdd, output = job.cell.flop, job.corner.vdd, job.cell.outputs[0]
    capture = frame.capture
    if abs(offset) > OFFSET_RANGE:
        raise UtfoldError(f"{job.title}: the search left the {OFFSET_RANGE * 1e9:g} ns window "
                          f"at {offset * 1e12:.1f} ps")
    pin, side = job.related, dict(job.state)
    if job.kind == "setup":
        after = 1 if job.edge == "rise" else 0
        captured = flop.captures({**side, pin: after})
        stimulus = _primed(job, frame, {**side, pin: 1 - after})
        moved = stimulus.edge(pin, after, capture - offset, frame.ramp)
        stimulus.edge(flop.clock, 1, capture, ramp)
    elif job.kind == "hold":
        before = 0 if job.edge == "rise" else 1
        captured = flop.captures({**side, pin: before})
        stimulus = _primed(job, frame, {**side, pin: 1 - before})
        stimulus.edge(pin, before, frame.move, frame.ramp)
        stimulus.edge(flop.clock, 1, capture, ramp)
        moved = stimulus.edge(pin, 1 - before, capture + offset, frame.ramp)
    else:
        # the first edge stores 1, so the clear visibly resets it
        captured = 1 if job.kind == "recovery" else 0
        stimulus = _primed(job, frame, flop.storing(1))
        stimulus.edge(flop.clear, flop.clear_level, frame.move, frame.ramp)
        stimulus.edge(flop.clock, 1, capture, ramp)
        release = capture - offset if job.kind == "recovery" else capture + offset
        moved = stimulus.edge(flop.clear, flop.released, release, frame.ramp)
    edges = [(capture, ramp), (moved, frame.ramp)]
    stop = capture + PHASE if tail else short_stop(frame, edges)
    commands = grid_commands(edge_windows(edges))
    commands += _run(stimulus, frame.load, output, stop, TAIL_STEP)
    start = capture - ramp / 2
    if job.kind == "removal":
        commands.append(f"meas tran top max v({output}) from={_text(start)} to={_text(stop)}")
        values = session.sample(commands, {"top"})
        return None, KEPT - values["top"] / vdd
    commands += [_cross("arrive", output, vdd, DELAY_THRESHOLD, "rise" if captured else "fall",
                        start),
                 _find("last", output, stop)]
    values = session.sample(commands, {"arrive", "last"}, {"arrive"})
    delay = None if values["arrive"] is None else values["arrive"] - capture
    return delay, KEPT - abs(values["last"] / vdd - captured)


def constraint_table(job, slews, loads, session):
    """The constraint at each clock slew, each search started from the slew before."""
    flop_frame = frame(slews, loads, OFFSET_RANGE)
    table, counts, tails = [], [], []
    start, step = FIRST_GUESS[job.kind], FIRST_STEP
    for slew in job.cell.flop.clock_slews(slews):
        ramp = _full(slew)
        straighten = None
        if job.kind == "removal":
            def sample(offset, tail):
                kept = constraint_sample(job, flop_frame, ramp, offset, session, tail)[1]
                return Sample(offset, kept >= 0, kept, tail)
        else:
            straighten = pushed_out
            reference, kept = constraint_sample(job, flop_frame, ramp, OFFSET_RANGE, session)
            if reference is None or reference <= 0 or kept < 0:
                raise UtfoldError(f"{job.title}: {job.cell.outputs[0]} does not take and keep "
                                  f"its level with the edge {OFFSET_RANGE * 1e9:g} ns away "
                                  f"(clock slew {slew:g} s)")

            def sample(offset, tail, reference=reference):
                delay, kept = constraint_sample(job, flop_frame, ramp, offset, session, tail)
                return judged(offset, delay, reference, kept, tail)
        try:
            point, count, tailed = tail_search(sample, start, step, -OFFSET_RANGE, OFFSET_RANGE,
                                               trace=session.trace, tailed=any(tails),
                                               straighten=straighten)
        except UtfoldError as error:
            raise UtfoldError(f"{job.title} at clock slew {slew:g} s: "
                              f"{_named(error, session)}") from None
        table.append(point)
        counts.append(count)
        tails.append(tailed)
        start, step = point, NEXT_STEP
    return {"values": table, "samples": counts, "tails": tails}


def _named(error, session):
    text = str(error)
    return text if str(session.path) in text else f"{text} ({session.path})"


def pushed_out(margin):
    """A push-out margin made about linear in the offset near the failure point.

    Near the point the delay grows about as 1 / (offset - t0), so 1 / (delay / reference - 1) is
    about linear in the offset. It has no value where the delay is not longer than the reference.
    """
    excess = PUSH_OUT - margin
    return 1 / excess - 1 / PUSH_OUT if excess > 0 else None


def judged(at, delay, reference, kept, tail=False):
    """A sample fails on a push-out beyond PUSH_OUT or on a lost level at the end of its run.

    Only the push-out is a margin that interpolates; a lost level flips, so it has none.
    """
    if delay is None or kept < 0:
        return Sample(at, False, None, tail)
    pushed = (1 + PUSH_OUT) - delay / reference
    return Sample(at, pushed >= 0, pushed, tail)


def clock_q_table(job, slews, loads, session):
    """Clock to output for both output edges, and the energy of each capturing edge."""
    flop, vdd, output = job.cell.flop, job.corner.vdd, job.output
    prime = _static_ramp(slews)
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy",
             "fall_energy")
    tables = {name: [] for name in names}
    for slew in flop.clock_slews(slews):
        rows = {name: [] for name in names}
        ramp = _full(slew)
        for load in loads:
            settle = SETTLE + SETTLE_PER_FARAD * load
            levels = {pin: 0 for pin in job.cell.inputs}
            levels.update(flop.storing(0))
            if flop.clear:
                levels[flop.clear] = flop.released
            stimulus = Stimulus(vdd, levels)

            # store 0, capture 1, capture 0
            main = flop.main
            moment = stimulus.edge(flop.clock, 1, START + prime, prime)
            moment = stimulus.edge(flop.clock, 0, moment + prime + settle, prime)
            moment = stimulus.edge(main, flop.storing(1)[main], moment + prime + SETTLE, prime)
            rising = stimulus.edge(flop.clock, 1, moment + prime + SETTLE + ramp, ramp)
            moment = stimulus.edge(flop.clock, 0, rising + ramp + settle, ramp)
            moment = stimulus.edge(main, flop.storing(0)[main], moment + ramp + SETTLE, prime)
            falling = stimulus.edge(flop.clock, 1, moment + prime + SETTLE + ramp, ramp)
            stop = falling + ramp / 2 + settle
            windows = {"r": (rising - ramp / 2, rising + ramp / 2 + settle),
                       "f": (falling - ramp / 2, stop)}
            commands = _run(stimulus, load, output, stop, GRID_STEP)
            keys = set()
            for edge, (start, end) in windows.items():
                direction = "rise" if edge == "r" else "fall"
                first, last = (SLEW_LOW, SLEW_HIGH) if edge == "r" else (SLEW_HIGH, SLEW_LOW)
                commands += [_cross(f"{edge}_mid", output, vdd, DELAY_THRESHOLD, direction, start),
                             _cross(f"{edge}_first", output, vdd, first, direction, start),
                             _cross(f"{edge}_last", output, vdd, last, direction, start),
                             _find(f"{edge}_end", output, end)]
                commands += _energy(edge, start, end)
                keys |= {f"{edge}_mid", f"{edge}_first", f"{edge}_last", f"{edge}_end"}
                keys |= _energy_keys(edge)
            values = session.sample(commands, keys)
            _settled(job, f"the rising window (slew {slew:g}, load {load:g})", values["r_end"], 1, vdd)
            _settled(job, f"the falling window (slew {slew:g}, load {load:g})", values["f_end"], 0,
                     vdd)
            rows["cell_rise"].append(values["r_mid"] - rising)
            rows["cell_fall"].append(values["f_mid"] - falling)
            rows["rise_transition"].append(values["r_last"] - values["r_first"])
            rows["fall_transition"].append(values["f_last"] - values["f_first"])
            rows["rise_energy"].append(internal_energy(values, "r", vdd, *windows["r"], load * vdd))
            rows["fall_energy"].append(internal_energy(values, "f", vdd, *windows["f"]))
        for name in names:
            tables[name].append(rows[name])
    return tables


def slowest(points):
    """The point of greatest delay among side states, the first of equal ones."""
    best = None
    for point in points:
        if best is None or point["delay"] > best["delay"]:
            best = point
    if best is None:
        raise UtfoldError("no side state to choose from")
    return best
