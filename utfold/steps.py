# Diffusion steps between fingers of unequal width

from . import template as t
from .place import finger_span


def _covered(intervals, start, end):
    """Length covered from start towards end by the union of intervals, without a gap."""
    forward = end > start
    reach = start
    ordered = sorted(intervals) if forward else sorted(intervals, key=lambda item: -item[1])
    for low, high in ordered:
        if forward and low <= reach < high:
            reach = max(reach, min(high, end))
        elif not forward and low < reach <= high:
            reach = min(reach, max(low, end))
    return abs(reach - start)


def steps(placement):
    """Each step between neighbouring fingers of unequal width on one diffusion:
    (band, left column, distance from the wider gate's poly edge in nm)."""
    columns = placement.order.columns
    found = []
    for kind in "np":
        rects = [rect for rect in placement.diffusion if rect[0] == kind]
        for index in range(len(columns) - 1):
            left = columns[index].band(kind)
            right = columns[index + 1].band(kind)
            if left is None or right is None or left.finger.width == right.finger.width:
                continue
            wider_left = left.finger.width > right.finger.width
            wide = max(left.finger.width, right.finger.width)
            y0, y1 = finger_span(kind, wide)
            edge_left = t.gate_x(index) + t.GATE_LENGTH // 2
            edge_right = t.gate_x(index + 1) - t.GATE_LENGTH // 2
            full = [(x0, x1) for _, _, x0, ry0, x1, ry1 in rects if ry0 <= y0 and ry1 >= y1]
            if wider_left:
                distance = _covered(full, edge_left, edge_right)
            else:
                distance = _covered(full, edge_right, edge_left)
            found.append((kind, index, distance))
    return found


def check_steps(placement):
    """Steps outside the template's window, as sentences."""
    low, high = t.STEP_WINDOW
    problems = []
    for kind, index, distance in steps(placement):
        if not low <= distance <= high:
            problems.append(f"{placement.cell.name}: {kind.upper()} diffusion step between columns "
                            f"{index} and {index + 1} stands {distance / 1000:.3f} um from the "
                            f"wider gate, outside {low / 1000:.3f} to {high / 1000:.3f} um")
    return problems
