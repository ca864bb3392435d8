"""Netlists and operating points shared by the tests"""

import shutil
import subprocess

import pytest

from hadris import bench, fingers

def extract(cell):
    """Extract a cell afresh from the GDS that make layout built, and return its netlist"""
    gds = bench.ROOT / f"build/gds/{cell}.gds"
    extracted = bench.ROOT / f"build/extracted/{cell}.spice"
    if not gds.is_file():
        pytest.fail(f"no {gds}, so {cell} cannot be extracted; run make layout first")
    if shutil.which("signoff") is None:
        pytest.fail(f"signoff is not on PATH, so {cell} cannot be extracted")

    # Remove the last extraction so that a failed run cannot leave it in use
    extracted.unlink(missing_ok=True)
    print(f"extracting {cell} with signoff extract signoff/xo.toml {cell}")
    try:
        result = subprocess.run(["signoff", "extract", "signoff/xo.toml", cell], cwd=bench.ROOT,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        pytest.fail("signoff extract ran past 600 s")
    if result.returncode != 0 or not extracted.is_file():
        pytest.fail(f"signoff extract failed (exit {result.returncode}) or wrote no {extracted}:\n"
                    f"{result.stdout}{result.stderr}")
    return extracted


@pytest.fixture(scope="session")
def netlist_path():
    print("netlisting xo_amp")
    return bench.netlist("xo_amp")


@pytest.fixture(scope="session")
def extracted_path():
    return extract("xo_amp")


@pytest.fixture(scope="session")
def run_corners(netlist_path):
    """Return a function that runs a bench on the schematic netlist at every corner"""
    def run(name):
        results = {}
        for corner in bench.CORNERS:
            print(f"running {name} at {corner}")
            results[corner] = bench.run(name, corner, netlist_path)
        return results
    return run


@pytest.fixture(scope="session")
def amp_op(run_corners):
    return run_corners("amp_op")


@pytest.fixture(scope="session")
def amp_op_extracted(netlist_path, extracted_path):
    """Return the figures and least fingers of the extracted cell's operating point at every corner"""
    results = {}
    for corner in bench.CORNERS:
        print(f"running amp_op_fingers at {corner} on {extracted_path}")
        results[corner] = fingers.run_headroom(corner, netlist_path, extracted_path)
    return results
