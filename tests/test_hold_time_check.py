# Stopped-clock hold time against a hand calculation

import os
import re
from pathlib import Path

import pytest

from conftest import (deck_corner, extracted_flops, printed_figure, report_figure, signoff_file,
                      signoff_report)
from utfold.margins import compose_deck, corner_header, run_deck
from utfold.structures import read_extracted

ROOT = Path(__file__).resolve().parents[1]
LONE_NFET = ROOT / "tests" / "cases" / "margins" / "lone_nfet.sp"
RUNS = ROOT / "build" / "hold_time_check"
KIT = "sky130A/libs.tech/combined/continuous"
CELL = "uf_tspc_dffr_1"
CASE = "clk_low_d0_held"
WINDOW_US = 1000
EPSILON_0 = 8.8542e-12

# the leaky command's run of the leakage deck at sf, and the row that holds the worse corner
LEAKY = Path("spec") / "leaky" / "tt"
BENCH_LOG = LEAKY / "sf" / "leakage" / "run.log"
ROW = "spec.tspc_dffr_1_hold_time_leaky"

# At sf, qn's pull-down leaks over 1000 times more than its pull-ups (1067 pA
# against 0.89 pA in the leakage bench at 3.6 V, 100 C).
CORNER, VDD, TEMP = "sf", 3.6, 100

# The simulated time is expected about a third over the hand figure, because
# XN5's off current falls with its drain voltage (1.07 nA at 3.6 V and 0.57 nA
# at 1.8 V for a lone device at sf). The lower bound is 0.8 rather than 0.6,
# so that a bench that reports half the time still fails.
RATIO = (0.8, 1.6)

INVERTER = """Switching threshold of the output inverter
* An ideal source drives qn, so Q follows XP7 and XN7 alone.
Vpwr vpwr 0 {vdd}
Vqn xcell.qn 0 0
Xcell 0 0 vpwr 0 0 vpwr vpwr q uf_tspc_dffr_1
.dc vqn 0 {vdd} 1m
.control
set num_threads=1
option gmin=1e-15
run
meas dc threshold when v(q)=v(xcell.qn)
.endc
.end
"""


def run(name, deck, netlist):
    """Run one deck at the corner in its own folder; the log's text."""
    text = compose_deck(deck, corner_header(CORNER, VDD, TEMP), netlist)
    log = run_deck(text, RUNS / name)
    print(f"ran {name} at {CORNER}, {VDD} V, {TEMP} C: {log}")
    return log.read_text()


def figure(pattern, text, what):
    found = re.search(pattern, text, re.M)
    assert found, f"no {what} in the log"
    return float(found.group(1))


def kit_file(name):
    path = Path(os.environ["PDK_ROOT"]) / KIT / name
    assert path.is_file(), f"no model file {path}"
    return path.read_text()


def kit_expressions():
    """The corner's fet parameters and the kit's global functions, as written."""
    expressions = {"corner_factor": "1"}
    for name in (f"parameters_fet_{CORNER}.spice", "models_global.spice"):
        found = re.findall(r"^(?:\.param|\+)\s+(\w+)\s*=\s*(\{[^}]*\}|[-+.\dEe]+)", kit_file(name), re.M)
        expressions.update((key, value.strip("{}")) for key, value in found)
    return expressions


def evaluate(text, expressions):
    """Value of one parameter expression of the kit, whose names are resolved first."""
    names = {name: evaluate(expressions[name], expressions)
             for name in set(re.findall(r"[A-Za-z_]\w*", text)) if name in expressions}
    return float(eval(text.strip("{}"), {"__builtins__": {}}, names))


def model_card(device, width, length):
    """Parameters of the kit's bin of one device at W and L in um, as written."""
    text = kit_file("models_fet.spice")
    subckt = re.search(rf"^\.subckt\s+{device}\s.*?^M{device}(?:\s+\S+){{4}}\s+(\w+)", text, re.M | re.S)
    assert subckt, f"no subcircuit {device} in models_fet.spice"
    for block in re.finditer(rf"^\.model\s+{subckt.group(1)}\.\d+\s+\w+\n((?:[+*].*\n)+)", text, re.M):
        lines = "".join(line for line in block.group(1).splitlines(True) if line.startswith("+"))
        card = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", lines))
        if (float(card["lmin"]) <= length * 1.000001e-6 < float(card["lmax"])
                and float(card["wmin"]) <= width * 1.000001e-6 < float(card["wmax"])):
            return card
    raise AssertionError(f"no bin of {device} for W = {width} um, L = {length} um")


def gate_capacitance(device, params):
    """Oxide capacitance in F of one gate, from W, L and the kit's toxe and epsrox."""
    width, length = float(params["w"]), float(params["l"])
    card = model_card(device, width, length)
    return float(card["epsrox"]) * EPSILON_0 / float(card["toxe"]) * width * length * 1e-12


def junction_capacitance(device, params, side, expressions):
    """Zero-bias junction capacitance in F of one drain or source at the corner's
    temperature: cjs per area, cjsws per perimeter away from the gate and cjswgs
    along the gate edge, each scaled by tcj, tcjsw or tcjswg from tnom."""
    width, length = float(params["w"]), float(params["l"])
    card = model_card(device, width, length)

    # check that pd and ps include the gate edge and that cj varies linearly with temperature
    assert card["permod"] == "1" and card["tempmod"] == "0", f"{device}: permod or tempmod has changed"

    def value(key):
        return evaluate(card[key], expressions)

    heat = TEMP - value("tnom")
    area = float(params[f"a{side}"]) * 1e-12
    perimeter = float(params[f"p{side}"]) * 1e-6
    gate_edge = width * 1e-6
    return (value("cjs") * (1 + value("tcj") * heat) * area
            + value("cjsws") * (1 + value("tcjsw") * heat) * (perimeter - gate_edge)
            + value("cjswgs") * (1 + value("tcjswg") * heat) * gate_edge)


def kind(model):
    return "pfet" if "pfet" in model else "nfet"


def qn_capacitance(netlist):
    """Wiring capacitance in F on qn of the extracted cell, and the gate and
    junction capacitance of each device on qn, by a label naming the device."""
    cell = read_extracted(netlist, CELL)
    wiring = sum(value for _, first, second, value in cell.capacitors if "qn" in (first, second))

    # gate oxide of the output inverter
    gates = {}
    for name, (drain, gate, source, _), model, params in cell.devices:
        if gate == "qn":
            assert "Q" in (drain, source), f"{name} has its gate on qn but does not drive Q"
            gates[f"{name} ({kind(model)}, gate qn)"] = gate_capacitance(model, params)
    kinds = sorted({label.split("(")[1].split(",")[0] for label in gates})
    assert kinds == ["nfet", "pfet"], f"qn drives the gates of {', '.join(kinds) or 'nothing'}, " \
        f"not the output inverter's nfet and pfet fingers"

    # drain and source junctions on qn
    expressions = kit_expressions()
    junctions = {}
    for name, (drain, gate, source, _), model, params in cell.devices:
        for node, side in ((drain, "d"), (source, "s")):
            if node == "qn":
                label = f"{name} ({kind(model)}, gate {gate})"
                junctions[label] = junction_capacitance(model, params, side, expressions)
    assert junctions, "no drain or source on qn"
    return wiring, gates, junctions


@pytest.mark.after_signoff
def test_qn_hold_time_against_hand_calculation():
    report = signoff_report()
    folder = extracted_flops()
    RUNS.mkdir(parents=True, exist_ok=True)
    netlist = RUNS / "flops.spice"
    netlist.write_text("".join((folder / f"{name}.spice").read_text()
                               for name in ("uf_tspc_dffr_1", "uf_tspc_sdffr_1")))

    # check that the leaky command ran on the same extracted flop
    cells = signoff_file(LEAKY / "cells.spice")
    assert (folder / f"{CELL}.spice").read_text().strip() in cells, \
        f"the leaky command's cells.spice does not hold build/extracted/{CELL}.spice"

    # off current of the lone device
    off_pa = figure(r"^nfet_off_pa = (\S+)$", run("lone_nfet", LONE_NFET, netlist), "off current")
    print(f"lone 0.42/0.5 um nfet_g5v0d10v5 off current: {off_pa:.2f} pA")

    # switching threshold of the output inverter
    inverter = RUNS / "output_inverter.sp"
    inverter.write_text(INVERTER)
    threshold = figure(r"^threshold\s+=\s+(\S+)", run("output_inverter", inverter, netlist), "threshold")
    print(f"output inverter switching threshold: {threshold:.3f} V")

    # capacitance on qn
    wiring, gates, junctions = qn_capacitance(folder / f"{CELL}.spice")
    total = wiring + sum(gates.values()) + sum(junctions.values())
    print(f"qn wiring: {wiring * 1e15:.3f} fF")
    for name, value in {**gates, **junctions}.items():
        part = "gate oxide" if name in gates else "junction"
        print(f"qn {part} of {name}: {value * 1e15:.3f} fF")
    print(f"qn total: {total * 1e15:.3f} fF")

    # bench figure of the case at sf, no shorter than the report's worst case
    deck = signoff_file(BENCH_LOG.with_name("run.sp"))
    assert deck_corner(deck) == (CORNER, VDD, TEMP), f"{BENCH_LOG.with_name('run.sp')} is not at {CORNER}"
    simulated_us = printed_figure(signoff_file(BENCH_LOG), f"raw__{CELL}__{CASE}__hold_us__g15", BENCH_LOG)
    worst_us = report_figure(report, ROW)
    print(f"{ROW} in the report: {worst_us:.2f} us; {CASE} at {CORNER} in {BENCH_LOG}: {simulated_us:.2f} us")
    assert simulated_us >= worst_us, f"{CASE} at {CORNER} is shorter than the worst case in the report"

    # hand figure against the bench
    predicted_us = total * (VDD - threshold) / (off_pa * 1e-12) * 1e6
    print(f"hand hold time: {total * 1e15:.3f} fF * {VDD - threshold:.3f} V / {off_pa:.2f} pA = "
          f"{predicted_us:.2f} us")
    ratio = simulated_us / predicted_us
    print(f"bench hold time of {CELL} {CASE}: {simulated_us:.2f} us, ratio {ratio:.3f}")
    assert simulated_us < WINDOW_US, f"Q held for the whole {WINDOW_US} us window, so the time is only a bound"
    assert RATIO[0] <= ratio <= RATIO[1], (
        f"bench {simulated_us:.2f} us against hand {predicted_us:.2f} us, ratio {ratio:.3f} "
        f"outside {RATIO[0]} to {RATIO[1]}")
