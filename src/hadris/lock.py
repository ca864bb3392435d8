"""Lock measure and the aided run's stop rule"""

import math
from dataclasses import dataclass

import numpy as np

from .envelope import check_time
from .measure import MeasureError, positive, whole

# Whole ring periods in the window around each reversal
WINDOW_PERIODS = 8

# Band of a weighted cycle centre about f_01, and the fine reversals that lock needs
BAND_PPM = 1000.0
LEAST_REVERSALS = 4

# Share of the steady amplitude that the start must hold, and of T_plain that the aided start may take
HOLD_SHARE = 0.9
RATIO = 0.2


@dataclass(frozen=True)
class Lock:
    """The lock decision of one run

    offsets_ppm holds every reversal's frequency less f_01, the first one
    included. centres_ppm holds the weighted centre of each whole cycle of
    the fine reversals. cycle is the index of the first of the two centres
    that decided lock, and error_ppm the larger of them. Without lock,
    error_ppm is the least such larger centre of any two successive cycles,
    or None where the run made too few fine reversals to judge.
    """

    offsets_ppm: tuple
    centres_ppm: tuple
    locked: bool
    error_ppm: float | None
    cycle: int | None


def window_frequency(edges, middle, periods=WINDOW_PERIODS):
    """Return the mean frequency of whole periods of a rising-edge record centred on a time, and the window

    The window runs from the edge `periods // 2` periods before the edge
    nearest `middle` to the edge `periods` periods after that. Returns None
    where the record does not cover the window.
    """
    nearest = int(np.argmin(np.abs(edges - middle)))
    first = nearest - periods // 2
    last = first + periods
    if first < 0 or last >= edges.size:
        return None
    return periods / (edges[last] - edges[first]), (edges[first], edges[last])


def copy_frequency(crossings, window):
    """Return the passive copy's frequency over the whole periods that lie inside a window"""
    inside = crossings[(crossings >= window[0]) & (crossings <= window[1])]
    if inside.size < 2:
        raise MeasureError(f"the passive copy crosses {inside.size} times between {window[0]:.6g} s and "
                           f"{window[1]:.6g} s, too few for a frequency")
    return (inside.size - 1) / (inside[-1] - inside[0])


def offsets(edges, crossings, reversals, periods=WINDOW_PERIODS):
    """Return each reversal's ring frequency less f_01 in ppm, up to the first that the records do not cover

    edges are the ring's rising edges, crossings the passive copy's rising
    zero crossings and reversals the times at which the sweep turned, each
    in s and rising.
    """
    edges = check_time(edges)
    crossings = check_time(crossings)
    periods = whole(periods, "window periods", least=2)
    reversals = reversal_times(reversals)
    found = []
    for time in reversals:
        measured = window_frequency(edges, time, periods)
        if measured is None:
            break
        ring, window = measured
        found.append((ring / copy_frequency(crossings, window) - 1) * 1e6)
    return found


def reversal_times(reversals):
    """Return reversal times as a float array, or raise MeasureError unless they are finite and rise"""
    try:
        times = np.asarray(reversals, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"the reversal times are not numbers: {reversals!r}") from None
    if times.ndim != 1:
        raise MeasureError(f"the reversal times must be one column, got a shape of {times.shape}")
    if not np.all(np.isfinite(times)):
        raise MeasureError("a reversal time is not a finite number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the reversal times do not rise")
    return times


def centres(fine):
    """Return the weighted centre (R_k + 2 R_k+1 + R_k+2) / 4 of each whole cycle of fine reversals"""
    return [(fine[k] + 2 * fine[k + 1] + fine[k + 2]) / 4 for k in range(len(fine) - 2)]


def decide(offsets_ppm, band=BAND_PPM):
    """Judge lock on the reversal offsets of a run, the first reversal left out

    Lock needs two successive cycle centres within the band whose four fine
    reversals alternate about f_01.
    """
    band = positive(band, "lock band")
    for value in offsets_ppm:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"a reversal offset is not a finite number: {value!r}")
    fine = list(offsets_ppm[1:])
    found = centres(fine)
    best = None
    for cycle in range(len(found) - 1):
        error = max(abs(found[cycle]), abs(found[cycle + 1]))
        alternate = all(fine[k] * fine[k + 1] < 0 for k in range(cycle, cycle + 3))
        if alternate and error <= band:
            return Lock(tuple(offsets_ppm), tuple(found), True, error, cycle)
        best = error if best is None else min(best, error)
    return Lock(tuple(offsets_ppm), tuple(found), False, best, None)


def lock(edges, crossings, reversals, periods=WINDOW_PERIODS, band=BAND_PPM):
    """Return the lock decision of a run from its ring edges, the copy's crossings and the reversal times"""
    return decide(offsets(edges, crossings, reversals, periods), band)


def remaining_time(current_ready, steady, alpha):
    """Return the least time from ready to HOLD_SHARE of the steady amplitude, ln(0.9 I_ss / I_r) / alpha

    A current at or above the hold level needs no time.
    """
    current_ready = positive(current_ready, "motional current at ready")
    steady = positive(steady, "steady amplitude")
    alpha = positive(alpha, "plain growth rate")
    return max(0.0, math.log(HOLD_SHARE * steady / current_ready) / alpha)


def must_stop(t_ready, current_ready, steady, alpha, t_plain):
    """Return whether the aided run can no longer meet the ratio, so that it stops at ready

    The amplifier alone grows no faster than the plain start's rate alpha, so
    a run whose ready time plus ln(0.9 I_ss / I_r) / alpha passes RATIO times
    T_plain cannot meet the row.
    """
    t_ready = positive(t_ready, "ready time")
    t_plain = positive(t_plain, "plain start time")
    return t_ready + remaining_time(current_ready, steady, alpha) > RATIO * t_plain
