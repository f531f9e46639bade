"""Batch ngspice runner."""

import pytest

from capsa import spice

RESISTOR_DECK = """Divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 1k
.control
op
let middle = v(b)
print middle
.endc
.end
"""


def test_run_prints_a_value(tmp_path):
    print("spice: running a divider")
    output = spice.run(RESISTOR_DECK, tmp_path)
    assert spice.values(output, ["middle"]) == {"middle": pytest.approx(0.6)}


def test_deck_with_an_error_fails(tmp_path):
    broken = RESISTOR_DECK.replace("r2 b 0 1k", "r2 b 0 nokit_model")
    with pytest.raises(spice.SimulationError):
        spice.run(broken, tmp_path)


def test_missing_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.run(RESISTOR_DECK, tmp_path)


def test_kit_root_without_models_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.kit_root()


@pytest.mark.parametrize(
    "output, phrase",
    [
        ("other = 1\n", "not printed"),
        ("middle = 1\nmiddle = 2\n", "printed 2 times"),
        ("middle = volts\n", "not a number"),
        ("middle = nan\n", "not finite"),
        ("middle = inf\n", "not finite"),
    ],
)
def test_missing_or_garbled_value_fails(output, phrase):
    with pytest.raises(spice.SimulationError, match=phrase):
        spice.values(output, ["middle"])


def test_names_are_matched_without_case():
    assert spice.values("MIDDLE = 6.0e-01\n", ["middle"]) == {"middle": 0.6}
