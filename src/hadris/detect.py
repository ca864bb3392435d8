"""Detection measure of the zero-phase detector"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import ringdown
from .lock import copy_frequency, window_frequency
from .measure import MeasureError, positive, whole

# Ring periods for which a new value of q must hold, as the state machine confirms it
CONFIRM = 2

# Time after en before which q is not judged, as CAL leaves it unjudged while the lines settle
SETTLE = 1.0e-6

# Whole periods of the drive in the window that gives the detection frequency
PERIODS = 8

# Records of the detect deck, down chirp and up chirp, and the same with the transistors' mismatch off
RECORDS = {"down": "detect_down.txt", "up": "detect_up.txt"}
NOMINAL = {"nominal_down": "detect_nominal_down.txt", "nominal_up": "detect_nominal_up.txt"}


def rising_crossings(time, value, level):
    """Return the times at which a record rises through a level, by linear interpolation"""
    return ringdown.crossings(time, np.asarray(value, dtype=float) - level, "rising")


def first_detection(edges, time, q, level, settle=SETTLE, confirm=CONFIRM):
    """Return the edge at which q first takes a new value that holds for `confirm` samples, or None

    q is sampled at each rising edge of the drive after `settle`, as the
    state machine samples it on the ring's edges. The value at the first
    sample is the one that a detection must change.
    """
    confirm = whole(confirm, "confirmation count")
    later = edges[edges >= settle]
    if later.size < confirm + 1:
        raise MeasureError(f"{later.size} drive edges after {settle:g} s, too few to judge q")
    samples = np.interp(later, time, q) > level
    for index in range(1, samples.size - confirm + 1):
        if samples[index] != samples[0] and np.all(samples[index:index + confirm] == samples[index]):
            return float(later[index])
    return None


def read_record(path):
    """Return time, q, the copy's motional current and xo from a record of the detect deck"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no record {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 6 or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected three pairs of time and value, got {data.shape[1]} columns "
                           f"and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a finite number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: the time does not rise")
    return time, data[:, 1], data[:, 3], data[:, 5]


def detection(time, q, copy, xo, vdd, settle=SETTLE, confirm=CONFIRM, periods=PERIODS):
    """Return (drive frequency, f_01 of the copy) at the first confirmed detection of a chirp

    The drive's frequency is its edge count over whole periods centred on the
    detection, and f_01 the passive copy's over the same window. A chirp with
    no detection, or one too near the record's end for its window, raises.
    """
    vdd = positive(vdd, "supply")
    edges = rising_crossings(time, xo, vdd / 2)
    found = first_detection(edges, time, q, vdd / 2, settle, confirm)
    if found is None:
        raise MeasureError("q took no new value that the confirmation accepts")
    measured = window_frequency(edges, found, whole(periods, "window periods", least=2))
    if measured is None:
        raise MeasureError(f"the record does not cover {periods} periods around the detection at {found:.6g} s")
    drive, window = measured
    return drive, copy_frequency(rising_crossings(time, copy, 0.0), window)


def figures(folder, vdd):
    """Return the detect deck's figures from the records in a run folder

    The records with the mismatch off count where the run wrote either of
    them, and then both must be there.
    """
    records = dict(RECORDS)
    if any((Path(folder) / record).exists() for record in NOMINAL.values()):
        records.update(NOMINAL)
    result = {}
    for name, record in records.items():
        time, q, copy, xo = read_record(Path(folder) / record)
        drive, f01 = detection(time, q, copy, xo, vdd)
        result[f"f_{name}_mhz"] = drive / 1e6
        result[f"{name}_ppm"] = (drive / f01 - 1) * 1e6
    result["offset_ppm"] = (result["down_ppm"] + result["up_ppm"]) / 2
    if "nominal_down_ppm" in result:
        result["offset_nominal_ppm"] = (result["nominal_down_ppm"] + result["nominal_up_ppm"]) / 2
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadris.detect",
                                     description="Print the detection figures of a run of benches/detect.sp")
    parser.add_argument("folder", type=Path, nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    vdd = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if folder is None or vdd is None:
            raise MeasureError("give the run folder and the supply, or run under signoff")
        result = figures(folder, float(vdd))
    except (MeasureError, ValueError) as error:
        print(f"detect: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
