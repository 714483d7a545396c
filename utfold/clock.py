# Clock costs

import math
import re
import shutil
import subprocess
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import template as t
from .models import ModelError, cut
from .netlist import UtfoldError
from .place import finger_span
from .route import MET1_PAD, PAD_HALF

VDD = 3.3
UNITS_FILE = Path(__file__).with_name("capacitance.toml")

# what each per-unit value prices, in fF per unit
QUANTITIES = {
    "n_gate_um": "um of nfet_g5v0d10v5 gate width",
    "p_gate_um": "um of pfet_g5v0d10v5 gate width",
    "poly_um2": "um2 of poly over field",
    "poly_contacts": "poly licon with its li1 pad",
    "li1_um": "um of 0.17 um li1",
    "mcons": "mcon with its met1 pad",
    "met1_um": "um of 0.14 um met1",
    "n_contacted_um2": "um2 of contacted N diffusion, with its licons and li1 strip",
    "n_uncontacted_um2": "um2 of uncontacted N diffusion",
    "p_contacted_um2": "um2 of contacted P diffusion, with its licons and li1 strip",
    "p_uncontacted_um2": "um2 of uncontacted P diffusion",
}
GATES = ("n_gate_um", "p_gate_um")

# a pin grows its li1 by about one met1 pitch so that a second met1 track can land on it
PIN_ACCESS = t.MET1_PITCH

# switch-level pass: counts of cycles and of settling steps
X = "X"

# A glitch counts as half a rise. A TSPC flop's last stage starts to discharge when the clock
# rises and stops when its precharged input falls, so it swings in part: counting no glitch put
# uf_tspc_dffr_1's data-0 energy 37% under the extracted figure, and full swings 57% over.
GLITCH_WEIGHT = 0.5
WARMUP_CYCLES = 4
OBSERVED_CYCLES = 4
MAX_SETTLE_STEPS = 200
RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


# per-unit values

def read_units(path=UNITS_FILE):
    """Per-unit capacitances in fF from the fitted table; every value must be there."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise UtfoldError(f"no capacitance table {path}; run python -m utfold.structures fit") from None
    except tomllib.TOMLDecodeError as error:
        raise UtfoldError(f"{path}: {error}") from None
    values = table.get("units")
    if not isinstance(values, dict):
        raise UtfoldError(f"{path}: no [units] table")
    units = {}
    for name in QUANTITIES:
        value = values.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise UtfoldError(f"{path}: units.{name} is missing or not a number")
        if not math.isfinite(value) or value <= 0:
            raise UtfoldError(f"{path}: units.{name} is {value}, not a positive capacitance")
        units[name] = float(value)
    extra = sorted(set(values) - set(QUANTITIES))
    if extra:
        raise UtfoldError(f"{path}: unknown unit {extra[0]}")
    return units


# what the estimator sees of a placed or routed cell

@dataclass
class View:
    """Shapes of a cell by net. covered holds the li1 that contacts price (diffusion contact
    strips and poly pads); wiring holds each net's estimated li1 in um before routing and is
    None once the cell is routed."""
    name: str
    diffusion: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    poly: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    li1: list = field(default_factory=list)
    covered: list = field(default_factory=list)
    mcon: list = field(default_factory=list)
    met1: list = field(default_factory=list)
    wiring: dict | None = None


@dataclass(frozen=True)
class Part:
    """Diffusion on one side of a gate: band, net, whether contacted, and its box."""
    kind: str
    net: str
    contacted: bool
    box: tuple


@dataclass(frozen=True)
class GateColumn:
    """A gate's poly strip and the fingers under it, as (kind, box) pairs."""
    net: str
    box: tuple
    fingers: tuple


def _rectangles(boxes):
    return [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)) for x0, y0, x1, y1 in boxes]


def area(boxes, minus=()):
    """Area in um2 of the union of boxes (nm), less what the boxes of minus cover."""
    if not boxes:
        return 0.0
    shapes = gdstk.boolean(_rectangles(boxes), _rectangles(minus), "not" if minus else "or")
    return sum(shape.area() for shape in shapes)


def _overlap(first, second):
    width = min(first[2], second[2]) - max(first[0], second[0])
    height = min(first[3], second[3]) - max(first[1], second[1])
    return max(width, 0) * max(height, 0) / 1e6


def measure(view, net, pins=()):
    """Quantities of one net, keyed as QUANTITIES."""
    found = dict.fromkeys(QUANTITIES, 0.0)

    # add gates and their field poly
    for gate in view.gates:
        if gate.net != net:
            continue
        under = 0.0
        for kind, box in gate.fingers:
            found[f"{kind}_gate_um"] += (box[3] - box[1]) / 1000
            under += _overlap(gate.box, box)
        found["poly_um2"] += area([gate.box]) - under
    found["poly_um2"] += area([box for owner, box in view.poly if owner == net])
    found["poly_contacts"] = float(sum(1 for owner, _, _ in view.contacts if owner == net))

    # split diffusion by band and contact
    for kind in "np":
        for contacted, label in ((True, "contacted"), (False, "uncontacted")):
            boxes = [part.box for part in view.diffusion
                     if part.kind == kind and part.net == net and part.contacted == contacted]
            found[f"{kind}_{label}_um2"] = area(boxes)

    # take li1 less the strips and pads that contacts price
    if view.wiring is not None:
        found["li1_um"] = view.wiring.get(net, 0.0) + (PIN_ACCESS / 1000 if net in pins else 0.0)
    else:
        boxes = [shape.box() for shape in view.li1 if shape.net == net]
        found["li1_um"] = area(boxes, view.covered) / (t.LI1_WIDTH / 1000)

    # count mcons, and met1 less their pads
    cuts = sorted({shape.box() for shape in view.mcon if shape.net == net})
    found["mcons"] = float(len(cuts))
    pads = [((x0 + x1) // 2 - MET1_PAD[0], (y0 + y1) // 2 - MET1_PAD[1],
             (x0 + x1) // 2 + MET1_PAD[0], (y0 + y1) // 2 + MET1_PAD[1]) for x0, y0, x1, y1 in cuts]
    boxes = [shape.box() for shape in view.met1 if shape.net == net]
    found["met1_um"] = area(boxes, pads) / (t.MET1_WIDTH / 1000)
    return found


def capacitance(quantities, units):
    """Capacitance in fF, and each quantity's share of it."""
    parts = {name: quantities[name] * units[name] for name in QUANTITIES}
    return sum(parts.values()), parts


# view of a candidate order, before routing

def _finger_boxes(columns):
    """Diffusion of each finger as utfold.place draws it: (kind, column, box)."""
    count = len(columns)
    boxes = []
    for kind in "np":
        for index, column in enumerate(columns):
            placed = column.band(kind)
            if placed is None:
                continue
            y0, y1 = finger_span(kind, placed.finger.width)
            left = t.slot_x(index, count)
            right = t.slot_x(index + 1, count)
            starts = index == 0 or columns[index - 1].band(kind) is None
            ends = index == count - 1 or columns[index + 1].band(kind) is None
            x0 = left - t.CONTACT // 2 - t.DIFF_ENCLOSE if starts else left
            x1 = right + t.CONTACT // 2 + t.DIFF_ENCLOSE if ends else right
            gate = t.gate_x(index)
            reach = t.GATE_LENGTH // 2 + t.STEP
            if not starts and columns[index - 1].band(kind).finger.width < placed.finger.width:
                x0 = gate - reach
            if not ends and columns[index + 1].band(kind).finger.width < placed.finger.width:
                x1 = gate + reach
            boxes.append((kind, index, (x0, y0, x1, y1)))
    return boxes


def _poly_span(fingers, row):
    """Poly strip of a gate column as utfold.build draws it, with its contact on row."""
    ys = []
    for kind, box in fingers:
        ys += [box[1] - t.POLY_ENDCAP, box[3] + t.POLY_ENDCAP]
    y = t.POLY_ROWS[row]
    reach = t.CONTACT // 2 + t.POLY_ENCLOSE
    return min(ys + [y - reach]), max(ys + [y + reach])


def _split(kind, gate_x, box, left_net, right_net, contacted):
    """The two sides of a finger's diffusion, each with its net."""
    x0, y0, x1, y1 = box
    half = t.GATE_LENGTH // 2
    parts = []
    if x0 < gate_x - half:
        parts.append(Part(kind, left_net, contacted[0], (x0, y0, gate_x - half, y1)))
    if x1 > gate_x + half:
        parts.append(Part(kind, right_net, contacted[1], (gate_x + half, y0, x1, y1)))
    return parts


def slot_net(columns, kind, slot):
    """Net of the diffusion between columns slot - 1 and slot, or None."""
    left = columns[slot - 1].band(kind) if slot > 0 else None
    right = columns[slot].band(kind) if slot < len(columns) else None
    if left and right and left.right != right.left:
        raise UtfoldError(f"unshared diffusion at slot {slot}")
    return left.right if left else right.left if right else None


def contacted_slots(cell, columns):
    """Slots that utfold.place contacts: a net seen at one slot only, on no gate and no port,
    is an inner stack node and stays uncontacted."""
    count = len(columns)
    seen = defaultdict(list)
    for kind in "np":
        for slot in range(count + 1):
            net = slot_net(columns, kind, slot)
            if net is not None:
                seen[net].append((kind, slot))
    gates = {column.gate for column in columns}
    return {place for net, places in seen.items()
            if net in cell.ports or net in gates or len(places) > 1 for place in places}


def view_from_order(cell, columns):
    """Diffusion, gates and an estimate of the li1 of each net for a candidate order. The poly
    contact is assumed on the row nearest the column's fingers, and each net's li1 is its
    terminals' half perimeter."""
    columns = list(columns)
    count = len(columns)
    view = View(cell.name, wiring={})
    contacted = contacted_slots(cell, columns)
    strips = []
    for kind, slot in sorted(contacted):
        spans = [finger_span(kind, columns[index].band(kind).finger.width)
                 for index in (slot - 1, slot) if 0 <= index < count and columns[index].band(kind)]
        y = max(span[1] for span in spans) if kind == "n" else min(span[0] for span in spans)
        strips.append((slot_net(columns, kind, slot), t.slot_x(slot, count), y))

    # split diffusion and draw gates
    fingers = defaultdict(list)
    for kind, index, box in _finger_boxes(columns):
        placed = columns[index].band(kind)
        sides = ((kind, index) in contacted, (kind, index + 1) in contacted)
        view.diffusion += _split(kind, t.gate_x(index), box, placed.left, placed.right, sides)
        fingers[index].append((kind, box))
    terminals = defaultdict(list)
    for net, x, y in strips:
        terminals[net].append((x, y))
    for index, column in enumerate(columns):
        if column.gate is None:
            continue
        row = 1 if column.n is None else 0
        y0, y1 = _poly_span(fingers[index], row)
        x = t.gate_x(index)
        view.gates.append(GateColumn(column.gate, (x - t.GATE_LENGTH // 2, y0, x + t.GATE_LENGTH // 2, y1),
                                     tuple(fingers[index])))
        view.contacts.append((column.gate, x, t.POLY_ROWS[row]))
        terminals[column.gate].append((x, t.POLY_ROWS[row]))

    # estimate li1 as the terminals' half perimeter
    for net, points in terminals.items():
        xs = [x for x, _ in points]
        ys = [y for _, y in points]
        view.wiring[net] = (max(xs) - min(xs) + max(ys) - min(ys)) / 1000
    return view


# view of a routed layout

def view_from_layout(cell, layout):
    """Diffusion, gates and wiring of a built cell. An uncontacted slot carries no net in the
    layout, so its net is the one that the fingers on both sides share and that nothing
    else reaches."""
    view = View(layout.name)
    fingers = {}
    gates = {}
    contacts = {}
    for element in layout.elements:
        params = dict(element.params)
        x = element.origin()[0]
        if element.kind == "finger":
            kind = "p" if params["y0"] >= t.P_BOTTOM else "n"
            box = (x + params["left"], params["y0"], x + params["right"], params["y1"])
            fingers.setdefault(element.index, []).append((kind, box))
        elif element.kind == "gate":
            gates[element.index] = params
        elif element.kind == "contact":
            cuts = params["cuts"]
            cx = x + params["shift"]
            kind = "p" if cuts[0] >= t.P_BOTTOM else "n"
            contacts[element.index, kind] = params["net"]
            view.covered.append((cx - t.LI1_WIDTH // 2, cuts[0] - t.LI1_ENCLOSE_END,
                                 cx + t.LI1_WIDTH // 2, cuts[-1] + t.CONTACT + t.LI1_ENCLOSE_END))

    # find nets that an uncontacted slot may carry
    reached = set(contacts.values()) | {params["net"] for params in gates.values()} | set(cell.ports)
    terminals = defaultdict(set)
    for finger in layout.fingers:
        terminals[finger.kind, finger.gate] |= {finger.source, finger.drain}

    def net_at(kind, track):
        if (track, kind) in contacts:
            return contacts[track, kind], True
        sides = [gates[index]["net"] for index in (track - 1, track + 1)
                 if index in gates and any(band == kind for band, _ in fingers.get(index, ()))]
        candidates = set.intersection(*(terminals[kind, gate] for gate in sides)) - reached
        if len(candidates) != 1:
            raise UtfoldError(f"{layout.name}: can't tell the net of the uncontacted {kind.upper()} "
                              f"diffusion on li1 track {track}")
        return candidates.pop(), False

    for index, params in sorted(gates.items()):
        x = t.LI1_OFFSET + index * t.LI1_PITCH
        under = tuple(sorted(fingers.get(index, ())))
        for kind, box in under:
            left, left_contacted = net_at(kind, index - 1)
            right, right_contacted = net_at(kind, index + 1)
            view.diffusion += _split(kind, x, box, left, right, (left_contacted, right_contacted))
        half = t.GATE_LENGTH // 2
        view.gates.append(GateColumn(params["net"], (x - half, params["y0"], x + half, params["y1"]),
                                     under))
        view.contacts.append((params["net"], x, params["contact"]))
        view.covered.append((x - PAD_HALF, params["contact"] - t.LI1_WIDTH // 2,
                             x + PAD_HALF, params["contact"] + t.LI1_WIDTH // 2))

    # sort loose shapes: wiring, and the poly of drawn test structures
    for shape in layout.shapes:
        if shape.net is None:
            continue
        if shape.layer == "li1":
            view.li1.append(shape)
        elif shape.layer == "mcon":
            view.mcon.append(shape)
        elif shape.layer == "met1":
            view.met1.append(shape)
        elif shape.layer == "poly":
            view.poly.append((shape.net, shape.box()))
    for shape in layout.shapes:
        if shape.layer == "licon" and shape.net is not None:
            if any(owner == shape.net and _overlap(box, shape.box()) for owner, box in view.poly):
                x = (shape.x0 + shape.x1) // 2
                y = (shape.y0 + shape.y1) // 2
                view.contacts.append((shape.net, x, y))
                view.covered.append((x - PAD_HALF, y - t.LI1_WIDTH // 2,
                                     x + PAD_HALF, y + t.LI1_WIDTH // 2))
    return view


# clock-pin capacitance

@dataclass(frozen=True)
class Estimate:
    net: str
    total: float
    parts: dict
    quantities: dict


def _clock(cell):
    if cell.clock is None:
        raise UtfoldError(f"{cell.name}: no clock pin in library.toml")
    return cell.clock


def pin_capacitance(cell, view, units):
    """The clock pin's capacitance in fF: its gates, poly, contacts, li1 and met1."""
    net = _clock(cell)
    quantities = measure(view, net, cell.signal_pins)
    total, parts = capacitance(quantities, units)
    return Estimate(net, total, parts, quantities)


# switch-level pass

def _find(parent, node):
    while parent[node] != node:
        parent[node] = parent[parent[node]]
        node = parent[node]
    return node


def _step(devices, values, fixed):
    """One simultaneous update: every node takes the level its conducting paths give it."""
    def level(net):
        return fixed[net] if net in fixed else values[net]

    definite = {node: node for node in values}
    possible = {node: node for node in values}
    driven = {"definite": [], "possible": []}
    for device in devices:
        gate = level(device.gate)
        on = gate == (1 if device.kind == "n" else 0)
        if not on and gate != X:
            continue
        for graph, parent in (("possible", possible), ("definite", definite)):
            if graph == "definite" and not on:
                continue
            ends = [device.drain, device.source]
            inner = [net for net in ends if net not in fixed]
            if len(inner) == 2:
                parent[_find(parent, inner[0])] = _find(parent, inner[1])
            elif len(inner) == 1:
                other = ends[1] if ends[0] == inner[0] else ends[0]
                driven[graph].append((inner[0], fixed[other]))

    sources = {"definite": defaultdict(set), "possible": defaultdict(set)}
    for graph, parent in (("possible", possible), ("definite", definite)):
        for node, value in driven[graph]:
            sources[graph][_find(parent, node)].add(value)
    stored = defaultdict(set)
    for node, value in values.items():
        stored[_find(possible, node)].add(value)

    new = {}
    for node in values:
        strong = sources["definite"][_find(definite, node)]
        weak = sources["possible"][_find(possible, node)]
        if len(strong) > 1:
            new[node] = X
        elif strong:
            value = next(iter(strong))
            new[node] = value if weak <= {value} else X
        else:
            kept = stored[_find(possible, node)]
            new[node] = next(iter(kept)) if len(kept) == 1 and weak <= kept else X
    return new


def settle(cell, levels, inputs, limit=MAX_SETTLE_STEPS):
    """Node levels (0, 1 or X) after each unit-delay step from the levels the nodes held to
    the settled state for the input levels, which is the last. A node with no conducting
    path to a rail or input keeps its level; a fight is X."""
    fixed = dict(RAILS)
    for pin, value in inputs.items():
        if value not in (0, 1):
            raise UtfoldError(f"{cell.name}: input {pin} is {value}, not 0 or 1")
        fixed[pin] = value
    nets = set()
    for device in cell.devices:
        nets |= {device.drain, device.gate, device.source}
    loose = sorted(net for net in nets - set(fixed)
                   if net in cell.ports and cell.pins.get(net) != "output")
    if loose:
        raise UtfoldError(f"{cell.name}: input {loose[0]} has no level")
    values = {net: levels.get(net, X) for net in sorted(nets - set(fixed))}
    path = [values]
    for _ in range(limit + 1):
        new = _step(cell.devices, values, fixed)
        if new == values:
            return path
        values = new
        path.append(values)
    raise UtfoldError(f"{cell.name}: the switch-level state does not settle within {limit} steps")


@dataclass(frozen=True)
class Stimulus:
    clock: str
    data: str
    held: tuple


def default_stimulus(cell):
    """D toggles; active-low pins (names ending _B or _N) and enables (EN, DE) are held at 1,
    every other input at 0."""
    clock = _clock(cell)
    inputs = [pin for pin, role in cell.pins.items() if role == "input"]
    if "D" not in inputs:
        raise UtfoldError(f"{cell.name}: no input D; give the data pin")
    held = tuple((pin, 1 if pin.endswith(("_B", "_N")) or pin in ("EN", "DE") else 0)
                 for pin in inputs if pin != "D")
    return Stimulus(clock, "D", held)


CASES = ("data0", "data1", "toggle")
EVENTS = 3


def _data(case, cycle):
    if case == "toggle":
        return cycle % 2
    return int(case[-1])


def events(cell, stimulus, case, warmup=WARMUP_CYCLES, observed=OBSERVED_CYCLES):
    """Unit-delay steps of every event: in each cycle the clock falls, the data takes its
    level for the cycle, and the clock rises."""
    held = dict(stimulus.held)

    # a node that no path ever reaches holds no charge, so every node starts discharged
    levels = {net: 0 for device in cell.devices
              for net in (device.drain, device.gate, device.source)}
    previous = _data(case, 0)
    found = []
    for cycle in range(warmup + observed):
        data = _data(case, cycle)
        for clock, level in ((0, previous), (0, data), (1, data)):
            path = settle(cell, levels, {stimulus.clock: clock, stimulus.data: level, **held})
            levels = path[-1]
            found.append(path)
        previous = data
    return found


def toggles(cell, stimulus=None, case="data0", warmup=WARMUP_CYCLES, observed=OBSERVED_CYCLES,
            glitch=GLITCH_WEIGHT):
    """Rises per clock cycle of every node that toggles in the steady state of one data case.
    A rise that only a race between unit-delay steps makes, and that the settled levels
    don't show, counts as glitch of a rise. A node left at X in the steady state fails,
    because its energy can't be told."""
    stimulus = stimulus or default_stimulus(cell)
    if case not in CASES:
        raise UtfoldError(f"unknown data case {case}; use one of {', '.join(CASES)}")
    period = 2 if case == "toggle" else 1
    if observed % period:
        raise UtfoldError(f"{observed} observed cycles do not hold whole periods of {case}")
    paths = events(cell, stimulus, case, warmup, observed)[EVENTS * warmup:]
    unknown = sorted({node for path in paths for node, value in path[-1].items() if value == X})
    if unknown:
        raise UtfoldError(f"{cell.name}: node {', '.join(unknown)} is X in the steady state of "
                          f"{case}, so its toggles can't be counted")
    stride = EVENTS * period
    for index in range(stride, len(paths)):
        if paths[index][-1] != paths[index - stride][-1]:
            changed = sorted(node for node, value in paths[index][-1].items()
                             if value != paths[index - stride][-1][node])
            raise UtfoldError(f"{cell.name}: no steady state for {case} after {warmup} cycles "
                              f"({', '.join(changed)} still change)")
    counts = defaultdict(float)
    for path in paths:
        for node in path[-1]:
            levels = [state[node] for state in path]
            settled = rises([levels[0], levels[-1]])
            counts[node] += settled + glitch * (rises(levels) - settled)
    return {node: count / observed for node, count in sorted(counts.items()) if count}


def rises(levels):
    """Rises in a node's levels step by step. An X between two levels is passed over, so
    0, X, 1 is one rise and 1, X, 1 none, and X itself is never a rise."""
    known = [level for level in levels if level != X]
    return sum(1 for before, after in zip(known, known[1:]) if (before, after) == (0, 1))


def larger(values):
    """Key of the largest value; equal values fall to the first key in sorted order."""
    if not values:
        raise UtfoldError("nothing to compare")
    return min(values, key=lambda key: (-values[key], key))


# clock energy

@dataclass(frozen=True)
class Energy:
    """Energy per clock cycle in pJ: the cell's internal part for each data case, and the
    clock pin's C times VDD squared apart."""
    internal: dict
    pin: float
    toggles: dict
    capacitance: dict

    @property
    def activity0(self):
        case = larger({case: self.internal[case] for case in ("data0", "data1")})
        return case, self.internal[case]

    @property
    def activity1(self):
        return self.internal["toggle"]

    def total(self, activity):
        internal = self.activity0[1] if activity == 0 else self.activity1
        return internal + self.pin

    @property
    def worst(self):
        """The activity with the larger total, and that total."""
        totals = {0: self.total(0), 1: self.total(1)}
        activity = larger(totals)
        return activity, totals[activity]


def _energy(rates, capacitances):
    return sum(rate * capacitances[node] for node, rate in rates.items()) * VDD ** 2 / 1000


class ClockModel:
    """Clock costs of one cell. The switch-level pass runs once; each order or layout only
    adds up capacitances."""

    def __init__(self, cell, units=None, stimulus=None):
        self.cell = cell
        self.units = units or read_units()
        self.stimulus = stimulus or default_stimulus(cell)
        self.toggles = {case: toggles(cell, self.stimulus, case) for case in CASES}
        inputs = {self.stimulus.clock, self.stimulus.data, *dict(self.stimulus.held)}
        self.nodes = sorted({node for rates in self.toggles.values() for node in rates} - inputs)

    def pin(self, view):
        return pin_capacitance(self.cell, view, self.units)

    def energy(self, view):
        pins = self.cell.signal_pins
        nodes = {node: capacitance(measure(view, node, pins), self.units)[0] for node in self.nodes}
        internal = {case: _energy({node: rate for node, rate in rates.items() if node in nodes}, nodes)
                    for case, rates in self.toggles.items()}
        pin = self.pin(view).total * VDD ** 2 / 1000
        return Energy(internal, pin, self.toggles, nodes)

    def terms(self, columns):
        """clock_cap in fF and clock_energy in pJ (the larger activity, pin included) of a
        candidate order."""
        view = view_from_order(self.cell, columns)
        energy = self.energy(view)
        return {"clock_cap": self.pin(view).total, "clock_energy": energy.worst[1]}

    def layout_terms(self, layout):
        view = view_from_layout(self.cell, layout)
        energy = self.energy(view)
        return {"clock_cap": self.pin(view).total, "clock_energy": energy.worst[1]}


# ngspice

def model_file(process="tt"):
    """The thick-oxide model cut of one corner, for a deck's .include."""
    try:
        return cut(process)
    except ModelError as error:
        raise UtfoldError(str(error)) from None


def run_ngspice(deck, folder, name):
    """Run one deck in its own folder on one thread; the log's path."""
    if shutil.which("ngspice") is None:
        raise UtfoldError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("* utfold clock\n")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise UtfoldError(f"{log}: ngspice ended with status {status}")
    return log


def read_results(path, labels, keys):
    """Lines 'utfold LABEL key=value ...' of a log, one for every label, finite values only."""
    from .ngspice import read_log

    return read_log(path, {label: set(keys) for label in labels})


# clock figures of an extracted cell

PERIOD = 10e-9
RAMP = 100e-12
STEP = 10e-12
MEASURED_WARMUP = 4


def _text(value):
    return f"{value:.6g}"


def extracted_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise UtfoldError(f"no extracted netlist {path}")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise UtfoldError(f"{path}: no subcircuit {name}")


def _pwl(points):
    return "pwl(" + " ".join(f"{_text(time)} {_text(level)}" for time, level in points) + ")"


def cycle_deck(cell, netlist, ports, stimulus, models, warmup=MEASURED_WARMUP):
    """One copy of the cell for each data case, on its own supply and clock sources. Each
    cycle starts with the clock falling, the data takes its level for the cycle an eighth of
    a period later, and the clock rises half a period in. After warmup cycles, the charge
    into the clock pin over each edge and the supply charge over two cycles are measured."""
    lines = [f"* utfold clock figures of {cell.name}",
             f'.include "{models}"',
             f'.include "{Path(netlist).resolve()}"',
             ".temp 25"]
    cycles = warmup + 2
    clock = [(0, 0)]
    for cycle in range(cycles):
        rise = (cycle + 0.5) * PERIOD
        fall = (cycle + 1) * PERIOD
        clock += [(rise, 0), (rise + RAMP, VDD), (fall, VDD), (fall + RAMP, 0)]
    for case in CASES:
        nodes = []
        for port in ports:
            node = f"{port}_{case}"
            if port in ("VGND", "VNB"):
                node = "0"
            elif port in ("VPWR", "VPB"):
                lines.append(f"v{port}_{case} {node} 0 {_text(VDD)}")
            elif port == stimulus.clock:
                lines.append(f"vclk_{case} {node} 0 {_pwl(clock)}")
            elif port == stimulus.data:
                points = [(0, VDD * _data(case, 0))]
                for cycle in range(1, cycles):
                    change = (cycle + 0.125) * PERIOD
                    points += [(change, points[-1][1]), (change + RAMP, VDD * _data(case, cycle))]
                lines.append(f"vdata_{case} {node} 0 {_pwl(points)}")
            elif port in dict(stimulus.held):
                lines.append(f"v{port}_{case} {node} 0 {_text(VDD * dict(stimulus.held)[port])}")
            nodes.append(node)
        lines.append(f"xdut_{case} {' '.join(nodes)} {cell.name}")
    lines += [".control", "set num_threads=1", f"tran {_text(STEP)} {_text(cycles * PERIOD)}"]
    start = warmup * PERIOD
    rise = start + PERIOD / 2
    fall = start + PERIOD
    quarter = PERIOD / 4
    for case in CASES:
        lines += [f"meas tran {case}_rise integ i(vclk_{case}) from={_text(rise - quarter)} "
                  f"to={_text(rise + quarter)}",
                  f"meas tran {case}_fall integ i(vclk_{case}) from={_text(fall - quarter)} "
                  f"to={_text(fall + quarter)}",
                  f"let {case}_supply_i = i(vVPWR_{case}) + i(vVPB_{case})",
                  f"meas tran {case}_supply integ {case}_supply_i from={_text(start - quarter)} "
                  f"to={_text(start + 2 * PERIOD - quarter)}",
                  f'echo "utfold {case} rise=$&{case}_rise fall=$&{case}_fall '
                  f'supply=$&{case}_supply"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Measured:
    """Figures of an extracted cell: clock-pin capacitance in fF for each data case and edge,
    and internal energy per cycle in pJ for each data case."""
    pin: dict
    internal: dict


def measure_extracted(cell, netlist, folder, stimulus=None):
    """Clock-pin capacitance and internal energy of an extracted cell from one ngspice run."""
    stimulus = stimulus or default_stimulus(cell)
    ports = extracted_ports(netlist, cell.name)
    for port in ports:
        if port not in RAILS and port not in (stimulus.clock, stimulus.data) \
                and port not in dict(stimulus.held) and cell.pins.get(port) != "output":
            raise UtfoldError(f"{netlist}: port {port} has no level in the stimulus")
    deck = cycle_deck(cell, netlist, ports, stimulus, model_file())
    log = run_ngspice(deck, folder, f"{cell.name}_clock")
    results = read_results(log, list(CASES), ["rise", "fall", "supply"])
    pin = {(case, edge): abs(results[case][edge]) / VDD * 1e15
           for case in CASES for edge in ("rise", "fall")}
    internal = {case: -results[case]["supply"] / 2 * VDD * 1e12 for case in CASES}
    return Measured(pin, internal)
