"""Plain start of xo_amp against equations (2) and (3)"""

import math

import numpy as np
import pytest

from hadris import bench, crystal, envelope, plain_start, ringdown
from hadris.measure import MeasureError

# Stop of the schematic run at tt. The hold of 0.9 I_ss falls near 450 us and
# the amplitude settles within 0.5% by 650 us.
SCHEMATIC_STOP = 700e-6

# Bounds of the architecture's comparison with ngspice
GROWTH_TOLERANCE = 0.05
TIME_TOLERANCE = 0.15


def logistic_record(growth, steady, initial, stop, frequency=38.4e6, points=26):
    """Return a sinusoid whose amplitude grows as the logistic curve from `initial` to `steady`"""
    time = np.arange(0.0, stop, 1.0 / (frequency * points))
    amplitude = steady / (1.0 + (steady / initial - 1.0) * np.exp(-growth * time))
    return time, amplitude * np.sin(2.0 * math.pi * frequency * time + 0.3)


def trapezoidal_record(steps, growth, frequency=crystal.series_resonance(), initial=1e-9):
    """Return the real part of x' = (growth + j omega) x as the trapezoidal rule integrates it over `steps`

    Each step multiplies x by the rule's exact gain (1 + z/2) / (1 - z/2)
    with z = (growth + j omega) h.
    """
    z = (growth + 2j * math.pi * frequency) * steps
    logarithm = np.concatenate([[0.0], np.cumsum(np.log((1.0 + z / 2.0) / (1.0 - z / 2.0)))])
    return np.concatenate([[0.0], np.cumsum(steps)]), (initial * np.exp(0.3j + logarithm)).real


@pytest.fixture(scope="session")
def schematic_start(netlist_path):
    print(f"running the plain start of the schematic at tt to {SCHEMATIC_STOP * 1e6:.0f} us")
    record = bench.run("plain_start", "tt", netlist_path, params={"tstop": SCHEMATIC_STOP})
    time, current = envelope.read_record(record.folder / "motional.txt")
    negres = bench.run("amp_negres", "tt", netlist_path)
    result = plain_start.analyse(time, current, negres["rn_ohm"])
    for name, value in result.figures().items():
        print(f"  {name} = {value:.6g}")
    return time, current, result


def test_analyse_logistic_record():
    # Growth of 2e6 per s from 1 nA to 1 mA: the logistic reaches 0.9 I_ss at ln(9 (I_ss / I_0 - 1)) / alpha
    growth, steady = 2.0e6, 1e-3
    time, current = logistic_record(growth, steady, crystal.INITIAL_CURRENT, 14e-6)
    result = plain_start.analyse(time, current, 400.0, growth_window=(1e-6, 4e-6), short_window=(0.2e-6, 2.2e-6))
    expected = math.log(9.0 * (steady / crystal.INITIAL_CURRENT - 1.0)) / growth
    print(f"hold at {result.plain_time * 1e6:.3f} us against {expected * 1e6:.3f} us, "
          f"growth {result.growth_fitted:.4g} per s against {growth:.4g}")
    assert result.growth_fitted == pytest.approx(growth, rel=1e-3)
    assert result.steady == pytest.approx(steady, rel=1e-3)
    assert result.plain_time == pytest.approx(expected - crystal.KICK_DELAY, abs=1.0 / 38.4e6)
    assert result.equation_time == pytest.approx(crystal.startup_time(400.0, result.steady), rel=1e-12)

    # The logistic reaches a level L at ln((I_ss / I_0 - 1) / (I_ss / L - 1)) / alpha
    for level, time in result.regrowth:
        reached = math.log((steady / crystal.INITIAL_CURRENT - 1.0) / (steady / level - 1.0)) / growth
        print(f"regrowth from {level * 1e6:.0f} uA: {time * 1e6:.3f} us against {(expected - reached) * 1e6:.3f} us")
        assert time == pytest.approx(expected - reached, abs=1.0 / 38.4e6)


def test_regrowth_refuses_a_level_above_the_hold():
    times = np.arange(10) * 1e-6
    amplitudes = np.linspace(0.1e-3, 1e-3, 10)
    pairs = plain_start.regrowth(times, amplitudes, 8e-6, levels=(0.25e-3,))
    assert pairs[0][1] == pytest.approx(8e-6 - 2e-6)
    with pytest.raises(MeasureError):
        plain_start.regrowth(times, amplitudes, 5e-6, levels=(0.9e-3,))
    with pytest.raises(MeasureError):
        plain_start.regrowth(times, amplitudes, 8e-6, levels=(2e-3,))


def test_analyse_skips_noise_before_the_kick():
    # Solver noise before the kick crossed zero in the extracted run at ss_cold and gave a 7 ns half period
    time, current = logistic_record(2.0e6, 1e-3, crystal.INITIAL_CURRENT, 14e-6)
    before = time < crystal.KICK_DELAY + crystal.KICK_AREA_TIME
    current[before] = 0.0
    current[np.nonzero(before)[0][[3, 5, 7]]] = [-1e-15, 1e-15, -1e-15]
    result = plain_start.analyse(time, current, 400.0, growth_window=(1e-6, 4e-6), short_window=(0.2e-6, 2.2e-6))
    print(f"hold at {result.plain_time * 1e6:.3f} us with noise before the kick")
    assert result.growth_fitted == pytest.approx(2.0e6, rel=1e-3)


def test_analyse_refuses_a_record_that_is_not_settled():
    time, current = logistic_record(2.0e6, 1e-3, crystal.INITIAL_CURRENT, 8e-6)
    with pytest.raises(MeasureError, match="not settled"):
        plain_start.analyse(time, current, 400.0, growth_window=(1e-6, 4e-6), short_window=(0.2e-6, 2.2e-6))


@pytest.mark.parametrize("negative_resistance", [float("nan"), None, "290", 60.0, 30.0])
def test_analyse_refuses_a_bad_negative_resistance(negative_resistance):
    time, current = logistic_record(2.0e6, 1e-3, crystal.INITIAL_CURRENT, 14e-6)
    with pytest.raises(MeasureError):
        plain_start.analyse(time, current, negative_resistance,
                            growth_window=(1e-6, 4e-6), short_window=(0.2e-6, 2.2e-6))


# Garbled records before the cut at the kick

def garbled_record(garble):
    """Return the logistic record of 14 us spoilt in one way"""
    time, current = logistic_record(2.0e6, 1e-3, crystal.INITIAL_CURRENT, 14e-6)
    before = np.nonzero(time < crystal.KICK_DELAY)[0]
    if garble == "nan time after the kick":
        time[5000] = np.nan
    elif garble == "minus infinite time":
        time[0] = -np.inf
    elif garble == "zero time in the middle":
        time[time.size // 2] = 0.0
    elif garble == "nan current before the kick":
        current[before[4]] = np.nan
    elif garble == "infinite current before the kick":
        current[before[4]] = np.inf
    elif garble == "time back before the kick":
        time[before[3]], time[before[4]] = time[before[4]], time[before[3]]
    elif garble == "time repeated before the kick":
        time[before[4]] = time[before[3]]
    elif garble == "current one short":
        current = current[:-1]
    elif garble == "text current":
        current = ["overflow"] * time.size
    elif garble == "one point":
        time, current = time[:1], current[:1]
    return time, current


@pytest.mark.parametrize("garble, message", [
    ("nan time after the kick", "time in the record is not a finite number"),
    ("minus infinite time", "time in the record is not a finite number"),
    ("zero time in the middle", "time does not rise"),
    ("nan current before the kick", "current in the record is not a finite number"),
    ("infinite current before the kick", "current in the record is not a finite number"),
    ("time back before the kick", "time does not rise"),
    ("time repeated before the kick", "time does not rise"),
    ("current one short", "differ in shape"),
    ("text current", "not numbers"),
    ("one point", "at least two times"),
])
def test_analyse_refuses_a_garbled_record(garble, message):
    time, current = garbled_record(garble)
    with pytest.raises(MeasureError, match=message) as error:
        plain_start.analyse(time, current, 400.0, growth_window=(1e-6, 4e-6), short_window=(0.2e-6, 2.2e-6))
    print(f"{garble}: {error.value}")


@pytest.mark.xfail(reason="miss: a finite current before the kick is cut away unchecked, since no run yet shows "
                          "how far the solver's current strays before the kick", strict=True)
def test_analyse_refuses_a_current_before_the_kick():
    time, current = logistic_record(2.0e6, 1e-3, crystal.INITIAL_CURRENT, 14e-6)
    current[np.nonzero(time < crystal.KICK_DELAY)[0][4]] = 1e-3
    with pytest.raises(MeasureError):
        plain_start.analyse(time, current, 400.0, growth_window=(1e-6, 4e-6), short_window=(0.2e-6, 2.2e-6))


@pytest.mark.parametrize("first, passes", [(crystal.KICK_DELAY, True), (None, False)])
def test_record_must_begin_by_the_kick(first, passes):
    # The first sample at or after the kick lies 16 ps after it at 26 points a period
    time, current = logistic_record(2.0e6, 1e-3, crystal.INITIAL_CURRENT, 14e-6)
    keep = time >= crystal.KICK_DELAY
    time, current = time[keep], current[keep]
    if first is not None:
        time[0] = first
    print(f"record from {time[0] * 1e9:.4f} ns, kick at {crystal.KICK_DELAY * 1e9:g} ns")
    if passes:
        result = plain_start.analyse(time, current, 400.0, growth_window=(1e-6, 4e-6),
                                     short_window=(0.2e-6, 2.2e-6))
        assert result.growth_fitted == pytest.approx(2.0e6, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="after the kick"):
            plain_start.analyse(time, current, 400.0, growth_window=(1e-6, 4e-6), short_window=(0.2e-6, 2.2e-6))


# Regrowth from a level to the hold

def regrowth_peaks(garble):
    """Return ten peaks rising from 0.1 mA to 1 mA, a hold at 8 us and one level, spoilt in one way"""
    times, amplitudes = np.arange(10) * 1e-6, np.linspace(0.1e-3, 1e-3, 10)
    hold, level = 8e-6, 0.25e-3
    if garble == "nan amplitude":
        amplitudes[1] = np.nan
    elif garble == "infinite amplitude":
        amplitudes[7] = np.inf
    elif garble == "nan hold":
        hold = np.nan
    elif garble == "infinite hold":
        hold = np.inf
    elif garble == "text hold":
        hold = "8u"
    elif garble == "peaks out of order":
        times[2], times[3] = times[3], times[2]
    elif garble == "times one short":
        times = times[:-1]
    elif garble == "amplitudes one short":
        amplitudes = amplitudes[:-1]
    elif garble == "no peak":
        times, amplitudes = times[:0], amplitudes[:0]
    elif garble == "nan level":
        level = np.nan
    elif garble == "negative level":
        level = -0.25e-3
    return times, amplitudes, hold, level


@pytest.mark.parametrize("garble", ["nan amplitude", "infinite amplitude", "nan hold", "infinite hold", "text hold",
                                    "peaks out of order", "times one short", "amplitudes one short", "no peak",
                                    "nan level", "negative level"])
def test_regrowth_refuses_garbled_peaks(garble):
    times, amplitudes, hold, level = regrowth_peaks(garble)
    with pytest.raises(MeasureError) as error:
        plain_start.regrowth(times, amplitudes, hold, levels=(level,))
    print(f"{garble}: {error.value}")


@pytest.mark.parametrize("past, passes", [(0.0, True), (1e-15, False)])
def test_regrowth_hold_at_the_last_peak(past, passes):
    times, amplitudes, _, level = regrowth_peaks(None)
    hold = times[-1] + past
    print(f"hold {past * 1e15:g} fs after the last peak")
    if passes:
        assert plain_start.regrowth(times, amplitudes, hold, levels=(level,))[0][1] == pytest.approx(9e-6 - 2e-6)
    else:
        with pytest.raises(MeasureError, match="after the last peak"):
            plain_start.regrowth(times, amplitudes, hold, levels=(level,))


# Trapezoidal correction over varying steps

TRUE_GROWTH = 187009.0
CORRECTION_TOLERANCE = 2e-4


def corrected_against_mean_step(steps, window=(1e-6, 18e-6)):
    """Return the corrected growth of a trapezoidal record and the growth corrected at its mean step"""
    time, current = trapezoidal_record(steps, TRUE_GROWTH)
    times, amplitudes = envelope.peaks(time, current)
    fitted, corrected, step = plain_start.corrected_growth(time, times, amplitudes, window)
    at_mean = fitted / ringdown.trapezoid_growth_factor(crystal.series_resonance(), step)
    print(f"fitted {fitted:.1f} /s, corrected {corrected:.1f} /s ({(corrected / TRUE_GROWTH - 1) * 100:+.4f}%), "
          f"at the mean step of {step * 1e9:.4f} ns {at_mean:.1f} /s ({(at_mean / TRUE_GROWTH - 1) * 100:+.4f}%), "
          f"true {TRUE_GROWTH:.1f} /s")
    return corrected, at_mean


def test_correction_over_steps_from_0_1_to_1_ns():
    # The mean-step correction came out 0.29% low on this draw
    steps = np.random.default_rng(7).uniform(0.1e-9, 1e-9, 40000)
    corrected, at_mean = corrected_against_mean_step(steps)
    assert corrected == pytest.approx(TRUE_GROWTH, rel=CORRECTION_TOLERANCE)
    assert at_mean < TRUE_GROWTH * (1 - 10 * CORRECTION_TOLERANCE)


def test_correction_at_constant_step_is_the_mean_step_factor():
    corrected, at_mean = corrected_against_mean_step(np.full(20000, 1e-9))
    assert corrected == pytest.approx(at_mean, rel=1e-9)
    assert corrected == pytest.approx(TRUE_GROWTH, rel=CORRECTION_TOLERANCE)


def test_correction_over_steps_just_past_the_mean_step_bound():
    # Steps from 0.75 ns to 1 ns put the mean-step correction 0.022% low, just past the 0.02% bound
    steps = np.random.default_rng(7).uniform(0.75e-9, 1e-9, 40000)
    corrected, at_mean = corrected_against_mean_step(steps)
    assert corrected == pytest.approx(TRUE_GROWTH, rel=CORRECTION_TOLERANCE)
    assert TRUE_GROWTH * (1 - 1.5 * CORRECTION_TOLERANCE) < at_mean < TRUE_GROWTH * (1 - CORRECTION_TOLERANCE)


@pytest.mark.parametrize("outer, inner", [(1e-9, 0.1e-9), (0.1e-9, 1e-9)])
def test_correction_weights_the_middle_of_the_window(outer, inner):
    # Weighting by length alone misses by 0.27% either way here, since the fit weighs the middle of the window most
    window = (1e-6, 17e-6)
    edges = np.array([window[0] + 4e-6, window[1] - 4e-6])
    time = [0.0]
    while time[-1] < 18e-6:
        time.append(time[-1] + (inner if edges[0] <= time[-1] < edges[1] else outer))
    print(f"{outer * 1e9:g} ns steps at the ends of the window, {inner * 1e9:g} ns in the middle")
    corrected, _ = corrected_against_mean_step(np.diff(time), window)
    assert corrected == pytest.approx(TRUE_GROWTH, rel=CORRECTION_TOLERANCE)


def test_growth_factor_refuses_a_garbled_record():
    steps = np.full(20000, 1e-9)
    time, current = trapezoidal_record(steps, TRUE_GROWTH)
    times, _ = envelope.peaks(time, current)
    time[7000] = np.nan
    with pytest.raises(MeasureError, match="not a finite number"):
        plain_start.growth_factor(time, times, 1e-6, 18e-6, crystal.series_resonance())
    with pytest.raises(MeasureError, match="does not cover"):
        plain_start.growth_factor(np.arange(5000) * 1e-9, times, 1e-6, 18e-6, crystal.series_resonance())


def test_mean_step_refuses_an_empty_window():
    with pytest.raises(MeasureError):
        plain_start.mean_step(np.arange(10) * 1e-9, 1e-6, 2e-6)


def test_kick_sets_one_nanoampere(schematic_start):
    time, current, _ = schematic_start
    times, amplitudes = envelope.peaks(time[time < 1e-6], current[time < 1e-6])
    early = amplitudes[(times > 50e-9) & (times < 150e-9)]
    print(f"motional amplitude {early.mean() * 1e9:.4f} nA just after the kick")
    assert early.mean() == pytest.approx(crystal.INITIAL_CURRENT, rel=0.02)


def test_growth_rate_against_equation_2(schematic_start):
    _, _, result = schematic_start
    error = result.growth_corrected / result.growth_equation - 1.0
    print(f"fitted {result.growth_fitted:.1f} per s, {result.growth_corrected:.1f} per s after the trapezoidal "
          f"correction at a mean step of {result.step * 1e9:.4f} ns, {result.growth_equation:.1f} per s "
          f"from R_n = {result.negative_resistance:.2f} ohm, {error:+.2%}")
    assert abs(error) < GROWTH_TOLERANCE


@pytest.mark.xfail(reason="miss: the amplifier saturates softly, so the hold of 0.9 I_ss comes about a third "
                          "later than equation (3), past the 15% bound (signoff/pending row hadris:model:eq3)",
                   strict=False)
def test_startup_time_against_equation_3(schematic_start):
    _, _, result = schematic_start
    error = result.plain_time / result.equation_time - 1.0
    print(f"0.9 I_ss held from {result.plain_time * 1e6:.1f} us, equation (3) gives "
          f"{result.equation_time * 1e6:.1f} us with I_ss = {result.steady * 1e3:.4f} mA, {error:+.1%}")
    assert abs(error) < TIME_TOLERANCE


def test_short_form_is_pessimistic(schematic_start):
    # Saturation only slows the final growth, so the extrapolation is shorter than the hold
    _, _, result = schematic_start
    print(f"extrapolated from 5 us of growth {result.short_time * 1e6:.1f} us, "
          f"held from {result.plain_time * 1e6:.1f} us")
    assert result.short_time < result.plain_time


@pytest.mark.parametrize("time", [
    np.array([0.0, 1e-9, np.nan, 3e-9]),
    np.array([0.0, 2e-9, 1e-9, 3e-9]),
    np.array([0.0]),
], ids=["nan", "falling", "one_point"])
def test_mean_step_refuses_a_garbled_time(time):
    print(f"mean step of {time}")
    with pytest.raises(MeasureError):
        plain_start.mean_step(time, 0.0, 3e-9)


def test_analyse_refuses_a_slow_late_growth():
    # The extracted run at ff_hot grew by 6% over its last 50 us and passed the check over 100 periods
    time, current = logistic_record(2.0e6, 1e-3, crystal.INITIAL_CURRENT, 14e-6)
    late = time > 10e-6
    current[late] *= 1.0 + 0.05 * (time[late] - 10e-6) / 4e-6
    with pytest.raises(MeasureError, match="not settled"):
        plain_start.analyse(time, current, 400.0, growth_window=(1e-6, 4e-6), short_window=(0.2e-6, 2.2e-6))


def test_settled_takes_a_change_just_inside_and_just_past_its_spread():
    times = np.arange(8000) * 13e-9
    for change, fails in ((0.0099, False), (0.0101, True)):
        amplitudes = np.full(times.size, 1e-3)
        amplitudes[-200:] *= 1.0 + change
        steady = float(amplitudes[-200:].mean())
        if fails:
            with pytest.raises(MeasureError, match="not settled"):
                plain_start.settled(times, amplitudes, steady)
        else:
            plain_start.settled(times, amplitudes, steady)


def test_regrowth_table_reads_back_into_the_loop_model(tmp_path):
    from hadris import loop

    growth, steady = 2.0e6, 1e-3
    time, current = logistic_record(growth, steady, crystal.INITIAL_CURRENT, 14e-6)
    result = plain_start.analyse(time, current, 400.0, growth_window=(1e-6, 4e-6), short_window=(0.2e-6, 2.2e-6),
                                 table_step=100e-6)
    path = tmp_path / "regrowth.csv"
    plain_start.write_table({"tt": result}, path, "a test", failed=["ss_cold"])
    print(path.read_text())
    table = loop.read_regrowth(path)
    assert set(table) == {"tt"}
    assert table["tt"].steady == pytest.approx(steady, rel=1e-4)
    assert table["tt"].levels[0] == pytest.approx(100e-6)
    assert len(table["tt"].levels) == 8
    for level, regrowth in result.table:
        assert table["tt"].to_hold(level) == pytest.approx(regrowth, abs=1e-8)
