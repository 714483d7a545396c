# Cell characterisation with ngspice
import os
import queue
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from ..liberty import CellData, greatest, liberty_function, write_library
from ..netlist import UtfoldError
from ..ngspice import read_log
from .combinational import (DECKS, STANDIN_LENGTH, STANDIN_NFET, STANDIN_PFET, STANDIN_WIDTH,
                            arc_tables, static_tables)
from .library import flop_cell, flop_notes
from .power import flop_static, static_windows
from .pulses import clear_table, pulse_width
from .runner import GRIDS, LEAKAGE_GMIN, LOADS, MODELS, SLEWS, Session, flop_deck, model_cuts
from .sequential import clock_in_windows, clock_q_table, constraint_table
from .targets import default_cells, load_target, plan, read_corners


COMMAND = "python -m utfold characterise"

# flop jobs: the table runner, the deck's fixed grid windows and its gmin
SESSIONS = {"setup": (constraint_table, clock_in_windows, None),
            "hold": (constraint_table, clock_in_windows, None),
            "recovery": (constraint_table, clock_in_windows, None),
            "removal": (constraint_table, clock_in_windows, None),
            "pulse": (pulse_width, clock_in_windows, None),
            "clock_q": (clock_q_table, None, None),
            "clear": (clear_table, None, None),
            "flop_static": (flop_static, static_windows, LEAKAGE_GMIN)}


def run_session(job, slews, loads, folder, models):
    runner, windows, gmin = SESSIONS[job.kind]
    grids = GRIDS if job.kind in ("setup", "hold", "recovery", "removal", "pulse") else 0
    text = flop_deck(job, models, windows(job, slews, loads) if windows else (), gmin, grids)
    session = Session(folder, job.name, text)
    try:
        result = runner(job, slews, loads, session)
    except BaseException:
        session.kill()
        raise
    session.close()
    return result


def run_jobs(jobs, slews, loads, run_dir, workers, models=None, log=print):
    """Run every job through a pool of ngspice processes, each in its own run folder."""
    if shutil.which("ngspice") is None:
        raise UtfoldError("ngspice is not on PATH")
    models = models or model_cuts(jobs)
    run_dir = Path(run_dir)
    tasks = queue.Queue()
    for index, job in enumerate(jobs):
        tasks.put((index, job))
    results = {}
    failures = {}
    lock = threading.Lock()

    def work(worker):
        folder = run_dir / f"worker{worker}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

        # pin the start-up file so a user's own can't change a run
        (folder / ".spiceinit").write_text("* utfold characterisation\n")
        while True:
            with lock:
                if failures:
                    return
            try:
                index, job = tasks.get_nowait()
            except queue.Empty:
                return
            started = time.monotonic()
            try:
                if job.kind in SESSIONS:
                    result = run_session(job, slews, loads, folder, models)
                    with lock:
                        results[index] = result
                        log(f"characterise: [{len(results)}/{len(jobs)}] {job.title} "
                            f"({time.monotonic() - started:.1f} s, worker {worker})")
                    continue
                text, expected = DECKS[job.kind](job, slews, loads, models)
                deck = folder / f"{job.name}.sp"
                output = folder / f"{job.name}.log"
                deck.write_text(text)
                output.unlink(missing_ok=True)
                with output.open("w") as stream:
                    status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                            stdout=stream, stderr=subprocess.STDOUT).returncode
                if status:
                    raise UtfoldError(f"{output}: ngspice ended with status {status}")
                result = read_log(output, expected)
            except UtfoldError as error:
                with lock:
                    failures[index] = error
                return
            except Exception as error:
                with lock:
                    failures[index] = UtfoldError(f"{job.title}: {error!r}")
                return
            with lock:
                results[index] = result
                log(f"characterise: [{len(results)}/{len(jobs)}] {job.title} "
                    f"({time.monotonic() - started:.1f} s, worker {worker})")

    threads = [threading.Thread(target=work, args=(worker,)) for worker in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[min(failures)]
    return [results[index] for index in range(len(jobs))]


def characterise(names, corners, slews=SLEWS, loads=LOADS, workers=None, out="build/lib",
                 run_dir="build/characterise", cells_dir="cells", extracted_dir="build/extracted",
                 lef_dir="lef", command=COMMAND, log=print):
    targets = [load_target(name, cells_dir, extracted_dir, lef_dir) for name in names]
    slews, loads = sorted(slews), sorted(loads)
    if len(set(slews)) != len(slews) or len(set(loads)) != len(loads):
        raise UtfoldError("slews and loads must be distinct")
    if min(slews) <= 0 or min(loads) <= 0:
        raise UtfoldError("slews and loads must be positive")
    workers = workers or len(os.sched_getaffinity(0))
    if workers < 1:
        raise UtfoldError("the pool needs at least one worker")
    jobs = plan(targets, corners)
    log(f"characterise: {len(jobs)} tables for {len(targets)} cells at "
        f"{', '.join(corner.name for corner in corners)} on {workers} workers")
    results = run_jobs(jobs, slews, loads, run_dir, workers, log=log)

    written = []
    for corner in corners:
        standin = None
        arcs = {target.name: [] for target in targets}
        statics = {}
        flops = {target.name: {} for target in targets if target.flop}
        done = [(job, result) for job, result in zip(jobs, results) if job.corner == corner]
        for job, result in done:
            if job.cell and job.cell.flop:
                flops[job.cell.name][(job.kind, job.related, job.edge, job.state)] = result
            elif job.kind == "static":
                statics[job.cell.name] = static_tables(job, result)
            elif job.kind == "standin":
                values = result["standin"]
                standin = greatest([-values["rise"] / corner.vdd, values["fall"] / corner.vdd])

        # arcs take each state's leakage off their windows
        for job, result in done:
            if job.kind == "arc":
                leakage = dict(statics[job.cell.name][1])
                arcs[job.cell.name].append(arc_tables(job, result, slews, loads, leakage))
        cells = []
        for target in targets:
            if target.flop:
                cells.append(flop_cell(target, corner, flops[target.name], slews, loads))
                continue
            inputs, leakage = statics[target.name]
            notes = []
            if target.passing:
                pins, outputs = ", ".join(target.passing), ", ".join(target.outputs)
                verb = "drives" if len(target.passing) == 1 else "drive"
                notes.append(f"{pins} {verb} {outputs} through pass devices, so the input "
                             f"capacitance is taken with a flop D pin on {outputs}, a stand-in "
                             f"of {standin * 1e15:.3f} fF until the flop exists")
            outputs = {output: liberty_function(target.function(output)) for output in target.outputs}
            cells.append(CellData(target.name, target.area, inputs, outputs, arcs[target.name],
                                  leakage, notes))
        header = [f"utfold_{corner.name}: generated by {command}; do not edit.",
                  f"Corner {corner.name}: {corner.process} models of {MODELS}, "
                  f"{corner.vdd:g} V, {corner.temp:g} C, on the netlists of signoff extract."]
        notes = ["Delays at 50% of VDD, transitions from 20% to 80% of VDD, straight input ramps.",
                 "Internal energy is drawn from VPWR and VPB over each edge's window, less leakage "
                 "and, on a rising output, less the load's C times VDD squared. A cell without a "
                 "clock takes off the leakage of the state that the edge enters, a flop its supply "
                 "current at the window's end.",
                 f"Leakage is the power of every source, inputs included, at gmin {LEAKAGE_GMIN:g}."]
        if flops:
            notes += flop_notes(slews, loads)
        if standin is not None:
            notes.append(f"Flop D pin stand-in: the gates of a {STANDIN_WIDTH}/{STANDIN_LENGTH} um "
                         f"{STANDIN_NFET} and {STANDIN_PFET} as an inverter, "
                         f"{standin * 1e15:.3f} fF at this corner.")
        text = write_library(corner, slews, loads, cells, header, notes)
        path = Path(out) / f"utfold_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
        log(f"characterise: wrote {path}")
    return written


def _seconds(text):
    return float(text) * 1e-9


def _farads(text):
    return float(text) * 1e-12


def add_command(commands):
    command = commands.add_parser("characterise", help="write Liberty files from ngspice runs")
    command.add_argument("cells", nargs="*",
                         help="cell names (default: every logic and tie cell whose GDS is built)")
    command.add_argument("--corner", action="append", dest="corners",
                         help="corner name of the limits file (default: all)")
    command.add_argument("--slews", type=_seconds, nargs="+", metavar="NS",
                         help="20-80%% input slews in ns (default: the library grid)")
    command.add_argument("--loads", type=_farads, nargs="+", metavar="PF",
                         help="output loads in pF (default: the library grid)")
    command.add_argument("--jobs", type=int, help="ngspice processes (default: nproc)")
    command.add_argument("--out", default="build/lib")
    command.add_argument("--run-dir", default="build/characterise")
    command.add_argument("--cells-dir", default="cells")
    command.add_argument("--extracted", default="build/extracted")
    command.add_argument("--lef-dir", default="lef")
    command.add_argument("--gds-dir", default="build/gds")
    command.add_argument("--limits", default="signoff/utfold.limits.toml")


def run_command(args):
    started = time.monotonic()
    try:
        names = args.cells
        if not names:
            names, skipped = default_cells(args.cells_dir, args.gds_dir)
            for line in skipped:
                print(f"characterise: leaving out {line}", flush=True)
        if not names:
            raise UtfoldError("no cell to characterise")
        corners = read_corners(args.limits, args.corners)
        words = [COMMAND] + args.cells
        words += [f"--corner {name}" for name in args.corners or []]
        if args.slews:
            words.append("--slews " + " ".join(f"{value * 1e9:g}" for value in args.slews))
        if args.loads:
            words.append("--loads " + " ".join(f"{value * 1e12:g}" for value in args.loads))
        workers = args.jobs or len(os.sched_getaffinity(0))
        if workers < 1:
            raise UtfoldError("--jobs must be at least 1")
        characterise(names, corners, args.slews or SLEWS, args.loads or LOADS, workers, args.out,
                     args.run_dir, args.cells_dir, args.extracted, args.lef_dir, " ".join(words),
                     log=lambda line: print(line, flush=True))
    except UtfoldError as error:
        print(f"utfold: error: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {time.monotonic() - started:.1f} s on {workers} workers", flush=True)
    return 0
