#!/usr/bin/env python3
# Sizing deck runner

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from utfold.models import OUT as MODELS, ModelError, include  # noqa: E402

CORNERS = {"tt": (3.3, 25), "ss": (3.0, 100), "sf": (3.6, 100), "fs": (3.6, 100)}
FOLDER = ROOT / "build" / "sizing"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
FIGURE = re.compile(r"^\w+ = \S+( \w+ = \S+)*$")
HEADER_ECHO = ("corner =", "supply_v =", "temperature_c =")
MEASURE = re.compile(r"^\s*error: measure\b", re.I)

# The header sets these, so a second copy in the body would silently change the corner.
OWN_LINES = {
    ".lib": re.compile(r"^\.lib\b", re.I),
    ".temp": re.compile(r"^\.temp\b", re.I),
    ".param vdd": re.compile(r"^\.param\b.*\bvdd\s*=", re.I),
}


class SizingError(Exception):
    pass


def find_deck(name):
    for path in (Path(name), HERE / name, HERE / f"{name}.sp"):
        if path.is_file():
            return path.resolve()
    raise SizingError(f"no deck {name} (looked in {HERE} too)")


def corner_values(corner):
    if corner not in CORNERS:
        raise SizingError(f"unknown corner {corner}; the corners are {', '.join(CORNERS)}")
    return CORNERS[corner]


def header(corner, models=MODELS):
    vdd, temp = corner_values(corner)
    try:
        model_line = include(corner, models)
    except ModelError as error:
        raise SizingError(str(error)) from None
    return (f"* corner {corner}, {vdd:g} V, {temp} C\n"
            f"{model_line}\n"
            f".temp {temp}\n"
            f".param vdd={vdd:g}\n"
            f".control\n"
            f"set corner = {corner}\n"
            f".endc\n")


def body(deck):
    """The deck after its title line, with relative includes made absolute."""
    title, _, text = deck.read_text().partition("\n")
    lines = []
    threads = False
    for number, line in enumerate(text.splitlines(), 2):
        for name, pattern in OWN_LINES.items():
            if pattern.match(line):
                raise SizingError(f"{deck}:{number}: the runner writes {name}, so the deck must not")
        if re.match(r"^\s*set\s+num_threads\s*=\s*1\s*$", line):
            threads = True
        found = INCLUDE.match(line)
        if found:
            path = Path(found.group(1).strip("\"'"))
            if not path.is_absolute():
                path = (deck.parent / path).resolve()
            if not path.is_file():
                raise SizingError(f"{deck}:{number}: no file {path}")
            line = f'.include "{path}"'
        lines.append(line)
    if not threads:
        raise SizingError(f"{deck}: no 'set num_threads=1' in its control block")
    return title, "\n".join(lines) + "\n"


def compose(deck, corner, models=MODELS):
    """Title line, then the corner's header, then the rest of the deck."""
    deck = find_deck(deck)
    title, text = body(deck)
    return f"{title}\n{header(corner, models)}{text}"


def run(deck, corner, folder=None):
    """Run one deck at one corner in its own folder; return the log."""
    deck = find_deck(deck)
    text = compose(deck, corner)
    folder = Path(folder) if folder else FOLDER / f"{deck.stem}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    log = folder / "run.log"
    print(f"sizing: {deck.name} at {corner} in {folder}", flush=True)

    # run ngspice once, its output in the log
    start = time.monotonic()
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                    stdout=out, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise SizingError(f"{log}: ngspice exited with {result.returncode}")

    for line in read_figures(log):
        print(line)
    print(f"sizing: {deck.name} at {corner} done in {seconds:.1f} s, log {log}", flush=True)
    return log


def read_figures(log):
    """The figure lines of a run's log, or an error."""
    log = Path(log)
    if not log.is_file():
        raise SizingError(f"{log}: no ngspice output")

    # Fail on any error that ngspice reports but does not exit on. A failed meas is
    # left to the deck, because the stop and setup decks read a missing crossing as a held Q.
    lines = log.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, 1):
        if re.match(r"\s*error\b", line, re.I) and not MEASURE.match(line):
            raise SizingError(f"{log}:{number}: ngspice reports '{line.strip()}'")
    figures = [line for line in lines if FIGURE.match(line)]
    if not [line for line in figures if not line.startswith(HEADER_ECHO)]:
        raise SizingError(f"{log}: no figures")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/sizing/run.py",
                                     description="Run one sizing deck at one corner.")
    parser.add_argument("deck", help="deck file, or its name in benches/sizing")
    parser.add_argument("--corner", required=True, help=", ".join(CORNERS))
    parser.add_argument("--folder", help=f"run folder (default {FOLDER}/DECK_CORNER)")
    parser.add_argument("--print", action="store_true", dest="show",
                        help="print the composed deck and run nothing")
    args = parser.parse_args(argv)
    try:
        if args.show:
            print(compose(args.deck, args.corner), end="")
        else:
            run(args.deck, args.corner, args.folder)
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
