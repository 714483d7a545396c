# GDS, LEF and CDL writers

import contextlib
import io
from pathlib import Path

import gdstk
import numpy

from . import template as t
from .devices import GENERATORS

LEF_LAYERS = {"li1": "li1", "met1": "met1", "nwell": "nwell", "pwell": "pwell"}
ROUTING_LAYERS = ("li1", "met1")
CLASSES = {"logic": "CORE", "tie": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def _um(value):
    return value / 1000


def _pin_shapes(layout):
    shapes = []
    for name, (layer, box) in layout.pins.items():
        shapes.append((t.PINS[layer], box))
    return shapes


def write_gds(layout, path):
    """Write the cell with gdstk."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for shape in layout.all_shapes():
        layer, datatype = t.LAYERS[shape.layer]
        cell.add(gdstk.rectangle((_um(shape.x0), _um(shape.y0)), (_um(shape.x1), _um(shape.y1)),
                                 layer=layer, datatype=datatype))
    for (layer, datatype), (x0, y0, x1, y1) in _pin_shapes(layout):
        cell.add(gdstk.rectangle((_um(x0), _um(y0)), (_um(x1), _um(y1)), layer=layer, datatype=datatype))
    for layer_name, x, y, text in layout.labels:
        layer, texttype = t.LABELS[layer_name]
        cell.add(gdstk.Label(text, (_um(x), _um(y)), layer=layer, texttype=texttype))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def _template(kind):
    """laygo2 template whose instances hold the shapes of one element kind."""
    import laygo2
    from laygo2.object.physical import Rect, VirtualInstance

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        shapes = GENERATORS[kind](**params)
        elements = {f"{kind}{index}": Rect(xy=numpy.array([[item.x0, item.y0], [item.x1, item.y1]]),
                                           layer=[item.layer, "drawing"])
                    for index, item in enumerate(shapes)}
        return VirtualInstance(name=name, libname="utfold", cellname=kind, xy=numpy.array([0, 0]),
                               native_elements=elements, transform=transform, params=params)

    def bbox(params):
        shapes = GENERATORS[kind](**params)
        return numpy.array([[min(item.x0 for item in shapes), min(item.y0 for item in shapes)],
                            [max(item.x1 for item in shapes), max(item.y1 for item in shapes)]])

    return laygo2.UserDefinedTemplate(bbox_func=bbox, pins_func=lambda params: {},
                                      generate_func=generate, name=kind)


def write_gds_laygo2(layout, path, scratch):
    """Write the cell through a laygo2 design: element templates placed on the template's
    laygo2 grids, wires as rectangles, and laygo2's gdspy export."""
    import laygo2
    import laygo2.interface.gdspy
    from laygo2.object.physical import Rect

    Path(scratch).mkdir(parents=True, exist_ok=True)
    layermap = Path(scratch) / "utfold.layermap"
    lines = [f"{name} drawing {layer} {datatype}" for name, (layer, datatype) in t.LAYERS.items()]
    lines += [f"{name} pin {layer} {datatype}" for name, (layer, datatype) in t.PINS.items()]
    layermap.write_text("\n".join(lines) + "\n")

    # laygo2 holds integer coordinates and its exporter writes them as microns, so the
    # database is kept in nanometres and the written cell is scaled by 1/1000 after export
    design = laygo2.Design(name=layout.name, libname="utfold")
    grids = {"site": t.PLACEMENT, "track": t.TRACKS}
    templates = {}
    for index, element in enumerate(layout.elements):
        if element.kind not in templates:
            templates[element.kind] = _template(element.kind)
        instance = templates[element.kind].generate(name=f"e{index}", params=dict(element.params))
        design.place(instance, grids[element.grid], [element.index, 0])
    for index, shape in enumerate(layout.shapes):
        xy = numpy.array([[shape.x0, shape.y0], [shape.x1, shape.y1]])
        design.append(Rect(xy=xy, layer=[shape.layer, "drawing"], name=f"r{index}"))
    for index, (name, (layer, box)) in enumerate(layout.pins.items()):
        xy = numpy.array([[box[0], box[1]], [box[2], box[3]]])
        design.append(Rect(xy=xy, layer=[layer, "pin"], name=f"p{index}"))
    library = laygo2.Library(name="utfold")
    library.append(design)
    raw = Path(scratch) / f"{layout.name}.laygo2.gds"
    with contextlib.redirect_stdout(io.StringIO()):
        laygo2.interface.gdspy.export(library, filename=str(raw), cellname=layout.name,
                                      layermapfile=str(layermap))

    # scale to microns and add the labels, which laygo2's gdspy export drops
    exported = gdstk.read_gds(str(raw))
    written = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = written.new_cell(layout.name)
    for polygon in exported.cells[0].polygons:
        cell.add(polygon.copy().scale(0.001))
    for layer_name, x, y, text in layout.labels:
        layer, texttype = t.LABELS[layer_name]
        cell.add(gdstk.Label(text, (_um(x), _um(y)), layer=layer, texttype=texttype))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    written.write_gds(str(path))


def write_lef(layout, cell, path, command):
    width = _um(layout.width)
    height = _um(layout.height)
    lines = [f"# Generated by {command}; do not edit.",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             f"MACRO {layout.name}",
             f"  CLASS {CLASSES[layout.kind]} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {layout.name} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {t.SITE_NAME} ;"]
    pinned = []
    for port in cell.ports:
        if port not in layout.pins:
            continue
        layer, box = layout.pins[port]
        role = cell.pins.get(port, "inout")
        direction = {"input": "INPUT", "output": "OUTPUT", "clock": "INPUT"}.get(role, "INOUT")
        use = {"VGND": "GROUND", "VNB": "GROUND", "VPWR": "POWER", "VPB": "POWER"}.get(port, "SIGNAL")
        if role == "clock":
            use = "CLOCK"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in ("VGND", "VPWR"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        net_shapes = [shape for shape in layout.all_shapes()
                      if shape.net == port and shape.layer in ROUTING_LAYERS]
        if layer in ("nwell", "pwell"):
            lines.append(f"      LAYER {LEF_LAYERS[layer]} ;")
            lines.append("        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*(_um(v) for v in box)))
        elif port in ("VGND", "VPWR"):
            lines.append("      LAYER met1 ;")
            lines.append("        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*(_um(v) for v in box)))
        else:
            lines.append(f"      LAYER {layer} ;")
            for shape in net_shapes:
                if shape.layer == layer:
                    lines.append("        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(
                        *(_um(v) for v in shape.box())))
                    pinned.append(shape)
        lines += ["    END", f"  END {port}"]

    # everything on a routing layer that no pin covers
    shapes = layout.all_shapes()
    obstruct = [shape for shape in shapes if shape.layer in ROUTING_LAYERS
                and shape not in pinned and shape.net not in ("VGND", "VPWR")]
    obstruct += [shape for shape in shapes if shape.layer == "li1"
                 and shape.net in ("VGND", "VPWR")]
    if obstruct:
        lines.append("  OBS")
        for layer in ROUTING_LAYERS:
            rects = [shape for shape in obstruct if shape.layer == layer]
            if not rects:
                continue
            lines.append(f"    LAYER {layer} ;")
            for shape in rects:
                lines.append("      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(
                    *(_um(v) for v in shape.box())))
        lines.append("  END")
    lines += [f"END {layout.name}", "", "END LIBRARY", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def write_site_lef(path, command):
    text = f"""# Generated by {command}; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE {t.SITE_NAME}
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE {_um(t.SITE_WIDTH):.3f} BY {_um(t.ROW_HEIGHT):.3f} ;
END {t.SITE_NAME}

END LIBRARY
"""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)


def write_cdl(cell, fingers, path, command):
    lines = [f"* {cell.name}: folded schematic, generated by {command}",
             f".SUBCKT {cell.name} {' '.join(cell.ports)}"]
    body = {"n": "VNB", "p": "VPB"}
    for finger in fingers:
        lines.append(f"{finger.name} {finger.drain} {finger.gate} {finger.source} {body[finger.kind]} "
                     f"{finger.model} w={_um(finger.width):.3f} l={_um(t.GATE_LENGTH):.3f}")
    lines += [".ENDS", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
