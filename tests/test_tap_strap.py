"""TapStrap kinds, limits and drawn geometry."""

import pytest

from capsa.primitives import TapStrap
from capsa.tech import RuleError, load_kit

KIT = load_kit("ihp-sg13g2")
KINDS = ["substrate", "well"]

# The tie pad is 300 nm tall, so Act.d (0.122 um2) needs 406.7 nm of length
UNDER_AREA = 0.405
OVER_AREA = 0.41


@pytest.mark.parametrize("kind", KINDS)
def test_kind_draws_activ_contacts_and_metal1(kind):
    drawing = TapStrap(kind, 1.0).draw()
    for layer in ("Activ", "Cont", "Metal1"):
        assert not drawing.region(layer).is_empty(), f"no {layer}"


def test_bad_kind_raises():
    with pytest.raises(RuleError, match="kind"):
        TapStrap("deep", 1.0)


@pytest.mark.parametrize("kind", KINDS)
def test_length_under_act_d_raises(kind):
    with pytest.raises(RuleError, match="Act.d"):
        TapStrap(kind, UNDER_AREA)


@pytest.mark.parametrize("kind", KINDS)
def test_length_just_over_act_d_passes(kind):
    activ = TapStrap(kind, OVER_AREA).draw().region("Activ")
    assert activ.area() >= KIT.value("Act.d")


def test_length_off_grid_raises():
    with pytest.raises(RuleError, match="grid"):
        TapStrap("substrate", 0.407)


@pytest.mark.parametrize("length", [OVER_AREA, 0.645, 2.0])
@pytest.mark.parametrize("kind", KINDS)
def test_contacts_inside_activ_and_metal1(kind, length):
    drawing = TapStrap(kind, length).draw()
    activ, contacts, metal = (drawing.region(layer) for layer in ("Activ", "Cont", "Metal1"))
    assert (contacts - activ).is_empty()
    assert activ.enclosing_check(contacts, KIT.value("Cnt.c")).is_empty()
    assert (contacts - metal).is_empty()


@pytest.mark.parametrize("length", [OVER_AREA, 0.47, 0.55])
@pytest.mark.parametrize("kind", KINDS)
def test_short_strip_metal1_meets_m1_d(kind, length):
    metal = TapStrap(kind, length).draw().region("Metal1")
    areas = [polygon.area() for polygon in metal.each()]
    assert areas and min(areas) >= KIT.value("M1.d")


def test_substrate_tie_in_psd_outside_nwell():
    drawing = TapStrap("substrate", 1.0).draw()
    activ, implant = drawing.region("Activ"), drawing.region("pSD")
    assert (activ - implant).is_empty()
    assert implant.enclosing_check(activ, KIT.value("pSD.c1")).is_empty()
    assert drawing.region("NWell").is_empty()


def test_well_tie_nwell_encloses_by_nw_e():
    drawing = TapStrap("well", 1.0).draw()
    activ, well = drawing.region("Activ"), drawing.region("NWell")
    assert (activ - well).is_empty()
    assert well.enclosing_check(activ, KIT.value("NW.e")).is_empty()
    assert drawing.region("pSD").is_empty()
