# laygo2 and gdstk back-end tests

import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from conftest import built_file

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
NAMES = list(tomllib.loads((CELLS / "library.toml").read_text())["cell"])
LI1 = (67, 20)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # read the laygo2 side from make cells, which uses the default back end
    for name in NAMES:
        built_file("gds", name, "gds")
    folders = {"laygo2": ROOT / "build" / "gds"}
    out = tmp_path_factory.mktemp("gdstk")
    command = [sys.executable, "-m", "utfold", "build", "--cells-dir", str(CELLS),
               "--out", str(out), "--backend", "gdstk"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    folders["gdstk"] = out / "gds"
    return folders


def read_cell(path, name):
    cells = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
    assert len(cells) == 1, f"{path} has no single cell {name}"
    return cells[0]


def on_layer(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def layer_xor(first, second):
    """Layers, as (layer, datatype), on which the two cells' merged polygons differ."""
    layers = {(polygon.layer, polygon.datatype) for polygon in first.polygons + second.polygons}
    assert layers, "no polygons to compare"
    differing = []
    for layer in sorted(layers):
        # select the layer first, because boolean's layer and datatype only label its result
        xor = gdstk.boolean(on_layer(first, layer), on_layer(second, layer), "xor",
                            layer=layer[0], datatype=layer[1])
        if xor:
            differing.append(layer)
    return differing


def labels(cell):
    return {(label.text, label.layer, label.texttype,
             round(label.origin[0], 4), round(label.origin[1], 4)) for label in cell.labels}


@pytest.mark.parametrize("name", NAMES)
def test_backends_agree(built, name):
    first = read_cell(built["laygo2"] / f"{name}.gds", name)
    second = read_cell(built["gdstk"] / f"{name}.gds", name)
    assert layer_xor(first, second) == []
    assert labels(first)
    assert labels(first) == labels(second)


def test_added_rectangle_found(built, tmp_path):
    name = NAMES[0]
    original = read_cell(built["gdstk"] / f"{name}.gds", name)

    # add one li1 rectangle below the cell and write the copy
    library = gdstk.read_gds(str(built["gdstk"] / f"{name}.gds"))
    library.cells[0].add(gdstk.rectangle((-2, -2), (-1, -1), layer=LI1[0], datatype=LI1[1]))
    copy = tmp_path / f"{name}.gds"
    library.write_gds(str(copy))

    assert layer_xor(original, read_cell(copy, name)) == [LI1]
    assert layer_xor(read_cell(copy, name), original) == [LI1]
