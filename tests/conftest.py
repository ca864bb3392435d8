"""Netlist and operating point shared by the tests"""

import pytest

from hadris import bench


@pytest.fixture(scope="session")
def netlist_path():
    print("netlisting xo_amp")
    return bench.netlist("xo_amp")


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
