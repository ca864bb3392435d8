"""Plain start of xo_amp against equations (2) and (3)"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, crystal, envelope, ringdown, spice
from .measure import MeasureError, figure, finite, is_number, positive

# Windows of the growth fits, in s from the start of the run. The long one
# ends while the amplitude is still under a thousandth of I_ss. The short one
# is the 5 us of growth from which the startup bench will extrapolate.
GROWTH_WINDOW = (20e-6, 200e-6)
SHORT_WINDOW = (0.5e-6, 5.5e-6)
STEADY_PERIODS = 100

# Share of the record by which the steady amplitude looks back to check that
# it has settled, since a slow late growth passes the check over 100 periods
LOOK_BACK = 0.05
HOLD_LEVEL = 0.9
STOP = 1e-3

# Motional amplitudes from which the regrowth to the hold is reported, as an
# injection might leave them at ready
REGROWTH_LEVELS = (100e-6, 300e-6, 500e-6)

# Spacing of the levels of the regrowth table that the loop model reads
TABLE_STEP = 10e-6


@dataclass(frozen=True)
class PlainStart:
    """Figures of one plain start, measured and from equations (2) and (3)"""
    negative_resistance: float
    steady: float
    plain_time: float
    step: float
    growth_fitted: float
    growth_corrected: float
    growth_equation: float
    growth_short: float
    equation_time: float
    short_time: float
    regrowth: tuple
    table: tuple = ()

    def figures(self):
        """Return the figures by the names that reports print"""
        return {
            "rn_ohm": self.negative_resistance,
            "iss_ma": self.steady * 1e3,
            "t_plain_us": self.plain_time * 1e6,
            "t_eq3_us": self.equation_time * 1e6,
            "t_short_us": self.short_time * 1e6,
            "plain_over_eq3": self.plain_time / self.equation_time,
            "plain_over_short": self.plain_time / self.short_time,
            "alpha_fit_per_ms": self.growth_fitted * 1e-3,
            "alpha_corrected_per_ms": self.growth_corrected * 1e-3,
            "alpha_eq2_per_ms": self.growth_equation * 1e-3,
            "alpha_short_per_ms": self.growth_short * 1e-3,
            "alpha_error_pct": (self.growth_corrected / self.growth_equation - 1.0) * 100.0,
            "mean_step_ns": self.step * 1e9,
            **{f"regrowth_{level * 1e6:.0f}ua_us": time * 1e6 for level, time in self.regrowth},
        }


def mean_step(time, start, stop):
    """Return the mean time step of a record between start and stop, from a time that is finite and rises"""
    time = envelope.check_time(time)
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError(f"the record has {inside.size} points from {start:g} s to {stop:g} s")
    return float(np.mean(np.diff(inside)))


def regrowth(times, amplitudes, hold, levels=REGROWTH_LEVELS):
    """Return (level, time) pairs: the time from the first peak at or above each level to the hold

    The peaks must be finite with rising times, the hold must be a finite
    instant no later than the last peak, and each level a positive number
    that a peak before the hold reaches.
    """
    times, amplitudes = envelope.check_peaks(times, amplitudes)
    hold = finite(hold, "the hold")
    if hold > times[-1]:
        raise MeasureError(f"the hold at {hold:g} s is after the last peak at {times[-1]:g} s")

    # Find the first peak at or above each level
    pairs = []
    for level in levels:
        level = positive(level, "a regrowth level")
        reached = np.nonzero(amplitudes >= level)[0]
        if reached.size == 0 or times[reached[0]] >= hold:
            raise MeasureError(f"the amplitude does not reach {level:g} A before the hold at {hold:g} s")
        pairs.append((level, float(hold - times[reached[0]])))
    return tuple(pairs)


def settled(times, amplitudes, steady, look_back=LOOK_BACK, spread=envelope.SETTLED):
    """Fail unless the steady amplitude matches that of the same span `look_back` of the record earlier"""
    times, amplitudes = envelope.check_peaks(times, amplitudes)
    count = 2 * STEADY_PERIODS
    earlier = np.nonzero(times <= times[-1] - look_back * times[-1])[0]
    if earlier.size < count:
        raise MeasureError(f"the record holds {earlier.size} peaks before its last {look_back:.0%}, "
                           f"{count} needed to check that it settled")
    before = float(amplitudes[earlier[-count:]].mean())
    change = steady / before - 1.0
    if abs(change) > spread:
        raise MeasureError(f"the amplitude is not settled: it moved by {change:+.2%} over the last "
                           f"{look_back * times[-1] * 1e6:.1f} us, more than {spread:.0%}")


def growth_factor(time, times, start, stop, frequency):
    """Return the trapezoidal growth factor of a growth fit, weighted over the steps of the record

    Each step h of the trapezoidal rule multiplies the amplitude by
    |(1 + z/2) / (1 - z/2)| with z = (alpha + j omega) h, which for small
    alpha h is a growth of alpha h / (1 + (omega h / 2)^2). The fit of
    `envelope.growth_rate` is a least-squares slope over the peaks t_k in
    the window, and it takes the growth at instant t with the weight
    W(t), the sum of t_k - mean(t_k) over the peaks after t. The factor
    is therefore the mean of each step's factor, weighted by the integral
    of W over the step. W is largest at the middle of the window and zero
    at its ends. Where the mix of steps is the same throughout the window,
    weighting each step by its length alone gives the same factor.
    """
    time, times = envelope.check_time(time), envelope.check_time(times)
    start, stop = finite(start, "the window's start"), finite(stop, "the window's stop")
    peaks = times[(times >= start) & (times <= stop)]
    if peaks.size < 2:
        raise MeasureError(f"{peaks.size} peaks from {start:g} s to {stop:g} s, at least 2 needed for a slope")
    if peaks[0] < time[0] or peaks[-1] > time[-1]:
        raise MeasureError(f"the record from {time[0]:g} s to {time[-1]:g} s does not cover "
                           f"the peaks from {peaks[0]:g} s to {peaks[-1]:g} s")

    # Integrate the fit's weight up to each peak
    centred = peaks - peaks.mean()
    later = np.cumsum(centred[::-1])[::-1][1:]
    integral = np.concatenate([[0.0], np.cumsum(later * np.diff(peaks))])

    # Share it among the steps of the record
    weights = np.diff(np.interp(time, peaks, integral))
    factors = ringdown.trapezoid_growth_factor(frequency, np.diff(time))
    return float(np.sum(weights * factors) / np.sum(weights))


def corrected_growth(time, times, amplitudes, window):
    """Return the growth rate fitted over a window, the rate corrected for the trapezoidal rule and the mean step"""
    fitted = envelope.growth_rate(times, amplitudes, *window)
    factor = growth_factor(time, times, *window, crystal.series_resonance())
    return fitted, fitted / factor, mean_step(time, *window)


def analyse(time, current, negative_resistance, growth_window=GROWTH_WINDOW, short_window=SHORT_WINDOW,
            levels=REGROWTH_LEVELS, table_step=None):
    """Return the PlainStart of a record of the motional current from I_0

    The plain time runs from the kick to the first instant from which the
    amplitude holds 0.9 I_ss for 50 periods, with I_ss the mean amplitude
    over the last 100 periods of the same record. The whole record must be
    free of garbled samples, before the kick too, and begin by the kick.
    """
    if not is_number(negative_resistance):
        raise MeasureError(f"R_n is not a finite number: {negative_resistance!r}")

    # Check the whole record before cutting it at the kick
    time, current = envelope.check_record(time, current)
    if time[0] > crystal.KICK_DELAY:
        raise MeasureError(f"the record begins at {time[0]:g} s, after the kick at {crystal.KICK_DELAY:g} s")

    # Take the envelope from the end of the kick and the steady amplitude
    # Before the kick the current is zero to within the solver's noise, which
    # can cross zero and give a short half period.
    after = time >= crystal.KICK_DELAY + crystal.KICK_AREA_TIME
    times, amplitudes = envelope.peaks(time[after], current[after])
    steady = envelope.steady_amplitude(times, amplitudes, STEADY_PERIODS)
    settled(times, amplitudes, steady)

    # Find the hold of 0.9 I_ss
    hold = envelope.hold_start(times, amplitudes, HOLD_LEVEL * steady)
    plain_time = hold - crystal.KICK_DELAY

    # Fit the small-signal growth and the short growth
    fitted, corrected, step = corrected_growth(time, times, amplitudes, growth_window)
    _, short, _ = corrected_growth(time, times, amplitudes, short_window)
    if short <= 0:
        raise MeasureError(f"the growth over the short window is not positive: {short:g} 1/s")

    # Compare with equations (2) and (3)
    equation_time = crystal.startup_time(negative_resistance, steady)
    short_time = math.log(HOLD_LEVEL * steady / crystal.INITIAL_CURRENT) / short

    # Tabulate the regrowth below the hold level, where asked
    table = ()
    if table_step is not None:
        table_step = positive(table_step, "the regrowth table's step")
        table = regrowth(times, amplitudes, hold, np.arange(table_step, HOLD_LEVEL * steady, table_step))
    return PlainStart(negative_resistance, steady, plain_time, step, fitted, corrected,
                      crystal.growth_rate(negative_resistance), short, equation_time, short_time,
                      regrowth(times, amplitudes, hold, levels), table)


def run(corner, netlist_path, stop=STOP, table_step=None):
    """Run amp_negres and the plain start of one netlist at a corner, and return the PlainStart"""
    negres = bench.run("amp_negres", corner, netlist_path)
    record = bench.run("plain_start", corner, netlist_path, params={"tstop": stop})
    time, current = envelope.read_record(record.folder / "motional.txt")
    print(f"plain start at {corner}: {time.size} points in {record.folder}")
    return analyse(time, current, figure(negres, "rn_ohm"), table_step=table_step)


def write_table(results, path, command, failed=()):
    """Write the regrowth tables of the corners as CSV, with the steady amplitude and the extrapolated plain start"""
    lines = [f"# written by {command}; do not edit",
             "# regrowth: time from the first peak at or above a level to the hold of 0.9 I_ss, on the plain run"]
    lines += [f"# no table at {corner}: its plain start gave no figures" for corner in failed]
    lines.append("corner,steady_ua,short_time_us,level_ua,regrowth_us")
    for corner, result in results.items():
        lines += [f"{corner},{result.steady * 1e6:.2f},{result.short_time * 1e6:.2f},{level * 1e6:.0f},{time * 1e6:.2f}"
                  for level, time in result.table]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadris.plain_start",
                                     description="Run the plain start of xo_amp and compare it with equation (3)")
    parser.add_argument("netlist", type=Path, help="netlist of xo_amp, such as build/extracted/xo_amp.spice")
    parser.add_argument("corners", nargs="+", choices=sorted(bench.CORNERS))
    parser.add_argument("--stop", type=spice.time_argument, default=STOP, help="stop time of the transient, default 1000u")
    parser.add_argument("--regrowth", type=Path, help="CSV of the regrowth from every 10 uA to write, for hadris.loop")
    arguments = parser.parse_args(argv)
    if not arguments.netlist.is_file():
        parser.error(f"no netlist {arguments.netlist}")

    # Run the corners at once, one ngspice thread each
    print(f"plain start of {arguments.netlist} to {arguments.stop * 1e6:g} us at {', '.join(arguments.corners)}")
    with ThreadPoolExecutor(max_workers=len(arguments.corners)) as pool:
        step = TABLE_STEP if arguments.regrowth else None
        futures = {corner: pool.submit(run, corner, arguments.netlist, arguments.stop, step)
                   for corner in arguments.corners}
        failed = False
        results = {}
        for corner, future in futures.items():
            try:
                result = future.result()
            except (MeasureError, spice.SimulationError) as error:
                print(f"{corner}: {error}", file=sys.stderr)
                failed = True
                continue
            results[corner] = result
            print(corner)
            for name, value in result.figures().items():
                print(f"  {name} = {value:.6g}")

    # Write the regrowth table of the corners that gave one, and fail for the others
    if arguments.regrowth and results:
        command = " ".join(["python3 -m hadris.plain_start", str(arguments.netlist), *arguments.corners,
                            f"--stop {arguments.stop * 1e6:g}u", "--regrowth", str(arguments.regrowth)])
        write_table(results, arguments.regrowth, command, [corner for corner in futures if corner not in results])
        print(f"wrote {arguments.regrowth}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
