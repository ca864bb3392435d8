"""Ring, regrowth and outcome of the loop model, against hand results"""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from hadris import loop
from hadris.measure import MeasureError

CASES = Path(__file__).parent / "cases"

# A straight curve of 40 MHz/V from 20 MHz at 0 V, precharged at 1.2 V and clamped at 0.1 V
STRAIGHT = loop.Ring(levels=(0.0, 0.6, 1.2), frequencies=(20e6, 44e6, 68e6), precharge=1.2, clamp=0.1)
SLOPE = 40e6


def test_ring_follows_its_curve_and_inverts_it():
    assert STRAIGHT.frequency(0.3) == pytest.approx(32e6)
    assert STRAIGHT.level_of(38.4e6) == pytest.approx((38.4e6 - 20e6) / SLOPE)
    assert STRAIGHT.slope(0.9) == pytest.approx(SLOPE)
    with pytest.raises(MeasureError):
        STRAIGHT.level_of(70e6)


@pytest.mark.parametrize("change", [{"levels": (0.0, 0.6, 0.6)}, {"frequencies": (20e6, 44e6)},
                                    {"clamp": 1.2}, {"precharge": 1.3}, {"frequencies": (20e6, -1.0, 68e6)},
                                    {"up_over_down": 0.0}],
                         ids=["levels that repeat", "a frequency short", "clamp at the precharge",
                              "precharge past the curve", "negative frequency", "no up rate"])
def test_garbled_ring_fails(change):
    with pytest.raises(MeasureError):
        replace(STRAIGHT, **change)


def test_ring_sweep_holds_cal_then_discharges_at_the_coarse_rate_to_the_clamp():
    # Without cancellation the detector does not fire, so the sweep runs to the clamp
    settings = loop.Settings(adapt=0.5e-6, coarse_rate=3e12)
    f01 = loop.shifted_resonance(loop.TYPICAL)
    start = loop.aided_start(loop.TYPICAL, settings, 40e-6, ring=STRAIGHT)
    record = start.record
    assert not start.reversals

    # CAL holds the precharge frequency for 1 us
    inside = record.time < 0.99e-6
    assert np.all(record.frequency[inside] == pytest.approx(68e6))

    # The coarse rate at f_01 is the setting's, and the clamp comes after tau ln(V_pre / V_clamp)
    nominal = (f01 - 20e6) / SLOPE
    tau = nominal * SLOPE / 3e12
    rate = np.gradient(record.frequency, record.time)[np.argmin(np.abs(record.frequency - f01))]
    clamp_time = 1e-6 + tau * math.log(1.2 / 0.1)
    print(f"loop: coarse rate at f_01 {rate / 1e12:.3f} MHz/us, clamp at {start.clamped * 1e6:.3f} us "
          f"against {clamp_time * 1e6:.3f} us by hand")
    assert rate == pytest.approx(-3e12, rel=0.01)
    assert start.clamped == pytest.approx(clamp_time, rel=0.01)
    assert start.ready == pytest.approx(start.clamped + 0.5e-6, rel=1e-3)
    assert record.frequency[-1] == pytest.approx(20e6 + 0.1 * SLOPE)


def test_ring_fine_sweep_moves_up_and_down_at_its_rates():
    ring = replace(STRAIGHT, up_over_down=1.2)
    circuit = loop.trim(loop.TYPICAL, 68e6, over=0.1)
    start = loop.aided_start(circuit, loop.Settings(adapt=6e-6), 20e-6, ring=ring)
    times = [time for time, _ in start.reversals]
    assert len(times) >= 3
    record = start.record
    rates = []
    for begin, end in zip(times[:2], times[1:3]):
        inside = (record.time > begin + 0.05e-6) & (record.time < end - 0.05e-6)
        rates.append(np.polyfit(record.time[inside], record.frequency[inside], 1)[0])
    print(f"loop: fine rates after the first two reversals {[round(rate / 1e12, 4) for rate in rates]} MHz/us")
    assert rates[0] == pytest.approx(1.2e12, rel=1e-3)
    assert rates[1] == pytest.approx(-1e12, rel=1e-3)


def test_ring_scale_moves_the_precharge_frequency():
    settings = loop.Settings(adapt=0.5e-6, ring=0.8)
    start = loop.aided_start(loop.TYPICAL, settings, 0.5e-6, ring=STRAIGHT)
    assert start.record.frequency[-1] == pytest.approx(0.8 * 68e6)


def test_garbled_ring_argument_fails():
    with pytest.raises(MeasureError):
        loop.aided_start(loop.TYPICAL, loop.Settings(), 1e-6, ring=(0.0, 1.0))


def test_tuning_table_reads_each_corner():
    curves = loop.read_tuning(CASES / "loop_tuning.csv")
    assert curves["tt"] == ((0.0, 0.6, 1.2), (20e6, 44e6, 68e6))
    ring = loop.Ring(*curves["flat"], precharge=1.2, clamp=0.1)
    with pytest.raises(MeasureError):
        ring.level_of(38.4e6)


@pytest.mark.parametrize("text", ["corner,vctrl_v\ntt,0\n", "corner,vctrl_v,frequency_mhz\ntt,0,twenty\n",
                                  "corner,vctrl_v,frequency_mhz\ntt,0\n", "corner,vctrl_v,frequency_mhz\n"],
                         ids=["bad header", "text frequency", "short row", "no rows"])
def test_garbled_tuning_table_fails(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        loop.read_tuning(path)
    with pytest.raises(MeasureError):
        loop.read_tuning(tmp_path / "missing.csv")


@pytest.fixture(scope="module")
def regrowth():
    return loop.read_regrowth(CASES / "loop_regrowth.csv")


def test_regrowth_interpolates_between_levels_and_toward_the_hold(regrowth):
    table = regrowth["tt"]
    assert table.steady == pytest.approx(1e-3)
    assert table.plain_time == pytest.approx(300e-6)
    assert table.to_hold(300e-6) == pytest.approx(120e-6)
    assert table.to_hold(400e-6) == pytest.approx(110e-6)
    assert table.to_hold(850e-6) == pytest.approx(20e-6)
    hold = 0.9 * table.steady
    assert table.to_hold(hold) == 0.0
    assert table.to_hold(hold * (1 - 1e-9)) > 0.0


def test_regrowth_below_the_table_grows_at_the_small_signal_rate(regrowth):
    table = regrowth["tt"]
    growth = math.log(0.9e-3 / 1e-9) / 300e-6
    assert table.to_hold(10e-6) == pytest.approx(150e-6 + math.log(10) / growth)


def test_regrowth_keeps_each_corner_apart(regrowth):
    assert regrowth["slow"].to_hold(100e-6) == pytest.approx(200e-6)
    assert regrowth["tt"].to_hold(100e-6) == pytest.approx(150e-6)


@pytest.mark.parametrize("change", [{"times": (150e-6, 160e-6, 100e-6, 40e-6)}, {"levels": (100e-6, 300e-6, 500e-6)},
                                    {"levels": (100e-6, 300e-6, 500e-6, 950e-6)}, {"steady": float("nan")},
                                    {"times": (150e-6, 120e-6, 100e-6, -1.0)}],
                         ids=["time that rises", "a level short", "level past the hold", "nan steady",
                              "negative time"])
def test_garbled_regrowth_fails(regrowth, change):
    with pytest.raises(MeasureError):
        replace(regrowth["tt"], **change)


@pytest.mark.parametrize("text", ["corner,steady_ua\n", "corner,steady_ua,short_time_us,level_ua,regrowth_us\n"
                                  "tt,1000,300,100\n", "corner,steady_ua,short_time_us,level_ua,regrowth_us\n"
                                  "tt,1000,300,100,150\ntt,999,300,300,120\n"],
                         ids=["bad header", "short row", "steady that moves"])
def test_garbled_regrowth_table_fails(tmp_path, text):
    path = tmp_path / "regrowth.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        loop.read_regrowth(path)


def made_start(current, ready=20e-6):
    """Return a Start whose motional current rises linearly to `current` at ready, sampled four times a period"""
    time = np.arange(0.0, ready + 1e-12, 1 / (4 * 38.4e6))
    motional = current * time / ready * np.sin(2 * math.pi * 38.4e6 * time)
    record = loop.Record(time, motional, np.zeros_like(time), np.zeros_like(time))
    return loop.Start(38.4e6, (), ready, current, record)


def test_outcome_adds_the_regrowth_and_the_lead(regrowth):
    result = loop.outcome(made_start(500e-6), regrowth["tt"], lead=8e-6)
    assert result.ready == pytest.approx(28e-6)
    assert result.hold == pytest.approx(128e-6)
    assert result.reached == pytest.approx(128e-6)
    assert result.ratio == pytest.approx(128e-6 / 300e-6)


def test_outcome_above_the_hold_level_takes_the_first_crossing(regrowth):
    # The envelope rises linearly to 1 mA at 20 us, so it first passes 0.9 mA near 18 us
    result = loop.outcome(made_start(1e-3), regrowth["tt"])
    assert result.hold == pytest.approx(20e-6)
    assert result.reached == pytest.approx(18e-6, rel=0.001)
    assert result.reached < result.hold


def test_outcome_of_a_run_without_ready_fails(regrowth):
    start = replace(made_start(500e-6), ready=None)
    with pytest.raises(MeasureError):
        loop.outcome(start, regrowth["tt"])
    with pytest.raises(MeasureError):
        loop.outcome(made_start(500e-6), regrowth["tt"], lead=float("inf"))


def test_measured_ring_reaches_f01_when_vco_sweep_does():
    # vco_sweep at tt on the extracted xo_vco of commit df7bfa6: 7.19 us from en to 38.398 MHz at 3.124 MHz/us
    levels, frequencies = loop.read_tuning(Path(__file__).parents[1] / "doc/xo_vco_tuning.csv")["tt"]
    ring = loop.Ring(levels, frequencies, precharge=levels[-1], clamp=0.124)
    settings = loop.Settings(adapt=0.5e-6, coarse_rate=3.124e12, calibration=1e-6)
    start = loop.aided_start(loop.TYPICAL, settings, 9e-6, ring=ring)
    record = start.record
    passed = record.time[np.nonzero(record.frequency <= 38.398e6)[0][0]] - settings.calibration
    print(f"loop: the measured ring at tt passes 38.398 MHz {passed * 1e6:.2f} us after CAL, against 7.19 us")
    assert passed == pytest.approx(7.19e-6, rel=0.02)
