# Thick-oxide model include

import os
import re
import sys
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
FETS = "continuous/models_fet.spice"
KEPT = re.compile(r"continuous/(parameters_\w+|models_global)\.spice$")
OUT = Path(__file__).resolve().parents[1] / "build" / "models"


class ModelError(Exception):
    pass


def library_path(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise ModelError(f"no model library {path}")
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model file {path}")
    return path.read_text()


def section(text, process, path):
    """The lines of one .lib section of the combined library."""
    found = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$",
                      text, re.M | re.S | re.I)
    if not found:
        raise ModelError(f"{path}: no corner {process}")
    return found.group(1).splitlines()


def subcircuit(text, device, path):
    found = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends\s+{device}\s*$", text, re.M | re.S | re.I)
    if not found:
        raise ModelError(f"{path}: no subcircuit {device}")
    return found.group(0)


def cut_text(process, pdk_root=None, devices=DEVICES):
    """The corner's parameters, the kit's global functions and the two device subcircuits."""
    library = library_path(pdk_root)
    lines = section(read(library), process, library)
    parts = [f"* {', '.join(devices)} at {process}, cut from {library}"]
    fets = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            parts.append(line)
            continue
        if words[0].lower() != ".include" or len(words) < 2:
            raise ModelError(f"{library}: can't read '{line.strip()}' in corner {process}")
        name = words[1].strip("\"'")
        if KEPT.search(name):
            parts.append(read(library.parent / name))
        elif name == FETS:
            fets = library.parent / name
    if fets is None:
        raise ModelError(f"{library}: corner {process} includes no {FETS}")
    text = read(fets)
    parts += [subcircuit(text, device, fets) for device in devices]
    return "\n".join(parts) + "\n"


def cut(process, out=OUT, pdk_root=None):
    """Write the cut for one corner once and return its path, for a deck's .include."""
    path = Path(out) / f"g5v0d10v5_{process}.spice"
    text = cut_text(process, pdk_root)
    if path.is_file() and path.read_text() == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)

    # write beside it and rename, so a worker never reads half a file
    partial = path.with_name(f"{path.name}.{os.getpid()}")
    partial.write_text(text)
    partial.replace(path)
    return path


def include(process, out=OUT, pdk_root=None):
    return f'.include "{cut(process, out, pdk_root)}"'


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2):
        print("usage: python3 -m utfold.models CORNER [FOLDER]", file=sys.stderr)
        return 2
    try:
        print(cut(args[0], *(args[1:] or [OUT])))
    except ModelError as error:
        print(f"utfold: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
