# Galois LFSR netlist generator

import argparse
import sys
import tomllib
from pathlib import Path

from model import Galois, LfsrError

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python block/lfsr.py"

# Pins of each flop by role. A flop with an enable takes one more role, "enable", and its net.
FLOPS = {
    "uf_tspc_sdffr_1": {"clock": "CLK", "data": "D", "reset": "RESET_B", "scan_enable": "SE",
                        "scan_in": "SI", "output": "Q"},
}

# Pins of each output-register flop by role
REGISTER_FLOPS = {
    "uf_tspc_dffr_1": {"clock": "CLK", "data": "D", "reset": "RESET_B", "output": "Q"},
}

# Output register, one flop per port. Each flop takes the top bit on the register's clock and reset
# and drives its port through the same inverter pair as OUT. A flop with a set or enable pin gives
# the net of that role under "nets".
OUTPUT_REGISTER = (
    {"port": "OUT_R", "name": "out_register", "flop": "uf_tspc_dffr_1", "nets": {}},
)

CELL_PINS = {
    "uf_buf_4": ("A", "Y"),
    "uf_buf_1": ("A", "Y"),
    "uf_inv_1": ("A", "Y"),
    "uf_inv_2": ("A", "Y"),
    "uf_inv_4": ("A", "Y"),
    "uf_xor2_1": ("A", "B", "Y"),
    "uf_tie_1": ("HI", "LO"),
}

INPUTS = ("CLK", "RESET_B", "SE", "SI")
OUTPUTS = ("OUT", "SO")


def check_library(path, flop):
    """Hold the pins used here to cells/library.toml; return a note if the flop is not listed yet."""
    file = Path(path).resolve()
    path = file.relative_to(ROOT) if file.is_relative_to(ROOT) else file
    try:
        cells = tomllib.loads(file.read_text())["cell"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise LfsrError(f"can't read the cell list in {path} ({error})") from None
    required = CELL_PINS | {entry["flop"]: tuple(REGISTER_FLOPS[entry["flop"]].values())
                            for entry in OUTPUT_REGISTER}
    for name, pins in required.items():
        if name not in cells:
            raise LfsrError(f"{name} is not in {path}")
        listed = set(cells[name].get("pins", {}))
        if listed != set(pins):
            raise LfsrError(f"{name} has pins {sorted(listed)} in {path}, "
                            f"but the generator connects {sorted(pins)}")
    if flop not in cells:
        return f"{flop} is not in {path} yet, so its pins come from the generator's own table"
    listed = set(cells[flop].get("pins", {}))
    if listed != set(FLOPS[flop].values()):
        raise LfsrError(f"{flop} has pins {sorted(listed)} in {path}, "
                        f"but the generator connects {sorted(FLOPS[flop].values())}")
    return None


def instance(cell, name, connections, attribute=""):
    pins = ", ".join(f".{pin}({net})" for pin, net in connections)
    return f"  {attribute}{cell} {name} ({pins});"


def netlist(lfsr, module, flop, command):
    last = lfsr.degree - 1
    seeded = [bit for bit in range(lfsr.degree) if lfsr.seed >> bit & 1]
    wires = ["clock"]
    register, feedback, inverters = [], [], []

    # Connect each bit to the last bit, its neighbour or a feedback tap
    for bit in range(lfsr.degree):
        if bit == 0:
            following = f"state{last}"
        elif bit in lfsr.taps:
            following = f"feedback{bit}"
            wires.append(following)
            feedback.append(instance("uf_xor2_1", f"tap{bit}", [
                ("A", f"state{bit - 1}"), ("B", f"state{last}"), ("Y", following)]))
        else:
            following = f"state{bit - 1}"
        scan_source = "SI" if bit == 0 else f"state{bit - 1}"

        # Store a seeded bit inverted, so that reset gives a 1. Its scan input is inverted too,
        # so the chain carries true data.
        if bit in seeded:
            data, scan_in, stored = f"load{bit}", f"scan{bit}", f"stored{bit}"
            wires += [data, scan_in, stored, f"state{bit}"]
            inverters += [
                instance("uf_inv_1", f"load_inverter{bit}", [("A", following), ("Y", data)]),
                instance("uf_inv_1", f"scan_inverter{bit}", [("A", scan_source), ("Y", scan_in)]),
                instance("uf_inv_2", f"state_inverter{bit}", [("A", stored), ("Y", f"state{bit}")]),
            ]
        else:
            data, scan_in, stored = following, scan_source, f"state{bit}"
            wires.append(stored)

        # Wire the flop by role
        nets = {"clock": "clock", "data": data, "reset": "RESET_B", "scan_enable": "SE",
                "scan_in": scan_in, "output": stored}
        register.append(instance(flop, f"bit{bit}",
                                 [(pin, nets[role]) for role, pin in FLOPS[flop].items()]))
    wires.append("out_inverted")

    # Register the top bit for each output-register port
    output_register = []
    for entry in OUTPUT_REGISTER:
        name, pins = entry["name"], REGISTER_FLOPS[entry["flop"]]
        stored, inverted = f"{name}_state", f"{name}_inverted"
        wires += [stored, inverted]
        nets = {"clock": "clock", "data": f"state{last}", "reset": "RESET_B", "output": stored,
                **entry["nets"]}
        missing = [role for role in pins if role not in nets]
        if missing:
            raise LfsrError(f"output register {name}: no net for the "
                            f"{' and '.join(missing)} pin of {entry['flop']}")
        output_register += [
            instance(entry["flop"], name, [(pin, nets[role]) for role, pin in pins.items()]),
            instance("uf_inv_1", f"{name}_stage", [("A", stored), ("Y", inverted)]),
            instance("uf_inv_4", f"{name}_driver", [("A", inverted), ("Y", entry["port"])]),
        ]

    # Write the module
    outputs = OUTPUTS + tuple(entry["port"] for entry in OUTPUT_REGISTER)
    state = f"0x{lfsr.seed:0{(lfsr.degree + 3) // 4}x}"
    stored_inverted = ", ".join(str(bit) for bit in seeded)
    lines = [
        f"// {module}: generated by {command}; do not edit.",
        f"// P(x) = {lfsr.polynomial()}, reset state {state}, "
        f"bit{'s' if len(seeded) > 1 else ''} {stored_inverted} stored inverted.",
        "`timescale 1ns / 1ps",
        f"module {module} ({', '.join(INPUTS + outputs)});",
        *(f"  input {port};" for port in INPUTS),
        *(f"  output {port};" for port in outputs),
        *(f"  wire {wire};" for wire in wires),
        "",
        "  // clock buffer",
        instance("uf_buf_4", "clock_buffer", [("A", "CLK"), ("Y", "clock")]),
        "",
        "  // register and scan chain",
        *register,
    ]
    if feedback:
        lines += ["", "  // feedback taps", *feedback]
    lines += [
        "",
        "  // seeded bits",
        *inverters,
        "",
        "  // output drivers",
        instance("uf_inv_1", "out_stage", [("A", f"state{last}"), ("Y", "out_inverted")]),
        instance("uf_inv_4", "out_driver", [("A", "out_inverted"), ("Y", "OUT")]),
        instance("uf_buf_1", "scan_out_buffer", [("A", f"state{last}"), ("Y", "SO")]),
        "",
        "  // output register",
        *output_register,
        "",
        "  // No input needs a constant yet. The tie cell is kept so that the block places",
        "  // every row cell of the library.",
        instance("uf_tie_1", "tie", [("HI", ""), ("LO", "")], "(* keep *) "),
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def parse_taps(text):
    if not text.strip():
        return ()
    try:
        return tuple(int(tap) for tap in text.split(","))
    except ValueError:
        raise LfsrError(f"taps '{text}' must be exponents separated by commas, "
                        f"such as 14 or 1,2,22") from None


def parse_seed(text):
    try:
        return int(text, 0)
    except ValueError:
        raise LfsrError(f"seed '{text}' is not a number (such as 1, 0x00001 or 0b001)") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND, description="write the structural Verilog of a Galois LFSR, "
        "P(x) = 1 + x^tap ... + x^degree, with a scan chain and reset to the seed")
    parser.add_argument("--degree", type=int, required=True, help="register length")
    parser.add_argument("--taps", required=True,
                        help="exponents of P(x) between 0 and the degree, comma-separated")
    parser.add_argument("--seed", required=True, help="reset state, bit k in flop k")
    parser.add_argument("--module", required=True)
    parser.add_argument("--flop", default="uf_tspc_sdffr_1", choices=sorted(FLOPS))
    parser.add_argument("--library", default=str(ROOT / "cells" / "library.toml"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        lfsr = Galois(args.degree, parse_taps(args.taps), parse_seed(args.seed))
        if not args.module.isidentifier():
            raise LfsrError(f"module name '{args.module}' is not a Verilog identifier")
        note = check_library(args.library, args.flop)
        if note:
            print(f"lfsr: {note}", flush=True)
        digits = (lfsr.degree + 3) // 4
        taps = ",".join(map(str, lfsr.taps)) or "''"
        command = (f"{COMMAND} --degree {lfsr.degree} --taps {taps} "
                   f"--seed 0x{lfsr.seed:0{digits}x} --module {args.module} --flop {args.flop}")
        text = netlist(lfsr, args.module, args.flop, command)
    except LfsrError as error:
        print(f"lfsr: error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"lfsr: wrote {out} ({lfsr.degree} flops, P(x) = {lfsr.polynomial()}, "
          f"period {lfsr.period})", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
