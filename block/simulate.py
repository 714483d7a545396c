# PRBS testbench runner

import argparse
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lfsr import parse_seed, parse_taps
from model import Galois, LfsrError

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python block/simulate.py"
TESTBENCH = ROOT / "block" / "tb_prbs17.v"
COUNT = 1000
SCAN_SEED = 17

def cells_in(netlist):
    return sorted(set(re.findall(r"^\s*(?:\(\*.*?\*\)\s*)?(uf_\w+)\s+\w+\s*\(", netlist, re.M)))


def model_files(cells, models):
    """Each cell's Verilog model."""
    files = []
    for cell in cells:
        path = models / f"{cell}.v"
        if not path.is_file():
            raise LfsrError(f"no Verilog model {path} for {cell}")
        print(f"simulate: {cell}: model {path}", flush=True)
        files.append(path)
    return files


def write_bits(path, bits):
    path.write_text("".join(f"{bit}\n" for bit in bits))


def write_vectors(lfsr, work):
    """Expected outputs, scan pattern and scan-out bits; returns the testbench parameters."""
    degree = lfsr.degree
    scan = 4 * degree
    after = 4 * degree
    generator = random.Random(SCAN_SEED)
    pattern = [generator.getrandbits(1) for _ in range(scan)]
    # Set the last bit shifted in, so that bit 0 of the loaded state is 1 and the run after scan
    # starts from a nonzero state.
    pattern[-1] = 1
    reset_bits = [lfsr.seed >> (degree - 1 - index) & 1 for index in range(degree)]
    loaded = sum(pattern[scan - 1 - bit] << bit for bit in range(degree))

    outputs = lfsr.sequence(COUNT)
    scan_out = reset_bits + pattern[:scan - degree]
    after_scan = lfsr.sequence(after, loaded)
    write_bits(work / "outputs.mem", outputs)
    write_bits(work / "scan_in.mem", pattern)
    write_bits(work / "scan_out.mem", scan_out)
    write_bits(work / "after_scan.mem", after_scan)

    # Shift the outputs one cycle for the output register. It holds 0 from reset, and after scan
    # it holds the top bit from before the last shift, which is the last bit at SO.
    write_bits(work / "registered.mem", [0] + outputs[:-1])
    write_bits(work / "registered_after_scan.mem", scan_out[-1:] + after_scan[:-1])
    return {"WIDTH": degree, "PERIOD": lfsr.period, "COUNT": COUNT, "SCAN": scan, "AFTER": after}


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LfsrError(f"{name} is not on PATH; the testbench needs Icarus Verilog")
    return path


def simulate(lfsr, netlist, module, models, work):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout
    print(f"simulate: {iverilog}: {version.splitlines()[0] if version else 'no version'}",
          flush=True)
    if not netlist.is_file():
        raise LfsrError(f"no netlist {netlist}")
    work.mkdir(parents=True, exist_ok=True)

    # Compile the testbench on the netlist and the cell models.
    files = model_files(cells_in(netlist.read_text()), models)
    parameters = write_vectors(lfsr, work)
    print(f"simulate: P(x) = {lfsr.polynomial()}, seed {lfsr.seed:#x}, {parameters['COUNT']} "
          f"outputs, period {parameters['PERIOD']}, {parameters['SCAN']} scan bits", flush=True)
    # Apply the cells' specify delays, because the block's timing should come from its cells.
    command = [iverilog, "-g2012", "-gspecify", "-o", str(work / "tb.vvp"), "-s", "tb_prbs17",
               f"-DDUT={module}", *(f"-Ptb_prbs17.{name}={value}" for name, value in
                                    parameters.items()),
               str(TESTBENCH), str(netlist), *map(str, files)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise LfsrError(f"iverilog failed on {netlist}:\n{result.stdout}{result.stderr}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"iverilog: {line}", flush=True)

    # Run it and pass its lines on as they come.
    lines = []
    with subprocess.Popen([vvp, "-n", "tb.vvp"], cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line.rstrip())
            print(f"tb: {lines[-1]}", flush=True)
    warnings = [line for line in lines if line.startswith(("WARNING", "ERROR"))]
    if process.returncode or warnings or "PASS" not in lines:
        raise LfsrError(f"the testbench failed on {netlist} (vvp exit {process.returncode})")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="run the PRBS testbench on a generated netlist against "
        "the Python model of the same LFSR")
    parser.add_argument("netlist")
    parser.add_argument("--degree", type=int, required=True)
    parser.add_argument("--taps", required=True)
    parser.add_argument("--seed", required=True)
    parser.add_argument("--module", required=True)
    parser.add_argument("--models", default=str(ROOT / "verilog"),
                        help="folder of the cells' Verilog models")
    parser.add_argument("--work", help="scratch folder (default build/prbs/MODULE)")
    args = parser.parse_args(argv)
    work = Path(args.work) if args.work else ROOT / "build" / "prbs" / args.module
    try:
        lfsr = Galois(args.degree, parse_taps(args.taps), parse_seed(args.seed))
        simulate(lfsr, Path(args.netlist), args.module, Path(args.models), work)
    except LfsrError as error:
        print(f"simulate: error: {error}", file=sys.stderr)
        return 1
    print(f"simulate: PASS {args.netlist}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
