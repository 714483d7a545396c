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


def read_raw(path, cells, quantities):
    """Raw results of one run: {(cell, quantity): {case: {tag: value}}}, complete or an error."""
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
            failed.append(f"{cell} loses its data at the highest frequency tried ({tag})")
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
    for cell in cells:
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
    args = parser.parse_args(argv)

    # A figure past the gmin limit is left out, and its printed shift fails its own
    # spec row, so only a run that can't be read exits non-zero.
    try:
        if args.command == "post":
            log = args.log or environment("SIGNOFF_DIR") + "/run.log"
            report(figures(read_raw(log, args.cells, QUANTITIES[args.bench])))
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
