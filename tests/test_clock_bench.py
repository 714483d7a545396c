# Clock bench against a second simulation and a hand calculation

import re
import shutil
import tempfile
from collections import defaultdict
from pathlib import Path

import pytest

from conftest import built_cell, extracted_netlist, report_figure, signoff_file, signoff_report
from utfold import clock, structures
from utfold.models import include

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "clock" / "bench"
FLOPS = ("uf_tspc_dffr_1", "uf_tspc_sdffr_1")
CORNERS = ("tt", "ss")

# the clock deck's runs in signoff run, and the rows that hold the larger corner
BENCH = Path("spec") / "clock"
ROWS = {"clk_cap_a0": "cap_a0_ff", "clk_cap_a1": "cap_a1_ff",
        "clk_energy_a0": "energy_a0_pj", "clk_energy_a1": "energy_a1_pj"}

# The bench and measure_extracted drive the same edges at different periods, and the
# held data levels differ by 7 to 10% in pin capacitance, so 3% also catches swapped levels.
PIN_TOLERANCE = 0.03
INTERNAL_TOLERANCE = 0.10
FACTOR = 1.5

pytestmark = pytest.mark.after_signoff


def bench_figures():
    """Every 'name = number' line of the clock bench for each flop at each corner, from the
    logs of signoff run, once the bench ran on the extracted flops of the build."""
    figures = {name: {} for name in FLOPS}
    for corner in CORNERS:
        cells = signoff_file(BENCH / corner / "cells.spice")
        text = signoff_file(BENCH / corner / "run.log")
        for name in FLOPS:
            assert extracted_netlist(name).read_text().strip() in cells, \
                f"the clock bench at {corner} did not run on build/extracted/{name}.spice"
            found = dict(re.findall(rf"^{name}_(\w+) = (\S+)$", text, re.M))
            figures[name][corner] = {key: float(value) for key, value in found.items()}
            print(f"bench {name} {corner}: {figures[name][corner]}")
    return figures


def node_capacitance(name, netlist, nodes, run):
    """Capacitance in fF of each node of an extracted cell: its wiring capacitors from the
    netlist, plus the charge that its devices take when the node alone swings to VDD with
    every other terminal at the rail that keeps the device off."""
    extracted = structures.read_extracted(netlist, name)
    wiring = defaultdict(float)
    for _, first, second, value in extracted.capacitors:
        wiring[first] += value * 1e15
        wiring[second] += value * 1e15

    # swing each node on copies of its own devices
    lines = [f"* device capacitance of the nodes of {name}", include("tt"),
             ".temp 25", f"vdd vdd 0 {clock.VDD}"]
    for node in nodes:
        lines.append(f"vs_{node} s_{node} 0 pwl(0 0 1n 0 2n {clock.VDD} 4n {clock.VDD})")
        for device, terminals, model, params in extracted.devices:
            if node not in terminals[:3]:
                continue
            rail = "vdd" if "pfet" in model else "0"
            pins = " ".join(f"s_{node}" if net == node else rail for net in terminals)
            sizes = " ".join(f"{key}={value}" for key, value in params.items())
            lines.append(f"x{node}_{device} {pins} {model} {sizes}")
        assert any(line.startswith(f"x{node}_") for line in lines), f"{netlist}: no device on {node}"
    lines += [".control", "set num_threads=1", "tran 10p 4n"]
    for node in nodes:
        lines += [f"meas tran q_{node} integ i(vs_{node}) from=0.5n to=3.5n",
                  f'echo "utfold {node} charge=$&q_{node}"']
    lines += [".endc", ".end", ""]
    log = clock.run_ngspice("\n".join(lines), run / f"nodes_{name}", "nodes")
    charges = clock.read_results(log, nodes, ["charge"])
    return {node: -charges[node]["charge"] / clock.VDD * 1e15 + wiring[node] for node in nodes}


@pytest.fixture(scope="module")
def flops(request):
    """The flops drawn now, the bench's figures, and their extracted netlists. The run folder is
    removed after the module passes and kept after a failure."""
    report = signoff_report()
    figures = bench_figures()
    RUNS.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix="flops-", dir=RUNS))
    failed = request.session.testsfailed

    found = {}
    for name in FLOPS:
        print(f"building {name}")
        cell, layout = built_cell(name, run)
        found[name] = (cell, layout, figures[name], extracted_netlist(name), run, report)
    yield found
    if request.session.testsfailed == failed:
        shutil.rmtree(run)


@pytest.fixture(params=FLOPS)
def flop(request, flops):
    return flops[request.param]


def test_bench_prints_every_figure(flop):
    cell, _, figures, _, _, _ = flop
    names = ["cap_a0_ff", "cap_a1_ff", "energy_a0_pj", "energy_a1_pj", "energy_a0_internal_pj",
             "energy_a0_pin_pj", "energy_a1_internal_pj", "energy_a1_pin_pj"]
    for corner in ("tt", "ss"):
        assert figures[corner]["clock_state_errors"] == 0
        missing = [name for name in names if name not in figures[corner]]
        assert not missing, f"{cell.name} {corner}: bench printed no {missing}"


def test_report_holds_the_larger_corner(flop):
    cell, _, figures, _, _, report = flop
    for row, key in ROWS.items():
        name = f"spec.{cell.name.removeprefix('uf_')}_{row}"
        values = [figures[corner][key] for corner in CORNERS]
        found = report_figure(report, name)
        print(f"{name}: report {found}, bench {dict(zip(CORNERS, values))}")
        assert found == pytest.approx(max(values), rel=1e-5)


@pytest.mark.parametrize("corner, vdd", [("tt", 3.3), ("ss", 3.0)])
def test_energy_is_internal_plus_pin(flop, corner, vdd):
    name = flop[0].name
    found = flop[2][corner]
    for activity, cap in (("a0", found["cap_a0_ff"]), ("a1", found["cap_a1_ff"])):
        pin = found[f"energy_{activity}_pin_pj"]
        internal = found[f"energy_{activity}_internal_pj"]
        print(f"{name} {corner} {activity}: internal {internal:.4f} pJ, pin {pin:.4f} pJ, C {cap:.3f} fF")
        assert found[f"energy_{activity}_pj"] == pytest.approx(internal + pin, rel=1e-4)
    held = max(("d0", "d1"), key=lambda case: found[f"energy_{case}_internal_pj"])
    assert found["energy_a0_internal_pj"] == found[f"energy_{held}_internal_pj"]
    assert found["energy_a0_pin_pj"] == pytest.approx(found[f"cap_{held}_ff"] * vdd ** 2 / 1000, rel=1e-4)
    assert found["cap_a1_ff"] * vdd ** 2 / 1000 == pytest.approx(found["energy_a1_pin_pj"], rel=1e-4)


def test_pin_against_second_simulation(flop):
    cell, _, figures, netlist, run, _ = flop
    measured = clock.measure_extracted(cell, netlist, run / f"measured_{cell.name}")
    for case, key in (("data0", "cap_d0_ff"), ("data1", "cap_d1_ff")):
        second = measured.pin[case, "rise"]
        bench = figures["tt"][key]
        print(f"{cell.name} clock pin {case}: bench {bench:.3f} fF, measure_extracted {second:.3f} fF")
        assert bench == pytest.approx(second, rel=PIN_TOLERANCE)
    for case, key in (("data0", "energy_d0_internal_pj"), ("toggle", "energy_a1_internal_pj")):
        second = measured.internal[case]
        bench = figures["tt"][key]
        print(f"{cell.name} internal energy {case}: bench {bench:.4f} pJ, measure_extracted {second:.4f} pJ")
        assert bench == pytest.approx(second, rel=INTERNAL_TOLERANCE)


def test_pin_against_estimate(flop):
    cell, layout, figures, _, _, _ = flop
    estimate = clock.ClockModel(cell).pin(clock.view_from_layout(cell, layout)).total
    bench = figures["tt"]["cap_a0_ff"]
    print(f"{cell.name} clock pin: bench {bench:.3f} fF, utfold.clock estimate {estimate:.3f} fF")
    assert bench / FACTOR <= estimate <= bench * FACTOR


# listed in signoff/pending as plan:clock-glitch-weight: the estimate counts the qn race as half a
# rise of a node that now carries four times the capacitance and dips by about 15%
@pytest.mark.xfail(strict=True, reason="listed miss plan:clock-glitch-weight")
def test_energy_against_toggling_nodes(flop):
    cell, _, figures, netlist, run, _ = flop
    rates = {case: clock.toggles(cell, case=case) for case in clock.CASES}
    nodes = sorted({node for found in rates.values() for node in found} | {"CLK"})
    capacitance = node_capacitance(cell.name, netlist, nodes, run)
    print(f"{cell.name} node capacitance (fF): " + ", ".join(f"{node} {value:.3f}" for node, value in capacitance.items()))
    vdd = clock.VDD
    hand = {case: sum(rate * capacitance[node] for node, rate in found.items()) * vdd ** 2 / 1000
            for case, found in rates.items()}
    bench = {"data0": figures["tt"]["energy_d0_internal_pj"], "data1": figures["tt"]["energy_d1_internal_pj"],
             "toggle": figures["tt"]["energy_a1_internal_pj"]}
    for case in clock.CASES:
        print(f"{cell.name} internal energy {case}: bench {bench[case]:.4f} pJ, hand {hand[case]:.4f} pJ")

    # compare the cases in which nodes toggle, and hold the quiet level to a trace
    for case in ("data0", "toggle"):
        assert bench[case] / FACTOR <= hand[case] <= bench[case] * FACTOR, case
    assert hand["data1"] == 0
    assert bench["data1"] < 0.1 * bench["data0"]

    # compare the pin's share with the clock node's own capacitance
    pin = capacitance["CLK"] * vdd ** 2 / 1000
    print(f"{cell.name} clock pin energy: bench {figures['tt']['energy_a0_pin_pj']:.4f} pJ, hand {pin:.4f} pJ")
    assert figures["tt"]["energy_a0_pin_pj"] / FACTOR <= pin <= figures["tt"]["energy_a0_pin_pj"] * FACTOR
