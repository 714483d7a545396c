# Reading the build and the signoff report

import json
import os

import pytest

from conftest import (BuildError, build_time, built_file, deck_corner, extracted_netlist, matching_gds,
                      printed_figure, report_figure, signoff_file, signoff_report)
from utfold.build import build
from utfold.emit import write_gds

STAMP = 1_700_000_000
REPORT = {"verdict": "PARTIAL", "figures": {"spec.tspc_dffr_1_hold_time_leaky": 11.7855},
          "checks": {"spec": {"status": "open", "items": []}}}


def stamp(path, offset=0):
    os.utime(path, (STAMP + offset, STAMP + offset))


@pytest.fixture
def build_dir(tmp_path):
    """A build with one GDS and its netlist, both at STAMP."""
    (tmp_path / "gds").mkdir()
    (tmp_path / "extracted").mkdir()
    gds = tmp_path / "gds" / "uf_inv_1.gds"
    netlist = tmp_path / "extracted" / "uf_inv_1.spice"
    gds.write_bytes(b"gds")
    netlist.write_text(".subckt uf_inv_1 A Y\n.ends\n")
    stamp(gds)
    stamp(netlist)
    return tmp_path


def write_report(folder, text, offset=1):
    (folder / "signoff").mkdir(exist_ok=True)
    path = folder / "signoff" / "report.json"
    path.write_text(text)
    stamp(path, offset)
    return path


def read(folder):
    return signoff_report(folder / "signoff", folder / "extracted", folder / "gds")


# extracted netlists

@pytest.mark.parametrize("offset, passes", [(0, True), (1, True), (-1, False)])
def test_netlist_older_than_gds_fails(build_dir, offset, passes):
    stamp(build_dir / "extracted" / "uf_inv_1.spice", offset)
    if passes:
        assert extracted_netlist("uf_inv_1", build_dir / "extracted", build_dir / "gds").is_file()
    else:
        with pytest.raises(BuildError, match="older than .*make extract"):
            extracted_netlist("uf_inv_1", build_dir / "extracted", build_dir / "gds")


@pytest.mark.parametrize("missing", ["extracted/uf_inv_1.spice", "gds/uf_inv_1.gds"])
def test_missing_netlist_or_gds_fails(build_dir, missing):
    (build_dir / missing).unlink()
    with pytest.raises(BuildError, match="no .*uf_inv_1.*make extract"):
        extracted_netlist("uf_inv_1", build_dir / "extracted", build_dir / "gds")


@pytest.mark.parametrize("source", ["uf_inv_1.spice", "library.toml"])
@pytest.mark.parametrize("offset, passes", [(0, True), (1, True), (-1, False)])
def test_view_older_than_its_source_fails(tmp_path, source, offset, passes):
    (tmp_path / "cells").mkdir()
    (tmp_path / "build" / "cdl").mkdir(parents=True)
    for name in ("uf_inv_1.spice", "library.toml"):
        (tmp_path / "cells" / name).write_text("*\n")
        stamp(tmp_path / "cells" / name, -10)
    stamp(tmp_path / "cells" / source)
    view = tmp_path / "build" / "cdl" / "uf_inv_1.cdl"
    view.write_text("*\n")
    stamp(view, offset)
    if passes:
        assert built_file("cdl", "uf_inv_1", "cdl", tmp_path / "build", tmp_path / "cells") == view
    else:
        with pytest.raises(BuildError, match=f"older than .*{source}; run make cells"):
            built_file("cdl", "uf_inv_1", "cdl", tmp_path / "build", tmp_path / "cells")


def test_missing_view_fails(tmp_path):
    with pytest.raises(BuildError, match="no .*uf_inv_1.cdl; run make cells"):
        built_file("cdl", "uf_inv_1", "cdl", tmp_path / "build", tmp_path / "cells")


def test_drawn_layout_against_build_gds(tmp_path):
    _, fill_1 = build("uf_fill_1")
    _, fill_2 = build("uf_fill_2")
    write_gds(fill_1, tmp_path / "gds" / "uf_fill_1.gds")
    matching_gds("uf_fill_1", fill_1, tmp_path / "drawn", tmp_path / "gds")
    with pytest.raises(BuildError, match="differs from what utfold draws now"):
        matching_gds("uf_fill_1", fill_2, tmp_path / "drawn", tmp_path / "gds")
    with pytest.raises(BuildError, match="no .*uf_fill_2.gds"):
        matching_gds("uf_fill_2", fill_2, tmp_path / "drawn", tmp_path / "gds")


# report.json

def test_report_reads(build_dir):
    write_report(build_dir, json.dumps(REPORT))
    report = read(build_dir)
    assert report["verdict"] == "PARTIAL"
    assert report_figure(report, "spec.tspc_dffr_1_hold_time_leaky") == 11.7855


def test_missing_report_fails(build_dir):
    with pytest.raises(BuildError, match="no .*report.json; run make signoff"):
        read(build_dir)


@pytest.mark.parametrize("offset, passes", [(0, True), (1, True), (-1, False)])
def test_report_older_than_build_fails(build_dir, offset, passes):
    write_report(build_dir, json.dumps(REPORT), offset)
    if passes:
        read(build_dir)
    else:
        with pytest.raises(BuildError, match="older than .*make signoff"):
            read(build_dir)


@pytest.mark.parametrize("newer", ["gds/uf_inv_1.gds", "extracted/uf_inv_1.spice"])
def test_newest_build_file_sets_the_age(build_dir, newer):
    stamp(build_dir / newer, 10)
    assert build_time(build_dir / "extracted", build_dir / "gds") == (build_dir / newer, STAMP + 10)
    write_report(build_dir, json.dumps(REPORT), 9)
    with pytest.raises(BuildError, match=f"older than {build_dir / newer}"):
        read(build_dir)


def test_empty_build_fails(tmp_path):
    write_report(tmp_path, json.dumps(REPORT))
    with pytest.raises(BuildError, match="no GDS"):
        read(tmp_path)


@pytest.mark.parametrize("text, message", [
    ('{"figures": {"spec.a": 1.0', "can't be read"),
    ("", "can't be read"),
    ("[1, 2]", "holds no figures"),
    ('{"verdict": "PARTIAL"}', "holds no figures"),
    ('{"figures": [1.0]}', "holds no figures"),
])
def test_garbled_report_fails(build_dir, text, message):
    write_report(build_dir, text)
    with pytest.raises(BuildError, match=message):
        read(build_dir)


def test_report_of_bad_bytes_fails(build_dir):
    path = write_report(build_dir, "")
    path.write_bytes(b"\xff\xfe{")
    stamp(path, 1)
    with pytest.raises(BuildError, match="can't be read"):
        read(build_dir)


def test_missing_figure_fails():
    with pytest.raises(BuildError, match="no figure spec.tspc_sdffr_1_sharing"):
        report_figure(REPORT, "spec.tspc_sdffr_1_sharing")


@pytest.mark.parametrize("value", [None, "11.8", True, float("nan"), float("inf"), [11.8]])
def test_figure_that_is_no_number_fails(value):
    with pytest.raises(BuildError, match="not a number"):
        report_figure({"figures": {"spec.row": value}}, "spec.row")


# files that signoff run kept

def test_kept_file_reads_once_the_report_is_fresh(build_dir):
    write_report(build_dir, json.dumps(REPORT))
    (build_dir / "signoff" / "spec").mkdir()
    (build_dir / "signoff" / "spec" / "run.log").write_text("x = 1\n")
    text = signoff_file("spec/run.log", build_dir / "signoff", build_dir / "extracted", build_dir / "gds")
    assert text == "x = 1\n"
    with pytest.raises(BuildError, match="no .*spec/other.log; run make signoff"):
        signoff_file("spec/other.log", build_dir / "signoff", build_dir / "extracted", build_dir / "gds")


def test_kept_file_of_a_stale_report_fails(build_dir):
    write_report(build_dir, json.dumps(REPORT), -1)
    (build_dir / "signoff" / "run.log").write_text("x = 1\n")
    with pytest.raises(BuildError, match="older than"):
        signoff_file("run.log", build_dir / "signoff", build_dir / "extracted", build_dir / "gds")


# lines that a deck printed

@pytest.mark.parametrize("line", ["raw__a__b__hold_us__g15 = 18.4908", "raw__a__b__hold_us__g15=  18.4908 "])
def test_printed_figure_reads(line):
    text = f"raw__a__b__hold_us__g14 = 1\n{line}\n"
    assert printed_figure(text, "raw__a__b__hold_us__g15", "run.log") == 18.4908


@pytest.mark.parametrize("text, message", [
    ("raw__a__b__hold_us__g14 = 1\n", "no line raw__a__b__hold_us__g15"),
    ("raw__a__b__hold_us__g15x = 1\n", "no line raw__a__b__hold_us__g15"),
    ("raw__a__b__hold_us__g15 = nope\n", "not a number"),
    ("raw__a__b__hold_us__g15 = nan\n", "is nan"),
])
def test_printed_figure_missing_or_garbled_fails(text, message):
    with pytest.raises(BuildError, match=message):
        printed_figure(text, "raw__a__b__hold_us__g15", "run.log")


@pytest.mark.parametrize("header, corner", [
    ('.include "/x/build/models/g5v0d10v5_sf.spice"\n.temp 100\n.param vdd=3.6\n', ("sf", 3.6, 100.0)),
    (".lib /kit/sky130.lib.spice fs\n.temp 100\n.param vdd=3.6\n", ("fs", 3.6, 100.0)),
    (".include /kit/continuous/parameters_fet_ss.spice\n.temp 100\n.param vdd=3\n", ("ss", 3.0, 100.0)),
    ('.include "/x/build/models/g5v0d10v5_tt.spice"\n.temp 25\n.param vdd=3.3\n', ("tt", 3.3, 25.0)),
])
def test_deck_corner_reads(header, corner):
    assert deck_corner(f"Title\n{header}.include cells.spice\n") == corner


@pytest.mark.parametrize("header", [
    ".temp 100\n.param vdd=3.6\n",
    '.include "/x/build/models/g5v0d10v5_sf.spice"\n.param vdd=3.6\n',
    '.include "/x/build/models/g5v0d10v5_sf.spice"\n.temp 100\n',
])
def test_deck_without_corner_fails(header):
    with pytest.raises(BuildError, match="no models, supply or temperature"):
        deck_corner(f"Title\n{header}")
