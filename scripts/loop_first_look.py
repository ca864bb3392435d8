"""Run the first look at the start-up loop with hadris.loop and write its table and plot"""

import argparse
import math
import sys
from dataclasses import replace
from multiprocessing import Pool
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import numpy as np  # noqa: E402

from hadris import lock, loop  # noqa: E402

# Steady amplitude and plain start of the extracted xo_amp, from the architecture's table
STEADY = {"tt": 1.01e-3, "ss_cold": 0.867e-3, "ff_hot": None}
T_PLAIN = {"tt": 350e-6, "ss_cold": 415e-6, "ff_hot": 305e-6}
INITIAL = 1e-9

# Precharge frequency and coarse rate of the extracted xo_vco, from its corner table (CI run of commit
# 6623c0f), and the calibration state, which together come before the model's sweep from 60000 ppm
PRECHARGE = {"tt": 66.9e6, "ss_cold": 53.8e6, "ff_hot": 74.6e6}
COARSE = {"tt": 3.12e12, "ss_cold": 3.21e12, "ff_hot": 3.03e12}
CALIBRATION = 1e-6

PHASES = (90.0, 100.0, 110.0, 120.0, 130.0)
OVERS = (0.0, 0.05, 0.1, 0.2, 0.3)
STOP = 30e-6

# What the sweep does after four reversals, besides going on at the fine rate
AFTER_FOUR = {"hold": {"hold_after": 4}, "half rate": {"slow_after": 4, "slow_rate": 0.5e12}}

# Further cases on the working band: the ring 20% off, and the detector's offset
WORKING = ("trimmed +5%", "trimmed +10%")
RINGS = (0.8, 1.2)
OFFSETS = (-5e-3, 5e-3)

# A fixed C_c: the null at tt raised by 10%, moved by the MIM's corner as T10 has it
MIM = {"tt": 1.0, "ss_cold": 1.1, "ff_hot": 0.9}


def cancellations(corner, circuit, null_tt):
    """Return the cancellation cases of a corner as (label, circuit, C_c over the null of the corner)"""
    f01 = loop.shifted_resonance(circuit)
    null = loop.trim(circuit, 1.2 * f01, over=0.0).cancellation
    cases = [("none", circuit, 0.0)]
    fixed = null_tt * 1.1 * MIM[corner]
    cases.append(("fixed", replace(circuit, cancellation=fixed), fixed / null))
    for over in OVERS:
        cases.append((f"trimmed +{over:.0%}", replace(circuit, cancellation=null * (1 + over)), 1 + over))
    return cases


def lead(corner, settings, circuit):
    """Return the time from en to the model's start: CAL, then the coarse sweep from the precharge"""
    start = loop.shifted_resonance(circuit) * (1 + settings.start_ppm * 1e-6)
    return CALIBRATION + (PRECHARGE[corner] * settings.ring - start) / (COARSE[corner] * settings.ring)


def settings_of(corner, phase, after="", ring=1.0, offset=0.0):
    return loop.Settings(phase=phase, confirm=2, coarse_rate=COARSE[corner], ring=ring, offset=offset,
                         **AFTER_FOUR.get(after, {}))


def run_case(case):
    corner, label, circuit, ratio, phase, after, ring, offset = case
    settings = settings_of(corner, phase, after, ring, offset)
    start = loop.aided_start(circuit, settings, STOP)
    offsets = start.offsets_ppm()
    decision = lock.decide(offsets)
    first = f"{start.reversals[0][0] * 1e6:.2f} us, {offsets[0]:+.0f} ppm" if offsets else "none"
    current = start.current_at_ready
    steady = STEADY[corner]
    reached = "" if steady is None or start.ready is None else ("yes" if current >= 0.9 * steady else "no")
    least = ""
    after_en = None if start.ready is None else start.ready + lead(corner, settings, circuit)
    if steady is not None and start.ready is not None:
        alpha = math.log(0.9 * steady / INITIAL) / T_PLAIN[corner]
        least = f"{(after_en + lock.remaining_time(current, steady, alpha)) / T_PLAIN[corner]:.3f}"
    locked = "" if decision.error_ppm is None else f"{'yes' if decision.locked else 'no'}, {decision.error_ppm:.0f} ppm"
    ready = f"{after_en * 1e6:.1f} us" if after_en is not None else "not by 30 us"
    return (corner, label, f"{ratio:.2f}", f"{phase:.0f}", after or "fine rate", f"{ring:g}",
            f"{offset * 1e3:+.0f}", first, str(len(offsets)), ready, f"{current * 1e6:.0f}", reached,
            locked or "too few", least), current


def plot(start, path, title):
    """Write an SVG of the motional current's envelope and the drive's frequency against time"""
    record = start.record
    period = 1 / start.f01
    times = [index * 0.1e-6 for index in range(1, int(record.time[-1] / 0.1e-6))]
    current = loop.envelope(record.time, record.motional, times, period) * 1e6
    width, height, margin = 640, 360, 50
    top_current = max(100.0, float(current.max()) * 1.1)
    span = times[-1]

    def x(time):
        return margin + (width - 2 * margin) * time / span

    def y(value, top):
        return height - margin - (height - 2 * margin) * value / top

    points = " ".join(f"{x(t):.1f},{y(c, top_current):.1f}" for t, c in zip(times, current))
    drive = np.interp(times, record.time, record.frequency)
    ppm = (drive / start.f01 - 1) * 1e6
    frequency_points = " ".join(f"{x(t):.1f},{y(p + 60000, 120000):.1f}" for t, p in zip(times, ppm))
    middle = y(60000, 120000)
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-size="12">',
             "<!-- written by scripts/loop_first_look.py; do not edit -->",
             f'<text x="{margin}" y="20">{title}</text>',
             f'<polyline fill="none" stroke="black" points="{points}"/>',
             f'<polyline fill="none" stroke="grey" points="{frequency_points}"/>',
             f'<line x1="{margin}" y1="{middle:.1f}" x2="{width - margin}" y2="{middle:.1f}" stroke="grey" '
             'stroke-dasharray="4"/>',
             f'<text x="{margin}" y="{height - 28}">0 to {span * 1e6:.1f} us; black: motional current, 0 to '
             f'{top_current:.0f} uA; grey: drive frequency, -60000 ppm to +60000 ppm of f_01 (dashed)</text>',
             f'<text x="{margin}" y="{height - 12}">crosses: reversals, with their offset from f_01 in ppm</text>']
    for (time, _), offset in zip(start.reversals, start.offsets_ppm()):
        lines.append(f'<text x="{x(time) - 4:.1f}" y="{margin + 10:.1f}">x</text>')
        lines.append(f'<text x="{x(time) - 4:.1f}" y="{margin + 24:.1f}" font-size="8">{offset:+.0f}</text>')
    lines.append("</svg>")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="markdown table to write")
    parser.add_argument("figure", type=Path, help="SVG of the best case at tt")
    parser.add_argument("--processes", type=int, default=4)
    arguments = parser.parse_args()

    # Build the cases of every corner
    null_tt = loop.trim(loop.TYPICAL, 1.2 * loop.shifted_resonance(loop.TYPICAL), over=0.0).cancellation
    cases = []
    for corner, circuit in loop.CORNERS.items():
        for label, trimmed, ratio in cancellations(corner, circuit, null_tt):
            for phase in PHASES:
                cases += [(corner, label, trimmed, ratio, phase, after, 1.0, 0.0) for after in ("", "hold")]
                if label in WORKING:
                    cases.append((corner, label, trimmed, ratio, phase, "half rate", 1.0, 0.0))
                    cases += [(corner, label, trimmed, ratio, phase, "", ring, 0.0) for ring in RINGS]
                if label in WORKING and phase == 110.0:
                    cases += [(corner, label, trimmed, ratio, phase, "", 1.0, offset) for offset in OFFSETS]
    print(f"loop_first_look: {len(cases)} cases on {arguments.processes} processes")

    # Run them and write the table
    with Pool(arguments.processes) as pool:
        results = pool.map(run_case, cases)
    header = ("corner", "cancellation", "C_c over the null", "sampling phase", "after four reversals", "ring",
              "offset, mV", "first detection", "reversals", "ready after en", "current at ready, uA", "0.9 I_ss",
              "lock, error", "least ratio")
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    rows += ["| " + " | ".join(row) + " |" for row, _ in results]
    arguments.table.write_text("<!-- written by scripts/loop_first_look.py; do not edit -->\n\n" +
                               "\n".join(rows) + "\n")
    print(f"loop_first_look: wrote {arguments.table}")

    # Run the case at tt that carried the most current again, and plot it
    nominal = [index for index, case in enumerate(cases) if case[0] == "tt" and case[6] == 1.0 and case[7] == 0.0]
    best = max(nominal, key=lambda index: results[index][1])
    corner, label, circuit, _, phase, after, ring, offset = cases[best]
    start = loop.aided_start(circuit, settings_of(corner, phase, after, ring, offset), STOP)
    title = f"{corner}, {label}, sampling at {phase:.0f} degrees, {after or 'fine rate'} after four reversals"
    plot(start, arguments.figure, title)
    print(f"loop_first_look: wrote {arguments.figure} for {title}")


if __name__ == "__main__":
    main()
