"""Carrier-level model of the injection into the crystal"""

import math
from dataclasses import dataclass, replace

import numpy as np

from . import crystal
from .measure import MeasureError, finite, positive

# Integration steps in one period of the drive
STEPS = 128

# Width of the drive's edges, as a share of the sine that the tanh squares
EDGE = 0.05


@dataclass(frozen=True)
class Circuit:
    """The crystal's surroundings during injection

    The buffer drives xo through r_out with a square of the supply's swing.
    cl1 and cl2 are the whole capacitances of xo and xi to ground, coupling
    the amplifier's own capacitance from xo to xi, and cancellation the
    capacitor from the twin's inverted square, through its own r_out, into
    xi. The amplifier sinks gm times limit times tanh(v_xi / limit) from xo,
    with v_xi about its mean, and loads xo and xi with the conductances
    g_xo and g_xi about their means. shift moves the crystal's resonance by
    that share, as a trapezoidal step of ngspice does.
    """

    r_out: float = 150.0
    cl1: float = 8e-12
    cl2: float = 8e-12
    coupling: float = 0.0
    cancellation: float = 0.0
    vdd: float = 1.2
    gm: float = 0.0
    limit: float = 1.0
    g_xo: float = 0.0
    g_xi: float = 0.0
    shift: float = 0.0

    def __post_init__(self):
        for name in ("r_out", "cl1", "cl2", "vdd", "limit"):
            positive(getattr(self, name), name)
        for name in ("coupling", "cancellation", "gm", "g_xo", "g_xi"):
            value = finite(getattr(self, name), name)
            if value < 0:
                raise MeasureError(f"{name} must not be negative, got {value!r}")
        if not -0.1 < finite(self.shift, "shift") < 0.1:
            raise MeasureError(f"shift must lie within 10%, got {self.shift!r}")


# The extracted xo_amp at tt by amp_negres (its node capacitances, coupling,
# transconductance and input conductance), with g_xo fitted to the swing of
# xo in the down chirp of tests/test_loop.py, since the output devices load
# xo far more at rail-to-rail swing than their small-signal 156 uS
TYPICAL = Circuit(cl1=8.02e-12, cl2=8.09e-12, coupling=0.139e-12, gm=2.96e-3, g_xo=1.5e-3, g_xi=9.2e-6)


@dataclass(frozen=True)
class Record:
    """Samples of a run: time, motional current from xo to xi, and the voltages of xo and xi about their means"""

    time: np.ndarray
    motional: np.ndarray
    xo: np.ndarray
    xi: np.ndarray


def chirp(start, rate):
    """Return the drive frequency of a linear chirp from start in Hz, at rate in Hz/s"""
    finite(start, "start frequency")
    finite(rate, "chirp rate")
    return lambda time: start + rate * time


def simulate(circuit, frequency, stop, steps=STEPS):
    """Run the crystal under the square drive of frequency(time) from rest until stop, by fourth-order Runge-Kutta

    The state is the voltages of xo, xi and the twin's node, the motional
    current and the voltage of C_M. The step is one `steps`th of the drive's
    period at the start.
    """
    if not isinstance(circuit, Circuit):
        raise MeasureError(f"expected a Circuit, got {circuit!r}")
    stop = positive(stop, "stop time")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 16:
        raise MeasureError(f"steps must be a whole number of at least 16, got {steps!r}")
    f_start = positive(frequency(0.0), "drive frequency at the start")

    # Invert the capacitance matrix of xo, xi and the twin's node
    c0 = crystal.SHUNT_CAPACITANCE + circuit.coupling
    twin = circuit.cancellation if circuit.cancellation > 0 else 1e-9
    matrix = np.array([[circuit.cl1 + c0, -c0, 0.0],
                       [-c0, circuit.cl2 + c0 + circuit.cancellation, -circuit.cancellation],
                       [0.0, -circuit.cancellation, twin]])
    k = np.linalg.inv(matrix).tolist()
    inductance = crystal.MOTIONAL_INDUCTANCE * (1 - 2 * circuit.shift)
    capacitance = crystal.MOTIONAL_CAPACITANCE
    resistance = crystal.MOTIONAL_RESISTANCE
    half = circuit.vdd / 2

    def drive(phase):
        return half * math.tanh(math.sin(phase) / EDGE)

    def derivative(state, level):
        xo, xi, node, current, charge = state
        amplifier = -circuit.gm * circuit.limit * math.tanh(xi / circuit.limit)
        into_xo = (level - xo) / circuit.r_out - current + amplifier - circuit.g_xo * xo
        into_xi = current - circuit.g_xi * xi
        into_node = (-level - node) / circuit.r_out
        return (k[0][0] * into_xo + k[0][1] * into_xi + k[0][2] * into_node,
                k[1][0] * into_xo + k[1][1] * into_xi + k[1][2] * into_node,
                k[2][0] * into_xo + k[2][1] * into_xi + k[2][2] * into_node,
                (xo - xi - resistance * current - charge) / inductance,
                current / capacitance)

    # Step the state, the drive's phase following its frequency
    step = 1.0 / (f_start * steps)
    count = int(math.ceil(stop / step))
    time = np.arange(1, count + 1) * step
    out = np.empty((count, 3))
    state = (0.0, 0.0, 0.0, 0.0, 0.0)
    phase = 0.0
    for index in range(count):
        advance = 2 * math.pi * frequency(index * step) * step
        first, middle, last = drive(phase), drive(phase + advance / 2), drive(phase + advance)
        a = derivative(state, first)
        b = derivative(tuple(s + step / 2 * d for s, d in zip(state, a)), middle)
        c = derivative(tuple(s + step / 2 * d for s, d in zip(state, b)), middle)
        e = derivative(tuple(s + step * d for s, d in zip(state, c)), last)
        state = tuple(s + step / 6 * (p + 2 * q + 2 * r + w) for s, p, q, r, w in zip(state, a, b, c, e))
        phase += advance
        out[index] = state[3], state[0], state[1]
    return Record(time, out[:, 0], out[:, 1], out[:, 2])


def envelope(time, values, at, period):
    """Return the largest |value| in the period before each time of `at`"""
    time, values = np.asarray(time), np.asarray(values)
    found = []
    for moment in at:
        inside = (time > moment - period) & (time <= moment)
        if not np.any(inside):
            raise MeasureError(f"no sample in the period before {moment:.6g} s")
        found.append(np.max(np.abs(values[inside])))
    return np.array(found)


def phasor(time, values, start, stop, frequency):
    """Return the complex amplitude of the component of a record at the drive's frequency over a window

    frequency(time) is the drive's frequency, whose phase the record is
    compared with, sampled on a uniform grid over the window.
    """
    grid = np.linspace(start, stop, 4001)
    samples = np.interp(grid, time, values)
    phase = 2 * math.pi * np.cumsum([frequency(moment) for moment in grid]) * (grid[1] - grid[0])
    weights = np.exp(-1j * phase)
    return 2 * np.trapezoid(samples * weights, grid) / (stop - start)


def lag(record_time, xo, xi, start, stop, frequency):
    """Return the phase of xi against xo over a window, in degrees from -180 to 180"""
    ratio = phasor(record_time, xi, start, stop, frequency) / phasor(record_time, xo, start, stop, frequency)
    return math.degrees(math.atan2(ratio.imag, ratio.real))


def fit_output_conductance(target, window, frequency, circuit=TYPICAL, low=0.0, high=10e-3, rounds=12):
    """Return g_xo at which the model's fundamental on xo over a window matches a target amplitude, by halving

    The fundamental falls as g_xo rises, so the search halves the bracket
    toward the target. A target outside the bracket's amplitudes raises.
    """
    target = positive(target, "target amplitude")

    def amplitude(conductance):
        record = simulate(replace(circuit, g_xo=conductance), frequency, window[1])
        return abs(phasor(record.time, record.xo, window[0], window[1], frequency))

    if not amplitude(high) <= target <= amplitude(low):
        raise MeasureError(f"an amplitude of {target:.4g} V lies outside what g_xo from {low} to {high} S gives")
    for _ in range(rounds):
        middle = (low + high) / 2
        if amplitude(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2
