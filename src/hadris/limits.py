"""Limits of the amplifier at schematic level"""

from .measure import MeasureError, figure

# Limits at every corner
HEADROOM = 0.050
SAFETY_LEAST = 4.0
SETTLE_MOST = 10.0
OFF_MOST_NA = 1000.0


def headroom(figures, device):
    """Return Vsd - Vdsat of a PMOS current source from the amp_op figures"""
    return figure(figures, f"{device}_vsd") - figure(figures, f"{device}_vdsat")


def least_headroom(figures, devices=("mp", "mr")):
    """Return (device, headroom) of the current source with the least headroom"""
    if not devices:
        raise MeasureError("no current source named")
    margins = [(device, headroom(figures, device)) for device in devices]
    return min(margins, key=lambda item: item[1])


def check_headroom(figures, devices=("mp", "mr"), least=HEADROOM):
    """Raise MeasureError unless every source keeps Vsd at least `least` above Vdsat"""
    device, margin = least_headroom(figures, devices)
    if not margin >= least - 1e-12:
        raise MeasureError(f"{device}: Vsd - Vdsat = {margin * 1e3:.1f} mV, under {least * 1e3:.0f} mV")
    return device, margin


def check_safety(figures, least=SAFETY_LEAST):
    """Raise MeasureError unless the safety factor is at least `least`; return it"""
    safety = figure(figures, "safety")
    if not safety >= least:
        raise MeasureError(f"safety factor {safety:.3f} under {least}")
    return safety


def check_settling(figures, most=SETTLE_MOST):
    """Raise MeasureError unless the bias loop is within `most` percent of its step 1 us after it"""
    error = figure(figures, "settle_error_pct")
    if not 0 <= error <= most:
        raise MeasureError(f"settling error {error:.2f}% of the step 1 us after it lies outside 0% to {most}%")
    return error


def check_off(figures, most=OFF_MOST_NA):
    """Raise MeasureError unless the disabled amplifier draws at most `most` nA; return it"""
    current = figure(figures, "idd_off_na")
    if not -most <= current <= most:
        raise MeasureError(f"disabled supply current {current:.1f} nA lies outside -{most:.0f} nA to {most:.0f} nA")
    return current
