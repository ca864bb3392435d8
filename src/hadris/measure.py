"""Figures read from ngspice runs"""

import math

import numpy as np


class MeasureError(ValueError):
    """A figure or record is missing, garbled or out of its range"""


def is_number(value):
    """Return whether a value is a finite int or float, and not a bool"""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def finite(value, name):
    """Return a value as a float, or raise MeasureError unless it is a finite number"""
    if not is_number(value):
        raise MeasureError(f"{name} is not a finite number: {value!r}")
    return float(value)


def positive(value, name):
    """Return a value as a float, or raise MeasureError unless it is a finite number above 0"""
    if not (is_number(value) and value > 0):
        raise MeasureError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def whole(count, name, least=1):
    """Return a count as an int, or raise MeasureError unless it is a whole number of at least `least`"""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < least:
        raise MeasureError(f"{name} must be a whole number of at least {least}, got {count!r}")
    return int(count)


def figure(figures, name):
    """Return one figure as a finite float, or raise MeasureError"""
    if name not in figures:
        raise MeasureError(f"no figure '{name}'")
    return finite(figures[name], f"figure '{name}'")
