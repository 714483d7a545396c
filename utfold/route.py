# In-cell router

import heapq
from dataclasses import dataclass, field

from . import devices
from . import template as t
from .geometry import Rect
from .netlist import UtfoldError

HALF = t.LI1_WIDTH // 2
PAD_HALF = t.CONTACT // 2 + t.LI1_ENCLOSE_END
MCON_HALF = t.MCON // 2
MET1_HALF = t.MET1_WIDTH // 2

# met1 around an mcon: 0.06 um at the ends of the wire, 0.03 um on its sides
MET1_PAD = (MCON_HALF + t.MET1_ENCLOSE_END, MCON_HALF + 30)
MCON_SPACE = 190
SPACING = {"li1": t.LI1_SPACE, "met1": t.MET1_SPACE, "mcon": MCON_SPACE}

# cost of a um of wire on each layer, and of one mcon; met1 is the last resort
COST = {"li1_vertical": 1.0, "li1_horizontal": 1.5, "met1": 2.0, "via": 8.0}

# net orders tried before the cell is given up on
MAX_ATTEMPTS = 12

# rounds of notch fills in one cell before it is given up on
MAX_FILLS = 20


class RouteFailure(Exception):
    def __init__(self, net):
        super().__init__(net)
        self.net = net


@dataclass
class Routing:
    li1: list = field(default_factory=list)
    met1: list = field(default_factory=list)
    mcon: list = field(default_factory=list)
    gate_rows: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)

    @property
    def shapes(self):
        return self.li1 + self.met1 + self.mcon


@dataclass
class Terminal:
    net: str
    nodes: set
    gate: int | None = None


class Grid:
    """Routing graph of one placed cell: li1 nodes on the li1 tracks at LI1_LEVELS, met1
    nodes on the usable met1 tracks, and the edges between them with their shapes."""

    def __init__(self, placement):
        columns = len(placement.order.columns)
        self.width = placement.width
        self.tracks = 2 * columns + 1
        self.xs = [int(t.LI1_GRID[k, 0][0]) for k in range(self.tracks)]

        # end tracks sit over the end contacts, clear of the cell's side strips
        self.xs[0] = t.slot_x(0, columns)
        self.xs[-1] = t.slot_x(columns, columns)
        self.levels = [int(t.LI1_GRID[0, j][1]) for j in range(len(t.LI1_LEVELS))]
        self.met1 = {index: t.met1_track(index) for index in t.MET1_USABLE}
        self.edges = {}
        self.adjacent = {}
        self._build()

    def node_rect(self, node):
        _, k, j = node
        x = self.xs[k]
        y = self.levels[j] if node[0] == "l" else self.met1[j]
        return Rect("li1", x - HALF, y - HALF, x + HALF, y + HALF)

    def _add(self, first, second, kind, cost, shapes):
        key = (first, second)
        self.edges[key] = (kind, cost, shapes)
        self.adjacent.setdefault(first, []).append((second, key))
        self.adjacent.setdefault(second, []).append((first, key))

    def _build(self):
        levels = self.levels
        for k, x in enumerate(self.xs):

            # li1 up the track
            for j in range(len(levels) - 1):
                rect = Rect("li1", x - HALF, levels[j] - HALF, x + HALF, levels[j + 1] + HALF)
                self._add(("l", k, j), ("l", k, j + 1), "li1",
                          COST["li1_vertical"] * (levels[j + 1] - levels[j]) / 1000, [rect])

            # li1 jogs and met1 across to the next track
            if k + 1 < self.tracks:
                right = self.xs[k + 1]
                for j, y in enumerate(levels):
                    rect = Rect("li1", x - HALF, y - HALF, right + HALF, y + HALF)
                    self._add(("l", k, j), ("l", k + 1, j), "li1",
                              COST["li1_horizontal"] * (right - x) / 1000, [rect])
                for index, y in self.met1.items():
                    rect = Rect("met1", x - MET1_HALF, y - MET1_HALF, right + MET1_HALF, y + MET1_HALF)
                    self._add(("m", k, index), ("m", k + 1, index), "met1",
                              COST["met1"] * (right - x) / 1000, [rect])

            # mcon from li1 to met1
            for index, y in self.met1.items():
                j = levels.index(y)
                shapes = [Rect("li1", x - HALF, y - HALF, x + HALF, y + HALF),
                          Rect("mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF),
                          Rect("met1", x - MET1_PAD[0], y - MET1_PAD[1], x + MET1_PAD[0], y + MET1_PAD[1])]
                self._add(("l", k, j), ("m", k, index), "via", COST["via"], shapes)

        # index edge shapes by layer and by the tracks that they reach
        self.near = {}
        for key, (_, _, shapes) in self.edges.items():
            for shape in shapes:
                for k, x in enumerate(self.xs):
                    if shape.x0 - t.LI1_PITCH <= x <= shape.x1 + t.LI1_PITCH:
                        self.near.setdefault((shape.layer, k), []).append((key, shape))

    def shapes_near(self, rect):
        """Edge shapes on the rectangle's layer that may come within spacing of it."""
        found = {}
        for k, x in enumerate(self.xs):
            if rect.x0 - t.LI1_PITCH <= x <= rect.x1 + t.LI1_PITCH:
                for key, shape in self.near.get((rect.layer, k), ()):
                    found.setdefault(key, []).append(shape)
        return found


def _covers(outer, inner):
    return (outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and outer.x1 >= inner.x1
            and outer.y1 >= inner.y1)


def _notch_fill(first, second):
    """The shape that closes a gap under the spacing rule between two shapes of one net,
    or None where they touch or stand far enough apart."""
    space = SPACING[first.layer]
    dx = max(second.x0 - first.x1, first.x0 - second.x1, 0)
    dy = max(second.y0 - first.y1, first.y0 - second.y1, 0)
    if (dx == 0 and dy == 0) or dx * dx + dy * dy >= space * space:
        return None
    if dx == 0:
        x0, x1 = max(first.x0, second.x0), min(first.x1, second.x1)
        y0, y1 = min(first.y1, second.y1), max(first.y0, second.y0)
    elif dy == 0:
        y0, y1 = max(first.y0, second.y0), min(first.y1, second.y1)
        x0, x1 = min(first.x1, second.x1), max(first.x0, second.x0)
    else:

        # a diagonal gap: fill between the facing corners, overlapping both shapes
        left, right = sorted((first, second), key=lambda shape: shape.x0)
        low, high = sorted((first, second), key=lambda shape: shape.y0)
        x0, x1 = max(left.x1 - space, left.x0), min(right.x0 + space, right.x1)
        y0, y1 = max(low.y1 - space, low.y0), min(high.y0 + space, high.y1)
    return Rect(first.layer, x0, y0, x1, y1, first.net)


def _too_close(first, second):
    if first.layer != second.layer:
        return False
    space = SPACING[first.layer]
    dx = max(second.x0 - first.x1, first.x0 - second.x1, 0)
    dy = max(second.y0 - first.y1, first.y0 - second.y1, 0)
    return dx < space and dy < space and dx * dx + dy * dy < space * space


class Router:
    def __init__(self, placement, clock=None):
        self.placement = placement
        self.cell = placement.cell
        self.clock = clock
        self.clock_tracks = set()
        self.grid = Grid(placement)
        self.blocked = {key: set() for key in self.grid.edges}
        self.placed = []
        self.routing = Routing()
        self.terminals = {}
        self.pads = {}
        self.options = {}
        self.kills = {}
        self.owner = {}
        self.li1 = {}
        self.fresh = []

    # fixed shapes
    def fixed(self):
        """Contact strips, drawn with the wiring, and the row's rails and their mcon."""
        shapes = []
        for contact in self.placement.contacts:
            x0, y0, x1, y1 = contact.li1
            if contact.net == "VGND" and contact.kind == "n":
                shapes.append(Rect("li1", x0, 0, x1, y1, "VGND"))
            elif contact.net == "VPWR" and contact.kind == "p":
                shapes.append(Rect("li1", x0, y0, x1, t.ROW_HEIGHT, "VPWR"))
            elif contact.net in ("VGND", "VPWR"):
                raise UtfoldError(f"{self.cell.name}: net {contact.net} can't be routed "
                                  f"from the {contact.kind.upper()} band")
            else:
                shapes.append(Rect("li1", x0, y0, x1, y1, contact.net))
        row = list(devices.rails(self.placement.width, layers=("li1", "met1")))
        for net, y in (("VGND", 0), ("VPWR", t.ROW_HEIGHT)):
            for x in range(t.LI1_OFFSET, self.placement.width, t.LI1_PITCH):
                row.append(Rect("mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF,
                                y + MCON_HALF, net))
        return shapes, row

    def commit(self, shape, keep=True):
        """Place a shape, blocking the edges that would come too close to it."""
        self.placed.append(shape)
        self.fresh.append(shape)
        if shape.layer == "li1":
            self.li1.setdefault(shape.net, []).append(shape)
        for key, shapes in self.grid.shapes_near(shape).items():
            if shape.net in self.blocked[key]:
                continue
            if any(_too_close(shape, other) for other in shapes):
                self.blocked[key].add(shape.net)
        if keep:
            getattr(self.routing, shape.layer).append(shape)

    # terminals
    def collect(self):
        grid = self.grid
        for contact in self.placement.contacts:
            if contact.net in ("VGND", "VPWR"):
                continue
            k = 2 * contact.slot
            _, y0, _, y1 = contact.li1
            nodes = {("l", k, j) for j, y in enumerate(grid.levels)
                     if y - HALF < y1 and y + HALF > y0}
            self.terminals.setdefault(contact.net, []).append(Terminal(contact.net, nodes))
        for index, column in enumerate(self.placement.order.columns):
            if column.gate is None:
                continue
            if column.gate in ("VGND", "VPWR"):
                raise UtfoldError(f"{self.cell.name}: net {column.gate} on a gate can't be routed")
            k = 2 * index + 1
            x = grid.xs[k]
            nodes = set()
            for row, y in enumerate(t.POLY_ROWS):
                node = ("l", k, grid.levels.index(y))
                nodes.add(node)
                self.pads[index, row] = (node, Rect("li1", x - PAD_HALF, y - HALF, x + PAD_HALF,
                                                    y + HALF, column.gate))
            self.options[index] = {0, 1}
            self.owner[index] = column.gate
            self.terminals.setdefault(column.gate, []).append(Terminal(column.gate, nodes, index))

        # edges that would leave no room for a pad
        for key, (_, _, shapes) in grid.edges.items():
            killed = set()
            for (index, row), (_, pad) in self.pads.items():
                if any(_too_close(shape, pad) for shape in shapes):
                    killed.add((index, row))
            if killed:
                self.kills[key] = killed

    def usable(self, key, net):
        if self.blocked[key] - {net}:
            return False
        for index, row in self.kills.get(key, ()):
            if self.owner[index] != net and self.options[index] == {row}:
                return False
        return True

    def search(self, net, sources, targets, layers=("li1", "via", "met1")):
        """Cheapest path from any source node to any target node."""
        grid = self.grid
        best = {node: 0.0 for node in sources}
        back = {}
        queue = [(0.0, node) for node in sorted(sources)]
        heapq.heapify(queue)
        while queue:
            cost, node = heapq.heappop(queue)
            if cost > best.get(node, float("inf")):
                continue
            if node in targets:
                path = []
                while node in back:
                    node, key = back[node]
                    path.append(key)
                return path
            for neighbour, key in grid.adjacent.get(node, ()):
                kind, step, _ = grid.edges[key]
                if kind not in layers or not self.usable(key, net):
                    continue
                total = cost + step
                if total < best.get(neighbour, float("inf")):
                    best[neighbour] = total
                    back[neighbour] = (node, key)
                    heapq.heappush(queue, (total, neighbour))
        return None

    def place_pad(self, index, row):
        node, pad = self.pads[index, row]
        self.routing.gate_rows[index] = row
        self.options[index] = {row}
        self.commit(pad)

    def take(self, net, path, tree):
        """Commit a path's shapes and connect every terminal that it reaches."""
        for key in path:
            for shape in self.grid.edges[key][2]:
                self.commit(Rect(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, net))
            tree.update(key)
        self.settle(net)
        for terminal in self.terminals[net]:
            reached = terminal.nodes & tree
            if terminal.gate is not None and terminal.gate not in self.routing.gate_rows and reached:
                node = min(reached)
                row = next(row for row in (0, 1) if self.pads[terminal.gate, row][0] == node)
                self.place_pad(terminal.gate, row)

    def settle(self, net):
        """Drop the pad rows that the newest shapes block; fail where none is left."""
        fresh = [shape for shape in self.fresh if shape.layer == "li1"]
        self.fresh = []
        for index, rows in self.options.items():
            if index in self.routing.gate_rows:
                continue
            for row in sorted(rows):
                pad = self.pads[index, row][1]
                if any(_too_close(pad, shape) for shape in fresh if shape.net != self.owner[index]):
                    rows.discard(row)
            if not rows:
                raise RouteFailure(self.owner[index])

    def route_net(self, net):
        terminals = self.terminals[net]
        first = terminals[0]
        tree = set()
        if first.gate is not None:
            row = min(self.options[first.gate])
            self.place_pad(first.gate, row)
            tree.add(self.pads[first.gate, row][0])
        else:
            tree.update(first.nodes)
        for terminal in terminals[1:]:
            if terminal.nodes & tree:
                self.take(net, [], tree)
                continue
            if terminal.gate is not None and terminal.gate in self.routing.gate_rows:
                continue
            targets = terminal.nodes
            if terminal.gate is not None:
                targets = {self.pads[terminal.gate, row][0] for row in self.options[terminal.gate]}
            path = self.search(net, tree, targets)
            if path is None:
                raise RouteFailure(net)
            self.take(net, path, tree)
        return tree

    def access(self, net, tree):
        """Places where a met1 track can land on the net's li1 with an mcon."""
        found = []
        for k in range(self.grid.tracks):
            for index, y in self.grid.met1.items():
                node = ("l", k, self.grid.levels.index(y))
                key = (node, ("m", k, index))
                if self.blocked[key] - {net}:
                    continue
                if net != self.clock and index in self.clock_tracks:
                    continue
                if self.covered(net, node):
                    found.append((index, node))
        return found

    def covered(self, net, node):
        rect = self.grid.node_rect(node)
        return any(shape.x0 <= rect.x0 and shape.x1 >= rect.x1 and shape.y0 <= rect.y0
                   and shape.y1 >= rect.y1 for shape in self.li1.get(net, ()))

    def reach_pin(self, pin, tree):
        """Grow the pin's li1 until two met1 tracks can land on it, and keep both
        landings clear of the cell's own met1."""
        while len(self.access(pin, tree)) < 2:
            landed = {node for _, node in self.access(pin, tree)}
            targets = set()
            for k in range(self.grid.tracks):
                for index, y in self.grid.met1.items():
                    node = ("l", k, self.grid.levels.index(y))
                    if pin != self.clock and index in self.clock_tracks:
                        continue
                    if node not in landed and not self.blocked[(node, ("m", k, index))] - {pin}:
                        targets.add(node)
            sources = tree | {node for node in targets if self.covered(pin, node)}
            path = self.search(pin, sources, targets - sources, layers=("li1",))
            if not path:
                raise RouteFailure(pin)
            self.take(pin, path, tree)
        landings = self.access(pin, tree)

        # keep the clock's met1 tracks to the clock
        if pin == self.clock:
            self.clock_tracks = {index for index, _ in self.middle(landings)}
            landings = [landing for landing in landings if landing[0] in self.clock_tracks]
        for index, node in self.middle(landings):
            key = (node, ("m", node[1], index))
            for shape in self.grid.edges[key][2]:
                if shape.layer != "li1":
                    self.commit(Rect(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, pin),
                                keep=False)
        return landings

    @staticmethod
    def middle(landings):
        """Two landings nearest the middle of the pin, one above the other where it can."""
        ordered = sorted(landings, key=lambda item: (item[1][1], item[0]))
        centre = len(ordered) // 2
        return ordered[max(centre - 1, 0):centre + 1]

    def prepare(self):
        strips, row = self.fixed()
        for shape in strips:
            self.commit(shape)
        for shape in row:
            self.commit(shape, keep=False)
        self.collect()
        self.fresh = []
        return self

    def fork(self):
        """A copy to route one net order on, sharing what no route changes."""
        other = Router.__new__(Router)
        other.__dict__.update(self.__dict__)
        other.blocked = {key: set(nets) for key, nets in self.blocked.items()}
        other.placed = list(self.placed)
        other.routing = Routing(li1=list(self.routing.li1))
        other.options = {index: set(rows) for index, rows in self.options.items()}
        other.li1 = {net: list(shapes) for net, shapes in self.li1.items()}
        other.fresh = []
        return other

    def run(self, order):
        for pin in self.cell.signal_pins:
            if pin not in self.terminals:
                raise UtfoldError(f"{self.cell.name}: pin {pin} has no wire")
        for net in order:
            tree = self.route_net(net)
            if net in self.cell.signal_pins:
                self.routing.pins[net] = self.reach_pin(net, tree)
        missing = [index for index in self.owner if index not in self.routing.gate_rows]
        if missing:
            raise RouteFailure(self.owner[missing[0]])
        self.close_notches()
        return self.routing

    def close_notches(self):
        """Fill the gaps narrower than the spacing rule between two shapes of one net, which
        the decks count as a notch, and fail where a fill would come too close to another net."""
        done = set()
        for _ in range(MAX_FILLS):
            fills = []
            for layer in ("li1", "met1"):
                groups = {}
                for shape in self.placed:
                    if shape.layer == layer and shape.net is not None:
                        groups.setdefault(shape.net, []).append(shape)
                for group in groups.values():
                    for index, first in enumerate(group):
                        for second in group[index + 1:]:
                            if (first, second) in done:
                                continue
                            done.add((first, second))
                            fill = _notch_fill(first, second)
                            if fill is None or any(_covers(shape, fill) for shape in group):
                                continue
                            if fill not in fills:
                                fills.append(fill)
            if not fills:
                return
            for fill in fills:
                for other in self.placed:
                    if other.net != fill.net and _too_close(fill, other):
                        raise RouteFailure(fill.net)
                self.commit(fill)
        raise RouteFailure(self.placed[-1].net)


def net_order(placement, clock=None):
    """Clock first, then nets by falling span."""
    spans = {}
    for contact in placement.contacts:
        spans.setdefault(contact.net, []).append(contact.x)
    for index, column in enumerate(placement.order.columns):
        if column.gate:
            spans.setdefault(column.gate, []).append(t.gate_x(index))
    nets = [net for net in spans if net not in ("VGND", "VPWR")]
    nets.sort(key=lambda net: (net != clock, -(max(spans[net]) - min(spans[net])), net))
    return nets


def route(placement, clock=None):
    order = net_order(placement, clock)
    base = Router(placement, clock).prepare()
    first = None
    for _ in range(MAX_ATTEMPTS):
        try:
            return base.fork().run(order)
        except RouteFailure as failure:
            first = first or failure.net
            if order.index(failure.net) == (1 if clock and failure.net != clock else 0):
                break
            order.remove(failure.net)
            order.insert(1 if clock and failure.net != clock else 0, failure.net)
    raise UtfoldError(f"{placement.cell.name}: net {first} can't be routed")
