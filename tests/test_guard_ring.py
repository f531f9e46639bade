"""GuardRing limits, drawn geometry and SPICE view."""

import klayout.db as kdb
import pytest

from conftest import load_script, read_subckt
from capsa.primitives import GuardRing
from capsa.tech import RuleError, load_kit

KIT = load_kit("ihp-sg13g2")
KINDS = ["substrate", "well"]
guard_ring_check = load_script("guard_ring_check")


def ring(**change) -> GuardRing:
    values = dict(kind="substrate", inner_width=4.0, inner_height=2.0, width=0.3, metal=True)
    values.update(change)
    return GuardRing(**values)


# Limits

# Each case gives the parameter and the rule or limit that the message must name
PAST_LIMIT = [
    pytest.param(dict(kind="deep"), "kind", "substrate", id="kind-deep"),
    pytest.param(dict(width=0.29), "width", "Cnt.c", id="width-0.29-under-one-contact"),
    pytest.param(dict(inner_width=0.365), "inner_width", "pSD.b", id="substrate-hole-0.365-under-pSD.b"),
    pytest.param(dict(inner_height=0.365), "inner_height", "pSD.b", id="substrate-hole-height-0.365"),
    pytest.param(dict(kind="well", inner_width=1.095), "inner_width", "NW.b", id="well-hole-1.095-under-NW.b"),
    pytest.param(dict(inner_width=4.0025), "inner_width", "grid", id="inner-off-grid"),
    pytest.param(dict(width=0.3025), "width", "grid", id="width-off-grid"),
]


@pytest.mark.parametrize("change, parameter, limit", PAST_LIMIT)
def test_past_limit_raises_rule_error(change, parameter, limit):
    with pytest.raises(RuleError) as error:
        ring(**change)
    print(f"guard ring: {error.value}")
    assert parameter in str(error.value) and limit in str(error.value)


@pytest.mark.parametrize(
    "change",
    [
        pytest.param(dict(width=0.3), id="width-0.3"),
        pytest.param(dict(inner_width=0.37, inner_height=0.37), id="substrate-hole-0.37"),
        pytest.param(dict(kind="well", inner_width=1.1, inner_height=1.1), id="well-hole-1.1"),
    ],
)
def test_at_limit_passes(change):
    ring(**change).draw()


# Geometry


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("width", [0.3, 0.55])
def test_activ_and_metal1_close_round_the_inner_box(kind, width):
    guard = ring(kind=kind, width=width)
    drawing = guard.draw()
    for layer in ("Activ", "Metal1"):
        polygons = list(drawing.region(layer).each())
        assert len(polygons) == 1 and polygons[0].holes() == 1, layer
        hole = kdb.Polygon(list(polygons[0].each_point_hole(0))).bbox()
        assert hole == guard.inner_box, layer
    reach = guard.width_nm + KIT.value("NW.e" if kind == "well" else "pSD.c1")
    assert drawing.bbox() == guard.inner_box.enlarged(reach, reach)


@pytest.mark.parametrize("kind", KINDS)
def test_contacts_inside_activ_and_apart_by_cnt_b(kind):
    drawing = ring(kind=kind).draw()
    contacts = drawing.region("Cont")
    inner = drawing.region("Activ").sized(-KIT.value("Cnt.c"))
    assert (contacts - inner).is_empty()
    assert contacts.space_check(KIT.value("Cnt.b")).is_empty()
    assert contacts.count() > 4


def test_implant_and_well_reach_past_the_activ():
    substrate = ring(kind="substrate").draw()
    assert (substrate.region("Activ").sized(KIT.value("pSD.c1")) - substrate.region("pSD")).is_empty()
    assert substrate.region("NWell").is_empty()
    well = ring(kind="well").draw()
    assert (well.region("Activ").sized(KIT.value("NW.e")) - well.region("NWell")).is_empty()
    assert well.region("pSD").is_empty()


def test_ring_without_metal_is_tied_on_its_bottom_side_only():
    guard = ring(metal=False)
    drawing = guard.draw()
    metal = drawing.region("Metal1")
    assert metal.count() == 1 and metal.bbox() == guard.sides()[0]
    assert (drawing.region("Cont") - metal).is_empty()
    assert guard.name.endswith("_tab") and not ring().name.endswith("_tab")


@pytest.mark.parametrize("kind", KINDS)
def test_continuity_check_passes_the_drawn_ring(kind, tmp_path):
    guard = ring(kind=kind)
    path = tmp_path / "ring.gds"
    drawing = guard.draw()
    drawing.layout.write(str(path))
    inner = guard.inner_box
    assert guard_ring_check.main([str(path), guard.name, "--inner", "0", "0", f"{inner.right / 1000}", f"{inner.top / 1000}"]) == 0


def test_continuity_check_fails_the_ring_without_metal(tmp_path):
    guard = ring(metal=False)
    path = tmp_path / "ring.gds"
    guard.draw().layout.write(str(path))
    assert guard_ring_check.main([str(path), guard.name]) == 1


# Views


@pytest.mark.parametrize("kind, net", [("substrate", "VSS"), ("well", "VDD")])
def test_spice_and_port_name_the_tied_net(kind, net):
    guard = ring(kind=kind)
    ports, devices = read_subckt(guard.spice())
    assert ports == [net] and devices == {}
    assert [port.name for port in guard.draw().ports] == [net]
