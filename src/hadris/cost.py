"""ngspice cost per time step"""

import argparse
import re
import resource
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import bench, spice
from .measure import MeasureError, is_number, positive, whole

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build/cost"

# Stop times of the short and the long run, in seconds
STOPS = (1.0e-6, 3.0e-6)
REPEATS = 3
AGREEMENT = 0.30

# Processor time over wall time above which a run used more than one thread
ONE_THREAD_MOST = 1.1

# Kit devices that a netlist instantiates as subcircuits
KIT_DEVICES = {
    "sg13_lv_nmos": "mosfets",
    "sg13_lv_pmos": "mosfets",
    "sg13_hv_nmos": "mosfets",
    "sg13_hv_pmos": "mosfets",
    "cap_cmim": "mims",
    "cap_rfcmim": "mims",
    "rsil": "resistors",
    "rppd": "resistors",
    "rhigh": "resistors",
    "npn13g2": "bipolars",
}
CATEGORIES = ("mosfets", "bipolars", "mims", "capacitors", "resistors")

NUMBER = spice.NUMBER

# Bench whose circuit each cell's cost runs in
COST_BENCHES = {"xo_amp": "amp_swing", "xo_vco": "vco_tune", "xo_bias": "bias_op", "xo_clk": "clk"}
TRANSIENT_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.MULTILINE)
ACCEPTED = re.compile(r"^\s*Accepted timepoints\s*=\s*(\S+)\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Run:
    """One transient: stop time, accepted points, wall and processor time, ngspice's own transient time"""
    stop: float
    points: int
    wall: float
    transient: float
    cpu: float = 0.0


def control(stop):
    """Return the cost run's control section: a trapezoidal transient to `stop` at a maximum step of 1 ns"""
    positive(stop, "stop time")
    return (
        ".control\n"
        "option method=trap\n"
        f"tran 0.5n {stop:.6g} 0 1n\n"
        "let points = length(time)\n"
        "print points\n"
        "rusage trantime accept\n"
        ".endc\n"
    )


def replace_control(text, section):
    """Return a deck with its one .control ... .endc section replaced by `section`"""
    lines = text.splitlines(keepends=True)
    marks = {card: spice.only_line(lines, card) for card in (".control", ".endc")}
    if marks[".endc"] < marks[".control"]:
        raise MeasureError(".endc comes before .control in the deck")
    return "".join(lines[:marks[".control"]]) + section + "".join(lines[marks[".endc"] + 1:])


def deck(netlist, stop, corner="tt", cell="xo_amp"):
    """Return the cell's cost bench with its control replaced by a transient up to `stop`

    For xo_amp the circuit lines come from benches/amp_swing.sp: the bench
    reference at `ib` and a sine source of vkick in series with the crystal
    for the first 3 us. For xo_vco they come from benches/vco_tune.sp, whose
    bench switch holds vctrl at vdd, so that the ring runs at its precharge
    frequency and the buffer drives 8 pF. For xo_bias they come from
    benches/bias_op.sp, with every output on its load, a quiet circuit, and
    for xo_clk from benches/clk.sp, squaring a sine on xi into 50 fF. The
    control sets trapezoidal integration itself, so that the cost does not
    rest on the body's method.
    The run folder's .spiceinit holds ngspice to one thread.
    """
    if cell not in COST_BENCHES:
        raise MeasureError(f"no cost bench for the cell '{cell}', only for {', '.join(COST_BENCHES)}")
    section = control(stop)
    return replace_control(bench.deck(COST_BENCHES[cell], corner, [netlist]), section)


def _one(pattern, text, name):
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasureError(f"expected one '{name}' line from rusage, found {len(found)}")
    if not re.fullmatch(NUMBER, found[0]):
        raise MeasureError(f"'{name}' is not a number: {found[0]!r}")
    return float(found[0])


def rusage(text):
    """Return (transient seconds, accepted points) from the log of `rusage trantime accept`"""
    seconds = _one(TRANSIENT_TIME, text, "Transient analysis time")
    accepted = _one(ACCEPTED, text, "Accepted timepoints")
    if not (is_number(seconds) and seconds > 0 and is_number(accepted) and accepted >= 1
            and accepted == int(accepted)):
        raise MeasureError(f"rusage gives {seconds} s over {accepted} accepted points")
    return seconds, int(accepted)


def run_once(netlist, stop, folder, corner="tt", cell="xo_amp"):
    """Run the deck to `stop` in `folder` and return its Run"""
    folder = Path(folder)

    # Time the whole ngspice run
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    figures = spice.run(deck(netlist, stop, corner, cell), folder, name="cost.sp", expect=["points"])
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Read the points and ngspice's own figures
    try:
        points = figures["points"]
        seconds, accepted = rusage((folder / "cost.out").read_text())
        if points != accepted:
            raise MeasureError(f"the time vector has {points:g} points, rusage counts {accepted} accepted")
        run = Run(stop, accepted, wall, seconds, cpu)
        check_one_thread(run)
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from error
    return run


def check_one_thread(run, most=ONE_THREAD_MOST):
    """Raise MeasureError if a run took more processor time than `most` times its wall time"""
    if not (is_number(run.wall) and run.wall > 0 and is_number(run.cpu) and run.cpu >= 0):
        raise MeasureError(f"run to {run.stop:g} s has wall time {run.wall} s and processor time {run.cpu} s")
    if not run.cpu <= most * run.wall:
        raise MeasureError(f"run to {run.stop:g} s took {run.cpu:.2f} s of processor time in {run.wall:.2f} s, "
                           "so ngspice ran more than one thread")
    return run.cpu / run.wall


def cost_per_step(first, second):
    """Return the wall time of one accepted step from two runs of different stop times

    Model loading and the operating point take the same time in both runs and cancel.
    """
    if first.stop == second.stop:
        raise MeasureError(f"both runs stop at {first.stop:g} s")
    short, long = sorted((first, second), key=lambda run: run.stop)
    if not long.points > short.points:
        raise MeasureError(f"the run to {long.stop:g} s has {long.points} points, "
                           f"not more than the {short.points} of the run to {short.stop:g} s")
    if not long.wall > short.wall:
        raise MeasureError(f"the run to {long.stop:g} s took {long.wall:.3f} s, "
                           f"not longer than the {short.wall:.3f} s of the run to {short.stop:g} s")
    return (long.wall - short.wall) / (long.points - short.points)


def rusage_per_step(run):
    """Return ngspice's transient time per accepted point of one run"""
    if not (is_number(run.transient) and run.transient > 0 and run.points >= 1):
        raise MeasureError(f"run to {run.stop:g} s has {run.transient} s over {run.points} points")
    return run.transient / run.points


def check_agreement(cost, reference, tolerance=AGREEMENT):
    """Raise MeasureError unless `cost` lies within `tolerance` of `reference`; return their ratio"""
    for name, value in (("cost", cost), ("reference", reference)):
        positive(value, name)
    ratio = cost / reference
    if not abs(ratio - 1) <= tolerance:
        raise MeasureError(f"cost per step {cost * 1e3:.3f} ms and ngspice's {reference * 1e3:.3f} ms "
                           f"differ by {abs(ratio - 1) * 100:.0f}%, over {tolerance * 100:.0f}%")
    return ratio


def _cards(text):
    """Return the element and dot lines of a netlist as lower-case token lists"""
    return [line.lower().split() for _, line in spice.joined_lines(text)]


def subcircuits(text):
    """Return {name: element lines} for every .subckt of a netlist"""
    found = {}
    current = None
    for card in _cards(text):
        if card[0] == ".subckt":
            if current is not None or len(card) < 2:
                raise MeasureError(f"unexpected .subckt line: {' '.join(card)}")
            current = card[1]
            found[current] = []
        elif card[0] == ".ends":
            if current is None:
                raise MeasureError(".ends with no .subckt")
            current = None
        elif current is not None and not card[0].startswith("."):
            found[current].append(card)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return found


def count_devices(path, cell="xo_amp"):
    """Return the devices that ngspice evaluates in one instance of `cell`, by category

    A device drawn with several fingers or m > 1 counts once, as ngspice
    evaluates it once.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no netlist {path}")
    table = subcircuits(path.read_text())
    if cell not in table:
        raise MeasureError(f"{path} has no subcircuit {cell}")

    def visit(name, stack):
        if name in stack:
            raise MeasureError(f"subcircuit {name} instantiates itself")
        counts = dict.fromkeys(CATEGORIES, 0)
        for card in table[name]:
            kind = card[0][0]

            # Follow subcircuits down to kit devices
            if kind == "x":
                model = [token for token in card[1:] if "=" not in token][-1:]
                if not model:
                    raise MeasureError(f"no subcircuit named on {' '.join(card)}")
                if model[0] in KIT_DEVICES:
                    counts[KIT_DEVICES[model[0]]] += 1
                elif model[0] in table:
                    for category, number in visit(model[0], stack + (name,)).items():
                        counts[category] += number
                else:
                    raise MeasureError(f"{' '.join(card)}: {model[0]} is neither a kit device nor in {path}")

            # Count plain elements
            elif kind == "c":
                counts["capacitors"] += 1
            elif kind == "r":
                counts["resistors"] += 1
            else:
                raise MeasureError(f"no category for the element {' '.join(card)}")
        return counts

    counts = visit(cell, ())
    counts["devices"] = sum(counts[category] for category in CATEGORIES)
    return counts


def measure(netlist, stops=STOPS, repeats=REPEATS, folder=None, corner="tt", cell="xo_amp"):
    """Run the deck to both stop times and return the cost figures

    Each stop time runs `repeats` times, interleaved, and the fastest run of
    each counts, since other work on the machine only ever adds time.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"no netlist {netlist}")
    if len(stops) != 2:
        raise MeasureError(f"expected two stop times, got {len(stops)}")
    whole(repeats, "repeats")

    # Make a fresh run folder
    if folder:
        folder = Path(folder)
    else:
        RUNS.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{netlist.parent.name}-{netlist.stem}-", dir=RUNS))
    print(f"cost: runs in {folder}", flush=True)

    # Run both stop times in turn, each run in a folder of its own
    runs = {stop: [] for stop in stops}
    for repeat in range(repeats):
        for stop in stops:
            print(f"cost: {netlist} to {stop * 1e6:g} us, run {repeat + 1} of {repeats}", flush=True)
            run = run_once(netlist, stop, folder / f"{stop * 1e6:g}us-{repeat + 1}", corner, cell)
            print(f"cost:   {run.points} points in {run.wall:.3f} s ({run.cpu:.3f} s processor), "
                  f"ngspice transient {run.transient:.3f} s", flush=True)
            runs[stop].append(run)

    # Keep the fastest run of each stop time
    try:
        for stop, group in runs.items():
            if len({run.points for run in group}) != 1:
                raise MeasureError(f"runs to {stop:g} s differ in points: {[run.points for run in group]}")
        short, long = (min(runs[stop], key=lambda run: run.wall) for stop in sorted(stops))

        # Cost per step and ngspice's own figure
        cost = cost_per_step(short, long)
        reference = rusage_per_step(long)
    except MeasureError as error:
        raise MeasureError(f"{folder}: {error}") from error

    # Gather the figures and the device counts
    figures = {
        "cost_ms_per_step": cost * 1e3,
        "rusage_ms_per_step": reference * 1e3,
        "ratio": cost / reference,
        "points": long.points - short.points,
        "points_short": short.points,
        "points_long": long.points,
        "points_per_us": (long.points - short.points) / ((long.stop - short.stop) * 1e6),
        "wall_short_s": short.wall,
        "wall_long_s": long.wall,
    }
    figures.update(count_devices(netlist, cell))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hadris.cost",
                                     description="Measure the ngspice cost per time step of a cell in its bench")
    parser.add_argument("netlist", type=Path, help="netlist holding the cell's subcircuit")
    parser.add_argument("--cell", default="xo_amp", choices=sorted(COST_BENCHES),
                        help="cell to run: xo_amp in amp_swing, xo_vco in vco_tune, xo_bias in bias_op, xo_clk in clk")
    parser.add_argument("--stops", nargs=2, type=spice.time_argument, default=list(STOPS), metavar=("SHORT", "LONG"),
                        help="stop times of the two runs, default 1u 3u")
    parser.add_argument("--repeats", type=int, default=REPEATS, help="runs of each stop time, the fastest counts")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    arguments = parser.parse_args(argv)

    # Measure, print, then hold the two figures to each other
    try:
        figures = measure(arguments.netlist, tuple(arguments.stops), arguments.repeats, corner=arguments.corner,
                          cell=arguments.cell)
    except (MeasureError, spice.SimulationError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    try:
        check_agreement(figures["cost_ms_per_step"] / 1e3, figures["rusage_ms_per_step"] / 1e3)
    except MeasureError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
