# ngspice sessions, decks and stimuli
import math
import re
import subprocess
import time
from pathlib import Path

from ..models import ModelError, cut
from ..netlist import UtfoldError


MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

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

SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


def _text(value):
    return f"{value:.12g}"


def _header(job, models):
    corner = job.corner
    lines = [f"* utfold characterisation, {job.title}",
             f'.include "{models[corner.process]}"']
    if job.cell:
        lines.append(f'.include "{job.cell.netlist.resolve()}"')
    lines += [f".temp {_text(corner.temp)}",
              f".param vdd={_text(corner.vdd)}"]
    for supply, level in SUPPLY_LEVELS.items():
        lines.append(f"v{supply.lower()} {supply} 0 {_text(corner.vdd * level)}")
    return lines


def _static_ramp(slews):
    return slews[len(slews) // 2] / (SLEW_HIGH - SLEW_LOW)


# steps, phases and search limits
GRID_STEP = 20e-12
TAIL_STEP = 10e-9
GRID_BEFORE = 0.5e-9
GRID_AFTER = 3e-9
# A grid corner that lands on a ramp's own corner, off by rounding, stops ngspice with a timestep
# too small, so the grid starts half a step off the ramp.
EDGE_BEFORE = 0.09e-9
EDGE_AFTER = 1.5e-9
CLOCK_IN_AFTER = 0.5e-9
GRIDS = 2
PHASE = 5e-6
KEPT = 0.1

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


def merged_windows(windows):
    """Windows from time 0 on, with those that overlap joined."""
    merged = []
    for start, end in sorted((max(start, 0.0), end) for start, end in windows):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return merged


def grid_source(windows):
    """A dummy source whose corners are breakpoints every GRID_STEP inside the windows."""
    times = [0.0]
    for start, end in merged_windows(windows):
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


def edge_grids(count):
    """Dummy pulse sources whose corners force small steps; each sample moves them to its edges."""
    lines = []
    for index in range(count):
        lines += [f"vgrid{index} grid{index} 0 pulse(0 1m 1 {_text(GRID_STEP)} {_text(GRID_STEP)} "
                  f"{_text(GRID_STEP)} {_text(4 * GRID_STEP)} 1)",
                  f"rgrid{index} grid{index} 0 1k"]
    return lines


def grid_commands(windows, count=GRIDS):
    """Alter commands that put a corner every GRID_STEP inside each window and park the rest.

    A pulse of equal rise, width and fall with a period of four steps has a corner every step.
    """
    merged = merged_windows(windows)
    if len(merged) > count:
        raise UtfoldError(f"{len(merged)} separate edge windows, more than the {count} grid sources")
    commands = []
    step = _text(GRID_STEP)
    for index in range(count):
        if index < len(merged):
            start, end = merged[index]
            pulses = max(1, math.ceil((end - start) / (4 * GRID_STEP)))
            values = f"0 1m {_text(start)} {step} {step} {step} {_text(4 * GRID_STEP)} {pulses}"
        else:
            values = f"0 1m 1 {step} {step} {step} {_text(4 * GRID_STEP)} 1"
        commands.append(f"alter @vgrid{index}[pulse] = [ {values} ]")
    return commands


def edge_windows(edges):
    """Windows of small steps around (time, ramp) edges and the response after each."""
    return [(at - ramp / 2 - EDGE_BEFORE, at + ramp / 2 + EDGE_AFTER) for at, ramp in edges]


def flop_deck(job, models, windows=(), gmin=None, grids=0):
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
    lines += edge_grids(grids)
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
                          f"margin={margin} tail={int(sample.tail)}\n")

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


def model_cuts(jobs):
    """The thick-oxide model cut of each process that the jobs use."""
    try:
        return {process: str(cut(process)) for process in sorted({job.corner.process for job in jobs})}
    except ModelError as error:
        raise UtfoldError(str(error)) from None
