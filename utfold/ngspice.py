# ngspice log reader
import math
import re
from pathlib import Path

from .netlist import UtfoldError


def read_log(path, expected):
    """Every expected line of a run's log, each value finite; anything else fails with the file's name."""
    path = Path(path)
    if not path.is_file():
        raise UtfoldError(f"{path}: no ngspice output")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if words and re.match(r"error\b", words[0], re.I):
            raise UtfoldError(f"{path}:{number}: ngspice reports '{line.strip()}'")
        if not words or words[0] != "utfold":
            continue
        if len(words) < 2 or words[1] not in expected:
            raise UtfoldError(f"{path}:{number}: can't read '{line.strip()}'")
        label = words[1]
        if label in found:
            raise UtfoldError(f"{path}:{number}: {label} appears twice")
        values = {}
        for word in words[2:]:
            key, equals, text = word.partition("=")
            if not equals or key not in expected[label] or key in values:
                raise UtfoldError(f"{path}:{number}: can't read '{word}' in '{line.strip()}'")
            try:
                value = float(text)
            except ValueError:
                raise UtfoldError(f"{path}:{number}: {label} {key} is '{text}', not a number") from None
            if not math.isfinite(value):
                raise UtfoldError(f"{path}:{number}: {label} {key} is {text}")
            values[key] = value
        missing = expected[label] - values.keys()
        if missing:
            raise UtfoldError(f"{path}:{number}: {label} has no {', '.join(sorted(missing))}")
        found[label] = values
    for label in expected:
        if label not in found:
            raise UtfoldError(f"{path}: no result for {label}")
    return found
