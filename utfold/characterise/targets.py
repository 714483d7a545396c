# Cells, flops and the job plan
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from itertools import product
from pathlib import Path

from ..liberty import Corner, condition, evaluate, parse_function
from ..netlist import SUPPLIES, UtfoldError, read_library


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
    clock_limit: float | None = None

    def clock_slews(self, slews):
        """The clock slews of the grid below the clock's limit, and the limit itself."""
        if self.clock_limit is None:
            return tuple(slews)
        return tuple(slew for slew in slews if slew < self.clock_limit * (1 - 1e-9)) + \
            (self.clock_limit,)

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
    """Ports of the extracted subcircuit and the diffusion nets of each of its transistors."""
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
    channels = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = tuple(words[2:])
        elif words[0][0] in "xXmM" and len(words) >= 5:
            channels.append((words[1], words[3]))
    if ports is None:
        raise UtfoldError(f"{path}: no subcircuit {name}")
    return ports, channels


def channel_nets(channels, net):
    """Nets that reach net through transistor channels without crossing a supply."""
    reached, frontier = {net}, [net]
    while frontier:
        here = frontier.pop()
        for first, second in channels:
            for near, far in ((first, second), (second, first)):
                if near == here and far not in reached:
                    reached.add(far)
                    if far not in SUPPLIES:
                        frontier.append(far)
    return reached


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
    ports, channels = read_extracted(netlist, name)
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

    # Supply energy alone can't tell the load charge that an input gives through a channel.
    for output in outputs:
        reaching = [pin for pin in inputs if pin in channel_nets(channels, output)]
        if reaching:
            raise UtfoldError(f"{name}: {', '.join(reaching)} reach {output} through transistor "
                              f"channels, and the characteriser can't part the load charge that "
                              f"an input gives from what the supplies give")
    diffusion = {net for channel in channels for net in channel}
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
    flop = Flop(clock, data, ff["state"], next_state, clear, level, read_limit(name, entry, clock))

    # every data pin must move the state, and one must store either level on its own
    for pin in data:
        if not flop.sensitised(pin):
            raise UtfoldError(f"{name}: {pin} never moves next_state '{ff['next_state']}'")
    if not any(len(flop.cases(pin)) == 1 for pin in data):
        raise UtfoldError(f"{name}: next_state '{ff['next_state']}' has no data pin that moves "
                          f"it in one sense only, so no pin stores a chosen level")
    return flop


def read_limit(name, entry, clock):
    """The clock pin's max_transition in library.toml, in ns there and in seconds here."""
    limits = entry.get("max_transition", {})
    if not isinstance(limits, dict) or set(limits) - {clock}:
        raise UtfoldError(f"{name}: max_transition may name only the clock pin {clock}")
    if clock not in limits:
        return None
    value = limits[clock]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise UtfoldError(f"{name}: max_transition of {clock} must be a positive number of ns, "
                          f"not {value!r}")
    return value * 1e-9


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

    # the longest table first, so that it does not run alone at the end
    jobs = [Job("flop_static", corner, target)]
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
    jobs.append(Job("clock_q", corner, target, flop.clock, output))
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
