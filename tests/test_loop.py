"""Carrier-level model of the injection, against hand results and against ngspice on the extracted amplifier"""

import math
from dataclasses import replace

import numpy as np
import pytest

from hadris import bench, crystal, loop, ringdown
from hadris.measure import MeasureError

INDUCTANCE = crystal.MOTIONAL_INDUCTANCE

# A passive surrounding: 8 pF on each node, no amplifier and no coupling
PASSIVE = loop.Circuit()
F01 = crystal.shifted_resonance(cl2=PASSIVE.cl2)
PERIOD = 1 / F01

# ngspice's trapezoidal step of 1 ns moves the crystal's resonance, and the model follows it
NGSPICE_SHIFT = ringdown.trapezoid_shift(F01, 1e-9)

# Chirps of the check: down at 1 MHz/us from 40.7 MHz, up at 2 MHz/us from 31 MHz
CHIRPS = {"down": (40.7e6, -1e12), "up": (31e6, 2e12)}
CHECK_STOP = 10e-6
CHECK_GRID = np.arange(1e-6, CHECK_STOP + 1e-9, 0.5e-6)
FIT_WINDOW = (4.0e-6, 4.3e-6)
AGREEMENT = 0.10
PHASE_AGREEMENT = 10.0


def fundamental_across(record, frequency, start, stop):
    return abs(loop.phasor(record.time, record.xo - record.xi, start, stop, frequency))


def test_held_drive_first_grows_at_v1_over_2_lm():
    frequency = loop.chirp(F01, 0.0)
    record = loop.simulate(PASSIVE, frequency, 0.6e-6)
    v1 = fundamental_across(record, frequency, 0.1e-6, 0.5e-6)
    start, stop = 0.2e-6, 0.5e-6
    rise = np.diff(loop.envelope(record.time, record.motional, [start, stop], PERIOD))[0] / (stop - start)
    hand = v1 / (2 * INDUCTANCE)
    print(f"loop: V_1 {v1:.4f} V, envelope rises at {rise:.2f} A/s against V_1 / 2 L_M of {hand:.2f} A/s")
    assert rise == pytest.approx(hand, rel=0.1)


def test_drive_held_off_f01_beats_and_peaks_at_v1_over_2_pi_lm_df():
    offset = 2000e-6 * F01
    frequency = loop.chirp(F01 + offset, 0.0)
    record = loop.simulate(PASSIVE, frequency, 9e-6)
    v1 = fundamental_across(record, frequency, 0.5e-6, 1.5e-6)
    grid = np.arange(0.5e-6, 9e-6, 0.05e-6)
    envelope = loop.envelope(record.time, record.motional, grid, PERIOD)
    peak, when = envelope.max(), grid[np.argmax(envelope)]
    hand = v1 / (2 * math.pi * INDUCTANCE * offset)
    print(f"loop: {offset / 1e3:.1f} kHz off f_01, peak {peak * 1e6:.1f} uA at {when * 1e6:.2f} us against "
          f"{hand * 1e6:.1f} uA at {0.5 / offset * 1e6:.2f} us")
    assert peak == pytest.approx(hand, rel=0.1)
    assert when == pytest.approx(0.5 / offset, rel=0.1)


@pytest.mark.parametrize("change", [{"r_out": 0.0}, {"cl2": float("nan")}, {"coupling": -1e-15},
                                    {"gm": "3m"}, {"shift": 0.2}],
                         ids=["no resistance", "nan load", "negative coupling", "text gm", "shift past 10%"])
def test_garbled_circuit_fails(change):
    with pytest.raises(MeasureError):
        replace(PASSIVE, **change)


@pytest.mark.parametrize("stop, steps, start", [(-1e-6, 128, F01), (1e-6, 8, F01), (1e-6, 128, 0.0),
                                                (1e-6, 128.0, F01)],
                         ids=["negative stop", "too few steps", "no frequency", "steps not whole"])
def test_garbled_run_fails(stop, steps, start):
    with pytest.raises(MeasureError):
        loop.simulate(PASSIVE, loop.chirp(start, 0.0), stop, steps)


@pytest.fixture(scope="module")
def chirps(extracted_path, tmp_path_factory):
    """Run each chirp into the extracted xo_amp with the crystal at tt, and return its record"""
    folder = tmp_path_factory.mktemp("loop")
    records = {}
    for name, (start, rate) in CHIRPS.items():
        print(f"running loop_chirp {name} from {start / 1e6} MHz at {rate / 1e12} MHz/us on the extracted xo_amp")
        figures = bench.run("loop_chirp", "tt", extracted_path, folder=folder / name,
                            params={"f_start": start, "rate": rate, "t_stop": CHECK_STOP})
        data = np.loadtxt(figures.folder / "chirp.txt")
        records[name] = loop.Record(data[:, 0], data[:, 1], data[:, 3] - data[:, 3].mean(),
                                    data[:, 5] - data[:, 5].mean())
    return records


def test_fitted_output_conductance_holds_on_the_down_chirp(chirps):
    # TYPICAL's g_xo was fitted to this run, so a fresh fit must find it again
    frequency = loop.chirp(*CHIRPS["down"])
    record = chirps["down"]
    target = abs(loop.phasor(record.time, record.xo, *FIT_WINDOW, frequency))
    fitted = loop.fit_output_conductance(target, FIT_WINDOW, frequency,
                                         circuit=replace(loop.TYPICAL, shift=NGSPICE_SHIFT))
    print(f"loop: xo's fundamental {target:.4f} V, g_xo fitted {fitted * 1e3:.3f} mS against "
          f"{loop.TYPICAL.g_xo * 1e3:.3f} mS")
    assert fitted == pytest.approx(loop.TYPICAL.g_xo, rel=0.1)


@pytest.mark.parametrize("name", list(CHIRPS))
def test_model_follows_ngspice_over_the_first_10_us(chirps, name):
    frequency = loop.chirp(*CHIRPS[name])
    measured = chirps[name]
    model = loop.simulate(replace(loop.TYPICAL, shift=NGSPICE_SHIFT), frequency, CHECK_STOP)

    # Envelope of the motional current, against the run's peak
    ngspice = loop.envelope(measured.time, measured.motional, CHECK_GRID, PERIOD)
    modelled = loop.envelope(model.time, model.motional, CHECK_GRID, PERIOD)
    error = np.max(np.abs(modelled - ngspice)) / ngspice.max()
    print(f"loop: {name} chirp, peak {ngspice.max() * 1e6:.1f} uA in ngspice and {modelled.max() * 1e6:.1f} uA "
          f"in the model, worst envelope error {error:.1%} of the peak")

    # Phase of xi against xo over windows of 0.3 us
    lags = [(loop.lag(measured.time, measured.xo, measured.xi, start, start + 0.3e-6, frequency),
             loop.lag(model.time, model.xo, model.xi, start, start + 0.3e-6, frequency))
            for start in (2e-6, 4e-6, 6e-6, 8e-6)]
    print(f"loop: {name} chirp, phase of xi against xo in ngspice and the model {lags} degrees")
    assert error <= AGREEMENT
    assert all(abs(a - b) <= PHASE_AGREEMENT for a, b in lags)


def test_trim_nulls_the_in_phase_feed_through_on_xi():
    f_cal = 1.2 * loop.shifted_resonance(loop.TYPICAL)
    trimmed = loop.trim(loop.TYPICAL, f_cal, over=0.0)
    before = loop.residual(loop.TYPICAL, f_cal)
    after = loop.residual(trimmed, f_cal)
    print(f"loop: C_c {trimmed.cancellation * 1e12:.3f} pF leaves {after:.4f} of xo on xi, against {before:.4f}")

    # One capacitor nulls the part in phase with xo, and the part in quadrature from r_out and g_xo stays
    assert abs(after.real) < 0.01 * abs(before)
    assert abs(after) < 0.25 * abs(before)
    over = loop.trim(loop.TYPICAL, f_cal, over=0.1)
    assert over.cancellation == pytest.approx(1.1 * trimmed.cancellation)


def test_closed_loop_detects_below_f01_and_reverses_about_it():
    # C_c trimmed 10% over the null, sampling at 110 degrees, two periods of confirmation
    circuit = loop.trim(loop.TYPICAL, 1.2 * loop.shifted_resonance(loop.TYPICAL), over=0.1)
    start = loop.aided_start(circuit, loop.Settings(adapt=4e-6), 8e-6)
    offsets = start.offsets_ppm()
    print(f"loop: reversals at {[round(offset) for offset in offsets]} ppm, "
          f"{start.current_at_ready * 1e6:.0f} uA at ready")
    assert start.ready is not None
    assert -60000 < offsets[0] < 0
    assert any(offset > 0 for offset in offsets[1:]) and any(offset < 0 for offset in offsets[1:])


@pytest.mark.parametrize("change", [{"confirm": 0}, {"phase": float("nan")}, {"hold_after": 0},
                                    {"adapt": -1e-6}, {"confirm": 2.0}],
                         ids=["no confirmation", "nan phase", "hold after none", "negative adapt", "confirm not whole"])
def test_garbled_settings_fail(change):
    with pytest.raises(MeasureError):
        loop.Settings(**change)


def test_half_rate_after_four_reversals_slows_the_sweep():
    circuit = loop.trim(loop.TYPICAL, 1.2 * loop.shifted_resonance(loop.TYPICAL), over=0.1)
    settings = loop.Settings(adapt=6e-6, slow_after=4, slow_rate=0.5e12)
    start = loop.aided_start(circuit, settings, 8e-6)
    times = [time for time, _ in start.reversals]
    record = start.record
    late = (record.time > times[4] + 0.05e-6) & (record.time < times[5] - 0.05e-6)
    rate = np.polyfit(record.time[late], record.frequency[late], 1)[0]
    print(f"loop: {len(times)} reversals, the sweep after the fifth moves at {rate / 1e12:.3f} MHz/us")
    assert abs(rate) == pytest.approx(0.5e12, rel=1e-3)


def test_garbled_slow_rate_fails():
    with pytest.raises(MeasureError):
        loop.Settings(slow_after=4, slow_rate=0.0)
