# Capacitance test structures

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy

from . import template as t
from .build import build
from .clock import (GATES, QUANTITIES, UNITS_FILE, VDD, capacitance, measure, model_file,
                    read_results, run_ngspice, view_from_layout)
from .emit import write_gds
from .geometry import Layout
from .netlist import Cell, UtfoldError
from .place import draw_row, label_wells
from .route import MET1_PAD, PAD_HALF

OUT = Path("build/structures")
EXTRACTED = Path("build/extracted")
CONFIG = Path("signoff/structures.toml")
DRAW_COMMAND = "python -m utfold.structures draw"
FIT_COMMAND = "python -m utfold.structures fit"
PREFIX = "ufcap_"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# wires run on the middle met1 track, clear of both bands' contacts, between two neighbours
# on the tracks either side; poly strips stand in the middle of three gate columns
WIRE_TRACKS = {"B": 4, "A": 5, "C": 6}
STRIP_COLUMNS = {"B": 0, "A": 1, "C": 2}
MARGIN = t.um(0.72)

# widths of the diffusion structures, in um: 0.42 and near the top of each band
WIDTHS = {"n": (0.42, 0.75), "p": (0.42, 1.5)}

# widths of the gate run, in um
GATE_WIDTHS = {"n": (0.42, 0.75), "p": (0.42, 1.0, 1.5)}
MODELS = {"n": t.NFET, "p": t.PFET}

# the fit fails where one net's extracted figure is further than this from the fitted sum
RESIDUAL_LIMIT = 0.15

# Magic leaves the wells of a structure with no device as floating nodes, each with a 1e15 ohm
# resistor to ground; they are tied to their rails, as the taps of a row would tie them
WELLS = {"vnb_": "VNB", "vpb_": "VPB"}

# ngspice slots: each net swings once on its own, so no two swings share a window
SLOT = 2e-9
RAMP = 100e-12
STEP = 10e-12


@dataclass(frozen=True)
class Structure:
    """A test structure: its kind, its length or width in um, the number of mcons on a wire,
    and where a vertical poly strip starts (nm)."""
    name: str
    kind: str
    size: float
    count: int = 1
    start: int = 0

    @property
    def wires(self):
        return self.kind in ("poly_strip", "li1", "met1", "mcon")

    @property
    def ports(self):
        if self.wires:
            return ("A", "B", "C")
        if self.kind.endswith("single"):
            return ("D", "G", "S")
        return ("D", "G1", "G2", "S")

    def devices(self):
        """Schematic lines of a diffusion structure."""
        if self.kind[:2] not in ("n_", "p_"):
            return []
        band = self.kind[0]
        model = MODELS[band]
        body = "VNB" if band == "n" else "VPB"
        size = f"w={self.size:g} l={t.GATE_LENGTH / 1000:g}"
        if self.kind.endswith("single"):
            terminals = [("D", "G", "S")]
        elif self.kind.endswith("shared"):
            terminals = [("D", "G1", "S"), ("D", "G2", "S")]
        else:
            terminals = [("S", "G1", "M"), ("M", "G2", "D")]
        return [f"X{index} {drain} {gate} {source} {body} {model} {size}"
                for index, (drain, gate, source) in enumerate(terminals, 1)]


def structures():
    """Every structure, in a fixed order."""
    reach = t.CONTACT // 2 + t.POLY_ENCLOSE
    contact = t.POLY_ROWS[0]
    strips = (("pad", contact - reach, contact + reach),
              ("channel", t.N_TOP, t.P_BOTTOM),
              ("nband", t.N_BOTTOM - t.POLY_ENDCAP, contact + reach),
              ("pband", contact - reach, t.P_TOP + t.POLY_ENDCAP),
              ("column", t.N_BOTTOM - t.POLY_ENDCAP, t.P_TOP + t.POLY_ENDCAP))
    found = [Structure(f"{PREFIX}poly_strip_{label}", "poly_strip", (top - bottom) / 1000, start=bottom)
             for label, bottom, top in strips]
    found += [Structure(f"{PREFIX}li1_{length}", "li1", length) for length in (2, 5, 20)]
    found += [Structure(f"{PREFIX}met1_{length}", "met1", length) for length in (2, 5, 20)]
    found += [Structure(f"{PREFIX}mcon_{count}", "mcon", 10, count) for count in (1, 5, 10)]
    for band in "np":
        for shape in ("single", "shared", "stack"):
            for width in WIDTHS[band]:
                label = f"{width:g}".replace(".", "")
                found.append(Structure(f"{PREFIX}{band}_{shape}_{label}", f"{band}_{shape}", width))
    return found


# drawing

def _row(name, width):
    width = -(-width // t.SITE_WIDTH) * t.SITE_WIDTH
    layout = Layout(name, width, t.ROW_HEIGHT)
    draw_row(layout)
    label_wells(layout)
    return layout


def _pin(layout, net, layer, x, y):
    half = t.MCON // 2
    layout.pins[net] = (layer, (x - half, y - half, x + half, y + half))
    layout.labels.append((layer, x, y, net))


def _poly_contact(layout, net, x, y):
    """Poly licon with its nitride cut and li1 pad, as a gate column's."""
    half = t.CONTACT // 2
    grow = half + t.NPC_ENCLOSE
    layout.add("licon", x - half, y - half, x + half, y + half, net)
    layout.add("npc", x - grow, y - grow, x + grow, y + grow)
    layout.add("li1", x - PAD_HALF, y - t.LI1_WIDTH // 2, x + PAD_HALF, y + t.LI1_WIDTH // 2, net)
    _pin(layout, net, "li1", x, y)


def draw(structure):
    """Layout of a wire structure on the row template: the measured net A between its
    neighbours B and C, each a net of its own."""
    length = t.um(structure.size)
    if structure.kind == "poly_strip":
        layout = _row(structure.name, t.cell_width(len(STRIP_COLUMNS)))
        for net, column in STRIP_COLUMNS.items():
            x = t.gate_x(column)
            y0 = structure.start
            layout.add("poly", x - t.GATE_LENGTH // 2, y0, x + t.GATE_LENGTH // 2, y0 + length, net)
            _poly_contact(layout, net, x, t.POLY_ROWS[0])
        return layout
    if structure.kind not in ("li1", "mcon", "met1"):
        raise UtfoldError(f"{structure.name}: no drawing for {structure.kind}")
    layout = _row(structure.name, length + 2 * MARGIN)
    x0 = MARGIN
    x1 = MARGIN + length
    for net, track in WIRE_TRACKS.items():
        y = t.met1_track(track)
        layer, width = ("met1", t.MET1_WIDTH) if structure.kind == "met1" else ("li1", t.LI1_WIDTH)
        layout.add(layer, x0, y - width // 2, x1, y + width // 2, net)
        _pin(layout, net, layer, x0 + width, y)

    # add mcons with their met1 pads on the middle wire
    y = t.met1_track(WIRE_TRACKS["A"])
    half = t.MCON // 2
    for index in range(structure.count if structure.kind == "mcon" else 0):
        x = x0 + half + index * 2 * t.LI1_PITCH
        if x + half > x1:
            raise UtfoldError(f"{structure.name}: {structure.count} mcons don't fit on "
                              f"{structure.size:g} um of li1")
        layout.add("mcon", x - half, y - half, x + half, y + half, "A")
        layout.add("met1", x - MET1_PAD[0], y - MET1_PAD[1], x + MET1_PAD[0], y + MET1_PAD[1], "A")
    return layout


def schematic(structure):
    ports = " ".join(structure.ports + SUPPLIES)
    lines = [f"* {structure.name} capacitance test structure, written by {DRAW_COMMAND}",
             f".subckt {structure.name} {ports}"]
    lines += structure.devices()
    lines += [".ends", ""]
    return "\n".join(lines)


def library(found):
    lines = [f"# Diffusion test structures, written by {DRAW_COMMAND}", ""]
    for structure in found:
        if not structure.devices():
            continue
        pins = ", ".join(f'{port} = "{"input" if port.startswith("G") else "output"}"'
                         for port in structure.ports)
        lines += [f"[cell.{structure.name}]", 'kind = "logic"', f"pins = {{ {pins} }}", ""]
    return "\n".join(lines)


def _relabel(layout):
    """Move each signal label that lies off its net's li1 onto the middle of the net's longest
    li1 shape. utfold.build can label a pin on a met1 track that passes 10 nm beyond a 0.42 um
    N finger's contact strip, and Magic then leaves the port open."""
    for index, (layer, x, y, text) in enumerate(layout.labels):
        if layer != "li1":
            continue
        shapes = [shape for shape in layout.shapes if shape.layer == "li1" and shape.net == text]
        if any(shape.x0 <= x <= shape.x1 and shape.y0 <= y <= shape.y1 for shape in shapes):
            continue
        longest = max(shapes, key=lambda shape: (shape.y1 - shape.y0, shape.x1 - shape.x0, shape.box()))
        x = (longest.x0 + longest.x1) // 2
        y = (longest.y0 + longest.y1) // 2
        layout.labels[index] = (layer, x, y, text)
        half = t.MCON // 2
        layout.pins[text] = (layer, (x - half, y - half, x + half, y + half))
    return layout


def layouts(out=OUT, found=None):
    """Each structure's layout: wires drawn here, devices built by utfold from the schematics
    under out/cells."""
    built = {}
    for structure in found or structures():
        if structure.devices():
            built[structure.name] = _relabel(build(structure.name, Path(out) / "cells")[1])
        else:
            built[structure.name] = draw(structure)
    return built


def write(out=OUT, log=print):
    """Schematics, the library file and GDS of every structure under out."""
    out = Path(out)
    found = structures()
    (out / "cells").mkdir(parents=True, exist_ok=True)
    for structure in found:
        (out / "cells" / f"{structure.name}.spice").write_text(schematic(structure))
    (out / "cells" / "library.toml").write_text(library(found))
    for name, layout in layouts(out, found).items():
        write_gds(layout, out / "gds" / f"{name}.gds")
        log(f"structures: drew {name} ({layout.width / 1000:.2f} um wide)")
    return found


def configured_cells(path=CONFIG):
    """Cells that the signoff configuration extracts."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise UtfoldError(f"no configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise UtfoldError(f"{path}: {error}") from None
    return list(config.get("library", {}).get("cells", []))


def _boxes(polygons):
    return sorted((polygon.layer, polygon.datatype,
                   tuple(round(value * 1000) for corner in polygon.bounding_box() for value in corner))
                  for polygon in polygons)


def check_drawn(layout, gds, netlist):
    """Fail unless the GDS holds the layout as drawn now and was extracted after it was written,
    because the fit pairs today's shapes with the extracted figures."""
    if not gds.is_file():
        raise UtfoldError(f"no {gds}; run {DRAW_COMMAND}")
    written = gdstk.read_gds(str(gds)).cells[0].polygons
    expected = [gdstk.rectangle((shape.x0 / 1000, shape.y0 / 1000), (shape.x1 / 1000, shape.y1 / 1000),
                                layer=t.LAYERS[shape.layer][0], datatype=t.LAYERS[shape.layer][1])
                for shape in layout.all_shapes()]
    expected += [gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=t.PINS[layer][0],
                                 datatype=t.PINS[layer][1])
                 for layer, (x0, y0, x1, y1) in layout.pins.values()]
    if _boxes(written) != _boxes(expected):
        raise UtfoldError(f"{gds} differs from what utfold/structures.py draws; run {DRAW_COMMAND} "
                          f"and signoff extract {CONFIG} again")
    if netlist.stat().st_mtime < gds.stat().st_mtime:
        raise UtfoldError(f"{netlist} is older than {gds}; run signoff extract {CONFIG} again")


# extracted netlists

@dataclass(frozen=True)
class Extracted:
    ports: tuple
    devices: tuple
    capacitors: tuple

    @property
    def nets(self):
        """Signal nets, ports first, then inner nets in the order they appear."""
        found = dict.fromkeys(self.ports)
        for _, nodes, _, _ in self.devices:
            found.update(dict.fromkeys(nodes))
        for _, first, second, _ in self.capacitors:
            found.update(dict.fromkeys((first, second)))
        return [net for net in found if net not in SUPPLIES]


def read_extracted(path, name):
    """Ports, devices and capacitors of one extracted subcircuit; a line of any other kind fails."""
    path = Path(path)
    if not path.is_file():
        raise UtfoldError(f"no extracted netlist {path}; run signoff extract {CONFIG}")
    ports = None
    closed = False
    devices = []
    capacitors = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != name:
                raise UtfoldError(f"{where}: expected one .subckt {name}")
            ports = tuple(words[2:])
        elif ports is None or closed:
            raise UtfoldError(f"{where}: '{line.strip()}' outside .subckt {name}")
        elif head.startswith(".ends"):
            closed = True
        elif head.startswith("x") and len(words) >= 6 and words[5] in MODELS.values():
            params = {}
            for word in words[6:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise UtfoldError(f"{where}: can't read '{word}'")
                params[key] = value
            devices.append((words[0], tuple(words[1:5]), words[5], params))
        elif head.startswith("rfloat") and len(words) == 4 and words[1] in WELLS and words[2] == "0":
            continue
        elif head.startswith("c") and len(words) == 4:
            try:
                value = float(words[3])
            except ValueError:
                raise UtfoldError(f"{where}: capacitance '{words[3]}' is not a number") from None
            capacitors.append((words[0], WELLS.get(words[1], words[1]), WELLS.get(words[2], words[2]),
                               value))
        else:
            raise UtfoldError(f"{where}: can't read '{line.strip()}'")
    if ports is None:
        raise UtfoldError(f"{path}: no subcircuit {name}")
    if not closed:
        raise UtfoldError(f"{path}: subcircuit {name} has no .ends")
    return Extracted(ports, tuple(devices), tuple(capacitors))


# ngspice run of every structure and the gate devices

def _node(tag, net):
    if net in ("VGND", "VNB"):
        return "0"
    if net in ("VPWR", "VPB"):
        return "vdd"
    return f"{tag}_{net}"


def _swing(node, slot, rest):
    """A source that holds rest and swings to the other rail and back in its slot."""
    other = VDD - rest
    start = slot * SLOT
    up = start + SLOT / 4
    down = start + 3 * SLOT / 4
    points = [(0, rest), (up, rest), (up + RAMP, other), (down, other), (down + RAMP, rest)]
    text = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    return f"v{node} {node} 0 pwl({text})"


def deck(netlists, swung, models):
    """One deck that swings the nets of each structure that swung lists, then every gate
    device, each in its own slot with every other net held. Nets of a pfet rest at VDD, so that a pfet is
    off while its diffusion swings and turns on while its gate does, as the gate devices do.
    Returns the deck and the slots as (label, structure, net)."""
    lines = ["* utfold capacitance structures", f'.include "{models}"', ".temp 25",
             f"vvdd vdd 0 {VDD:.6g}"]
    slots = []
    for index, (name, extracted) in enumerate(netlists.items()):
        tag = f"s{index}"
        pfets = set()
        for device, nodes, model, params in extracted.devices:
            text = " ".join(f"{key}={value}" for key, value in params.items())
            lines.append(f"x{tag}_{device} {' '.join(_node(tag, net) for net in nodes)} {model} {text}")
            if model == t.PFET:
                pfets.update(nodes[:3])
        for capacitor, first, second, value in extracted.capacitors:
            lines.append(f"c{tag}_{capacitor} {_node(tag, first)} {_node(tag, second)} {value:.6g}")
        for net in extracted.nets:
            rest = VDD if net in pfets else 0.0
            if net not in swung[name]:
                lines.append(f"v{_node(tag, net)} {_node(tag, net)} 0 {rest:.6g}")
                continue
            lines.append(_swing(_node(tag, net), len(slots), rest))
            slots.append((f"m{len(slots)}", name, net, _node(tag, net)))
    for kind, widths in GATE_WIDTHS.items():
        rail = "0" if kind == "n" else "vdd"
        for width in widths:
            node = f"gate_{kind}{len(slots)}"
            lines.append(f"x{node} {rail} {node} {rail} {rail} {MODELS[kind]} w={width:g} "
                         f"l={t.GATE_LENGTH / 1000:g}")
            lines.append(_swing(node, len(slots), 0.0))
            slots.append((f"m{len(slots)}", f"gate_{kind}", width, node))
    stop = len(slots) * SLOT
    lines += [".control", "set num_threads=1", f"tran {STEP:.6g} {stop:.6g}"]
    for label, _, _, node in slots:
        number = int(label[1:])
        start = number * SLOT
        lines += [f"meas tran {label}a integ i(v{node}) from={start:.6g} to={start + SLOT / 2:.6g}",
                  f"meas tran {label}b integ i(v{node}) from={start + SLOT / 2:.6g} to={start + SLOT:.6g}",
                  f'echo "utfold {label} up=$&{label}a down=$&{label}b"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [(label, owner, net) for label, owner, net, _ in slots]


def measured(netlists, swung, run_dir, log=print):
    """Capacitance in fF of every swung net and gate device, from the charge of both swings."""
    text, slots = deck(netlists, swung, model_file())
    log(f"structures: ngspice on {len(slots)} slots in {run_dir}")
    path = run_ngspice(text, run_dir, "structures")
    results = read_results(path, [label for label, _, _ in slots], ["up", "down"])
    found = {}
    for label, owner, net in slots:
        up, down = (abs(results[label][key]) for key in ("up", "down"))
        found[owner, net] = (up + down) / 2 / VDD * 1e15
    return found


# fit

def fit_gates(figures):
    """fF per um of gate width for each device type, a least-squares line through zero."""
    units = {}
    for kind, widths in GATE_WIDTHS.items():
        values = numpy.array([figures[f"gate_{kind}", width] for width in widths])
        sizes = numpy.array(widths)
        units[f"{kind}_gate_um"] = float(sizes @ values / (sizes @ sizes))
    return units


def solve(rows, targets, names):
    """Least-squares per-unit values for names from quantity rows and extracted figures, and
    the relative residual of each row; a value that comes out non-positive fails."""
    matrix = numpy.array([[row[name] for name in names] for row in rows])
    vector = numpy.array(targets)
    if numpy.linalg.matrix_rank(matrix) < len(names):
        raise UtfoldError("the structures don't separate every per-unit value")
    values, *_ = numpy.linalg.lstsq(matrix, vector, rcond=None)
    for name, value in zip(names, values):
        if not value > 0:
            raise UtfoldError(f"fitted {name} is {value:.4g} fF, not positive")
    residuals = (matrix @ values - vector) / vector
    return dict(zip(names, (float(value) for value in values))), [float(value) for value in residuals]


def check_residuals(labels, residuals, limit=RESIDUAL_LIMIT):
    worst = max(range(len(residuals)), key=lambda index: (abs(residuals[index]), labels[index]))
    if abs(residuals[worst]) > limit:
        raise UtfoldError(f"{labels[worst]} is {residuals[worst] * 100:+.1f}% off the fit, "
                          f"past the {limit * 100:.0f}% limit")
    return labels[worst], residuals[worst]


def fit(out=OUT, extracted=EXTRACTED, units_file=UNITS_FILE, log=print):
    """Fit the per-unit values to the extracted structures and write them to units_file."""
    found = structures()
    configured = configured_cells()
    if configured != [structure.name for structure in found]:
        raise UtfoldError(f"{CONFIG} does not list the structures of utfold/structures.py")

    # read the netlists and hold them to today's drawing
    netlists = {structure.name: read_extracted(Path(extracted) / f"{structure.name}.spice",
                                               structure.name) for structure in found}
    drawn = layouts(out, found)
    for structure in found:
        check_drawn(drawn[structure.name], Path(out) / "gds" / f"{structure.name}.gds",
                    Path(extracted) / f"{structure.name}.spice")
    views = {structure.name: view_from_layout(_stand_in(structure), drawn[structure.name])
             for structure in found}

    # swing only the middle wire of a wire structure, whose neighbours are its surroundings
    swung = {structure.name: ["A"] if structure.wires else netlists[structure.name].nets
             for structure in found}
    figures = measured(netlists, swung, Path(out) / "run", log)
    units = fit_gates(figures)
    for kind, widths in GATE_WIDTHS.items():
        for width in widths:
            log(f"structures: {kind}fet gate {width:g} um {figures[f'gate_{kind}', width]:.3f} fF")

    # fit nets of diffusion or wire alone, because gate nets carry the devices' own capacitance
    rows, targets, labels, checks = [], [], [], []
    for structure in found:
        gates = {nodes[1] for _, nodes, _, _ in netlists[structure.name].devices}
        view = views[structure.name]
        for net in swung[structure.name]:
            quantities = measure(view, _layout_net(view, net), structure.ports)
            label = f"{structure.name}:{net}"
            if net in gates:
                checks.append((label, quantities, figures[structure.name, net]))
                continue
            rows.append(quantities)
            targets.append(figures[structure.name, net])
            labels.append(label)
    names = [name for name in QUANTITIES if name not in GATES]
    fitted, residuals = solve(rows, targets, names)
    units.update(fitted)
    for label, target, residual in zip(labels, targets, residuals):
        log(f"structures: {label} extracted {target:.3f} fF, fit {target * (1 + residual):.3f} fF "
            f"({residual * 100:+.1f}%)")
    worst = check_residuals(labels, residuals)

    # check the gate values on the gate nets of the extracted devices
    gate_errors = []
    for label, quantities, figure in checks:
        estimate = capacitance(quantities, units)[0]
        gate_errors.append((label, estimate / figure - 1))
        log(f"structures: gate net {label} estimate {estimate:.3f} fF, extracted {figure:.3f} fF")
    worst_gate = max(gate_errors, key=lambda item: (abs(item[1]), item[0]))
    write_units(units_file, units, len(found), len(rows), worst, worst_gate)
    log(f"structures: wrote {units_file}")
    return units


def _layout_net(view, net):
    """The layout's name of an extracted net; Magic writes inner nets in lower case."""
    names = {part.net for part in view.diffusion} | {gate.net for gate in view.gates}
    names |= {shape.net for shape in view.li1 + view.met1 if shape.net}
    names |= {owner for owner, _ in view.poly}
    matches = sorted(name for name in names if name.lower() == net.lower())
    if net in names or not matches:
        return net
    if len(matches) > 1:
        raise UtfoldError(f"{view.name}: extracted net {net} matches {', '.join(matches)}")
    return matches[0]


def _stand_in(structure):
    """The little of a cell that view_from_layout reads: its name and ports."""
    return Cell(structure.name, list(structure.ports + SUPPLIES), [], "logic", {}, {})


def write_units(path, units, structures_count, nets, worst, worst_gate):
    lines = [f"# Per-unit capacitances of the thick-oxide row, generated by {FIT_COMMAND}",
             f"# from signoff extract of the structures of utfold/structures.py ({CONFIG}),",
             "# swung rail to rail in ngspice with the PDK's combined models at tt, 3.3 V, 25 C.",
             "# Gate values come from the schematic devices in the same run. Poly, li1, met1 and mcon",
             "# values are for a wire between neighbours on the next tracks or gate columns. Do not edit.",
             "",
             "[units]"]
    for name, about in QUANTITIES.items():
        lines.append(f"{name} = {units[name]:.5f}  # fF per {about}")
    lines += ["",
              "[fit]",
              f"structures = {structures_count}",
              f"nets = {nets}",
              f'worst_net = "{worst[0]}"',
              f"worst_residual = {worst[1]:.4f}",
              f'worst_gate_net = "{worst_gate[0]}"',
              f"worst_gate_error = {worst_gate[1]:.4f}",
              ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m utfold.structures")
    parser.add_argument("step", choices=("draw", "fit"))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        if args.step == "draw":
            found = write(args.out)
            print(f"structures: wrote {len(found)} structures; extract them with "
                  f"signoff extract {CONFIG}")
        else:
            fit(args.out)
    except UtfoldError as error:
        print(f"structures: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
