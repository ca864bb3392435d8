"""Sampling phase deck of xo_zpd, on a stand-in whose phase an ideal delay sets"""

from pathlib import Path

import pytest

from hadris import bench, spice
from hadris.measure import MeasureError

STANDIN = Path(__file__).parent / "cases" / "zpd_standin.spice"
FREQUENCY = 38.4e6


@pytest.fixture(scope="module")
def flip_flop():
    return Path(bench.netlist("logic_dffr")).read_text()


def standin(folder, flip_flop, delay):
    """Write the stand-in with its delay and the schematic of logic_dffr, and return its path"""
    path = Path(folder) / "zpd_standin.spice"
    path.write_text(f".param zpd_delay={delay:.6e}\n" + STANDIN.read_text() + "\n" + flip_flop)
    return path


def turn_distance(a, b):
    """Return the distance of two phases on a half turn, in degrees"""
    gap = (a - b) % 180
    return min(gap, 180 - gap)


# A phase inside the loop's window, and one at the half turn
@pytest.mark.parametrize("phase", [100.0, 181.0], ids=["inside the window", "at the half turn"])
def test_deck_finds_the_phase_of_an_ideal_delay(flip_flop, tmp_path, phase):
    delay = phase / 360 / FREQUENCY
    print(f"running zpd_phase on the stand-in with a delay of {delay * 1e9:.3f} ns, {phase} degrees")
    netlist = standin(tmp_path, flip_flop, delay)
    figures = bench.run("zpd_phase", "tt", netlist, folder=tmp_path / "run")
    print(f"zpd_phase: {figures['phase_deg']:.2f} degrees, boundaries {figures['phase_first_deg']:.2f} and "
          f"{figures['phase_second_deg']:.2f}, split {figures['split_deg']:.2f}")

    # The flip-flop's own delays add a few degrees at most
    assert turn_distance(figures["phase_deg"], phase) < 4.0
    assert figures["split_deg"] < 4.0


def test_detector_that_never_changes_gives_no_phase(flip_flop, tmp_path):
    netlist = standin(tmp_path, flip_flop, 7e-9)
    text = netlist.read_text()
    netlist.write_text(text.replace("bdata d vss v = v(vdd) / 2 * (1 + tanh((v(xi) - 0.3) / 0.002))",
                                    "bdata d vss v = 0"))
    print("running zpd_phase on a stand-in whose data input stays low")
    with pytest.raises((MeasureError, spice.SimulationError)):
        bench.run("zpd_phase", "tt", netlist, folder=tmp_path / "run")
