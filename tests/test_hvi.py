# HVI enclosure of diff and tap

import gdstk
import pytest

from utfold import hvi
from utfold import template as t
from utfold.emit import write_gds
from conftest import BuildError, CELLS, GDS, ROOT

BLOCK_GDS = ROOT / "build" / "block" / "6_final.gds"
HVI = (75, 20)
TAP = (65, 44)
DIFF = (65, 20)


def write_cell(tmp_path, name, shapes):
    """Write a cell of (layer, x0, y0, x1, y1) rectangles in um."""
    library = gdstk.Library()
    cell = library.new_cell(name)
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def probe(tmp_path, shapes, name="probe"):
    return hvi.check(write_cell(tmp_path, name, shapes), name, tmp_path)


# the P+ tap of the tap cell against the band's lower edge
@pytest.mark.parametrize("band_bottom, markers", [(-0.385, []), (-0.38, [(0.48, -0.2925)]),
                                                  (-0.35, [(0.48, -0.2775)])])
def test_tap_enclosure_limit(tmp_path, band_bottom, markers):
    found = probe(tmp_path, [(HVI, 0, band_bottom, 0.96, 4.37), (TAP, 0.205, -0.205, 0.755, 0.205)])
    assert found["diff/tap.22"] == markers
    assert found["outside hvi"] == []


# diffusion 0.175 um from one side edge of the band and 0.18 um from the other
@pytest.mark.parametrize("short_side", ["left", "right"])
def test_diff_at_side_just_past(tmp_path, short_side):
    left, right = (0.175, 2.22) if short_side == "left" else (0.18, 2.225)
    found = probe(tmp_path, [(HVI, 0, -0.4, 2.4, 4.37), (DIFF, left, 0.6, 0.6, 1.3),
                             (DIFF, 1.8, 0.6, right, 1.3)])
    assert len(found["diff/tap.22"]) == 1
    x, _ = found["diff/tap.22"][0]
    assert (x < 1.2) == (short_side == "left")


def test_diff_outside_hvi(tmp_path):
    found = probe(tmp_path, [(HVI, 0, -0.4, 2.4, 4.37), (DIFF, 3.0, 0.6, 3.5, 1.3)])
    assert len(found["outside hvi"]) == 1


def test_missing_layout_fails(tmp_path):
    with pytest.raises(hvi.HviError, match="no layout"):
        hvi.check(tmp_path / "none.gds", "none", tmp_path)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n")
    with pytest.raises(hvi.HviError, match="klayout failed"):
        hvi.check(path, "garbled", tmp_path)


def test_unknown_top_cell_fails(tmp_path):
    path = write_cell(tmp_path, "probe", [(HVI, 0, 0, 1, 1)])
    with pytest.raises(hvi.HviError, match="klayout failed"):
        hvi.check(path, "other", tmp_path)


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(hvi.HviError, match="klayout is not on PATH"):
        probe(tmp_path, [(HVI, 0, 0, 1, 1)])


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>{categories}</categories>
 <items>{items}</items>
</report-database>
"""


def category(name):
    return f"<category><name>{name}</name></category>"


def item(name, value):
    return f"<item><category>'{name}'</category><values><value>{value}</value></values></item>"


def write_report(tmp_path, categories, items=()):
    path = tmp_path / "report.lyrdb"
    path.write_text(REPORT.format(categories="".join(map(category, categories)),
                                  items="".join(items)))
    return path


def test_report_reads_markers(tmp_path):
    path = write_report(tmp_path, hvi.RULES, [
        item("diff/tap.22", "edge-pair: (0.857,-0.35;0.093,-0.35)/(0.75,-0.205;0.2,-0.205)"),
        item("outside hvi", "polygon: (3,0.6;3,1.3;3.5,1.3;3.5,0.6)")])
    assert hvi.read_report(path) == {"diff/tap.22": [(0.475, -0.2775)],
                                     "outside hvi": [(3.25, 0.95)]}


@pytest.mark.parametrize("rule", hvi.RULES)
def test_report_without_a_rule_fails(tmp_path, rule):
    path = write_report(tmp_path, [name for name in hvi.RULES if name != rule])
    with pytest.raises(hvi.HviError, match=f"no category {rule}"):
        hvi.read_report(path)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text("<report-database><categories>")
    with pytest.raises(hvi.HviError, match="not a report database"):
        hvi.read_report(path)


def test_unparsed_marker_fails(tmp_path):
    path = write_report(tmp_path, hvi.RULES, [item("diff/tap.22", "text: 'something'")])
    with pytest.raises(hvi.HviError, match="not understood"):
        hvi.read_report(path)


def test_unknown_category_fails(tmp_path):
    path = write_report(tmp_path, [*hvi.RULES, "other"], [item("other", "box: (0,0;1,1)")])
    with pytest.raises(hvi.HviError, match="unknown category"):
        hvi.read_report(path)


def test_marker_named_in_mirrored_row():
    placements = [hvi.Placed("uf_tap_1", 0.0, 0.0, 0.96, 4.07, "MX"),
                  hvi.Placed("uf_inv_1", 0.96, 0.0, 2.4, 4.07, "MX")]
    placed, local = hvi.where(placements, (0.48, 4.3475))
    assert placed.name == "uf_tap_1"
    assert local == (0.48, -0.2775)
    placed, local = hvi.where(list(reversed(placements)), (1.2, 2.0))
    assert placed.name == "uf_inv_1"
    assert local == (0.24, 2.07)


def test_rows_without_the_tap_fail(tmp_path):
    with pytest.raises(hvi.HviError, match="no layout for uf_tap_1"):
        hvi.rows({}, "uf_tap_1", tmp_path / "rows.gds")


def test_rows_of_a_cell_without_outline_fail(tmp_path):
    path = write_cell(tmp_path, "uf_tap_1", [(HVI, 0, 0, 0.96, 4.07)])
    with pytest.raises(hvi.HviError, match="0 boundary shapes"):
        hvi.rows({"uf_tap_1": path}, "uf_tap_1", tmp_path / "rows.gds")


# cells as drawn now, in rows between taps and in flipped rows
@pytest.fixture(scope="module")
def arrays(layouts, tmp_path_factory):
    scratch = tmp_path_factory.mktemp("hvi_rows")
    cells = {}
    for name in CELLS:
        cells[name] = scratch / f"{name}.gds"
        write_gds(layouts[name], cells[name])
    out = scratch / "rows.gds"
    placements = hvi.rows(cells, "uf_tap_1", out)
    return out, placements, scratch


@pytest.mark.parametrize("top", ["between_taps", "flipped"])
def test_built_rows(arrays, top):
    out, placements, scratch = arrays
    found = hvi.check(out, top, scratch)
    assert hvi.describe(found, placements[top]) == []


def test_rows_hold_every_cell(arrays):
    _, placements, _ = arrays
    names = [placed.name for placed in placements["between_taps"]]
    assert names[::2] == ["uf_tap_1"] * (len(CELLS))
    assert sorted(names[1::2]) == sorted(name for name in CELLS if name != "uf_tap_1")
    assert {placed.orientation for placed in placements["flipped"]} == {"R0", "MX"}
    assert len(placements["flipped"]) == 3 * (len(CELLS) + 1)
    assert sorted(placed.name for placed in placements["alone"]) == sorted(CELLS)


# each cell with nothing beside it, as at the end of a row
@pytest.fixture(scope="module")
def marked_alone(arrays):
    out, placements, scratch = arrays
    found = hvi.check(out, "alone", scratch)
    for line in hvi.describe(found, placements["alone"]):
        print(line)
    marked = set()
    for points in found.values():
        for point in points:
            placed, _ = hvi.where(placements["alone"], point)
            marked.add(placed.name if placed else f"nothing at {point}")
    return marked


def test_cells_without_diffusion_end_a_row(layouts, marked_alone):
    without = {name for name in CELLS if not layouts[name].on("diff")}
    assert "uf_tap_1" in without and "uf_inv_1" not in without
    assert marked_alone & without == set()


@pytest.mark.xfail(strict=True, reason="listed miss plan:row-ends: a cell with diffusion 0.165 um "
                   "from its side edge keeps 0.165 um of hvi at the end of a row")
def test_every_cell_ends_a_row(marked_alone):
    assert marked_alone == set()


def test_template_encloses_the_tap():
    assert t.P_TAP[1] - t.HVI[0] >= t.HVI_ENCLOSE == t.um(0.18)


# the routed block
def test_routed_block(tmp_path):
    if not BLOCK_GDS.is_file():
        raise BuildError(f"no {BLOCK_GDS}; run make block")
    newest = max(GDS.glob("*.gds"), key=lambda path: path.stat().st_mtime)
    if BLOCK_GDS.stat().st_mtime < newest.stat().st_mtime:
        raise BuildError(f"{BLOCK_GDS} is older than {newest}; run make block")
    found = hvi.check(BLOCK_GDS, "prbs17", tmp_path)
    assert hvi.describe(found) == []
