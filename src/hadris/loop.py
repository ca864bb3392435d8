"""Carrier-level model of the injection into the crystal"""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import crystal
from .lock import HOLD_SHARE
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
    """Samples of a run: time, motional current from xo to xi, the voltages of xo and xi about their means, and the drive's frequency"""

    time: np.ndarray
    motional: np.ndarray
    xo: np.ndarray
    xi: np.ndarray
    frequency: np.ndarray | None = None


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
    return _run(circuit, frequency, stop, steps)


def _run(circuit, frequency, stop, steps, settings=None, loop_state=None, sample=None):
    """Step the circuit, and with settings, move the drive's frequency and take the detector's samples"""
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

    # Sampling angle of the detector within the drive's period
    angle = 0.0 if settings is None else 2 * math.pi * settings.phase / 360

    # Step the state, the drive's phase following its frequency
    step = 1.0 / (f_start * steps)
    count = int(math.ceil(stop / step))
    out = np.empty((count, 5))
    state = (0.0, 0.0, 0.0, 0.0, 0.0)
    phase = 0.0
    taken = 0
    index = 0
    for index in range(count):
        moment = index * step
        now = frequency(moment)
        advance = 2 * math.pi * now * step
        first, middle, last = drive(phase), drive(phase + advance / 2), drive(phase + advance)
        a = derivative(state, first)
        b = derivative(tuple(s + step / 2 * d for s, d in zip(state, a)), middle)
        c = derivative(tuple(s + step / 2 * d for s, d in zip(state, b)), middle)
        e = derivative(tuple(s + step * d for s, d in zip(state, c)), last)
        state = tuple(s + step / 6 * (p + 2 * q + 2 * r + w) for s, p, q, r, w in zip(state, a, b, c, e))
        phase += advance
        out[index] = moment + step, state[3], state[0], state[1], now
        if settings is None:
            continue

        # Sample xi once a period, then move the sweep and stop at ready
        shifted = phase - angle - 2 * math.pi * now * settings.delay
        if shifted >= 2 * math.pi * (taken + 1):
            taken = int(shifted // (2 * math.pi))
            sample(moment + step, state[1])
        loop_state["move"](moment + step, step)
        if loop_state["timer"] is not None and moment + step >= loop_state["timer"] + settings.adapt:
            break
    out = out[:index + 1]
    return Record(out[:, 0], out[:, 1], out[:, 2], out[:, 3], out[:, 4])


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


def transfer(time, xo, xi, start, stop, frequency):
    """Return the fundamental of xi over that of xo over a window, as a complex number"""
    return phasor(time, xi, start, stop, frequency) / phasor(time, xo, start, stop, frequency)


def lag(record_time, xo, xi, start, stop, frequency):
    """Return the phase of xi against xo over a window, in degrees from -180 to 180"""
    ratio = transfer(record_time, xo, xi, start, stop, frequency)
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


# The extracted xo_amp at ss_cold and ff_hot by amp_negres, with g_xo fitted
# to the down chirp of benches/loop_chirp.sp at that corner by
# scripts/loop_corner_fits.py, whose report is doc/startup_loop_fits.md
CORNERS = {
    "tt": TYPICAL,
    "ss_cold": Circuit(cl1=8.797e-12, cl2=8.792e-12, coupling=0.1423e-12, gm=2.759e-3, g_xo=0.673e-3,
                       g_xi=6.19e-6, vdd=1.08),
    "ff_hot": Circuit(cl1=7.242e-12, cl2=7.384e-12, coupling=0.1369e-12, gm=3.116e-3, g_xo=2.172e-3,
                      g_xi=10.77e-6, vdd=1.32),
}


def shifted_resonance(circuit):
    """Return f_01 of equation (5) for a circuit, its coupling beside C_0 and C_c counted in CL2 (finding T12)"""
    return crystal.shifted_resonance(cl2=circuit.cl2 + circuit.cancellation,
                                     c0=crystal.SHUNT_CAPACITANCE + circuit.coupling)


@dataclass(frozen=True)
class Settings:
    """The loop's settings: sweep, detector, confirmation, hold and adapt timer

    Without a Ring, the sweep starts `start_ppm` above f_01 and falls at the
    coarse rate. With one, CAL holds the ring at its precharge frequency for
    `calibration`, and the coarse sweep then discharges vctrl, so that the
    rates are those at f_01 on the nominal ring's curve. The detector samples
    the sign of v_xi less `offset` at `phase` degrees of the drive's period
    after each rising edge of the drive, `delay` later still. A new value
    that holds for `confirm` samples is accepted. The first acceptance after
    `blank` reverses the coarse sweep and starts the adapt timer, and each
    later one reverses the fine sweep. After `slow_after` reversals the fine
    sweep moves at `slow_rate` instead, and after `hold_after` reversals it
    holds, each where it is not None. `ring` scales the ring's frequency and
    so its rates, as the ring 20% fast or slow does.
    """

    coarse_rate: float = 3.1e12
    fine_rate: float = 1e12
    start_ppm: float = 60000.0
    phase: float = 110.0
    delay: float = 0.0
    offset: float = 0.0
    confirm: int = 2
    hold_after: int | None = None
    slow_after: int | None = None
    slow_rate: float = 0.5e12
    adapt: float = 13.5e-6
    blank: float = 0.3e-6
    ring: float = 1.0
    calibration: float = 1e-6

    def __post_init__(self):
        for name in ("coarse_rate", "fine_rate", "start_ppm", "adapt", "ring", "calibration"):
            positive(getattr(self, name), name)
        for name in ("phase", "delay", "offset", "blank"):
            finite(getattr(self, name), name)
        if isinstance(self.confirm, bool) or not isinstance(self.confirm, int) or self.confirm < 1:
            raise MeasureError(f"confirm must be a whole number of at least 1, got {self.confirm!r}")
        positive(self.slow_rate, "slow_rate")
        for name in ("hold_after", "slow_after"):
            value = getattr(self, name)
            if value is not None and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
                raise MeasureError(f"{name} must be None or a whole number of at least 1, got {value!r}")


@dataclass(frozen=True)
class Ring:
    """The ring's measured tuning curve and the sweep of vctrl along it

    `levels` and `frequencies` are the curve of vco_tune at the ring's
    nominal speed, vctrl rising. `precharge` is vctrl while en is low and in
    CAL. The coarse path discharges vctrl toward ground through a resistor,
    the fine paths move it at constant slews, and the clamp holds it at
    `clamp`. `up_over_down` is the fine up rate over the fine down rate, as
    the sweep's mirrors leave them.
    """

    levels: tuple
    frequencies: tuple
    precharge: float
    clamp: float
    up_over_down: float = 1.0

    def __post_init__(self):
        levels = [finite(level, "a vctrl level") for level in self.levels]
        frequencies = [positive(frequency, "a ring frequency") for frequency in self.frequencies]
        if len(levels) < 2 or len(levels) != len(frequencies):
            raise MeasureError(f"a curve needs at least two levels, each with a frequency, got {len(levels)} "
                               f"levels and {len(frequencies)} frequencies")
        if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
            raise MeasureError("the curve's vctrl levels do not rise")
        if not levels[0] <= finite(self.clamp, "clamp level") < finite(self.precharge, "precharge level") <= levels[-1]:
            raise MeasureError(f"the clamp at {self.clamp!r} V and the precharge at {self.precharge!r} V must lie "
                               f"in that order within the curve from {levels[0]} V to {levels[-1]} V")
        positive(self.up_over_down, "up_over_down")

    def frequency(self, level):
        """Return the ring's nominal frequency at a vctrl level, linear between the curve's points"""
        return float(np.interp(level, self.levels, self.frequencies))

    def level_of(self, frequency):
        """Return the lowest vctrl level at which the curve reaches a frequency"""
        for index in range(len(self.levels) - 1):
            low, high = self.frequencies[index], self.frequencies[index + 1]
            if low <= frequency <= high and high > low:
                share = (frequency - low) / (high - low)
                return self.levels[index] + share * (self.levels[index + 1] - self.levels[index])
        raise MeasureError(f"the curve does not rise through {frequency / 1e6:.3f} MHz")

    def slope(self, level):
        """Return the curve's slope in Hz/V over the segment that holds a level"""
        index = min(max(int(np.searchsorted(self.levels, level)) - 1, 0), len(self.levels) - 2)
        return ((self.frequencies[index + 1] - self.frequencies[index])
                / (self.levels[index + 1] - self.levels[index]))


def read_table(path, header):
    """Return {corner: [numbers of each row]} from a CSV of a corner and numbers under `header`, '#' lines left out"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table {path}")
    rows = {}
    found = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if not found:
            if fields != list(header):
                raise MeasureError(f"{path}:{number}: expected the header '{','.join(header)}', got '{line}'")
            found = True
            continue
        try:
            if len(fields) != len(header):
                raise ValueError
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected a corner and {len(header) - 1} numbers, "
                               f"got '{line}'") from None
        rows.setdefault(fields[0], []).append(numbers)
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return rows


def read_tuning(path):
    """Return {corner: (levels in V, frequencies in Hz)} from the CSV that scripts/plot_tuning.py --csv writes"""
    rows = read_table(path, ("corner", "vctrl_v", "frequency_mhz"))
    return {corner: (tuple(level for level, _ in numbers), tuple(frequency * 1e6 for _, frequency in numbers))
            for corner, numbers in rows.items()}


@dataclass(frozen=True)
class Start:
    """An aided start until ready: reversals as (time, drive frequency), and the motional current at ready

    With a Ring, every time counts from en, CAL included. Without one, it
    counts from the model's start `start_ppm` above f_01.
    """

    f01: float
    reversals: tuple
    ready: float | None
    current_at_ready: float
    record: Record
    clamped: float | None = None

    def offsets_ppm(self):
        """Return each reversal's drive frequency less f_01 in ppm"""
        return [(frequency / self.f01 - 1) * 1e6 for _, frequency in self.reversals]


def aided_start(circuit, settings, stop, steps=STEPS, ring=None):
    """Run the loop until ready or stop, with the detector and the state machine in the loop

    Without a Ring, the sweep starts settings.start_ppm above f_01, so the
    run leaves out CAL and the precharge, where the crystal sees little.
    With one, the run starts at en: CAL at the precharge frequency, then the
    coarse discharge of vctrl, and a clamp without a detection starts the
    adapt timer as the detection would. The cancellation is whatever the
    circuit holds, as a trim in CAL would leave it.
    """
    if not isinstance(settings, Settings):
        raise MeasureError(f"expected Settings, got {settings!r}")
    if ring is not None and not isinstance(ring, Ring):
        raise MeasureError(f"expected a Ring or None, got {ring!r}")
    f01 = shifted_resonance(circuit)
    state = {"accepted": None, "count": 0, "reversals": [], "timer": None, "clamped": None,
             "direction": -1, "speed": "coarse"}

    # Rates of the fine, slow and coarse sweeps, in Hz/s or as slews of vctrl
    rates = {"fine": settings.fine_rate, "slow": settings.slow_rate, "hold": 0.0}
    if ring is None:
        rates["coarse"] = settings.coarse_rate
        state["frequency"] = f01 * (1 + settings.start_ppm * 1e-6)
    else:
        nominal = ring.level_of(f01)
        slope = ring.slope(nominal)
        time_constant = nominal * slope / settings.coarse_rate
        rates = {name: rate / slope for name, rate in rates.items()}
        state["level"] = ring.precharge
        state["frequency"] = settings.ring * ring.frequency(ring.precharge)

    def frequency(time):
        return state["frequency"]

    def move(time, step):
        """Move the sweep by one step of the integration"""
        if ring is None:
            rate = rates[state["speed"]] * settings.ring * state["direction"]
            state["frequency"] += rate * step
            return
        if time < settings.calibration:
            return
        level = state["level"]
        if state["speed"] == "coarse":
            level -= level / time_constant * step
        elif state["direction"] > 0:
            level += rates[state["speed"]] * ring.up_over_down * step
        else:
            level -= rates[state["speed"]] * step
        if level <= ring.clamp and state["clamped"] is None:
            state["clamped"] = time
            if state["timer"] is None:
                state["timer"] = time
        state["level"] = min(max(level, ring.clamp), ring.precharge)
        state["frequency"] = settings.ring * ring.frequency(state["level"])

    def sample(time, level):
        """Take one detector sample and run the confirmation and the state machine"""
        if ring is not None and time < settings.calibration:
            return
        value = level > settings.offset
        if state["accepted"] is None:
            state["accepted"] = value
            return
        if value == state["accepted"]:
            state["count"] = 0
            return
        state["count"] += 1
        if state["count"] < settings.confirm or time < settings.blank:
            return
        state["accepted"], state["count"] = value, 0
        state["reversals"].append((time, state["frequency"]))
        state["direction"] = -state["direction"]
        if state["speed"] == "coarse":
            state["speed"] = "fine"
            if state["timer"] is None:
                state["timer"] = time
        count = len(state["reversals"])
        if settings.slow_after is not None and count > settings.slow_after:
            state["speed"] = "slow"
        if settings.hold_after is not None and count > settings.hold_after:
            state["speed"] = "hold"

    state["move"] = move
    record = _run(circuit, frequency, stop, steps, settings, state, sample)
    ready = None if state["timer"] is None else state["timer"] + settings.adapt
    if ready is not None and ready > record.time[-1]:
        ready = None
    at = record.time[-1] if ready is None else ready
    current = envelope(record.time, record.motional, [at], 1 / f01)[0]
    return Start(f01, tuple(state["reversals"]), ready, current, record, state["clamped"])


@dataclass(frozen=True)
class Regrowth:
    """The plain start of the extracted amplifier at a corner, as the aided start's regrowth after ready

    `steady` is I_ss, `plain_time` T_plain extrapolated from 5 us of growth
    as the startup bench takes it, and `times` the time from each of the
    rising `levels` to the hold of 0.9 I_ss on the plain run.
    """

    steady: float
    plain_time: float
    levels: tuple
    times: tuple

    def __post_init__(self):
        positive(self.steady, "steady amplitude")
        positive(self.plain_time, "plain start time")
        levels = [positive(level, "a regrowth level") for level in self.levels]
        times = [positive(time, "a regrowth time") for time in self.times]
        if not levels or len(levels) != len(times):
            raise MeasureError(f"a regrowth table needs levels, each with a time, got {len(levels)} levels "
                               f"and {len(times)} times")
        if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
            raise MeasureError("the regrowth levels do not rise")
        if any(later > earlier for earlier, later in zip(times, times[1:])):
            raise MeasureError("a regrowth time rises with the level")
        if levels[-1] >= HOLD_SHARE * self.steady:
            raise MeasureError(f"a level of {levels[-1]:g} A lies at or above the hold level")

    def to_hold(self, current):
        """Return the time from a motional current at ready to the hold of 0.9 I_ss on the plain run

        A current at or above the hold level needs none, and one between the
        table's last level and the hold level is interpolated toward none.
        Below the table's least level, the plain start's small-signal growth
        covers the rest.
        """
        current = positive(current, "motional current at ready")
        if current >= HOLD_SHARE * self.steady:
            return 0.0
        if current < self.levels[0]:
            growth = math.log(HOLD_SHARE * self.steady / crystal.INITIAL_CURRENT) / self.plain_time
            return self.times[0] + math.log(self.levels[0] / current) / growth
        hold = HOLD_SHARE * self.steady
        return float(np.interp(current, (*self.levels, hold), (*self.times, 0.0)))


def read_regrowth(path):
    """Return {corner: Regrowth} from the CSV that hadris.plain_start --regrowth writes"""
    rows = read_table(path, ("corner", "steady_ua", "short_time_us", "level_ua", "regrowth_us"))
    tables = {}
    for corner, numbers in rows.items():
        if len({(steady, plain) for steady, plain, _, _ in numbers}) != 1:
            raise MeasureError(f"{path}: the rows of {corner} differ in I_ss or T_plain")
        tables[corner] = Regrowth(numbers[0][0] * 1e-6, numbers[0][1] * 1e-6,
                                  tuple(level * 1e-6 for _, _, level, _ in numbers),
                                  tuple(time * 1e-6 for _, _, _, time in numbers))
    return tables


@dataclass(frozen=True)
class Outcome:
    """What an aided start gives from en: the first 0.9 I_ss, the start of the 50-period hold and the ratio"""

    ready: float
    current_at_ready: float
    reached: float
    hold: float
    ratio: float


def outcome(start, regrowth, lead=0.0):
    """Return the Outcome of an aided start, its regrowth after ready taken from the plain run

    `lead` is the time from en to the start's zero, which a run without a
    Ring leaves out. After ready the amplifier is taken to carry the motional
    current on from I_r as the plain start does, so the hand-over itself
    costs nothing here. A run that never reached ready raises.
    """
    if not isinstance(start, Start) or not isinstance(regrowth, Regrowth):
        raise MeasureError("outcome needs a Start and a Regrowth")
    lead = finite(lead, "lead")
    if start.ready is None:
        raise MeasureError("the run stopped before ready")
    ready = start.ready + lead
    level = HOLD_SHARE * regrowth.steady
    hold = ready + regrowth.to_hold(start.current_at_ready)
    reached = hold
    if start.current_at_ready >= level:
        record = start.record
        above = np.nonzero((np.abs(record.motional) >= level) & (record.time <= start.ready))[0]
        reached = float(record.time[above[0]]) + lead
    return Outcome(ready, start.current_at_ready, reached, hold, hold / regrowth.plain_time)


def residual(circuit, frequency, window=(0.5e-6, 1.0e-6)):
    """Return the complex fundamental on xi over a window of a run at a held frequency, as CAL sees it"""
    drive = chirp(frequency, 0.0)
    record = simulate(circuit, drive, window[1])
    return transfer(record.time, record.xo, record.xi, window[0], window[1], drive)


def trim(circuit, frequency, over=0.1, high=5e-12, rounds=14):
    """Return the circuit with C_c trimmed as CAL trims it: the fundamental on xi nulled at a held frequency, then raised by `over`

    The null is found by halving C_c between 0 and `high`, on the sign of the
    real part of xi's fundamental against xo's, which falls through zero as
    C_c cancels the feed-through.
    """
    over = finite(over, "over-cancellation")
    low = 0.0
    if residual(replace(circuit, cancellation=high), frequency).real > 0:
        raise MeasureError(f"a C_c of {high * 1e12:g} pF does not cancel the feed-through")
    for _ in range(rounds):
        middle = (low + high) / 2
        if residual(replace(circuit, cancellation=middle), frequency).real > 0:
            low = middle
        else:
            high = middle
    return replace(circuit, cancellation=(low + high) / 2 * (1 + over))
