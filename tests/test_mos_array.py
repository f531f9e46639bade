"""MosArray limits, drawn geometry and SPICE view."""

import re

import klayout.db as kdb
import pytest

from conftest import has_m_parameter, read_subckt, spice_nm
from capsa.primitives import MosArray
from capsa.tech import RuleError, load_kit, nm

KIT = load_kit("ihp-sg13g2")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def array(**change) -> MosArray:
    """A minimum NMOS finger with some parameters changed."""
    values = dict(device=NMOS, width=0.15, length=0.13, fingers=1, shared_diffusion=True, contact_rows=1)
    values.update(change)
    return MosArray(**values)


# Limits

# Each case gives the parameter and the rule or limit that the message must name.
# Fingers, device and the 10 nm step have no rule of their own in the kit.
PAST_LIMIT = [
    pytest.param(dict(width=0.14), "width", "Act.a", id="width-0.14-under-Act.a"),
    pytest.param(dict(length=0.12), "length", "Gat.a", id="length-0.12-under-Gat.a"),
    pytest.param(dict(fingers=0), "fingers", "at least one", id="fingers-0"),
    pytest.param(dict(device="nokit_nmos"), "device", NMOS, id="device-nokit_nmos"),
    pytest.param(dict(width=0.155), "width", "10 nm", id="width-0.155-off-step"),
    pytest.param(dict(length=0.135), "length", "10 nm", id="length-0.135-off-step"),
    pytest.param(dict(contact_rows=0), "contact_rows", "needs a contact", id="contact_rows-0"),
    pytest.param(dict(contact_rows=2), "contact_rows", "Cnt.b", id="contact_rows-2-on-dog-bone"),
    pytest.param(dict(width=1.0, contact_rows=4), "contact_rows", "Cnt.b", id="contact_rows-4-on-1um"),
]


@pytest.mark.parametrize("change, parameter, limit", PAST_LIMIT)
def test_past_limit_raises_rule_error(change, parameter, limit):
    with pytest.raises(RuleError) as error:
        array(**change)
    assert parameter in str(error.value)
    assert limit in str(error.value)


@pytest.mark.parametrize(
    "change",
    [
        pytest.param(dict(width=0.14), id="width-0.14"),
        pytest.param(dict(length=0.12), id="length-0.12"),
        pytest.param(dict(contact_rows=2), id="contact_rows-2-on-dog-bone"),
        pytest.param(dict(contact_rows=0), id="contact_rows-0"),
    ],
)
def test_rule_error_cites_only_rules_of_the_kit(change):
    with pytest.raises(RuleError) as error:
        array(**change)
    cited = re.findall(r"\b[A-Za-z]+[0-9]?\.[a-z][0-9]*\b", str(error.value))
    assert all(name in KIT.rules for name in cited), f"cited {cited}"


@pytest.mark.parametrize(
    "change",
    [
        pytest.param(dict(width=0.15), id="width-0.15"),
        pytest.param(dict(length=0.13), id="length-0.13"),
        pytest.param(dict(fingers=1), id="fingers-1"),
        pytest.param(dict(width=0.15, contact_rows=1), id="contact_rows-1-on-dog-bone"),
        pytest.param(dict(width=1.0, contact_rows=3), id="contact_rows-3-on-1um"),
    ],
)
def test_at_limit_passes(change):
    array(**change).draw()


# Geometry

SIZES = [
    pytest.param(dict(width=0.15, length=0.13), id="narrow-dog-bone"),
    pytest.param(dict(width=1.0, length=0.13, contact_rows=2), id="wide-2-rows"),
    pytest.param(dict(width=0.15, length=0.5), id="long"),
    pytest.param(dict(width=0.5, length=0.13, fingers=3), id="3-fingers-shared"),
    pytest.param(dict(width=0.5, length=0.13, fingers=3, shared_diffusion=False), id="3-fingers-split"),
]


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("size", SIZES)
def test_contacts_inside_activ_by_cnt_c(size, device):
    drawing = array(device=device, **size).draw()
    activ, contacts = drawing.region("Activ"), drawing.region("Cont")
    assert not contacts.is_empty()
    assert (contacts - activ).is_empty()
    assert activ.enclosing_check(contacts, KIT.value("Cnt.c")).is_empty()


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("size", SIZES)
def test_gate_extends_past_channel_by_gat_c(size, device):
    mos = array(device=device, **size)
    drawing = mos.draw()
    activ, poly = drawing.region("Activ"), drawing.region("GatPoly")
    endcap = KIT.value("Gat.c")
    assert poly.count() == mos.fingers

    # Measure each finger against its own channel
    for finger in poly.each():
        gate = finger.bbox()
        channel = (activ & kdb.Region(finger)).bbox()
        assert (channel.width(), channel.height()) == (mos.length_nm, mos.width_nm)
        assert gate.top - channel.top >= endcap
        assert channel.bottom - gate.bottom >= endcap


@pytest.mark.parametrize("device", [NMOS, PMOS])
@pytest.mark.parametrize("size", SIZES)
def test_contact_to_gate_space_at_least_cnt_f(size, device):
    drawing = array(device=device, **size).draw()
    contacts, poly = drawing.region("Cont"), drawing.region("GatPoly")
    assert (contacts & poly).is_empty()
    assert contacts.separation_check(poly, KIT.value("Cnt.f")).is_empty()


@pytest.mark.parametrize("size", SIZES)
def test_pmos_psd_and_nwell_enclose_activ(size):
    drawing = array(device=PMOS, **size).draw()
    activ = drawing.region("Activ")
    for layer, rule in (("pSD", "pSD.c"), ("NWell", "NW.c")):
        cover = drawing.region(layer)
        assert (activ - cover).is_empty(), f"Activ outside {layer}"
        assert cover.enclosing_check(activ, KIT.value(rule)).is_empty(), f"{layer} under {rule}"


def test_nmos_draws_no_psd_or_nwell():
    drawing = array(device=NMOS).draw()
    assert drawing.region("pSD").is_empty()
    assert drawing.region("NWell").is_empty()


# Metal1 area

# Random draws at review in which a lone array failed M1.d, each with one contact row
LONE_ARRAYS = [
    pytest.param(dict(device=PMOS, width=0.38, length=1.78, fingers=3), id="pmos-0.38-1.78-f3"),
    pytest.param(dict(device=NMOS, width=0.32, length=1.97, fingers=5), id="nmos-0.32-1.97-f5"),
    pytest.param(dict(device=PMOS, width=0.97, length=1.17, fingers=5, shared_diffusion=False), id="pmos-0.97-1.17-f5-split"),
]


@pytest.mark.parametrize("change", LONE_ARRAYS)
def test_every_metal1_pad_of_a_lone_array_meets_m1_d(change):
    mos = array(**change)
    pads = list(mos.draw().region("Metal1").each())
    least = min(pad.area() for pad in pads)
    print(f"mos array: {mos.name}: {len(pads)} pads, least {least} nm2 against M1.d {KIT.value('M1.d')} nm2")
    assert len(pads) == len(mos.contact_columns())
    assert least >= KIT.value("M1.d")


@pytest.mark.parametrize("change", LONE_ARRAYS)
def test_pads_left_for_routing_keep_the_contact_height(change):
    mos = array(pad_area=False, **change)
    heights = {pad.bbox().height() for pad in mos.draw().region("Metal1").each()}
    assert heights == {KIT.value("Cnt.a")}
    assert mos.name.endswith("_routed") and not array(**change).name.endswith("_routed")


def test_grown_pads_keep_m1_b_between_columns():
    mos = array(width=0.32, length=0.13, fingers=4)
    pads = sorted((pad.bbox() for pad in mos.draw().region("Metal1").each()), key=lambda box: box.left)
    gaps = [right.left - left.right for left, right in zip(pads, pads[1:])]
    assert min(gaps) >= KIT.value("M1.b")


# SPICE view

@pytest.mark.parametrize(
    "size",
    [
        pytest.param(dict(width=0.15, length=0.13), id="1-finger"),
        pytest.param(dict(width=0.5, length=0.13, fingers=3), id="3-fingers-shared"),
        pytest.param(dict(device=PMOS, width=1.0, length=0.5, fingers=2, shared_diffusion=False), id="2-fingers-split-pmos"),
    ],
)
def test_spice_view(size):
    mos = array(**size)
    text = mos.spice()
    ports, devices = read_subckt(text)
    assert ports == ["D", "G", "S", "B"]
    assert len(devices) == 1

    # Check the one device line
    (line,) = devices.values()
    assert line["nodes"] == ["D", "G", "S", "B"]
    assert line["model"] == mos.device
    assert spice_nm(line["parameters"]["w"]) == nm(mos.width) * mos.fingers
    assert spice_nm(line["parameters"]["l"]) == nm(mos.length)
    assert int(line["parameters"]["ng"]) == mos.fingers
    assert not has_m_parameter(text)
