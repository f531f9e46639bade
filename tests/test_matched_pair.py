"""MatchedPair limits, pattern, drawn geometry and SPICE view."""

import pytest

from conftest import has_m_parameter, read_subckt, spice_nm
from capsa.primitives import MatchedPair, MosArray
from capsa.tech import RuleError, load_kit

KIT = load_kit("ihp-sg13g2")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def pair(pattern: str = "ABBA", dummies: int = 1, **change) -> MatchedPair:
    values = dict(device=NMOS, width=0.5, length=0.4, fingers=4)
    values.update(change)
    return MatchedPair(MosArray(**values), pattern, dummies)


# Limits

PAST_LIMIT = [
    pytest.param(dict(pattern="AABB"), "pattern", "ABBA", id="pattern-AABB"),
    pytest.param(dict(fingers=2), "fingers", "multiple of 4", id="fingers-2"),
    pytest.param(dict(fingers=6), "fingers", "multiple of 4", id="fingers-6"),
    pytest.param(dict(shared_diffusion=False), "shared_diffusion", "share", id="split-diffusion"),
    pytest.param(dict(dummies=0), "dummies", "at least one", id="dummies-0"),
]


@pytest.mark.parametrize("change, parameter, limit", PAST_LIMIT)
def test_past_limit_raises_rule_error(change, parameter, limit):
    with pytest.raises(RuleError) as error:
        pair(**change)
    print(f"matched pair: {error.value}")
    assert parameter in str(error.value) and limit in str(error.value)


# Pattern


def test_abba_is_common_centroid_and_abab_is_not():
    for pattern, centred in (("ABBA", True), ("ABAB", False)):
        owners = pair(pattern).gate_owners()
        centre = {half: sum(index for index, owner in enumerate(owners) if owner == half) / owners.count(half) for half in "AB"}
        print(f"matched pair: {pattern}: {''.join(owners)}, centres {centre}")
        assert (centre["A"] == centre["B"]) == centred


@pytest.mark.parametrize("pattern, owners", [("ABBA", "DAABBBBAAD"), ("ABAB", "DAABBAABBD")])
def test_units_of_two_fingers_with_a_dummy_at_each_end(pattern, owners):
    assert "".join(pair(pattern).gate_owners()) == owners
    assert "".join(pair(pattern, fingers=8).gate_owners()) == "D" + owners[1:-1] * 2 + "D"
    assert "".join(pair(pattern, dummies=2).gate_owners()) == "D" + owners + "D"


@pytest.mark.parametrize("pattern", ["ABBA", "ABAB"])
def test_each_unit_has_its_drain_between_sources(pattern):
    nets = pair(pattern).column_nets()
    assert nets.count("DA") == nets.count("DB") == 2
    assert all(nets[index - 1] == "S" and nets[index + 1] == "S" for index, net in enumerate(nets) if net != "S")


# Geometry


SHAPES = [
    pytest.param(dict(), id="abba-0.5-0.4"),
    pytest.param(dict(pattern="ABAB"), id="abab-0.5-0.4"),
    pytest.param(dict(width=0.15, length=0.13), id="dog-bone-minimum"),
    pytest.param(dict(width=1.0, length=0.13, contact_rows=2, dummies=2), id="wide-two-rows-two-dummies"),
    pytest.param(dict(device=PMOS, width=0.5, length=0.2, fingers=8), id="pmos-8-fingers"),
]


@pytest.mark.parametrize("change", SHAPES)
def test_poly_and_metal_spaced_and_metal_areas_met(change):
    drawing = pair(**change).draw()
    poly, metal1, metal2 = (drawing.region(layer) for layer in ("GatPoly", "Metal1", "Metal2"))
    assert poly.space_check(KIT.value("Gat.b")).is_empty()
    assert metal1.space_check(KIT.value("M1.b")).is_empty()
    assert metal2.space_check(KIT.value("M2.b")).is_empty()
    assert min(polygon.area() for polygon in metal1.each()) >= KIT.value("M1.d")
    assert min(polygon.area() for polygon in metal2.each()) >= KIT.value("M2.d")


@pytest.mark.parametrize("change", SHAPES)
def test_two_gate_nets_three_lines_and_a_via_per_column(change):
    matched = pair(**change)
    drawing = matched.draw()
    assert drawing.region("Metal2").count() == 3
    assert drawing.region("Via1").count() == len(matched.column_nets())

    # Expect the A gates, the B gates and each dummy as poly of its own
    assert drawing.region("GatPoly").count() == 2 + 2 * matched.dummies
    assert sorted(port.name for port in drawing.ports) == ["DA", "DB", "GA", "GB", "S"]


# SPICE view


@pytest.mark.parametrize("dummies", [1, 2])
def test_spice_view_has_both_halves_and_shorted_dummies(dummies):
    matched = pair(dummies=dummies)
    text = matched.spice()
    ports, devices = read_subckt(text)
    assert ports == ["DA", "GA", "DB", "GB", "S", "B"]
    assert devices["XA"]["nodes"] == ["DA", "GA", "S", "B"] and devices["XB"]["nodes"] == ["DB", "GB", "S", "B"]
    assert spice_nm(devices["XA"]["parameters"]["w"]) == 2000 and devices["XA"]["parameters"]["ng"] == "4"
    dummy_lines = [device for name, device in devices.items() if name.startswith("XDUMMY")]
    assert len(dummy_lines) == 2 * dummies
    assert all(device["nodes"] == ["S", "S", "S", "B"] for device in dummy_lines)
    assert not has_m_parameter(text)
