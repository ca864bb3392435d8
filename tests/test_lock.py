"""Lock measure and the aided run's stop rule, on records made by hand"""

import math

import numpy as np
import pytest

from hadris import lock
from hadris.measure import MeasureError

F01 = 38.4e6
SPAN = 40e-6


def crossings(frequency=F01, span=SPAN):
    """Rising zero crossings of a passive copy at a fixed frequency"""
    return np.arange(0.0, span, 1 / frequency)


def ring_edges(reversals, offsets_ppm, span=SPAN):
    """Rising edges of a ring that holds each reversal's frequency for 0.5 us around it and f_01 elsewhere"""
    edges, time = [], 0.0
    while time < span:
        edges.append(time)
        frequency = F01
        for middle, offset in zip(reversals, offsets_ppm):
            if abs(time - middle) < 0.25e-6:
                frequency = F01 * (1 + offset * 1e-6)
        time += 1 / frequency
    return np.array(edges)


REVERSALS = [5e-6, 10e-6, 15e-6, 20e-6, 25e-6, 30e-6]


def decide(fine, first=20000.0):
    result = lock.decide([first, *fine])
    print(f"lock: fine reversals {fine} ppm, centres {[round(c, 1) for c in result.centres_ppm]}, "
          f"locked {result.locked}, error {result.error_ppm}")
    return result


def test_reversal_offsets_come_from_the_window_around_each_reversal():
    offsets = [20000.0, -3000.0, 2500.0, -2000.0, 1800.0, -1500.0]
    found = lock.offsets(ring_edges(REVERSALS, offsets), crossings(), REVERSALS)
    print(f"lock: offsets {[round(value, 1) for value in found]} ppm")
    assert found == pytest.approx(offsets, abs=2.0)


def test_locked_case():
    result = decide([-3000.0, 2500.0, -2000.0, 1800.0, -1500.0])
    assert result.locked
    assert result.cycle == 0
    assert result.error_ppm == pytest.approx(max(abs(-3000 + 5000 - 2000) / 4, abs(2500 - 4000 + 1800) / 4))


def test_drifting_excursions_never_lock():
    # Every reversal lies 2000 ppm further up than the last, so the centres walk away
    result = decide([-1000.0, 3000.0, 3000.0, 7000.0, 7000.0, 11000.0])
    assert not result.locked


def test_fewer_than_four_fine_reversals_are_not_locked():
    result = decide([-300.0, 300.0, -300.0])
    assert not result.locked
    assert result.error_ppm is None


@pytest.mark.parametrize("last, locked", [(4996.0, True), (5004.0, False)])
def test_centre_just_past_the_band(last, locked):
    # The second centre is (1000 + 2 (-1000) + last) / 4 against the band of 1000 ppm
    result = decide([-1000.0, 1000.0, -1000.0, last])
    print(f"lock: second centre {result.centres_ppm[1]:.1f} ppm")
    assert result.locked is locked


@pytest.mark.parametrize("fine", [[-2000.0, 2000.0, -1400.0, 5200.0], [5200.0, -1400.0, 2000.0, -2000.0]],
                         ids=["small first", "large first"])
def test_unequal_cycles_in_both_orders(fine):
    # One centre lies at 150 ppm and the other at 1100 ppm, in either order
    result = decide(fine)
    worst = max(abs(centre) for centre in result.centres_ppm)
    assert not result.locked
    assert result.error_ppm == pytest.approx(worst)
    assert worst > lock.BAND_PPM


def test_reversals_that_do_not_alternate_are_not_locked():
    result = decide([-300.0, -300.0, 300.0, -300.0])
    assert not result.locked


def test_run_that_stops_undecided_is_judged_on_what_it_measured():
    # The record ends before the window of the last two reversals, so only three fine reversals count
    offsets = [20000.0, -300.0, 300.0, -300.0, 300.0, -300.0]
    edges = ring_edges(REVERSALS, offsets, span=22e-6)
    found = lock.offsets(edges, crossings(), REVERSALS)
    result = lock.decide(found)
    print(f"lock: {len(found)} reversals measured of {len(REVERSALS)}")
    assert len(found) == 4
    assert not result.locked


@pytest.mark.parametrize("edges, copy, reversals", [
    ([0.0, 1e-8, 1e-8, 3e-8], [0.0, 1e-8], [1e-8]),
    ([0.0, 1e-8, float("nan"), 3e-8], [0.0, 1e-8], [1e-8]),
    ([0.0, 1e-8, 2e-8, 3e-8], [0.0, 1e-8], [2e-8, 1e-8]),
    ([0.0, 1e-8, 2e-8, 3e-8], [0.0, 1e-8], ["late"]),
], ids=["edges repeat", "edge is nan", "reversals fall", "reversal is text"])
def test_garbled_record_fails(edges, copy, reversals):
    with pytest.raises(MeasureError):
        lock.offsets(edges, copy, reversals, periods=2)


def test_copy_that_misses_the_window_fails():
    edges = ring_edges(REVERSALS[:1], [0.0])
    with pytest.raises(MeasureError, match="passive copy crosses"):
        lock.offsets(edges, crossings(span=1e-6), REVERSALS[:1])


def test_garbled_offset_fails():
    with pytest.raises(MeasureError, match="not a finite number"):
        lock.decide([1000.0, -300.0, float("nan"), -300.0, 300.0])


# Stop rule: 0.9 I_ss of 900 uA from 100 uA at ready takes ln(8.1) / alpha
STEADY = 1e-3
ALPHA = 5e4
T_PLAIN = 400e-6


def test_remaining_time_is_the_growth_from_ready_to_the_hold_level():
    assert lock.remaining_time(100e-6, STEADY, ALPHA) == pytest.approx(math.log(9.0) / ALPHA)
    assert lock.remaining_time(0.95e-3, STEADY, ALPHA) == 0.0


@pytest.mark.parametrize("t_ready, stops", [(80e-6 - math.log(9.0) / ALPHA - 1e-7, False),
                                            (80e-6 - math.log(9.0) / ALPHA + 1e-7, True)])
def test_stop_rule_on_each_side(t_ready, stops):
    # 0.2 T_plain is 80 us
    decision = lock.must_stop(t_ready, 100e-6, STEADY, ALPHA, T_PLAIN)
    print(f"lock: ready at {t_ready * 1e6:.3f} us stops the run: {decision}")
    assert decision is stops


def test_current_at_the_hold_level_never_stops_a_run_in_time():
    assert not lock.must_stop(79e-6, 0.95e-3, STEADY, ALPHA, T_PLAIN)
    assert lock.must_stop(81e-6, 0.95e-3, STEADY, ALPHA, T_PLAIN)


@pytest.mark.parametrize("arguments", [(10e-6, 0.0, STEADY, ALPHA, T_PLAIN), (10e-6, 100e-6, STEADY, -ALPHA, T_PLAIN),
                                       (10e-6, 100e-6, STEADY, 0.0, T_PLAIN),
                                       (float("nan"), 100e-6, STEADY, ALPHA, T_PLAIN),
                                       (10e-6, 100e-6, "1m", ALPHA, T_PLAIN)],
                         ids=["no current", "falling growth", "no growth", "nan ready", "text amplitude"])
def test_stop_rule_refuses_garbled_inputs(arguments):
    with pytest.raises(MeasureError):
        lock.must_stop(*arguments)


@pytest.mark.parametrize("fine", [[2400.0, 1200.0, 1200.0, 1200.0, 800.0], [800.0, 1200.0, 1200.0, 1200.0, 2400.0]],
                         ids=["best pair last", "best pair first"])
def test_unlocked_run_reports_its_best_pair_in_both_orders(fine):
    # The centres are 1500, 1200 and 1100 ppm in one order, so the two pairs miss by 1500 and 1200 ppm
    result = decide(fine)
    assert not result.locked
    assert result.error_ppm == pytest.approx(1200.0)
