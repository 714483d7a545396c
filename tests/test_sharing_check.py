# Charge-sharing bench against a capacitive divider

import os
import re
from pathlib import Path

import pytest

from conftest import (deck_corner, extracted_flops, printed_figure, report_figure, signoff_file,
                      signoff_report)

KIT = Path("sky130A") / "libs.tech" / "combined"
EPSILON_0 = 8.8541878128e-12

# the sharing deck's run at tt in signoff run, and the row that holds its worst case
BENCH = Path("spec") / "sharing" / "tt"
ROW = "spec.tspc_sdffr_1_sharing"

# the checked figure and its corner
CELL = "uf_tspc_sdffr_1"
CASE = "qn_low_si_toggle_slow"
PROCESS, VDD, TEMP = "tt", 3.3, 25

# nets that move while qn floats low, and the direction of each swing
AGGRESSORS = {"x": 1, "mux_b": 1, "mux": -1}

# bounds on the ratio of bench to hand figure
# They catch a factor of 2 either way and leave room for the offset that the
# falling clock edge puts on qn, which makes the bench read low.
LOW, HIGH = 0.7, 1.3


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    folder = Path(pdk_root) / KIT
    assert folder.is_dir(), f"{folder}: no such folder"
    return folder


def evaluate(text, known):
    return eval(text.strip("{}"), {"__builtins__": {}}, dict(known))


def corner_parameters(process):
    """The .param values that the FET models of one corner read."""
    known = {"corner_factor": 1.0, "MC_PR_SWITCH": 0.0, "MC_MM_SWITCH": 0.0,
             "process_mc_factor": 1.0, "mismatch_factor": 1.0}
    files = [kit_root() / "continuous" / f"parameters_fet_{process}.spice",
             kit_root() / "continuous" / "models_global.spice"]

    # read twice, because models_global uses names that it defines further down
    for path in files + files:
        for line in path.read_text().splitlines():
            match = re.match(r"\s*(?:\.param|\+)\s+(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", line)
            if not match:
                continue
            try:
                known[match.group(1)] = evaluate(match.group(2), known)
            except (NameError, SyntaxError):
                pass
    return known


def model_bin(kind, width, length, known):
    """Capacitance parameters of the nhv_model or phv_model bin that holds the device (um)."""
    prefix = {"nfet": "nhv_model.", "pfet": "phv_model."}[kind]
    names = ("epsrox", "toxe", "dlc", "dwc", "cgdo", "cgso", "cjs", "cjsws", "cjswgs",
             "mjs", "mjsws", "mjswgs", "pbs", "pbsws", "pbswgs", "permod")
    text = (kit_root() / "continuous" / "models_fet.spice").read_text()
    for block in re.split(r"\n(?=\.model )", text):
        header, _, body = block.partition("\n")
        match = re.match(r"\.model (\S+) [np]mos", header)
        if not match or not match.group(1).startswith(prefix):
            continue
        values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body)}

        # nudge the size up, because a bin edge equals the width in floating point
        w, l = width * 1e-6 * (1 + 1e-9), length * 1e-6 * (1 + 1e-9)
        bounds = [evaluate(values[key], known) for key in ("lmin", "lmax", "wmin", "wmax")]
        if bounds[0] <= l < bounds[1] and bounds[2] <= w < bounds[3]:
            return {name: evaluate(values[name], known) for name in names}
    raise AssertionError(f"no {prefix} bin holds {width} x {length} um")


def read_cell(path):
    """Wiring capacitors and devices of one extracted cell."""
    wiring, devices = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("Cw"):
            wiring.append((fields[1], fields[2], float(fields[3])))
        elif fields[0].startswith("X") and "_g5v0d10v5" in line:
            kind = "nfet" if "nfet_g5v0d10v5" in fields[5] else "pfet"
            sizes = {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
            devices.append({"name": fields[0], "kind": kind, "d": fields[1], "g": fields[2],
                            "s": fields[3], "sizes": sizes})
    assert wiring and devices, f"{path}: no wiring or devices read"
    return wiring, devices


def node_capacitance(path, node, level, vdd, known):
    """Each capacitance on a node at one level, by part, and the coupling to each other net."""
    wiring, devices = read_cell(path)
    parts = {}
    coupling = {}

    # add the extracted wiring
    for first, second, value in wiring:
        if node in (first, second):
            other = second if first == node else first
            parts[f"wiring to {other}"] = parts.get(f"wiring to {other}", 0.0) + value
            coupling[other] = coupling.get(other, 0.0) + value

    for device in devices:
        model = model_bin(device["kind"], device["sizes"]["w"], device["sizes"]["l"], known)
        width = device["sizes"]["w"] * 1e-6 - 2 * model["dwc"]
        name = device["name"]

        # add the gate oxide over the channel, L - 2 DLC long as in BSIM4's charge model
        if device["g"] == node:
            length = device["sizes"]["l"] * 1e-6 - 2 * model["dlc"]
            parts[f"{name} gate oxide"] = model["epsrox"] * EPSILON_0 / model["toxe"] * width * length
            for terminal, overlap in ((device["d"], model["cgdo"]), (device["s"], model["cgso"])):
                parts[f"{name} overlap to {terminal}"] = overlap * width
                coupling[terminal] = coupling.get(terminal, 0.0) + overlap * width

        # add each junction on the node and the gate overlap beside it
        # The bench ties the nfet bodies to VGND and the pfet bodies to VPWR, so
        # the reverse bias is the node level or VDD less it. The corner is 5 K
        # from the models' tnom of 30 C, so the junction temperature terms are
        # left out.
        for terminal, area, perimeter, overlap in ((device["d"], "ad", "pd", model["cgdo"]),
                                                   (device["s"], "as", "ps", model["cgso"])):
            if terminal != node:
                continue
            bias = level if device["kind"] == "nfet" else vdd - level
            area = device["sizes"][area] * 1e-12
            perimeter = device["sizes"][perimeter] * 1e-6
            assert model["permod"] == 1, f"{name}: perimeter model {model['permod']}"
            sidewall = max(perimeter - width, 0.0)
            junction = (model["cjs"] * area * (1 + bias / model["pbs"]) ** -model["mjs"]
                        + model["cjsws"] * sidewall * (1 + bias / model["pbsws"]) ** -model["mjsws"]
                        + model["cjswgs"] * width * (1 + bias / model["pbswgs"]) ** -model["mjswgs"])
            parts[f"{name} junction"] = junction
            parts[f"{name} overlap to {device['g']}"] = overlap * width
            coupling[device["g"]] = coupling.get(device["g"], 0.0) + overlap * width

    return parts, coupling


# listed in signoff/pending as plan:sharing-hand-check: with the output inverter four times as
# large, the step is under the offset of the falling clock edge
@pytest.mark.after_signoff
@pytest.mark.xfail(strict=True, reason="listed miss plan:sharing-hand-check")
def test_qn_step_against_divider():
    """qn of uf_tspc_sdffr_1 floating low while SI falls in the low phase, at tt.

    This node is chosen because its move is set by wiring alone. With SE high
    and 1 stored, SI falls in the middle of the low phase, so mux_b rises, mux
    falls and x rises. All three are static outputs while the clock is low, so
    each swings from rail to rail, and each reaches qn only through extracted
    wiring while XN5, XP5 and XP6 are off. The rise of qn is then C1 over the
    whole capacitance on qn, times VDD, with C1 the wiring to x and mux_b less
    the wiring to mux. The other cases also move with a clock edge: at a
    capture of 0, x is kicked up through XP2 and pulled down through XN3's
    channel, y and the qn dip race the clock edge, and qn_down moves under XN5.

    The falling clock edge leaves qn below VGND before SI moves, and the bench
    prints that level for both edge rates. The 1 ns edge is used because it
    leaves the smaller offset. The offset is not part of the divider, so the
    bench reads below the hand figure.
    """
    report = signoff_report()
    folder = extracted_flops()

    # check that the bench ran on the same extracted flop
    cells = signoff_file(BENCH / "cells.spice")
    assert (folder / f"{CELL}.spice").read_text().strip() in cells, \
        f"the sharing bench's cells.spice does not hold build/extracted/{CELL}.spice"

    # read the bench's figure at tt, no larger than the report's worst case
    deck = BENCH / "run.sp"
    assert deck_corner(signoff_file(deck)) == (PROCESS, VDD, TEMP), f"{deck} is not at {PROCESS}"
    log = BENCH / "run.log"
    text = signoff_file(log)
    simulated = printed_figure(text, f"raw__{CELL}__{CASE}__droop_pct__g15", log)
    worst = report_figure(report, ROW)
    print(f"{ROW} in the report: {worst:.2f} %; {CASE} at {PROCESS} in {log}: {simulated:.2f} %")
    assert simulated <= worst, f"{CASE} droops more than the worst case in the report"
    for edge in ("fast", "slow"):
        start = printed_figure(text, f"start_qn_si_toggle_{edge}", log)
        print(f"qn before SI falls, {edge} clock edge: {start * 1000:.0f} mV")

    # add up the capacitance on qn, held near VGND
    known = corner_parameters(PROCESS)
    parts, coupling = node_capacitance(folder / f"{CELL}.spice", "qn", 0.0, VDD, known)
    total = sum(parts.values())
    print(f"capacitance on qn of {CELL} at {PROCESS}")
    for name, value in sorted(parts.items(), key=lambda item: -item[1]):
        print(f"  {name:<28} {value * 1e15:7.3f} fF")

    # weigh the moving nets by the direction of their swing
    # C2 holds every net that stands still, and the total is C1 + C2 plus
    # twice the wiring to mux, which swings against the others.
    for net in AGGRESSORS:
        assert net in coupling, f"no wiring between qn and {net}"
    c1 = sum(sign * coupling[net] for net, sign in AGGRESSORS.items())
    c2 = total - sum(coupling[net] for net in AGGRESSORS)
    predicted = c1 / total * 100
    ratio = simulated / predicted
    terms = ", ".join(f"{net} {sign * coupling[net] * 1e15:+.3f}" for net, sign in AGGRESSORS.items())
    print(f"C1 = {c1 * 1e15:.3f} fF ({terms})")
    print(f"C2 = {c2 * 1e15:.3f} fF, total {total * 1e15:.3f} fF")
    print(f"swing = {VDD} V")
    print(f"predicted = {predicted:.2f} % of VDD ({predicted / 100 * VDD * 1000:.0f} mV)")
    print(f"simulated = {simulated:.2f} % of VDD ({simulated / 100 * VDD * 1000:.0f} mV), ratio {ratio:.3f}")

    assert LOW <= ratio <= HIGH, f"{CASE}: simulated {simulated:.2f} % against {predicted:.2f} % by hand"
