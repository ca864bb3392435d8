"""Oscillator cell generators"""

import tomllib
from pathlib import Path

GUARDS = Path(__file__).with_name("guards.toml")


def guarded_regions(cell):
    """Return the guarded regions of a cell from the fixed table, by name"""
    table = tomllib.loads(GUARDS.read_text())
    if cell not in table:
        raise KeyError(f"{GUARDS.name} has no entry for cell {cell}")
    return {region["name"]: region for region in table[cell]["region"]}


def generators():
    """Return the cell generator modules by cell name"""
    from . import xo_amp

    return {xo_amp.NAME: xo_amp}
