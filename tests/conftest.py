# Shared fixtures

import functools
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from utfold.build import build
from utfold.netlist import read_library

ROOT = Path(__file__).resolve().parents[1]
CELLS = list(read_library("cells/library.toml")["cell"])


@pytest.fixture(scope="session")
def layouts():
    built = {}
    for name in CELLS:
        print(f"building {name}")
        built[name] = build(name)[1]
    return built


@functools.cache
def extracted_cells(names):
    """Netlists of the named cells from signoff extract, copied to a scratch folder."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    print(f"building and extracting {' '.join(names)}")
    subprocess.run([sys.executable, "-m", "utfold", "build", *names], cwd=ROOT, check=True,
                   capture_output=True)
    result = subprocess.run(["signoff", "extract", "signoff/utfold.toml", *names], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    out = Path(tempfile.mkdtemp(prefix="utfold_extracted_"))
    for name in names:
        shutil.copy(ROOT / "build" / "extracted" / f"{name}.spice", out)
    return out


def extracted_dir():
    """Netlists of uf_inv_1 and uf_tie_1 from signoff extract."""
    return extracted_cells(("uf_inv_1", "uf_tie_1"))


def extracted_flops():
    """Netlists of the two TSPC flops from signoff extract."""
    return extracted_cells(("uf_tspc_dffr_1", "uf_tspc_sdffr_1"))
