# Margin benches of the TSPC cells

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .models import ModelError, include


class MarginError(Exception):
    pass


def corner_header(process, vdd, temp):
    """Thick-oxide models, temperature and supply of one corner."""
    try:
        models = include(process)
    except ModelError as error:
        raise MarginError(str(error)) from None
    return f"{models}\n.temp {temp}\n.param vdd={vdd}\n"


def compose_deck(deck, header, netlist):
    """The bench's title line, then the corner's header and the cells, then the rest of the bench."""
    deck = Path(deck)
    if not deck.is_file():
        raise MarginError(f"{deck}: no such bench")
    if not Path(netlist).is_file():
        raise MarginError(f"{netlist}: no such netlist")
    title, _, body = deck.read_text().partition("\n")
    return f"{title}\n{header}.include {Path(netlist).resolve()}\n{body}"


def run_deck(text, folder):
    """Run one deck with ngspice in its own folder; the log is folder/run.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    log = folder / "run.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MarginError(f"{log}: ngspice exited with {result.returncode}")
    return log


# reading the raw lines of a bench

WORST = {"fmin_khz": max, "droop_pct": max, "leak_pa": max, "hold_us": min}
QUANTITIES = {
    "hold": ("fmin_khz",),
    "sharing": ("droop_pct",),
    "leakage": ("leak_pa", "hold_us"),
}
GMIN_TAGS = ("g15", "g14")
GMIN_SHIFT_PCT = 10.0
NAME = re.compile(r"[a-z0-9]+(_[a-z0-9]+)*")


def read_raw(path, cells, quantities, lost=None):
    """Raw results of one run: {(cell, quantity): {case: {tag: value}}}, complete or an error.

    With lost, a dict, a cell that loses its data at the highest frequency is entered there with
    the message instead of failing the run, and the lines of a cell already there are skipped.
    Neither needs to be complete.
    """
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no ngspice output")
    found = {}
    failed = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if re.match(r"error\b", text, re.I):
            raise MarginError(f"{path}:{number}: ngspice reports '{text}'")
        if not text.startswith("raw__"):
            continue
        name, equals, value_text = text.partition("=")
        parts = name.strip().split("__")
        if not equals or len(parts) != 5 or not all(NAME.fullmatch(part) for part in parts[1:]):
            raise MarginError(f"{path}:{number}: can't read '{text}'")
        _, cell, case, quantity, tag = parts
        if cell not in cells:
            raise MarginError(f"{path}:{number}: {cell} is not a cell of this bench")
        if lost is not None and cell in lost:
            continue
        if tag not in GMIN_TAGS:
            raise MarginError(f"{path}:{number}: {tag} is not a gmin tag")
        try:
            value = float(value_text)
        except ValueError:
            raise MarginError(f"{path}:{number}: {name.strip()} is '{value_text.strip()}', not a number") from None
        if not math.isfinite(value):
            raise MarginError(f"{path}:{number}: {name.strip()} is {value_text.strip()}")

        # a search that failed at its highest frequency has no figure
        if quantity == "top_failed":
            message = f"{cell} loses its data at the highest frequency tried ({tag})"
            if lost is None:
                failed.append(message)
            else:
                lost[cell] = message
            continue
        if quantity not in quantities:
            raise MarginError(f"{path}:{number}: {quantity} is not a quantity of this bench")
        # a droop may be a hair below zero when the node moves towards its rail
        if (value <= 0 and quantity in ("fmin_khz", "hold_us")) or (value < 0 and quantity == "leak_pa"):
            raise MarginError(f"{path}:{number}: {name.strip()} is {value}, out of range")
        slot = found.setdefault((cell, quantity), {}).setdefault(case, {})
        if tag in slot:
            raise MarginError(f"{path}:{number}: {name.strip()} appears twice")
        slot[tag] = value
    if failed:
        raise MarginError(f"{path}: " + "; ".join(failed))

    # every cell needs every quantity, and every case both gmins
    for key in [key for key in found if lost and key[0] in lost]:
        del found[key]
    for cell in cells:
        if lost and cell in lost:
            continue
        for quantity in quantities:
            cases = found.get((cell, quantity))
            if not cases:
                raise MarginError(f"{path}: no {quantity} for {cell}")
            for case, tags in cases.items():
                for tag in GMIN_TAGS:
                    if tag not in tags:
                        raise MarginError(f"{path}: {cell} {case} {quantity} has no {tag} result")
    return found


def worst_case(cases, quantity, tag):
    """The case that sets a figure, and its value, at one gmin."""
    pick = WORST[quantity]
    value = pick(values[tag] for values in cases.values())
    case = next(name for name, values in sorted(cases.items()) if values[tag] == value)
    return case, value


def gmin_shift_pct(low_gmin, high_gmin):
    """How far a figure moves between gmin 1e-15 and 1e-14, in percent of the 1e-15 figure."""
    if low_gmin == high_gmin:
        return 0.0
    if low_gmin == 0:
        return math.inf
    return abs(high_gmin - low_gmin) / abs(low_gmin) * 100


def figures(raw):
    """{(cell, quantity): (value, case, shift)} from the raw results of one run."""
    result = {}
    for (cell, quantity), cases in raw.items():
        case, value = worst_case(cases, quantity, "g15")
        _, other = worst_case(cases, quantity, "g14")
        result[(cell, quantity)] = (value, case, gmin_shift_pct(value, other))
    return result


def print_figure(name, value, shift, origin, out):
    """Print a figure's gmin shift, and the figure itself if the shift is within the limit."""
    print(f"{name}_gmin_shift_pct = {shift:.6g}", file=out)
    if shift > GMIN_SHIFT_PCT:
        print(f"margins: {name} moves {shift:.3g}% between gmin 1e-15 and 1e-14, "
              f"past {GMIN_SHIFT_PCT:g}%, so it is not reported", file=out)
        return False
    print(f"margins: {name} is set by {origin}", file=out)
    print(f"{name} = {value:.6g}", file=out)
    return True


def report(results, out=None):
    """Print each figure whose gmin shift is within the limit, and every shift; False if one is past it."""
    out = out or sys.stdout
    sound = True
    for (cell, quantity), (value, case, shift) in sorted(results.items()):
        sound &= print_figure(f"{cell}_{quantity}", value, shift, f"case {case}", out)
    return sound


# the leaky corners

CELLS = ("uf_tspc_dffr_1", "uf_tspc_sdffr_1")
BENCHES = {"hold": "benches/hold.sp", "sharing": "benches/sharing.sp", "leakage": "benches/leakage.sp"}
LEAKY_CORNERS = (("sf", 3.6, 100), ("fs", 3.6, 100))


def worse_corner(per_corner):
    """{(cell, quantity): (value, corner, shift)} the worse of the corners, each figure judged alone.

    per_corner is {corner: {(cell, quantity): (value, case, shift)}}. A figure whose shift is past
    the limit at any corner is kept with an infinite shift, so that it is never reported.
    """
    keys = None
    for corner, results in per_corner.items():
        if keys is None:
            keys = set(results)
        elif set(results) != keys:
            raise MarginError(f"{corner} has other figures than the first corner")
    combined = {}
    for key in sorted(keys or ()):
        quantity = key[1]
        pick = WORST[quantity]
        value = pick(results[key][0] for results in per_corner.values())
        corner = next(name for name in sorted(per_corner) if per_corner[name][key][0] == value)
        shift = max(results[key][2] for results in per_corner.values())
        combined[key] = (value, corner, shift)
    return combined


def run_leaky(netlist, folder, cells=CELLS, benches=BENCHES, corners=LEAKY_CORNERS, workers=None):
    """Run every margin bench at every leaky corner; {corner: {(cell, quantity): figure}}."""
    from concurrent.futures import ThreadPoolExecutor

    folder = Path(folder)
    jobs = []
    for process, vdd, temp in corners:
        header = corner_header(process, vdd, temp)
        for bench, deck in benches.items():
            text = compose_deck(deck, header, netlist)
            jobs.append((process, bench, text, folder / process / bench))
    workers = workers or min(len(jobs), os.cpu_count() or 1)
    print(f"margins: {len(jobs)} runs on {workers} workers", flush=True)

    def run(job):
        process, bench, text, where = job
        log = run_deck(text, where)
        print(f"margins: {process} {bench} done", flush=True)
        return process, bench, log

    per_corner = {process: {} for process, _, _ in corners}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for process, bench, log in pool.map(run, jobs):
            raw = read_raw(log, cells, QUANTITIES[bench])
            per_corner[process].update(figures(raw))
    return per_corner


def report_leaky(per_corner, out=None):
    """Print each corner's figures and the worse corner's; False if a shift is past the limit."""
    out = out or sys.stdout
    sound = True
    for corner, results in sorted(per_corner.items()):
        for (cell, quantity), (value, case, shift) in sorted(results.items()):
            sound &= print_figure(f"{cell}_{quantity}_{corner}", value, shift, f"case {case}", out)
    for (cell, quantity), (value, corner, shift) in sorted(worse_corner(per_corner).items()):
        sound &= print_figure(f"{cell}_{quantity}", value, shift, corner, out)
    return sound


# the largest clock slew

SLEW_CORNERS = (("tt", 3.3, 25), ("ss", 3.0, 100), ("sf", 3.6, 100), ("fs", 3.6, 100))
SLEW_BENCHES = {"sharing": "benches/sharing.sp", "hold": "benches/hold.sp"}
SLEW_ROWS = {"droop_pct": ("sharing", "sharing"), "fmin_khz": ("hold", "fmin")}
SLEW_LIMITS = "signoff/utfold.limits.toml"
SLEW_RANGE_NS = (0.25, 4.0)
SLEW_STEP_NS = 0.05
SLEW_TRIALS = 12
SLEW_WORKERS = 4
RAMP_SHARE = 0.6
EDGE_PARAMETERS = {"uf_tspc_dffr_1": "clk_edge_a", "uf_tspc_sdffr_1": "clk_edge_b"}
STORED = re.compile(r"(\w+)_stored_level_errors\s*=(.*)")


def slew_rows(path, cells):
    """{(cell, quantity): max} from the locked rows NAME_sharing and NAME_fmin of each cell."""
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such limits file")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path}: {error}") from None
    by_name = {row.get("name"): row for row in rows if isinstance(row, dict)}
    limits = {}
    for cell in cells:
        for quantity, (bench, suffix) in SLEW_ROWS.items():
            name = f"{cell.removeprefix('uf_')}_{suffix}"
            figure = f"{bench}.{cell}_{quantity}"
            row = by_name.get(name)
            if row is None:
                raise MarginError(f"{path}: no row {name}")
            if row.get("figure") != figure:
                raise MarginError(f"{path}: row {name} reads {row.get('figure')}, not {figure}")
            value = row.get("max")
            if "min" in row or isinstance(value, bool) or not isinstance(value, (int, float)):
                raise MarginError(f"{path}: row {name} has no plain max")
            limits[(cell, quantity)] = float(value)
    return limits


def with_clock_edges(text, edges, deck):
    """The deck with the one line of each parameter set to its edge: {parameter: seconds}."""
    for parameter, edge in edges.items():
        line = re.compile(rf"^\.param\s+{re.escape(parameter)}\s*=.*$", re.M | re.I)
        found = line.findall(text)
        if len(found) != 1:
            raise MarginError(f"{deck}: {len(found)} lines set {parameter}, not one")
        text = line.sub(f".param {parameter}={edge:.10g}", text)
    return text


def stored_errors(path, cells):
    """{cell: wrong stored levels} summed over both gmin passes of the sharing bench."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no ngspice output")
    counts = {cell: [] for cell in cells}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = STORED.fullmatch(line.strip())
        if not match:
            continue
        cell, text = match.group(1), match.group(2).strip()
        if cell not in counts:
            raise MarginError(f"{path}:{number}: {cell} is not a cell of this bench")
        try:
            count = float(text)
        except ValueError:
            raise MarginError(f"{path}:{number}: stored level errors of {cell} are '{text}'") from None
        if not (count >= 0 and count == int(count)):
            raise MarginError(f"{path}:{number}: stored level errors of {cell} are {text}, not a count")
        counts[cell].append(int(count))
    for cell, found in counts.items():
        if len(found) != len(GMIN_TAGS):
            raise MarginError(f"{path}: {len(found)} stored level counts for {cell}, "
                              f"not {len(GMIN_TAGS)}")
    return {cell: sum(found) for cell, found in counts.items()}


def read_slew_run(bench, log, cells):
    """{cell: {"lost": message or None, "errors": count, quantity: (value, case, shift)}} of one run.

    Only the sharing bench counts its wrong stored levels, and the others give a count of None.
    """
    lost, errors = {}, {}
    if bench == "sharing":
        errors = stored_errors(log, cells)
        for cell, count in errors.items():
            if count:
                lost[cell] = f"{cell} stores {count} wrong levels"
    results = figures(read_raw(log, cells, QUANTITIES[bench], lost))
    found = {cell: {"lost": lost.get(cell), "errors": errors.get(cell)} for cell in cells}
    for (cell, quantity), figure in results.items():
        found[cell][quantity] = figure
    return found


def judge_slew(per_corner, rows, cells):
    """{cell: (passed, reasons, worst)}; worst is {quantity: (value, corner)} over the corners.

    per_corner is {corner: {cell: {"lost": [messages], quantity: (value, case, shift)}}}. A cell
    passes when it keeps every level at every corner, no figure moves past the gmin limit, and the
    worst corner of each figure meets its row.
    """
    verdicts = {}
    for cell in cells:
        reasons, worst = [], {}
        for corner, results in per_corner.items():
            found = results.get(cell)
            if found is None:
                raise MarginError(f"{corner} has no results for {cell}")
            reasons += [f"{corner}: {message}" for message in found["lost"]]
            for quantity in SLEW_ROWS:
                if quantity not in found:
                    if not found["lost"]:
                        raise MarginError(f"{corner} has no {quantity} for {cell}")
                    continue
                value, _, shift = found[quantity]
                if shift > GMIN_SHIFT_PCT:
                    reasons.append(f"{corner}: {quantity} moves {shift:.3g}% between gmin 1e-15 and 1e-14")
                if quantity not in worst or value > worst[quantity][0]:
                    worst[quantity] = (value, corner)
        for quantity in SLEW_ROWS:
            limit = rows[(cell, quantity)]
            if quantity in worst and worst[quantity][0] > limit:
                value, corner = worst[quantity]
                reasons.append(f"{quantity} is {value:.4g} at {corner}, past {limit:g}")
        verdicts[cell] = (not reasons, reasons, worst)
    return verdicts


def slew_trial(slews, netlist, folder, cells, rows, corners=SLEW_CORNERS, benches=SLEW_BENCHES,
               workers=SLEW_WORKERS, run=None, out=None):
    """Run the benches at every corner with each cell's clock slew, {cell: ns}; judge_slew's verdicts."""
    from concurrent.futures import ThreadPoolExecutor

    out = out or sys.stdout
    run = run or run_deck
    folder = Path(folder)
    edges = {}
    for cell in cells:
        if cell not in EDGE_PARAMETERS:
            raise MarginError(f"no clock edge parameter for {cell}")
        edges[EDGE_PARAMETERS[cell]] = slews[cell] / RAMP_SHARE * 1e-9

    # compose every run, the long sharing runs first
    headers = {process: corner_header(process, vdd, temp) for process, vdd, temp in corners}
    jobs = []
    for bench, deck in benches.items():
        for process in headers:
            text = with_clock_edges(compose_deck(deck, headers[process], netlist), edges, deck)
            jobs.append((process, bench, text, folder / process / bench))

    def one(job):
        process, bench, text, where = job
        return process, bench, run(text, where)

    # run them and read each log
    per_corner = {process: {cell: {"lost": []} for cell in cells} for process in headers}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for process, bench, log in pool.map(one, jobs):
            for cell, found in read_slew_run(bench, log, cells).items():
                lost, errors = found.pop("lost"), found.pop("errors")
                per_corner[process][cell]["lost"] += [lost] if lost else []
                if errors is not None:
                    per_corner[process][cell]["errors"] = errors
                per_corner[process][cell].update(found)

    # print each corner's figures, then the verdicts
    for process, results in per_corner.items():
        for cell in cells:
            found = results[cell]
            parts = [f"slew: {cell} at {slews[cell]:g} ns, {process}"]
            if "droop_pct" in found:
                value, case, _ = found["droop_pct"]
                parts.append(f"sharing {value:.4g}% ({case})")
            if "fmin_khz" in found:
                parts.append(f"fmin {found['fmin_khz'][0]:.4g} kHz")
            parts.append(f"stored errors {found.get('errors', 'none counted')}")
            parts += found["lost"]
            print(", ".join(parts), file=out, flush=True)
    verdicts = judge_slew(per_corner, rows, cells)
    for cell, (passed, reasons, _) in verdicts.items():
        print(f"slew: {cell} at {slews[cell]:g} ns " + ("passes" if passed else "fails: " + "; ".join(reasons)),
              file=out, flush=True)
    return verdicts


def grid_index(value, step):
    index = round(value / step)
    if index <= 0 or abs(index * step - value) > 1e-9:
        raise MarginError(f"{value:g} ns is not a positive multiple of {step:g} ns")
    return index


def find_slew_limits(trial, cells, low=SLEW_RANGE_NS[0], high=SLEW_RANGE_NS[1], step=SLEW_STEP_NS,
                     count=SLEW_TRIALS, out=None):
    """{cell: largest passing slew} on a grid of step ns, and {cell: {slew: passed}}.

    trial({cell: slew}) runs every cell at its own slew in ns and gives {cell: passed}. Each
    cell's bracket is halved in log slew on the grid, and an end of the range is tried only when
    the bracket reaches it. A cell whose limit is found runs at that limit until the others are
    found, and those results are not used. The search fails after count trials, and when a cell
    fails at the bottom of the range.
    """
    out = out or sys.stdout
    bottom, top = grid_index(low, step), grid_index(high, step)
    if bottom >= top:
        raise MarginError(f"the range {low:g} to {high:g} ns is empty")
    brackets = {cell: [bottom, top] for cell in cells}
    tried = {cell: {} for cell in cells}

    def wanted(cell):
        lower, upper = brackets[cell]
        if upper - lower > 1:
            return min(max(round(math.sqrt(lower * upper)), lower + 1), upper - 1)
        return next((index for index in (lower, upper) if index not in tried[cell]), None)

    trials = 0
    while True:
        points = {cell: wanted(cell) for cell in cells}
        open_cells = [cell for cell in cells if points[cell] is not None]
        if not open_cells:
            break
        if trials == count:
            brackets_left = ", ".join(f"{cell} {brackets[cell][0] * step:g} to {brackets[cell][1] * step:g} ns"
                                      for cell in open_cells)
            raise MarginError(f"no limit after {count} trials ({brackets_left})")

        # run every open cell at its next point and every found cell at its limit
        indices = {cell: brackets[cell][0] if points[cell] is None else points[cell] for cell in cells}
        slews = {cell: round(index * step, 9) for cell, index in indices.items()}
        trials += 1
        print(f"slew: trial {trials}, " + ", ".join(f"{cell} at {slews[cell]:g} ns" for cell in cells),
              file=out, flush=True)
        passed = trial(slews)
        if set(passed) != set(cells):
            raise MarginError(f"trial {trials} judged {sorted(passed)}, not {sorted(cells)}")

        # narrow each open cell's bracket
        for cell in open_cells:
            index = indices[cell]
            tried[cell][index] = bool(passed[cell])
            if passed[cell]:
                brackets[cell][0] = index
            elif index == bottom:
                raise MarginError(f"{cell} fails at {slews[cell]:g} ns, the bottom of the range")
            else:
                brackets[cell][1] = index

    limits = {cell: round(brackets[cell][0] * step, 9) for cell in cells}
    history = {cell: {round(index * step, 9): result for index, result in sorted(tried[cell].items())}
               for cell in cells}
    return limits, history


def report_slew(limits, history, high=SLEW_RANGE_NS[1], out=None):
    """Print each cell's limit and the trials that set it."""
    out = out or sys.stdout
    for cell, limit in limits.items():
        passes = [slew for slew, passed in history[cell].items() if passed]
        fails = [slew for slew, passed in history[cell].items() if not passed]
        how = f"passes at {', '.join(f'{slew:g}' for slew in passes)} ns"
        if fails:
            how += f" and fails at {', '.join(f'{slew:g}' for slew in fails)} ns"
        if limit >= high:
            how += f", so {high:g} ns, the top of the range, is a lower bound"
        print(f"slew: {cell} {how}", file=out)
        print(f"{cell}_clk_max_transition_ns = {limit:g}", file=out, flush=True)


def run_slew(args, out=None):
    """The slew command: join the netlists, read the rows, search, print."""
    import time

    out = out or sys.stdout
    folder = Path(args.folder)
    if args.netlist:
        netlist = Path(args.netlist)
    else:
        netlist = folder / "cells.spice"
        parts = []
        for cell in args.cells:
            path = Path(args.extracted) / f"{cell}.spice"
            if not path.is_file():
                raise MarginError(f"{path}: no such netlist")
            parts.append(path.read_text())
        folder.mkdir(parents=True, exist_ok=True)
        netlist.write_text("\n".join(parts))
    rows = slew_rows(args.limits, args.cells)
    start = time.monotonic()

    def trial(slews):
        where = folder / ("slew_" + "_".join(f"{slews[cell]:g}" for cell in args.cells))
        verdicts = slew_trial(slews, netlist, where, args.cells, rows, workers=args.workers, out=out)
        print(f"slew: trial done after {time.monotonic() - start:.0f} s", file=out, flush=True)
        return {cell: verdict[0] for cell, verdict in verdicts.items()}

    limits, history = find_slew_limits(trial, args.cells, args.low, args.high, SLEW_STEP_NS, args.trials, out)
    report_slew(limits, history, args.high, out)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m utfold.margins")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("post", help="figures of one deck's run, from $SIGNOFF_DIR/run.log")
    post.add_argument("bench", choices=sorted(QUANTITIES))
    post.add_argument("--log", help="the run's log (default $SIGNOFF_DIR/run.log)")
    post.add_argument("--cells", nargs="+", default=list(CELLS))
    leaky = commands.add_parser("leaky", help="every margin bench at sf and fs, 3.6 V, 100 C")
    leaky.add_argument("--netlist", help="the cells (default $SIGNOFF_NETLIST)")
    leaky.add_argument("--folder", help="the run folder (default $SIGNOFF_DIR)")
    leaky.add_argument("--cells", nargs="+", default=list(CELLS))
    slew = commands.add_parser("slew", help="largest CLK slew at which each flop meets its margin rows")
    slew.add_argument("--netlist", help="the cells in one file (default: each cell's netlist in --extracted)")
    slew.add_argument("--extracted", default="build/extracted")
    slew.add_argument("--folder", default="build/slew")
    slew.add_argument("--limits", default=SLEW_LIMITS)
    slew.add_argument("--cells", nargs="+", default=list(CELLS))
    slew.add_argument("--low", type=float, default=SLEW_RANGE_NS[0], help="ns")
    slew.add_argument("--high", type=float, default=SLEW_RANGE_NS[1], help="ns")
    slew.add_argument("--trials", type=int, default=SLEW_TRIALS)
    slew.add_argument("--workers", type=int, default=SLEW_WORKERS)
    args = parser.parse_args(argv)

    # A figure past the gmin limit is left out, and its printed shift fails its own
    # spec row, so only a run that can't be read exits non-zero.
    try:
        if args.command == "post":
            log = args.log or environment("SIGNOFF_DIR") + "/run.log"
            report(figures(read_raw(log, args.cells, QUANTITIES[args.bench])))
        elif args.command == "slew":
            run_slew(args)
        else:
            netlist = args.netlist or environment("SIGNOFF_NETLIST")
            folder = args.folder or environment("SIGNOFF_DIR")
            report_leaky(run_leaky(netlist, folder, args.cells))
    except MarginError as error:
        print(f"margins: error: {error}", file=sys.stderr)
        return 1
    return 0


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MarginError(f"{name} is not set")
    return value


if __name__ == "__main__":
    sys.exit(main())
