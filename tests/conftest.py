# Shared fixtures

import functools
import json
import math
import re
import shutil
import tempfile
from pathlib import Path

import gdstk
import pytest

from utfold.build import build
from utfold.emit import write_gds
from utfold.netlist import read_library

ROOT = Path(__file__).resolve().parents[1]
CELLS = list(read_library(ROOT / "cells" / "library.toml")["cell"])
EXTRACTED = ROOT / "build" / "extracted"
GDS = ROOT / "build" / "gds"
SIGNOFF = ROOT / "build" / "signoff" / "utfold"


class BuildError(Exception):
    pass


@pytest.fixture(scope="session")
def layouts():
    built = {}
    for name in CELLS:
        print(f"building {name}")
        built[name] = build(name)[1]
    return built


# extracted cells of the build

def extracted_netlist(name, extracted=EXTRACTED, gds=GDS):
    """build/extracted/NAME.spice, once it is at least as new as build/gds/NAME.gds."""
    netlist = Path(extracted) / f"{name}.spice"
    layout = Path(gds) / f"{name}.gds"
    if not netlist.is_file():
        raise BuildError(f"no {netlist}; run make extract")
    if not layout.is_file():
        raise BuildError(f"no {layout}; run make extract")
    if netlist.stat().st_mtime < layout.stat().st_mtime:
        raise BuildError(f"{netlist} is older than {layout}; run make extract")
    return netlist


def built_file(folder, name, suffix, build=ROOT / "build", cells=ROOT / "cells"):
    """build/FOLDER/NAME.SUFFIX from make cells, once it is at least as new as the cell's
    schematic and the library."""
    path = Path(build) / folder / f"{name}.{suffix}"
    if not path.is_file():
        raise BuildError(f"no {path}; run make cells")
    for source in (Path(cells) / f"{name}.spice", Path(cells) / "library.toml"):
        if source.is_file() and path.stat().st_mtime < source.stat().st_mtime:
            raise BuildError(f"{path} is older than {source}; run make cells")
    return path


@functools.cache
def extracted_cells(names):
    """Netlists of the named cells from make extract, copied to a scratch folder."""
    out = Path(tempfile.mkdtemp(prefix="utfold_extracted_"))
    for name in names:
        shutil.copy(extracted_netlist(name), out)
    print(f"read {', '.join(names)} from {EXTRACTED}")
    return out


def extracted_dir():
    return extracted_cells(("uf_inv_1", "uf_tie_1"))


def extracted_flops():
    return extracted_cells(("uf_tspc_dffr_1", "uf_tspc_sdffr_1"))


def _shapes(path):
    cell = gdstk.read_gds(str(path)).cells[0]
    boxes = sorted((polygon.layer, polygon.datatype,
                    tuple(round(value * 1000) for corner in polygon.bounding_box() for value in corner))
                   for polygon in cell.polygons)
    labels = sorted((label.text, label.layer, label.texttype,
                     tuple(round(value * 1000) for value in label.origin)) for label in cell.labels)
    return boxes, labels


def matching_gds(name, layout, scratch, gds=GDS):
    """Fail unless build/gds/NAME.gds holds the shapes of a layout drawn now."""
    written = Path(gds) / f"{name}.gds"
    if not written.is_file():
        raise BuildError(f"no {written}; run make extract")
    drawn = Path(scratch) / f"{name}.gds"
    write_gds(layout, drawn)
    if _shapes(drawn) != _shapes(written):
        raise BuildError(f"{written} differs from what utfold draws now; run make extract")


def built_cell(name, scratch, gds=GDS):
    """The cell and layout that utfold draws now, once build/gds holds the same shapes."""
    cell, layout = build(name)
    matching_gds(name, layout, scratch, gds)
    return cell, layout


# report of signoff run

def build_time(extracted=EXTRACTED, gds=GDS):
    """The newest file of the build's GDS and extracted netlists, and its mtime."""
    files = [*Path(gds).glob("*.gds"), *Path(extracted).glob("*.spice")]
    if not files:
        raise BuildError(f"no GDS in {gds} and no netlist in {extracted}; run make extract")
    newest = max(files, key=lambda path: path.stat().st_mtime)
    return newest, newest.stat().st_mtime


def signoff_report(folder=SIGNOFF, extracted=EXTRACTED, gds=GDS):
    """report.json of the last signoff run, once it is newer than the build."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise BuildError(f"no {path}; run make signoff")
    newest, built = build_time(extracted, gds)
    if path.stat().st_mtime < built:
        raise BuildError(f"{path} is older than {newest}; run make signoff")
    try:
        report = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BuildError(f"{path} can't be read: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise BuildError(f"{path} holds no figures")
    return report


def report_figure(report, name):
    """One figure of the report, such as spec.tspc_dffr_1_hold_time_leaky."""
    if name not in report["figures"]:
        raise BuildError(f"the signoff report has no figure {name}; run make signoff")
    value = report["figures"][name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BuildError(f"the signoff report's figure {name} is {value!r}, not a number")
    return float(value)


def printed_figure(text, name, where):
    """The number of a line 'NAME = number' or 'NAME= number' that a deck printed."""
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise BuildError(f"{where}: no line {name} = number")
    try:
        value = float(found.group(1))
    except ValueError:
        raise BuildError(f"{where}: {name} is '{found.group(1)}', not a number") from None
    if not math.isfinite(value):
        raise BuildError(f"{where}: {name} is {value}")
    return value


def deck_corner(deck):
    """Process, supply and temperature of a composed deck's header."""
    models = re.search(r"^\.(?:lib\s+\S+\s+(\w+)|include\s+\S*(?:g5v0d10v5|parameters_fet)_(\w+)\.spice\"?)\s*$",
                       deck, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", deck, re.M)
    temp = re.search(r"^\.temp\s+(\S+)\s*$", deck, re.M)
    if not (models and vdd and temp):
        raise BuildError("the deck sets no models, supply or temperature")
    return models.group(1) or models.group(2), float(vdd.group(1)), float(temp.group(1))


def signoff_file(relative, folder=SIGNOFF, extracted=EXTRACTED, gds=GDS):
    """The text of one file that the last signoff run kept, once its report is newer than the build."""
    signoff_report(folder, extracted, gds)
    path = Path(folder) / relative
    if not path.is_file():
        raise BuildError(f"no {path}; run make signoff")
    print(f"reading {path}")
    return path.read_text(errors="replace")
