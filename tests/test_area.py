# Outline area against the locked area rows

import pytest

from utfold.area import check_areas, outline_area
from utfold.emit import write_lef
from utfold.netlist import UtfoldError
from conftest import CELLS

LIMITS = "signoff/utfold.limits.toml"


def lef(tmp_path, name, size):
    path = tmp_path / f"{name}.lef"
    path.write_text(f"MACRO {name}\n  SIZE {size} ;\nEND {name}\n")
    return path


ROWS = ["inv_1_area", "xor2_1_area", "tspc_dffr_1_area", "tspc_sdffr_1_area"]

# listed in signoff/pending: the scan flop's larger output inverter takes it past its row
OVER = {"tspc_sdffr_1_area": "listed miss utfold:spec:tspc_sdffr_1_area, 84.0 against 78.14 um2"}


@pytest.fixture(scope="module")
def areas(layouts, tmp_path_factory):
    from utfold.netlist import read_cell
    folder = tmp_path_factory.mktemp("lef")
    for name in CELLS:
        write_lef(layouts[name], read_cell(name), folder / f"{name}.lef", "test")
    results = {row: (cell, area, limit, met) for row, cell, area, limit, met
               in check_areas(LIMITS, folder, CELLS)}
    assert list(results) == ROWS
    return results


@pytest.mark.parametrize("row", [
    pytest.param(row, marks=pytest.mark.xfail(strict=True, reason=OVER[row])) if row in OVER else row
    for row in ROWS])
def test_built_cell_meets_its_area_row(areas, row):
    cell, area, limit, met = areas[row]
    print(f"{row}: {cell} {area} um2, at most {limit}")
    assert met


def test_just_past_limit(tmp_path):
    lef(tmp_path, "uf_inv_1", "1.44 BY 4.07")
    assert check_areas(LIMITS, tmp_path, ["uf_inv_1"])[0][-1]
    lef(tmp_path, "uf_inv_1", "1.4402 BY 4.07")
    assert not check_areas(LIMITS, tmp_path, ["uf_inv_1"])[0][-1]


def test_missing_lef_fails(tmp_path):
    with pytest.raises(UtfoldError, match="no LEF"):
        check_areas(LIMITS, tmp_path, ["uf_inv_1"])


@pytest.mark.parametrize("size", ["1.44 BY", "one BY 4.07"])
def test_garbled_size_fails(tmp_path, size):
    with pytest.raises(UtfoldError):
        outline_area(lef(tmp_path, "uf_inv_1", size))


def test_missing_limits_fails(tmp_path):
    with pytest.raises(UtfoldError):
        check_areas(tmp_path / "none.toml", tmp_path, ["uf_inv_1"])
