"""Guarded regions of each cell"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .measure import is_number

TABLE = Path(__file__).parent / "cells" / "guards.toml"
TAPS = ("ptap", "ntap")
REGION_KEYS = {"name", "box", "tap", "supply"}


class GuardError(Exception):
    """The guard table or a layout that the guard check reads is missing or garbled"""


@dataclass(frozen=True)
class Guard:
    """One guarded region of a cell, as the table states it"""

    name: str
    box: tuple
    tap: str
    supply: str


def _region_entry(cell, index, entry):
    where = f"{cell}.region[{index}]"
    if not isinstance(entry, dict):
        raise GuardError(f"{where} is not a table")
    unknown = sorted(set(entry) - REGION_KEYS)
    if unknown:
        raise GuardError(f"{where} has unknown key(s) {', '.join(unknown)}")
    missing = [key for key in ("name", "box", "tap", "supply") if key not in entry]
    if missing:
        raise GuardError(f"{where} lacks {', '.join(missing)}")

    # Name
    name = entry["name"]
    if not isinstance(name, str) or not name.strip():
        raise GuardError(f"{where}: name must be a non-empty string")
    where = f"{cell}/{name}"

    # Box
    box = entry["box"]
    numbers = isinstance(box, list) and all(
        isinstance(value, (int, float)) and not isinstance(value, bool) for value in box
    )
    if not numbers or len(box) != 4:
        raise GuardError(f"{where}: box must be four numbers [x1, y1, x2, y2] in um, not {box!r}")
    if not all(is_number(value) for value in box):
        raise GuardError(f"{where}: box {box} has a value that is not finite")
    x1, y1, x2, y2 = (float(value) for value in box)
    if x2 <= x1 or y2 <= y1:
        raise GuardError(f"{where}: box {box} needs x2 > x1 and y2 > y1")

    # Tap and supply
    tap = entry["tap"]
    if tap not in TAPS:
        raise GuardError(f"{where}: tap must be ptap or ntap, not {tap!r}")
    supply = entry["supply"]
    if not isinstance(supply, str) or not supply.strip():
        raise GuardError(f"{where}: supply must be a non-empty net name")

    return Guard(name, (x1, y1, x2, y2), tap, supply)


def load_table(path=None):
    """Read and validate a guard table, the packaged one by default, and return its regions by cell

    Every entry is validated, not only the cells that a caller asks for,
    so that a garbled entry anywhere in the table is reported.
    """
    path = Path(path or TABLE)
    if not path.is_file():
        raise GuardError(f"guard table {path} does not exist")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GuardError(f"guard table {path} is not valid TOML: {error}") from None

    table = {}
    for cell, entry in data.items():
        if not isinstance(entry, dict):
            raise GuardError(f"guard table {path}: {cell} is not a cell table")
        unknown = sorted(set(entry) - {"region"})
        if unknown:
            raise GuardError(f"guard table {path}: {cell} has unknown key(s) {', '.join(unknown)}")
        regions = entry.get("region")
        if not isinstance(regions, list) or not regions:
            raise GuardError(f"guard table {path}: {cell} lists no [[{cell}.region]]")
        try:
            guards = [_region_entry(cell, index, item) for index, item in enumerate(regions)]
        except GuardError as error:
            raise GuardError(f"guard table {path}: {error}") from None
        names = [guard.name for guard in guards]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise GuardError(f"guard table {path}: {cell} repeats region name(s) {', '.join(repeated)}")
        table[cell] = guards
    return table


def regions(cell, path=None):
    """Return the guarded regions of one cell by name, from the packaged table by default"""
    path = Path(path or TABLE)
    table = load_table(path)
    if cell not in table:
        raise GuardError(f"guard table {path} has no entry for cell {cell}")
    return {guard.name: guard for guard in table[cell]}
