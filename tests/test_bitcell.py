"""Bit cells from the committed sizing table."""

import klayout.db as kdb
import pytest

from conftest import covers, edited_table, read_subckt, spice_nm
from capsa.cells.bitcell import PORTS, Bitcell
from capsa.cells.table import load_table
from capsa.tech import RuleError, nm

CELLS = ["bitcell_sym", "bitcell_asym"]
DEVICES = ["PUL", "PUR", "PDL", "PDR", "PGL", "PGR"]

# Layers held inside the core's pitch. Only NWell and pSD may cross it.
PITCH_LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3"]

# Text layers of the labels, datatype 25
LABEL_LAYERS = ["Metal1", "Metal2", "Metal3"]


def bitcell(cell: str, table=None) -> Bitcell:
    return Bitcell((table or load_table())[cell])


# SPICE view

@pytest.mark.parametrize("cell", CELLS)
def test_spice_ports_in_order(cell):
    ports, _ = read_subckt(bitcell(cell).spice())
    assert ports == ["BL", "BLB", "WL", "VDD", "VSS"]


@pytest.mark.parametrize("cell", CELLS)
def test_spice_devices_follow_table(cell):
    sizing = load_table()[cell]
    _, devices = read_subckt(bitcell(cell).spice())
    assert sorted(devices) == sorted(f"X{name}" for name in DEVICES)

    # Compare each device with its table entry in nm
    for name in DEVICES:
        line, entry = devices[f"X{name}"], sizing[name]
        assert line["model"] == entry.device, name
        assert spice_nm(line["parameters"]["w"]) == nm(entry.width), name
        assert spice_nm(line["parameters"]["l"]) == nm(entry.length), name


# Core pitch

@pytest.mark.parametrize("cell", CELLS)
def test_core_pitch_is_twice_centre_by_plan_height(cell):
    core = bitcell(cell).core
    plan = core.plan()
    drawing = core.draw()
    assert plan.width == 2 * plan.centre

    # Check Metal2 and Metal3 span the pitch
    filled = drawing.region("Metal2") + drawing.region("Metal3")
    assert filled.bbox() == kdb.Box(0, 0, 2 * plan.centre, plan.height)


@pytest.mark.parametrize("layer", PITCH_LAYERS)
@pytest.mark.parametrize("cell", CELLS)
def test_core_layer_inside_pitch(cell, layer):
    core = bitcell(cell).core
    plan = core.plan()
    region = core.draw().region(layer)
    pitch = kdb.Region(kdb.Box(0, 0, plan.width, plan.height))
    assert not region.is_empty()
    assert (region - pitch).is_empty(), f"{layer} crosses the pitch at {(region - pitch).bbox()}"


def test_sym_halves_are_activ_images_under_half_turn():
    core = bitcell("bitcell_sym").core
    plan = core.plan()
    activ = core.draw().region("Activ")
    left = activ & kdb.Region(kdb.Box(0, 0, plan.centre, plan.height))
    right = activ & kdb.Region(kdb.Box(plan.centre, 0, plan.width, plan.height))
    assert not left.is_empty()

    # Turn the left half 180 degrees about the pitch centre
    half_turn = kdb.Trans(kdb.Vector(plan.width, plan.height)) * kdb.Trans.R180
    assert (left.transformed(half_turn) ^ right).is_empty()


# Top cell

@pytest.mark.parametrize("cell", CELLS)
def test_top_cell_box_starts_at_origin(cell):
    assert bitcell(cell).draw().bbox().p1 == kdb.Point(0, 0)


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_is_labelled_on_its_metal(cell):
    drawing = bitcell(cell).draw()
    labels = []
    for layer in LABEL_LAYERS:
        texts = drawing.cell.shapes(drawing.layer_index(f"{layer}.text"))
        labels += [(layer, shape.text_string, shape.text_pos) for shape in texts.each() if shape.is_text()]
    assert {name for _, name, _ in labels} == set(PORTS)

    # Find a label inside each port box
    for port in drawing.ports:
        inside = [position for layer, name, position in labels if layer == port.layer and name == port.name and port.box.contains(position)]
        assert inside, f"{port.name} on {port.layer} at {port.box} has no label"


@pytest.mark.parametrize("cell", CELLS)
def test_every_label_sits_on_drawn_metal(cell):
    drawing = bitcell(cell).draw()
    for layer in LABEL_LAYERS:
        metal = drawing.region(layer)
        for shape in drawing.cell.shapes(drawing.layer_index(f"{layer}.text")).each():
            assert covers(metal, shape.text_pos), f"{shape.text_string} at {shape.text_pos} is off {layer}"


# Sizing table drives the layout

def test_pgl_under_act_a_raises_naming_pgl(tmp_path):
    table = load_table(edited_table(tmp_path, "bitcell_sym", "PGL", "w", "0.14"))
    with pytest.raises(RuleError, match="PGL"):
        bitcell("bitcell_sym", table).core.devices()


def pmos_channels(cell: Bitcell) -> list[kdb.Box]:
    """Channel boxes of the PMOS strip, bottom first."""
    drawing = cell.core.draw()
    channels = drawing.region("Activ") & drawing.region("GatPoly") & drawing.region("NWell")
    return sorted((polygon.bbox() for polygon in channels.each()), key=lambda box: box.bottom)


def test_longer_pul_follows_table(tmp_path):
    before = bitcell("bitcell_sym")
    after = bitcell("bitcell_sym", load_table(edited_table(tmp_path, "bitcell_sym", "PUL", "l", "0.3")))

    # Measure PUL, the lower PMOS. The strip is turned, so gate length runs along y.
    assert pmos_channels(before)[0].height() == 130
    assert pmos_channels(after)[0].height() == 300
    assert pmos_channels(after)[1].height() == 130

    # Check the pitch and the drawn box grow
    assert after.core.plan().height > before.core.plan().height
    assert after.draw().bbox().height() > before.draw().bbox().height()
