# utfold command line

import argparse
import os
import sys
import tempfile
from pathlib import Path

from .build import build
from .characterise import add_command as add_characterise, run_command as run_characterise
from .emit import write_cdl, write_gds, write_gds_laygo2, write_lef, write_site_lef
from .netlist import UtfoldError, read_library
from .verilog import write_model

COMMAND = "python -m utfold build"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="utfold")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="build cells into GDS, LEF and CDL")
    make.add_argument("cells", nargs="*", help="cell names (default: every cell of library.toml)")
    make.add_argument("--cells-dir", default="cells")
    make.add_argument("--out", default="build")
    make.add_argument("--backend", choices=("laygo2", "gdstk"), default="laygo2")
    add_characterise(commands)
    args = parser.parse_args(argv)
    if args.command == "characterise":
        return run_characterise(args)

    try:
        names = args.cells or list(read_library(Path(args.cells_dir) / "library.toml").get("cell", {}))
        built = []
        for name in names:
            print(f"utfold: building {name}", flush=True)
            cell, layout = build(name, args.cells_dir)
            built.append((cell, layout))
    except UtfoldError as error:
        print(f"utfold: error: {error}", file=sys.stderr)
        return 1

    # write into a staging folder, then move, so a failed write leaves nothing half done
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".staging") as staging:
        stage = Path(staging)
        for cell, layout in built:
            gds = stage / "gds" / f"{cell.name}.gds"
            if args.backend == "laygo2":
                write_gds_laygo2(layout, gds, stage / "scratch")
            else:
                write_gds(layout, gds)
            write_lef(layout, cell, stage / "lef" / f"{cell.name}.lef", COMMAND)
            write_cdl(cell, layout.fingers, stage / "cdl" / f"{cell.name}.cdl", COMMAND)
            write_model(cell, stage / "verilog" / f"{cell.name}.v", COMMAND)
        write_site_lef(stage / "lef" / "utfold_hv.lef", COMMAND)
        for folder in ("gds", "lef", "cdl", "verilog"):
            for path in sorted((stage / folder).iterdir()):
                target = out / folder / path.name
                target.parent.mkdir(parents=True, exist_ok=True)
                os.replace(path, target)
    for cell, layout in built:
        print(f"utfold: wrote {cell.name} ({layout.width / 1000:.2f} um wide)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
