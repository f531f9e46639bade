"""Precharge-equaliser: frame, geometry and SPICE view."""

import klayout.db as kdb
import pytest

from conftest import has_m_parameter, read_subckt, spice_nm
from capsa.cells.precharge import Precharge
from capsa.tech import RuleError, load_kit

KIT = load_kit("ihp-sg13g2")


def test_cell_spans_the_column_from_the_origin(frame):
    cell = Precharge(frame)
    box = cell.draw().bbox()
    print(f"precharge: {box.width()} by {box.height()} nm")
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, frame.width, cell.height)


def test_bit_lines_run_the_full_height_at_the_core_positions(frame):
    cell = Precharge(frame)
    drawing = cell.draw()
    metal2 = drawing.region("Metal2")
    for x in (frame.bitline, frame.bitline_bar):
        line = kdb.Region(kdb.Box(x - 100, 0, x + 100, cell.height))
        assert (line - metal2).is_empty()


def test_shapes_keep_the_margin_but_rails_and_bands(frame):
    drawing = Precharge(frame).draw()
    inside = kdb.Region(kdb.Box(frame.margin, -10**6, frame.width - frame.margin, 10**6))
    for layer in ("Activ", "GatPoly", "Cont", "Metal2", "pSD"):
        assert (drawing.region(layer) - inside).is_empty(), layer


@pytest.mark.parametrize("layer, rule", [("GatPoly", "Gat.b"), ("Metal1", "M1.b"), ("Metal2", "M2.b"), ("Activ", "Act.b")])
def test_spacing_inside_the_cell(frame, layer, rule):
    assert Precharge(frame).draw().region(layer).space_check(KIT.value(rule)).is_empty()


def test_mirrored_neighbours_meet_without_spacing_errors(frame):
    cell = Precharge(frame)
    drawing = cell.draw()
    pair = kdb.Region()
    for layer, rule in (("Metal1", "M1.b"), ("Metal2", "M2.b"), ("GatPoly", "Gat.b")):
        region = drawing.region(layer)
        pair = region + region.transformed(kdb.Trans(kdb.Vector(2 * frame.width, 0)) * kdb.Trans.M90)
        assert pair.merged().space_check(KIT.value(rule)).is_empty(), layer


def test_too_wide_a_row_fails(frame):
    with pytest.raises(RuleError, match="wider than the column"):
        Precharge(frame, width=0.8, length=0.6)


def test_spice_view(frame):
    text = Precharge(frame).spice()
    ports, devices = read_subckt(text)
    assert ports == ["BL", "BLB", "PCHB", "VDD"]
    assert {name: device["nodes"] for name, device in devices.items()} == {
        "XPUBL": ["BL", "PCHB", "VDD", "VDD"],
        "XEQ": ["BL", "PCHB", "BLB", "VDD"],
        "XPUBLB": ["BLB", "PCHB", "VDD", "VDD"],
    }
    assert all(spice_nm(device["parameters"]["w"]) == 800 for device in devices.values())
    assert not has_m_parameter(text)
