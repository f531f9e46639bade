"""Write driver: plan, views and its place under the column."""

import klayout.db as kdb
import pytest

from conftest import has_m_parameter, read_subckt
from capsa.cells.write_driver import PORTS, WriteDriver
from capsa.tech import RuleError, load_kit

KIT = load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def drawing(frame):
    return WriteDriver(frame).draw()


def test_cell_spans_the_column_from_the_origin(frame, drawing):
    cell = WriteDriver(frame)
    box = drawing.bbox()
    print(f"write_driver: {box.width()} by {box.height()} nm")
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, frame.width, cell.height)


def test_bit_lines_leave_the_top_edge_at_the_core_positions(frame, drawing):
    cell = WriteDriver(frame)
    ports = {port.name: port.box for port in drawing.ports}
    for name, x in (("BL", frame.bitline), ("BLB", frame.bitline_bar)):
        assert ports[name].center().x == x and ports[name].top == cell.height


def test_clock_and_enable_lines_cross_the_column(frame, drawing):
    lines = {port.name: port for port in drawing.ports if port.name in ("CLK", "WEN")}
    for port in lines.values():
        assert port.layer == "Metal3" and (port.box.left, port.box.right) == (0, frame.width)
    assert lines["CLK"].box.top < lines["WEN"].box.bottom


def test_din_enters_at_the_bottom_edge(drawing):
    port = next(port for port in drawing.ports if port.name == "DIN")
    assert port.layer == "Metal2" and port.box.bottom == 0


@pytest.mark.parametrize("layer, rule", [("GatPoly", "Gat.b"), ("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Metal3", "M3.b")])
def test_mirrored_neighbours_meet_without_spacing_errors(frame, drawing, layer, rule):
    region = drawing.region(layer)
    pair = region + region.transformed(kdb.Trans(kdb.Vector(2 * frame.width, 0)) * kdb.Trans.M90)
    assert pair.merged().space_check(KIT.value(rule)).is_empty()


def test_too_wide_a_row_fails(frame):
    with pytest.raises(RuleError, match="wider than the column"):
        WriteDriver(frame, length=0.5)


def test_spice_view(frame):
    text = WriteDriver(frame).spice()
    register, driver = text.split(".ends write_driver_register")
    ports, devices = read_subckt(driver)
    assert ports == PORTS
    assert {name: device["nodes"] for name, device in devices.items()} == {
        "XREGISTER": ["DIN", "CLK", "Q", "QB", "VDD", "VSS"],
        "XBLENABLE": ["BL", "WEN", "BLMID", "VSS"],
        "XBLDATA": ["BLMID", "QB", "VSS", "VSS"],
        "XBLBDATA": ["BLBMID", "Q", "VSS", "VSS"],
        "XBLBENABLE": ["BLB", "WEN", "BLBMID", "VSS"],
    }
    assert not has_m_parameter(text)
