# PRBS block tests

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "block"
CASES = ROOT / "tests" / "cases" / "block"
PRBS17 = ["--degree", "17", "--taps", "14", "--seed", "1", "--module", "prbs17"]

sys.path.insert(0, str(BLOCK))
import lfsr  # noqa: E402
from model import Galois, LfsrError  # noqa: E402
from simulate import cells_in, model_files  # noqa: E402

# P(x) = 1 + x + x^3, seed 001: bit 0 takes bit 2, bit 1 takes bit 0 ^ bit 2, bit 2 takes bit 1,
# and OUT is bit 2.
#   state (bit 2, 1, 0)   OUT   next state
#   0 0 1                  0     0 1 0
#   0 1 0                  0     1 0 0
#   1 0 0                  1     0 1 1
#   0 1 1                  0     1 1 0
#   1 1 0                  1     1 1 1
#   1 1 1                  1     1 0 1
#   1 0 1                  1     0 0 1   back to the seed after 7 steps
HAND_WORKED = [0, 0, 1, 0, 1, 1, 1]
THREE = ["--degree", "3", "--taps", "1", "--seed", "1", "--module", "lfsr3"]


def run(script, *args, env=None):
    command = [sys.executable, str(BLOCK / script), *map(str, args)]
    print("running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    print(result.stdout + result.stderr, flush=True)
    return result


def generate(tmp_path, args, name="lfsr.v"):
    out = tmp_path / name
    result = run("lfsr.py", *args, "--out", out)
    assert result.returncode == 0, result.stderr
    return out


def simulate(tmp_path, netlist, args, models=ROOT / "verilog"):
    return run("simulate.py", netlist, *args, "--models", models, "--work", tmp_path / "work")


def first_outputs(result):
    return [int(bit) for bit in re.search(r"^tb: first outputs: ([01]+)$", result.stdout,
                                          re.M).group(1)]


@pytest.fixture(scope="module", autouse=True)
def icarus():
    # Fail, never skip, without the simulator: the block has no other functional check.
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


# model

def test_model_hand_worked():
    lfsr = Galois(3, (1,), 1)
    assert lfsr.sequence(14) == HAND_WORKED * 2
    assert lfsr.measured_period(100) == 7


def test_model_primitive_against_period():
    checked = 0
    for degree in range(2, 9):
        for taps_mask in range(1 << (degree - 1)):
            taps = tuple(bit for bit in range(1, degree) if taps_mask >> bit & 1)
            period = (1 << degree) - 1
            try:
                lfsr = Galois(degree, taps, 1)
            except LfsrError as error:
                assert "not primitive" in str(error)
                lfsr = None
            mask = sum(1 << tap for tap in taps) | 1
            state, steps = 1, 0
            while steps <= period:
                out = state >> (degree - 1) & 1
                state = ((state << 1) & period) ^ (mask if out else 0)
                steps += 1
                if state == 1:
                    break
            assert (lfsr is not None) == (steps == period), (degree, taps, steps)
            checked += 1
    print(f"primitivity held to the stepped period for {checked} polynomials")


def test_model_prbs17_period():
    lfsr = Galois(17, (14,), 1)
    assert lfsr.measured_period(131071) == 131071
    assert lfsr.measured_period(131070) is None


# generator

@pytest.mark.parametrize("args, cause", [
    (["--degree", "0", "--taps", "", "--seed", "1"], "degree 0"),
    (["--degree", "17", "--taps", "14,18", "--seed", "1"], "tap x^18"),
    (["--degree", "17", "--taps", "17", "--seed", "1"], "tap x^17"),
    (["--degree", "17", "--taps", "0,14", "--seed", "1"], "tap x^0"),
    (["--degree", "4", "--taps", "2", "--seed", "1"], "1 + x^2 + x^4 is not primitive"),
    (["--degree", "33", "--taps", "13", "--seed", "1"], "degree 33 is over 32"),
    (["--degree", "17", "--taps", "14", "--seed", "0"], "all-zero state locks"),
    (["--degree", "17", "--taps", "14", "--seed", "0x20000"], "nonzero 17-bit"),
    (["--degree", "17", "--taps", "14,14", "--seed", "1"], "tap twice"),
    (["--degree", "17", "--taps", "14;x", "--seed", "1"], "taps '14;x'"),
    (["--degree", "17", "--taps", "14", "--seed", "one"], "seed 'one'"),
])
def test_generator_refuses(tmp_path, args, cause):
    out = tmp_path / "lfsr.v"
    result = run("lfsr.py", *args, "--module", "lfsr", "--out", out)
    assert result.returncode == 1
    assert result.stderr.startswith("lfsr: error:") and cause in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("args", [
    ["--degree", "32", "--taps", "1,2,22", "--seed", "1"],
    ["--degree", "17", "--taps", "14", "--seed", "0x1ffff"],
    ["--degree", "3", "--taps", "2", "--seed", "1"],
])
def test_generator_accepts_limits(tmp_path, args):
    generate(tmp_path, [*args, "--module", "lfsr"])


@pytest.mark.parametrize("library, cause", [
    ("library_no_inv2.toml", "uf_inv_2 is not in"),
    ("library_xor_z.toml", "uf_xor2_1 has pins"),
    ("library_garbled.toml", "can't read the cell list"),
    ("library_dffr_no_reset.toml", "uf_tspc_dffr_1 has pins"),
    ("absent.toml", "can't read the cell list"),
])
def test_generator_checks_library(tmp_path, library, cause):
    out = tmp_path / "lfsr.v"
    result = run("lfsr.py", *THREE, "--library", CASES / library, "--out", out)
    assert result.returncode == 1 and cause in result.stderr
    assert not out.exists()


def test_output_register_needs_every_role(monkeypatch):
    # Add a flop with an enable to the output register without naming the enable's net.
    monkeypatch.setitem(lfsr.REGISTER_FLOPS, "uf_tspc_edffr_1", {
        "clock": "CLK", "data": "D", "enable": "DE", "reset": "RESET_B", "output": "Q"})
    monkeypatch.setattr(lfsr, "OUTPUT_REGISTER", (
        {"port": "OUT_E", "name": "held", "flop": "uf_tspc_edffr_1", "nets": {}},))
    with pytest.raises(LfsrError, match="output register held: no net for the enable pin"):
        lfsr.netlist(Galois(3, (1,), 1), "lfsr3", "uf_tspc_sdffr_1", "test")

    # Name it, and the flop joins the register.
    monkeypatch.setattr(lfsr, "OUTPUT_REGISTER", (
        {"port": "OUT_E", "name": "held", "flop": "uf_tspc_edffr_1", "nets": {"enable": "SE"}},))
    text = lfsr.netlist(Galois(3, (1,), 1), "lfsr3", "uf_tspc_sdffr_1", "test")
    assert ("uf_tspc_edffr_1 held (.CLK(clock), .D(state2), .DE(SE), .RESET_B(RESET_B), "
            ".Q(held_state));") in text
    assert "module lfsr3 (CLK, RESET_B, SE, SI, OUT, SO, OUT_E);" in text


def test_prbs17_committed_is_fresh(tmp_path):
    fresh = generate(tmp_path, PRBS17, "prbs17.v")
    committed = (BLOCK / "prbs17.v").read_text()
    assert committed.splitlines()[0].startswith("// prbs17: generated by python block/lfsr.py")
    assert committed == fresh.read_text()


def test_prbs17_structure():
    text = (BLOCK / "prbs17.v").read_text()
    instances = re.findall(r"^\s*(?:\(\* keep \*\) )?(uf_\w+) (\w+) \((.*)\);$", text, re.M)
    cells = [cell for cell, _, _ in instances]
    library = tomllib.loads((ROOT / "cells" / "library.toml").read_text())["cell"]
    row_logic = [name for name, cell in library.items() if cell.get("kind") in ("logic", "tie")]
    print(f"row cells with logic: {' '.join(row_logic)}")
    assert {"uf_tspc_dffr_1", "uf_tspc_sdffr_1"} <= set(row_logic)
    assert set(row_logic) <= set(cells), set(row_logic) - set(cells)
    assert cells.count("uf_tspc_sdffr_1") == 17
    assert cells.count("uf_tspc_dffr_1") == 1
    assert cells.count("uf_xor2_1") == 1
    assert re.search(r"^module prbs17 \(CLK, RESET_B, SE, SI, OUT, SO, OUT_R\);$", text, re.M)

    flops = [pins for cell, _, pins in instances if cell == "uf_tspc_sdffr_1"]
    assert all(".CLK(clock)" in pins and ".RESET_B(RESET_B)" in pins and ".SE(SE)" in pins
               for pins in flops)
    assert "uf_buf_4 clock_buffer (.A(CLK), .Y(clock));" in text
    assert "uf_inv_1 load_inverter0 (.A(state16), .Y(load0));" in text
    assert "uf_inv_1 scan_inverter0 (.A(SI), .Y(scan0));" in text
    assert "uf_inv_2 state_inverter0 (.A(stored0), .Y(state0));" in text
    assert ("uf_tspc_dffr_1 out_register (.CLK(clock), .D(state16), .RESET_B(RESET_B), "
            ".Q(out_register_state));") in text
    assert ("uf_inv_1 out_register_stage (.A(out_register_state), .Y(out_register_inverted));"
            in text)
    assert "uf_inv_4 out_register_driver (.A(out_register_inverted), .Y(OUT_R));" in text


def test_prbs17_lints_clean(tmp_path):
    verilator = shutil.which("verilator")
    assert verilator, "verilator is not on PATH"
    netlist = BLOCK / "prbs17.v"
    models = model_files(cells_in(netlist.read_text()), ROOT / "verilog")
    # Ignore specify blocks and the tie cell's open outputs, which are expected.
    command = [verilator, "--lint-only", "-Wall", "-Wno-SPECIFYIGN", "-Wno-PINCONNECTEMPTY",
               "--top-module", "prbs17", str(netlist), *map(str, models)]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# testbench

def test_prbs17_testbench():
    result = run("simulate.py", BLOCK / "prbs17.v", *PRBS17)
    assert result.returncode == 0, result.stderr
    assert f"uf_tspc_sdffr_1: model {ROOT / 'verilog' / 'uf_tspc_sdffr_1.v'}" in result.stdout
    assert "tb: outputs checked against the model: 1000, mismatches 0" in result.stdout
    assert "tb: period: 131071, model 131071" in result.stdout
    assert "tb: scan bits checked at SO: 68, mismatches 0" in result.stdout
    assert ("tb: registered outputs checked against the model one cycle late: 1000, mismatches 0"
            in result.stdout)
    assert "tb: registered outputs checked after scan: 68, mismatches 0" in result.stdout
    assert "tb: OUT_R cleared by RESET_B before the next clock edge" in result.stdout


def test_three_bit_hand_worked(tmp_path):
    netlist = generate(tmp_path, THREE)
    result = simulate(tmp_path, netlist, THREE)
    assert result.returncode == 0, result.stderr
    assert first_outputs(result)[:14] == HAND_WORKED * 2
    assert "tb: period: 7, model 7" in result.stdout


@pytest.mark.parametrize("degree, taps, seed", [(3, "2", "0b101"), (5, "2,3,4", "0b10011")])
def test_other_seeds_and_taps(tmp_path, degree, taps, seed):
    args = ["--degree", degree, "--taps", taps, "--seed", seed, "--module", "lfsr"]
    result = simulate(tmp_path, generate(tmp_path, args), args)
    assert result.returncode == 0, result.stderr


def test_seed_all_zero_fails(tmp_path):
    # Replace the seeded bit's three inverters by buffers in a copy, so reset gives all zeros.
    text = (BLOCK / "prbs17.v").read_text()
    for name in ("load_inverter0", "scan_inverter0", "state_inverter0"):
        text, count = re.subn(rf"uf_inv_\d {name} ", f"uf_buf_1 {name} ", text)
        assert count == 1
    copy = tmp_path / "prbs17.v"
    copy.write_text(text)
    result = simulate(tmp_path, copy, PRBS17)
    assert result.returncode == 1
    assert "tb: FAIL period: 1, model 131071" in result.stdout
    assert "tb: FAIL SO bit 16: got 0, model 1" in result.stdout
    assert "tb: scan bits checked at SO: 68, mismatches 1" in result.stdout
    assert "the testbench failed" in result.stderr


def output_register_fault(tmp_path, old, new):
    """A copy of prbs17.v in tmp_path with one edit to the output register."""
    text = (BLOCK / "prbs17.v").read_text()
    assert text.count(old) == 1
    copy = tmp_path / "prbs17.v"
    copy.write_text(text.replace(old, new))
    return copy


def test_output_register_without_reset_fails(tmp_path):
    copy = output_register_fault(
        tmp_path, ".D(state16), .RESET_B(RESET_B), .Q(out_register_state)",
        ".D(state16), .RESET_B(1'b1), .Q(out_register_state)")
    result = simulate(tmp_path, copy, PRBS17)
    assert result.returncode == 1
    assert "tb: FAIL OUT_R: got 1 12 ns after RESET_B fell, want 0" in result.stdout
    assert "the testbench failed" in result.stderr


def test_output_register_on_falling_edge_fails(tmp_path):
    # Clock the output register through an inverter in the copy.
    copy = output_register_fault(
        tmp_path, "  uf_tspc_dffr_1 out_register (.CLK(clock),",
        "  uf_inv_1 clock_inverter (.A(clock), .Y(clock_inverted));\n"
        "  uf_tspc_dffr_1 out_register (.CLK(clock_inverted),")
    result = simulate(tmp_path, copy, PRBS17)
    assert result.returncode == 1
    assert "tb: FAIL OUT_R bit 16: got 1, model 0" in result.stdout
    assert "tb: FAIL OUT_R after scan bit 1: got 1, model 0" in result.stdout
    assert "tb: outputs checked against the model: 1000, mismatches 0" in result.stdout


def test_period_past_model_fails(tmp_path):
    result = simulate(tmp_path, CASES / "period8.v", THREE)
    assert result.returncode == 1
    assert first_outputs(result)[:7] == HAND_WORKED
    assert "tb: FAIL period: 8, model 7" in result.stdout


def test_no_repeat_fails(tmp_path):
    result = simulate(tmp_path, CASES / "never_repeats.v", THREE)
    assert result.returncode == 1
    assert "tb: FAIL no repeat of the first 3 outputs within 1000 cycles" in result.stdout


def test_missing_flop_model_fails(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(ROOT / "verilog", models)
    (models / "uf_tspc_sdffr_1.v").unlink()
    result = simulate(tmp_path, generate(tmp_path, THREE), THREE, models)
    assert result.returncode == 1 and "no Verilog model" in result.stderr
    assert "uf_tspc_sdffr_1" in result.stderr


def test_missing_cell_model_fails(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(ROOT / "verilog", models)
    (models / "uf_xor2_1.v").unlink()
    result = simulate(tmp_path, generate(tmp_path, THREE), THREE, models)
    assert result.returncode == 1 and "no Verilog model" in result.stderr
    assert "uf_xor2_1" in result.stderr


def test_missing_or_garbled_netlist_fails(tmp_path):
    result = simulate(tmp_path, tmp_path / "absent.v", THREE)
    assert result.returncode == 1 and "no netlist" in result.stderr
    garbled = tmp_path / "garbled.v"
    garbled.write_text(generate(tmp_path, THREE).read_text().replace("endmodule", ""))
    result = simulate(tmp_path, garbled, THREE)
    assert result.returncode == 1 and "iverilog failed" in result.stderr


def test_missing_iverilog_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    env = dict(os.environ, PATH=str(empty))
    result = run("simulate.py", BLOCK / "prbs17.v", *PRBS17, "--work", tmp_path / "work", env=env)
    assert result.returncode == 1
    assert "iverilog is not on PATH" in result.stderr
