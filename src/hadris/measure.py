"""Figures read from ngspice runs"""

import math


class MeasureError(ValueError):
    """A figure is missing, garbled or out of its range"""


def figure(figures, name):
    """Return one figure as a finite float, or raise MeasureError"""
    if name not in figures:
        raise MeasureError(f"no figure '{name}'")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"figure '{name}' is not a finite number: {value!r}")
    return float(value)
