"""Fit the loop model's amplifier to the extracted xo_amp at each corner"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import numpy as np  # noqa: E402

from hadris import bench, loop, ringdown  # noqa: E402

# Chirps of the check in tests/test_loop.py, and a drive held at the run's own f_01
CHIRPS = {"down": (40.7e6, -1e12), "up": (31e6, 2e12)}
STOP = 10e-6
GRID = np.arange(1e-6, STOP + 1e-9, 0.5e-6)
FIT_WINDOW = (4.0e-6, 4.3e-6)
PHASE_STARTS = (2e-6, 4e-6, 6e-6, 8e-6)
HELD_TIMES = (1.9e-6, 4.9e-6, 9.9e-6)


def read(folder):
    data = np.loadtxt(Path(folder) / "chirp.txt")
    return loop.Record(data[:, 0], data[:, 1], data[:, 3] - data[:, 3].mean(), data[:, 5] - data[:, 5].mean())


def run_corner(corner, netlist, folder):
    """Run the three drives at a corner, fit g_xo on the down chirp and compare the model with each run"""
    circuit = loop.CORNERS[corner]
    f01 = loop.shifted_resonance(circuit)
    shift = ringdown.trapezoid_shift(f01, 1e-9)
    drives = dict(CHIRPS, held=(f01 * (1 + shift), 0.0))

    # Run ngspice on the extracted amplifier
    records = {}
    for name, (start, rate) in drives.items():
        print(f"loop_corner_fits: {corner}, {name} drive from {start / 1e6:.4f} MHz at {rate / 1e12:g} MHz/us")
        figures = bench.run("loop_chirp", corner, netlist, folder=Path(folder) / f"{corner}_{name}",
                            params={"f_start": start, "rate": rate, "t_stop": STOP})
        records[name] = read(figures.folder)

    # Fit g_xo to the fundamental of xo on the down chirp
    down = loop.chirp(*CHIRPS["down"])
    target = abs(loop.phasor(records["down"].time, records["down"].xo, *FIT_WINDOW, down))
    fitted = loop.fit_output_conductance(target, FIT_WINDOW, down, circuit=replace(circuit, shift=shift))
    model_circuit = replace(circuit, shift=shift, g_xo=fitted)

    # Compare envelopes and phases
    period = 1 / f01
    result = {"corner": corner, "g_xo": fitted}
    for name, (start, rate) in drives.items():
        frequency = loop.chirp(start, rate)
        measured = records[name]
        model = loop.simulate(model_circuit, frequency, STOP)
        ngspice = loop.envelope(measured.time, measured.motional, GRID, period)
        modelled = loop.envelope(model.time, model.motional, GRID, period)
        result[name] = (float(np.max(np.abs(modelled - ngspice)) / ngspice.max()), float(ngspice.max()))
        lags = [abs(loop.lag(measured.time, measured.xo, measured.xi, t, t + 0.3e-6, frequency)
                    - loop.lag(model.time, model.xo, model.xi, t, t + 0.3e-6, frequency)) for t in PHASE_STARTS]
        result[f"{name}_phase"] = max(lags)
        if name == "held":
            result["held_times"] = [(t, float(loop.envelope(measured.time, measured.motional, [t], period)[0]),
                               float(loop.envelope(model.time, model.motional, [t], period)[0]))
                              for t in HELD_TIMES]
    return result


def write(results, path, netlist):
    lines = ["<!-- written by scripts/loop_corner_fits.py; do not edit -->", "",
             f"Runs of `benches/loop_chirp.sp` on `{netlist}`, one thread each, and the model with the trapezoidal "
             "shift of a 1 ns step. g_xo is fitted on the down chirp.", "",
             "| corner | gm | g_xo fitted | drive | peak in ngspice | worst envelope error | worst phase error |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        circuit = loop.CORNERS[result["corner"]]
        for name in ("down", "up", "held"):
            error, peak = result[name]
            lines.append(f"| {result['corner']} | {circuit.gm * 1e3:.3f} mS | {result['g_xo'] * 1e3:.3f} mS | {name} | "
                         f"{peak * 1e6:.1f} uA | {error:.1%} of the peak | {result[f'{name}_phase']:.1f} degrees |")
    lines += ["", "| corner | held for | ngspice | model | error |", "|---|---|---|---|---|"]
    for result in results:
        for time, measured, modelled in result["held_times"]:
            lines.append(f"| {result['corner']} | {time * 1e6:.1f} us | {measured * 1e6:.1f} uA | "
                         f"{modelled * 1e6:.1f} uA | {modelled / measured - 1:+.1%} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted xo_amp, such as build/extracted/xo_amp.spice")
    parser.add_argument("report", type=Path, help="markdown table to write")
    parser.add_argument("--folder", type=Path, default=Path("build/loop_corner_fits"))
    arguments = parser.parse_args()
    if not arguments.netlist.is_file():
        parser.error(f"no netlist {arguments.netlist}")

    # Run the corners side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=len(loop.CORNERS)) as pool:
        futures = [pool.submit(run_corner, corner, arguments.netlist, arguments.folder) for corner in loop.CORNERS]
        results = [future.result() for future in futures]
    for result in results:
        print(f"loop_corner_fits: {result['corner']} g_xo {result['g_xo'] * 1e3:.3f} mS, envelope errors "
              f"{result['down'][0]:.1%} down, {result['up'][0]:.1%} up, {result['held'][0]:.1%} held")
    write(results, arguments.report, arguments.netlist)
    print(f"loop_corner_fits: wrote {arguments.report}")


if __name__ == "__main__":
    main()
