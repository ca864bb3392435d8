"""Tuning curves of xo_vco as an SVG"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from hadris import crystal  # noqa: E402
from hadris.bench import read_tuning_curve  # noqa: E402
from hadris.measure import MeasureError  # noqa: E402

PROCESSES = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff"}
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a8a3e", "ff_hot": "#c0392b"}
RUN_LINE = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C(,.*)?$")
CURVE_FILE = "vco_tune.txt"

# Plot area in SVG units
WIDTH, HEIGHT = 640, 420
LEFT, RIGHT, TOP, BOTTOM = 70, 150, 50, 60
VCTRL_MAX = 1.4
FREQUENCY_MAX = 80.0


def read_corner(path):
    """Return (process, vdd, temperature) from the first line of a signoff run deck"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no run deck {path}")
    lines = path.read_text().splitlines()
    match = RUN_LINE.match(lines[0]) if lines else None
    if not match:
        raise MeasureError(f"{path}: the first line does not name the process, supply and temperature")
    return match.group(1), float(match.group(2)), float(match.group(3))


def netlist_kind(path, cell="xo_vco"):
    """Return 'extracted' when the cell's subcircuit in a run's cells holds parasitics, else 'schematic'

    A schematic holds no ideal R or C card, so one inside the subcircuit marks
    an extracted netlist.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no cells file {path}")
    inside = found = False
    kind = "schematic"
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() in "rc":
            kind = "extracted"
    if not found:
        raise MeasureError(f"{path} has no .subckt {cell}")
    return kind


def corner_run(folder, corner):
    """Return the run folder of a corner at its own supply, plain or with the level count set by --at levels=N"""
    benches = Path(folder) / "spec/vco_tune"
    pattern = re.compile(rf"{re.escape(corner)}(_levels_[\d.]+)?")
    found = sorted(path for path in benches.glob(f"{corner}*") if pattern.fullmatch(path.name))
    if len(found) > 1:
        raise MeasureError(f"{benches} holds {len(found)} runs of {corner}: {', '.join(path.name for path in found)}")
    return found[0] if found else benches / corner


def read_runs(folder):
    """Return the kind of netlist and, for each corner, its label and curve, from a signoff sim folder"""
    folder = Path(folder)
    runs = {}
    kinds = set()
    for corner, expected in PROCESSES.items():
        run = corner_run(folder, corner)
        process, vdd, temperature = read_corner(run / "run.sp")
        if process != expected:
            raise MeasureError(f"{run / 'run.sp'} names process {process}, not {expected} of corner {corner}")
        kinds.add(netlist_kind(run / "cells.spice"))
        runs[corner] = (f"{corner}, {vdd:g} V, {temperature:g} C", read_tuning_curve(run / CURVE_FILE))
    if len(kinds) != 1:
        raise MeasureError(f"the corners of {folder} ran on different netlists: {', '.join(sorted(kinds))}")
    return kinds.pop(), runs


def x_of(level):
    return LEFT + level / VCTRL_MAX * (WIDTH - LEFT - RIGHT)


def y_of(frequency):
    return HEIGHT - BOTTOM - frequency / FREQUENCY_MAX * (HEIGHT - TOP - BOTTOM)


def svg(title, runs, target):
    """Return the SVG text of the curves, with f_01 as a dashed line"""
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="DejaVu Sans, sans-serif" font-size="12">',
             f"<title>{title}</title>",
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<text x="{WIDTH / 2:.0f}" y="24" text-anchor="middle" font-size="14">{title}</text>']

    # Draw the grid and axes
    for step in range(8):
        level = step * 0.2
        parts.append(f'<line x1="{x_of(level):.1f}" y1="{y_of(0):.1f}" x2="{x_of(level):.1f}" '
                     f'y2="{y_of(FREQUENCY_MAX):.1f}" stroke="#dddddd"/>')
        parts.append(f'<text x="{x_of(level):.1f}" y="{y_of(0) + 18:.1f}" text-anchor="middle">{level:.1f}</text>')
    for step in range(8):
        frequency = step * 10.0
        parts.append(f'<line x1="{x_of(0):.1f}" y1="{y_of(frequency):.1f}" x2="{x_of(VCTRL_MAX):.1f}" '
                     f'y2="{y_of(frequency):.1f}" stroke="#dddddd"/>')
        parts.append(f'<text x="{x_of(0) - 8:.1f}" y="{y_of(frequency) + 4:.1f}" text-anchor="end">{frequency:.0f}</text>')
    parts.append(f'<rect x="{x_of(0):.1f}" y="{y_of(FREQUENCY_MAX):.1f}" width="{x_of(VCTRL_MAX) - x_of(0):.1f}" '
                 f'height="{y_of(0) - y_of(FREQUENCY_MAX):.1f}" fill="none" stroke="black"/>')
    parts.append(f'<text x="{(x_of(0) + x_of(VCTRL_MAX)) / 2:.1f}" y="{HEIGHT - 18}" text-anchor="middle">vctrl (V)</text>')
    parts.append(f'<text transform="translate(20 {(y_of(0) + y_of(FREQUENCY_MAX)) / 2:.1f}) rotate(-90)" '
                 'text-anchor="middle">ring frequency (MHz)</text>')

    # Mark f_01
    parts.append(f'<line x1="{x_of(0):.1f}" y1="{y_of(target):.1f}" x2="{x_of(VCTRL_MAX):.1f}" y2="{y_of(target):.1f}" '
                 'stroke="black" stroke-dasharray="6 4"/>')
    parts.append(f'<text x="{x_of(VCTRL_MAX) + 6:.1f}" y="{y_of(target) + 4:.1f}">f_01 {target:.2f} MHz</text>')

    # Draw each corner's curve with its points and a legend entry
    for index, (corner, (label, points)) in enumerate(runs.items()):
        colour = COLOURS[corner]
        path = " ".join(f"{x_of(level):.1f},{y_of(frequency):.1f}" for level, frequency in points)
        parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="2"/>')
        parts += [f'<circle cx="{x_of(level):.1f}" cy="{y_of(frequency):.1f}" r="3" fill="{colour}"/>'
                  for level, frequency in points]
        legend_y = TOP + 20 + 20 * index
        parts.append(f'<line x1="{WIDTH - RIGHT + 12}" y1="{legend_y}" x2="{WIDTH - RIGHT + 32}" y2="{legend_y}" '
                     f'stroke="{colour}" stroke-width="2"/>')
        parts.append(f'<text x="{WIDTH - RIGHT + 36}" y="{legend_y + 4}" font-size="10">{label}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/plot_tuning.py",
                                     description="Plot the tuning curves of three vco_tune runs as an SVG")
    parser.add_argument("folder", type=Path, nargs="?", default=ROOT / "build/signoff/xo.sim.vco_tune",
                        help="folder of 'signoff sim signoff/xo.toml vco_tune' (default: %(default)s)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/xo_vco_tuning.svg")
    parser.add_argument("--csv", type=Path, help="also write the curves as CSV, which hadris.loop reads")
    arguments = parser.parse_args(argv)

    # Read the runs and name them
    try:
        kind, runs = read_runs(arguments.folder)
    except MeasureError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    title = f"xo_vco tuning, {kind} netlist, corners {', '.join(runs)}"
    print(f"plot_tuning: {kind} netlist, from {arguments.folder}")
    for corner, (label, points) in runs.items():
        print(f"  {label}: {len(points)} levels, {points[0][1]:.2f} MHz at {points[0][0]:g} V "
              f"to {points[-1][1]:.2f} MHz at {points[-1][0]:g} V")

    # Write the SVG
    target = crystal.shifted_resonance(cl2=8e-12) / 1e6
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(svg(title, runs, target))
    print(f"plot_tuning: wrote {arguments.out}, titled '{title}'")

    # Write the curves for the loop model
    if arguments.csv:
        lines = [f"# written by scripts/plot_tuning.py from the runs of {kind} xo_vco in {arguments.folder.name}; "
                 "do not edit", "corner,vctrl_v,frequency_mhz"]
        for corner, (_, points) in runs.items():
            lines += [f"{corner},{level:.6g},{frequency:.6g}" for level, frequency in points]
        arguments.csv.write_text("\n".join(lines) + "\n")
        print(f"plot_tuning: wrote {arguments.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
