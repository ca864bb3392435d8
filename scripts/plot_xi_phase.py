"""Plot the phase of xi against xo through a down chirp, with and without cancellation"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

import numpy as np  # noqa: E402

from hadris import bench, crystal, detect, loop, ringdown, spice  # noqa: E402

# C_c over the feed-through of C_0 and the amplifier's 0.14 pF, as the detect deck counts it
FEED_THROUGH = crystal.SHUNT_CAPACITANCE + 0.14e-12
CASES = [("no cancellation", 1e-6), ("C_c 10% under", 0.9), ("C_c 5% over, the bench's", 1.05),
         ("C_c 20% over", 1.2)]
COLOURS = ["#000000", "#2a8a3e", "#1f5fa8", "#c0392b"]

# Windows of the phase, in s from the start of the down chirp
WINDOWS = np.arange(1.0e-6, 3.7e-6, 0.05e-6)
WIDTH = 0.1e-6


def run_case(case, corner, netlists, folder):
    """Run the detect deck with one C_c and return the offsets from f_01 in ppm and the phases of xi in degrees"""
    label, share = case
    run_folder = Path(folder) / label.split(",")[0].replace(" ", "_").replace("%", "")
    print(f"plot_xi_phase: {label} at {corner}, C_c {share * FEED_THROUGH * 1e12:.3f} pF")
    deck = bench.deck("detect", corner, netlists, params={"c_c": share * FEED_THROUGH, "mismatch_off": 0})
    spice.run(deck, run_folder, name="detect.sp", expect=("points",))
    time, _, copy, xo = detect.read_record(run_folder / "detect_down.txt")
    xi_time, xi = ringdown.read_record(run_folder / "detect_down_xi.txt", name="xi")

    # Fit the drive's frequency to its edges, and f_01 to the copy
    edges = detect.rising_crossings(time, xo, np.mean(xo))
    slope, offset = np.polyfit((edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges), 1)
    f01 = ringdown.crossing_frequency(time, copy, 0.5e-6, 3.7e-6)

    # Phase of xi against xo over each window
    xi = np.interp(time, xi_time, xi)
    phases, offsets = [], []
    for start in WINDOWS:
        frequency = lambda moment: offset + slope * moment  # noqa: E731
        phases.append(loop.lag(time, xo - xo.mean(), xi - xi.mean(), start, start + WIDTH, frequency))
        offsets.append((frequency(start + WIDTH / 2) / f01 - 1) * 1e6)
    return label, np.array(offsets), np.unwrap(np.radians(phases)) * 180 / np.pi


def svg(results, title):
    width, height, left, right, top, bottom = 640, 400, 70, 190, 40, 50
    low, high = -60000.0, 60000.0
    bottom_phase, top_phase = -360.0, 180.0

    def x(value):
        return left + (width - left - right) * (value - low) / (high - low)

    def y(value):
        return height - bottom - (height - top - bottom) * (value - bottom_phase) / (top_phase - bottom_phase)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-size="11">',
             "<!-- written by scripts/plot_xi_phase.py; do not edit -->",
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{left}" y="20">{title}</text>',
             f'<rect x="{left}" y="{top}" width="{width - left - right}" height="{height - top - bottom}" '
             'fill="none" stroke="black"/>']

    # Draw the axes' grid
    for ppm in range(-60000, 60001, 20000):
        parts.append(f'<line x1="{x(ppm):.1f}" y1="{top}" x2="{x(ppm):.1f}" y2="{height - bottom}" stroke="#dddddd"/>')
        parts.append(f'<text x="{x(ppm):.1f}" y="{height - bottom + 14}" text-anchor="middle">{ppm}</text>')
    for degrees in range(-360, 181, 90):
        parts.append(f'<line x1="{left}" y1="{y(degrees):.1f}" x2="{width - right}" y2="{y(degrees):.1f}" '
                     'stroke="#dddddd"/>')
        parts.append(f'<text x="{left - 6}" y="{y(degrees) + 4:.1f}" text-anchor="end">{degrees}</text>')
    parts.append(f'<text x="{(left + width - right) / 2}" y="{height - 12}" text-anchor="middle">'
                 'drive less f_01 of the copy, ppm</text>')
    parts.append(f'<text transform="translate(18 {(top + height - bottom) / 2}) rotate(-90)" '
                 'text-anchor="middle">phase of xi against xo, degrees</text>')

    # Draw each case with its legend entry
    for index, ((label, offsets, phases), colour) in enumerate(zip(results, COLOURS)):
        inside = (offsets >= low) & (offsets <= high)
        points = " ".join(f"{x(o):.1f},{y(p):.1f}" for o, p in zip(offsets[inside], phases[inside]))
        parts.append(f'<polyline fill="none" stroke="{colour}" stroke-width="1.5" points="{points}"/>')
        legend = top + 16 + 18 * index
        parts.append(f'<line x1="{width - right + 10}" y1="{legend}" x2="{width - right + 30}" y2="{legend}" '
                     f'stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{width - right + 34}" y="{legend + 4}">{label}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", type=Path, help="SVG to write")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--folder", type=Path, default=ROOT / "build/xi_phase")
    arguments = parser.parse_args()
    netlists = [ROOT / "build/extracted/xo_amp.spice", ROOT / "build/extracted/xo_zpd.spice"]
    for path in netlists:
        if not path.is_file():
            parser.error(f"no netlist {path}; run signoff extract signoff/xo.toml xo_amp xo_zpd first")

    # Run the four cases side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        results = list(pool.map(lambda case: run_case(case, arguments.corner, netlists, arguments.folder), CASES))
    for label, offsets, phases in results:
        print(f"plot_xi_phase: {label}, phase from {phases.min():.0f} to {phases.max():.0f} degrees")
    title = f"xo_zpd: phase of xi against xo, down chirp at 1 MHz/us, extracted xo_amp and xo_zpd at {arguments.corner}"
    arguments.figure.write_text(svg(results, title))
    print(f"plot_xi_phase: wrote {arguments.figure}")


if __name__ == "__main__":
    main()
