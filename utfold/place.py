# Placement on the row template

from dataclasses import dataclass, field

from . import template as t
from .devices import Element, rails
from .geometry import Layout
from .netlist import UtfoldError


@dataclass
class Contact:
    """A column of diffusion contacts with its li1 strip."""
    kind: str
    slot: int
    net: str
    x: int
    y0: int
    y1: int
    cuts: list

    @property
    def li1(self):
        return (self.x - t.LI1_WIDTH // 2, self.cuts[0] - t.LI1_ENCLOSE_END,
                self.x + t.LI1_WIDTH // 2, self.cuts[-1] + t.CONTACT + t.LI1_ENCLOSE_END)


@dataclass
class Placement:
    cell: object
    order: object
    width: int
    diffusion: list = field(default_factory=list)
    contacts: list = field(default_factory=list)


def finger_span(kind, width):
    if kind == "n":
        return t.N_TOP - width, t.N_TOP
    return t.P_BOTTOM, t.P_BOTTOM + width


def contact_cuts(y0, y1):
    room = y1 - y0 - 2 * t.DIFF_ENCLOSE_END
    if room < t.CONTACT:
        raise UtfoldError(f"diffusion {y1 - y0} nm tall has no room for a contact")
    count = (room - t.CONTACT) // (t.CONTACT + t.CONTACT_SPACE) + 1
    used = count * t.CONTACT + (count - 1) * t.CONTACT_SPACE
    start = y0 + t.DIFF_ENCLOSE_END + (room - used) // 2
    start -= start % 5
    return [start + index * (t.CONTACT + t.CONTACT_SPACE) for index in range(count)]


def _needs_contact(cell, order, kind, slot, net):
    """A net seen only at this one slot, with no gate and no port, is an uncontacted stack node."""
    if net in cell.ports:
        return True
    seen = 0
    for other in "np":
        for index in range(len(order.columns) + 1):
            if order.slot_net(other, index) == net:
                seen += 1
    gates = any(column.gate == net for column in order.columns)
    return seen > 1 or gates


def place(cell, order):
    columns = len(order.columns)
    width = t.cell_width(columns)
    if width > t.MAX_CELL_WIDTH:
        raise UtfoldError(f"{cell.name}: {width / 1000:.2f} um wide, over the 27 um row-cell limit")
    placement = Placement(cell, order, width)

    for kind in "np":
        for index, column in enumerate(order.columns):
            placed = column.band(kind)
            if placed is None:
                continue
            y0, y1 = finger_span(kind, placed.finger.width)
            left = t.slot_x(index, columns)
            right = t.slot_x(index + 1, columns)
            starts = index == 0 or order.columns[index - 1].band(kind) is None
            ends = index == columns - 1 or order.columns[index + 1].band(kind) is None
            x0 = left - t.CONTACT // 2 - t.DIFF_ENCLOSE if starts else left
            x1 = right + t.CONTACT // 2 + t.DIFF_ENCLOSE if ends else right

            # a wider finger carries its diffusion past the shared slot to the step
            gate = t.gate_x(index)
            reach = t.GATE_LENGTH // 2 + t.STEP
            if not starts and order.columns[index - 1].band(kind).finger.width < placed.finger.width:
                x0 = gate - reach
            if not ends and order.columns[index + 1].band(kind).finger.width < placed.finger.width:
                x1 = gate + reach
            placement.diffusion.append((kind, index, x0, y0, x1, y1))

        for slot in range(columns + 1):
            net = order.slot_net(kind, slot)
            if net is None or not _needs_contact(cell, order, kind, slot, net):
                continue
            spans = []
            for index in (slot - 1, slot):
                if 0 <= index < columns and order.columns[index].band(kind):
                    spans.append(finger_span(kind, order.columns[index].band(kind).finger.width))
            y0 = max(span[0] for span in spans)
            y1 = min(span[1] for span in spans)
            x = t.slot_x(slot, columns)
            placement.contacts.append(Contact(kind, slot, net, x, y0, y1, contact_cuts(y0, y1)))
    return placement


def draw_row(layout, tap=False):
    """Rails, wells, thick-oxide and implant bands shared by every cell."""
    layout.elements.append(Element("row", "site", 0, (("width", layout.width), ("tap", tap))))
    for rail in rails(layout.width, layers=("met1",)):
        layout.pins[rail.net] = ("met1", rail.box())
        layout.labels.append(("met1", t.LI1_OFFSET, (rail.y0 + rail.y1) // 2, rail.net))


def label_wells(layout):
    """Body labels of a tapless cell: VPB on the nwell, VNB on the substrate."""
    x = layout.width // 2
    y = (t.NWELL[0] + t.ROW_HEIGHT) // 2
    layout.pins["VPB"] = ("nwell", (x - 85, y - 85, x + 85, y + 85))
    layout.labels.append(("nwell", x, y, "VPB"))
    y = t.N_BOTTOM // 2
    layout.pins["VNB"] = ("pwell", (x - 85, y - 85, x + 85, y + 85))
    layout.labels.append(("pwell", x, y, "VNB"))


def draw_fill(cell):
    layout = Layout(cell.name, cell.sites * t.SITE_WIDTH, t.ROW_HEIGHT, kind="fill")
    draw_row(layout)
    label_wells(layout)
    return layout


def draw_tap(cell):
    layout = Layout(cell.name, t.TAP_WIDTH, t.ROW_HEIGHT, kind="tap")
    draw_row(layout, tap=True)
    layout.elements.append(Element("taps", "site", 0, (("width", layout.width),)))
    return layout
