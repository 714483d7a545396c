# Diffusion steps between fingers of unequal width

import pytest

from utfold import template as t
from utfold.fold import fold
from utfold.netlist import read_cell
from utfold.order import candidates
from utfold.place import place
from utfold.steps import check_steps, steps

CASES = "tests/cases/steps"


@pytest.fixture(params=["wider right", "wider left"])
def placement(request):
    cell = read_cell("buf_steps", CASES)
    for order in candidates(fold(cell)):
        first = order.columns[0].band("n").finger.width
        last = order.columns[-1].band("n").finger.width
        if (first < last) == (request.param == "wider right") and len(order.columns) == 2:
            return place(cell, order)
    raise AssertionError(f"no two-column order with the {request.param}")


def moved(placement, kind, distance):
    """The placement with the wider finger's diffusion ending distance nm past its poly edge."""
    widths = {index: column.band(kind).finger.width
              for index, column in enumerate(placement.order.columns)}
    wider = max(widths, key=widths.get)
    narrower = min(widths, key=widths.get)
    gate = t.gate_x(wider)
    edge = gate + t.GATE_LENGTH // 2 + distance
    if narrower < wider:
        edge = gate - t.GATE_LENGTH // 2 - distance
    rects = []
    for rect in placement.diffusion:
        band, index, x0, y0, x1, y1 = rect
        if band == kind and index == wider:
            rect = (band, index, edge, y0, x1, y1) if narrower < wider else (band, index, x0, y0, edge, y1)
        rects.append(rect)
    placement.diffusion = rects
    return placement


def test_built_steps_in_window(placement):
    found = steps(placement)
    print(found)
    assert sorted(kind for kind, _, _ in found) == ["n", "p"]
    assert all(distance == t.STEP for _, _, distance in found)
    assert check_steps(placement) == []


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("distance, passes", [(355, True), (385, True), (350, False), (390, False)])
def test_window_ends(placement, kind, distance, passes):
    problems = check_steps(moved(placement, kind, distance))
    print(problems)
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1
        assert f"{kind.upper()} diffusion step" in problems[0]
        assert f"{distance / 1000:.3f} um" in problems[0]


def test_equal_widths_have_no_step():
    cell = read_cell("good_inv", "tests/cases/errors")
    placement = place(cell, candidates(fold(cell))[0])
    assert steps(placement) == []
