"""Detection measure of the zero-phase detector, on records made by hand"""

import math

import numpy as np
import pytest

from hadris import detect
from hadris.measure import MeasureError

VDD = 1.2
F01 = 38.4e6
STEP = 0.1e-9


def chirp_record(start, rate, switch_at, stop=4e-6, f01=F01):
    """Return time, q, copy and xo of a square chirp from `start` at `rate`, q rising at `switch_at`"""
    time = np.arange(0.0, stop, STEP)
    phase = 2 * math.pi * (start * time + rate / 2 * time * time)
    xo = VDD / 2 * (1 + np.tanh(np.sin(phase) / 0.05))
    copy = np.sin(2 * math.pi * f01 * time)
    q = np.where(time >= switch_at, VDD, 0.0)
    return time, q, copy, xo


def write_record(path, record):
    time, q, copy, xo = record
    np.savetxt(path, np.column_stack([time, q, time, copy, time, xo]))


def edges_of(period, count):
    return np.arange(count) * period


def test_rising_crossings_of_a_sine():
    time = np.arange(0.0, 1e-6, STEP)
    found = detect.rising_crossings(time, np.sin(2 * math.pi * 10e6 * time - 0.3), 0.0)
    expected = (0.3 / (2 * math.pi) + np.arange(found.size)) / 10e6
    print(f"detect: {found.size} rising crossings of a 10 MHz sine")
    assert np.allclose(found, expected, atol=1e-12)


@pytest.mark.parametrize("length, taken", [(1, False), (2, True), (3, True)],
                         ids=["one sample short", "exactly the confirmation", "one sample more"])
def test_new_value_must_hold_for_the_confirmation(length, taken):
    period = 26e-9
    edges = edges_of(period, 100)
    time = np.arange(0.0, 100 * period, period / 10)
    q = np.zeros_like(time)
    start = 60 * period - period / 2
    q[(time >= start) & (time < start + length * period)] = VDD
    found = detect.first_detection(edges, time, q, VDD / 2, settle=10 * period, confirm=2)
    print(f"detect: a new value held for {length} samples gives {found}")
    if taken:
        assert found == pytest.approx(60 * period)
    else:
        assert found is None


def test_a_change_before_the_settle_time_is_not_a_detection():
    period = 26e-9
    edges = edges_of(period, 100)
    time = np.arange(0.0, 100 * period, period / 10)
    q = np.where(time >= 5 * period, VDD, 0.0)
    assert detect.first_detection(edges, time, q, VDD / 2, settle=10 * period) is None


def test_detection_frequency_follows_the_chirp():
    # A chirp down from 40.704 MHz at 1 MHz/us, q rising at 2.5 us
    start, rate, switch = 1.06 * F01, -1e12, 2.5e-6
    time, q, copy, xo = chirp_record(start, rate, switch)
    drive, f01 = detect.detection(time, q, copy, xo, VDD)
    edges = detect.rising_crossings(time, xo, VDD / 2)
    taken = edges[np.searchsorted(edges, switch)]
    expected = start + rate * taken
    print(f"detect: detection at {drive / 1e6:.6f} MHz against {expected / 1e6:.6f} MHz by hand, "
          f"copy at {f01 / 1e6:.6f} MHz")
    # Edges found by linear interpolation at 0.1 ns put the window's 8 periods within about 10 ppm
    assert drive == pytest.approx(expected, rel=20e-6)
    assert f01 == pytest.approx(F01, rel=1e-6)


def test_chirp_without_detection_fails():
    time, q, copy, xo = chirp_record(1.06 * F01, -1e12, 10e-6)
    with pytest.raises(MeasureError, match="no new value"):
        detect.detection(time, q, copy, xo, VDD)


def test_detection_at_the_end_of_the_record_fails():
    time, q, copy, xo = chirp_record(1.06 * F01, -1e12, 3.95e-6)
    with pytest.raises(MeasureError):
        detect.detection(time, q, copy, xo, VDD)


def hand_ppm(record, switch, start, rate):
    """Return the chirp's frequency at the first drive edge after q switches, less f_01, in ppm"""
    time, _, _, xo = record
    edges = detect.rising_crossings(time, xo, VDD / 2)
    taken = edges[np.searchsorted(edges, switch)]
    return ((start + rate * taken) / F01 - 1) * 1e6


@pytest.mark.parametrize("order", ["down late", "up late"])
def test_offset_is_the_mean_of_unequal_detections_in_either_order(tmp_path, order):
    # Down detects about 2000 ppm below f_01 and up 6000 ppm above it, or the other way round
    low, high = (0.998, 1.006) if order == "down late" else (0.994, 1.002)
    down_switch = (1.06 * F01 - low * F01) / 1e12
    up_switch = (high * F01 - 0.94 * F01) / 1e12
    down = chirp_record(1.06 * F01, -1e12, down_switch)
    up = chirp_record(0.94 * F01, 1e12, up_switch)
    write_record(tmp_path / "detect_down.txt", down)
    write_record(tmp_path / "detect_up.txt", up)
    result = detect.figures(tmp_path, VDD)
    expected = (hand_ppm(down, down_switch, 1.06 * F01, -1e12), hand_ppm(up, up_switch, 0.94 * F01, 1e12))
    print(f"detect: {order}, {result}, by hand {expected}")
    assert result["down_ppm"] == pytest.approx(expected[0], abs=20)
    assert result["up_ppm"] == pytest.approx(expected[1], abs=20)
    assert result["offset_ppm"] == pytest.approx((result["down_ppm"] + result["up_ppm"]) / 2)
    assert result["offset_ppm"] == pytest.approx(sum(expected) / 2, abs=20)
    assert (result["offset_ppm"] > 0) == (order == "down late")


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(MeasureError, match="no record"):
        detect.figures(tmp_path, VDD)
    (tmp_path / "detect_down.txt").write_text("0 1 0 2 0\n1e-9 1 1e-9 2 1e-9\n")
    with pytest.raises(MeasureError, match="columns"):
        detect.read_record(tmp_path / "detect_down.txt")
    (tmp_path / "detect_down.txt").write_text("0 1 0 2 0 3\n1e-9 nan 1e-9 2 1e-9 3\n")
    with pytest.raises(MeasureError, match="finite"):
        detect.read_record(tmp_path / "detect_down.txt")
    (tmp_path / "detect_down.txt").write_text("0 1 0 2 0 3\n0 1 0 2 0 3\n")
    with pytest.raises(MeasureError, match="rise"):
        detect.read_record(tmp_path / "detect_down.txt")


def test_command_without_a_folder_or_supply_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert detect.main([]) == 1
    assert "signoff" in capsys.readouterr().err


def test_offset_with_mismatch_off_comes_from_its_own_records(tmp_path):
    write_record(tmp_path / "detect_down.txt", chirp_record(1.06 * F01, -1e12, 2.4e-6))
    write_record(tmp_path / "detect_up.txt", chirp_record(0.94 * F01, 1e12, 2.4e-6))
    assert "offset_nominal_ppm" not in detect.figures(tmp_path, VDD)

    # Later detections with the mismatch off give their own, higher mean
    write_record(tmp_path / "detect_nominal_down.txt", chirp_record(1.06 * F01, -1e12, 2.5e-6))
    write_record(tmp_path / "detect_nominal_up.txt", chirp_record(0.94 * F01, 1e12, 2.5e-6))
    result = detect.figures(tmp_path, VDD)
    print(f"detect: {result}")
    assert result["offset_nominal_ppm"] == pytest.approx(
        (result["nominal_down_ppm"] + result["nominal_up_ppm"]) / 2)
    assert result["nominal_up_ppm"] > result["up_ppm"]
    assert result["nominal_down_ppm"] < result["down_ppm"]

    # One record of the pair missing fails
    (tmp_path / "detect_nominal_up.txt").unlink()
    with pytest.raises(MeasureError, match="no record"):
        detect.figures(tmp_path, VDD)
