# Column ordering on textbook netlists

import pytest

from utfold.fold import fold
from utfold.match import compare
from utfold.netlist import read_cell
from utfold.order import WEIGHTS, Column, Order, Placed, best, candidates, costs, total

CASES = "tests/cases/order"


@pytest.mark.parametrize("name, columns, breaks", [
    ("nand2", 2, 0),
    ("nor2", 2, 0),
    ("aoi21", 3, 0),
    ("oai22", 4, 0),
    ("buf2", 2, 0),
    ("inv3", 4, 1),
])
def test_known_minimum(name, columns, breaks):
    cell = read_cell(name, CASES)
    chosen = candidates(fold(cell))[0]
    print(f"{name}: {len(chosen.columns)} columns, {chosen.breaks} breaks, {chosen.terms}")
    assert len(chosen.columns) == columns
    assert chosen.breaks == breaks


@pytest.mark.parametrize("name", ["nand2", "nor2", "aoi21", "oai22"])
def test_stack_order_kept(name):
    """Every candidate keeps each device between the nets of the schematic."""
    cell = read_cell(name, CASES)
    devices = {device.name: {device.source, device.drain} for device in cell.devices}
    for order in candidates(fold(cell)):
        for column in order.columns:
            for placed in (column.n, column.p):
                if placed:
                    assert {placed.left, placed.right} == devices[placed.finger.device]


def test_search_is_repeatable():
    cell = read_cell("oai22", CASES)
    first = [order.key for order in candidates(fold(cell))]
    second = [order.key for order in candidates(fold(cell))]
    assert first == second


def orders(cell, count):
    found = candidates(fold(read_cell(cell, CASES)))
    assert len(found) >= count
    return found[:count]


@pytest.mark.parametrize("reverse", [False, True])
def test_cheaper_wins_either_way(reverse):
    cheap, dear = orders("aoi21", 2)
    dear = Order(dear.columns, cheap.cost + 1.0, dear.floor, dear.terms)
    given = [dear, cheap] if reverse else [cheap, dear]
    assert best(given) is cheap


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_cost_same_winner(reverse):
    first, second = orders("aoi21", 2)
    tied = [Order(first.columns, 5.0), Order(second.columns, 5.0)]
    winner = best(list(reversed(tied)) if reverse else tied)
    assert winner.key == min(order.key for order in tied)


def test_wider_order_costs_more():
    cell = read_cell("buf2", CASES)
    found = candidates(fold(cell))
    narrow = found[0]
    gap = Column(None, None, None)
    wide = narrow.columns[:1] + [gap] + narrow.columns[1:]
    assert total(costs(wide)) > total(costs(narrow.columns))


def test_clock_left_out_of_wire():
    cell = read_cell("buf2", CASES)
    columns = candidates(fold(cell))[0].columns
    assert costs(columns, clock="X")["wire"] < costs(columns)["wire"]
    assert costs(columns, clock="X")["clock_cap"] == 0


class FixedClock:
    def __init__(self, cap, energy):
        self.values = {"clock_cap": cap, "clock_energy": energy}

    def terms(self, columns):
        return dict(self.values)


def test_clock_terms_priced():
    cell = read_cell("buf2", CASES)
    columns = candidates(fold(cell))[0].columns
    plain = total(costs(columns, clock="X"))
    priced = total(costs(columns, clock="X", clock_model=FixedClock(2.0, 0.1)))
    assert priced == pytest.approx(plain + 2.0 * WEIGHTS["clock_cap"] + 0.1 * WEIGHTS["clock_energy"])
    assert total(costs(columns, clock="X", clock_model=FixedClock(2.0, 0.1)),
                 {**WEIGHTS, "clock_cap": 0.0, "clock_energy": 0.0}) == pytest.approx(plain)
