"""Envelope of an oscillator's start-up"""

import numpy as np

from . import ringdown
from .measure import MeasureError, finite, whole
from .spice import SimulationError

MINIMUM_PEAKS = 100
HALF_PERIOD_SPREAD = 0.25
SETTLED = 0.01
HOLD_PERIODS = 50


def read_record(path):
    """Read the time and motional current of a start-up record that wrdata wrote"""
    try:
        return ringdown.read_record(path, name="start-up")
    except SimulationError as error:
        raise MeasureError(str(error)) from error


def peaks(time, current, spread=HALF_PERIOD_SPREAD):
    """Return the time and amplitude of the peak of each whole half period of a record

    A half period runs from one zero crossing to the next. Its peak is the
    vertex of a parabola through the largest |i| in it and the sample on
    either side. At 26 points a period the vertex is within 0.01% of the
    true peak, where the largest sample alone may be 0.7% low. The record
    fails when it is garbled, when it holds fewer than two crossings, or
    when a half period differs from the median by more than the fraction
    `spread`.
    """
    time, current = check_record(time, current)
    rising = ringdown.crossings(time, current, "rising")
    falling = ringdown.crossings(time, current, "falling")
    edges = np.sort(np.concatenate([rising, falling]))
    if edges.size < 2:
        raise MeasureError(f"{edges.size} zero crossings in the record, at least 2 needed for a half period")

    # Check that the half periods are regular
    halves = np.diff(edges)
    median = np.median(halves)
    worst = np.max(np.abs(halves / median - 1.0))
    if worst > spread:
        raise MeasureError(f"a half period differs from the median of {median * 1e9:.4g} ns by {worst:.1%}, "
                           f"more than {spread:.0%}")

    # Split the samples into half periods at the first sample after each crossing
    bounds = np.searchsorted(time, edges, side="left")
    lengths = np.diff(bounds)
    if np.any(lengths < 1):
        raise MeasureError("a half period holds no sample")
    first, last = bounds[0], bounds[-1]
    magnitude = np.abs(current[first:last])
    segment = np.repeat(np.arange(lengths.size), lengths)

    # Find the first largest sample of each half period
    largest = np.maximum.reduceat(magnitude, bounds[:-1] - first)
    hits = np.nonzero(magnitude == largest[segment])[0]
    index = hits[np.unique(segment[hits], return_index=True)[1]] + first

    # Fit a parabola through the largest sample and its neighbours
    sign = np.sign(current[index])
    before, middle, after = (sign * current[index - 1], sign * current[index], sign * current[index + 1])
    left, right = time[index - 1] - time[index], time[index + 1] - time[index]
    slope_left, slope_right = (before - middle) / left, (after - middle) / right
    curvature = (slope_right - slope_left) / (right - left)
    linear = slope_left - curvature * left

    # Keep the largest sample where the top is flat and the parabola has no vertex
    flat = curvature == 0.0
    bent = np.where(flat, -1.0, curvature)
    offset = np.where(flat, 0.0, -linear / (2.0 * bent))
    amplitude = np.where(flat, middle, middle - linear * linear / (4.0 * bent))
    return time[index] + offset, amplitude


def _array(values, name):
    """Return values as a float array, or raise MeasureError when they are not numbers"""
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the {name} values are not numbers: {error}") from error


def check_time(time):
    """Return the time of a record as a float array, or raise MeasureError unless it is finite and rises"""
    time = _array(time, "time")
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"a record needs a column of at least two times, got a time of shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise MeasureError(f"a time in the record is not a finite number, the first at point "
                           f"{_first(~np.isfinite(time))}")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"the record's time does not rise at point {_first(np.diff(time) <= 0) + 1}")
    return time


def check_record(time, current):
    """Return the time and current of a whole record as float arrays, or raise MeasureError when it is garbled"""
    time, current = check_time(time), _array(current, "current")
    if current.shape != time.shape:
        raise MeasureError(f"time and current differ in shape: {time.shape} and {current.shape}")
    if not np.all(np.isfinite(current)):
        raise MeasureError(f"a current in the record is not a finite number, the first at point "
                           f"{_first(~np.isfinite(current))}")
    return time, current


def _first(flags):
    """Return the index of the first true flag"""
    return int(np.argmax(flags))


def check_peaks(times, amplitudes):
    """Return peak times and amplitudes as float arrays, or raise MeasureError when they are garbled"""
    times, amplitudes = _array(times, "peak time"), _array(amplitudes, "amplitude")
    if times.ndim != 1 or amplitudes.shape != times.shape:
        raise MeasureError(f"peak times and amplitudes differ in shape: {times.shape} and {amplitudes.shape}")
    if times.size == 0:
        raise MeasureError("the record holds no peak")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(amplitudes))):
        raise MeasureError("a peak time or amplitude is not a finite number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the peak times do not rise at every peak")
    return times, amplitudes


def growth_rate(times, amplitudes, start, stop, minimum=MINIMUM_PEAKS):
    """Return the growth rate in 1/s, the least-squares slope of ln(amplitude) against time in a window

    The window must lie within the first and last peak, hold at least
    `minimum` peaks, and every amplitude in it must be positive.
    """
    times, amplitudes = check_peaks(times, amplitudes)
    minimum = whole(minimum, "minimum")
    if minimum < 2:
        raise MeasureError(f"a slope needs at least 2 peaks, got minimum {minimum}")

    # Check the window against the peaks
    start, stop = finite(start, "the window's start"), finite(stop, "the window's stop")
    if not start < stop:
        raise MeasureError(f"the window from {start:g} s to {stop:g} s is empty")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"the peaks from {times[0]:g} s to {times[-1]:g} s do not cover "
                           f"the window from {start:g} s to {stop:g} s")
    inside = (times >= start) & (times <= stop)
    count = int(np.count_nonzero(inside))
    if count < minimum:
        raise MeasureError(f"{count} peaks in the window, at least {minimum} needed")
    times, amplitudes = times[inside], amplitudes[inside]
    if np.any(amplitudes <= 0):
        raise MeasureError(f"an amplitude in the window is not positive: {amplitudes.min():g}")

    # Fit ln(amplitude) against time about the window's mean
    centred = times - times.mean()
    logarithm = np.log(amplitudes)
    return float(np.sum(centred * (logarithm - logarithm.mean())) / np.sum(centred * centred))


def steady_amplitude(times, amplitudes, periods, spread=SETTLED):
    """Return the mean amplitude over the last `periods` periods of the record

    The span is the last 2 `periods` peaks, one to a half period. It fails
    when the record holds fewer peaks, or when the mean of the first half of
    the span differs from that of the second half by more than the fraction
    `spread` of the first.
    """
    times, amplitudes = check_peaks(times, amplitudes)
    periods = whole(periods, "periods")
    count = 2 * periods
    if amplitudes.size < count:
        raise MeasureError(f"the record holds {amplitudes.size} peaks, {count} needed for {periods} periods")

    # Compare the two halves of the span
    span = amplitudes[-count:]
    early, late = span[:periods].mean(), span[periods:].mean()
    if early <= 0:
        raise MeasureError(f"the mean amplitude from {times[-count]:g} s is not positive: {early:g}")
    change = late / early - 1.0
    if abs(change) > spread:
        raise MeasureError(f"the amplitude is not settled: the second half of the last {periods} periods "
                           f"differs from the first by {change:+.3%}, more than {spread:.3%}")
    return float(span.mean())


def hold_start(times, amplitudes, level, periods=HOLD_PERIODS):
    """Return the first instant from which the amplitude stays at or above `level` for `periods` periods

    The hold counts whole periods as pairs of peaks, one to a half period
    between the record's own zero crossings. It begins with the first of
    2 `periods` peaks in a row at or above the level, and the instant is
    the linear interpolation of the level between that peak and the one
    before it. The measure fails when no such run exists, and when the run
    begins with the record's first peak, since the record then does not
    show when the amplitude reached the level.
    """
    times, amplitudes = check_peaks(times, amplitudes)
    periods = whole(periods, "periods")
    level = finite(level, "the level")
    if level <= 0:
        raise MeasureError(f"the level must be positive, got {level:g}")
    count = 2 * periods

    # Find each run of peaks at or above the level and its length
    above = amplitudes >= level
    if not np.any(above):
        raise MeasureError(f"the amplitude never reaches {level:g}, the largest peak is {amplitudes.max():g}")
    below = np.nonzero(~above)[0]
    starts = np.nonzero(above & np.concatenate([[True], ~above[:-1]]))[0]
    ends = np.append(below, amplitudes.size)[np.searchsorted(below, starts)]
    lengths = ends - starts

    # Take the first run that lasts the hold
    long_enough = np.nonzero(lengths >= count)[0]
    if long_enough.size == 0:
        run = int(np.argmax(lengths))
        raise MeasureError(f"the amplitude stays at or above {level:g} for at most {lengths[run]} half periods "
                           f"from {times[starts[run]]:g} s, {count} needed for {periods} periods")
    first = starts[long_enough[0]]
    if first == 0:
        raise MeasureError(f"the amplitude is at or above {level:g} from the first peak, "
                           f"so the record does not show when it got there")

    # Interpolate the level between the last peak below it and the first above
    low, high = amplitudes[first - 1], amplitudes[first]
    fraction = (level - low) / (high - low)
    return float(times[first - 1] + fraction * (times[first] - times[first - 1]))
