# HVI enclosure check

import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import template as t

DECK = Path(__file__).with_name("hvi.drc")
RULES = ("diff/tap.22", "outside hvi")
TIMEOUT = 600
ARRAY_GAP = 20.0

_VALUE = re.compile(r"^(edge-pair|polygon|box): (.+)$")
_POINT = re.compile(r"(-?\d+(?:\.\d+)?(?:e-?\d+)?),(-?\d+(?:\.\d+)?(?:e-?\d+)?)")


class HviError(Exception):
    pass


@dataclass(frozen=True)
class Placed:
    name: str
    x0: float
    y0: float
    x1: float
    y1: float
    orientation: str


def check(gds, top, scratch):
    """Markers of each rule in RULES, as lists of (x, y) centres in um, for the top cell of GDS."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise HviError(f"no layout {gds}")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise HviError("klayout is not on PATH")
    # KLayout takes a relative report path from the layout's folder
    report = Path(scratch).resolve() / f"{top}_hvi.lyrdb"
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"top={top}",
               "-rd", f"report={report}"]
    print(f"hvi: checking {top} in {gds}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise HviError(f"klayout did not finish on {gds} in {TIMEOUT} s") from error
    if result.returncode != 0:
        raise HviError(f"klayout failed on {gds}:\n{result.stdout}{result.stderr}")
    if not report.is_file():
        raise HviError(f"klayout wrote no report for {gds}")
    return read_report(report)


def read_report(report):
    """Markers of each rule in RULES from a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise HviError(f"{report} is not a report database: {error}") from error
    names = [name.text for name in root.findall("./categories/category/name")]
    missing = [rule for rule in RULES if rule not in names]
    if missing:
        raise HviError(f"{report} has no category {', '.join(missing)}")

    found = {rule: [] for rule in RULES}
    for item in root.findall("./items/item"):
        category = (item.findtext("category") or "").strip("'")
        if category not in found:
            raise HviError(f"{report} has an item of unknown category {category!r}")
        values = [value.text or "" for value in item.findall("./values/value")]
        if len(values) != 1:
            raise HviError(f"{report} has an item of {category} with {len(values)} values")
        found[category].append(centre(values[0]))
    return found


def centre(value):
    """Centre of the bounding box of a marker value such as 'edge-pair: (x,y;x,y)/(x,y;x,y)'."""
    match = _VALUE.match(value.strip())
    points = _POINT.findall(match.group(2)) if match else []
    if not points:
        raise HviError(f"marker {value!r} was not understood")
    xs = [float(x) for x, _ in points]
    ys = [float(y) for _, y in points]
    return round((min(xs) + max(xs)) / 2, 4), round((min(ys) + max(ys)) / 2, 4)


def outline(cell):
    """Width and height in um of a cell's boundary (235/4)."""
    layer, datatype = t.LAYERS["boundary"]
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == (layer, datatype)]
    if len(boxes) != 1:
        raise HviError(f"{cell.name} has {len(boxes)} boundary shapes, not 1")
    (x0, y0), (x1, y1) = boxes[0]
    if (x0, y0) != (0, 0):
        raise HviError(f"{cell.name}'s boundary starts at ({x0}, {y0}), not at the origin")
    return x1, y1


def rows(cells, tap, out):
    """Write OUT with the top cells 'between_taps', 'flipped' and 'alone', and give their
    placements.

    between_taps is one row of TAP, each cell, TAP, the next cell and so on. flipped is three
    rows, mirrored, upright and mirrored, of TAP, every cell abutted in turn, and TAP, so that the
    rows meet at a VGND and a VPWR edge and the array's edges are a VPWR and a VGND edge. alone
    holds every cell with ARRAY_GAP on each side, as at the end of a row with nothing beside it.
    """
    if tap not in cells:
        raise HviError(f"no layout for {tap}")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    masters = {}
    for name, path in cells.items():
        if not Path(path).is_file():
            raise HviError(f"no layout for {name}")
        source = gdstk.read_gds(str(path))
        found = [cell for cell in source.cells if cell.name == name]
        if not found:
            raise HviError(f"{path} has no cell {name}")
        for cell in source.cells:
            if cell.name not in {known.name for known in library.cells}:
                library.add(cell)
        masters[name] = found[0]
    height = t.ROW_HEIGHT / 1000

    def place(top, sequence, y, mirrored):
        placements, x = [], 0.0
        for name in sequence:
            width, cell_height = outline(masters[name])
            if round(cell_height * 1000) != t.ROW_HEIGHT:
                raise HviError(f"{name} is {cell_height} um high, not one row")
            origin = (x, y + height if mirrored else y)
            top.add(gdstk.Reference(masters[name], origin, x_reflection=mirrored))
            placements.append(Placed(name, x, y, x + width, y + height,
                                     "MX" if mirrored else "R0"))
            x += width
        return placements

    others = [name for name in cells if name != tap]
    between = library.new_cell("between_taps")
    sequence = [tap]
    for name in others:
        sequence += [name, tap]
    placed = {"between_taps": place(between, sequence, 0.0, False)}

    flipped = library.new_cell("flipped")
    sequence = [tap, *others, tap]
    placed["flipped"] = []
    for row, mirrored in enumerate((True, False, True)):
        placed["flipped"] += place(flipped, sequence, row * height, mirrored)

    alone = library.new_cell("alone")
    placed["alone"] = []
    for index, name in enumerate(cells):
        placed["alone"] += place(alone, [name], index * (height + ARRAY_GAP), False)
    library.write_gds(str(out))
    return placed


def where(placements, point):
    """The placement under a marker's centre, with the centre in that cell's own um."""
    # markers on the bands' outer edges lie up to 0.385 um outside the row
    reach = 0.5
    x, y = point
    for placed in placements:
        if placed.x0 <= x <= placed.x1 and placed.y0 - reach <= y <= placed.y1 + reach:
            local_y = (placed.y1 - y) if placed.orientation == "MX" else (y - placed.y0)
            return placed, (round(x - placed.x0, 4), round(local_y, 4))
    return None, point


def describe(found, placements=()):
    """One line per rule that has markers, naming up to three of them."""
    lines = []
    for rule, points in found.items():
        if not points:
            continue
        names = []
        for point in points[:3]:
            placed, local = where(placements, point)
            names.append(f"({point[0]}, {point[1]})" if placed is None else
                         f"({point[0]}, {point[1]}), {placed.name} {placed.orientation} at "
                         f"({local[0]}, {local[1]})")
        lines.append(f"{rule}: {len(points)} markers, first at " + "; ".join(names))
    return lines
