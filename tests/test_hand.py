"""Hand formulas of the amplifier"""

import math

import pytest

from hadris import hand
from hadris.measure import MeasureError


def test_pierce_resistance_without_shunt():
    gm, c1, c2, frequency = 3e-3, 8e-12, 8e-12, 38.39e6
    omega = 2 * math.pi * frequency
    expected = gm / (omega ** 2 * c1 * c2)
    assert hand.pierce_resistance(gm, c1, c2, 0.0, frequency) == pytest.approx(expected, rel=1e-12)


def test_pierce_resistance_with_shunt_by_hand():
    # gm = 3 mS, C1 = C2 = 8 pF, C0 = 2 pF at 38.39 MHz: omega^2 C1 C2 = 3.7237e-6 S/ohm,
    # gm / (omega^2 C1 C2) = 805.6 ohm, and the small-gm form divides it by
    # (1 + C0 (C1 + C2) / (C1 C2))^2 = 2.25 to give 358.1 ohm. The exact form
    # lies a little under it, since gm C0 is not small against omega (C1 + C2).
    result = hand.pierce_resistance(3e-3, 8e-12, 8e-12, 2e-12, 38.39e6)
    assert 0.9 * 358.1 < result < 358.1


def test_pierce_resistance_is_symmetric_in_load():
    one = hand.pierce_resistance(3e-3, 7e-12, 9e-12, 2e-12, 38.39e6)
    other = hand.pierce_resistance(3e-3, 9e-12, 7e-12, 2e-12, 38.39e6)
    assert one == pytest.approx(other, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (0.0, 8e-12, 8e-12, 2e-12, 38.39e6),
    (3e-3, -8e-12, 8e-12, 2e-12, 38.39e6),
    (3e-3, 8e-12, math.nan, 2e-12, 38.39e6),
    (3e-3, 8e-12, 8e-12, -1e-12, 38.39e6),
    (3e-3, 8e-12, 8e-12, 2e-12, "38.39e6"),
])
def test_pierce_resistance_rejects_bad_input(arguments):
    with pytest.raises(MeasureError):
        hand.pierce_resistance(*arguments)


def test_negative_resistance_missing_figure_fails():
    figures = {"gm_ms": 3.0, "c_xi_pf": 8.0, "c_xo_pf": 8.0, "c_zero_pf": 2.0, "f_zero_mhz": 38.39}
    with pytest.raises(MeasureError, match="c_mutual_pf"):
        hand.negative_resistance(figures)


def test_vdsat_by_hand():
    # gm/Id = 20 /V at 27 C (Ut = 25.865 mV) with n = 1.3: n Ut gm/Id = 0.67249,
    # sqrt(1 + 4 IC) = 1.97403, IC = 0.72420, Vdsat = 2 Ut sqrt(0.97420) + 3 Ut
    # = 0.05106 + 0.07759 = 0.12865 V
    assert hand.vdsat(100e-6, 2e-3, 27.0) == pytest.approx(0.12865, rel=1e-3)


@pytest.mark.parametrize("ids, gm", [(0.0, 1e-3), (-1e-6, 1e-3), (1e-6, math.nan), (1e-4, 1.0)])
def test_vdsat_rejects_bad_input(ids, gm):
    with pytest.raises(MeasureError):
        hand.vdsat(ids, gm, 27.0)


@pytest.mark.parametrize("c0, accepted", [(0.0, True), (-1e-15, False)])
def test_pierce_resistance_takes_no_shunt_but_refuses_a_negative_one(c0, accepted):
    if accepted:
        assert hand.pierce_resistance(3e-3, 8e-12, 8e-12, c0, 38.39e6) > 0
    else:
        with pytest.raises(MeasureError, match="c0 must not be negative"):
            hand.pierce_resistance(3e-3, 8e-12, 8e-12, c0, 38.39e6)
