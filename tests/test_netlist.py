# Schematic reader and folding

import pytest

from utfold import template as t
from utfold.fold import fold_device
from utfold.netlist import Device, UtfoldError, read_subckt

NFET = "XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5"


def deck(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_subckt_opened_inside_another_fails(tmp_path):
    path = deck(tmp_path, f".subckt a A Y\n{NFET}\n.subckt b A Y\n{NFET}\n.ends\n")
    with pytest.raises(UtfoldError, match="starts inside a"):
        read_subckt(path, "a")


def test_subckt_defined_twice_fails(tmp_path):
    path = deck(tmp_path, f".subckt a A Y\n{NFET}\n.ends\n.subckt a A Y\n.ends\n")
    with pytest.raises(UtfoldError, match="defined twice"):
        read_subckt(path, "a")


def test_stray_ends_fails(tmp_path):
    with pytest.raises(UtfoldError, match=".ends without"):
        read_subckt(deck(tmp_path, ".ends\n.subckt a A Y\n.ends\n"), "a")


def test_other_subckt_is_skipped(tmp_path):
    path = deck(tmp_path, f".subckt b A Y\n{NFET}\n.ends\n.subckt a A Y\n.ends\n")
    ports, devices = read_subckt(path, "a")
    assert ports == ["A", "Y"] and devices == []


@pytest.mark.parametrize("width, fingers", [(755, 1), (1510, 2), (1515, 3), (840, 2)])
def test_fold_fewest_fingers(width, fingers):
    device = Device("XMN", "Y", "A", "VGND", "VNB", t.NFET, width, 500)
    result = fold_device(device)
    assert len(result) == fingers
    assert all(t.MIN_FINGER <= finger.width <= t.MAX_FINGER[t.NFET] for finger in result)


def test_fold_gap_fails():
    # too wide for one N finger and too narrow for two
    device = Device("XMN", "Y", "A", "VGND", "VNB", t.NFET, 800, 500)
    with pytest.raises(UtfoldError, match="can't fold into fingers of 0.42 to 0.755 um"):
        fold_device(device)


@pytest.mark.parametrize("sites", ["", "sites = 0\n", "sites = 1.5\n"])
def test_fill_without_whole_sites_fails(tmp_path, sites):
    from utfold.netlist import read_cell
    (tmp_path / "library.toml").write_text(f'[cell.fill]\nkind = "fill"\n{sites}')
    (tmp_path / "fill.spice").write_text(".subckt fill VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(UtfoldError, match="whole number of sites"):
        read_cell("fill", tmp_path)


INVERTER = (".subckt cell A VGND VNB VPB VPWR Y\n"
            "XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5\n"
            "XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5\n.ends\n")


@pytest.mark.parametrize("entry, message", [
    ('pins = { A = "clock", Y = "clock" }', "more than one clock pin"),
    ('pins = { A = "input", Y = "output" }\ndynamic = ["Z"]', "dynamic node Z"),
])
def test_library_entry_refused(tmp_path, entry, message):
    from utfold.netlist import read_cell
    (tmp_path / "library.toml").write_text(f"[cell.cell]\n{entry}\n")
    (tmp_path / "cell.spice").write_text(INVERTER)
    with pytest.raises(UtfoldError, match=message):
        read_cell("cell", tmp_path)


def test_clock_and_dynamic_read(tmp_path):
    from utfold.netlist import read_cell
    (tmp_path / "library.toml").write_text(
        '[cell.cell]\npins = { A = "clock", Y = "output" }\ndynamic = ["Y"]\n')
    (tmp_path / "cell.spice").write_text(INVERTER)
    cell = read_cell("cell", tmp_path)
    assert cell.clock == "A" and cell.dynamic == ("Y",)
