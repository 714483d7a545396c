# Cell characterisation with ngspice

import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from itertools import product
from pathlib import Path

from .liberty import (Arc, CellData, Constraint, Corner, PinPower, Sequential, condition, evaluate,
                      greatest, liberty_function, parse_function, write_library)
from .netlist import SUPPLIES, UtfoldError, read_library

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
COMMAND = "python -m utfold characterise"

# grid, 20-80% input slews and output loads
SLEWS = (20e-12, 70e-12, 250e-12, 800e-12, 2.5e-9)
LOADS = (1.5e-15, 5e-15, 15e-15, 50e-15, 150e-15)

# thresholds as shares of VDD
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# transient timing
START = 0.2e-9
SETTLE = 3e-9
SETTLE_PER_FARAD = 1e5
STEP = 1e-12
TAIL = 10e-12
SETTLED = 0.01

# leakage runs
# ngspice's default gmin across a junction exceeds a thick-oxide device's off current. A rail
# current of a few 1e-17 A is the solver's rounding, so a leakage within 1 fW of zero is written 0.
LEAKAGE_GMIN = 1e-15
LEAKAGE_FLOOR = 1e-15

# stand-in for a flop's D pin on outputs that inputs drive through pass devices
STANDIN_NFET = "sky130_fd_pr__nfet_g5v0d10v5"
STANDIN_PFET = "sky130_fd_pr__pfet_g5v0d10v5"
STANDIN_WIDTH = 0.42
STANDIN_LENGTH = 0.5

SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


@dataclass(frozen=True)
class Target:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: tuple
    netlist: Path
    area: str
    passing: tuple
    flop: "Flop | None" = None

    def function(self, output):
        return dict(self.functions)[output]


@dataclass(frozen=True)
class Flop:
    """A rising-edge flop whose output follows its state, with an optional asynchronous clear.

    next_state is a function of the data pins alone. A data pin that moves it in one sense is
    characterised in the first side state that lets it; a select pin, which moves it both ways,
    in the first side state of each sense.
    """
    clock: str
    data: tuple
    state: str
    next_state: tuple
    clear: str | None = None
    clear_level: int = 0

    @property
    def released(self):
        return 1 - self.clear_level

    def captures(self, levels):
        return evaluate(self.next_state, levels)

    def sensitised(self, pin):
        """(side state, captured level with the pin high) for each side state that lets pin move it."""
        found = []
        for side in states([other for other in self.data if other != pin]):
            low, high = self.captures({**side, pin: 0}), self.captures({**side, pin: 1})
            if low != high:
                found.append((side, high))
        return found

    def cases(self, pin):
        """Side states in which pin's constraints are taken: one, or one of each sense."""
        chosen = []
        for side, high in self.sensitised(pin):
            if high not in [sense for _, sense in chosen]:
                chosen.append((side, high))
        return [side for side, _ in chosen]

    def when(self, pin):
        """The condition under which pin moves the state, where it is one term, else None."""
        sides = [side for side, _ in self.sensitised(pin)]
        fixed = {other: level for other, level in sides[0].items()
                 if all(side[other] == level for side in sides)}
        if len(self.cases(pin)) > 1 or len(sides) != 2 ** (len(self.data) - 1 - len(fixed)):
            return None
        return condition(fixed) or None

    @property
    def main(self):
        """The first data pin that moves the state in one sense, which stores each level."""
        return next(pin for pin in self.data if len(self.cases(pin)) == 1)

    def level(self, pin, side, captured):
        """The level of pin that makes the state captured in a side state."""
        return next(level for level in (0, 1) if self.captures({**side, pin: level}) == captured)

    def storing(self, captured):
        """Data levels that store captured through the main pin."""
        side = self.cases(self.main)[0]
        return {**side, self.main: self.level(self.main, side, captured)}


@dataclass(frozen=True)
class Job:
    kind: str
    corner: Corner
    cell: Target | None = None
    related: str | None = None
    output: str | None = None
    state: tuple = ()
    edge: str = ""

    @property
    def name(self):
        parts = [self.corner.name, self.kind]
        if self.cell:
            parts.append(self.cell.name)
        if self.related:
            parts += [self.related, self.output]
        parts += [f"{pin}{level}" for pin, level in self.state]
        if self.edge:
            parts.append(self.edge)
        return "_".join(parts)

    @property
    def title(self):
        text = f"{self.corner.name} {self.kind}"
        if self.cell:
            text += f" {self.cell.name}"
        if self.related:
            text += f" {self.related} to {self.output}"
        if self.state:
            text += f" when {condition(dict(self.state))}"
        if self.edge:
            text += f" ({self.edge})"
        return text


# inputs

def read_corners(path, names=None):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise UtfoldError(f"no limits file {path}") from None
    corners = {}
    for entry in limits.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"],
                                            float(entry["vdd"]), float(entry["temp"]))
        except KeyError as missing:
            raise UtfoldError(f"{path}: a [[corner]] has no {missing.args[0]}") from None
    if not corners:
        raise UtfoldError(f"{path}: no [[corner]]")
    for name in names or []:
        if name not in corners:
            raise UtfoldError(f"{path}: no corner {name}")
    return [corners[name] for name in (names or corners)]


def read_size(path):
    path = Path(path)
    if not path.is_file():
        raise UtfoldError(f"no LEF {path}")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise UtfoldError(f"{path}: no SIZE line")
    return format((Decimal(match.group(1)) * Decimal(match.group(2))).normalize(), "f")


def read_extracted(path, name):
    """Ports of the extracted subcircuit and the nets on its transistors' diffusion."""
    path = Path(path)
    if not path.is_file():
        raise UtfoldError(f"{name}: no extracted netlist {path}; "
                          f"run signoff extract signoff/utfold.toml {name}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    ports = None
    diffusion = set()
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = tuple(words[2:])
        elif words[0][0] in "xXmM" and len(words) >= 5:
            diffusion.update((words[1], words[3]))
    if ports is None:
        raise UtfoldError(f"{path}: no subcircuit {name}")
    return ports, diffusion


def load_target(name, cells_dir="cells", extracted_dir="build/extracted", lef_dir="lef"):
    library = read_library(Path(cells_dir) / "library.toml").get("cell", {})
    entry = library.get(name)
    if entry is None:
        raise UtfoldError(f"unknown cell {name}: not in {Path(cells_dir) / 'library.toml'}")
    kind = entry.get("kind", "logic")
    if kind not in ("logic", "tie"):
        raise UtfoldError(f"{name}: a {kind} cell has no logic to characterise")
    pins = entry.get("pins", {})
    netlist = Path(extracted_dir) / f"{name}.spice"
    ports, diffusion = read_extracted(netlist, name)
    if set(ports) != set(pins) | SUPPLIES:
        raise UtfoldError(f"{netlist}: ports {' '.join(ports)} differ from library.toml's pins "
                          f"and {' '.join(sorted(SUPPLIES))}")
    inputs = tuple(port for port in ports if pins.get(port) in ("input", "clock"))
    outputs = tuple(port for port in ports if pins.get(port) == "output")
    if not outputs:
        raise UtfoldError(f"{name}: no output pin")
    area = read_size(Path(lef_dir) / f"{name}.lef")
    if "clock" in pins.values():
        flop = read_flop(name, entry, inputs, outputs)
        functions = tuple((output, ("pin", flop.state)) for output in outputs)
        return Target(name, ports, inputs, outputs, functions, netlist, area, (), flop)
    functions = []
    for output in outputs:
        text = entry.get("function", {}).get(output)
        if text is None:
            raise UtfoldError(f"{name}: output {output} has no function in library.toml")
        functions.append((output, parse_function(text, inputs)))
    passing = tuple(pin for pin in inputs if pin in diffusion)
    return Target(name, ports, inputs, outputs, tuple(functions), netlist, area, passing)


def read_flop(name, entry, inputs, outputs):
    """The flop of a library entry, in the one form the sequential runs know."""
    ff = entry.get("ff")
    if not ff:
        raise UtfoldError(f"{name}: a cell with a clock pin needs an ff table in library.toml")
    clock = next(pin for pin, role in entry["pins"].items() if role == "clock")
    if ff.get("clocked_on", "").strip() != clock:
        raise UtfoldError(f"{name}: only flops clocked on the rising edge of {clock} are "
                          f"characterised, not '{ff.get('clocked_on')}'")
    next_state = read_next_state(name, ff, inputs, clock)
    if "preset" in ff:
        raise UtfoldError(f"{name}: flops with a preset are not characterised yet")
    clear, level = None, 0
    if "clear" in ff:
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", ff["clear"])
        if not match or match.group(2) not in inputs:
            raise UtfoldError(f"{name}: clear '{ff['clear']}' must be one input pin or its "
                              f"complement")
        clear, level = match.group(2), 0 if match.group(1) else 1
    for output in outputs:
        if entry.get("function", {}).get(output, "").strip() != ff["state"]:
            raise UtfoldError(f"{name}: output {output} must follow the state {ff['state']}; "
                              f"other flop outputs are not characterised yet")
    data = tuple(pin for pin in inputs if pin in pins_of(next_state))
    if clear in data:
        raise UtfoldError(f"{name}: next_state '{ff['next_state']}' reads the clear {clear}")
    others = set(inputs) - {clock, clear} - set(data)
    if others:
        raise UtfoldError(f"{name}: input {' '.join(sorted(others))} is neither clock, data "
                          f"nor clear")
    flop = Flop(clock, data, ff["state"], next_state, clear, level)

    # every data pin must move the state, and one must store either level on its own
    for pin in data:
        if not flop.sensitised(pin):
            raise UtfoldError(f"{name}: {pin} never moves next_state '{ff['next_state']}'")
    if not any(len(flop.cases(pin)) == 1 for pin in data):
        raise UtfoldError(f"{name}: next_state '{ff['next_state']}' has no data pin that moves "
                          f"it in one sense only, so no pin stores a chosen level")
    return flop


def read_next_state(name, ff, inputs, clock):
    """The parsed next_state, which may read data pins but not the clock or the state."""
    text = ff.get("next_state", "")
    state = ff.get("state")
    try:
        tree = parse_function(text, list(inputs) + [state])
    except UtfoldError as error:
        raise UtfoldError(f"{name}: can't characterise next_state '{text}': {error}") from None
    pins = pins_of(tree)
    if state in pins:
        raise UtfoldError(f"{name}: next_state '{text}' reads the state {state}; flops that "
                          f"hold their state are not characterised yet")
    if clock in pins:
        raise UtfoldError(f"{name}: next_state '{text}' reads the clock {clock}")
    if not pins:
        raise UtfoldError(f"{name}: next_state '{text}' reads no data pin")
    return tree


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def default_cells(cells_dir="cells", gds_dir="build/gds"):
    """Logic and tie cells whose GDS is built, and a line for each cell left out."""
    library = read_library(Path(cells_dir) / "library.toml").get("cell", {})
    chosen, skipped = [], []
    for name, entry in library.items():
        kind = entry.get("kind", "logic")
        if kind not in ("logic", "tie"):
            skipped.append(f"{name}: a {kind} cell has no logic")
        elif not (Path(gds_dir) / f"{name}.gds").is_file():
            skipped.append(f"{name}: no {Path(gds_dir) / (name + '.gds')}")
        else:
            chosen.append(name)
    return chosen, skipped


# arcs

def states(pins):
    return [dict(zip(pins, levels)) for levels in product((0, 1), repeat=len(pins))]


def sensitised_arcs(target):
    """(input, output, side state, sense) for each side state in which the input moves the output."""
    arcs = []
    for output in target.outputs:
        tree = target.function(output)
        for pin in target.inputs:
            side = [other for other in target.inputs if other != pin]
            for state in states(side):
                low = evaluate(tree, {**state, pin: 0})
                high = evaluate(tree, {**state, pin: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    arcs.append((pin, output, tuple(state.items()), sense))
    return arcs


def flop_jobs(target, corner):
    flop, output = target.flop, target.outputs[0]
    jobs = []
    for kind in ("setup", "hold"):
        for pin in flop.data:
            for edge in ("rise", "fall"):
                for side in flop.cases(pin):
                    jobs.append(Job(kind, corner, target, pin, output, tuple(side.items()), edge))
    if flop.clear:
        release = "rise" if flop.released else "fall"
        jobs += [Job("recovery", corner, target, flop.clear, output, edge=release),
                 Job("removal", corner, target, flop.clear, output, edge=release)]
    jobs += [Job("pulse", corner, target, flop.clock, output, edge="high"),
             Job("pulse", corner, target, flop.clock, output, edge="low")]
    if flop.clear:
        jobs.append(Job("pulse", corner, target, flop.clear, output,
                        edge="high" if flop.clear_level else "low"))
        jobs.append(Job("clear", corner, target, flop.clear, output))
    jobs += [Job("clock_q", corner, target, flop.clock, output), Job("flop_static", corner, target)]
    return jobs


def plan(targets, corners):
    """Jobs in a fixed order, one table each; results never depend on which worker ran them."""
    jobs = []

    # flop tables first, because they take longest
    for corner in corners:
        for target in targets:
            if target.flop:
                jobs += flop_jobs(target, corner)
    for corner in corners:
        for target in targets:
            if not target.flop:
                for pin, output, state, _ in sensitised_arcs(target):
                    jobs.append(Job("arc", corner, target, pin, output, state))
    for corner in corners:
        if any(target.passing for target in targets):
            jobs.append(Job("standin", corner))
        for target in targets:
            if not target.flop:
                jobs.append(Job("static", corner, target))
    return jobs


# decks

def _text(value):
    return f"{value:.12g}"


def _header(job, models):
    corner = job.corner
    lines = [f"* utfold characterisation, {job.title}",
             f'.lib "{models}" {corner.process}']
    if job.cell:
        lines.append(f'.include "{job.cell.netlist.resolve()}"')
    lines += [f".temp {_text(corner.temp)}",
              f".param vdd={_text(corner.vdd)}"]
    for supply, level in SUPPLY_LEVELS.items():
        lines.append(f"v{supply.lower()} {supply} 0 {_text(corner.vdd * level)}")
    return lines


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
        f"save v({pin}) v({out}) i(vvpwr) i(vvpb) i(vin_{pin})",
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
        f"meas tran a1 integ i(vin_{pin}) from={_text(START)} to=$&edge",
        f"meas tran a2 integ i(vin_{pin}) from=$&edge to=$&stop",
        "meas tran i1 find i(vvpwr) at=$&edge",
        "meas tran j1 find i(vvpb) at=$&edge",
        "meas tran i2 find i(vvpwr) at=$&stop",
        "meas tran j2 find i(vvpb) at=$&stop",
        f"meas tran y1 find v({out}) at=$&edge",
        f"meas tran y2 find v({out}) at=$&stop",
        'echo "utfold $ramp,$load window=$&window d1=$&d1 d2=$&d2 s1=$&s1 s2=$&s2 '
        'q1=$&q1 w1=$&w1 q2=$&q2 w2=$&w2 a1=$&a1 a2=$&a2 i1=$&i1 j1=$&j1 i2=$&i2 j2=$&j2 '
        'y1=$&y1 y2=$&y2"',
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


ARC_KEYS = {"window", "d1", "d2", "s1", "s2", "q1", "w1", "q2", "w2", "a1", "a2",
            "i1", "j1", "i2", "j2", "y1", "y2"}


def _static_ramp(slews):
    return slews[len(slews) // 2] / (SLEW_HIGH - SLEW_LOW)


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


# sequential runs

# steps, phases and search limits
GRID_STEP = 20e-12
TAIL_STEP = 10e-9
GRID_BEFORE = 0.5e-9
GRID_AFTER = 3e-9
PHASE = 5e-6
PUSH_OUT = 0.1
KEPT = 0.1
OFFSET_RANGE = 4e-9
PULSE_RANGE = 4e-9
SEARCH_SAMPLES = 20
RESOLUTION = 1e-12
WIDEST = 5e-12
FIRST_STEP = 100e-12
NEXT_STEP = 20e-12
FIRST_GUESS = {"setup": 100e-12, "hold": 100e-12, "recovery": 200e-12, "removal": 0.0,
               "pulse": 300e-12}

# A floating node that the last clock edge drove past a rail recovers over microseconds, and at the
# end of a 5 us phase the supply current still moves by more than 10% in 100 ns. 20 us is well
# within the stopped-clock hold time at tt and ss, and the run checks that Q still holds.
LEAK_SETTLE = 20e-6
LEAK_WINDOW = 100e-9
LEAK_DRIFT = 0.1
LEAK_DRIFT_FLOOR = 1e-12

# ngspice drops an alter vector of a few thousand values without a word, so sources stay short
MOST_POINTS = 100


class Stimulus:
    """Piecewise-linear input waveforms, built edge by edge in time order for each pin."""

    def __init__(self, vdd, levels):
        self.vdd = vdd
        self.points = {pin: [(0.0, level)] for pin, level in levels.items()}

    def level(self, pin):
        return self.points[pin][-1][1]

    def edge(self, pin, level, at, ramp):
        """Move pin to level along a straight ramp whose 50% point is at."""
        start = at - ramp / 2
        if start <= self.points[pin][-1][0]:
            raise UtfoldError(f"{pin} edge at {at:g} s overlaps the edge before it")
        self.points[pin] += [(start, self.level(pin)), (start + ramp, level)]
        if len(self.points[pin]) > MOST_POINTS:
            raise UtfoldError(f"{pin} has more than {MOST_POINTS} points")
        return at

    def pwl(self, pin):
        return " ".join(f"{_text(time)} {_text(level * self.vdd)}"
                        for time, level in self.points[pin])

    def commands(self):
        return [f"alter @vin_{pin.lower()}[pwl] = [ {self.pwl(pin)} ]" for pin in self.points]


def grid_source(windows):
    """A dummy source whose corners are breakpoints every GRID_STEP inside the windows."""
    merged = []
    for start, end in sorted((max(start, 0.0), end) for start, end in windows):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    times = [0.0]
    for start, end in merged:
        count = int(math.ceil((end - start) / GRID_STEP))
        times += [start + index * GRID_STEP for index in range(count + 1)]
    times = sorted(set(round(time, 15) for time in times))
    pairs = [f"{_text(time)} {index % 2}m" for index, time in enumerate(times)]
    lines = ["vgrid grid 0 pwl("]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[first:first + 8]))
    lines.append("+ )")
    lines.append("rgrid grid 0 1k")
    return lines


def flop_deck(job, models, windows=(), gmin=None):
    cell = job.cell
    lines = _header(job, models)
    if gmin:
        lines.append(f".option gmin={_text(gmin)}")
    for pin in cell.inputs:
        lines.append(f"vin_{pin.lower()} {pin} 0 pwl(0 0 1 0)")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    for output in cell.outputs:
        lines.append(f"cload_{output.lower()} {output} 0 1f")
    if windows:
        lines += grid_source(windows)
    lines += [".control", "set num_threads=1", 'echo "utfold ready"', ".endc", ".end", ""]
    return "\n".join(lines)


class Session:
    """One ngspice process in pipe mode, sent one sample at a time, its output kept in a log."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        self.deck = self.folder / f"{name}.sp"
        self.path = self.folder / f"{name}.log"
        self.deck.write_text(text)
        self.path.unlink(missing_ok=True)
        self.stream = self.path.open("w")
        self.sent = (self.folder / f"{name}.commands").open("w")
        self.number = 0
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self._read("ready", set(), set())

    def sample(self, commands, keys, optional=()):
        """Run commands and return each measured key; an optional one that failed is None."""
        self.count += 1
        label = f"sample{self.count}"
        echo = " ".join(f"{key}=$&{key}" for key in sorted(keys))
        text = "\n".join(commands + [f'echo "utfold {label} {echo}"', "destroy all"]) + "\n"
        self.sent.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise UtfoldError(f"{self.path}: ngspice stopped before {label}") from None
        return self._read(label, set(keys), set(optional))

    def _read(self, label, keys, optional):
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.stream.flush()
                raise UtfoldError(f"{self.path}: ngspice output ends before {label}")
            self.stream.write(line)
            self.number += 1
            words = line.split()
            if words and re.match(r"error\b", words[0], re.I):
                named = re.search(r"measure\s+(\w+)|&(\w+):", line)
                if not named or (named.group(1) or named.group(2)) not in optional:
                    self.stream.flush()
                    raise UtfoldError(f"{self.path}:{self.number}: ngspice reports "
                                      f"'{line.strip()}'")
                continue
            if not words or words[0] != "utfold":
                continue
            if len(words) < 2 or words[1] != label:
                self.stream.flush()
                raise UtfoldError(f"{self.path}:{self.number}: can't read '{line.strip()}', "
                                  f"expected {label}")
            return self._values(words[2:], line, keys, optional)

    def _values(self, words, line, keys, optional):
        values = {}
        for word in words:
            key, equals, text = word.partition("=")
            if not equals or key not in keys or key in values:
                raise UtfoldError(f"{self.path}:{self.number}: can't read '{word}' in "
                                  f"'{line.strip()}'")
            if text == "" and key in optional:
                values[key] = None
                continue
            try:
                value = float(text)
            except ValueError:
                raise UtfoldError(f"{self.path}:{self.number}: {key} is '{text}', "
                                  f"not a number") from None
            if not math.isfinite(value):
                raise UtfoldError(f"{self.path}:{self.number}: {key} is {text}")
            values[key] = value
        missing = keys - values.keys()
        if missing:
            raise UtfoldError(f"{self.path}:{self.number}: no {', '.join(sorted(missing))} in "
                              f"'{line.strip()}'")
        return values

    def trace(self, sample):
        margin = "none" if sample.margin is None else f"{sample.margin:.6g}"
        self.stream.write(f"search at={sample.at:.6g} passed={int(sample.passed)} "
                          f"margin={margin}\n")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        rest = self.process.stdout.read()
        self.stream.write(rest)
        status = self.process.wait()
        self.stream.close()
        self.sent.close()
        if status:
            raise UtfoldError(f"{self.path}: ngspice ended with status {status}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.stream.close()
        self.sent.close()


# failure-point search

@dataclass(frozen=True)
class Sample:
    at: float
    passed: bool
    margin: float | None


def interpolate(passing, failing, passing_margin=None, failing_margin=None):
    """The zero of the margin between a passing and a failing sample, or their midpoint."""
    high = passing.margin if passing_margin is None else passing_margin
    low = failing.margin if failing_margin is None else failing_margin
    if high is None or low is None or high <= low:
        return (passing.at + failing.at) / 2
    share = high / (high - low)
    return passing.at + share * (failing.at - passing.at)


def boundary(sample, start, step, lower=-math.inf, upper=math.inf, limit=SEARCH_SAMPLES,
             resolution=RESOLUTION, widest=WIDEST, trace=None):
    """The failure point of a quantity that passes above it, and the samples taken.

    The search steps from start by a doubling step until one sample passes and one fails, then
    narrows that pair, by the Illinois form of false position where both samples have a margin
    and by halving where one has none, and interpolates the closest pair.
    """
    taken = []

    def take(at):
        if len(taken) == limit:
            raise UtfoldError(f"no pass and fail within {limit} samples from {start * 1e12:.1f} ps")
        result = sample(at)
        taken.append(result)
        if trace:
            trace(result)
        return result

    first = take(start)
    passing, failing = (first, None) if first.passed else (None, first)

    # widen until the pair brackets the failure point, within the limits of the quantity
    while passing is None or failing is None:
        at = passing.at - step if failing is None else failing.at + step
        at = min(max(at, lower), upper)
        if at in (first.at, taken[-1].at):
            edge = "passes" if failing is None else "fails"
            raise UtfoldError(f"{edge} at {at * 1e12:.1f} ps, the end of the range "
                              f"{lower * 1e12:.1f} to {upper * 1e12:.1f} ps")
        step *= 2
        result = take(at)
        if result.passed:
            passing = result
        else:
            failing = result

    # narrow; an end kept twice has its margin halved so that false position keeps moving
    scale = {True: 1.0, False: 1.0}
    last = None
    while passing.at - failing.at > resolution and len(taken) < limit:
        width = passing.at - failing.at
        high = None if passing.margin is None else passing.margin * scale[True]
        low = None if failing.margin is None else failing.margin * scale[False]

        # a margin that jumps across the point says nothing about where, so such pairs are halved
        if high is None or low is None or high <= 0 or not 0.1 <= -low / high <= 10:
            at = (passing.at + failing.at) / 2
        else:
            at = interpolate(passing, failing, high, low)
            at = min(max(at, failing.at + width / 10), passing.at - width / 10)
        result = take(at)
        if result.passed:
            passing = result
        else:
            failing = result
        scale[result.passed] = 1.0
        if last == result.passed:
            scale[not result.passed] /= 2
        last = result.passed
    if passing.at - failing.at > widest:
        raise UtfoldError(f"the failure point is still between {failing.at * 1e12:.1f} and "
                          f"{passing.at * 1e12:.1f} ps after {limit} samples")
    return interpolate(passing, failing), taken


# flop samples

def _full(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def _cross(name, pin, vdd, share, edge, after):
    return f"meas tran {name} when v({pin})={_text(share * vdd)} {edge}=1 from={_text(after)}"


def _find(name, pin, at):
    return f"meas tran {name} find v({pin}) at={_text(at)}"


def _energy(name, start, end):
    """Charge from both supplies over a window, and their current at its end."""
    return [f"meas tran {name}_q integ i(vvpwr) from={_text(start)} to={_text(end)}",
            f"meas tran {name}_w integ i(vvpb) from={_text(start)} to={_text(end)}",
            f"meas tran {name}_i find i(vvpwr) at={_text(end)}",
            f"meas tran {name}_j find i(vvpb) at={_text(end)}"]


def _energy_keys(name):
    return {f"{name}_{part}" for part in "qwij"}


def internal_energy(values, name, vdd, start, end, load_charge=0.0):
    """Energy from the supplies over a window, less leakage and the load charge they gave."""
    supplied = -vdd * (values[f"{name}_q"] + values[f"{name}_w"])
    leaking = -vdd * (values[f"{name}_i"] + values[f"{name}_j"]) * (end - start)
    return supplied - leaking - vdd * load_charge


def _run(stimulus, load, output, stop, step):
    return stimulus.commands() + [f"alter cload_{output.lower()} = {_text(load)}",
                                  f"tran {_text(STEP)} {_text(stop + TAIL)} 0 {_text(step)}"]


def _settled(job, what, level, target, vdd):
    if abs(level / vdd - target) > SETTLED:
        raise UtfoldError(f"{job.title}: {job.cell.outputs[0]} is at {level / vdd:.1%} of VDD "
                          f"at the end of {what}")


@dataclass(frozen=True)
class Frame:
    """Fixed edge times of a constraint or pulse job, shared by all its samples."""
    prime: float
    fall: float
    move: float
    capture: float
    ramp: float
    load: float

    def windows(self, reach, largest):
        windows = [(moment - self.ramp / 2 - GRID_BEFORE, moment + self.ramp / 2 + GRID_AFTER)
                   for moment in (self.prime, self.fall, self.move)]
        windows.append((self.capture - reach - largest - GRID_BEFORE,
                        self.capture + reach + largest + GRID_AFTER))
        return windows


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


def frame_windows(job, slews, loads):
    reach = PULSE_RANGE if job.kind == "pulse" else OFFSET_RANGE
    return frame(slews, loads, reach).windows(reach, _full(max(slews)))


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


def constraint_sample(job, frame, ramp, offset, session):
    """One sample of setup, hold, recovery or removal; offset is the constraint's time."""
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
        stimulus.edge(pin, after, capture - offset, frame.ramp)
        stimulus.edge(flop.clock, 1, capture, ramp)
    elif job.kind == "hold":
        before = 0 if job.edge == "rise" else 1
        captured = flop.captures({**side, pin: before})
        stimulus = _primed(job, frame, {**side, pin: 1 - before})
        stimulus.edge(pin, before, frame.move, frame.ramp)
        stimulus.edge(flop.clock, 1, capture, ramp)
        stimulus.edge(pin, 1 - before, capture + offset, frame.ramp)
    else:
        # the first edge stores 1, so the clear visibly resets it
        captured = 1 if job.kind == "recovery" else 0
        stimulus = _primed(job, frame, flop.storing(1))
        stimulus.edge(flop.clear, flop.clear_level, frame.move, frame.ramp)
        stimulus.edge(flop.clock, 1, capture, ramp)
        release = capture - offset if job.kind == "recovery" else capture + offset
        stimulus.edge(flop.clear, flop.released, release, frame.ramp)
    stop = capture + PHASE
    commands = _run(stimulus, frame.load, output, stop, TAIL_STEP)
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
    table, counts = [], []
    start, step = FIRST_GUESS[job.kind], FIRST_STEP
    for slew in slews:
        ramp = _full(slew)
        if job.kind == "removal":
            def sample(offset):
                kept = constraint_sample(job, flop_frame, ramp, offset, session)[1]
                return Sample(offset, kept >= 0, kept)
        else:
            reference, kept = constraint_sample(job, flop_frame, ramp, OFFSET_RANGE, session)
            if reference is None or reference <= 0 or kept < 0:
                raise UtfoldError(f"{job.title}: {job.cell.outputs[0]} does not take and keep "
                                  f"its level with the edge {OFFSET_RANGE * 1e9:g} ns away "
                                  f"(clock slew {slew:g} s)")

            def sample(offset, reference=reference):
                delay, kept = constraint_sample(job, flop_frame, ramp, offset, session)
                return judged(offset, delay, reference, kept)
        try:
            point, taken = boundary(sample, start, step, -OFFSET_RANGE, OFFSET_RANGE,
                                    trace=session.trace)
        except UtfoldError as error:
            raise UtfoldError(f"{job.title} at clock slew {slew:g} s: "
                              f"{_named(error, session)}") from None
        table.append(point)
        counts.append(len(taken))
        start, step = point, NEXT_STEP
    return {"values": table, "samples": counts}


def _named(error, session):
    text = str(error)
    return text if str(session.path) in text else f"{text} ({session.path})"


def judged(at, delay, reference, kept):
    """A sample fails on a push-out beyond PUSH_OUT or on a lost level at the end of the phase.

    Only the push-out is a margin that interpolates; a lost level flips, so it has none.
    """
    if delay is None or kept < 0:
        return Sample(at, False, None)
    pushed = (1 + PUSH_OUT) - delay / reference
    return Sample(at, pushed >= 0, pushed)


def pulse_sample(job, frame, ramp, width, case, session):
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
        stimulus.edge(flop.clock, 1, edge, ramp)
        stimulus.edge(flop.clock, 0, edge + width, ramp)
        stop = edge + width + PHASE
    elif job.related == flop.clock:
        captured = case
        stimulus = _primed(job, frame, flop.storing(1 - captured), clock_low=False)
        stimulus.edge(main, flop.storing(captured)[main], frame.move, frame.ramp)
        stimulus.edge(flop.clock, 0, edge - width, ramp)
        stimulus.edge(flop.clock, 1, edge, ramp)
        stop = edge + PHASE
    else:
        captured = 0
        stimulus = _primed(job, frame, flop.storing(1), clock_low=not case)
        stimulus.edge(flop.clear, flop.clear_level, edge, ramp)
        stimulus.edge(flop.clear, flop.released, edge + width, ramp)
        stop = edge + width + PHASE
    commands = _run(stimulus, frame.load, output, stop, TAIL_STEP) + [_find("last", output, stop)]
    values = session.sample(commands, {"last"})
    return Sample(width, abs(values["last"] / vdd - captured) <= KEPT, None)


def pulse_width(job, slews, loads, session):
    """The shortest pulse after which the flop still stores, the greater of two cases.

    A clock pulse must store both levels; a clear pulse must hold with the clock high and low.
    """
    flop_frame = frame(slews, loads, PULSE_RANGE)
    ramp = _full(min(slews))
    widths, counts = [], []
    start, step = FIRST_GUESS["pulse"], FIRST_STEP
    floor = ramp + GRID_STEP
    for case in (1, 0):

        # a case that stores after the shortest pulse these edges can make is bounded by it
        shortest = pulse_sample(job, flop_frame, ramp, floor, case, session)
        session.trace(shortest)
        if shortest.passed:
            widths.append(floor)
            counts.append(1)
            continue
        try:
            width, taken = boundary(
                lambda width: pulse_sample(job, flop_frame, ramp, width, case, session), start, step,
                floor, PULSE_RANGE, trace=session.trace)
        except UtfoldError as error:
            raise UtfoldError(f"{job.title}, case {case}: {_named(error, session)}") from None
        widths.append(width)
        counts.append(len(taken))
        start, step = width, NEXT_STEP
    return {"value": greatest(widths), "cases": widths, "samples": counts, "floor": floor}


def clock_q_table(job, slews, loads, session):
    """Clock to output for both output edges, and the energy of each capturing edge."""
    flop, vdd, output = job.cell.flop, job.corner.vdd, job.output
    prime = _static_ramp(slews)
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy",
             "fall_energy")
    tables = {name: [] for name in names}
    for slew in slews:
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
    load = min(loads)
    released = {flop.clear: flop.released} if flop.clear else {}
    result = {"power": [], "capacitance": {}, "leakage": []}

    # clock energy with the data held, and the clock pin's charge
    clock_charges = []
    for data in states(list(flop.data)):
        stored = flop.captures(data)
        rises, falls = [], []
        for slew in slews:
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
            if slew == middle:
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


SESSIONS = {"setup": (constraint_table, frame_windows, None),
            "hold": (constraint_table, frame_windows, None),
            "recovery": (constraint_table, frame_windows, None),
            "removal": (constraint_table, frame_windows, None),
            "pulse": (pulse_width, frame_windows, None),
            "clock_q": (clock_q_table, None, None),
            "clear": (clear_table, None, None),
            "flop_static": (flop_static, static_windows, LEAKAGE_GMIN)}


def run_session(job, slews, loads, folder, models):
    runner, windows, gmin = SESSIONS[job.kind]
    text = flop_deck(job, models, windows(job, slews, loads) if windows else (), gmin)
    session = Session(folder, job.name, text)
    try:
        result = runner(job, slews, loads, session)
    except BaseException:
        session.kill()
        raise
    session.close()
    return result


# output

def read_log(path, expected):
    """Every expected line of a run's log, each value finite; anything else fails with the file's name."""
    path = Path(path)
    if not path.is_file():
        raise UtfoldError(f"{path}: no ngspice output")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if words and re.match(r"error\b", words[0], re.I):
            raise UtfoldError(f"{path}:{number}: ngspice reports '{line.strip()}'")
        if not words or words[0] != "utfold":
            continue
        if len(words) < 2 or words[1] not in expected:
            raise UtfoldError(f"{path}:{number}: can't read '{line.strip()}'")
        label = words[1]
        if label in found:
            raise UtfoldError(f"{path}:{number}: {label} appears twice")
        values = {}
        for word in words[2:]:
            key, equals, text = word.partition("=")
            if not equals or key not in expected[label] or key in values:
                raise UtfoldError(f"{path}:{number}: can't read '{word}' in '{line.strip()}'")
            try:
                value = float(text)
            except ValueError:
                raise UtfoldError(f"{path}:{number}: {label} {key} is '{text}', not a number") from None
            if not math.isfinite(value):
                raise UtfoldError(f"{path}:{number}: {label} {key} is {text}")
            values[key] = value
        missing = expected[label] - values.keys()
        if missing:
            raise UtfoldError(f"{path}:{number}: {label} has no {', '.join(sorted(missing))}")
        found[label] = values
    for label in expected:
        if label not in found:
            raise UtfoldError(f"{path}: no result for {label}")
    return found


# running

def run_jobs(jobs, slews, loads, run_dir, workers, models=None, log=print):
    """Run every job through a pool of ngspice processes, each in its own run folder."""
    if shutil.which("ngspice") is None:
        raise UtfoldError("ngspice is not on PATH")
    models = models or model_file()
    run_dir = Path(run_dir)
    tasks = queue.Queue()
    for index, job in enumerate(jobs):
        tasks.put((index, job))
    results = {}
    failures = {}
    lock = threading.Lock()

    def work(worker):
        folder = run_dir / f"worker{worker}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        # pin the start-up file so a user's own can't change a run
        (folder / ".spiceinit").write_text("* utfold characterisation\n")
        while True:
            with lock:
                if failures:
                    return
            try:
                index, job = tasks.get_nowait()
            except queue.Empty:
                return
            started = time.monotonic()
            try:
                if job.kind in SESSIONS:
                    result = run_session(job, slews, loads, folder, models)
                    with lock:
                        results[index] = result
                        log(f"characterise: [{len(results)}/{len(jobs)}] {job.title} "
                            f"({time.monotonic() - started:.1f} s, worker {worker})")
                    continue
                text, expected = DECKS[job.kind](job, slews, loads, models)
                deck = folder / f"{job.name}.sp"
                output = folder / f"{job.name}.log"
                deck.write_text(text)
                output.unlink(missing_ok=True)
                with output.open("w") as stream:
                    status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                            stdout=stream, stderr=subprocess.STDOUT).returncode
                if status:
                    raise UtfoldError(f"{output}: ngspice ended with status {status}")
                result = read_log(output, expected)
            except UtfoldError as error:
                with lock:
                    failures[index] = error
                return
            except Exception as error:
                with lock:
                    failures[index] = UtfoldError(f"{job.title}: {error!r}")
                return
            with lock:
                results[index] = result
                log(f"characterise: [{len(results)}/{len(jobs)}] {job.title} "
                    f"({time.monotonic() - started:.1f} s, worker {worker})")

    threads = [threading.Thread(target=work, args=(worker,)) for worker in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[min(failures)]
    return [results[index] for index in range(len(jobs))]


def model_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UtfoldError("PDK_ROOT is not set")
    path = Path(root) / MODELS
    if not path.is_file():
        raise UtfoldError(f"no model file {path}")
    return str(path)


# tables

def arc_tables(job, result, slews, loads):
    cell, vdd = job.cell, job.corner.vdd
    sense = _sense(job)
    first = "rise" if sense == "positive_unate" else "fall"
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
                leaking = -vdd * (point[f"i{index}"] + point[f"j{index}"]) * point["window"]
                energy = supplied - leaking
                if edge == "rise":
                    energy -= vdd * load_from_supplies(load * vdd, -point[f"a{index}"])
                rows[f"cell_{edge}"].append(point[f"d{index}"])
                rows[f"{edge}_transition"].append(point[f"s{index}"])
                rows[f"{edge}_energy"].append(energy)
        for name in tables:
            tables[name].append(rows[name])
    when = condition(dict(job.state)) if _needs_when(cell, job) else None
    return Arc(job.related, job.output, sense, when, **tables)


def load_from_supplies(charge, from_input):
    """The part of a rising output's load charge that the supplies gave; a pass input gives the rest."""
    return min(max(charge - from_input, 0.0), charge)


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


# library

def characterise(names, corners, slews=SLEWS, loads=LOADS, workers=None, out="build/lib",
                 run_dir="build/characterise", cells_dir="cells", extracted_dir="build/extracted",
                 lef_dir="lef", command=COMMAND, log=print):
    targets = [load_target(name, cells_dir, extracted_dir, lef_dir) for name in names]
    slews, loads = sorted(slews), sorted(loads)
    if len(set(slews)) != len(slews) or len(set(loads)) != len(loads):
        raise UtfoldError("slews and loads must be distinct")
    if min(slews) <= 0 or min(loads) <= 0:
        raise UtfoldError("slews and loads must be positive")
    workers = workers or len(os.sched_getaffinity(0))
    if workers < 1:
        raise UtfoldError("the pool needs at least one worker")
    jobs = plan(targets, corners)
    log(f"characterise: {len(jobs)} tables for {len(targets)} cells at "
        f"{', '.join(corner.name for corner in corners)} on {workers} workers")
    results = run_jobs(jobs, slews, loads, run_dir, workers, log=log)

    written = []
    for corner in corners:
        standin = None
        arcs = {target.name: [] for target in targets}
        statics = {}
        flops = {target.name: {} for target in targets if target.flop}
        for job, result in zip(jobs, results):
            if job.corner != corner:
                continue
            if job.cell and job.cell.flop:
                flops[job.cell.name][(job.kind, job.related, job.edge, job.state)] = result
            elif job.kind == "arc":
                arcs[job.cell.name].append(arc_tables(job, result, slews, loads))
            elif job.kind == "static":
                statics[job.cell.name] = static_tables(job, result)
            else:
                values = result["standin"]
                standin = greatest([-values["rise"] / corner.vdd, values["fall"] / corner.vdd])
        cells = []
        for target in targets:
            if target.flop:
                cells.append(flop_cell(target, corner, flops[target.name], slews, loads))
                continue
            inputs, leakage = statics[target.name]
            notes = []
            if target.passing:
                pins, outputs = ", ".join(target.passing), ", ".join(target.outputs)
                verb = "drives" if len(target.passing) == 1 else "drive"
                notes.append(f"{pins} {verb} {outputs} through pass devices, so the input "
                             f"capacitance is taken with a flop D pin on {outputs}, a stand-in "
                             f"of {standin * 1e15:.3f} fF until the flop exists")
            outputs = {output: liberty_function(target.function(output)) for output in target.outputs}
            cells.append(CellData(target.name, target.area, inputs, outputs, arcs[target.name],
                                  leakage, notes))
        header = [f"utfold_{corner.name}: generated by {command}; do not edit.",
                  f"Corner {corner.name}: {corner.process} models of {MODELS}, "
                  f"{corner.vdd:g} V, {corner.temp:g} C, on the netlists of signoff extract."]
        notes = ["Delays at 50% of VDD, transitions from 20% to 80% of VDD, straight input ramps.",
                 "Internal energy is drawn from VPWR and VPB, less leakage and, on a rising output, "
                 "less the part of the load's C times VDD squared that they give.",
                 f"Leakage is the power of every source, inputs included, at gmin {LEAKAGE_GMIN:g}."]
        if flops:
            notes += flop_notes(slews, loads)
        if standin is not None:
            notes.append(f"Flop D pin stand-in: the gates of a {STANDIN_WIDTH}/{STANDIN_LENGTH} um "
                         f"{STANDIN_NFET} and {STANDIN_PFET} as an inverter, "
                         f"{standin * 1e15:.3f} fF at this corner.")
        text = write_library(corner, slews, loads, cells, header, notes)
        path = Path(out) / f"utfold_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
        log(f"characterise: wrote {path}")
    return written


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
                            flop.clock, constraints, widths, power)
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


# command line

def _seconds(text):
    return float(text) * 1e-9


def _farads(text):
    return float(text) * 1e-12


def add_command(commands):
    command = commands.add_parser("characterise", help="write Liberty files from ngspice runs")
    command.add_argument("cells", nargs="*",
                         help="cell names (default: every logic and tie cell whose GDS is built)")
    command.add_argument("--corner", action="append", dest="corners",
                         help="corner name of the limits file (default: all)")
    command.add_argument("--slews", type=_seconds, nargs="+", metavar="NS",
                         help="20-80%% input slews in ns (default: the library grid)")
    command.add_argument("--loads", type=_farads, nargs="+", metavar="PF",
                         help="output loads in pF (default: the library grid)")
    command.add_argument("--jobs", type=int, help="ngspice processes (default: nproc)")
    command.add_argument("--out", default="build/lib")
    command.add_argument("--run-dir", default="build/characterise")
    command.add_argument("--cells-dir", default="cells")
    command.add_argument("--extracted", default="build/extracted")
    command.add_argument("--lef-dir", default="lef")
    command.add_argument("--gds-dir", default="build/gds")
    command.add_argument("--limits", default="signoff/utfold.limits.toml")


def run_command(args):
    started = time.monotonic()
    try:
        names = args.cells
        if not names:
            names, skipped = default_cells(args.cells_dir, args.gds_dir)
            for line in skipped:
                print(f"characterise: leaving out {line}", flush=True)
        if not names:
            raise UtfoldError("no cell to characterise")
        corners = read_corners(args.limits, args.corners)
        words = [COMMAND] + args.cells
        words += [f"--corner {name}" for name in args.corners or []]
        if args.slews:
            words.append("--slews " + " ".join(f"{value * 1e9:g}" for value in args.slews))
        if args.loads:
            words.append("--loads " + " ".join(f"{value * 1e12:g}" for value in args.loads))
        workers = args.jobs or len(os.sched_getaffinity(0))
        if workers < 1:
            raise UtfoldError("--jobs must be at least 1")
        characterise(names, corners, args.slews or SLEWS, args.loads or LOADS, workers, args.out,
                     args.run_dir, args.cells_dir, args.extracted, args.lef_dir, " ".join(words),
                     log=lambda line: print(line, flush=True))
    except UtfoldError as error:
        print(f"utfold: error: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {time.monotonic() - started:.1f} s on {workers} workers", flush=True)
    return 0
