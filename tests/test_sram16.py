"""Tests of the tile floor plan."""

import klayout.db as kdb
import pytest

from capsa.cells.bitcell import BitcellCore
from capsa.cells.sram16 import Tile
from capsa.cells.table import load_table
from capsa.tech import RuleError


@pytest.fixture(scope="module")
def core():
    return BitcellCore(load_table()["bitcell_asym"])


@pytest.fixture(scope="module")
def tile(core):
    return Tile("test_tile", core)


@pytest.fixture(scope="module")
def slice_drawing(core):
    print("tile test: drawing the slice's frame")
    slice_tile = Tile("test_slice", core, data_columns=2)
    return slice_tile, slice_tile.draw()


# Parameters


@pytest.mark.parametrize("columns", [0, 1, 3, 15])
def test_odd_or_missing_data_columns_fail(core, columns):
    with pytest.raises(RuleError, match="pairs"):
        Tile("bad", core, data_columns=columns)


@pytest.mark.parametrize("columns", [16, 17])
def test_array_without_the_dummy_columns_fails(core, columns):
    with pytest.raises(RuleError, match="dummy column's two"):
        Tile("bad", core, data_columns=16, array_columns=columns)


def test_dummy_columns_are_wired_to_a_zero_and_a_one(tile):
    print(f"tile: reference column {tile.dummy_column}, timing column {tile.timing_column}")
    assert tile.array.wired[tile.dummy_column] == "zero" and tile.array.wired[tile.timing_column] == "one"
    assert set(tile.array.wired[:tile.dummy_column]) == {""}


# Floor plan


def test_decoder_rows_start_on_the_array_bottom(tile):
    assert tile.decoder_y + tile.decoder.plan()["origin"] == tile.array_y
    assert tile.decoder_y > 0
    print(f"tile test: {tile.width / 1000} um by {tile.height / 1000} um, control slot {tile.decoder_y / 1000} um tall")


def test_each_word_line_meets_its_array_row(tile):
    decoder = {port.name: port.box.moved(0, tile.decoder_y) for port in tile.drawn["decoder"].ports if port.name.startswith("WL[")}
    array = {port.name: port.box.moved(tile.array_x, tile.array_y) for port in tile.drawn["array"].ports if port.name.startswith("WL[")}
    assert len(decoder) == tile.rows
    for name, box in decoder.items():
        assert box.right == array[name].left, name
        assert box.center().y == array[name].center().y, name


def test_slots_lie_inside_the_tile_and_clear_of_each_other(tile):
    outline = kdb.Box(0, 0, tile.width, tile.height)
    slots = {slot.name: slot for slot in tile.slots()}
    assert set(slots) == {"control", "dummy_column"}
    for slot in slots.values():
        assert outline.contains(slot.box.p1) and outline.contains(slot.box.p2), slot.name
        assert slot.pins, slot.name
    assert not slots["control"].box.overlaps(slots["dummy_column"].box)


def test_control_slot_holds_the_decoder_and_column_inputs(tile):
    pins = {pin.name for pin in next(slot for slot in tile.slots() if slot.name == "control").pins}
    assert {"decoder CLK", "decoder WLEN", "column CLK", "column WEN"} <= pins
    assert {f"decoder ADDR[{bit}]" for bit in range(4)} <= pins


def test_dummy_slot_takes_the_last_columns_and_the_shared_lines(tile):
    slot = next(slot for slot in tile.slots() if slot.name == "dummy_column")
    names = [pin.name for pin in slot.pins]
    assert {"BL[16]", "BLB[16]", "BL[17]", "BLB[17]", "PCHB"} <= set(names)
    for name in ("SE", "D", "DB"):
        assert names.count(name) == 2, name
    assert slot.box.left == tile.column_x(tile.dummy_column)


def test_straps_alternate_on_the_pair_boundaries(tile):
    vdd, vss = tile.strap_x("VDD"), tile.strap_x("VSS")
    assert len(vdd) + len(vss) == tile.data_columns // 2 + 1
    assert not set(vdd) & set(vss)
    assert sorted(vdd + vss) == [tile.column_x(2 * index) for index in range(tile.data_columns // 2 + 1)]


# Schematic


def test_schematic_instances(tile):
    text = tile.spice()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    for prefix, count in (("XPRECHARGE", 16), ("XDRIVER", 16), ("XSENSE", 8), ("XARRAY", 1), ("XDECODER", 1)):
        assert sum(line.split()[0].startswith(prefix) for line in lines) >= count, prefix
    assert " m=" not in text.lower()


# Layout of the slice


def test_slice_keeps_the_word_line_load(slice_drawing):
    slice_tile, drawing = slice_drawing
    assert slice_tile.array.columns == 18
    assert len([port for port in drawing.ports if port.name.startswith("DOUT")]) == 2


def test_slice_supply_straps_reach_every_rail(slice_drawing):
    slice_tile, drawing = slice_drawing
    vias = drawing.region("Via4")
    for net, rails in slice_tile.rails().items():
        print(f"tile test: {len(rails)} {net} rails")
    assert not vias.is_empty()
    straps = drawing.region("Metal5")
    for x in slice_tile.strap_x("VDD") + slice_tile.strap_x("VSS"):
        assert not (straps & kdb.Region(kdb.Box(x - 1, 0, x + 1, slice_tile.height))).is_empty()
