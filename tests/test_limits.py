"""Limit checks of the amplifier"""

import math

import pytest

from hadris import limits
from hadris.measure import MeasureError


def sources(mp_margin, mr_margin, vdsat=0.1):
    return {"mp_vsd": vdsat + mp_margin, "mp_vdsat": vdsat, "mr_vsd": vdsat + mr_margin, "mr_vdsat": vdsat}


def test_safety_at_limit_passes():
    assert limits.check_safety({"safety": 4.0}) == 4.0


def test_safety_just_below_limit_fails():
    with pytest.raises(MeasureError, match="3.999"):
        limits.check_safety({"safety": 3.999})


@pytest.mark.parametrize("figures", [{}, {"safety": math.nan}, {"safety": "4.5"}, {"rn_ohm": 300.0}])
def test_safety_missing_or_garbled_fails(figures):
    with pytest.raises(MeasureError):
        limits.check_safety(figures)


def test_headroom_just_above_limit_passes():
    device, margin = limits.check_headroom(sources(0.0501, 0.2))
    assert device == "mp"
    assert margin == pytest.approx(0.0501)


def test_headroom_at_limit_passes():
    limits.check_headroom(sources(0.2, 0.050))


def test_headroom_just_below_limit_fails():
    with pytest.raises(MeasureError, match="mp"):
        limits.check_headroom(sources(0.0499, 0.2))


def test_headroom_picks_least_in_both_orders():
    assert limits.least_headroom(sources(0.06, 0.30)) == ("mp", pytest.approx(0.06))
    assert limits.least_headroom(sources(0.30, 0.06)) == ("mr", pytest.approx(0.06))
    with pytest.raises(MeasureError, match="mr"):
        limits.check_headroom(sources(0.30, 0.0499))


def test_headroom_missing_figure_fails():
    figures = sources(0.2, 0.2)
    del figures["mr_vdsat"]
    with pytest.raises(MeasureError, match="mr_vdsat"):
        limits.check_headroom(figures)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "0.2", None, True])
def test_headroom_garbled_figure_fails(garbled):
    figures = sources(0.2, 0.2)
    figures["mp_vsd"] = garbled
    with pytest.raises(MeasureError, match="mp_vsd"):
        limits.check_headroom(figures)


def test_headroom_without_devices_fails():
    with pytest.raises(MeasureError):
        limits.check_headroom(sources(0.2, 0.2), devices=())


def test_settling_at_limit_passes():
    assert limits.check_settling({"settle_error_pct": 10.0}) == 10.0


def test_settling_just_past_limit_fails():
    with pytest.raises(MeasureError, match="10.01"):
        limits.check_settling({"settle_error_pct": 10.01})


@pytest.mark.parametrize("figures", [{}, {"settle_error_pct": math.nan}, {"settle_error_pct": -1.0},
                                     {"settle_error_pct": "2"}])
def test_settling_missing_or_garbled_fails(figures):
    with pytest.raises(MeasureError):
        limits.check_settling(figures)


@pytest.mark.parametrize("current, accepted", [(999.0, True), (1001.0, False), (-1001.0, False)])
def test_disabled_current_limit(current, accepted):
    if accepted:
        assert limits.check_off({"idd_off_na": current}) == current
    else:
        with pytest.raises(MeasureError, match="disabled supply current"):
            limits.check_off({"idd_off_na": current})


def test_disabled_current_missing():
    with pytest.raises(MeasureError, match="no figure 'idd_off_na'"):
        limits.check_off({})


def test_settling_below_zero_names_the_range():
    with pytest.raises(MeasureError, match="-1.00% of the step 1 us after it lies outside 0% to 10.0%"):
        limits.check_settling({"settle_error_pct": -1.0})


@pytest.mark.parametrize("current", [1001.0, -1001.0])
def test_disabled_current_names_the_range(current):
    with pytest.raises(MeasureError, match=f"{current:.1f} nA lies outside -1000 nA to 1000 nA"):
        limits.check_off({"idd_off_na": current})
