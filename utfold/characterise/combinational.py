# Combinational arcs, pin capacitance and leakage

from ..liberty import Arc, condition, greatest
from ..netlist import UtfoldError
from .runner import (DELAY_THRESHOLD, LEAKAGE_FLOOR, LEAKAGE_GMIN, SETTLE, SETTLED,
                     SETTLE_PER_FARAD, SLEW_HIGH, SLEW_LOW, START, STEP, TAIL, _header,
                     _static_ramp, _text)
from .targets import sensitised_arcs, states


# stand-in for a flop's D pin on outputs that inputs drive through pass devices
STANDIN_NFET = "sky130_fd_pr__nfet_g5v0d10v5"
STANDIN_PFET = "sky130_fd_pr__pfet_g5v0d10v5"
STANDIN_WIDTH = 0.42
STANDIN_LENGTH = 0.5


def _standin(net, label):
    """The stand-in D pin, on rails of its own so its current stays out of the cell's figures."""
    return [f"vstandin_{label}_pwr standin_{label}_pwr 0 {{vdd}}",
            f"xstandin_{label}_n standin_{label} {net} 0 0 {STANDIN_NFET} "
            f"w={STANDIN_WIDTH} l={STANDIN_LENGTH}",
            f"xstandin_{label}_p standin_{label} {net} standin_{label}_pwr standin_{label}_pwr "
            f"{STANDIN_PFET} w={STANDIN_WIDTH} l={STANDIN_LENGTH}"]


def _ramp(pin, low, high):
    """A source that holds low, ramps to high and back; the params move it."""
    return (f"vin_{pin} {pin} 0 pwl(0 {{{low}}} {_text(START)} {{{low}}} "
            f"{{{_text(START)}+ramp}} {{{high}}} {{{_text(START)}+window}} {{{high}}} "
            f"{{{_text(START)}+window+ramp}} {{{low}}})")


def _sense(job):
    senses = {(pin, output, state): sense for pin, output, state, sense in sensitised_arcs(job.cell)}
    return senses[(job.related, job.output, job.state)]


def arc_deck(job, slews, loads, models):
    cell, vdd = job.cell, job.corner.vdd
    output_first = "rise" if _sense(job) == "positive_unate" else "fall"
    output_second = "fall" if output_first == "rise" else "rise"
    side = dict(job.state)
    lines = _header(job, models)
    lines.append(f".param ramp={_text(slews[0] / (SLEW_HIGH - SLEW_LOW))} window=1e-9")
    lines.append(_ramp(job.related, "0", "vdd"))
    for pin in cell.inputs:
        if pin != job.related:
            lines.append(f"vin_{pin} {pin} 0 {_text(vdd * side[pin])}")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines.append(f"cload {job.output} 0 {_text(loads[0])}")

    middle, low, high = (_text(vdd * share) for share in (DELAY_THRESHOLD, SLEW_LOW, SLEW_HIGH))
    pin, out = job.related, job.output

    def slew(name, edge):
        first, last = (low, high) if edge == "rise" else (high, low)
        return (f"meas tran {name} trig v({out}) val={first} {edge}=1 "
                f"targ v({out}) val={last} {edge}=1")

    ramps = " ".join(_text(value / (SLEW_HIGH - SLEW_LOW)) for value in slews)
    lines += [
        ".control",
        "set num_threads=1",
        f"foreach ramp {ramps}",
        f"foreach load {' '.join(_text(value) for value in loads)}",
        "alterparam ramp = $ramp",
        f"let window = $ramp + {_text(SETTLE)} + {_text(SETTLE_PER_FARAD)} * $load",
        "alterparam window = $&window",
        "reset",
        "alter cload = $load",
        f"save v({pin}) v({out}) i(vvpwr) i(vvpb)",
        f"let edge = {_text(START)} + window",
        f"let stop = {_text(START)} + 2 * window",
        f"let end = stop + {_text(TAIL)}",
        f"tran {_text(STEP)} $&end",
        f"meas tran d1 trig v({pin}) val={middle} rise=1 targ v({out}) val={middle} {output_first}=1",
        f"meas tran d2 trig v({pin}) val={middle} fall=1 targ v({out}) val={middle} {output_second}=1",
        slew("s1", output_first),
        slew("s2", output_second),
        f"meas tran q1 integ i(vvpwr) from={_text(START)} to=$&edge",
        f"meas tran w1 integ i(vvpb) from={_text(START)} to=$&edge",
        "meas tran q2 integ i(vvpwr) from=$&edge to=$&stop",
        "meas tran w2 integ i(vvpb) from=$&edge to=$&stop",
        f"meas tran y1 find v({out}) at=$&edge",
        f"meas tran y2 find v({out}) at=$&stop",
        'echo "utfold $ramp,$load window=$&window d1=$&d1 d2=$&d2 s1=$&s1 s2=$&s2 '
        'q1=$&q1 w1=$&w1 q2=$&q2 w2=$&w2 y1=$&y1 y2=$&y2"',
        "destroy all",
        "end",
        "end",
        'echo "utfold done"',
        ".endc",
        ".end",
        ""]
    expected = {f"{_text(value / (SLEW_HIGH - SLEW_LOW))},{_text(load)}": ARC_KEYS
                for value in slews for load in loads}
    expected["done"] = set()
    return "\n".join(lines), expected


ARC_KEYS = {"window", "d1", "d2", "s1", "s2", "q1", "w1", "q2", "w2", "y1", "y2"}


def static_deck(job, slews, loads, models):
    """Pin capacitance for each input and side state, then leakage in every input state."""
    cell, vdd = job.cell, job.corner.vdd
    ramp = _static_ramp(slews)
    window = ramp + SETTLE
    lines = _header(job, models)
    lines.append(f".option gmin={_text(LEAKAGE_GMIN)}")
    lines.append(f".param ramp={_text(ramp)} window={_text(window)}")
    for pin in cell.inputs:
        lines.append(f".param low_{pin}=0 high_{pin}=0")
        lines.append(_ramp(pin, f"low_{pin}", f"high_{pin}"))
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    if cell.passing:
        for output in cell.outputs:
            lines += _standin(output, output)
    lines += [".control", "set num_threads=1"]
    expected = {}
    edge = START + window
    stop = START + 2 * window

    # pin capacitance, charge over swing
    for pin in cell.inputs:
        side = [other for other in cell.inputs if other != pin]
        for state in states(side):
            label = "cap_" + "_".join([pin] + [f"{other}{level}" for other, level in state.items()])
            levels = {**{other: (level, level) for other, level in state.items()}, pin: (0, 1)}
            for other, (low, high) in levels.items():
                lines.append(f"alterparam low_{other} = {_text(vdd * low)}")
                lines.append(f"alterparam high_{other} = {_text(vdd * high)}")
            lines += ["reset",
                      f"save v({pin}) i(vin_{pin})",
                      f"tran {_text(STEP)} {_text(stop + TAIL)}",
                      f"meas tran rise integ i(vin_{pin}) from={_text(START)} to={_text(edge)}",
                      f"meas tran fall integ i(vin_{pin}) from={_text(edge)} to={_text(stop)}",
                      f'echo "utfold {label} rise=$&rise fall=$&fall"',
                      "destroy all"]
            expected[label] = {"rise", "fall"}

    # leakage in every input state
    for state in states(list(cell.inputs)):
        label = "leak_" + "_".join(f"{pin}{level}" for pin, level in state.items()) if state else "leak"
        for pin, level in state.items():
            lines.append(f"alterparam low_{pin} = {_text(vdd * level)}")
            lines.append(f"alterparam high_{pin} = {_text(vdd * level)}")
        lines += ["reset",
                  "op",
                  "let power = " + " ".join(
                      [f"-{_text(vdd)} * (i(vvpwr) + i(vvpb))"]
                      + [f"- {_text(vdd * level)} * i(vin_{pin})" for pin, level in state.items()]),
                  f'echo "utfold {label} power=$&power"',
                  "destroy all"]
        expected[label] = {"power"}
    lines += ['echo "utfold done"', ".endc", ".end", ""]
    expected["done"] = set()
    return "\n".join(lines), expected


def standin_deck(job, slews, loads, models):
    ramp = _static_ramp(slews)
    window = ramp + SETTLE
    lines = _header(job, models)
    lines.append(f".param ramp={_text(ramp)} window={_text(window)}")
    lines.append(_ramp("D", "0", "vdd"))
    lines += _standin("D", "D")
    edge = START + window
    stop = START + 2 * window
    lines += [".control", "set num_threads=1",
              f"tran {_text(STEP)} {_text(stop + TAIL)}",
              f"meas tran rise integ i(vin_D) from={_text(START)} to={_text(edge)}",
              f"meas tran fall integ i(vin_D) from={_text(edge)} to={_text(stop)}",
              'echo "utfold standin rise=$&rise fall=$&fall"',
              'echo "utfold done"', ".endc", ".end", ""]
    return "\n".join(lines), {"standin": {"rise", "fall"}, "done": set()}


DECKS = {"arc": arc_deck, "static": static_deck, "standin": standin_deck}


def arc_tables(job, result, slews, loads, leakage):
    """Delay, transition and energy tables of one arc; leakage maps each state's when to W.

    Only the entered state's own leakage is taken off a window. A current that is still flowing
    at the window's end belongs to the edge: uf_xor2_1's output pfet conducts for milliseconds
    after A&B is entered, while xnor creeps up from a threshold below VPWR.
    """
    cell, vdd = job.cell, job.corner.vdd
    sense = _sense(job)
    first = "rise" if sense == "positive_unate" else "fall"
    side = dict(job.state)
    entered = [window_state(cell, side, job.related, level) for level in (1, 0)]
    missing = [state for state in entered if state not in leakage]
    if missing:
        raise UtfoldError(f"{job.title}: no leakage of state {', '.join(missing)}")
    tables = {name: [] for name in ("cell_rise", "cell_fall", "rise_transition",
                                    "fall_transition", "rise_energy", "fall_energy")}
    for slew in slews:
        rows = {name: [] for name in tables}
        for load in loads:
            label = f"{_text(slew / (SLEW_HIGH - SLEW_LOW))},{_text(load)}"
            point = result[label]
            for index, edge in ((1, first), (2, "fall" if first == "rise" else "rise")):
                level = point[f"y{index}"] / vdd
                if abs(level - (1 if edge == "rise" else 0)) > SETTLED:
                    raise UtfoldError(f"{job.title}: {job.output} is at {level:.1%} of VDD at the "
                                      f"end of the {edge} window (slew {slew:g}, load {load:g})")
                supplied = -vdd * (point[f"q{index}"] + point[f"w{index}"])
                energy = supplied - leakage[entered[index - 1]] * point["window"]
                if edge == "rise":
                    energy -= load * vdd * vdd
                rows[f"cell_{edge}"].append(point[f"d{index}"])
                rows[f"{edge}_transition"].append(point[f"s{index}"])
                rows[f"{edge}_energy"].append(energy)
        for name in tables:
            tables[name].append(rows[name])
    when = condition(side) if _needs_when(cell, job) else None
    return Arc(job.related, job.output, sense, when, **tables)


def window_state(cell, side, related, level):
    """The when of the input state that an arc's window holds, in the cell's pin order."""
    levels = {**side, related: level}
    return condition({pin: levels[pin] for pin in cell.inputs})


def _needs_when(cell, job):
    """A when is written where more than one side state moves the output."""
    count = sum(1 for pin, output, _, _ in sensitised_arcs(cell)
                if (pin, output) == (job.related, job.output))
    return count > 1


def static_tables(job, result):
    cell, vdd = job.cell, job.corner.vdd
    inputs = {}
    for pin in cell.inputs:
        rises, falls = [], []
        for label, values in result.items():
            if label.startswith("cap_") and label.split("_")[1] == pin:
                rise, fall = -values["rise"] / vdd, values["fall"] / vdd
                if rise <= 0 or fall <= 0:
                    raise UtfoldError(f"{job.title}: {pin} takes no charge in {label}")
                rises.append(rise)
                falls.append(fall)
        inputs[pin] = (greatest(rises), greatest(falls))
    leakage = []
    for state in states(list(cell.inputs)):
        label = "leak_" + "_".join(f"{pin}{level}" for pin, level in state.items()) if state else "leak"
        power = result[label]["power"]
        if power < -LEAKAGE_FLOOR:
            raise UtfoldError(f"{job.title}: negative leakage {power:g} W in {label}")
        leakage.append((condition(state) or None, max(power, 0.0)))
    return inputs, leakage
