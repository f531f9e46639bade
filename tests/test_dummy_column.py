"""Dummy column periphery in its slot of the tile."""

import pytest

from conftest import read_subckt
from capsa.build import dummy_column, make_cell
from capsa.cells.dummy_column import PORTS, DummyColumn
from capsa.cells.sram16 import Tile
from capsa.tech import RuleError, load_kit

KIT = load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def cell():
    return make_cell("dummy_column")


@pytest.fixture(scope="module")
def drawing(cell):
    return cell.draw()


@pytest.fixture(scope="module")
def tile(cell):
    print("dummy_column test: drawing the tile's blocks")
    return Tile("sram16", cell.frame.core)


@pytest.fixture(scope="module")
def slot(tile):
    return next(slot for slot in tile.slots() if slot.name == "dummy_column")


def test_cell_fills_its_slot(drawing, slot):
    box = drawing.bbox()
    print(f"dummy_column: {box.width()} by {box.height()} nm, slot {slot.box.width()} by {slot.box.height()} nm")
    assert (box.width(), box.height()) == (slot.box.width(), slot.box.height())


def test_reference_lines_leave_at_the_slot_pins(drawing, slot):
    for name in ("D", "DB"):
        pins = sorted(pin.box.center().y for pin in slot.pins if pin.name == name)
        ports = sorted(port.box.center().y for port in drawing.ports if port.name == name and port.layer == "Metal3")
        assert ports == pins, name
        assert all(port.box.left == 0 for port in drawing.ports if port.name == name and port.layer == "Metal3")


def test_bit_lines_meet_the_array_at_the_top_edge(cell, drawing, tile):
    array = {port.name: port.box for port in tile.drawn["array"].ports}
    left = tile.column_x(tile.dummy_column) - tile.array_x
    for name, line in (("DB", "BL[16]"), ("D", "BLB[16]"), ("TIMING_BL", "BL[17]"), ("TIMING", "BLB[17]")):
        port = next(port for port in drawing.ports if port.name == name and port.layer == "Metal2")
        assert port.box.top == cell.height
        assert port.box.center().x == array[line].center().x - left, name


def test_spice_view(cell):
    text = cell.spice()
    ports, devices = read_subckt(text[text.index("* SPICE view of dummy_column,"):])
    assert ports == PORTS
    print(f"dummy_column: {len(devices)} devices and instances")
    assert devices["XPRECHARGE0"]["nodes"][:3] == ["DB", "D", "PCHB"]
    assert devices["XPRECHARGE1"]["nodes"][:3] == ["TIMING_BL", "TIMING", "PCHB"]
    assert devices["XTHRESHOLDP"]["nodes"] == ["TRIGGER", "TIMING", "VDD", "VDD"]
    assert devices["XTHRESHOLDN"]["nodes"] == ["TRIGGER", "TIMING", "VSS", "VSS"]


def test_timing_line_has_only_the_inverter_and_its_precharge(cell):
    text = cell.spice()
    _, devices = read_subckt(text[text.index("* SPICE view of dummy_column,"):])
    loads = sorted(name for name, device in devices.items() if "TIMING" in device["nodes"])
    assert loads == ["XPRECHARGE1", "XTHRESHOLDN", "XTHRESHOLDP"]


def test_trigger_leaves_at_the_bottom_edge(drawing):
    port = next(port for port in drawing.ports if port.name == "TRIGGER")
    assert port.box.bottom == 0 and port.layer == "Metal3"


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Metal3", "M3.b"), ("GatPoly", "Gat.b")])
def test_spacing_inside_the_cell(drawing, layer, rule):
    assert drawing.region(layer).merged().space_check(KIT.value(rule)).is_empty()


def test_reference_line_above_the_precharge_fails(cell):
    with pytest.raises(RuleError, match="above the foot"):
        DummyColumn(cell.frame, cell.height, (cell.height - 100,), cell.db_heights)


def test_reference_line_at_the_foot_of_the_precharge_passes(cell):
    foot = cell.plan()["precharge"]
    DummyColumn(cell.frame, cell.height, (foot,), cell.db_heights)


def test_generator_follows_the_tile(cell, tile):
    assert dummy_column(tile) == cell
