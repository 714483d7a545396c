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


def test_built_cells_meet_area_rows(layouts, tmp_path):
    from utfold.netlist import read_cell
    for name in CELLS:
        write_lef(layouts[name], read_cell(name), tmp_path / f"{name}.lef", "test")
    results = check_areas(LIMITS, tmp_path, CELLS)
    assert [row for row, *_ in results] == ["inv_1_area", "xor2_1_area", "tspc_dffr_1_area", "tspc_sdffr_1_area"]
    for row, cell, area, limit, met in results:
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
