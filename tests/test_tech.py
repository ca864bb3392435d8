"""Kit access"""

import os
import re
from pathlib import Path

import pytest

from hadris import tech

DECK = "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
RULE_LINE = re.compile(r'\s*"(\w+)"\s*:\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?|"[^"]*")\s*,?\s*')


def kit_folder():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's rule files cannot be read")
    return Path(os.environ["PDK_ROOT"]) / tech.KIT


def deck_rule_files():
    """Return the technology and default rule files named in the deck's own source"""
    deck = kit_folder() / DECK
    if not deck.is_file():
        pytest.fail(f"no DRC deck at {deck}")
    source = deck.read_text()
    found = {}
    for variable in ("drc_json", "drc_json_default"):
        match = re.search(rf"\${variable} = \${variable} \|\| .*File\.join\(script_dir, '([^']+)'\)", source)
        if match is None:
            pytest.fail(f"the deck {deck} no longer sets ${variable} as this test expects")
        found[variable] = (deck.parent / match.group(1)).resolve()

    # Check that the default table still wins, as in tech
    if "merged_rules = tech_rules.merge(default_rules)" not in source:
        pytest.fail(f"the deck {deck} no longer overlays the default rules on the technology rules")
    return found["drc_json"], found["drc_json_default"]


def parse_rule_file(path):
    """Read the drc_rules block line by line, one rule to a line, without the json module"""
    if not path.is_file():
        pytest.fail(f"no rule file at {path}")
    rules, inside = {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not inside:
            inside = line.strip().startswith('"drc_rules"')
            continue
        if line.strip().startswith("}"):
            break
        match = RULE_LINE.fullmatch(line)
        if match is None:
            pytest.fail(f"{path.name}:{number} is not a rule line: {line!r}")
        name, value = match.groups()
        rules[name] = value.strip('"') if value.startswith('"') else float(value)
    else:
        pytest.fail(f"{path.name} has no closed drc_rules block")
    print(f"parser: {len(rules)} rules in {path.name}")
    return rules


def rule_key(name):
    return name.replace(".", "_").lower()


def folded(rules):
    return {key.lower(): value for key, value in rules.items()}


@pytest.fixture
def fresh_rules():
    tech.rules.cache_clear()
    yield
    tech.rules.cache_clear()


@pytest.fixture
def kit_copy(tmp_path, monkeypatch, fresh_rules):
    """Point PDK_ROOT at a tree that links the kit's two rule files, and return their paths in it"""
    kit = kit_folder().resolve()
    copies = []
    for real in deck_rule_files():
        copy = tmp_path / tech.KIT / real.relative_to(kit)
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.symlink_to(real)
        copies.append(copy)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print(f"kit copy: rule files linked under {tmp_path}")
    return copies


def replace_file(link, text):
    """Write a fresh file in place of a link, so that the kit's own file is never written"""
    link.unlink()
    link.write_text(text)


def test_rules_carry_the_deck_names():
    rules = tech.rules()
    print(f"tech: {len(rules)} rules read from the kit's deck")
    assert rules["M1.b"] == pytest.approx(0.18)
    assert rules["TM1.a"] == pytest.approx(1.64)
    assert rules["MIM.g"] == pytest.approx(5625.0)


def test_unknown_rule_is_named():
    with pytest.raises(tech.KitError, match="rule 'M1.zz'"):
        tech.rule("M1.zz")


def test_made_up_kit_is_refused():
    with pytest.raises(tech.KitError, match="unknown kit 'nokit'"):
        tech.kit_root("nokit")


def test_missing_kit_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.kit_root()


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not installed"):
        tech.kit_root()


def test_pcell_draws_a_transistor():
    layout = tech.new_layout()
    cell = tech.pcell(layout, "nmos", w="2u", l="0.5u", ng="2")
    print(f"tech: nmos PCell box {cell.dbbox()}")
    assert cell.dbbox().height() == pytest.approx(1.0 + 2 * 0.18)


def test_unknown_pcell_is_named():
    with pytest.raises(tech.KitError, match="PCell 'nofet'"):
        tech.pcell(tech.new_layout(), "nofet")


def test_unknown_pcell_parameter_is_named():
    with pytest.raises(tech.KitError, match="no parameter width"):
        tech.pcell(tech.new_layout(), "nmos", width="2u")


def test_unknown_layer_is_named():
    with pytest.raises(tech.KitError, match="unknown layer 'Metal9'"):
        tech.layer(tech.new_layout(), "Metal9")


def test_rules_equal_the_deck_composition():
    technology_file, default_file = deck_rule_files()
    print(f"deck reads {technology_file} overlaid by {default_file}")
    technology = parse_rule_file(technology_file)
    default = parse_rule_file(default_file)
    deck = folded({**technology, **default})
    rules = tech.rules()
    wrong = []
    for name in tech.RULE_NAMES:
        value = deck.get(rule_key(name))
        print(f"{name:7} tech {rules[name]:<8g} deck {value}")
        if not isinstance(value, float) or rules[name] != pytest.approx(value):
            wrong.append(f"{name} tech {rules[name]} deck {value}")
    assert not wrong, "rules that differ from the deck: " + ", ".join(wrong)


def test_kit_rule_files_agree_on_generator_rules():
    technology_file, default_file = deck_rule_files()
    technology = folded(parse_rule_file(technology_file))
    default = folded(parse_rule_file(default_file))
    changed = []
    for name in tech.RULE_NAMES:
        ours, theirs = technology.get(rule_key(name)), default.get(rule_key(name))
        if ours != theirs:
            changed.append(f"{name} {technology_file.name} {ours} {default_file.name} {theirs}")
    print(f"rule files: {len(tech.RULE_NAMES) - len(changed)} of {len(tech.RULE_NAMES)} rules agree")
    assert not changed, "rules that the two files set apart: " + ", ".join(changed)


def test_default_file_wins_over_technology_file(kit_copy):
    technology, default = kit_copy
    text = technology.read_text()
    replace_file(technology, re.sub(r'"M1_b":\s*[0-9.]+', '"M1_b": 0.5', text, count=1))
    print("kit copy: M1_b set to 0.5 in the technology file only")
    assert tech.rule("M1.b") == pytest.approx(0.18)
    assert tech.rule("npn_corner") == pytest.approx(0.18)


@pytest.mark.parametrize("which", [0, 1], ids=["technology", "default"])
def test_missing_rule_file_is_named(kit_copy, which):
    kit_copy[which].unlink()
    print(f"kit copy: removed {kit_copy[which].name}")
    with pytest.raises(tech.KitError, match="has no DRC rule table"):
        tech.rules()


@pytest.mark.parametrize("which", [0, 1], ids=["technology", "default"])
@pytest.mark.parametrize("text", ['{"drc_rules": {"M1_b": 0.18,', '{"pcells": {}}', '{"drc_rules": [0.18]}'],
                         ids=["cut short", "no rule block", "rule block a list"])
def test_garbled_rule_file_is_named(kit_copy, which, text):
    replace_file(kit_copy[which], text)
    print(f"kit copy: {kit_copy[which].name} holds {text!r}")
    with pytest.raises(tech.KitError, match="garbled DRC rule table"):
        tech.rule("M1.b")


def test_rule_that_is_not_a_number_is_named(kit_copy):
    technology, default = kit_copy
    replace_file(default, re.sub(r'"M1_b":\s*[0-9.]+', '"M1_b": "wide"', default.read_text(), count=1))
    print("kit copy: M1_b set to 'wide' in the default file")
    with pytest.raises(tech.KitError, match="rule 'M1.b' of kit 'ihp-sg13g2' is not a number"):
        tech.rules()


def test_rule_missing_from_both_files_is_listed(kit_copy):
    for link in kit_copy:
        lines = [line for line in link.read_text().splitlines() if '"Mn_e"' not in line and '"Gat_d"' not in line]
        replace_file(link, "\n".join(lines))
    print("kit copy: Gat_d and Mn_e removed from both files")
    with pytest.raises(tech.KitError, match="lacks rules Gat.d, Mn.e, which neither"):
        tech.rules()
