# Device parameters as the kit, Magic and xschem write them

import pytest

from utfold.fold import fold_device
from utfold.netlist import UtfoldError, read_subckt

HEAD = ".subckt cell A Y VGND VNB VPB VPWR\n"
TAIL = ".ends\n"
NFET = "XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5"


def devices(tmp_path, params):
    path = tmp_path / "cell.spice"
    path.write_text(f"{HEAD}{NFET} {params}\n{TAIL}")
    return read_subckt(path, "cell")[1]


def test_plain_and_kit_widths_agree(tmp_path):
    plain = devices(tmp_path, "w=0.42 l=0.5")
    kit = devices(tmp_path, "w=420000u l=500000u")
    assert plain == kit
    assert plain[0].width == 420 and plain[0].length == 500


@pytest.mark.parametrize("text, nm", [
    ("w=420000u", 420), ("w=420n", 420e-9 * 1000), ("w=0.00042k", 420), ("w=4.2e-1", 420),
    ("w=420000000000p", 420), ("W=0.42", 420), ("w=0.42meg", 0.42e6 * 1000),
])
def test_scale_suffixes(tmp_path, text, nm):
    if nm < 1:
        with pytest.raises(UtfoldError, match="not a whole number of nm"):
            devices(tmp_path, f"{text} l=0.5")
    else:
        assert devices(tmp_path, f"{text} l=0.5")[0].width == nm


@pytest.mark.parametrize("params, count, width", [
    ("w=1.5 l=0.5 nf=3", 3, 500),
    ("w=0.75 l=0.5 m=2", 2, 750),
    ("w=0.75 l=0.5 mult=2", 2, 750),
    ("w=1.5 l=0.5 nf=2 mult=2 m=2", 4, 750),
    ("w=0.75 l=0.5 nf=1 mult=1 m=1", 1, 750),
])
def test_fingers_and_copies(tmp_path, params, count, width):
    found = devices(tmp_path, params)
    assert len(found) == count
    assert {device.width for device in found} == {width}
    assert len({device.name for device in found}) == count
    fingers = [finger for device in found for finger in fold_device(device)]
    assert len(fingers) == count


def test_xschem_line_with_expressions(tmp_path):
    params = ("L=0.5 W=0.75 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
              "pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
              "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
    found = devices(tmp_path, params)
    assert [(device.width, device.length) for device in found] == [(750, 500)]


@pytest.mark.parametrize("params, named", [
    ("w=0.42x l=0.5", "0.42x"),
    ("w=0.42mil l=0.5", "0.42mil"),
    ("w=-0.42 l=0.5", "-0.42"),
    ("w=0 l=0.5", "'0'"),
    ("w=0.42 l=0.5 foo=1", "parameter foo"),
    ("w=0.42 l=0.5 nf=1.5", "nf"),
    ("w=0.42 l=0.5 m=0", "m"),
    ("w=0.42 l=0.5 m=2 mult=3", "m=2 and mult=3 disagree"),
    ("w='0.42*2' l=0.5", "w"),
    ("w=1.0 l=0.5 nf=3", "nf"),
    ("w=0.42 l=0.5 ad='0.1", "unbalanced quote"),
    ("l=0.5", "has no w"),
])
def test_bad_parameter_named(tmp_path, params, named):
    with pytest.raises(UtfoldError, match=named.replace("*", r"\*")) as raised:
        devices(tmp_path, params)
    print(raised.value)
