# Cell builder

from . import template as t
from .clock import ClockModel
from .fold import fold
from .devices import Element
from .geometry import Layout
from .netlist import read_cell, UtfoldError
from .order import candidates
from .place import draw_fill, draw_row, draw_tap, label_wells, place
from .route import route
from .steps import check_steps

MAX_ROUTE_TRIES = 200


def _draw_logic(cell, placement, routing):
    layout = Layout(cell.name, placement.width, t.ROW_HEIGHT, kind=cell.kind)
    draw_row(layout)
    columns = placement.order.columns

    # fingers, anchored on their gate column's li1 track
    for kind, index, x0, y0, x1, y1 in placement.diffusion:
        x = t.gate_x(index)
        layout.elements.append(Element("finger", "track", 2 * index + 1,
                                       (("left", x0 - x), ("right", x1 - x), ("y0", y0), ("y1", y1))))

    # gates
    for index, column in enumerate(columns):
        if column.gate is None:
            continue
        ys = []
        if column.n:
            ys += [t.N_TOP - column.n.finger.width - t.POLY_ENDCAP, t.N_TOP + t.POLY_ENDCAP]
        if column.p:
            ys += [t.P_BOTTOM - t.POLY_ENDCAP, t.P_BOTTOM + column.p.finger.width + t.POLY_ENDCAP]
        row = routing.gate_rows.get(index)
        if row is None:
            raise UtfoldError(f"{cell.name}: gate {column.gate} has no poly contact")
        y = t.POLY_ROWS[row]
        reach = t.CONTACT // 2 + t.POLY_ENCLOSE
        ys += [y - reach, y + reach]
        layout.elements.append(Element("gate", "track", 2 * index + 1,
                                       (("y0", min(ys)), ("y1", max(ys)), ("contact", y),
                                        ("net", column.gate))))

    # diffusion contacts, the end ones moved in from their track
    for contact in placement.contacts:
        track = 2 * contact.slot
        shift = contact.x - (t.LI1_OFFSET + track * t.LI1_PITCH)
        layout.elements.append(Element("contact", "track", track,
                                       (("shift", shift), ("cuts", tuple(contact.cuts)),
                                        ("net", contact.net))))

    # li1, mcon and met1 wiring
    layout.shapes.extend(routing.shapes)

    # pins on li1, labelled where a met1 track lands
    for pin in cell.signal_pins:
        tracks = sorted(routing.pins[pin], key=lambda item: (item[1][1], item[0]))
        index, node = tracks[len(tracks) // 2]
        x = placement_x(placement, node)
        y = t.met1_track(index)
        half = t.MCON // 2
        layout.pins[pin] = ("li1", (x - half, y - half, x + half, y + half))
        layout.labels.append(("li1", x, y, pin))
    label_wells(layout)
    return layout


def placement_x(placement, node):
    """x of a routing node's li1 track; the end tracks sit over the end contacts."""
    columns = len(placement.order.columns)
    k = node[1]
    if k == 0:
        return t.slot_x(0, columns)
    if k == 2 * columns:
        return t.slot_x(columns, columns)
    return int(t.LI1_GRID[k, 0][0])


def build(name, cells_dir="cells"):
    cell = read_cell(name, cells_dir)
    if cell.kind == "fill":
        if cell.devices:
            raise UtfoldError(f"{name}: a fill cell has no devices")
        return cell, draw_fill(cell)
    if cell.kind == "tap":
        if cell.devices:
            raise UtfoldError(f"{name}: a tap cell has no devices")
        return cell, draw_tap(cell)
    if not cell.devices:
        raise UtfoldError(f"{name}: no devices")
    fingers = fold(cell)
    first_error = None
    model = ClockModel(cell) if cell.clock else None
    for attempt, chosen in enumerate(candidates(fingers, cell.dynamic, cell.clock,
                                                 clock_model=model)):
        if attempt >= MAX_ROUTE_TRIES:
            break
        placement = place(cell, chosen)
        problems = check_steps(placement)
        if problems:
            raise UtfoldError(problems[0])
        try:
            routing = route(placement, cell.clock)
        except UtfoldError as error:
            first_error = first_error or error
            continue
        layout = _draw_logic(cell, placement, routing)
        layout.fingers = fingers
        return cell, layout
    raise first_error
