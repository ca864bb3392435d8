"""Hand calculations"""

import math

from .measure import MeasureError, figure, is_number, positive

BOLTZMANN_OVER_CHARGE = 8.617333e-5


def pierce_resistance(gm, c1, c2, c0, frequency):
    """Return -Re(Z) seen by the motional branch of a Pierce amplifier

    The amplifier is a transconductance gm from xi to xo with C1 from xi and C2
    from xo to ground, and C0 across xi and xo. Without C0 the result is
    gm / (omega^2 C1 C2).
    """
    for name, value in (("gm", gm), ("c1", c1), ("c2", c2), ("c0", c0), ("frequency", frequency)):
        if not is_number(value):
            raise MeasureError(f"{name} is not a finite number: {value!r}")
        if name == "c0" and value < 0:
            raise MeasureError(f"c0 must not be negative, got {value}")
        if name != "c0" and value <= 0:
            raise MeasureError(f"{name} must be positive, got {value}")
    omega = 2 * math.pi * frequency
    amplifier = (gm + 1j * omega * (c1 + c2)) / (-(omega ** 2) * c1 * c2)
    total = amplifier / (1 + 1j * omega * c0 * amplifier)
    return -total.real


def negative_resistance(figures):
    """Return -Re(Z) by hand from the amp_negres figures of gm and node capacitance

    The capacitance between xi and xo that the amplifier adds is counted with C_0.
    """
    return pierce_resistance(
        figure(figures, "gm_ms") * 1e-3,
        figure(figures, "c_xi_pf") * 1e-12,
        figure(figures, "c_xo_pf") * 1e-12,
        (figure(figures, "c_zero_pf") + figure(figures, "c_mutual_pf")) * 1e-12,
        figure(figures, "f_zero_mhz") * 1e6,
    )


def vdsat(ids, gm, temperature, slope=1.3):
    """Return a hand estimate of Vdsat from the drain current and gm

    The inversion coefficient IC follows from gm / Id = 2 / (n Ut (1 + sqrt(1 + 4 IC))),
    and Vdsat = 2 Ut sqrt(IC + 1/4) + 3 Ut (EKV), with the slope factor n
    assumed rather than read from the model.
    """
    for name, value in (("ids", ids), ("gm", gm)):
        positive(value, name)
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    ratio = gm * slope * thermal / ids
    if not 0 < ratio < 1:
        raise MeasureError(f"gm n Ut / Id = {ratio:.3f} lies outside (0, 1)")
    root = 2 / ratio - 1
    inversion = (root * root - 1) / 4
    return 2 * thermal * math.sqrt(inversion + 0.25) + 3 * thermal
