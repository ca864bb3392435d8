"""Run the first look at the start-up loop with hadris.loop and write its table and plots"""

import argparse
import sys
from dataclasses import replace
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

import numpy as np  # noqa: E402

from hadris import lock, loop  # noqa: E402

TUNING = ROOT / "doc/xo_vco_tuning.csv"
REGROWTH = ROOT / "doc/plain_regrowth.csv"

# Sweep of the extracted xo_vco at f_01 as built: coarse, fine down and fine up rates in MHz/us from
# 'signoff sim signoff/xo.toml vco_sweep' at commit df7bfa6, and the clamp level in V from the clamp table
# of doc/xo_vco.md
SWEEP = {"tt": (3.124, 0.953, 1.042, 0.124), "ss_cold": (3.214, 0.649, 0.644, 0.087),
         "ff_hot": (3.030, 1.195, 1.346, 0.166)}

PHASES = (90.0, 100.0, 110.0, 120.0, 130.0)
OVERS = (0.0, 0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.3)
WORKING = (0.025, 0.05, 0.075, 0.1)
STOP = 40e-6
ADAPT = 13.5e-6

# What the sweep does after four reversals, besides going on at the fine rate
AFTER_FOUR = {"hold": {"hold_after": 4}, "half rate": {"slow_after": 4}}

# A fixed C_c: the null at tt raised by 7.5%, moved by the MIM's corner as T10 has it
MIM = {"tt": 1.0, "ss_cold": 1.1, "ff_hot": 0.9}
FIXED_OVER = 0.075


def ring_of(corner, curves):
    levels, frequencies = curves[corner]
    coarse, down, up, clamp = SWEEP[corner]
    return loop.Ring(levels, frequencies, precharge=levels[-1], clamp=clamp, up_over_down=up / down)


def null_of(circuit, ring, scale=1.0):
    """Return C_c at the null of the in-phase feed-through, trimmed at the ring's precharge frequency as CAL does"""
    return loop.trim(circuit, scale * ring.frequency(ring.precharge), over=0.0).cancellation


def build_cases(curves):
    """Return every case as a dictionary of its corner, cancellation and settings"""
    null_tt = null_of(loop.CORNERS["tt"], ring_of("tt", curves))
    cases = []
    for corner, circuit in loop.CORNERS.items():
        ring = ring_of(corner, curves)
        null = null_of(circuit, ring)
        shifted_nulls = {scale: null_of(circuit, ring, scale) for scale in (0.8, 1.2)}
        coarse, down, _, _ = SWEEP[corner]
        base = {"corner": corner, "phase": 110.0, "after": "fine rate", "scale": 1.0, "offset": 0.0, "delay": 0.0,
                "adapt": ADAPT, "fine": down * 1e12, "coarse": coarse * 1e12, "fine_label": "as built"}
        fixed = null_tt * (1 + FIXED_OVER) * MIM[corner]
        cancellations = [("none", 0.0, 0.0), ("fixed", fixed, fixed / null)]
        cancellations += [(f"trimmed +{over:.1%}", null * (1 + over), 1 + over) for over in OVERS]

        # Every cancellation at every phase, with the three sweeps after four reversals
        for label, capacitance, ratio in cancellations:
            for phase in PHASES:
                for after in ("fine rate", "hold", "half rate"):
                    cases.append(dict(base, label=label, capacitance=capacitance, ratio=ratio, phase=phase,
                                      after=after))

        # The working band with the ring 20% off, a resistor-defined fine rate and a longer timer
        for over in WORKING:
            label, capacitance = f"trimmed +{over:.1%}", null * (1 + over)
            working = dict(base, label=label, capacitance=capacitance, ratio=1 + over)
            for phase in PHASES:
                for scale in (0.8, 1.2):
                    # CAL trims at the precharge frequency of the shifted ring
                    shifted = shifted_nulls[scale] * (1 + over)
                    cases.append(dict(working, phase=phase, scale=scale, capacitance=shifted))
                cases.append(dict(working, phase=phase, fine=1e12, fine_label="1 MHz/us"))
                cases.append(dict(working, phase=phase, adapt=20e-6))
            cases += [dict(working, offset=offset) for offset in (-5e-3, -2e-3, 2e-3, 5e-3)]
            cases += [dict(working, delay=delay) for delay in (1e-9, 2e-9)]
    return cases


def settings_of(case):
    return loop.Settings(phase=case["phase"], confirm=2, coarse_rate=case["coarse"], fine_rate=case["fine"],
                         slow_rate=case["fine"] / 2, ring=case["scale"], offset=case["offset"], delay=case["delay"],
                         adapt=case["adapt"], **AFTER_FOUR.get(case["after"], {}))


def run_case(job):
    case, ring, regrowth = job
    circuit = replace(loop.CORNERS[case["corner"]], cancellation=case["capacitance"])
    start = loop.aided_start(circuit, settings_of(case), STOP, ring=ring)
    offsets = start.offsets_ppm()
    decision = lock.decide(offsets)
    first = f"{start.reversals[0][0] * 1e6:.2f} us, {offsets[0]:+.0f} ppm" if offsets else "none"
    locked = "too few" if decision.error_ppm is None else (
        f"{'yes' if decision.locked else 'no'}, {decision.error_ppm:.0f} ppm")
    if start.ready is None:
        timing = ["not by 40 us", "", "", ""]
    elif regrowth is None:
        timing = [f"{start.ready * 1e6:.1f} us", "I_ss not known", "", ""]
    else:
        result = loop.outcome(start, regrowth)
        timing = [f"{result.ready * 1e6:.1f} us", f"{result.reached * 1e6:.1f} us", f"{result.hold * 1e6:.1f} us",
                  f"{result.ratio:.3f}"]
    if start.clamped is not None and not offsets:
        first = f"none, clamp at {start.clamped * 1e6:.1f} us"
    row = (case["corner"], case["label"], f"{case['ratio']:.3f}", f"{case['phase']:.0f}", case["after"],
           f"{case['scale']:g}", case["fine_label"], f"{case['offset'] * 1e3:+.0f}", f"{case['delay'] * 1e9:g}",
           f"{case['adapt'] * 1e6:g}", first, str(len(offsets)), timing[0],
           f"{start.current_at_ready * 1e6:.0f}", *timing[1:], locked)
    return row, start.current_at_ready


def show(job):
    """Print one case in full: its reversals, first detection, current at ready, times from en, ratio and lock"""
    case, ring, regrowth = job
    circuit = replace(loop.CORNERS[case["corner"]], cancellation=case["capacitance"])
    start = loop.aided_start(circuit, settings_of(case), STOP, ring=ring)
    print(f"case: {case['corner']}, {case['label']}, {case['phase']:.0f} degrees, {case['after']} after four "
          f"reversals, ring {case['scale']:g}, fine rate {case['fine_label']}, offset {case['offset'] * 1e3:+g} mV, "
          f"delay {case['delay'] * 1e9:g} ns, adapt {case['adapt'] * 1e6:g} us")
    print(f"  f_01 {start.f01 / 1e6:.6f} MHz")
    for number, ((time, frequency), offset) in enumerate(zip(start.reversals, start.offsets_ppm()), start=1):
        label = "first detection" if number == 1 else f"reversal {number}"
        print(f"  {label}: {time * 1e6:.3f} us, {frequency / 1e6:.4f} MHz, {offset:+.0f} ppm")
    if start.clamped is not None:
        print(f"  clamp at {start.clamped * 1e6:.2f} us")
    print(f"  current at ready {start.current_at_ready * 1e6:.1f} uA")
    if start.ready is not None and regrowth is not None:
        result = loop.outcome(start, regrowth)
        print(f"  ready {result.ready * 1e6:.2f} us, 0.9 I_ss {result.reached * 1e6:.2f} us, hold "
              f"{result.hold * 1e6:.2f} us, ratio {result.ratio:.3f}")
    decision = lock.decide(start.offsets_ppm())
    print(f"  lock: {'yes' if decision.locked else 'no'}, error "
          f"{'none' if decision.error_ppm is None else f'{decision.error_ppm:.0f} ppm'}")


def nominal(case):
    return (case["scale"] == 1.0 and case["offset"] == 0.0 and case["delay"] == 0.0 and case["adapt"] == ADAPT
            and case["fine_label"] == "as built")


def plot(start, path, title):
    """Write an SVG of the motional current's envelope and the ring's frequency against time"""
    record = start.record
    times = [index * 0.1e-6 for index in range(1, int(record.time[-1] / 0.1e-6))]
    current = loop.envelope(record.time, record.motional, times, 1 / start.f01) * 1e6
    width, height, margin = 640, 360, 50
    top_current = max(100.0, float(current.max()) * 1.1)
    low, high = 30.0, 80.0
    span = times[-1]

    def x(time):
        return margin + (width - 2 * margin) * time / span

    def y(value, bottom, top):
        return height - margin - (height - 2 * margin) * (value - bottom) / (top - bottom)

    points = " ".join(f"{x(t):.1f},{y(c, 0, top_current):.1f}" for t, c in zip(times, current))
    drive = np.interp(times, record.time, record.frequency) / 1e6
    frequency_points = " ".join(f"{x(t):.1f},{y(f, low, high):.1f}" for t, f in zip(times, drive))
    target = y(start.f01 / 1e6, low, high)
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-size="12">',
             "<!-- written by scripts/loop_first_look.py; do not edit -->",
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{margin}" y="20">{title}</text>',
             f'<polyline fill="none" stroke="black" points="{points}"/>',
             f'<polyline fill="none" stroke="grey" points="{frequency_points}"/>',
             f'<line x1="{margin}" y1="{target:.1f}" x2="{width - margin}" y2="{target:.1f}" stroke="grey" '
             'stroke-dasharray="4"/>',
             f'<text x="{margin}" y="{height - 28}">0 to {span * 1e6:.1f} us from en; black: motional current, 0 to '
             f'{top_current:.0f} uA; grey: ring, {low:.0f} MHz to {high:.0f} MHz, f_01 dashed</text>',
             f'<text x="{margin}" y="{height - 12}">crosses: reversals, with their offset from f_01 in ppm</text>']
    for (time, _), offset in zip(start.reversals, start.offsets_ppm()):
        lines.append(f'<text x="{x(time) - 4:.1f}" y="{margin + 10:.1f}">x</text>')
        lines.append(f'<text x="{x(time) - 4:.1f}" y="{margin + 24:.1f}" font-size="8">{offset:+.0f}</text>')
    lines.append("</svg>")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="markdown table to write")
    parser.add_argument("figures", type=Path, help="folder for an SVG of the best nominal case at each corner")
    parser.add_argument("--processes", type=int, default=4)
    parser.add_argument("--regrowth", type=Path, default=REGROWTH, help="regrowth table (default: %(default)s)")
    parser.add_argument("--show", type=int, help="print the case of this row of the table in full and stop")
    arguments = parser.parse_args()

    # Read the ring's curves and the plain start's regrowth, and build the cases
    curves = loop.read_tuning(TUNING)
    regrowth = loop.read_regrowth(arguments.regrowth)
    cases = build_cases(curves)
    jobs = [(case, ring_of(case["corner"], curves), regrowth.get(case["corner"])) for case in cases]
    if arguments.show is not None:
        if not 1 <= arguments.show <= len(jobs):
            parser.error(f"--show takes a row from 1 to {len(jobs)}")
        show(jobs[arguments.show - 1])
        return
    print(f"loop_first_look: {len(cases)} cases on {arguments.processes} processes")

    # Run them and write the table
    with Pool(arguments.processes) as pool:
        results = pool.map(run_case, jobs, chunksize=4)
    header = ("corner", "cancellation", "C_c over the null", "sampling phase", "after four reversals", "ring",
              "fine rate", "offset, mV", "delay, ns", "adapt, us", "first detection", "reversals",
              "ready after en", "current at ready, uA", "0.9 I_ss after en", "hold after en", "ratio", "lock, error")
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    rows += ["| " + " | ".join(row) + " |" for row, _ in results]
    arguments.table.write_text("<!-- written by scripts/loop_first_look.py; do not edit -->\n\n" +
                               "\n".join(rows) + "\n")
    print(f"loop_first_look: wrote {arguments.table}")

    # Run the nominal case of each corner that carried the most current again, and plot it
    for corner in loop.CORNERS:
        chosen = [index for index, case in enumerate(cases) if case["corner"] == corner and nominal(case)]
        best = max(chosen, key=lambda index: results[index][1])
        case, ring, _ = jobs[best]
        circuit = replace(loop.CORNERS[corner], cancellation=case["capacitance"])
        start = loop.aided_start(circuit, settings_of(case), STOP, ring=ring)
        title = f"{corner}, {case['label']}, sampling at {case['phase']:.0f} degrees, {case['after']} after four reversals"
        path = arguments.figures / f"startup_loop_{corner}.svg"
        plot(start, path, title)
        print(f"loop_first_look: wrote {path} for {title}")


if __name__ == "__main__":
    main()
