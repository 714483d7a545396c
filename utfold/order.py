# Column ordering

from dataclasses import dataclass, field

import random

import networkx

from . import template as t
from .netlist import SUPPLIES, UtfoldError

MAX_STEPS = 60000
MAX_CANDIDATES = 400
MAX_DIVES = 400

# orders whose rank by the whole cost, clock terms included, is exact
EXACT = 40
SEED = 1

# cost of one unit of each term: a site, a net, a um, a diffusion area, a fF and a pJ
WEIGHTS = {
    "width": 100.0,
    "density": 20.0,
    "wire": 1.0,
    "dynamic": 5.0,
    "clock_cap": 1000.0,
    "clock_energy": 10000.0,
}

# a column crossing more nets than the usable met1 tracks can't be routed
OVERFLOW = 1000.0


@dataclass(frozen=True)
class Placed:
    finger: object
    left: str
    right: str


@dataclass(frozen=True)
class Column:
    gate: str | None
    n: Placed | None
    p: Placed | None

    def band(self, kind):
        return self.n if kind == "n" else self.p


@dataclass
class Order:
    columns: list
    cost: float
    floor: int = 0
    terms: dict = field(default_factory=dict)

    @property
    def key(self):
        return repr(shape(self.columns))

    @property
    def breaks(self):
        return sum(1 for column in self.columns if column.gate is None)

    def slot_net(self, kind, slot):
        """Net of the diffusion at slot (between columns slot - 1 and slot), or None."""
        left = self.columns[slot - 1].band(kind) if slot > 0 else None
        right = self.columns[slot].band(kind) if slot < len(self.columns) else None
        if left and right and left.right != right.left:
            raise UtfoldError(f"unshared diffusion at slot {slot}")
        if left:
            return left.right
        if right:
            return right.left
        return None


def diffusion_graph(fingers, kind):
    graph = networkx.MultiGraph()
    for finger in fingers:
        if finger.kind == kind:
            graph.add_edge(finger.source, finger.drain, key=finger.name)
    return graph


def least_runs(graph):
    """Fewest diffusion runs that cover the graph, one Euler trail each."""
    runs = 0
    for component in networkx.connected_components(graph):
        odd = sum(1 for node in component if graph.degree(node) % 2)
        runs += max(1, odd // 2)
    return runs


def shape(columns):
    """What a layout sees of an order: nets and widths, not finger names."""
    return tuple((column.gate,
                  column.n and (column.n.left, column.n.right, column.n.finger.width),
                  column.p and (column.p.left, column.p.right, column.p.finger.width))
                 for column in columns)


def _spans(columns, skip=()):
    """Column span of every signal net, from its gates and diffusion."""
    spans = {}
    for index, column in enumerate(columns):
        nets = [column.gate]
        for placed in (column.n, column.p):
            if placed:
                nets += [placed.left, placed.right]
        for net in nets:
            if net and net not in SUPPLIES and net not in skip:
                low, high = spans.get(net, (index, index))
                spans[net] = (min(low, index), max(high, index))
    return spans


def _density(spans, count):
    """Most nets that cross one boundary between columns."""
    crossing = [0] * max(count - 1, 0)
    for low, high in spans.values():
        for boundary in range(low, high):
            crossing[boundary] += 1
    return max(crossing, default=0)


def _slots(columns, net):
    """Diffusion areas of a net: each shared slot counts once, each run end once."""
    count = 0
    for kind in "np":
        previous = None
        for column in columns + [Column(None, None, None)]:
            placed = column.band(kind)
            if previous and previous.right == net:
                count += 1
            if placed and placed.left == net and not (previous and previous.right == net):
                count += 1
            previous = placed
    return count


def costs(columns, dynamic=(), clock=None, clock_model=None):
    """Terms of the ordering cost, each in its own unit."""
    wire_spans = _spans(columns, skip={clock})
    pitch = 2 * t.SITE_WIDTH / 1000
    terms = {
        "width": 2 * len(columns) + 1,
        "density": _density(_spans(columns), len(columns)),
        "wire": sum(high - low for low, high in wire_spans.values()) * pitch,
        "dynamic": sum(_slots(columns, net) for net in dynamic),
        "clock_cap": 0.0,
        "clock_energy": 0.0,
    }
    if clock_model is not None:
        terms.update(clock_model.terms(columns))
    return terms


def total(terms, weights=WEIGHTS):
    cost = sum(weights[name] * value for name, value in terms.items())
    if terms["density"] > len(t.MET1_USABLE):
        cost += OVERFLOW * (terms["density"] - len(t.MET1_USABLE))
    return cost


def best(orders):
    """The cheapest order; equal costs fall to the order's shape, so every run agrees."""
    return min(orders, key=lambda order: (order.cost, order.key))


class _Search:
    """Depth-first search for column orders whose N and P fingers share diffusion."""

    def __init__(self, fingers, steps):
        self.gates = list(dict.fromkeys(finger.gate for finger in fingers))
        ordered = sorted(fingers, key=lambda finger: finger.name)
        self.left = {(gate, kind): [finger for finger in ordered
                                    if finger.gate == gate and finger.kind == kind]
                     for gate in self.gates for kind in "np"}
        self.steps = steps
        self.found = []
        self.seen = set()
        self.best_width = None
        self.limit = MAX_CANDIDATES

    def needed(self):
        return sum(max(len(self.left[gate, "n"]), len(self.left[gate, "p"])) for gate in self.gates)

    def choices(self, gate, kind):
        """One finger of each kind left for a band, or none where the other band has more
        of this gate left."""
        pool = self.left[gate, kind]
        other = self.left[gate, "p" if kind == "n" else "n"]
        unique = {}
        for finger in pool:
            unique.setdefault((finger.source, finger.drain, finger.width), finger)
        options = list(unique.values())
        if len(pool) < len(other):
            options.append(None)
        return options

    @staticmethod
    def orient(finger, previous):
        """Ways to lay a finger, with whether it joins the previous diffusion."""
        if finger is None:
            return [(None, False)]
        if previous is not None:
            if finger.source == previous.right:
                return [(Placed(finger, finger.source, finger.drain), True)]
            if finger.drain == previous.right:
                return [(Placed(finger, finger.drain, finger.source), True)]
        ways = [(Placed(finger, finger.source, finger.drain), False)]
        if finger.source != finger.drain:
            ways.append((Placed(finger, finger.drain, finger.source), False))
        return ways

    def options(self, columns):
        """Next columns, those that break no diffusion first."""
        last = columns[-1] if columns else None
        found = []
        for rank, gate in enumerate(self.gates):
            for nfinger in self.choices(gate, "n"):
                for pfinger in self.choices(gate, "p"):
                    if nfinger is None and pfinger is None:
                        continue
                    for nplaced, njoined in self.orient(nfinger, last and last.n):
                        for pplaced, pjoined in self.orient(pfinger, last and last.p):
                            split = ((last is not None and last.n is not None and nplaced is not None
                                      and not njoined)
                                     or (last is not None and last.p is not None
                                         and pplaced is not None and not pjoined))
                            fresh = (nplaced is not None and not njoined) + (pplaced is not None
                                                                             and not pjoined)
                            found.append((split, fresh, rank, Column(gate, nplaced, pplaced)))
        found.sort(key=lambda item: item[:3])
        return [(split, column) for split, _, _, column in found]

    def take(self, column, back=False):
        for kind in "np":
            placed = column.band(kind)
            if placed is None:
                continue
            pool = self.left[column.gate, kind]
            if back:
                pool.append(placed.finger)
                pool.sort(key=lambda finger: finger.name)
            else:
                pool.remove(placed.finger)

    def run(self, columns):
        if self.steps <= 0 or len(self.found) >= self.limit:
            return
        self.steps -= 1
        if not any(self.left.values()):
            key = shape(columns)
            if key not in self.seen:
                self.seen.add(key)
                self.found.append(list(columns))
                width = len(columns)
                self.best_width = width if self.best_width is None else min(self.best_width, width)
            return
        if self.best_width is not None and len(columns) + self.needed() > self.best_width:
            return
        for split, column in self.options(columns):
            added = [Column(None, None, None), column] if split else [column]
            self.take(column)
            self.run(columns + added)
            self.take(column, back=True)
            if self.steps <= 0 or len(self.found) >= self.limit:
                return

    def odd(self, kind):
        """Nets of odd degree in what is left of one band's diffusion graph."""
        degree = {}
        for (_, band), pool in self.left.items():
            if band != kind:
                continue
            for finger in pool:
                for net in (finger.source, finger.drain):
                    degree[net] = degree.get(net, 0) + 1
        return {net for net, count in degree.items() if count % 2}

    def dive(self, rng):
        """One greedy pass: the best next column each time, ties broken at random, and a
        new diffusion run started on a net of odd degree where there is one."""
        columns = []
        taken = []
        while any(self.left.values()):
            odd = {kind: self.odd(kind) for kind in "np"}
            scored = []
            for split, column in self.options(columns):
                fresh = 0
                for kind in "np":
                    placed = column.band(kind)
                    last = columns[-1].band(kind) if columns else None
                    if placed and not (last and last.right == placed.left):
                        fresh += 1 if placed.left in odd[kind] else 2
                scored.append(((split, fresh, rng.random()), split, column))
            _, split, column = min(scored, key=lambda item: item[0])
            columns += [Column(None, None, None), column] if split else [column]
            self.take(column)
            taken.append(column)
        for column in reversed(taken):
            self.take(column, back=True)
        return columns

    def start(self):
        """Share the step and candidate counts among the first columns, so that every
        start is tried."""
        firsts = self.options([])
        steps = self.steps
        for index, (_, column) in enumerate(firsts):
            remaining = len(firsts) - index
            budget = steps // remaining
            self.steps = budget
            self.limit = len(self.found) + max(1, (MAX_CANDIDATES - len(self.found)) // remaining)
            self.take(column)
            self.run([column])
            self.take(column, back=True)
            steps -= budget - self.steps


def candidates(fingers, dynamic=(), clock=None, weights=WEIGHTS, steps=MAX_STEPS,
               clock_model=None):
    """Column orders found within a count of search steps, cheapest first."""
    if not fingers:
        return [Order([], 0.0)]
    floor = sum(max(sum(1 for finger in fingers if finger.gate == gate and finger.kind == kind)
                    for kind in "np")
                for gate in dict.fromkeys(finger.gate for finger in fingers))
    search = _Search(fingers, steps)
    search.start()

    # greedy passes with a fixed seed reach orders that the bounded search does not
    rng = random.Random(SEED)
    for _ in range(MAX_DIVES):
        columns = search.dive(rng)
        key = shape(columns)
        if key not in search.seen:
            search.seen.add(key)
            search.found.append(columns)
    if not search.found:
        raise UtfoldError("no column order found within the search's step count")
    orders = []
    for columns in search.found:
        terms = costs(columns, dynamic, clock)
        orders.append(Order(columns, total(terms, weights), floor, terms))
    orders.sort(key=lambda order: (order.cost, order.key))
    if clock_model is None:
        return orders

    # price the clock of the cheapest orders until no other can enter the first EXACT,
    # because the clock terms only add to the cost
    priced = []
    rest = []
    for order in orders:
        ranked = sorted(item.cost for item in priced)
        if len(ranked) >= EXACT and order.cost >= ranked[EXACT - 1]:
            rest.append(order)
            continue
        order.terms.update(clock_model.terms(order.columns))
        order.cost = total(order.terms, weights)
        priced.append(order)
    return sorted(priced, key=lambda order: (order.cost, order.key)) + rest


def order(fingers, **options):
    return candidates(fingers, **options)[0]
