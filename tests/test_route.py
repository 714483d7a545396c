# In-cell routing of the textbook netlists

import pytest

from utfold import template as t
from utfold.build import build
from utfold.fold import fold
from utfold.netlist import UtfoldError, read_cell
from utfold.order import candidates
from utfold.place import place
from utfold.route import Router, SPACING, _too_close, route

CASES = "tests/cases/order"
NAMES = ["nand2", "nor2", "aoi21", "oai22", "buf2", "inv3"]


def routed(name):
    cell = read_cell(name, CASES)
    for order in candidates(fold(cell)):
        placement = place(cell, order)
        try:
            return cell, placement, route(placement)
        except UtfoldError:
            continue
    raise AssertionError(f"{name} did not route")


@pytest.mark.parametrize("name", NAMES)
def test_every_gate_has_a_contact(name):
    cell, placement, routing = routed(name)
    gates = {index for index, column in enumerate(placement.order.columns) if column.gate}
    assert set(routing.gate_rows) == gates


@pytest.mark.parametrize("name", NAMES)
def test_pins_land_on_two_tracks(name):
    cell, _, routing = routed(name)
    for pin in cell.signal_pins:
        tracks = {index for index, _ in routing.pins[pin]}
        print(f"{name}: pin {pin} on met1 tracks {sorted(tracks)}")
        assert len(tracks) >= 2
        assert tracks <= set(t.MET1_USABLE)


@pytest.mark.parametrize("name", NAMES)
def test_nets_keep_spacing(name):
    _, _, routing = routed(name)
    shapes = routing.shapes
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if first.net != second.net and first.layer in SPACING:
                assert not _too_close(first, second), (first, second)


def test_spacing_test_sees_both_orders():
    from utfold.geometry import Rect
    near = Rect("li1", 0, 0, 170, 170, "a")
    far = Rect("li1", 340, 0, 510, 170, "b")
    close = Rect("li1", 339, 0, 509, 170, "b")
    assert not _too_close(near, far) and not _too_close(far, near)
    assert _too_close(near, close) and _too_close(close, near)


def test_met1_only_where_li1_fails():
    _, _, routing = routed("nand2")
    assert routing.met1 == []


def test_unroutable_net_named():
    cell = read_cell("pband_vgnd", "tests/cases/errors")
    placement = place(cell, candidates(fold(cell))[0])
    with pytest.raises(UtfoldError, match="net VGND can't be routed"):
        route(placement)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gap, filled", [(169, True), (170, False), (0, False)])
def test_notch_fill_at_the_spacing(gap, filled, reverse):
    from utfold.geometry import Rect
    from utfold.route import _notch_fill
    low = Rect("li1", 0, 0, 170, 400, "a")
    high = Rect("li1", 0, 400 + gap, 170, 800, "a")
    pair = (high, low) if reverse else (low, high)
    fill = _notch_fill(*pair)
    if filled:
        assert (fill.x0, fill.y0, fill.x1, fill.y1) == (0, 400, 170, 400 + gap)
    else:
        assert fill is None


@pytest.mark.parametrize("reverse", [False, True])
def test_diagonal_notch_fill_joins_both(reverse):
    from utfold.geometry import Rect
    from utfold.route import _notch_fill
    first = Rect("li1", 0, 0, 170, 170, "a")
    second = Rect("li1", 250, 250, 420, 420, "a")
    fill = _notch_fill(*((second, first) if reverse else (first, second)))
    for shape in (first, second):
        assert fill.x0 < shape.x1 and fill.x1 > shape.x0 and fill.y0 < shape.y1 and fill.y1 > shape.y0
