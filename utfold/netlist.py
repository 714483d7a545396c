# Schematic reader

import re
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from . import template


class UtfoldError(Exception):
    """A build error; its message is one line that names the cause."""


MAX_DEVICES = 40
SUPPLIES = {"VGND", "VPWR", "VNB", "VPB"}
BODY = {template.NFET: "VNB", template.PFET: "VPB"}
KINDS = {"logic", "tie", "tap", "fill"}
FF_KEYS = ("state", "next_state", "clocked_on", "clear", "preset")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: int
    length: int

    @property
    def kind(self):
        return "n" if self.model == template.NFET else "p"


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    kind: str
    pins: dict
    function: dict
    sites: int = 0
    dynamic: tuple = ()
    ff: dict = field(default_factory=dict)

    @property
    def signal_pins(self):
        return [port for port in self.ports if port not in SUPPLIES]

    @property
    def clock(self):
        clocks = [pin for pin, role in self.pins.items() if role == "clock"]
        return clocks[0] if clocks else None


SCALES = {"f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"),
          "u": Decimal("1e-6"), "m": Decimal("1e-3"), "": Decimal(1), "k": Decimal("1e3"),
          "meg": Decimal("1e6"), "g": Decimal("1e9")}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)")
WORD = re.compile(r"""(?:[^\s'"{}]+|'[^']*'|"[^"]*"|\{[^}]*\})+""")

# parameters that size the drawing, and those that utfold's own diffusion makes moot
SIZES = {"w", "l", "nf", "m", "mult"}
IGNORED = {"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}


def spice_number(text, where):
    """A SPICE number with its scale suffix, as a Decimal."""
    match = NUMBER.fullmatch(text.strip("'\""))
    if not match or match.group(2).lower() not in SCALES:
        raise UtfoldError(f"{where}: can't read number '{text}'")
    return Decimal(match.group(1)) * SCALES[match.group(2).lower()]


def _length(text, where):
    """A length in nm; the kit's scale makes a bare number um, so 0.42 and 420000u agree."""
    value = spice_number(text, where) * 1000
    if value <= 0:
        raise UtfoldError(f"{where}: size '{text}' is not positive")
    if value != value.to_integral_value():
        raise UtfoldError(f"{where}: size '{text}' is not a whole number of nm")
    return int(value)


def _count(text, where):
    value = spice_number(text, where)
    if value < 1 or value != value.to_integral_value():
        raise UtfoldError(f"{where}: '{text}' is not a whole number of devices")
    return int(value)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise UtfoldError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _words(line, where):
    """Split a line on blanks, keeping quoted and braced expressions whole."""
    words = WORD.findall(line)
    if "".join("".join(words).split()) != "".join(line.split()):
        raise UtfoldError(f"{where}: unbalanced quote in '{line}'")
    return words


def _devices(words, path):
    """The parallel devices of one instance line: nf fingers of W/nf, m or mult copies."""
    name = words[0]
    nodes = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if len(nodes) != 5:
        raise UtfoldError(f"{path}: device {name} needs four nodes and a model")
    model = nodes[4]
    if model not in BODY:
        raise UtfoldError(f"{path}: unknown device model {model} in {name}")
    for key in sorted(params):
        if key not in SIZES | IGNORED:
            raise UtfoldError(f"{path}: device {name} has unsupported parameter {key}")
    for key in ("w", "l"):
        if key not in params:
            raise UtfoldError(f"{path}: device {name} has no {key}")
    where = f"{path}: device {name}"
    width = _length(params["w"], f"{where} w")
    length = _length(params["l"], f"{where} l")
    fingers = _count(params.get("nf", "1"), f"{where} nf")
    copies = {key: _count(params[key], f"{where} {key}") for key in ("m", "mult") if key in params}
    if len(set(copies.values())) > 1:
        raise UtfoldError(f"{where}: m={params['m']} and mult={params['mult']} disagree")
    count = fingers * next(iter(copies.values()), 1)
    if width % fingers:
        raise UtfoldError(f"{where}: w {width / 1000:g} um with nf={fingers} does not split "
                          f"into fingers of whole nm")
    names = [name] if count == 1 else [f"{name}_{index}" for index in range(count)]
    return [Device(each, nodes[0], nodes[1], nodes[2], nodes[3], model, width // fingers, length)
            for each in names]


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise UtfoldError(f"{name}: no schematic {path}")
    lines = _logical_lines(path.read_text())
    ports = None
    devices = []
    inside = False
    opened = None
    for line in lines:
        words = _words(line, path)
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise UtfoldError(f"{path}: .subckt without a name")
            if opened:
                raise UtfoldError(f"{path}: .subckt {words[1]} starts inside {opened}, which has no .ends")
            opened = words[1]
            if words[1] == name:
                if ports is not None:
                    raise UtfoldError(f"{path}: subcircuit {name} is defined twice")
                inside = True
                ports = words[2:]
            continue
        if head == ".ends":
            if not opened:
                raise UtfoldError(f"{path}: .ends without a .subckt")
            opened = None
            inside = False
            continue
        if not inside:
            continue
        if head[0] != "x":
            raise UtfoldError(f"{path}: can't read line '{line}' in {name}")
        devices.extend(_devices(words, path))
    if ports is None:
        raise UtfoldError(f"{path}: no subcircuit {name}")
    if opened:
        raise UtfoldError(f"{path}: subcircuit {opened} has no .ends")
    return ports, devices


def read_library(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise UtfoldError(f"no library file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise UtfoldError(f"{path}: {error}") from None


def read_cell(name, cells_dir="cells"):
    library = read_library(Path(cells_dir) / "library.toml")
    entry = library.get("cell", {}).get(name)
    if entry is None:
        raise UtfoldError(f"unknown cell {name}: not in {Path(cells_dir) / 'library.toml'}")
    ports, devices = read_subckt(Path(cells_dir) / f"{name}.spice", name)
    kind = entry.get("kind", "logic")
    if kind not in KINDS:
        raise UtfoldError(f"{name}: unknown kind {kind}")
    pins = entry.get("pins", {})

    # check ports against library.toml
    for port in ports:
        if port not in SUPPLIES and port not in pins:
            raise UtfoldError(f"{name}: port {port} is not in library.toml")
    for pin in pins:
        if pin not in ports:
            raise UtfoldError(f"{name}: missing port {pin} in the schematic")
    for supply in ("VGND", "VPWR"):
        if supply not in ports:
            raise UtfoldError(f"{name}: missing port {supply} in the schematic")
    if len(devices) > MAX_DEVICES:
        raise UtfoldError(f"{name}: {len(devices)} transistors, more than {MAX_DEVICES}")

    # check devices
    names = set()
    for device in devices:
        if device.name in names:
            raise UtfoldError(f"{name}: device {device.name} appears twice")
        names.add(device.name)
        if device.length != template.GATE_LENGTH:
            raise UtfoldError(f"{name}: device {device.name} has l other than 0.5 um")
        if device.width < template.MIN_FINGER:
            raise UtfoldError(f"{name}: device {device.name} is narrower than 0.42 um")
        if device.body != BODY[device.model]:
            raise UtfoldError(f"{name}: device {device.name} body must be {BODY[device.model]}")

    # a net seen only on gates, and not a port, would float
    driven = {device.drain for device in devices} | {device.source for device in devices}
    for device in devices:
        if device.gate not in driven and device.gate not in ports:
            raise UtfoldError(f"{name}: net {device.gate} drives the gate of {device.name} "
                              f"but nothing drives it")
    sites = entry.get("sites", 0)
    if kind == "fill" and (not isinstance(sites, int) or sites < 1):
        raise UtfoldError(f"{name}: a fill cell needs a whole number of sites in library.toml")
    if sum(1 for role in pins.values() if role == "clock") > 1:
        raise UtfoldError(f"{name}: more than one clock pin in library.toml")

    # dynamic nodes, priced by the ordering
    nets = {device.drain for device in devices} | {device.source for device in devices}
    dynamic = tuple(entry.get("dynamic", ()))
    for net in dynamic:
        if net not in nets:
            raise UtfoldError(f"{name}: dynamic node {net} is on no device's diffusion")
    ff = read_ff(name, entry, pins)
    return Cell(name, ports, devices, kind, pins, entry.get("function", {}), sites, dynamic, ff)


def _names(text, where):
    if not isinstance(text, str) or not text.strip():
        raise UtfoldError(f"{where} must be a non-empty expression")
    return set(NAME.findall(text))


def read_ff(name, entry, pins):
    """The ff table of a library entry, checked against the pins and the functions."""
    ff = entry.get("ff", {})
    if not isinstance(ff, dict):
        raise UtfoldError(f"{name}: ff must be a table in library.toml")
    inputs = {pin for pin, role in pins.items() if role in ("input", "clock")}
    for key in ff:
        if key not in FF_KEYS:
            raise UtfoldError(f"{name}: unknown ff key {key}")
    if ff:
        for key in ("state", "next_state", "clocked_on"):
            if key not in ff:
                raise UtfoldError(f"{name}: ff has no {key}")
        state = ff["state"]
        if not isinstance(state, str) or not NAME.fullmatch(state):
            raise UtfoldError(f"{name}: ff state must be a name")
        if state in pins:
            raise UtfoldError(f"{name}: ff state {state} is also a pin")

        # next_state may read the state itself, as an enable flop does
        for key in ("next_state", "clocked_on", "clear", "preset"):
            if key not in ff:
                continue
            allowed = inputs | {state} if key == "next_state" else inputs
            for word in sorted(_names(ff[key], f"{name}: ff {key}")):
                if word not in allowed:
                    raise UtfoldError(f"{name}: ff {key} '{ff[key]}' names {word}, "
                                      f"which is no input pin")
        clock = next((pin for pin, role in pins.items() if role == "clock"), None)
        if clock is None or _names(ff["clocked_on"], name) != {clock}:
            raise UtfoldError(f"{name}: ff clocked_on '{ff['clocked_on']}' must name the "
                              f"clock pin and nothing else")

    # a function may read the inputs and the ff's state
    known = inputs | ({ff["state"]} if ff else set())
    for output, text in entry.get("function", {}).items():
        for word in sorted(_names(text, f"{name}: function of {output}")):
            if word not in known:
                defined = f", and the ff defines only {ff['state']}" if ff else ""
                raise UtfoldError(f"{name}: function of {output} names {word}, which is no "
                                  f"input pin{defined}")
    return ff
