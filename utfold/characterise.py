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

from .liberty import (Arc, CellData, Corner, condition, evaluate, greatest, liberty_function,
                      parse_function, write_library)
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

    def function(self, output):
        return dict(self.functions)[output]


@dataclass(frozen=True)
class Job:
    kind: str
    corner: Corner
    cell: Target | None = None
    related: str | None = None
    output: str | None = None
    state: tuple = ()

    @property
    def name(self):
        parts = [self.corner.name, self.kind]
        if self.cell:
            parts.append(self.cell.name)
        if self.related:
            parts += [self.related, self.output]
        parts += [f"{pin}{level}" for pin, level in self.state]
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
    if "clock" in pins.values():
        raise UtfoldError(f"{name}: sequential cells are not characterised yet")
    netlist = Path(extracted_dir) / f"{name}.spice"
    ports, diffusion = read_extracted(netlist, name)
    if set(ports) != set(pins) | SUPPLIES:
        raise UtfoldError(f"{netlist}: ports {' '.join(ports)} differ from library.toml's pins "
                          f"and {' '.join(sorted(SUPPLIES))}")
    inputs = tuple(port for port in ports if pins.get(port) == "input")
    outputs = tuple(port for port in ports if pins.get(port) == "output")
    if not outputs:
        raise UtfoldError(f"{name}: no output pin")
    functions = []
    for output in outputs:
        text = entry.get("function", {}).get(output)
        if text is None:
            raise UtfoldError(f"{name}: output {output} has no function in library.toml")
        functions.append((output, parse_function(text, inputs)))
    area = read_size(Path(lef_dir) / f"{name}.lef")
    passing = tuple(pin for pin in inputs if pin in diffusion)
    return Target(name, ports, inputs, outputs, tuple(functions), netlist, area, passing)


def default_cells(cells_dir="cells", gds_dir="build/gds"):
    """Logic and tie cells whose GDS is built, and a line for each cell left out."""
    library = read_library(Path(cells_dir) / "library.toml").get("cell", {})
    chosen, skipped = [], []
    for name, entry in library.items():
        kind = entry.get("kind", "logic")
        if kind not in ("logic", "tie"):
            skipped.append(f"{name}: a {kind} cell has no logic")
        elif "clock" in entry.get("pins", {}).values():
            skipped.append(f"{name}: sequential cells are not characterised yet")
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


def plan(targets, corners):
    """Jobs in a fixed order, one table each; results never depend on which worker ran them."""
    jobs = []
    for corner in corners:
        for target in targets:
            for pin, output, state, _ in sensitised_arcs(target):
                jobs.append(Job("arc", corner, target, pin, output, state))
    for corner in corners:
        if any(target.passing for target in targets):
            jobs.append(Job("standin", corner))
        for target in targets:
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
        for job, result in zip(jobs, results):
            if job.corner != corner:
                continue
            if job.kind == "arc":
                arcs[job.cell.name].append(arc_tables(job, result, slews, loads))
            elif job.kind == "static":
                statics[job.cell.name] = static_tables(job, result)
            else:
                values = result["standin"]
                standin = greatest([-values["rise"] / corner.vdd, values["fall"] / corner.vdd])
        cells = []
        for target in targets:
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
