"""Kit access"""

import pytest

from hadris import tech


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
