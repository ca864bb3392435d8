"""Ring-down of a passive crystal copy"""

import argparse
import math
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import crystal
from .measure import MeasureError, is_number, whole
from .spice import SimulationError, run

LOAD = 8e-12
BLEED = 1e9
STOP = 4e-6
WINDOW = (0.5e-6, 4e-6)
MINIMUM_CROSSINGS = 100
RECORD = "ringdown.txt"
SUFFIX = "copy"


@dataclass
class Ringdown:
    """One ring-down run and its frequency against the exact value"""
    step: float
    frequency: float
    exact: float
    shift_ppm: float
    formula_ppm: float
    discrete_ppm: float
    mean_step: float
    crossings: int
    seconds: float


def trapezoid_shift(frequency, step):
    """Return the leading-order trapezoidal frequency shift -(omega h)^2 / 12 as a fraction"""
    return -(2.0 * math.pi * frequency * step) ** 2 / 12.0


def trapezoid_shift_discrete(frequency, step):
    """Return the shift of an undamped oscillator under the trapezoidal rule at a fixed step

    The rule turns each step into a rotation by 2 atan(omega h / 2), so the
    shift is atan(x) / x - 1 with x = omega h / 2. The leading term of its
    series is -(omega h)^2 / 12.
    """
    x = math.pi * frequency * step
    return math.atan(x) / x - 1.0


def trapezoid_growth_factor(frequency, step):
    """Return the factor 1 / (1 + (omega h / 2)^2) by which the trapezoidal rule lowers a growth rate

    The rule maps an eigenvalue sigma + j omega to a growth of
    sigma / (1 + (omega h / 2)^2) per unit time for small sigma.
    """
    x = math.pi * frequency * step
    return 1.0 / (1.0 + x * x)


def crossings(time, value, edge="rising"):
    """Return the times where a record crosses zero on the given edge, by linear interpolation"""
    if edge == "rising":
        signal = np.asarray(value, dtype=float)
    elif edge == "falling":
        signal = -np.asarray(value, dtype=float)
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', got '{edge}'")
    time = np.asarray(time, dtype=float)

    # Reject garbled records
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasureError(f"time and value differ in shape: {time.shape} and {signal.shape}")
    if time.size < 2:
        raise MeasureError(f"a record of {time.size} points has no crossing")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the record holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the record's time does not rise at every point")

    # Interpolate between the samples around each crossing
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    before, after = signal[index], signal[index + 1]
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def crossing_frequency(time, value, start=None, stop=None, edge="rising", minimum=3, spread=0.01):
    """Return the frequency of a record from its zero crossings inside a window

    The frequency is the inverse slope of a straight-line fit of the crossing
    times against their count. The record must cover the window, the window
    must hold at least `minimum` crossings, and no period between crossings
    may differ from their median by more than the fraction `spread`.
    """
    # Ask for three crossings at least, which give two periods
    whole(minimum, "minimum", least=3)
    if not is_number(spread) or spread < 0:
        raise MeasureError(f"spread must be a number of at least 0, got {spread!r}")
    found = crossings(time, value, edge)
    first, last = float(time[0]), float(time[-1])
    start = first if start is None else start
    stop = last if stop is None else stop

    # Check the window against the record
    if not start < stop:
        raise MeasureError(f"the window from {start:g} s to {stop:g} s is empty")
    if start < first or stop > last:
        raise MeasureError(f"the record from {first:g} s to {last:g} s does not cover "
                           f"the window from {start:g} s to {stop:g} s")
    found = found[(found >= start) & (found <= stop)]
    if found.size < minimum:
        raise MeasureError(f"{found.size} {edge} crossings in the window, at least {minimum} needed")

    # Check that the periods are regular
    periods = np.diff(found)
    median = np.median(periods)
    worst = np.max(np.abs(periods / median - 1.0))
    if worst > spread:
        raise MeasureError(f"a period differs from the median by {worst:.3%}, more than {spread:.3%}")

    # Fit the crossing times against their count
    slope = np.polyfit(np.arange(found.size), found, 1)[0]
    return 1.0 / slope


def passive_copy(xi="xi_copy", xo="xo_copy", load=LOAD, suffix=SUFFIX):
    """Return the netlist lines of a passive crystal copy rung by a pulse

    The copy uses the `crystal` subcircuit, with `load` from each terminal to
    ground and a 13 ns, 1 V pulse in series with the crystal at xo. The
    resistors to ground give the floating nodes a DC path for the operating
    point and shift the frequency by far less than 0.01 ppm. The motional
    current is the inductor's branch current `l.x{suffix}.lm#branch`.
    """
    kick = f"kick_{suffix}"
    return [
        f"X{suffix} {xi} {kick} crystal",
        f"Vkick_{suffix} {kick} {xo} pwl(0 0 0.1n 1 13n 1 13.1n 0)",
        f"Cl2_{suffix} {xi} 0 {crystal.spice_number(load)}",
        f"Cl1_{suffix} {xo} 0 {crystal.spice_number(load)}",
        f"Rbleed1_{suffix} {xi} 0 {crystal.spice_number(BLEED)}",
        f"Rbleed2_{suffix} {xo} 0 {crystal.spice_number(BLEED)}",
    ]


def deck(step, stop=STOP, load=LOAD):
    """Return a deck that rings the passive copy under trapezoidal integration at maximum step `step`"""
    lines = [
        f"Crystal ring-down, trapezoidal integration, maximum step {step * 1e9:g} ns",
        crystal.subcircuit(),
        *passive_copy(load=load),
        "",
        ".options method=trap",
        f".tran {crystal.spice_number(step)} {crystal.spice_number(stop)} 0 {crystal.spice_number(step)}",
        "",
        ".control",
        "run",
        f"wrdata {RECORD} l.x{SUFFIX}.lm#branch",
        "let points = length(time)",
        "print points",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_record(path, name="ring-down"):
    """Read the time and the one vector that wrdata wrote, naming the record `name` in errors"""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no {name} record")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: the {name} record does not parse: {error}") from error
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise SimulationError(f"{path}: expected two columns of time and value and at least two rows "
                              f"in the {name} record, got a table of {table.shape}")
    return table[:, 0], table[:, 1]


def measure(step, folder, stop=STOP, window=WINDOW, load=LOAD):
    """Run the ring-down at maximum step `step` and return its frequency and shift"""
    folder = Path(folder)

    # Remove a record left by an earlier run, so that a run that writes none cannot pass on it
    (folder / RECORD).unlink(missing_ok=True)
    began = clock.perf_counter()
    run(deck(step, stop, load), folder, name="ringdown.sp", expect=["points"])
    seconds = clock.perf_counter() - began
    time, current = read_record(folder / RECORD)

    # Measure against the lossless load resonance
    frequency = crossing_frequency(time, current, *window, minimum=MINIMUM_CROSSINGS)
    exact = crystal.load_resonance(load, load)
    found = crossings(time, current)
    inside = time[(time >= window[0]) & (time <= window[1])]
    return Ringdown(
        step=step,
        frequency=frequency,
        exact=exact,
        shift_ppm=(frequency / exact - 1.0) * 1e6,
        formula_ppm=trapezoid_shift(exact, step) * 1e6,
        discrete_ppm=trapezoid_shift_discrete(exact, step) * 1e6,
        mean_step=(inside[-1] - inside[0]) / (inside.size - 1),
        crossings=int(np.count_nonzero((found >= window[0]) & (found <= window[1]))),
        seconds=seconds,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadris.ringdown",
                                     description="Measure the trapezoidal shift of the crystal copy")
    parser.add_argument("folder", help="run folder, for example build/ringdown")
    parser.add_argument("--step", type=float, action="append",
                        help="maximum step in seconds, may be repeated (default 1e-9 and 0.2e-9)")
    arguments = parser.parse_args(argv)
    for step in arguments.step or [1e-9, 0.2e-9]:
        result = measure(step, Path(arguments.folder) / f"step_{step * 1e12:.0f}ps")
        print(f"step {step * 1e9:g} ns: f = {result.frequency:.1f} Hz, exact {result.exact:.1f} Hz, "
              f"shift {result.shift_ppm:.2f} ppm, formula {result.formula_ppm:.2f} ppm, "
              f"discrete {result.discrete_ppm:.2f} ppm, "
              f"mean step {result.mean_step * 1e9:.4f} ns, {result.seconds:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
