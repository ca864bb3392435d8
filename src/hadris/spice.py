"""ngspice runs with the kit's models"""

import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

from .measure import MeasureError
from .tech import kit_root

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*" + NUMBER + r"(?=\s|$)")


class SimulationError(RuntimeError):
    """An ngspice run failed or printed no figure that was asked for"""


class Figures(dict):
    """Figures of one run by name, with the folder that the run wrote as `folder`"""

    def __init__(self, values, folder):
        super().__init__(values)
        self.folder = Path(folder)


def environment():
    """Return the environment for an ngspice run with the IHP kit"""
    kit_root()
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


def prepare(folder):
    """Make a run folder with the kit's .spiceinit in it, set to one thread

    ngspice built with OpenMP takes two threads of its own and ignores
    OMP_NUM_THREADS, so the copy sets num_threads.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return folder


def figures(text):
    """Return every 'name = value' line of ngspice output as a dict of floats"""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def run(deck, folder, name="deck.sp", expect=(), timeout=1800):
    """Run a deck in batch mode and return its Figures

    A run that exits non-zero, prints an error, or lacks one of the expected
    figures raises SimulationError with the tail of its log.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = prepare(folder)
    path = folder / name
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment(),
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / (path.stem + ".out")).write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|failed", line, re.IGNORECASE)
              and "gmin stepping" not in line.lower()]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-15:])
        raise SimulationError(f"{path}: ngspice failed (exit {result.returncode})\n{tail}")
    values = figures(log)
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SimulationError(f"{path}: no figure {', '.join(missing)} in the output")
    return Figures(values, folder)


def time_argument(text):
    """Read a positive time such as 3u, 700n or 3e-6 from the command line, in s"""
    match = re.fullmatch(NUMBER + r"(u|n)?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"expected a time such as 3u or 3e-6, got '{text}'")
    value = float(match.group(1)) * {"u": 1e-6, "n": 1e-9, None: 1.0}[match.group(2)]
    if value <= 0:
        raise argparse.ArgumentTypeError(f"a time must be positive, got '{text}'")
    return value


def joined_lines(text, source="netlist"):
    """Return (place, text) for each line of a netlist that is not a comment, with + continuations joined"""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"{source}:{number}: continuation line with no line before it")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([f"{source}:{number}", stripped])
    return [tuple(line) for line in lines]


def only_line(lines, card):
    """Return the index of the one line of a deck that is `card`, such as .endc, or raise MeasureError"""
    found = [index for index, line in enumerate(lines) if line.strip().lower() == card]
    if len(found) != 1:
        raise MeasureError(f"expected one {card} line in the deck, found {len(found)}")
    return found[0]
