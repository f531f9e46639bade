"""Kit loading and the rule table."""

import pytest

from capsa.tech import KitError, load_kit


def test_load_kit_sg13g2():
    kit = load_kit("ihp-sg13g2")
    assert kit.name == "ihp-sg13g2"
    assert kit.grid == 5
    assert kit.rules and kit.layers


def test_load_kit_unknown_name_raises_kit_error():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_every_rule_is_filed_under_its_own_name():
    rules = load_kit("ihp-sg13g2").rules
    wrong = [key for key, rule in rules.items() if not rule.name or rule.name != key]
    assert not wrong, f"rules filed under another name: {wrong}"


def test_every_rule_value_is_a_positive_integer():
    rules = load_kit("ihp-sg13g2").rules
    wrong = [name for name, rule in rules.items() if isinstance(rule.value, bool) or not isinstance(rule.value, int) or rule.value <= 0]
    assert not wrong, f"rules without a positive integer value: {wrong}"


def test_every_rule_has_text():
    rules = load_kit("ihp-sg13g2").rules
    wrong = [name for name, rule in rules.items() if not rule.text.strip()]
    assert not wrong, f"rules without text: {wrong}"
