"""Tests of the start-up envelope, growth and hold measures"""

import math
from pathlib import Path

import numpy as np
import pytest

from hadris import envelope, ringdown
from hadris.measure import MeasureError

FREQUENCY = 38.4e6
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 26
PHASE = 0.4
CASES = Path(__file__).parent / "cases"


def sampled(stop, jitter=0.0, seed=1):
    """Return sample times about STEP apart up to `stop`, each moved by up to `jitter` of a step"""
    time = np.arange(0.0, stop, STEP)
    if jitter:
        time[1:-1] += np.random.default_rng(seed).uniform(-jitter, jitter, time.size - 2) * STEP
    return time


def carrier(time, amplitude):
    """Return a 38.4 MHz sinusoid under the given envelope"""
    return amplitude * np.sin(2 * math.pi * FREQUENCY * time + PHASE)


def logistic(time, rate, start=1e-3, plateau=1.0):
    """Return an envelope that grows from `start` at `rate` and settles at `plateau`"""
    return plateau / (1 + (plateau / start - 1) * np.exp(-rate * time))


def logistic_instant(level, rate, start=1e-3, plateau=1.0):
    """Return the instant at which the logistic envelope reaches `level`"""
    return math.log((plateau / start - 1) / (plateau / level - 1)) / rate


def half_periods(count, amplitudes):
    """Return peak times half a period apart with the given amplitudes"""
    return np.arange(count) * PERIOD / 2, np.asarray(amplitudes, dtype=float)


# Peaks of each half period

@pytest.mark.parametrize("jitter", [0.0, 0.2])
def test_peaks_of_constant_sinusoid(jitter):
    time = sampled(40 * PERIOD, jitter)
    times, amplitudes = envelope.peaks(time, carrier(time, 1e-3))

    # Skip the peak at 0.19 periods, which lies before the first crossing
    expected = (0.75 - PHASE / (2 * math.pi) + 0.5 * np.arange(times.size)) * PERIOD
    print(f"jitter {jitter:.0%}: {times.size} peaks, worst amplitude error "
          f"{np.max(np.abs(amplitudes / 1e-3 - 1)):.2e}, worst time error "
          f"{np.max(np.abs(times - expected)) * 1e12:.2f} ps")
    assert times.size == 79
    assert np.max(np.abs(amplitudes / 1e-3 - 1)) < 2e-4
    assert np.max(np.abs(times - expected)) < 0.02 * PERIOD


@pytest.mark.parametrize("positive, negative", [(1.0, 0.5), (0.5, 1.0)])
def test_peaks_of_unequal_half_periods(positive, negative):
    time = sampled(10 * PERIOD)
    wave = np.sin(2 * math.pi * FREQUENCY * time + PHASE)
    times, amplitudes = envelope.peaks(time, np.where(wave > 0, positive * wave, negative * wave))
    signs = np.sign(np.sin(2 * math.pi * FREQUENCY * times + PHASE))
    expected = np.where(signs > 0, positive, negative)
    print(f"lobes {positive} and {negative}: peaks {np.round(amplitudes[:4], 5)}")
    assert np.max(np.abs(amplitudes / expected - 1)) < 2e-4


def stretched(halves, index, fraction):
    """Return a sine of `halves` half periods whose half period `index` is longer by `fraction`"""
    lengths = np.full(halves, PERIOD / 2)
    lengths[index] *= 1 + fraction
    knots = np.concatenate([[0.0], np.cumsum(lengths)])
    time = sampled(knots[-1])
    phase = np.interp(time, knots, 0.5 * np.arange(halves + 1))

    # Start the sine just past zero so that its crossings fall on the knots
    return time, np.sin(2 * math.pi * phase + 1e-3)


@pytest.mark.parametrize("fraction", [0.24, -0.24])
def test_half_period_inside_spread_passes(fraction):
    time, current = stretched(30, 11, fraction)
    times, amplitudes = envelope.peaks(time, current)
    print(f"half period {fraction:+.0%}: {times.size} peaks")
    assert times.size == 28


@pytest.mark.parametrize("fraction", [0.26, -0.26])
def test_half_period_past_spread_fails(fraction):
    time, current = stretched(30, 11, fraction)
    with pytest.raises(MeasureError, match="half period differs") as error:
        envelope.peaks(time, current)
    print(f"half period {fraction:+.0%}: {error.value}")


def test_peaks_of_chatter_fail():
    # Add a dip through zero that makes two short half periods
    time = sampled(10 * PERIOD)
    current = carrier(time, 1.0)
    current[120:123] = -0.1 * np.sign(current[121])
    with pytest.raises(MeasureError, match="half period differs") as error:
        envelope.peaks(time, current)
    print(error.value)


@pytest.mark.parametrize("garble", ["nan", "time back", "unequal", "empty", "flat", "text"])
def test_peaks_of_garbled_record_fail(garble):
    time = sampled(10 * PERIOD)
    current = carrier(time, 1.0)
    if garble == "nan":
        current[100] = np.nan
    elif garble == "time back":
        time[100], time[101] = time[101], time[100]
    elif garble == "unequal":
        current = current[:-1]
    elif garble == "empty":
        time, current = np.array([]), np.array([])
    elif garble == "flat":
        current = np.zeros_like(time)
    else:
        current = ["overflow"] * time.size
    with pytest.raises(MeasureError) as error:
        envelope.peaks(time, current)
    print(f"{garble}: {error.value}")


@pytest.mark.parametrize("garble, message", [
    ("nan time", "time in the record is not a finite number"),
    ("infinite time", "time in the record is not a finite number"),
    ("time repeated", "does not rise"),
    ("time back", "does not rise"),
    ("infinite current", "current in the record is not a finite number"),
    ("current one short", "differ in shape"),
    ("time in two columns", "at least two times"),
    ("one point", "at least two times"),
    ("text time", "not numbers"),
])
def test_check_record_of_garbled_record_fails(garble, message):
    time = sampled(2 * PERIOD)
    current = carrier(time, 1.0)
    if garble == "nan time":
        time[20] = np.nan
    elif garble == "infinite time":
        time[-1] = np.inf
    elif garble == "time repeated":
        time[21] = time[20]
    elif garble == "time back":
        time[20], time[21] = time[21], time[20]
    elif garble == "infinite current":
        current[0] = -np.inf
    elif garble == "current one short":
        current = current[1:]
    elif garble == "time in two columns":
        time, current = time.reshape(2, -1), current.reshape(2, -1)
    elif garble == "one point":
        time, current = time[:1], current[:1]
    else:
        time = ["1n"] * time.size
    with pytest.raises(MeasureError, match=message) as error:
        envelope.check_record(time, current)
    print(f"{garble}: {error.value}")


def test_check_record_of_two_points_passes():
    time, current = envelope.check_record([0, 1e-9], [0, 1e-9])
    print(f"two points: time {time}, current {current}")
    assert time.dtype == current.dtype == np.float64
    assert time.size == current.size == 2


# Growth rate

@pytest.mark.parametrize("jitter", [0.0, 0.2])
def test_growth_rate_of_exponential_sinusoid(jitter):
    rate = 39.5e3
    time = sampled(20e-6, jitter)
    times, amplitudes = envelope.peaks(time, carrier(time, 1e-9 * np.exp(rate * time)))
    found = envelope.growth_rate(times, amplitudes, 1e-6, 19e-6)
    print(f"jitter {jitter:.0%}: growth rate {found:.2f} /s against {rate:.2f} /s, "
          f"{(found / rate - 1) * 100:+.4f}%")
    assert found == pytest.approx(rate, rel=1e-3)


def window(times, first, count):
    """Return a window whose edges lie between peaks and that holds `count` peaks from index `first`"""
    return (times[first - 1] + times[first]) / 2, (times[first + count - 1] + times[first + count]) / 2


def test_window_of_least_peaks_passes():
    times, amplitudes = half_periods(200, np.exp(np.arange(200) * 1e-3))
    start, stop = window(times, 10, envelope.MINIMUM_PEAKS)
    found = envelope.growth_rate(times, amplitudes, start, stop)
    print(f"{envelope.MINIMUM_PEAKS} peaks: {found:.1f} /s")
    assert found == pytest.approx(1e-3 / (PERIOD / 2))


def test_window_one_peak_short_fails():
    times, amplitudes = half_periods(200, np.exp(np.arange(200) * 1e-3))
    start, stop = window(times, 10, envelope.MINIMUM_PEAKS - 1)
    with pytest.raises(MeasureError, match=f"{envelope.MINIMUM_PEAKS - 1} peaks in the window, "
                                           f"at least {envelope.MINIMUM_PEAKS} needed"):
        envelope.growth_rate(times, amplitudes, start, stop)


@pytest.mark.parametrize("start, stop", [(-1e-12, 50 * PERIOD), (PERIOD, 99.5 * PERIOD + 1e-12)])
def test_window_outside_record_fails(start, stop):
    times, amplitudes = half_periods(200, np.ones(200))
    with pytest.raises(MeasureError, match="cover"):
        envelope.growth_rate(times, amplitudes, start, stop)


def test_empty_window_fails():
    times, amplitudes = half_periods(200, np.ones(200))
    with pytest.raises(MeasureError, match="empty"):
        envelope.growth_rate(times, amplitudes, 50 * PERIOD, 50 * PERIOD)


@pytest.mark.parametrize("start", [math.nan, None])
def test_window_not_a_number_fails(start):
    times, amplitudes = half_periods(200, np.ones(200))
    with pytest.raises(MeasureError, match="start"):
        envelope.growth_rate(times, amplitudes, start, 50 * PERIOD)


@pytest.mark.parametrize("minimum", [1, 0, 2.5])
def test_least_below_two_peaks_is_refused(minimum):
    times, amplitudes = half_periods(200, np.ones(200))
    with pytest.raises(MeasureError, match="minimum"):
        envelope.growth_rate(times, amplitudes, times[1], times[-2], minimum=minimum)


@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_amplitude_not_positive_fails(value):
    times, amplitudes = half_periods(200, np.ones(200))
    amplitudes[150] = value
    with pytest.raises(MeasureError, match="not positive"):
        envelope.growth_rate(times, amplitudes, times[1], times[-2])


def test_amplitude_not_positive_outside_window_is_ignored():
    times, amplitudes = half_periods(200, np.ones(200))
    amplitudes[0] = 0.0
    assert envelope.growth_rate(times, amplitudes, times[1], times[-1]) == pytest.approx(0.0, abs=1e-9)


def garbled(times, amplitudes, garble):
    """Return peak arrays spoilt in one of four ways"""
    if garble == "nan":
        amplitudes[100] = np.nan
    elif garble == "time back":
        times[100], times[101] = times[101], times[100]
    elif garble == "unequal":
        amplitudes = amplitudes[:-1]
    else:
        times, amplitudes = np.array([]), np.array([])
    return times, amplitudes


@pytest.mark.parametrize("garble", ["nan", "time back", "unequal", "empty"])
def test_growth_rate_of_garbled_peaks_fails(garble):
    times, amplitudes = half_periods(200, np.ones(200))
    times, amplitudes = garbled(times, amplitudes, garble)
    with pytest.raises(MeasureError) as error:
        envelope.growth_rate(times, amplitudes, 0.0, 1e-9)
    print(f"{garble}: {error.value}")


# Steady amplitude

def test_steady_amplitude_of_plateau():
    rate = 2.3e6
    time = sampled(logistic_instant(0.9, rate) + 300 * PERIOD)
    times, amplitudes = envelope.peaks(time, carrier(time, logistic(time, rate)))
    found = envelope.steady_amplitude(times, amplitudes, 50)
    print(f"steady amplitude {found:.6f} against 1")
    assert found == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("rate", [1e5, -1e5])
def test_steady_amplitude_of_rising_or_falling_record_fails(rate):
    time = sampled(200 * PERIOD)
    times, amplitudes = envelope.peaks(time, carrier(time, np.exp(rate * time)))
    with pytest.raises(MeasureError, match="not settled") as error:
        envelope.steady_amplitude(times, amplitudes, 50)
    print(f"rate {rate:+g} /s: {error.value}")


@pytest.mark.parametrize("late", [1.0099, 0.9901])
def test_steady_amplitude_inside_spread_passes(late):
    times, amplitudes = half_periods(100, [1.0] * 50 + [late] * 50)
    assert envelope.steady_amplitude(times, amplitudes, 50) == pytest.approx((1 + late) / 2)


@pytest.mark.parametrize("late", [1.0101, 0.9899])
def test_steady_amplitude_past_spread_fails(late):
    times, amplitudes = half_periods(100, [1.0] * 50 + [late] * 50)
    with pytest.raises(MeasureError, match="not settled"):
        envelope.steady_amplitude(times, amplitudes, 50)


def test_steady_amplitude_of_short_record_fails():
    times, amplitudes = half_periods(99, np.ones(99))
    with pytest.raises(MeasureError, match="99 peaks, 100 needed"):
        envelope.steady_amplitude(times, amplitudes, 50)


@pytest.mark.parametrize("periods", [0, -1, 2.5, True])
def test_steady_amplitude_of_bad_count_fails(periods):
    times, amplitudes = half_periods(100, np.ones(100))
    with pytest.raises(MeasureError, match="whole number"):
        envelope.steady_amplitude(times, amplitudes, periods)


# Hold at or above a level

def test_hold_start_of_rise_to_plateau():
    rate = 2.3e6
    instant = logistic_instant(0.9, rate)
    time = sampled(instant + 80 * PERIOD)
    times, amplitudes = envelope.peaks(time, carrier(time, logistic(time, rate)))
    found = envelope.hold_start(times, amplitudes, 0.9)
    print(f"hold from {found * 1e6:.5f} us, envelope reaches 0.9 at {instant * 1e6:.5f} us, "
          f"{(found - instant) / PERIOD:+.3f} periods")
    assert abs(found - instant) < PERIOD


@pytest.mark.parametrize("after, holds", [(49.5, False), (50.75, True)])
def test_hold_at_end_of_record(after, holds):
    rate = 2.3e6
    instant = logistic_instant(0.9, rate)
    time = sampled(instant + after * PERIOD)
    times, amplitudes = envelope.peaks(time, carrier(time, logistic(time, rate)))
    if holds:
        found = envelope.hold_start(times, amplitudes, 0.9)
        print(f"record ends {after} periods after the level: hold from {found * 1e6:.5f} us")
        assert abs(found - instant) < PERIOD
    else:
        with pytest.raises(MeasureError, match="100 needed for 50 periods") as error:
            envelope.hold_start(times, amplitudes, 0.9)
        print(f"record ends {after} periods after the level: {error.value}")


@pytest.mark.parametrize("count, holds", [(100, True), (99, False)])
def test_hold_of_exact_count(count, holds):
    times, amplitudes = half_periods(10 + count, [0.5] * 10 + [1.0] * count)
    if holds:
        assert envelope.hold_start(times, amplitudes, 0.9) == pytest.approx(times[9] + 0.8 * (times[10] - times[9]))
    else:
        with pytest.raises(MeasureError, match=f"for at most {count} half periods"):
            envelope.hold_start(times, amplitudes, 0.9)


def dipped(time, start, periods):
    """Return a unit envelope that drops to 0.8 for `periods` periods from `start`"""
    return np.where((time >= start) & (time < start + periods * PERIOD), 0.8, 1.0)


def test_hold_broken_by_dip_starts_after_it():
    rate = 2.3e6
    instant = logistic_instant(0.9, rate)
    dip = instant + 20.3 * PERIOD
    time = sampled(dip + 60 * PERIOD)
    times, amplitudes = envelope.peaks(time, carrier(time, logistic(time, rate) * dipped(time, dip, 1)))
    found = envelope.hold_start(times, amplitudes, 0.9)
    print(f"dip of one period from {dip * 1e6:.5f} us: hold from {found * 1e6:.5f} us, "
          f"{(found - dip - PERIOD) / PERIOD:+.3f} periods from the end of the dip")
    assert abs(found - (dip + PERIOD)) < PERIOD


def test_dip_after_hold_is_ignored():
    rate = 2.3e6
    instant = logistic_instant(0.9, rate)
    dip = instant + 55.3 * PERIOD
    time = sampled(dip + 60 * PERIOD)
    times, amplitudes = envelope.peaks(time, carrier(time, logistic(time, rate) * dipped(time, dip, 1)))
    found = envelope.hold_start(times, amplitudes, 0.9)
    print(f"dip 55 periods after the level: hold from {found * 1e6:.5f} us, reached at {instant * 1e6:.5f} us")
    assert abs(found - instant) < PERIOD


def test_growth_short_of_level_fails():
    rate = 2.3e6
    time = sampled(logistic_instant(0.8, rate, plateau=0.85) + 100 * PERIOD)
    times, amplitudes = envelope.peaks(time, carrier(time, logistic(time, rate, plateau=0.85)))
    with pytest.raises(MeasureError, match="never reaches") as error:
        envelope.hold_start(times, amplitudes, 0.9)
    print(error.value)


def test_hold_from_first_peak_fails():
    times, amplitudes = half_periods(120, np.ones(120))
    with pytest.raises(MeasureError, match="first peak"):
        envelope.hold_start(times, amplitudes, 0.9)


@pytest.mark.parametrize("periods", [0, 2.5, True])
def test_hold_of_bad_count_fails(periods):
    times, amplitudes = half_periods(120, [0.5] * 10 + [1.0] * 110)
    with pytest.raises(MeasureError, match="whole number"):
        envelope.hold_start(times, amplitudes, 0.9, periods)


@pytest.mark.parametrize("level", [0.0, -0.9, math.nan, math.inf, "0.9x", None])
def test_hold_of_bad_level_fails(level):
    times, amplitudes = half_periods(120, [0.5] * 10 + [1.0] * 110)
    with pytest.raises(MeasureError, match="level"):
        envelope.hold_start(times, amplitudes, level)


@pytest.mark.parametrize("garble", ["nan", "time back", "unequal", "empty"])
def test_hold_of_garbled_peaks_fails(garble):
    times, amplitudes = half_periods(120, [0.5] * 10 + [1.0] * 110)
    times, amplitudes = garbled(times, amplitudes, garble)
    with pytest.raises(MeasureError) as error:
        envelope.hold_start(times, amplitudes, 0.9)
    print(f"{garble}: {error.value}")


# Trapezoidal growth factor

def test_growth_factor_by_hand():
    # x = pi 38.4e6 1e-9 = 0.1206372, x^2 = 0.0145533, 1 / 1.0145533 = 0.985655
    factor = ringdown.trapezoid_growth_factor(38.4e6, 1e-9)
    print(f"growth factor at 1 ns: {factor:.6f}, {(1 - factor) * 100:.3f}% low")
    assert factor == pytest.approx(0.985655, abs=1e-6)
    assert ringdown.trapezoid_growth_factor(38.4e6, 0.0) == 1.0


def test_growth_factor_against_trapezoidal_integration():
    sigma, omega, step = 39.5e3, 2 * math.pi * FREQUENCY, 1e-9
    eigenvalue = sigma + 1j * omega

    # Solve the implicit step x' = x + h/2 (lambda x + lambda x') once, as it is linear, and apply it
    gain = (1 + eigenvalue * step / 2) / (1 - eigenvalue * step / 2)
    count = 20000
    time = np.arange(count) * step
    state = 1e-9 * gain ** np.arange(count)

    # Compare the growth of |x| and of the sampled envelope with the factor
    factor = ringdown.trapezoid_growth_factor(FREQUENCY, step)
    exact = np.polyfit(time, np.log(np.abs(state)), 1)[0] / sigma
    times, amplitudes = envelope.peaks(time, state.real)
    measured = envelope.growth_rate(times, amplitudes, 1e-6, 19e-6) / sigma
    print(f"factor {factor:.6f}, |x| grows by {exact:.6f}, peaks grow by {measured:.6f} of sigma")
    assert exact == pytest.approx(factor, rel=1e-3)
    assert measured == pytest.approx(factor, rel=1e-3)


# Reading a wrdata record

def test_read_record():
    time, current = envelope.read_record(CASES / "startup_record.txt")
    print(f"read {time.size} points, last {current[-1]:.4e} A at {time[-1]:.1e} s")
    assert time.size == current.size == 5
    assert time[-1] == pytest.approx(4e-9)
    assert current[1] == pytest.approx(1e-9 * math.sin(2 * math.pi * 38.4e6 * 1e-9), rel=1e-7)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name", ["startup_missing.txt", "startup_empty.txt", "startup_one_point.txt",
                                  "startup_three_columns.txt", "startup_text.txt"])
def test_read_garbled_record_fails(name):
    with pytest.raises(MeasureError, match="start-up record") as error:
        envelope.read_record(CASES / name)
    print(f"{name}: {error.value}")
