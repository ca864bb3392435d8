"""Technology access for IHP SG13G2"""

import functools
import json
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU = 0.001
GRID = 0.005

# Drawn layers as (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "EmWind": (33, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}

# Metal stack from bottom to top, with the cut above each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

TEXT_DATATYPE = 25

# Rules the generators use, by the kit deck's rule name
RULE_NAMES = [
    "Act.a", "Act.b", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d",
    "Cnt.a", "Cnt.b", "Cnt.b1", "Cnt.c", "Cnt.d",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d",
    "Mn.a", "Mn.b", "Mn.c", "Mn.e",
    "V1.a", "V1.b", "V1.b1", "V1.c", "V1.c1",
    "Vn.a", "Vn.b", "Vn.b1", "Vn.c", "Vn.c1",
    "TV1.a", "TV1.b", "TV1.c", "TV1.d",
    "TM1.a", "TM1.b",
    "NW.a", "NW.b", "NW.c", "NW.c1", "NW.d", "NW.e", "NW.e1", "NW.f", "NW.f1",
    "pSD.c", "pSD.d", "pSD.e",
    "MIM.a", "MIM.b", "MIM.c", "MIM.d", "MIM.e", "MIM.g",
    "Rppd.a", "Rppd.e",
    "LU.a", "LU.b",
]


# Rule files that the kit's DRC deck ihp-sg13g2.drc reads, technology first, then default
DECK_RULE_FILES = (
    "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
    "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
)


class KitError(RuntimeError):
    """The process kit or one of its parts is missing or unknown"""


def kit_root(kit=KIT):
    """Return the kit folder under PDK_ROOT, or raise KitError naming what is missing"""
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}': HADRIS draws for {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set, so kit '{kit}' cannot be found")
    root = Path(pdk_root) / kit
    if not (root / "libs.tech" / "klayout").is_dir():
        raise KitError(f"kit '{kit}' is not installed: {root}/libs.tech/klayout is missing")
    return root


def _read_rule_file(path, kit):
    if not path.is_file():
        raise KitError(f"kit '{kit}' has no DRC rule table at {path}")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"kit '{kit}' has a garbled DRC rule table at {path}: {error!r}") from error
    if not isinstance(table, dict):
        raise KitError(f"kit '{kit}' has a garbled DRC rule table at {path}: drc_rules is not a table")
    return table


def _rule_table(kit=KIT):
    root = kit_root(kit)
    technology, default = (_read_rule_file(root / name, kit) for name in DECK_RULE_FILES)

    # Overlay the default table on the technology table, as the deck's get_drc_values
    # does with Ruby's Hash#merge, so that a rule in both files takes its default value.
    composed = {**technology, **default}

    # Fold names to lower case, because the files spell MIM.a as Mim_a
    table = {}
    for key, value in composed.items():
        if key.lower() in table:
            raise KitError(f"kit '{kit}' spells DRC rule '{key}' twice in different case")
        table[key.lower()] = value
    return table


def _number(name, value, kit):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"rule '{name}' of kit '{kit}' is not a number: {value!r}")
    return float(value)


def rule(name, kit=KIT):
    """Return a rule value in um from the kit's DRC deck, by its name such as 'M1.b'"""
    table = _rule_table(kit)
    key = name.replace(".", "_").lower()
    if key not in table:
        raise KitError(f"rule '{name}' is not in the DRC deck of kit '{kit}'")
    return _number(name, table[key], kit)


@functools.cache
def rules(kit=KIT):
    """Return every rule that the generators use, by name"""
    table = _rule_table(kit)
    keys = {name: name.replace(".", "_").lower() for name in RULE_NAMES}
    missing = [name for name, key in keys.items() if key not in table]
    if missing:
        files = " nor ".join(Path(name).name for name in DECK_RULE_FILES)
        raise KitError(f"kit '{kit}' lacks rules {', '.join(missing)}, which neither {files} holds")
    return {name: _number(name, table[key], kit) for name, key in keys.items()}


_library = None


def pcell_library(kit=KIT):
    """Load the kit's SG13_dev PCell library into this Python process"""
    global _library
    root = kit_root(kit)
    if _library is not None:
        return _library
    python_dir = root / "libs.tech/klayout/python"
    for folder in (python_dir, python_dir / "pycell4klayout-api/source/python"):
        if not folder.is_dir():
            raise KitError(f"kit '{kit}' lacks its PCell folder {folder}")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    _library = db.Library.library_by_name(PCELL_LIBRARY)
    if _library is None:
        raise KitError(f"kit '{kit}' did not register the PCell library {PCELL_LIBRARY}")
    return _library


def new_layout():
    """Return an empty layout in the kit's database unit and technology"""
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, datatype=None):
    """Return the layer index of a named drawn layer, or of its pin or text purpose"""
    if name not in LAYERS:
        raise KitError(f"unknown layer '{name}'")
    number, drawn = LAYERS[name]
    return layout.layer(number, drawn if datatype is None else datatype)


def pcell_parameters(name, kit=KIT):
    """Return the parameter names and defaults of a PCell"""
    library = pcell_library(kit)
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise KitError(f"PCell '{name}' is not in {PCELL_LIBRARY}")
    return {p.name: p.default for p in declaration.get_parameters()}


def pcell(layout, name, kit=KIT, **parameters):
    """Instantiate a PCell variant in layout and return its cell

    Values are given as the kit expects them, as strings such as '2u'.
    """
    known = pcell_parameters(name, kit)
    unknown = sorted(set(parameters) - set(known))
    if unknown:
        raise KitError(f"PCell '{name}' has no parameter {', '.join(unknown)}")
    library = pcell_library(kit)
    values = dict(known)
    values.update({key: str(value) for key, value in parameters.items()})
    index = layout.add_pcell_variant(library, library.layout().pcell_id(name), values)
    return layout.cell(index)
