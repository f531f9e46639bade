"""DecapArray limits, drawn geometry and SPICE view."""

import re

import klayout.db as kdb
import pytest

from conftest import has_m_parameter, read_subckt, spice_nm
from capsa.primitives.decap_array import DecapArray
from capsa.tech import KitError, RuleError, load_kit, nm

KIT = load_kit("ihp-sg13g2")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def array(**change) -> DecapArray:
    """The tile's decap unit with some parameters changed."""
    values = dict(device=NMOS, unit_width=2.0, unit_length=2.0, units_x=4, units_y=2)
    values.update(change)
    return DecapArray(**values)


# Limits

# Each case gives the parameter and the rule or limit that the message must name.
# Units, device and the 10 nm step have no rule of their own in the kit.
PAST_LIMIT = [
    pytest.param(dict(unit_width=0.14), "unit_width", "Act.a", id="unit_width-0.14-under-Act.a"),
    pytest.param(dict(unit_length=0.12), "unit_length", "Gat.a", id="unit_length-0.12-under-Gat.a"),
    pytest.param(dict(units_x=0), "units_x", "at least one", id="units_x-0"),
    pytest.param(dict(units_y=0), "units_y", "at least one", id="units_y-0"),
    pytest.param(dict(units_x=2.0), "units_x", "at least one", id="units_x-not-whole"),
    pytest.param(dict(device="nokit_nmos"), "device", NMOS, id="device-nokit_nmos"),
    pytest.param(dict(unit_width=0.155), "unit_width", "10 nm", id="unit_width-0.155-off-step"),
    pytest.param(dict(unit_length=0.135), "unit_length", "10 nm", id="unit_length-0.135-off-step"),
]


@pytest.mark.parametrize("change, parameter, limit", PAST_LIMIT)
def test_past_limit_raises_rule_error(change, parameter, limit):
    with pytest.raises(RuleError) as error:
        array(**change)
    print(f"decap test: {change} -> {error.value}")
    assert parameter in str(error.value)
    assert limit in str(error.value)


@pytest.mark.parametrize(
    "change",
    [
        pytest.param(dict(unit_width=0.14), id="unit_width-0.14"),
        pytest.param(dict(unit_length=0.12), id="unit_length-0.12"),
    ],
)
def test_rule_error_cites_only_rules_of_the_kit(change):
    with pytest.raises(RuleError) as error:
        array(**change)
    cited = re.findall(r"\b[A-Za-z]+[0-9]?\.[a-z][0-9]*\b", str(error.value))
    assert cited and all(name in KIT.rules for name in cited), f"cited {cited}"


def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        array(kit="nokit")


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize(
    "change",
    [
        pytest.param(dict(unit_width=0.15), id="unit_width-0.15"),
        pytest.param(dict(unit_length=0.13), id="unit_length-0.13"),
        pytest.param(dict(units_x=1, units_y=1), id="one-unit"),
    ],
)
def test_at_limit_passes(change, device):
    array(device=device, **change).draw()


# Geometry

SIZES = [
    pytest.param(dict(), id="tile-unit-2x2um-4x2"),
    pytest.param(dict(unit_width=0.15, unit_length=0.13, units_x=1, units_y=1), id="minimum-one-unit"),
    pytest.param(dict(unit_width=0.15, unit_length=0.13, units_x=2, units_y=3), id="dog-bone-2x3"),
    pytest.param(dict(unit_width=0.5, unit_length=0.3, units_x=3, units_y=4), id="0.5x0.3um-3x4"),
    pytest.param(dict(unit_width=1.0, unit_length=0.13, units_x=5, units_y=1), id="1x0.13um-5x1"),
]
DEVICES = [NMOS, PMOS]


def gates(drawing) -> kdb.Region:
    return drawing.region("GatPoly") & drawing.region("Activ")


def port_boxes(drawing, net: str) -> list[kdb.Box]:
    return [port.box for port in drawing.ports if port.name == net]


def metal_of(drawing, box: kdb.Box) -> kdb.Region:
    """The merged Metal1 polygon that holds a box."""
    return drawing.region("Metal1").interacting(kdb.Region(box))


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("size", SIZES)
def test_gate_area_equals_units_times_w_times_l(size, device):
    decap = array(device=device, **size)
    channel = gates(decap.draw())
    expected = decap.units * nm(decap.unit_width) * nm(decap.unit_length)
    print(f"decap test: {decap.name}: gate area {channel.area() / 1e6} um2 against {expected / 1e6} um2")
    assert channel.count() == decap.units
    assert channel.area() == expected
    assert decap.gate_area_um2 == pytest.approx(expected / 1e6)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("size", SIZES)
def test_one_rail_per_row_edge_and_two_nets(size, device):
    decap = array(device=device, **size)
    drawing = decap.draw()
    metal = drawing.region("Metal1")
    assert metal.count() == 2, "Metal1 is not one polygon per net"

    # Count the rails of each net, with gate rails at both ends
    rails = {net: [box for box in port_boxes(drawing, net) if box.width() > box.height()] for net in ("VDD", "VSS")}
    gate_rails = (decap.units_y + 2) // 2
    assert len(rails[decap.gate_net]) == gate_rails
    assert len(rails[decap.diffusion_net]) == decap.units_y + 1 - gate_rails

    # Check that all boxes of a net lie on one polygon, apart from the other net's
    polygons = {net: metal_of(drawing, rails[net][0]) for net in rails}
    for net, boxes in rails.items():
        for box in port_boxes(drawing, net):
            assert (kdb.Region(box) - polygons[net]).is_empty(), f"{net} port box {box} off its polygon"
    assert (polygons["VDD"] & polygons["VSS"]).is_empty()


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("size", SIZES)
def test_contacts_reach_their_nets(size, device):
    decap = array(device=device, **size)
    drawing = decap.draw()
    contacts, poly = drawing.region("Cont"), drawing.region("GatPoly")
    gate_metal = metal_of(drawing, port_boxes(drawing, decap.gate_net)[0])
    diffusion_metal = metal_of(drawing, port_boxes(drawing, decap.diffusion_net)[0])

    # Poly contacts sit under the gate net, every other contact under the diffusion net
    on_poly = contacts & poly
    assert not on_poly.is_empty()
    assert (on_poly - gate_metal).is_empty()
    assert ((contacts - poly) - diffusion_metal).is_empty()

    # Each gate finger touches a contacted strap
    for gate in gates(drawing).each():
        finger = poly.interacting(kdb.Region(gate))
        assert not (finger & on_poly).is_empty(), f"gate at {gate.bbox()} has no poly contact"


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("size", SIZES)
def test_ties_present_under_diffusion_rails(size, device):
    decap = array(device=device, **size)
    drawing = decap.draw()
    activ, implant, well = (drawing.region(layer) for layer in ("Activ", "pSD", "NWell"))
    ties = activ.not_interacting(gates(drawing))
    expected = (decap.units_y + 1) // 2
    print(f"decap test: {decap.name}: {ties.count()} ties")
    assert ties.count() == expected

    # Check tie doping and contacts
    if device == NMOS:
        assert (ties - implant).is_empty(), "substrate tie outside pSD"
        assert well.is_empty()
    else:
        assert (ties & implant).is_empty(), "well tie inside pSD"
        assert (ties - well).is_empty(), "well tie outside NWell"
        assert well.enclosing_check(ties, KIT.value("NW.e")).is_empty()
    diffusion_metal = metal_of(drawing, port_boxes(drawing, decap.diffusion_net)[0])
    for tie in ties.each():
        tie_contacts = drawing.region("Cont") & kdb.Region(tie)
        assert not tie_contacts.is_empty()
        assert (tie_contacts - diffusion_metal).is_empty()


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("size", SIZES)
def test_metal1_areas_meet_m1_d(size, device):
    metal = array(device=device, **size).draw().region("Metal1")
    areas = [polygon.area() for polygon in metal.each()]
    assert areas and min(areas) >= KIT.value("M1.d")


# Width and space rules of each layer, measured on the merged shapes
RULES = [
    ("Activ", "Act.a", "Act.b"),
    ("GatPoly", "Gat.a", "Gat.b"),
    ("Cont", "Cnt.a", "Cnt.b"),
    ("Metal1", "M1.a", "M1.b"),
    ("pSD", "pSD.a", "pSD.b"),
    ("NWell", "NW.a", "NW.b"),
]


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("size", SIZES)
def test_width_and_space_rules_hold(size, device):
    drawing = array(device=device, **size).draw()
    for layer, width, space in RULES:
        region = drawing.region(layer)
        assert region.width_check(KIT.value(width)).is_empty(), f"{layer} under {width}"
        assert region.space_check(KIT.value(space)).is_empty(), f"{layer} under {space}"


@pytest.mark.parametrize("size", SIZES)
def test_pmos_channels_in_psd_and_one_nwell(size):
    drawing = array(device=PMOS, **size).draw()
    channel_activ = drawing.region("Activ").interacting(gates(drawing))
    implant, well = drawing.region("pSD"), drawing.region("NWell")
    assert (channel_activ - implant).is_empty()
    assert well.count() == 1
    assert well.enclosing_check(channel_activ, KIT.value("NW.c")).is_empty()


@pytest.mark.parametrize("size", SIZES)
def test_nmos_gates_clear_of_tie_psd(size):
    drawing = array(device=NMOS, **size).draw()
    assert (gates(drawing) & drawing.region("pSD")).is_empty()
    assert gates(drawing).separation_check(drawing.region("pSD"), KIT.value("pSD.j")).is_empty()


def test_ports_are_unlabelled_metal1():
    drawing = array().draw()
    assert {port.name for port in drawing.ports} == {"VDD", "VSS"}
    assert {port.layer for port in drawing.ports} == {"Metal1"}
    assert drawing.region("Metal1.text").is_empty() and drawing.region("Metal1.pin").is_empty()


def test_name_follows_parameters():
    changes = [dict(), dict(device=PMOS), dict(units_x=3), dict(units_y=3), dict(unit_width=1.0), dict(unit_length=1.0)]
    names = {array(**change).name for change in changes}
    assert len(names) == 6
    assert array().name == "decap_nmos_w2000_l2000_x4_y2"


# SPICE view

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("size", SIZES)
def test_spice_view(size, device):
    decap = array(device=device, **size)
    text = decap.spice()
    ports, devices = read_subckt(text)
    assert ports == ["VDD", "VSS"]
    assert len(devices) == decap.units_y

    # Check one line per row, drain, source and bulk on the diffusion net
    gate, diffusion = decap.gate_net, decap.diffusion_net
    total = 0
    for line in devices.values():
        assert line["nodes"] == [diffusion, gate, diffusion, diffusion]
        assert line["model"] == device
        assert spice_nm(line["parameters"]["w"]) == nm(decap.unit_width) * decap.units_x
        assert spice_nm(line["parameters"]["l"]) == nm(decap.unit_length)
        assert int(line["parameters"]["ng"]) == decap.units_x
        total += spice_nm(line["parameters"]["w"]) * spice_nm(line["parameters"]["l"])
    assert total == decap.units * nm(decap.unit_width) * nm(decap.unit_length)
    assert not has_m_parameter(text)


def test_nmos_gate_on_vdd_pmos_gate_on_vss():
    assert array(device=NMOS).gate_net == "VDD"
    assert array(device=PMOS).gate_net == "VSS"


def test_lef_lists_both_supplies():
    lef = array().draw().lef("tests")
    assert "PIN VDD" in lef and "PIN VSS" in lef
    assert "USE POWER" in lef and "USE GROUND" in lef
