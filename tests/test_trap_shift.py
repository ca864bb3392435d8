"""Tests of the trapezoidal resonance shift and the zero-crossing measure"""

import math

import numpy as np
import pytest

from hadris import crystal, ringdown
from hadris.measure import MeasureError
from hadris.spice import SimulationError

FREQUENCY = 38.4e6
PERIOD = 1 / FREQUENCY


def sine(periods, phase=0.3, points=1000, frequency=FREQUENCY):
    """Return a sampled sine of a whole number of periods with a phase offset in radians"""
    time = np.linspace(0, periods / frequency, periods * points + 1)
    return time, np.sin(2 * math.pi * frequency * time + phase)


def warped(periods, changes, points=10000):
    """Return a sine whose listed periods are stretched by the given fractions"""
    lengths = np.full(periods, PERIOD)
    for index, fraction in changes.items():
        lengths[index] *= 1 + fraction
    knots = np.concatenate([[0.0], np.cumsum(lengths)])
    time = np.linspace(0, knots[-1], periods * points + 1)
    phase = np.interp(time, knots, np.arange(periods + 1))
    return time, np.sin(2 * math.pi * phase + 1e-3)


# Crossings of a synthetic sine

@pytest.mark.parametrize("edge, first", [("rising", 1.0), ("falling", 0.5)])
def test_crossings_on_both_edges(edge, first):
    # sin(2 pi f t + phase) rises through zero at (k - phase / 2 pi) T and falls half a period later
    phase = 0.3
    time, value = sine(20, phase)
    found = ringdown.crossings(time, value, edge)
    expected = (first - phase / (2 * math.pi) + np.arange(20)) * PERIOD
    print(f"{edge}: first crossing {found[0] * 1e9:.4f} ns, expected {expected[0] * 1e9:.4f} ns")
    assert found.size == 20
    assert np.max(np.abs(found - expected)) < 1e-6 * PERIOD


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_frequency_of_synthetic_sine(edge):
    time, value = sine(40)
    found = ringdown.crossing_frequency(time, value, 2 * PERIOD, 38 * PERIOD, edge=edge)
    print(f"{edge}: {found:.3f} Hz against {FREQUENCY:.3f} Hz")
    assert found == pytest.approx(FREQUENCY, rel=1e-9)


def test_frequency_of_coarse_sine():
    # Sample at 1 ns, as the bench does, with a decaying amplitude
    time = np.arange(0, 4e-6, 1e-9)
    value = np.exp(-time / 95e-6) * np.sin(2 * math.pi * FREQUENCY * time + 1.0)
    found = ringdown.crossing_frequency(time, value, 0.5e-6, 4e-6 - 1e-9)
    print(f"1 ns samples: {(found / FREQUENCY - 1) * 1e6:+.4f} ppm")
    assert found == pytest.approx(FREQUENCY, rel=0.1e-6)


def test_unknown_edge_raises():
    time, value = sine(10)
    with pytest.raises(ValueError):
        ringdown.crossings(time, value, "both")


# Too few crossings and windows

def test_exactly_minimum_crossings_passes():
    time, value = sine(10)
    start, stop = 0.5 * PERIOD, 5.5 * PERIOD
    found = ringdown.crossings(time, value)
    assert np.count_nonzero((found >= start) & (found <= stop)) == 5
    assert ringdown.crossing_frequency(time, value, start, stop, minimum=5) == pytest.approx(FREQUENCY)


def test_one_crossing_short_of_minimum_raises():
    time, value = sine(10)
    with pytest.raises(MeasureError, match="crossings"):
        ringdown.crossing_frequency(time, value, 0.5 * PERIOD, 5.5 * PERIOD, minimum=6)


def test_record_of_two_periods_raises():
    time, value = sine(2, phase=0.3)
    with pytest.raises(MeasureError, match="crossings"):
        ringdown.crossing_frequency(time, value)


def test_flat_record_raises():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="crossings"):
        ringdown.crossing_frequency(time, np.zeros_like(time))


@pytest.mark.parametrize("minimum", [2, 3.5, True, "4"])
def test_minimum_below_three_or_not_whole_is_refused(minimum):
    time, value = sine(10)
    with pytest.raises(MeasureError):
        ringdown.crossing_frequency(time, value, minimum=minimum)


@pytest.mark.parametrize("spread", [float("nan"), -0.01, None])
def test_bad_spread_is_refused(spread):
    # A NaN spread would make every period pass its comparison
    time, value = sine(10)
    with pytest.raises(MeasureError):
        ringdown.crossing_frequency(time, value, spread=spread)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5 * PERIOD), (PERIOD, 10 * PERIOD + 1e-12)])
def test_window_outside_record_raises(start, stop):
    time, value = sine(10)
    with pytest.raises(MeasureError, match="cover"):
        ringdown.crossing_frequency(time, value, start, stop)


def test_empty_window_raises():
    time, value = sine(10)
    with pytest.raises(MeasureError, match="empty"):
        ringdown.crossing_frequency(time, value, 5 * PERIOD, 5 * PERIOD)


# Garbled records

def test_not_a_number_raises():
    time, value = sine(10)
    value[5000] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        ringdown.crossing_frequency(time, value)


def test_time_going_back_raises():
    time, value = sine(10)
    time[5000], time[5001] = time[5001], time[5000]
    with pytest.raises(MeasureError, match="time"):
        ringdown.crossing_frequency(time, value)


def test_unequal_lengths_raise():
    time, value = sine(10)
    with pytest.raises(MeasureError, match="shape"):
        ringdown.crossing_frequency(time, value[:-1])


def test_single_point_raises():
    with pytest.raises(MeasureError):
        ringdown.crossing_frequency([0.0], [1.0])


def test_chatter_raises():
    # Add a spike that makes two extra crossings in one period
    time, value = sine(10)
    value[4250:4260] = -0.5
    with pytest.raises(MeasureError, match="period"):
        ringdown.crossing_frequency(time, value)


# Irregular periods, just inside and just past the 1% spread

@pytest.mark.parametrize("changes", [{3: 0.009}, {3: -0.009}, {3: 0.005, 12: 0.009}, {3: 0.009, 12: 0.005}])
def test_spread_inside_limit_passes(changes):
    time, value = warped(16, changes)
    assert ringdown.crossing_frequency(time, value) == pytest.approx(FREQUENCY, rel=2e-3)


@pytest.mark.parametrize("changes", [{3: 0.011}, {3: -0.011}, {3: 0.005, 12: 0.011}, {3: 0.011, 12: 0.005}])
def test_spread_past_limit_raises(changes):
    time, value = warped(16, changes)
    with pytest.raises(MeasureError, match="period"):
        ringdown.crossing_frequency(time, value)


# Formula and deck

def test_formula_by_hand():
    # omega h = 2 pi 38.4e6 1e-9 = 0.241274, squared 0.0582130, over 12 is 4851 ppm
    assert ringdown.trapezoid_shift(38.4e6, 1e-9) * 1e6 == pytest.approx(-4851.1, abs=0.1)
    assert ringdown.trapezoid_shift(38.4e6, 0.2e-9) == pytest.approx(ringdown.trapezoid_shift(38.4e6, 1e-9) / 25)


def test_discrete_shift_by_hand():
    # x = pi 38.4e6 1e-9 = 0.1206372, atan(x) / x - 1 = -x^2 / 3 + x^4 / 5 - x^6 / 7 ...
    # = -4851.1 + 42.4 - 0.4 = -4809.2 ppm
    assert ringdown.trapezoid_shift_discrete(38.4e6, 1e-9) * 1e6 == pytest.approx(-4809.2, abs=0.1)
    assert ringdown.trapezoid_shift_discrete(38.4e6, 1e-12) == pytest.approx(
        ringdown.trapezoid_shift(38.4e6, 1e-12), rel=1e-5)


def test_deck_uses_trapezoidal_steps():
    text = ringdown.deck(0.2e-9)
    assert ".options method=trap" in text
    assert ".tran 200p 4u 0 200p" in text
    assert ".subckt crystal a b" in text


def test_missing_record_raises(tmp_path):
    with pytest.raises(SimulationError, match="no ring-down record"):
        ringdown.read_record(tmp_path / "ringdown.txt")


def test_stale_record_is_not_read(tmp_path, monkeypatch):
    # A run that writes no record must fail even with an old record in its folder
    time, value = sine(200)
    np.savetxt(tmp_path / ringdown.RECORD, np.column_stack([time, value]))
    monkeypatch.setattr(ringdown, "run", lambda *arguments, **options: {"points": 1.0})
    with pytest.raises(SimulationError, match="no ring-down record"):
        ringdown.measure(1e-9, tmp_path)


@pytest.mark.parametrize("text", ["0 1\n1e-9 oops\n", "0 1 2\n1e-9 1 2\n", "0 1\n"])
def test_garbled_record_raises(tmp_path, text):
    path = tmp_path / "ringdown.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        ringdown.read_record(path)


# Ring-down in ngspice against -(omega h)^2 / 12

STEPS = [1e-9, 0.2e-9]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    results = {}
    for step in STEPS:
        print(f"\nringing the crystal copy at a maximum step of {step * 1e9:g} ns")
        results[step] = ringdown.measure(step, tmp_path_factory.mktemp(f"ringdown_{step * 1e12:.0f}ps"))
    return results


# A 5% band catches a doubled or halved formula, a swapped sign, and a run at 0.9 ns for 1 ns
@pytest.mark.parametrize("step, tolerance", [(1e-9, 0.05), (0.2e-9, 0.05)])
def test_trapezoidal_shift_against_formula(runs, step, tolerance):
    result = runs[step]
    print(f"step {step * 1e9:g} ns: shift {result.shift_ppm:.1f} ppm, formula {result.formula_ppm:.1f} ppm, "
          f"mean step {result.mean_step * 1e9:.4f} ns, {result.crossings} crossings, {result.seconds:.2f} s")
    assert result.exact == pytest.approx(crystal.load_resonance(8e-12, 8e-12))
    assert result.mean_step == pytest.approx(step, rel=0.01)
    assert result.crossings >= ringdown.MINIMUM_CROSSINGS
    assert result.formula_ppm < 0
    assert result.shift_ppm == pytest.approx(result.formula_ppm, rel=tolerance)


@pytest.mark.parametrize("step", STEPS)
def test_trapezoidal_shift_against_discrete_rule(runs, step):
    # The formula's 0.9% gap at 1 ns is its next term, so the run must match the whole series
    result = runs[step]
    gap = result.shift_ppm - result.discrete_ppm
    print(f"step {step * 1e9:g} ns: shift {result.shift_ppm:.3f} ppm, discrete rule "
          f"{result.discrete_ppm:.3f} ppm, gap {gap:+.3f} ppm")
    assert abs(gap) < 1.0
